// Keelo loop model: the analog loop between edges (filter, oscillator, pump, clamp), in closed form.
//
// Filter (architecture, "Loop design"): R1 in series with C1 from VCTRL to ground, C2 across. With a
// constant current I into VCTRL, the charge Q = C1 v1 + C2 vc grows as I t, and the difference
// d = vc - v1 relaxes as d(t) = d_inf + (d0 - d_inf) exp(-t / tau), tau = R1 C1 C2 / (C1 + C2),
// d_inf = I tau / C2; then vc = (Q + C1 d) / (C1 + C2) and v1 = vc - d.
// Clamp (pump's clamp buffer, CSEL levels): the buffer drives VCTRL toward level + g (level - v1) with
// the measured clamp_tau (g = clamp_couple, the buffer's measured give under C1's remaining step), and
// C1 follows VCTRL through R1 (the filter's own law, dv1/dt = (vc - v1) / (R1 C1), with vc's mean over
// the step).
// Oscillator: the phase (in cycles) grows as the integral of f(w) + e. w is VCTRL as the varactors see it
// (the oscillator's port, osc_port): w = vc - a (vc - x), where x follows vc with the lag's time constant,
// dx/dt = (vc - x) / tau (a = osc_lag_frac, tau = osc_lag_tau; a = 0: w = vc). Within a step vc is
// A + B t + D exp(-t / tau_f) (the filter's law, or the clamp's), so x and the integrals of vc and x are
// closed form. Over a step f is taken linear about the step's start, f(w0) + K (w - w0), K = df/dV there.
// The port's charge sits on VCTRL beside C2 (osc_port_c: the filter sees C2 + osc_port_c). e is
// the oscillator's settle (first order with a dead time): after an enable no cycle until t_on = enable +
// osc_start, then e starts at osc_df_en and decays with osc_tau_en; at a band switch e takes the old
// band's frequency less the new one's (the frequency is continuous) and decays with osc_tau_sw.
// Pump: the current the switches steer is i = up * Iup(T, vc0) - dn * Idn(T, vc0) (measured per code and
// VCTRL). VCTRL receives (1 - a) i at once and a lagged part l, dl/dt = (a i - l) / tau_lag: after a step
// of the pulses' width the share a of the charge change arrives with tau_lag (the pump's measured step
// response, pump_lag_frac and pump_lag_tau; a = 0: none). Over a step l decays in closed form and its
// mean over the step joins the held current.
#pragma once
#include "params.hpp"

namespace keelo {

// What the logic drives (keelo_ctrl's outputs), and the divider word.
struct Controls {
    bool pd = true, vco_en = false, pump_en = false, clamp = true;
    int csel = 0, band = 0, trim = 4, p = 8;
};

struct AnalogState {
    double t = 0;       // s
    double vc = 0;      // VCTRL, V
    double v1 = 0;      // C1's voltage, V
    double phase = 0;   // oscillator cycles since the start
    double ilag = 0;    // the pump's lagged current into VCTRL, A
    double vx = 0;      // the oscillator's lagged control x (osc_port), V; equal to vc when settled
    double ferr = 0;    // the oscillator's frequency less f(band, vc) while it settles, Hz
    double ftau = 0;    // its time constant, s
    double t_on = 0;    // the oscillator's start after its enable: no cycle before, s
};

class Loop {
  public:
    explicit Loop(const Params& p) : P(p) {}
    const Params& P;
    AnalogState s;
    Controls ctl;
    bool up = false, dn = false;   // the pump's inputs (PFD outputs)
    double h_max = 0.25e-9;        // longest closed-form step: the pump current and K are re-taken each step

    double current() const;        // steered by the pump's switches now, A (before its lag)
    double w() const { return s.vc - P.osc_lag_frac * (s.vc - s.vx); }   // VCTRL as the varactors see it, V
    void hold(double v) { s.vc = s.v1 = s.vx = v; }                      // VCTRL, C1 and x settled at v
    double freq() const;           // oscillator now, Hz (0 when it is off or not yet started)
    bool osc_running() const { return osc_on() && s.t >= s.t_on - 1e-18; }
    bool osc_on() const { return ctl.vco_en && !ctl.pd; }
    bool clamp_on() const { return ctl.clamp && !ctl.pd; }

    // New controls from the logic: an oscillator enable or a band switch starts its settle.
    void set_controls(const Controls& c);
    // Advance to t1 (controls and pump inputs held).
    void advance(double t1);
    // Advance until the phase reaches target or time t1, whichever is first; returns the time reached.
    double advance_to_phase(double target, double t1);

  private:
    AnalogState after(double h) const;   // the state after h from s, closed form, nothing changed
    double step_len(double t1) const;    // the next step: at most h_max, and never across t_on
};

}  // namespace keelo
