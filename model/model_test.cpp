// Unit tests of the loop model's equations on cases with known answers (make test).
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "linear.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "scenario.hpp"

using namespace keelo;

static int failures = 0;
#define CHECK(cond, what)                                             \
    do {                                                              \
        if (!(cond)) {                                                \
            std::printf("FAIL %s (%s:%d)\n", what, __FILE__, __LINE__); \
            ++failures;                                               \
        } else {                                                      \
            std::printf("ok   %s\n", what);                           \
        }                                                             \
    } while (0)

static bool near(double a, double b, double rel, double abs_tol = 0) {
    return std::fabs(a - b) <= std::max(abs_tol, rel * std::max(std::fabs(a), std::fabs(b)));
}

// An exact LC oscillator: 1/f^2 = 4 pi^2 L (C0 + b Cb + Cv(V)), Cv linear in V; pump 4 uA x (8 + T), flat.
static const double L_H = 0.6e-9, C0 = 0.60e-12, CB = 16e-15, CV = -35e-15;   // Cv = CV x (V - 0.6)
static double f_lc(int b, double v) { return 1 / (2 * M_PI * std::sqrt(L_H * (C0 + b * CB + CV * (v - 0.6)))); }

static std::string write_params(const std::string& path, bool drop_ton = false, bool extra = false) {
    std::ofstream o(path);
    o.precision(17);
    o << "# written by model_test\nvdd 1.2\nr1 26000\nc1 16e-12\nc2 0.5e-12\n";
    o << "clamp 0 0.6\nclamp 1 0.45\nclamp 2 0.75\nclamp_tau 1e-7\nclamp_couple 0.01\n";
    o << "osc_start 4e-8\nosc_settle_en 2e-8 5e6\nosc_settle_sw 2e-9\n";
    if (!drop_ton) o << "pfd_ton 4.5e-10\n";
    o << "pfd_gain 1\npfd_deadzone 0\ndiv_delay 1.5e-10\n";
    if (extra) o << "nonsense 1\n";
    for (int b = 0; b < 16; ++b) {
        o << "osc " << b << " 0.6 " << f_lc(b, 0.6) << " 1500\n";
        if (b == 0 || b == 15)
            for (double v : {0.1, 0.3, 0.45, 0.75, 0.9, 1.1}) o << "osc " << b << ' ' << v << ' ' << f_lc(b, v) << " 1500\n";
    }
    for (int t = 0; t < 16; ++t) {
        o << "pump " << t << " 0.6 " << 4e-6 * (8 + t) << ' ' << 4e-6 * (8 + t) << '\n';
        if (t == 0 || t == 15)
            for (double v : {0.0, 0.3, 0.9, 1.2}) o << "pump " << t << ' ' << v << ' ' << 4e-6 * (8 + t) << ' ' << 4e-6 * (8 + t) << '\n';
    }
    return path;
}

// Both filter tests start the same way: pump on at T = 5, clamp off, VCTRL and C1 at 0.6 V, UP on.
static void start_up_pulse(Loop& lp) {
    lp.ctl.pd = false;
    lp.ctl.clamp = false;
    lp.ctl.pump_en = true;
    lp.ctl.trim = 5;
    lp.s.vc = lp.s.v1 = 0.6;
    lp.up = true;
}

int main() {
    const std::string dir = std::getenv("TMPDIR") ? std::getenv("TMPDIR") : "/tmp";
    Params p = Params::read(write_params(dir + "/keelo_model_test_params.txt"));

    // The LC law: points measured on bands 0 and 15 give every band exactly, at any VCTRL on the grid.
    CHECK(near(p.f_osc(7, 0.3), f_lc(7, 0.3), 1e-9), "oscillator: band 7 at 0.30 V from bands 0 and 15 (LC law)");
    CHECK(near(p.f_osc(15, 0.9), f_lc(15, 0.9), 1e-12), "oscillator: a measured point is returned as measured");
    CHECK(p.kvco(7, 0.6) > 0, "oscillator: Kvco > 0 (a higher VCTRL, a higher f)");
    CHECK(near(p.i_up(5, 0.3), 52e-6, 1e-12), "pump: Iup at T = 5 is 4 uA x 13");

    // Filter: the closed form against a fine explicit integration of C2 vc' = I - (vc - v1)/R1, C1 v1' = (vc - v1)/R1.
    {
        Loop lp(p);
        start_up_pulse(lp);
        lp.advance(3e-9);
        double vc = 0.6, v1 = 0.6, dt = 1e-15;
        for (double t = 0; t < 3e-9 - dt / 2; t += dt) {
            double i = p.i_up(5, vc), ir = (vc - v1) / p.r1;
            vc += dt * (i - ir) / p.c2;
            v1 += dt * ir / p.c1;
        }
        CHECK(near(lp.s.vc, vc, 1e-5), "filter: VCTRL after a 3 ns UP pulse matches the integrated ODE");
        CHECK(near(lp.s.v1, v1, 1e-5), "filter: C1's voltage after the pulse matches the integrated ODE");
        double q = p.c1 * (lp.s.v1 - 0.6) + p.c2 * (lp.s.vc - 0.6);
        CHECK(near(q, 52e-6 * 3e-9, 1e-9), "filter: charge delivered = Icp x pulse width");
        lp.up = false;
        lp.advance(3e-9 + 2e-6);
        CHECK(near(lp.s.vc, lp.s.v1, 1e-6, 1e-9), "filter: VCTRL and C1 meet after the ripple pole's time");
    }
    // The pump's lag: a 3 ns UP pulse delivers (1 - a) of its charge at once and the rest with tau_lag,
    // against a fine explicit integration; after many tau_lag all of it (charge is conserved).
    {
        Params pl = p;
        pl.pump_lag_frac = 0.3;
        pl.pump_lag_tau = 20e-9;
        Loop lp(pl);
        start_up_pulse(lp);
        lp.advance(3e-9);
        lp.up = false;
        lp.advance(43e-9);   // advance() takes the absolute time
        double vc = 0.6, v1 = 0.6, il = 0, dt = 1e-15;
        for (double t = 0; t < 43e-9 - dt / 2; t += dt) {
            double i = t < 3e-9 ? p.i_up(5, vc) : 0.0, ir = (vc - v1) / p.r1;
            vc += dt * ((1 - 0.3) * i + il - ir) / p.c2;
            v1 += dt * ir / p.c1;
            il += dt * (0.3 * i - il) / 20e-9;
        }
        CHECK(near(lp.s.vc, vc, 1e-4) && near(lp.s.v1, v1, 1e-4), "pump lag: VCTRL and C1 40 ns after a pulse match the integrated ODE");
        double q0 = p.c1 * (lp.s.v1 - 0.6) + p.c2 * (lp.s.vc - 0.6), qfull = 52e-6 * 3e-9;
        CHECK(near(q0, qfull * (1 - 0.3 * std::exp(-40e-9 / 20e-9) * (1 - std::exp(-3e-9 / 20e-9)) / (3e-9 / 20e-9)), 2e-3),
              "pump lag: the late share arrives with tau_lag");
        lp.advance(443e-9);
        double q1 = p.c1 * (lp.s.v1 - 0.6) + p.c2 * (lp.s.vc - 0.6);
        CHECK(near(q1, qfull, 1e-6), "pump lag: after 20 tau_lag the whole charge has arrived");
        LinearLoop a{52e-6, 350e6, 26e3, 16e-12, 0.5e-12, 32, 250e6}, b = a;
        b.lag_frac = 0.3;
        b.lag_tau = 20e-9;
        CHECK(near(std::abs(a.open(1e4)), std::abs(b.open(1e4)), 1e-4), "pump lag: the loop gain far below 1 / tau_lag is unchanged");
        CHECK(b.phase_margin_deg() < a.phase_margin_deg(), "pump lag: the lag takes phase margin");
    }
    // The oscillator's VCTRL port (osc_port c a tau): the port's charge sits beside C2, and the frequency
    // follows w = vc - a (vc - x), dx/dt = (vc - x) / tau. A 3 ns UP pulse, then 47 ns: VCTRL, C1, x and the
    // oscillator's phase against a fine explicit integration of the same equations (f from the LC law at w).
    {
        Params pp = p;
        pp.osc_port_c = 0.2e-12;
        pp.osc_lag_frac = 0.3;
        pp.osc_lag_tau = 10e-9;
        auto run = [&](const Params& q, double& ph, double& vx) {
            Loop lp(q);
            start_up_pulse(lp);
            lp.hold(0.6);
            lp.ctl.vco_en = true;
            lp.ctl.band = 7;
            lp.advance(3e-9);
            lp.up = false;
            lp.advance(50e-9);
            ph = lp.s.phase;
            vx = lp.s.vx;
            return lp.s;
        };
        double ph_m, vx_m, ph_0, vx_0;
        AnalogState sm = run(pp, ph_m, vx_m);
        Params p0 = pp;
        p0.osc_lag_frac = 0;
        run(p0, ph_0, vx_0);
        double vc = 0.6, v1 = 0.6, x = 0.6, ph = 0, ph_nolag = 0, dt = 1e-15;
        const double C2 = p.c2 + 0.2e-12;
        for (double t = 0; t < 50e-9 - dt / 2; t += dt) {
            double i = t < 3e-9 ? p.i_up(5, vc) : 0.0, ir = (vc - v1) / p.r1;
            const double w = vc - 0.3 * (vc - x);
            ph += dt * p.f_osc(7, w);
            ph_nolag += dt * p.f_osc(7, vc);
            vc += dt * (i - ir) / C2;
            v1 += dt * ir / p.c1;
            x += dt * (vc - x) / 10e-9;
        }
        CHECK(near(sm.vc, vc, 1e-5) && near(sm.v1, v1, 1e-5), "oscillator port: VCTRL and C1 with the port's charge beside C2 match the integrated ODE");
        CHECK(near(vx_m, x, 1e-5), "oscillator port: the lagged control x matches the integrated ODE");
        CHECK(near(p.c1 * (sm.v1 - 0.6) + C2 * (sm.vc - 0.6), 52e-6 * 3e-9, 1e-6), "oscillator port: the pulse's charge is shared by C1, C2 and the port");
        // the lag's effect on the phase: tiny against the phase itself, so compared as the difference
        CHECK(ph_m - ph_0 < -1e-3 && near(ph_m - ph_0, ph - ph_nolag, 2e-3),
              "oscillator port: the phase the lag costs (the frequency behind VCTRL) matches the integrated ODE");
        Loop lp(pp);
        lp.ctl.pd = false;
        lp.ctl.vco_en = true;
        lp.ctl.clamp = false;
        lp.ctl.band = 7;
        lp.hold(0.62);
        CHECK(near(lp.freq(), p.f_osc(7, 0.62), 1e-12), "oscillator port: settled (x = VCTRL), f is the settled curve's");
        lp.s.vc = 0.63;   // a step of VCTRL: at once only the share 1 - a of it reaches the frequency
        CHECK(near(lp.freq() - p.f_osc(7, 0.62), p.f_osc(7, 0.62 + 0.7 * 0.01) - p.f_osc(7, 0.62), 1e-12),
              "oscillator port: right after a VCTRL step the frequency has moved by the immediate share");
        LinearLoop a{52e-6, 350e6, 26e3, 16e-12, 0.5e-12, 32, 250e6}, b = a;
        b.osc_lag_frac = 0.3;
        b.osc_lag_tau = 10e-9;
        CHECK(near(std::abs(a.open(1e4)), std::abs(b.open(1e4)), 1e-4), "oscillator port: the loop gain far below 1 / tau is unchanged");
        CHECK(near(std::abs(b.open(1e10)) / std::abs(a.open(1e10)), 0.7, 1e-3), "oscillator port: far above 1 / tau the gain is the immediate share's");
        CHECK(b.phase_margin_deg() < a.phase_margin_deg(), "oscillator port: the lag takes phase margin");
    }
    // Oscillator phase with VCTRL still: f t cycles; the crossing time of a phase target.
    {
        Loop lp(p);
        lp.ctl.pd = false;
        lp.ctl.vco_en = true;
        lp.ctl.clamp = false;
        lp.ctl.band = 7;
        lp.s.vc = lp.s.v1 = 0.6;
        lp.advance(10e-9);
        CHECK(near(lp.s.phase, p.f_osc(7, 0.6) * 10e-9, 1e-12), "oscillator: phase = f t with VCTRL still");
        double t = lp.advance_to_phase(lp.s.phase + 32, 1e-6);
        CHECK(near(t - 10e-9, 32 / p.f_osc(7, 0.6), 1e-9), "oscillator: 32 cycles take 32 / f");
    }
    // Clamp: with no give (clamp_couple 0) VCTRL relaxes to the level with the clamp's time constant.
    {
        Params p0 = p;
        p0.clamp_couple = 0;
        Loop lp(p0);
        lp.ctl.pd = false;
        lp.ctl.clamp = true;
        lp.ctl.csel = 1;
        lp.s.vc = lp.s.v1 = 0.6;
        lp.advance(1e-7);
        CHECK(near(lp.s.vc, 0.45 + 0.15 * std::exp(-1.0), 1e-9), "clamp: one time constant toward VMID - 0.15 V");
    }
    // Clamp with its give: VCTRL toward level + g (level - v1) with clamp_tau, C1 through R1, against a fine
    // explicit integration of the same two equations, 0.3 us and 1.5 us after CSEL 00 -> 01.
    {
        Loop lp(p);
        lp.ctl.pd = false;
        lp.ctl.clamp = true;
        lp.ctl.csel = 1;
        lp.s.vc = lp.s.v1 = 0.6;
        double vc = 0.6, v1 = 0.6, dt = 1e-13, t = 0;
        double worst = 0;
        for (double t_end : {0.3e-6, 1.5e-6}) {
            lp.advance(t_end);
            for (; t < t_end - dt / 2; t += dt) {
                const double tgt = 0.45 + 0.01 * (0.45 - v1), dvc = (tgt - vc) / 1e-7, dv1 = (vc - v1) / (p.r1 * p.c1);
                vc += dt * dvc;
                v1 += dt * dv1;
            }
            worst = std::max({worst, std::fabs(lp.s.vc - vc), std::fabs(lp.s.v1 - v1)});
        }
        CHECK(worst < 2e-6, "clamp: VCTRL and C1 0.3 and 1.5 us after CSEL 00 -> 01 match the integrated ODE (2 uV)");
        // g > 0: once the buffer has settled VCTRL stands past the level, on the far side from C1
        CHECK(lp.s.v1 - 0.45 > 1e-3 && lp.s.vc < 0.45, "clamp: VCTRL past the level while C1 is still above it (g > 0)");
        lp.advance(20e-6);
        CHECK(near(lp.s.vc, 0.45, 0, 1e-9) && near(lp.s.v1, 0.45, 0, 1e-9), "clamp: VCTRL and C1 end at the level");
    }
    // Oscillator settle: after an enable no cycle for osc_start, then f + df exp(-t / tau): the phase at
    // start + 20 tau is f (t - start) + df tau; at a band switch the frequency is continuous and the phase
    // gains (f_old - f_new) tau_sw over the new band's.
    {
        Loop lp(p);
        lp.ctl.pd = false;
        lp.ctl.clamp = false;
        lp.ctl.band = 7;
        lp.s.vc = lp.s.v1 = 0.6;
        lp.advance(5e-9);
        Controls c = lp.ctl;
        c.vco_en = true;
        lp.set_controls(c);
        lp.advance(5e-9 + 39e-9);
        CHECK(lp.s.phase == 0 && lp.freq() == 0, "oscillator settle: no cycle before osc_start after the enable");
        lp.advance(5e-9 + 40e-9);
        CHECK(near(lp.freq(), p.f_osc(7, 0.6) + 5e6, 1e-9), "oscillator settle: starts at f + osc_df_en");
        lp.advance(5e-9 + 40e-9 + 400e-9);
        const double f7 = p.f_osc(7, 0.6), f3 = p.f_osc(3, 0.6);
        CHECK(near(lp.s.phase, f7 * 400e-9 + 5e6 * 20e-9 * (1 - std::exp(-20.0)), 1e-11),
              "oscillator settle: phase f t + df tau after the start");
        const double ph0 = lp.s.phase, t0 = lp.s.t;
        c.band = 3;
        lp.set_controls(c);
        CHECK(near(lp.freq(), f7, 1e-6), "oscillator settle: the frequency is continuous at a band switch");
        lp.advance(t0 + 40e-9);
        CHECK(near(lp.s.phase - ph0, f3 * 40e-9 + (f7 - f3) * 2e-9 * (1 - std::exp(-20.0)), 1e-11),
              "oscillator settle: the band switch's phase, f_new t + (f_old - f_new) tau_sw");
        c.vco_en = false;
        lp.set_controls(c);
        lp.advance(t0 + 50e-9);
        c.vco_en = true;
        lp.set_controls(c);
        const double ph1 = lp.s.phase;
        double t = lp.advance_to_phase(ph1 + 1, t0 + 50e-9 + 100e-9);
        CHECK(t > t0 + 50e-9 + 40e-9 && t < t0 + 50e-9 + 40e-9 + 1e-9, "oscillator settle: a new enable waits osc_start again");
    }
    // Linear loop: with C2 -> 0 and no sampling delay it is the textbook second-order loop,
    // w3dB = wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)), wn^2 = Icp Kvco / (N C1) (rad/s: the PFD's
    // 1 / 2 pi and the oscillator's 2 pi cancel), z = R1 C1 wn / 2.
    {
        LinearLoop l{52e-6, 350e6, 26e3, 16e-12, 1e-18, 32, 1e15};
        double wn = std::sqrt(l.icp * l.kvco / (l.n * l.c1)), z = l.r1 * l.c1 * wn / 2;
        double w3 = wn * std::sqrt(1 + 2 * z * z + std::sqrt(std::pow(1 + 2 * z * z, 2) + 1));
        CHECK(near(l.bandwidth(), w3 / (2 * M_PI), 2e-3), "linear loop: -3 dB bandwidth of the second-order loop");
        CHECK(l.peaking_db() > 0 && l.peaking_db() < 3, "linear loop: peaking of a damped loop is small and positive");
        CHECK(near(l.unity_gain() * 2 * M_PI, wn * std::sqrt(2 * z * z + std::sqrt(4 * std::pow(z, 4) + 1)), 2e-3),
              "linear loop: unity-gain frequency of the second-order loop");
    }
    // Step metrics (DR-8) on a known trajectory: REF advanced by 200 ps at 1 us, e = REF - FB.
    {
        std::vector<std::pair<double, double>> te;
        const double step = 200e-12, fref = 250e6;
        for (int k = 0; k < 300; ++k) te.push_back({1e-6 - (300 - k) / fref, 2e-12});   // 2 ps before the step
        const double ys[] = {1.0, 0.6, 0.2, -0.1, -0.2, -0.12, -0.06, -0.04, 0.01};
        double t = 1e-6;
        for (double y : ys) { te.push_back({t, 2e-12 - step * y}); t += 0.1e-6; }
        for (int k = 0; k < 50; ++k) { te.push_back({t, 2e-12}); t += 0.1e-6; }
        StepResponse r = step_metrics(te, 1e-6, step, fref);
        CHECK(near(r.undershoot_pct, 20, 1e-9), "step: peak undershoot 20 %");
        CHECK(near(r.t_under_us, 0.4, 1e-9), "step: its time 0.4 us after the step");
        CHECK(near(r.t_settle_us, 0.6, 1e-9), "step: within 5 % from the point after 0.6 us");
        StepResponse m = r;
        m.t_under_us = 0.46;
        CHECK(near(step_mismatch_pct(m, r), 15, 1e-9), "step: a 15 % later undershoot is a 15 % mismatch");
        // The final value is the balance before the step (S-7): a tail still 3 % off it moves no figure
        // (the mean of the tail as the final value would put the 5 % time at 0.7 us).
        auto tail = te;
        for (size_t k = tail.size() - 50; k < tail.size(); ++k) tail[k].second = 2e-12 - step * 0.03;
        StepResponse rt = step_metrics(tail, 1e-6, step, fref);
        CHECK(near(rt.t_settle_us, 0.6, 1e-9) && near(rt.undershoot_pct, 20, 1e-9),
              "step: the final value is the balance before the step, not the tail's mean");
        // The balance is the mean of the 16 cycles before the step: an older start transient moves nothing.
        auto early = te;
        for (size_t k = 0; k < 200; ++k) early[k].second = 30e-12;
        StepResponse re = step_metrics(early, 1e-6, step, fref);
        CHECK(near(re.undershoot_pct, 20, 1e-9), "step: the balance is taken over the 16 cycles before the step");
        bool threw = false;
        std::vector<std::pair<double, double>> short_te(te.begin() + 290, te.end());
        try { step_metrics(short_te, 1e-6, step, fref); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "step: fewer than 16 cycles before the step is an error");
    }
    // The reader refuses a missing item and an unknown one.
    {
        bool threw = false;
        try { Params::read(write_params(dir + "/keelo_model_test_bad1.txt", true)); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: a missing pfd_ton is an error");
        threw = false;
        try { Params::read(write_params(dir + "/keelo_model_test_bad2.txt", false, true)); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: an unknown item is an error");
        // the oscillator's start and the clamp's give are needed for a run from reset (whole = true)
        for (const char* item : {"osc_start", "osc_settle_en", "clamp_couple"}) {
            std::ifstream in(dir + "/keelo_model_test_params.txt");
            std::ofstream out(dir + "/keelo_model_test_bad3.txt");
            std::string line;
            while (std::getline(in, line))
                if (line.rfind(std::string(item) + " ", 0) != 0) out << line << '\n';
            out.close();
            threw = false;
            try { Params::read(dir + "/keelo_model_test_bad3.txt"); } catch (const std::runtime_error&) { threw = true; }
            CHECK(threw, (std::string("parameters: a missing ") + item + " is an error").c_str());
        }
        threw = false;
        {
            std::ofstream out(dir + "/keelo_model_test_bad4.txt");
            std::ifstream in(dir + "/keelo_model_test_params.txt");
            std::string line;
            while (std::getline(in, line)) out << (line.rfind("osc_settle_en ", 0) == 0 ? "osc_settle_en 2e-8" : line) << '\n';
        }
        try { Params::read(dir + "/keelo_model_test_bad4.txt"); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: osc_settle_en with one number is an error");
        {
            std::ofstream out(dir + "/keelo_model_test_bad5.txt");
            std::ifstream in(dir + "/keelo_model_test_params.txt");
            std::string line;
            while (std::getline(in, line)) out << line << '\n';
            out << "osc_port 2e-13 0.2\n";
        }
        threw = false;
        try { Params::read(dir + "/keelo_model_test_bad5.txt"); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: osc_port with two numbers is an error");
        CHECK(p.osc_port_c == 0 && p.osc_lag_frac == 0 && near(p.c_vctrl(), p.c2, 1e-15),
              "parameters: a file without osc_port reads as no port (c2 holds everything but C1)");
        // A lock point (osc_lock): the curve passes through its frequency with its slope there, the band's far
        // points and the other bands keep the law's values, and a lock point with no slope is an error.
        {
            std::ofstream out(dir + "/keelo_model_test_lock.txt");
            std::ifstream in(dir + "/keelo_model_test_params.txt");
            std::string line;
            while (std::getline(in, line)) out << line << '\n';
            out.precision(17);
            out << "osc_lock 8 0.7 " << f_lc(8, 0.7) + 3e6 << " 2.5e8\n";
            out << "osc_lock 3 0.605 " << f_lc(3, 0.605) << " 3.1e8\n";   // the law's knot at 0.6 V inside its 10 mV
        }
        const Params q = Params::read(dir + "/keelo_model_test_lock.txt");
        CHECK(near(q.f_osc(8, 0.7), f_lc(8, 0.7) + 3e6, 1e-7), "osc_lock: the curve passes through the lock point's frequency");
        CHECK(near(q.kvco(8, 0.7), 2.5e8, 2e-3), "osc_lock: the slope at the lock point is the deck's (within 0.2 %)");
        CHECK(near(q.kvco(3, 0.603), 3.1e8, 2e-3) && near(q.kvco(3, 0.598), 3.1e8, 2e-3),
              "osc_lock: a knot of the law within 10 mV of the lock point leaves the slope the deck's on both sides");
        CHECK(near(q.f_osc(8, 0.3), p.f_osc(8, 0.3), 1e-12) && near(q.f_osc(8, 1.1), p.f_osc(8, 1.1), 1e-12) &&
              near(q.f_osc(7, 0.7), p.f_osc(7, 0.7), 1e-12),
              "osc_lock: beyond 0.15 V of the lock point and on other bands the law is unchanged");
        {
            std::ofstream out(dir + "/keelo_model_test_bad6.txt");
            std::ifstream in(dir + "/keelo_model_test_params.txt");
            std::string line;
            while (std::getline(in, line)) out << line << '\n';
            out << "osc_lock 8 0.7 8e9 0\n";
        }
        threw = false;
        try { Params::read(dir + "/keelo_model_test_bad6.txt"); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: osc_lock with no slope is an error");
        threw = false;
        try { Params::read(dir + "/keelo_model_test_none.txt"); } catch (const std::runtime_error&) { threw = true; }
        CHECK(threw, "parameters: a missing file is an error");
    }
    std::printf("model_test: %d failed\n", failures);
    return failures ? 1 : 0;
}
