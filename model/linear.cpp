#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace keelo {

using cd = std::complex<double>;

cd LinearLoop::open(double f) const {
    const cd s(0, 2 * M_PI * f);
    const double ct = c1 + c2;
    const cd z = (1.0 + s * r1 * c1) / (s * ct * (1.0 + s * r1 * c1 * c2 / ct));
    const double td = 0.5 / fref;
    const cd lag = lag_frac != 0 ? (1.0 - lag_frac) + lag_frac / (1.0 + s * lag_tau) : cd(1.0);
    const cd osc = osc_lag_frac != 0 ? (1.0 - osc_lag_frac) + osc_lag_frac / (1.0 + s * osc_lag_tau) : cd(1.0);
    return icp * lag * z * kvco * osc / (n * s) * std::exp(-s * td);
}

cd LinearLoop::closed(double f) const {
    const cd g = open(f);
    return g / (1.0 + g);
}

// Scan on a fine logarithmic grid (400 points a decade, 1 kHz to 1 GHz), then bisect the last crossing.
double LinearLoop::bandwidth() const {
    const double lim = 1 / std::sqrt(2.0);
    double f = 1e3, last_above = -1;
    const double r = std::pow(10.0, 1.0 / 400);
    for (; f < 1e9; f *= r)
        if (std::abs(closed(f)) >= lim) last_above = f;
    if (last_above < 0) throw std::runtime_error("linear loop: |T| never reaches -3 dB");
    double lo = last_above, hi = last_above * r;
    for (int i = 0; i < 60; ++i) {
        double mid = std::sqrt(lo * hi);
        (std::abs(closed(mid)) >= lim ? lo : hi) = mid;
    }
    return lo;
}

double LinearLoop::peaking_db() const {
    double best = 0;
    for (double f = 1e3; f < 1e9; f *= std::pow(10.0, 1.0 / 400))
        best = std::max(best, 20 * std::log10(std::abs(closed(f))));
    return best;
}

double LinearLoop::unity_gain() const {
    double lo = 1e3, hi = 1e9;
    if (std::abs(open(lo)) < 1 || std::abs(open(hi)) > 1) throw std::runtime_error("linear loop: no unity gain");
    for (int i = 0; i < 100; ++i) {
        double mid = std::sqrt(lo * hi);
        (std::abs(open(mid)) > 1 ? lo : hi) = mid;
    }
    return lo;
}

double LinearLoop::phase_margin_deg() const { return 180 + std::arg(open(unity_gain())) * 180 / M_PI; }

}  // namespace keelo
