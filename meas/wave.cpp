// Keelo measurement library (see wave.hpp).
#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace keelo {

namespace {

std::string fmt(double x) {
    std::ostringstream s;
    s.precision(9);
    s << x;
    return s.str();
}

void check_trace(const std::vector<double>& t, const std::vector<double>& v, const char* who) {
    if (t.size() != v.size()) throw MeasError(std::string(who) + ": time and value differ in length");
    if (t.size() < 2) throw MeasError(std::string(who) + ": fewer than 2 samples");
}

}  // namespace

bool parse_number(const std::string& tok, double& out) {
    if (tok.empty()) return false;
    for (char c : tok) {
        if (!((c >= '0' && c <= '9') || c == '+' || c == '-' || c == '.' || c == 'e' || c == 'E'))
            return false;  // no hex, nan, inf or stray letters
    }
    errno = 0;
    char* end = nullptr;
    double x = std::strtod(tok.c_str(), &end);
    if (end != tok.c_str() + tok.size()) return false;
    if (!std::isfinite(x)) return false;
    out = x;
    return true;
}

bool parse_spice_number(const std::string& tok, double& out) {
    std::string s = tok;
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    static const std::pair<const char*, double> suffix[] = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
    for (const auto& sf : suffix) {
        size_t n = std::char_traits<char>::length(sf.first);
        if (s.size() > n && s.compare(s.size() - n, n, sf.first) == 0) {
            double x;
            if (!parse_number(s.substr(0, s.size() - n), x)) return false;
            out = x * sf.second;
            return true;
        }
    }
    return parse_number(s, out);
}

Table read_wrdata(const std::string& path, size_t ncols) {
    std::ifstream in(path);
    if (!in) throw MeasError(path + ": cannot open (missing or unreadable)");
    Table tab;
    tab.path = path;
    std::string line;
    size_t lineno = 0;
    bool header_seen = false;
    size_t width = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream ss(line);
        std::vector<std::string> toks;
        std::string tok;
        while (ss >> tok) toks.push_back(tok);
        if (toks.empty()) continue;  // blank line
        std::vector<double> nums(toks.size());
        bool numeric = true;
        for (size_t i = 0; i < toks.size(); ++i) {
            if (!parse_number(toks[i], nums[i])) {
                numeric = false;
                break;
            }
        }
        if (!header_seen && width == 0) {
            header_seen = true;
            if (!numeric) {  // the header line of vector names
                tab.names = toks;
                width = toks.size();
                continue;
            }
        }
        if (!numeric)
            throw MeasError(path + ":" + std::to_string(lineno) + ": line does not parse: '" + line + "'");
        if (width == 0) width = nums.size();
        if (nums.size() != width)
            throw MeasError(path + ":" + std::to_string(lineno) + ": " + std::to_string(nums.size()) +
                            " columns where " + std::to_string(width) + " are expected");
        if (tab.cols.empty()) tab.cols.resize(width);
        if (!tab.cols[0].empty() && nums[0] < tab.cols[0].back())
            throw MeasError(path + ":" + std::to_string(lineno) + ": time goes backwards");
        for (size_t i = 0; i < width; ++i) tab.cols[i].push_back(nums[i]);
    }
    if (tab.rows() == 0) throw MeasError(path + ": empty (no data rows)");
    if (tab.rows() < 2) throw MeasError(path + ": only one data row");
    if (ncols != 0 && width != ncols)
        throw MeasError(path + ": " + std::to_string(width) + " columns where " + std::to_string(ncols) +
                        " are expected (time first)");
    return tab;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double th,
                              Edge edge, double hyst, double tmin, double tmax) {
    check_trace(t, v, "crossings");
    if (hyst < 0) throw MeasError("crossings: negative hysteresis");
    const double lo = th - 0.5 * hyst, hi = th + 0.5 * hyst;
    enum { Unknown, Low, High } state = Unknown;
    if (v[0] < lo) state = Low;
    else if (v[0] >= hi) state = High;
    double cand_up = NAN, cand_dn = NAN;  // last crossing of th itself in each direction
    std::vector<double> out;
    for (size_t i = 1; i < t.size(); ++i) {
        const double v0 = v[i - 1], v1 = v[i];
        if (v0 < th && v1 >= th) cand_up = t[i - 1] + (th - v0) * (t[i] - t[i - 1]) / (v1 - v0);
        if (v0 >= th && v1 < th) cand_dn = t[i - 1] + (th - v0) * (t[i] - t[i - 1]) / (v1 - v0);
        if (state == Low && v1 >= hi) {
            state = High;
            if (edge == Edge::Rise && cand_up >= tmin && cand_up <= tmax) out.push_back(cand_up);
        } else if (state == High && v1 < lo) {
            state = Low;
            if (edge == Edge::Fall && cand_dn >= tmin && cand_dn <= tmax) out.push_back(cand_dn);
        } else if (state == Unknown) {
            if (v1 < lo) state = Low;
            else if (v1 >= hi) state = High;
        }
    }
    return out;
}

std::vector<double> periods(const std::vector<double>& edges) {
    std::vector<double> p;
    for (size_t i = 1; i < edges.size(); ++i) p.push_back(edges[i] - edges[i - 1]);
    return p;
}

double frequency(const std::vector<double>& edges, size_t min_edges) {
    if (min_edges < 2) min_edges = 2;
    if (edges.size() < min_edges)
        throw MeasError("frequency: " + std::to_string(edges.size()) + " edges, at least " +
                        std::to_string(min_edges) + " needed");
    const double span = edges.back() - edges.front();
    if (!(span > 0)) throw MeasError("frequency: edges span no time");
    return double(edges.size() - 1) / span;
}

Duty duty_cycle(const std::vector<double>& t, const std::vector<double>& v, double th, size_t ncyc,
                double hyst) {
    check_trace(t, v, "duty");
    if (ncyc < 1) throw MeasError("duty: ncyc must be 1 or more");
    const auto rise = crossings(t, v, th, Edge::Rise, hyst);
    const auto fall = crossings(t, v, th, Edge::Fall, hyst);
    if (rise.size() < ncyc + 1)
        throw MeasError("duty: " + std::to_string(rise.size()) + " rising edges, " +
                        std::to_string(ncyc + 1) + " needed for " + std::to_string(ncyc) + " cycles");
    double dsum = 0, ssum = 0;
    const size_t first = rise.size() - 1 - ncyc;
    for (size_t k = first; k < rise.size() - 1; ++k) {
        const double r0 = rise[k], r1 = rise[k + 1];
        auto it = std::upper_bound(fall.begin(), fall.end(), r0);
        if (it == fall.end() || *it >= r1)
            throw MeasError("duty: no falling edge in the cycle starting at " + fmt(r0) + " s");
        dsum += (*it - r0) / (r1 - r0);
        double vmax = interp(t, v, r0), vmin = vmax;
        auto i0 = std::upper_bound(t.begin(), t.end(), r0) - t.begin();
        for (size_t i = size_t(i0); i < t.size() && t[i] <= r1; ++i) {
            vmax = std::max(vmax, v[i]);
            vmin = std::min(vmin, v[i]);
        }
        ssum += vmax - vmin;
    }
    return Duty{dsum / double(ncyc), ssum / double(ncyc), ncyc};
}

Duty duty_differential(const std::vector<double>& t, const std::vector<double>& p,
                       const std::vector<double>& n, size_t ncyc, double hyst) {
    if (p.size() != n.size()) throw MeasError("duty: p and n differ in length");
    std::vector<double> d(p.size());
    for (size_t i = 0; i < p.size(); ++i) d[i] = p[i] - n[i];
    return duty_cycle(t, d, 0.0, ncyc, hyst);
}

size_t nearest_index(const std::vector<double>& edges, double x) {
    if (edges.empty()) throw MeasError("nearest edge: no edges");
    auto it = std::lower_bound(edges.begin(), edges.end(), x);
    if (it == edges.begin()) return 0;
    if (it == edges.end()) return edges.size() - 1;
    size_t i = size_t(it - edges.begin());
    return (x - edges[i - 1] <= edges[i] - x) ? i - 1 : i;
}

std::vector<double> nearest_offsets(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> d;
    for (double x : a) d.push_back(x - b[nearest_index(b, x)]);
    return d;
}

std::vector<double> delays_after(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> d;
    for (double x : a) {
        auto it = std::lower_bound(b.begin(), b.end(), x);
        if (it != b.end()) d.push_back(*it - x);
    }
    return d;
}

double interp(const std::vector<double>& t, const std::vector<double>& v, double x) {
    check_trace(t, v, "interp");
    if (x < t.front() || x > t.back()) throw MeasError("interp: time " + fmt(x) + " s outside the data");
    auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.end()) return v.back();
    size_t i = size_t(it - t.begin());  // t[i-1] <= x < t[i]
    const double dt = t[i] - t[i - 1];
    if (dt <= 0) return v[i];
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / dt;
}

double integral(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    check_trace(t, v, "integral");
    if (!(t1 > t0)) throw MeasError("integral: empty window");
    if (t0 < t.front() || t1 > t.back())
        throw MeasError("integral: window [" + fmt(t0) + ", " + fmt(t1) + "] s outside the data [" +
                        fmt(t.front()) + ", " + fmt(t.back()) + "] s");
    double sum = 0, tp = t0, vp = interp(t, v, t0);
    for (size_t i = size_t(std::upper_bound(t.begin(), t.end(), t0) - t.begin()); i < t.size() && t[i] < t1;
         ++i) {
        sum += 0.5 * (vp + v[i]) * (t[i] - tp);
        tp = t[i];
        vp = v[i];
    }
    sum += 0.5 * (vp + interp(t, v, t1)) * (t1 - tp);
    return sum;
}

double average(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
    return integral(t, v, t0, t1) / (t1 - t0);
}

double high_time(const std::vector<double>& t, const std::vector<double>& v, double th, double t0,
                 double t1) {
    check_trace(t, v, "high_time");
    if (!(t1 > t0) || t0 < t.front() || t1 > t.back()) throw MeasError("high_time: window outside the data");
    // Walk the samples in [t0, t1] with both ends interpolated; each piece adds the part above th.
    std::vector<double> ts{t0}, vs{interp(t, v, t0)};
    for (size_t i = size_t(std::upper_bound(t.begin(), t.end(), t0) - t.begin()); i < t.size() && t[i] < t1;
         ++i) {
        ts.push_back(t[i]);
        vs.push_back(v[i]);
    }
    ts.push_back(t1);
    vs.push_back(interp(t, v, t1));
    double h = 0;
    for (size_t i = 1; i < ts.size(); ++i) {
        const double a = vs[i - 1], b = vs[i], dt = ts[i] - ts[i - 1];
        const bool ha = a >= th, hb = b >= th;
        if (ha && hb) h += dt;
        else if (ha != hb) {
            const double frac = (th - a) / (b - a);  // where it crosses, 0..1
            h += ha ? frac * dt : (1 - frac) * dt;
        }
    }
    return h;
}

double band_overlap_pct(const std::vector<std::pair<double, double>>& bands, size_t* worst) {
    if (bands.size() < 2) throw MeasError("overlap: fewer than 2 bands");
    double best = 1e300;
    size_t wk = 0;
    for (size_t k = 0; k + 1 < bands.size(); ++k) {
        const double b0 = std::min(bands[k].first, bands[k].second);
        const double t0 = std::max(bands[k].first, bands[k].second);
        const double b1 = std::min(bands[k + 1].first, bands[k + 1].second);
        const double t1 = std::max(bands[k + 1].first, bands[k + 1].second);
        const double wide = std::max(t0 - b0, t1 - b1);
        if (!(wide > 0)) throw MeasError("overlap: bands " + std::to_string(k) + " and " +
                                         std::to_string(k + 1) + " both have no range");
        const double ov = 100.0 * (std::min(t0, t1) - std::max(b0, b1)) / wide;
        if (ov < best) {
            best = ov;
            wk = k;
        }
    }
    if (worst) *worst = wk;
    return best;
}

DivCount divider_check(const std::vector<double>& clk_rise, const std::vector<double>& out_rise,
                       int word, size_t skip, size_t take) {
    DivCount r{{}, 0};
    for (size_t k = skip; k + 1 < out_rise.size() && r.counts.size() < take; ++k) {
        const auto a = std::lower_bound(clk_rise.begin(), clk_rise.end(), out_rise[k]);
        const auto b = std::lower_bound(clk_rise.begin(), clk_rise.end(), out_rise[k + 1]);
        r.counts.push_back(int(b - a));
    }
    if (r.counts.size() < take) {
        r.bad = int(take);
        return r;
    }
    for (int c : r.counts)
        if (c != word) ++r.bad;
    return r;
}

double cycles_between(const std::vector<double>& edges, double t0, double t1) {
    if (edges.size() < 2) throw MeasError("cycles: fewer than 2 oscillator edges");
    if (edges.front() > t0 || edges.back() < t1)
        throw MeasError("cycles: oscillator edges [" + fmt(edges.front()) + ", " + fmt(edges.back()) +
                        "] s do not bracket [" + fmt(t0) + ", " + fmt(t1) + "] s");
    auto phase = [&](double x) {  // in cycles, linear between neighbouring edges
        size_t i = size_t(std::upper_bound(edges.begin(), edges.end(), x) - edges.begin());
        if (i >= edges.size()) i = edges.size() - 1;  // x == last edge
        const double e0 = edges[i - 1], e1 = edges[i];
        return double(i - 1) + (x - e0) / (e1 - e0);
    };
    return phase(t1) - phase(t0);
}

LoopLock loop_lock(const std::vector<double>& ref, const std::vector<double>& fb,
                   const std::vector<double>& vco, size_t ncyc, double t_end) {
    if (ncyc < 1) throw MeasError("loop: ncyc must be 1 or more");
    if (fb.empty()) throw MeasError("loop: no FB edges");
    // The closing REF edge: the last one at or before t_end.
    size_t m = size_t(std::upper_bound(ref.begin(), ref.end(), t_end) - ref.begin());
    if (m < ncyc + 1)
        throw MeasError("loop: " + std::to_string(m) + " REF edges before the window's end, " +
                        std::to_string(ncyc + 1) + " needed for " + std::to_string(ncyc) + " cycles");
    const size_t last = m - 1, first = last - ncyc;
    LoopLock r{};
    double sum = 0;
    for (size_t k = first; k < last; ++k) {
        const double d = ref[k] - fb[nearest_index(fb, ref[k])];
        r.lock_err = std::max(r.lock_err, std::fabs(d));
        sum += d;
    }
    r.spe = sum / double(ncyc);
    r.t0 = ref[first];
    r.t1 = ref[last];
    r.ratio = cycles_between(vco, r.t0, r.t1) / double(ncyc);
    return r;
}

double supply_power(const std::vector<double>& t, const std::vector<double>& isup, double vdd, double t0,
                    double t1) {
    return -vdd * average(t, isup, t0, t1);
}

FirstCorrection first_correction(const std::vector<double>& t, const std::vector<double>& up,
                                 const std::vector<double>& dn, double th,
                                 const std::vector<double>& ref_rise, double tstep, double min_diff) {
    check_trace(t, up, "first correction (up)");
    check_trace(t, dn, "first correction (dn)");
    FirstCorrection r{false, 0, 0, 0, 0};
    size_t k = size_t(std::upper_bound(ref_rise.begin(), ref_rise.end(), tstep) - ref_rise.begin());
    if (k == 0 || k >= ref_rise.size())
        throw MeasError("first correction: no REF period around the step time " + fmt(tstep) + " s");
    bool any = false;
    for (; k < ref_rise.size(); ++k) {
        // Reference period: the one after this edge (the one before it may be shortened by the step).
        const double per = (k + 1 < ref_rise.size()) ? ref_rise[k + 1] - ref_rise[k] : ref_rise[k] - ref_rise[k - 1];
        const double w0 = ref_rise[k] - 0.5 * per, w1 = ref_rise[k] + 0.5 * per;
        if (w0 < t.front() || w1 > t.back()) break;
        any = true;
        const double wu = high_time(t, up, th, w0, w1), wd = high_time(t, dn, th, w0, w1);
        if (std::fabs(wu - wd) > min_diff) {
            r = FirstCorrection{true, ref_rise[k], wu, wd, wu - wd};
            return r;
        }
    }
    if (!any) throw MeasError("first correction: no whole PFD cycle after the step time " + fmt(tstep) + " s");
    return r;
}

}  // namespace keelo
