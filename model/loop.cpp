#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace keelo {

double Loop::current() const {
    if (!ctl.pump_en || ctl.pd || clamp_on()) return 0.0;
    double i = 0;
    if (up) i += P.i_up(ctl.trim, s.vc);
    if (dn) i -= P.i_dn(ctl.trim, s.vc);
    return i;
}

double Loop::freq() const { return osc_running() ? P.f_osc(ctl.band, w()) + s.ferr : 0.0; }

void Loop::set_controls(const Controls& c) {
    const bool was_on = osc_on();
    const int old_band = ctl.band;
    ctl = c;
    if (!osc_on()) {
        s.ferr = 0;
    } else if (!was_on) {
        // an enable: the start's dead time, then the first-order settle from the measured offset
        s.t_on = s.t + P.osc_start;
        s.ferr = P.osc_df_en;
        s.ftau = P.osc_tau_en;
    } else if (ctl.band != old_band) {
        // a band switch: the frequency is continuous
        s.ferr += P.f_osc(old_band, w()) - P.f_osc(ctl.band, w());
        s.ftau = P.osc_tau_sw;
    }
    if (s.ftau <= 0) s.ferr = 0;
}

double Loop::step_len(double t1) const {
    double h = std::min(h_max, t1 - s.t);
    if (osc_on() && s.t_on - s.t > 1e-18) h = std::min(h, s.t_on - s.t);
    return h;
}

AnalogState Loop::after(double h) const {
    AnalogState n = s;
    n.t = s.t + h;
    if (h <= 0) return n;
    // vc over the step: vc(t) = A + B t + D exp(-t / tf), from the clamp's law or the filter's
    double A, B, D, tf;
    // the pump's lagged part: l -> a i with tau_lag; its mean over the step
    const double a = P.pump_lag_frac, i_sw = clamp_on() ? 0.0 : current();
    double i_lag_mean = 0;
    if (a != 0) {
        const double tl = P.pump_lag_tau, el = std::exp(-h / tl), target = a * i_sw;
        i_lag_mean = target + (s.ilag - target) * tl * (1 - el) / h;
        n.ilag = target + (s.ilag - target) * el;
    }
    if (clamp_on()) {
        const double lv = P.clamp_level[std::clamp(ctl.csel == 3 ? 0 : ctl.csel, 0, 2)];
        const double tgt = lv + P.clamp_couple * (lv - s.v1);
        A = tgt, B = 0, D = s.vc - tgt, tf = P.clamp_tau;
        const double e = std::exp(-h / tf);
        n.vc = tgt + (s.vc - tgt) * e;
        const double vmean = (tgt * h + (s.vc - tgt) * tf * (1 - e)) / h, e1 = std::exp(-h / (P.r1 * P.c1));
        n.v1 = vmean + (s.v1 - vmean) * e1;
    } else {
        const double C1 = P.c1, C2 = P.c_vctrl(), Ct = C1 + C2;
        const double I = (1 - a) * i_sw + i_lag_mean;
        const double tau = P.r1 * C1 * C2 / Ct, e = std::exp(-h / tau);
        const double q0 = C1 * s.v1 + C2 * s.vc, d0 = s.vc - s.v1, dinf = I * tau / C2;
        const double d = dinf + (d0 - dinf) * e;
        n.vc = (q0 + I * h + C1 * d) / Ct;
        n.v1 = n.vc - d;
        A = (q0 + C1 * dinf) / Ct, B = I / Ct, D = C1 * (d0 - dinf) / Ct, tf = tau;
    }
    const double ef = std::exp(-h / tf);
    const double int_vc = A * h + B * h * h / 2 + D * tf * (1 - ef);   // integral of vc over the step
    // the oscillator's lagged control: dx/dt = (vc - x) / tx with vc = A + B t + D exp(-t / tf), so
    // x(t) = A + B (t - tx) + K exp(-t / tf) + (x0 - A + B tx - K) exp(-t / tx), K = D tf / (tf - tx)
    const double al = P.osc_lag_frac;
    double int_w = int_vc;   // integral of w = vc - al (vc - x)
    if (al != 0) {
        double tx = P.osc_lag_tau;
        if (std::fabs(tf - tx) < 1e-6 * tx) tx *= 1 + 1e-5;   // equal time constants: K's pole, stepped round
        const double ex = std::exp(-h / tx), K = D * tf / (tf - tx), r = s.vx - A + B * tx - K;
        n.vx = A + B * (h - tx) + K * ef + r * ex;
        const double int_x = A * h + B * (h * h / 2 - tx * h) + K * tf * (1 - ef) + r * tx * (1 - ex);
        int_w = int_vc - al * (int_vc - int_x);
    } else {
        n.vx = n.vc;
    }
    // the pump cannot drive VCTRL past its rails (its measured current falls to nothing there)
    n.vc = std::clamp(n.vc, 0.0, P.vdd);
    n.v1 = std::clamp(n.v1, 0.0, P.vdd);
    // the oscillator: no cycle before its start (a step never crosses t_on: step_len)
    if (osc_running()) {
        const double w0 = w(), f0 = P.f_osc(ctl.band, w0), k = P.kvco(ctl.band, w0);
        double int_e = 0;
        if (s.ferr != 0 && s.ftau > 0) {
            const double ee = std::exp(-h / s.ftau);
            int_e = s.ferr * s.ftau * (1 - ee);
            n.ferr = s.ferr * ee;
        }
        n.phase = s.phase + f0 * h + k * (int_w - w0 * h) + int_e;
    }
    return n;
}

void Loop::advance(double t1) {
    while (s.t < t1) s = after(step_len(t1));
}

double Loop::advance_to_phase(double target, double t1) {
    while (s.t < t1) {
        const double h = step_len(t1);
        AnalogState n = after(h);
        if (n.phase < target) {
            s = n;
            continue;
        }
        // the crossing lies in this step: bisection on the step's length (the phase is monotonic in it)
        double lo = 0, hi = h;
        for (int i = 0; i < 80 && hi - lo > 1e-18; ++i) {
            double mid = 0.5 * (lo + hi);
            (after(mid).phase < target ? lo : hi) = mid;
        }
        s = after(hi);
        return s.t;
    }
    return s.t;
}

}  // namespace keelo
