// keelo_ctrl's self-checking bench: the Verilated logic closed around the loop model (model/), with the
// block figures of a committed parameter file (tests/cases/model_params_tt.txt, written by
// bench/blockfit.py at tt). Every check is printed by name, ok or FAIL; the last line is the count of
// failed checks, "failures = N", which the logic bench prints as logic.failures.
//
// Cases (issue: the logic): targets at band edges, mid-band and between bands, and cold starts with the
// answer in bands 9 to 15, below the search's first trial (design review, S-5: the oscillator's start); a bank that no band can
// reach (cal_fail, locked never claimed); a band override to an unreachable neighbour while locked and
// back (lol within two windows, relock within the relock budget); register writes at both phases of
// clk_out; P written to 5 and 15 and back to 8; a slip of the reference; automatic and requested
// recalibration (the same band and KCOUNT +-1 as the cold start); enable off and on (cal_done and
// cal_fail clear in OFF); a CTRL write of recal without enable (ignored); loss of the reference for 20 us
// while locked, with and without auto_recal, and during a calibration (design review, S-3); targets that
// bracket the reach of band 0 at the top and band 15 at the bottom (S-4). Every target is computed from
// the parameter file at run time. Limits are counts of reference cycles or simulated time, never wall
// time.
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
const int N_QUIET = 16;               // the reference's watchdog: fb edges with no sign of clk (rtl/README.md)
const int P_WORD = 8;                 // the divider word after reset
const double ONE_COUNT = 1.0 / 2048;  // one count of a 2048-cycle window, relative (two of the trim's 4096)

struct Run {
    const Params& prm;
    double fref;
    std::unique_ptr<Pll> pll;
    bool locked_while_failed = false, locked_before_cal = false;
    double last_ref_t = 0;   // the last REF rising edge
    Run(const Params& p, double f) : prm(p), fref(f), pll(std::make_unique<Pll>(p, f)) {
        pll->on_ref = [this](Pll& q) {
            last_ref_t = q.now();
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

void target_case(const Params& prm, const std::string& name, double f_target, int want_band = -1) {
    Run r(prm, f_target / 32);
    const bool locked = r.cold_lock();
    const int st = r.status();
    check(locked, name + ": locks from reset");
    check((st & ST_CAL_DONE) && !(st & ST_CAL_FAIL), name + ": cal_done set, cal_fail clear");
    const int band = r.pll->read(BAND);
    if (want_band >= 0) check(band == want_band, name + ": band " + std::to_string(want_band) + " chosen (" + std::to_string(band) + ")");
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

        // 1b. cold starts whose answer lies below the search's first trial, band 8 (design review, S-5). The
        // first trial's count opens T_SETTLE_REF after the oscillator's enable, and the oscillator gives its
        // first cycle only after its measured start (tests/cases/model_params_tt.txt, osc_start: 46 ns at tt,
        // 65 ns at ss, 32 ns at ff): a count that opens before the start reads band 8 slow by the missing
        // time, the search clears bit 3 and looks among bands 0 to 7, and the neighbours (7 +- 1) cannot
        // reach a target in bands 9 to 15. A target x below band 8 catches a shortfall of more than x: 0.7 %
        // (three quarters of the way to band 9, whose nearest band is 9 but which the neighbours of 7 end on
        // 8) up to 6.2 % (mid-band 15) of the 1.024 us window, 7 to 63 ns of the oscillator's start
        // (runs/model-settle.md, section 6, has the margins measured on scratch copies of the logic).
        target_case(prm, "between bands 8 and 9", 0.5 * (prm.f_osc(8, vm) + prm.f_osc(9, vm)));
        target_case(prm, "three quarters from band 8 to band 9", 0.25 * prm.f_osc(8, vm) + 0.75 * prm.f_osc(9, vm), 9);
        for (int b = 9; b <= 15; ++b) target_case(prm, "mid-band " + std::to_string(b), prm.f_osc(b, vm), b);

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
            check(r.pll->locked() && !r.pll->lol(), "override: locked and lol clear before the override");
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
                check(r.pll->locked() && !r.pll->lol(), tag + ": locked and lol clear before the write");
                r.write(PDIV, pw, pw == 5 ? 0 : 1);
                check(r.pll->controls().p == pw && r.pll->read(PDIV) == pw, tag + ": p follows the write");
                long n = r.cycles_until([&] { return r.pll->lol(); }, 2 * WINDOW);
                check(n >= 0, tag + ": lol within two windows");
                check(!r.pll->locked(), tag + ": not locked");
                // fb runs 1.6 times (P = 5) or half (P = 15) the reference: the watchdog must not take that
                // for a lost reference (it would turn the pump off)
                bool pump_off = false;
                for (int i = 0; i < 2500; ++i) {
                    r.pll->run_ref_cycles(1);
                    pump_off |= !r.pll->controls().pump_en;
                }
                check(!pump_off, tag + ": the pump stays on (no false loss of the reference)");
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
            const int band = r.pll->read(BAND), kc = r.pll->read(KCOUNT);
            check(r.pll->locked() && !r.pll->lol(), "slip: locked and lol clear before the slip");
            r.pll->ref_skip = 4;
            long n = r.cycles_until([&] { return r.pll->lol(); }, 2 * WINDOW);
            check(n >= 0, "slip: lol within two windows");
            n = r.cycles_until([&] { return r.pll->locked(); }, RELOCK_FLAG);
            check(n >= 0, "slip: locked again (no recalibration)");
            r.write(STATUS, ST_LOL);
            r.write(CTRL, 0x03);   // enable, auto_recal
            r.pll->run_ref_cycles(1000);
            check(r.pll->locked() && !r.pll->lol(), "auto_recal: locked and lol clear before the slip");
            r.pll->ref_skip = 4;
            n = r.cycles_until([&] { return (r.status() & ST_BUSY) != 0; }, 2 * WINDOW + 16);
            check(n >= 0, "auto_recal: a slip starts a recalibration");
            check(!r.pll->locked(), "auto_recal: locked cleared while recalibrating");
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0 && r.pll->read(BAND) == band, "auto_recal: locked again on the same band");
            check(std::abs(r.pll->read(KCOUNT) - kc) <= 1, "auto_recal: KCOUNT " + std::to_string(r.pll->read(KCOUNT)) +
                  " within +-1 of the cold start's " + std::to_string(kc));
            r.write(CTRL, 0x01 | 0x04);   // enable, recal
            n = r.cycles_until([&] { return (r.status() & ST_BUSY) && !r.pll->locked(); }, 4);
            check(n >= 0, "recal: requested recalibration starts within 4 reference cycles");
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0 && r.pll->read(BAND) == band, "recal: locked again on the same band");
            check(std::abs(r.pll->read(KCOUNT) - kc) <= 1, "recal: KCOUNT " + std::to_string(r.pll->read(KCOUNT)) +
                  " within +-1 of the cold start's " + std::to_string(kc));
            check(r.pll->read(CTRL) == 0x01, "recal: the recal bit reads 0");
            r.write(CTRL, 0x00);
            r.pll->run_ref_cycles(4);
            const Controls c = r.pll->controls();
            check(c.pd && !c.vco_en && !c.pump_en && c.clamp && !r.pll->locked(), "enable 0: powered down, clamped, not locked");
            check((r.status() & (ST_CAL_DONE | ST_CAL_FAIL | ST_BUSY | ST_LOCKED)) == 0, "enable 0: cal_done, cal_fail, busy and locked read 0 in OFF");
            r.write(CTRL, 0x01);
            n = r.cycles_until([&] { return r.pll->locked(); }, CAL_LIMIT);
            check(n >= 0, "enable 1: cold start locks again");
        }

        // 6. a CTRL write with recal and not enable: ignored as a whole (rtl/README.md, register map)
        {
            Run r(prm, 250e6);
            check(r.cold_lock(), "recal without enable: locks from reset");
            r.pll->run_ref_cycles(2500);
            for (int w : {0x04, 0x06}) {
                const std::string tag = "recal without enable (CTRL = " + std::to_string(w) + ")";
                r.write(CTRL, w);
                bool off = false, busy = false, unlocked = false;
                for (int i = 0; i < 4 * WINDOW; ++i) {
                    r.pll->run_ref_cycles(1);
                    const Controls c = r.pll->controls();
                    off |= c.pd || !c.vco_en || !c.pump_en || c.clamp;
                    busy |= (r.status() & ST_BUSY) != 0;
                    unlocked |= !r.pll->locked();
                }
                check(!off, tag + ": the loop stays powered, pump on, clamp off");
                check(!busy && !unlocked, tag + ": no recalibration, locked throughout");
                check(r.pll->read(CTRL) == 0x01, tag + ": CTRL still reads enable only");
            }
        }

        // 7. loss of the reference (design review, S-3): REF stops for 20 us while locked, then returns
        for (int auto_recal : {0, 1}) {
            const std::string tag = auto_recal ? "REF lost (auto_recal)" : "REF lost (no auto_recal)";
            Run r(prm, 250e6);
            check(r.cold_lock(), tag + ": locks from reset");
            if (auto_recal) r.write(CTRL, 0x03);
            r.pll->run_ref_cycles(2500);
            const int band = r.pll->read(BAND), kc = r.pll->read(KCOUNT);
            const double f_before = r.pll->loop.freq();
            check(r.pll->locked() && !r.pll->lol(), tag + ": locked and lol clear before the loss");
            const long gap = 5000;                      // 20 us of reference cycles dropped
            r.pll->ref_skip = int(gap);
            const double t_last = r.last_ref_t;         // REF's last rising edge before the gap
            // the watchdog's bound: N_QUIET + 5 fb periods, fb at its slowest in this band (VCTRL at 0 V)
            const double t_lim = (N_QUIET + 5) * 4.0 * P_WORD / prm.f_osc(band, 0.0);
            double t_fall = -1;
            while (r.pll->now() - t_last < 2e-6) {
                if (!r.pll->locked()) { t_fall = r.pll->now() - t_last; break; }
                r.pll->run_until(r.pll->now() + 0.25e-9);
            }
            char buf[160];
            std::snprintf(buf, sizeof buf, ": locked falls within %.0f ns of REF's last edge (%.1f ns)", t_lim * 1e9, t_fall * 1e9);
            check(t_fall >= 0 && t_fall <= t_lim, tag + buf);
            check(r.pll->lol(), tag + ": lol set while REF is stopped");
            bool relocked = false, lol_dropped = false, pumped = false;
            while (r.pll->now() < t_last + double(gap) / 250e6) {
                r.pll->run_until(r.pll->now() + 4e-9);
                relocked |= r.pll->locked();
                lol_dropped |= !r.pll->lol();
                pumped |= r.pll->controls().pump_en;
            }
            const double f_held = r.pll->loop.freq();
            check(!relocked && !lol_dropped, tag + ": locked low and lol high to the end of the 20 us");
            std::snprintf(buf, sizeof buf, ": pump off while REF is stopped (oscillator %+.2f MHz over the gap)", (f_held - f_before) / 1e6);
            check(!pumped, tag + buf);
            if (!auto_recal) {
                // REF is back: no recalibration; lol stays set (sticky) for 50 us
                bool busy = false;
                lol_dropped = false;
                long first_lock = -1;
                for (long i = 0; i < 12500; ++i) {
                    r.pll->run_ref_cycles(1);
                    busy |= (r.status() & ST_BUSY) != 0;
                    // STATUS follows the watchdog through clk's two-flop synchroniser: from 8 reference
                    // cycles after REF's return (the output lol at once)
                    lol_dropped |= !r.pll->lol() || (i >= 8 && !(r.status() & ST_LOL));
                    if (first_lock < 0 && r.pll->locked()) first_lock = i;
                }
                check(!busy, tag + ": REF back, no recalibration started");
                check(!lol_dropped, tag + ": REF back, lol stays set for 50 us (the output; STATUS from 8 cycles on)");
                check(first_lock >= 0 && r.pll->locked(), tag + ": REF back, the loop pulls itself back to lock (after " +
                      std::to_string(first_lock * 4) + " ns)");
                r.write(STATUS, ST_LOL);
                check(!r.pll->lol(), tag + ": lol cleared by writing 1");
            } else {
                long n = r.cycles_until([&] { return (r.status() & ST_BUSY) != 0; }, 16);
                check(n >= 0, tag + ": REF back, a recalibration starts within 16 reference cycles");
                bool lol_dropped2 = false;
                n = r.cycles_until([&] { lol_dropped2 |= !r.pll->lol(); return r.pll->locked(); }, CAL_LIMIT);
                check(n >= 0, tag + ": locked again after the recalibration");
                check(r.pll->read(BAND) == band && std::abs(r.pll->read(KCOUNT) - kc) <= 1,
                      tag + ": the same band and KCOUNT +-1 as the cold start (" + std::to_string(r.pll->read(BAND)) + ", " +
                      std::to_string(r.pll->read(KCOUNT)) + " against " + std::to_string(band) + ", " + std::to_string(kc) + ")");
                check(!lol_dropped2 && (r.status() & ST_LOL), tag + ": lol kept through the recalibration (the reason)");
            }
        }

        // 7b. the reference lost for 2 us in the middle of a calibration: it restarts and ends as a cold start
        {
            Run r0(prm, 250e6);
            r0.cold_lock();
            const int band0 = r0.pll->read(BAND), kc0 = r0.pll->read(KCOUNT);
            Run r(prm, 250e6);
            bool in_nb = r.wait([&] { return (r.status() & ST_BUSY) != 0; }, CAL_LIMIT);
            r.pll->run_ref_cycles(4000);   // into the neighbours' counts
            r.pll->ref_skip = 500;
            r.pll->run_ref_cycles(500 + 64);
            check(in_nb && r.pll->lol(), "REF lost mid-calibration: lol set");
            const bool locked = r.wait([&] { return r.pll->locked() || (r.status() & ST_CAL_FAIL); }, CAL_LIMIT) && r.pll->locked();
            check(locked && r.pll->read(BAND) == band0 && std::abs(r.pll->read(KCOUNT) - kc0) <= 1,
                  "REF lost mid-calibration: locks on the cold start's band and KCOUNT +-1 (" + std::to_string(r.pll->read(BAND)) +
                  ", " + std::to_string(r.pll->read(KCOUNT)) + " against " + std::to_string(band0) + ", " + std::to_string(kc0) + ")");
        }

        // 8. the reach (design review, S-4): targets that bracket the true reach of band 0 at the top and of
        // band 15 at the bottom, from the parameter file: 30 mV inside the control window locks; beyond
        // the window's edge by 1/2048 of f (4.3 MHz at band 0's top, about 0.02 V there) gives cal_fail
        {
            target_case(prm, "reach: band 0, f(VDD - 0.33 V)", prm.f_osc(0, prm.vdd - 0.33), 0);
            unreachable_case(prm, "reach: band 0, f(VDD - 0.30 V) x (1 + 1/2048)", 1.0, prm.f_osc(0, prm.vdd - 0.30) * (1 + ONE_COUNT));
            target_case(prm, "reach: band 15, f(0.33 V)", prm.f_osc(15, 0.33), 15);
            unreachable_case(prm, "reach: band 15, f(0.30 V) x (1 - 1/2048)", 1.0, prm.f_osc(15, 0.30) * (1 - ONE_COUNT));
        }
    } catch (const std::exception& e) {
        std::printf("logic_bench: %s\n", e.what());
        return 1;
    }
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
