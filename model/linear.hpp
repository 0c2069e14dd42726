// Keelo loop model: the linearised loop at a calibrated point (architecture, "Loop design").
//   G(s) = Icp Z(s) Kvco / (N s) exp(-s Td),
//   Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))),
// Icp the pump's current (A), Kvco in Hz/V, N = 4P; Td = half a reference period stands for the PFD's
// sampling. The closed loop T = G / (1 + G) (phase, referred to the reference).
#pragma once
#include <complex>

namespace keelo {

// With the pump's lag (loop.hpp), Icp becomes Icp (1 - a + a / (1 + s tau_lag)); with the oscillator's
// (its VCTRL port, loop.hpp: w = vc - a (vc - x), dx/dt = (vc - x) / tau), Kvco becomes
// Kvco (1 - a + a / (1 + s tau)), the same form. c2 is everything on VCTRL but C1 (the port's charge too).
struct LinearLoop {
    double icp, kvco, r1, c1, c2, n, fref;
    double lag_frac = 0, lag_tau = 0;
    double osc_lag_frac = 0, osc_lag_tau = 0;
    std::complex<double> open(double f) const;     // G(j 2 pi f)
    std::complex<double> closed(double f) const;   // T(j 2 pi f)
    double bandwidth() const;    // Hz: highest frequency where |T| falls through -3 dB
    double peaking_db() const;   // max of 20 log10 |T|
    double unity_gain() const;   // Hz, |G| = 1
    double phase_margin_deg() const;
};

}  // namespace keelo
