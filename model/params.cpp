#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace keelo {

double interp(const std::vector<std::pair<double, double>>& pts, double x) {
    if (pts.empty()) throw std::runtime_error("interp: no points");
    if (x <= pts.front().first) return pts.front().second;
    if (x >= pts.back().first) return pts.back().second;
    auto hi = std::upper_bound(pts.begin(), pts.end(), x,
                               [](double a, const std::pair<double, double>& p) { return a < p.first; });
    auto lo = hi - 1;
    double w = (x - lo->first) / (hi->first - lo->first);
    return lo->second + w * (hi->second - lo->second);
}

Params Params::read(const std::string& path, bool whole) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("model parameters: cannot open " + path);
    Params p;
    std::map<std::string, bool> seen;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream ls(line);
        std::string key;
        if (!(ls >> key)) continue;
        auto bad = [&]() {
            return std::runtime_error(path + ":" + std::to_string(lineno) + ": cannot read '" + key + "' line");
        };
        auto one = [&](double& x) {
            if (!(ls >> x)) throw bad();
        };
        if (key == "vdd") one(p.vdd);
        else if (key == "r1") one(p.r1);
        else if (key == "c1") one(p.c1);
        else if (key == "c2") one(p.c2);
        else if (key == "clamp_tau") one(p.clamp_tau);
        else if (key == "clamp_couple") one(p.clamp_couple);
        else if (key == "osc_start") one(p.osc_start);
        else if (key == "osc_settle_en") {
            if (!(ls >> p.osc_tau_en >> p.osc_df_en)) throw bad();
        }
        else if (key == "osc_settle_sw") one(p.osc_tau_sw);
        else if (key == "pfd_ton") one(p.pfd_ton);
        else if (key == "pfd_gain") one(p.pfd_gain);
        else if (key == "pfd_deadzone") one(p.pfd_deadzone);
        else if (key == "div_delay") one(p.div_delay);
        else if (key == "pump_lag") {
            if (!(ls >> p.pump_lag_frac >> p.pump_lag_tau) || !(std::fabs(p.pump_lag_frac) < 1) ||
                !(p.pump_lag_tau > 0))
                throw bad();
        }
        else if (key == "osc_port") {
            if (!(ls >> p.osc_port_c >> p.osc_lag_frac >> p.osc_lag_tau) || !(p.osc_port_c >= 0 && p.osc_port_c < 10e-12) ||
                !(std::fabs(p.osc_lag_frac) < 1) || !(p.osc_lag_tau >= 0 && p.osc_lag_tau <= 1e-6) ||
                (p.osc_lag_frac != 0 && !(p.osc_lag_tau > 0)))
                throw bad();
        }
        else if (key == "clamp") {
            int c;
            double lv;
            if (!(ls >> c >> lv) || c < 0 || c > 2) throw bad();
            p.clamp_level[c] = lv;
            seen["clamp" + std::to_string(c)] = true;
        } else if (key == "osc") {
            OscPoint o;
            double swing;
            if (!(ls >> o.band >> o.v >> o.f >> swing) || o.band < 0 || o.band > 15 || o.f <= 0) throw bad();
            p.osc.push_back(o);
        } else if (key == "osc_lock") {
            OscLock o;
            if (!(ls >> o.band >> o.v >> o.f >> o.kvco) || o.band < 0 || o.band > 15 || o.f <= 0 || !(o.kvco > 0))
                throw bad();
            p.osc_lock.push_back(o);
        } else if (key == "pump") {
            PumpPoint q;
            if (!(ls >> q.trim >> q.v >> q.iup >> q.idn) || q.trim < 0 || q.trim > 15) throw bad();
            p.pump.push_back(q);
        } else {
            throw std::runtime_error(path + ":" + std::to_string(lineno) + ": unknown item '" + key + "'");
        }
        seen[key] = true;
    }
    for (const char* k : {"vdd", "r1", "c1", "c2", "pfd_ton", "div_delay", "osc", "pump"})
        if (!seen.count(k)) throw std::runtime_error(path + ": item '" + std::string(k) + "' is missing");
    // the clamp acts only in the logic's calibration: a run from lock (whole = false) needs none
    if (whole)
        for (const char* k : {"clamp_tau", "clamp0", "clamp1", "clamp2", "clamp_couple", "osc_start", "osc_settle_en",
                              "osc_settle_sw"})
            if (!seen.count(k)) throw std::runtime_error(path + ": item '" + std::string(k) + "' is missing");
    if (!seen.count("clamp_tau")) p.clamp_tau = 1;   // never used: the clamp stays off from lock
    if (p.vdd <= 0 || p.r1 <= 0 || p.c1 <= 0 || p.c2 <= 0 || p.clamp_tau <= 0 || p.pfd_ton < 0)
        throw std::runtime_error(path + ": a filter, clamp or PFD figure is not positive");
    // a settle of over 1 us, a start offset of over 1 GHz or a clamp drive of over half of C1's step is no
    // figure of these blocks: a misread file
    for (double x : {p.osc_start, p.osc_tau_en, p.osc_tau_sw})
        if (!(x >= 0 && x <= 1e-6))
            throw std::runtime_error(path + ": an oscillator start or settle time is outside 0 to 1 us");
    if (!(std::fabs(p.osc_df_en) <= 1e9) || !(std::fabs(p.clamp_couple) <= 0.5))
        throw std::runtime_error(path + ": the oscillator's start offset or the clamp's drive is out of range");
    p.build(whole);
    return p;
}

void Params::build(bool whole) {
    const double vm = vmid();
    auto at_mid = [&](double v) { return std::fabs(v - vm) < 1e-3; };
    std::array<bool, 16> have{};
    for (const auto& o : osc)
        if (at_mid(o.v)) {
            a_band_[o.band] = 1.0 / (o.f * o.f);
            have[o.band] = true;
        }
    for (int b = 0; b < 16; ++b)
        if (whole && !have[b]) throw std::runtime_error("model parameters: band " + std::to_string(b) + " has no point at VDD/2");
    have_band_ = have;
    for (const auto& o : osc)
        if (have[o.band]) s_band_[o.band].push_back({o.v, 1.0 / (o.f * o.f) - a_band_[o.band]});
    for (auto it = s_band_.begin(); it != s_band_.end();) {
        std::sort(it->second.begin(), it->second.end());
        if (it->second.size() < 3) it = s_band_.erase(it);  // a band with its VMID point alone has no shape
        else ++it;
    }
    if (s_band_.empty()) throw std::runtime_error("model parameters: no band measured over VCTRL");
    // each lock point in the file's order, on the curve as the earlier ones left it
    for (const auto& o : osc_lock) {
        if (!have[o.band]) throw std::runtime_error("model parameters: osc_lock on band " + std::to_string(o.band) +
                                                    ", which has no point at VDD/2");
        const double h = OSC_LOCK_H;
        auto s_of = [](double f) { return 1.0 / (f * f); };
        LockFix c{o.v, s_of(o.f - o.kvco * h) - a_band_[o.band], s_of(o.f) - a_band_[o.band],
                  s_of(o.f + o.kvco * h) - a_band_[o.band], 0, 0};
        c.rm = c.sm - s_at(o.band, o.v - h);
        c.rp = c.sp - s_at(o.band, o.v + h);
        s_lock_[o.band].push_back(c);
    }

    std::array<bool, 16> havep{};
    for (const auto& q : pump)
        if (at_mid(q.v)) {
            iup_mid_[q.trim] = q.iup;
            idn_mid_[q.trim] = q.idn;
            havep[q.trim] = true;
        }
    for (int t = 0; t < 16; ++t)
        if (whole && !havep[t]) throw std::runtime_error("model parameters: trim " + std::to_string(t) + " has no pump point at VDD/2");
    have_trim_ = havep;
    // the shape over VCTRL is the current over its value at VMID; a code that gives (almost) nothing at
    // VMID has no shape of its own and takes its neighbours' (its current stays near nothing)
    const double tiny = 1e-9;
    for (const auto& q : pump) {
        if (!havep[q.trim]) continue;
        if (iup_mid_[q.trim] > tiny) up_shape_[q.trim].push_back({q.v, q.iup / iup_mid_[q.trim]});
        if (idn_mid_[q.trim] > tiny) dn_shape_[q.trim].push_back({q.v, q.idn / idn_mid_[q.trim]});
    }
    for (auto* m : {&up_shape_, &dn_shape_}) {
        for (auto it = m->begin(); it != m->end();) {
            std::sort(it->second.begin(), it->second.end());
            if (it->second.size() < 3) it = m->erase(it);
            else ++it;
        }
        if (m->empty()) throw std::runtime_error("model parameters: no pump code measured over VCTRL");
    }
}

// Linear interpolation between the curves measured over VCTRL at a few codes (bands or trim codes):
// linear in the code between the nearest measured ones, flat beyond the ends.
double interp_codes(const std::map<int, std::vector<std::pair<double, double>>>& m, int code, double v) {
    auto hi = m.lower_bound(code);
    if (hi == m.end()) return interp(std::prev(hi)->second, v);
    if (hi->first == code || hi == m.begin()) return interp(hi->second, v);
    auto lo = std::prev(hi);
    double w = double(code - lo->first) / double(hi->first - lo->first);
    return (1 - w) * interp(lo->second, v) + w * interp(hi->second, v);
}

double Params::s_at(int band, double v) const {
    const double h = OSC_LOCK_H, span = OSC_LOCK_SPAN;
    double s = interp_codes(s_band_, band, v);
    auto it = s_lock_.find(band);
    if (it == s_lock_.end()) return s;
    for (const auto& c : it->second)      // the latest lock point whose inner span holds v sets S alone
        if (std::fabs(v - c.v) < h) {
            const double w = (v - c.v) / h;
            return w < 0 ? c.s0 + w * (c.s0 - c.sm) : c.s0 + w * (c.sp - c.s0);
        }
    for (const auto& c : it->second) {
        const double d = v - c.v;
        if (std::fabs(d) < span) s += (d < 0 ? c.rm : c.rp) * (span - std::fabs(d)) / (span - h);
    }
    return s;
}

double Params::f_osc(int band, double v) const {
    band = std::clamp(band, 0, 15);
    if (!have_band_[band]) throw std::runtime_error("model parameters: band " + std::to_string(band) + " was not measured");
    v = std::clamp(v, 0.0, vdd);
    double inv2 = a_band_[band] + s_at(band, v);
    return f_scale / std::sqrt(inv2);
}

double Params::kvco(int band, double v) const {
    const double h = 2e-3;
    return (f_osc(band, v + h) - f_osc(band, v - h)) / (2 * h);
}

double Params::shape(const std::map<int, std::vector<std::pair<double, double>>>& m, int trim, double v) const {
    return interp_codes(m, trim, v);
}

double Params::i_up(int trim, double v) const {
    trim = std::clamp(trim, 0, 15);
    if (!have_trim_[trim]) throw std::runtime_error("model parameters: trim " + std::to_string(trim) + " was not measured");
    return iup_mid_[trim] * shape(up_shape_, trim, v);
}

double Params::i_dn(int trim, double v) const {
    trim = std::clamp(trim, 0, 15);
    if (!have_trim_[trim]) throw std::runtime_error("model parameters: trim " + std::to_string(trim) + " was not measured");
    return idn_mid_[trim] * shape(dn_shape_, trim, v);
}

}  // namespace keelo
