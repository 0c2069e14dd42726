#include "scenario.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace keelo {

double settled_since(const Pll& pll, double t0) {
    const auto& e = pll.errs;
    if (e.size() < size_t(LOCK_CYCLES)) return -1;
    for (size_t k = e.size() - LOCK_CYCLES; k < e.size(); ++k)
        if (!e[k].pump || std::fabs(e[k].e) > LOCK_PS) return -1;
    double last_out = t0;
    for (const auto& x : e)
        if (x.t >= t0 && (!x.pump || std::fabs(x.e) > LOCK_PS)) last_out = x.t;
    return last_out - t0;
}

StepResponse step_response(const Pll& pll, double t_step, double step) {
    std::vector<std::pair<double, double>> te;
    for (const auto& x : pll.errs) te.push_back({x.t, x.e});
    return step_metrics(te, t_step, step, pll.fref);
}

StepResponse step_metrics(const std::vector<std::pair<double, double>>& te, double t_step, double step,
                          double fref) {
    // The balance: the mean REF - FB over the LOCK_CYCLES cycles before the step. A type-2 loop returns to
    // it after a phase step (the frequency, hence VCTRL, is the same after as before), so it is also the
    // final value: y_final = 0, not the mean of a tail that may still be moving (design review, S-7).
    double before = 0;
    int nb = 0;
    for (const auto& x : te)
        if (x.first < t_step && x.first > t_step - (LOCK_CYCLES + 0.5) / fref) {
            before += x.second;
            ++nb;
        }
    if (nb < LOCK_CYCLES) throw std::runtime_error("step response: fewer than 16 cycles before the step");
    before /= nb;
    std::vector<std::pair<double, double>> y;
    for (const auto& x : te)
        if (x.first >= t_step) y.push_back({x.first - t_step, (x.second - before) / (-step)});
    if (y.size() < 40) throw std::runtime_error("step response: fewer than 40 cycles after the step");
    const double yfin = 0;
    auto mn = std::min_element(y.begin(), y.end(), [](auto& a, auto& b) { return a.second < b.second; });
    StepResponse r;
    r.undershoot_pct = -mn->second * 100;
    r.t_under_us = mn->first * 1e6;
    for (const auto& p : y)
        if (std::fabs(p.second - yfin) > 0.05) r.t_settle_us = p.first * 1e6;
    return r;
}

double step_mismatch_pct(const StepResponse& m, const StepResponse& r) {
    auto rel = [](double a, double b) {
        if (!(std::fabs(b) > 0)) throw std::runtime_error("step comparison: a reference figure is zero");
        return std::fabs(a - b) / std::fabs(b);
    };
    return 100 * std::max({rel(m.undershoot_pct, r.undershoot_pct), rel(m.t_under_us, r.t_under_us),
                           rel(m.t_settle_us, r.t_settle_us)});
}

std::vector<std::pair<double, double>> read_trajectory(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("trajectory: cannot open " + path);
    std::string line;
    std::getline(in, line);   // header
    std::vector<std::pair<double, double>> te;
    int n = 1;
    while (std::getline(in, line)) {
        ++n;
        if (line.empty()) continue;
        double t, e;
        char comma;
        std::istringstream ls(line);
        if (!(ls >> t >> comma >> e) || comma != ',') throw std::runtime_error(path + ":" + std::to_string(n) + ": unreadable");
        te.push_back({t, e * 1e-12});
    }
    return te;
}

bool band_reaches(const Params& p, int band, double f, bool rails) {
    const double lo = rails ? 0.0 : 0.30, hi = rails ? p.vdd : p.vdd - 0.30;
    return p.f_osc(band, lo) <= f && f <= p.f_osc(band, hi);
}

int unreachable_neighbour(const Params& p, int band, double f, double margin) {
    for (int d = 1; d < 16; ++d)
        for (int b : {band + d, band - d})
            if (b >= 0 && b <= 15 && !band_reaches(p, b, f * (1 - margin), true) &&
                !band_reaches(p, b, f * (1 + margin), true) &&
                (p.f_osc(b, 0.0) > f * (1 + margin) || p.f_osc(b, p.vdd) < f * (1 - margin)))
                return b;
    return -1;
}

}  // namespace keelo
