// keelo_model: the event-driven loop around the Verilated keelo_ctrl (make model REF=250M P=8 STEP=50ps).
// From reset it runs the logic's cold start (bias wait, band search, trim, release), holds lock, takes a
// phase step of REF, then a band change that rails VCTRL and the change back (relock). It prints each
// figure as "name = number"; bw_mhz and peaking_db come from the linearised loop at the calibrated point
// (linear.hpp), with the pump's current and the oscillator's gain taken where the loop settled.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>

#include "linear.hpp"
#include "pll.hpp"
#include "scenario.hpp"

using namespace keelo;

namespace {

double parse_si(const std::string& s) {
    size_t pos = 0;
    double v = 0;
    try {
        v = std::stod(s, &pos);
    } catch (const std::exception&) {
        throw std::runtime_error("cannot read the value '" + s + "' (a number with an optional unit: 250M, 50ps)");
    }
    std::string u = s.substr(pos);
    if (!u.empty() && (u.back() == 's' || u.back() == 'z')) {   // 50ps, 250MHz
        if (u.size() >= 2 && u.substr(u.size() - 2) == "Hz") u.resize(u.size() - 2);
        else if (u.back() == 's') u.pop_back();
    }
    if (u.empty()) return v;
    switch (u[0]) {
        case 'G': return v * 1e9;
        case 'M': return v * 1e6;
        case 'k': return v * 1e3;
        case 'm': return v * 1e-3;
        case 'u': return v * 1e-6;
        case 'n': return v * 1e-9;
        case 'p': return v * 1e-12;
        case 'f': return v * 1e-15;
    }
    throw std::runtime_error("cannot read the value '" + s + "'");
}

void print(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }

int usage() {
    std::fprintf(stderr,
                 "usage: keelo_model --params FILE [--ref 250M] [--p 8] [--step 50ps] [--trace FILE]\n"
                 "       keelo_model --params FILE --locked BAND,TRIM,VCTRL --step 200ps --t-step 0.3us\n"
                 "                   --t-end 1.5us [--against TRAJECTORY.csv] [--trace FILE]\n");
    return 2;
}

// From lock with the logic's outputs ignored (the loop bench's settling run: its band, trim and VCTRL),
// a step of REF at t_step, to t_end; with a transistor trajectory, DR-8's comparison.
int run_locked(const Params& prm, double fref, const std::string& spec, double step, double t_step,
               double t_end, const std::string& against, const std::string& trace) {
    int band, trim;
    double v;
    if (std::sscanf(spec.c_str(), "%d,%d,%lf", &band, &trim, &v) != 3) throw std::runtime_error("--locked needs BAND,TRIM,VCTRL");
    Pll pll(prm, fref);
    pll.preset_lock(band, trim, v);
    pll.run_until(t_step);
    print("lock_err_ps", pll.lock_err(LOCK_CYCLES) * 1e12);
    print("icp_ua", 0.5 * (prm.i_up(trim, v) + prm.i_dn(trim, v)) * 1e6);
    print("kvco_mhz_per_v", prm.kvco(band, v) * 1e-6);
    pll.shift_ref(-step);
    pll.run_until(t_end);
    if (!trace.empty()) {
        std::ofstream tf(trace);
        tf << "# t_s e_s (REF - FB at the PFD) pump, from keelo_model --locked\n";
        for (const auto& x : pll.errs) tf << x.t << ' ' << x.e << ' ' << x.pump << '\n';
    }
    const StepResponse m = step_response(pll, t_step, step);
    print("step_undershoot_pct", m.undershoot_pct);
    print("step_t_under_us", m.t_under_us);
    print("step_t_settle_us", m.t_settle_us);
    if (!against.empty()) {
        const StepResponse r = step_metrics(read_trajectory(against), t_step, step, fref);
        print("ref_undershoot_pct", r.undershoot_pct);
        print("ref_t_under_us", r.t_under_us);
        print("ref_t_settle_us", r.t_settle_us);
        print("model_err_pct", step_mismatch_pct(m, r));
    }
    return 0;
}


}  // namespace

int main(int argc, char** argv) {
    std::string params_path, trace, locked, against;
    double fref = 250e6, step = 50e-12, t_step = 0.3e-6, t_end = 1.5e-6;
    int pword = 8;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string a = argv[i];
            auto next = [&]() -> std::string {
                if (i + 1 >= argc) throw std::runtime_error(a + " needs a value");
                return argv[++i];
            };
            if (a == "--params") params_path = next();
            else if (a == "--ref") fref = parse_si(next());
            else if (a == "--p") {
                std::string w = next();
                size_t pos = 0;
                try { pword = std::stoi(w, &pos); } catch (const std::exception&) { pos = 0; }
                if (pos == 0 || pos != w.size()) throw std::runtime_error("cannot read the word '" + w + "' (--p 5..15)");
            }
            else if (a == "--step") step = parse_si(next());
            else if (a == "--trace") trace = next();
            else if (a == "--locked") locked = next();
            else if (a == "--t-step") t_step = parse_si(next());
            else if (a == "--t-end") t_end = parse_si(next());
            else if (a == "--against") against = next();
            else return usage();
        }
        if (params_path.empty()) return usage();
        if (pword < 5 || pword > 15) throw std::runtime_error("P must lie in 5..15");
        Params prm = Params::read(params_path, locked.empty());
        if (!locked.empty()) return run_locked(prm, fref, locked, step, t_step, t_end, against, trace);
        const double f_target = 4.0 * pword * fref;
        std::printf("# keelo_model: REF %.6g Hz, P = %d, target %.6g Hz, step %.3g s, parameters %s\n", fref,
                    pword, f_target, step, params_path.c_str());

        Pll pll(prm, fref);
        // P goes to the logic's PDIV register on clk_out once the logic is out of reset (a write while
        // its clk domain is still in reset is lost), before the bias wait ends, and is read back.
        if (!pll.run_until_true([&] { return pll.logic_out_of_reset(); }, 64))
            throw std::runtime_error("the logic did not leave reset within 64 reference cycles");
        if (pword != 8) {
            pll.write(PDIV, pword);
            pll.run_until_true([&] { return pll.bus_idle(); }, 16);
        }
        const int p_read = pll.read(PDIV);
        if (p_read != pword || pll.controls().p != pword) {
            std::printf("# PDIV reads %d and the divider's word is %d, not P = %d\n", p_read, pll.controls().p, pword);
            throw std::runtime_error("the PDIV write did not take");
        }
        if (pll.read(STATUS) & (ST_BUSY | ST_CAL_DONE))
            throw std::runtime_error("the calibration started before P was written");

        // 1. cold start: the logic's whole calibration, then lock (limits by reference cycles)
        const long cal_limit = 200000;   // 800 us at 250 MHz: the calibration takes about 60 us
        bool ok = pll.run_until_true([&] { return pll.locked() || (pll.read(STATUS) & ST_CAL_FAIL); }, cal_limit);
        const int st = pll.read(STATUS);
        if (!ok || (st & ST_CAL_FAIL)) {
            std::printf("# the logic did not lock: status 0x%02x\n", st);
            print("cal_fail", (st & ST_CAL_FAIL) ? 1 : 0);
            return 1;
        }
        const double t_locked = pll.now();
        const int band = pll.read(BAND), trim = pll.read(TRIM), kcount = pll.read(KCOUNT);
        pll.run_ref_cycles(5000);   // 20 us in lock
        const double vlock = pll.loop.s.vc;
        const double err = pll.lock_err(LOCK_CYCLES);
        print("lock_time_us", t_locked * 1e6);
        print("band", band);
        print("trim", trim);
        print("kcount", kcount);
        print("vctrl_lock_v", vlock);
        print("lock_err_ps", err * 1e12);
        const double f_lock = prm.f_osc(band, vlock);
        print("f_lock_ghz", f_lock * 1e-9);
        print("f_target_ghz", f_target * 1e-9);
        // In lock the oscillator runs at 4 x P x REF; 1e-4 (0.8 MHz at 8 GHz) is far beyond the model's
        // own error and far below a wrong divider word (1 / P of the target or more).
        if (!(std::fabs(f_lock - f_target) <= 1e-4 * f_target)) {
            std::printf("# f_lock %.6g Hz is not the target %.6g Hz (P = %d, REF %.6g Hz)\n", f_lock, f_target, pword, fref);
            throw std::runtime_error("locked away from the target: f_lock differs from 4 x P x REF");
        }

        // 2. the linearised loop at the calibrated point
        LinearLoop lin{0.5 * (prm.i_up(trim, vlock) + prm.i_dn(trim, vlock)), prm.kvco(band, vlock), prm.r1,
                       prm.c1, prm.c_vctrl(), 4.0 * pword, fref, prm.pump_lag_frac, prm.pump_lag_tau,
                       prm.osc_lag_frac, prm.osc_lag_tau};
        print("icp_ua", lin.icp * 1e6);
        print("kvco_mhz_per_v", lin.kvco * 1e-6);
        print("fc_mhz", lin.unity_gain() * 1e-6);
        print("phase_margin_deg", lin.phase_margin_deg());
        print("bw_mhz", lin.bandwidth() * 1e-6);
        print("peaking_db", lin.peaking_db());

        // 3. the phase step: REF advanced by `step` between two edges
        pll.run_ref_cycles(1);
        const double t_step = pll.now() + 0.25 / fref;
        pll.run_until(t_step);
        pll.shift_ref(-step);
        pll.run_ref_cycles(4000);   // 16 us
        StepResponse sr = step_response(pll, t_step, step);
        print("step_undershoot_pct", sr.undershoot_pct);
        print("step_t_under_us", sr.t_under_us);
        print("step_t_settle_us", sr.t_settle_us);
        if (!trace.empty()) {
            std::ofstream tf(trace);
            tf << "# t_s e_s (REF - FB at the PFD) pump, from keelo_model\n";
            for (const auto& x : pll.errs) tf << x.t << ' ' << x.e << ' ' << x.pump << '\n';
        }

        // 4. relock after a band change: override to the nearest band that cannot reach the target
        //    (VCTRL rails), then back to the calibrated band (second review, case 2)
        const int bu = unreachable_neighbour(prm, band, f_target);
        if (bu < 0) throw std::runtime_error("every band reaches the target: no relock case");
        pll.write(BAND_OVR, 0x10 | bu);
        pll.run_ref_cycles(2500);   // 10 us: railed
        print("rail_vctrl_v", pll.loop.s.vc);
        pll.write(BAND_OVR, 0x00);
        pll.run_until_true([&] { return pll.bus_idle(); }, 16);
        const double t_back = pll.now();
        pll.run_ref_cycles(10000);   // 40 us
        const double relock = settled_since(pll, t_back);
        if (relock < 0) throw std::runtime_error("no relock within 40 us of the band change back");
        print("relock_band", bu);
        print("relock_us", relock * 1e6);
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "keelo_model: %s\n", e.what());
        return 1;
    }
}
