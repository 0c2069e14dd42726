// keelo_ctrl's self-checking bench: the Verilated logic closed around the loop model (model/), with the
// block figures of a committed parameter file (tests/cases/model_params_tt.txt, written by
// bench/blockfit.py at tt). Every check is printed by name, ok or FAIL; the last line is the count of
// failed checks, "failures = N", which the logic bench prints as logic.failures.
//
// Cases (issue: the logic): targets at band edges, mid-band and between bands; a bank that no band can
// reach (cal_fail, locked never claimed); a band override to an unreachable neighbour while locked and
// back (lol within two windows, relock within the relock budget); register writes at both phases of
// clk_out; P written to 5 and 15 and back to 8; a slip of the reference; automatic and requested
// recalibration; enable off and on. Limits are counts of reference cycles, never wall time.
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>

#include "pll.hpp"
#include "scenario.hpp"

using namespace keelo;

namespace {

int failures = 0, checks = 0;
void check(bool ok, const std::string& name) {
    ++checks;
    if (!ok) ++failures;
    std::printf("%s %s\n", ok ? "ok  " : "FAIL", name.c_str());
}

const long WINDOW = 256;              // the lock detector's window, reference cycles (rtl/README.md)
const long CAL_LIMIT = 50000;         // 200 us: the whole calibration takes about 60 us
const double RELOCK_BUDGET = 5e-6;    // the specification's relock row (stretch), s
const long RELOCK_FLAG = long(RELOCK_BUDGET * 250e6) + 5 * WINDOW;   // + the detector's four windows and one of alignment

struct Run {
    const Params& prm;
    double fref;
    std::unique_ptr<Pll> pll;
    bool locked_while_failed = false, locked_before_cal = false;
    Run(const Params& p, double f) : prm(p), fref(f), pll(std::make_unique<Pll>(p, f)) {
        pll->on_ref = [this](Pll& q) {
            if (!q.locked()) return;
            int st = q.read(STATUS);
            if (st & ST_CAL_FAIL) locked_while_failed = true;
            if (!(st & ST_CAL_DONE)) locked_before_cal = true;
        };
    }
    int status() { return pll->read(STATUS); }
    bool wait(const std::function<bool()>& pred, long n) { return pll->run_until_true(pred, n); }
    bool cold_lock() {
        return wait([&] { return pll->locked() || (status() & ST_CAL_FAIL); }, CAL_LIMIT) && pll->locked();
    }
    void write(int a, int d, int phase = 0) {
        pll->write(a, d, phase);
        wait([&] { return pll->bus_idle(); }, 16);
    }
    // cycles until pred holds, or -1 past n
    long cycles_until(const std::function<bool()>& pred, long n) {
        for (long i = 0; i <= n; ++i) {
            if (pred()) return i;
            pll->run_ref_cycles(1);
        }
        return -1;
    }
};

void target_case(const Params& prm, const std::string& name, double f_target) {
    Run r(prm, f_target / 32);
    const bool locked = r.cold_lock();
    const int st = r.status();
    check(locked, name + ": locks from reset");
    check((st & ST_CAL_DONE) && !(st & ST_CAL_FAIL), name + ": cal_done set, cal_fail clear");
    const int band = r.pll->read(BAND);
    check(band_reaches(prm, band, f_target), name + ": the chosen band " + std::to_string(band) + " reaches the target over the control window");
    int nearest = 0;
    for (int b = 1; b < 16; ++b)
        if (std::fabs(prm.f_osc(b, prm.vmid()) - f_target) < std::fabs(prm.f_osc(nearest, prm.vmid()) - f_target)) nearest = b;
    const double tol = 2.0 / 2048 * f_target;   // two counts of the 2048-cycle comparison
    check(std::fabs(prm.f_osc(band, prm.vmid()) - f_target) <= std::fabs(prm.f_osc(nearest, prm.vmid()) - f_target) + tol,
          name + ": the chosen band is the nearest at VDD/2 (within two counts)");
    r.pll->run_ref_cycles(5000);
    const double err = r.pll->lock_err(LOCK_CYCLES), vc = r.pll->loop.s.vc;
    check(err >= 0 && err < LOCK_PS, name + ": PFD error within 25 ps over 16 cycles, 20 us after lock");
    check(vc > 0.30 && vc < prm.vdd - 0.30, name + ": VCTRL inside the control window in lock");
    check(r.pll->locked() && !r.pll->lol(), name + ": still locked, no loss of lock, 20 us on");
    check(!r.locked_before_cal, name + ": locked never claimed before cal_done");
}

void unreachable_case(const Params& base, const std::string& name, double scale, double f_target = 8.0e9) {
    Params prm = base;
    prm.f_scale = scale;   // every band moved together (scale != 1): no band reaches 8.0 GHz
    Run r(prm, f_target / 32);
    const bool done = r.wait([&] { return (r.status() & ST_CAL_FAIL) != 0; }, CAL_LIMIT);
    check(done, name + ": cal_fail set");
    bool claimed = r.pll->locked(), pumped = false, unclamped = false;
    for (int i = 0; i < 12500; ++i) {   // 50 us more
        r.pll->run_ref_cycles(1);
        claimed |= r.pll->locked();
        pumped |= r.pll->controls().pump_en;
        unclamped |= !r.pll->controls().clamp;
    }
    check(!claimed && !r.locked_while_failed, name + ": locked never claimed");
    check(!pumped && !unclamped, name + ": parked with the clamp on and the pump off");
    check(!(r.status() & ST_BUSY), name + ": not busy once failed");
}

}  // namespace

int main(int argc, char** argv) {
    std::string path;
    for (int i = 1; i + 1 < argc; ++i)
        if (std::string(argv[i]) == "--params") path = argv[i + 1];
    if (path.empty()) {
        std::fprintf(stderr, "usage: logic_bench --params FILE\n");
        return 2;
    }
    try {
        const Params prm = Params::read(path);
        const double vm = prm.vmid();

        // 1. targets
        target_case(prm, "mid-band 7", prm.f_osc(7, vm));
        target_case(prm, "between bands 6 and 7", 0.5 * (prm.f_osc(6, vm) + prm.f_osc(7, vm)));
        target_case(prm, "top edge (band 0, VDD/2 + 0.2 V)", prm.f_osc(0, vm + 0.2));
        target_case(prm, "bottom edge (band 15, VDD/2 - 0.2 V)", prm.f_osc(15, vm - 0.2));
        target_case(prm, "8.0 GHz", 8.0e9);

        // 2. a bank that no band can reach, above and below
        unreachable_case(prm, "bank too fast (every band x 1.12)", 1.12);
        unreachable_case(prm, "bank too slow (every band x 0.88)", 0.88);
        unreachable_case(prm, "target 2 % above band 0's reach", 1.0, 1.02 * prm.f_osc(0, prm.vdd - 0.30));
        unreachable_case(prm, "target 2 % below band 15's reach", 1.0, 0.98 * prm.f_osc(15, 0.30));

        // 3. from lock at 8.0 GHz: override to an unreachable neighbour, then back
        {
            Run r(prm, 250e6);
            check(r.cold_lock(), "override: locks from reset");
            r.pll->run_ref_cycles(2500);
            const int band = r.pll->read(BAND);
            const int bu = unreachable_neighbour(prm, band, 8.0e9);
            check(bu >= 0, "override: an unreachable neighbour exists");
            r.write(BAND_OVR, 0x10 | (bu & 15));
            check(r.pll->controls().band == bu, "override: band output follows BAND_OVR");
            long n = r.cycles_until([&] { return r.pll->lol(); }, 2 * WINDOW);
            check(n >= 0, "override: lol within two windows");
            check(!r.pll->locked(), "override: locked cleared with lol");
            r.pll->run_ref_cycles(2500);
            r.write(BAND_OVR, 0x00);
            const double t_back = r.pll->now();
            check(r.pll->controls().band == band, "override: band back to the calibrated one");
            n = r.cycles_until([&] { return r.pll->locked(); }, RELOCK_FLAG);
            check(n >= 0, "override: locked again within the relock budget and the detector's windows");
            r.pll->run_ref_cycles(2500);
            const double relock = settled_since(*r.pll, t_back);
            check(relock >= 0 && relock <= RELOCK_BUDGET, "override: phase relock within 5 us (" + std::to_string(relock * 1e6) + " us)");
            check(r.pll->lol(), "override: lol sticky after relock");
            r.write(STATUS, ST_LOL);
            check(!r.pll->lol() && r.pll->locked(), "override: lol cleared by writing 1, lock kept");
        }

        // 4. register writes at both phases of clk_out, and P to 5, 15 and back to 8
        {
            Run r(prm, 250e6);
            check(r.cold_lock(), "registers: locks from reset");
            for (int ph = 0; ph < 2; ++ph) {
                const std::string tag = ph ? " (write at clk_out's falling edge)" : " (write at clk_out's rising edge)";
                r.write(TRIM_OVR, 0x10 | 9, ph);
                check(r.pll->controls().trim == 9 && r.pll->read(TRIM) == 9, "registers: TRIM_OVR written" + tag);
                r.write(TRIM_OVR, 0x00, ph);
                r.write(PDIV, 4, ph);
                check(r.pll->controls().p == 8 && r.pll->read(PDIV) == 8, "registers: P = 4 ignored" + tag);
            }
            check(r.pll->read(CTRL) == 0x01, "registers: CTRL reads enable only after reset");
            r.pll->run_ref_cycles(2500);
            r.write(STATUS, ST_LOL);
            for (int pw : {5, 15}) {
                const std::string tag = "P = " + std::to_string(pw);
                r.write(PDIV, pw, pw == 5 ? 0 : 1);
                check(r.pll->controls().p == pw && r.pll->read(PDIV) == pw, tag + ": p follows the write");
                long n = r.cycles_until([&] { return r.pll->lol(); }, 2 * WINDOW);
                check(n >= 0, tag + ": lol within two windows");
                check(!r.pll->locked(), tag + ": not locked");
                r.pll->run_ref_cycles(2500);
                r.write(PDIV, 8, pw == 5 ? 1 : 0);
                const double t_back = r.pll->now();
                n = r.cycles_until([&] { return r.pll->locked(); }, RELOCK_FLAG);
                check(n >= 0, tag + ", then 8: locked again within the relock budget and the detector's windows");
                r.pll->run_ref_cycles(2500);
                const double relock = settled_since(*r.pll, t_back);
                check(relock >= 0 && relock <= RELOCK_BUDGET, tag + ", then 8: phase relock within 5 us (" + std::to_string(relock * 1e6) + " us)");
                r.write(STATUS, ST_LOL);
                check(!r.pll->lol(), tag + ", then 8: lol cleared");
            }
            check(!(r.status() & ST_CAL_FAIL) && r.pll->locked(), "P back to 8: locked, no cal_fail (no recalibration asked)");
        }

        // 5. a slip of the reference (4 cycles dropped), then automatic and requested recalibration
        {
            Run r(prm, 250e6);
            check(r.cold_lock(), "slip: locks from reset");
            r.pll->run_ref_cycles(2500);
            const int band = r.pll->read(BAND);
            r.pll->ref_skip = 4;
            long n = r.cycles_until([&] { return r.pll->lol(); }, 2 * WINDOW);
            check(n >= 0, "slip: lol within two windows");
            n = r.cycles_until([&] { return r.pll->locked(); }, RELOCK_FLAG);
            check(n >= 0, "slip: locked again (no recalibration)");
            r.write(STATUS, ST_LOL);
            r.write(CTRL, 0x03);   // enable, auto_recal
            r.pll->run_ref_cycles(1000);
            r.pll->ref_skip = 4;
            n = r.cycles_until([&] { return (r.status() & ST_BUSY) != 0; }, 2 * WINDOW + 16);
            check(n >= 0, "auto_recal: a slip starts a recalibration");
            check(!r.pll->locked(), "auto_recal: locked cleared while recalibrating");
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0 && r.pll->read(BAND) == band, "auto_recal: locked again on the same band");
            r.write(CTRL, 0x01 | 0x04);   // enable, recal
            n = r.cycles_until([&] { return (r.status() & ST_BUSY) && !r.pll->locked(); }, 4);
            check(n >= 0, "recal: requested recalibration starts within 4 reference cycles");
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0 && r.pll->read(BAND) == band, "recal: locked again on the same band");
            check(r.pll->read(CTRL) == 0x01, "recal: the recal bit reads 0");
            r.write(CTRL, 0x00);
            r.pll->run_ref_cycles(4);
            const Controls c = r.pll->controls();
            check(c.pd && !c.vco_en && !c.pump_en && c.clamp && !r.pll->locked(), "enable 0: powered down, clamped, not locked");
            r.write(CTRL, 0x01);
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0, "enable 1: cold start locks again");
        }
    } catch (const std::exception& e) {
        std::printf("logic_bench: %s\n", e.what());
        return 1;
    }
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
