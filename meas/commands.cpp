// Keelo measurement commands (see commands.hpp).
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <dirent.h>
#include <fstream>
#include <map>
#include <regex>

namespace keelo {

void Figures::add(const std::string& name, double v) {
    if (!std::isfinite(v)) throw MeasError(name + " is not finite");
    if (has(name)) throw MeasError("figure " + name + " given twice");
    rows.emplace_back(name, v);
}

bool Figures::has(const std::string& name) const {
    for (const auto& r : rows)
        if (r.first == name) return true;
    return false;
}

double Figures::at(const std::string& name) const {
    for (const auto& r : rows)
        if (r.first == name) return r.second;
    throw MeasError("no figure " + name);
}

std::string Figures::text() const {
    std::string s;
    char b[64];
    for (const auto& r : rows) {
        std::snprintf(b, sizeof b, "%.9g", r.second);
        s += r.first + " = " + b + "\n";
    }
    return s;
}

namespace {

std::FILE* g_notes = stderr;

void note(const char* fmt, ...) {
    if (!g_notes) return;
    std::va_list ap;
    va_start(ap, fmt);
    std::vfprintf(g_notes, fmt, ap);
    va_end(ap);
}

std::string two(int n) {
    char b[16];
    std::snprintf(b, sizeof b, "%02d", n);
    return b;
}

constexpr double kVctrlMargin = 0.30;  // V: lo = 0.30 V, hi = VDD - 0.30 V
constexpr size_t kVcoMinEdges = 5;     // rising zero crossings in each half of a file: 4 periods
constexpr double kVcoMinPeak = 0.30;   // V: least differential peak in the second half
constexpr double kVcoMaxStepHz = 0.5e6;  // Hz: most that the two halves' frequencies may differ

// Frequency of the file's second half, once the oscillator is shown running and settled: its
// differential peak (max |v|) in the second half at least kVcoMinPeak, and the first half's frequency
// within kVcoMaxStepHz of the second's (an oscillator still drifting is refused, not measured).
double vco_file_freq(const std::string& path, double hyst) {
    const Table tab = read_wrdata(path, 2);
    const auto& t = tab.time();
    const auto& v = tab.cols[1];
    const double tmid = 0.5 * (t.front() + t.back());
    double f1 = 0, f2 = 0;
    try {
        f2 = frequency(crossings(t, v, 0.0, Edge::Rise, hyst, tmid), kVcoMinEdges);
    } catch (const MeasError& e) {
        throw MeasError(path + ": second half: " + e.what());
    }
    try {
        f1 = frequency(crossings(t, v, 0.0, Edge::Rise, hyst, -1e300, tmid), kVcoMinEdges);
    } catch (const MeasError& e) {
        throw MeasError(path + ": first half: " + e.what());
    }
    double peak = 0;
    for (size_t i = 0; i < t.size(); ++i)
        if (t[i] >= tmid) peak = std::max(peak, std::fabs(v[i]));
    char b[160];
    if (peak < kVcoMinPeak) {
        std::snprintf(b, sizeof b, ": differential peak %.1f mV in the second half, under %.0f mV",
                      peak * 1e3, kVcoMinPeak * 1e3);
        throw MeasError(path + b);
    }
    if (std::fabs(f2 - f1) > kVcoMaxStepHz) {
        std::snprintf(b, sizeof b, ": not settled, the halves differ by %.3f MHz (at most %.1f)",
                      (f2 - f1) * 1e-6, kVcoMaxStepHz * 1e-6);
        throw MeasError(path + b);
    }
    return f2;
}

}  // namespace

void set_notes(std::FILE* sink) { g_notes = sink; }

Figures meas_vco(const std::string& dir, double vdd, double hyst) {
    const double width = (vdd - kVctrlMargin) - kVctrlMargin;
    if (!(width > 0)) throw MeasError("VDD " + std::to_string(vdd) + " V leaves no control window");
    std::vector<std::string> missing;
    for (int b = 0; b < 16; ++b)
        for (const char* s : {"lo", "hi"}) {
            const std::string p = dir + "/vco_b" + two(b) + "_" + s + ".dat";
            if (!std::ifstream(p)) missing.push_back(p);
        }
    if (!missing.empty()) {
        std::string m = std::to_string(missing.size()) + " of 32 files missing:";
        for (const auto& p : missing) m += " " + p;
        throw MeasError(m);
    }
    Figures f;
    std::vector<std::pair<double, double>> bands;
    double fmin = 1e300, fmax = -1e300;
    for (int b = 0; b < 16; ++b) {
        const std::string base = dir + "/vco_b" + two(b);
        const double lo = vco_file_freq(base + "_lo.dat", hyst) * 1e-9;  // GHz
        const double hi = vco_file_freq(base + "_hi.dat", hyst) * 1e-9;
        f.add("f_b" + two(b) + "_lo_ghz", lo);
        f.add("f_b" + two(b) + "_hi_ghz", hi);
        f.add("kvco_b" + two(b) + "_mhzv", (hi - lo) * 1e3 / width);
        bands.emplace_back(lo, hi);
        fmin = std::min({fmin, lo, hi});
        fmax = std::max({fmax, lo, hi});
    }
    f.add("fmin_ghz", fmin);
    f.add("fmax_ghz", fmax);
    size_t worst = 0;
    const double ov = band_overlap_pct(bands, &worst);
    f.add("overlap_pct", ov);
    note("keelo_meas vco: worst overlap between bands %zu and %zu\n", worst, worst + 1);
    return f;
}

Figures meas_div(const std::string& dir, double vdd, bool use_vth, double vth) {
    if (!(vdd > 0)) throw MeasError("div: VDD must be positive");
    const double th = use_vth ? vth : 0.5 * vdd;
    if (!(th > 0.25 * vdd && th < 0.75 * vdd))
        throw MeasError("div: the threshold must lie within VDD/4 .. 3 VDD/4");
    DIR* d = opendir(dir.c_str());
    if (!d) throw MeasError(dir + ": cannot open the directory");
    const std::regex re("div_p([0-9]{2})_s([0-9]+)\\.dat");
    std::map<int, std::map<long, std::string>> files;  // word -> state -> file name
    size_t seen = 0;
    while (dirent* e = readdir(d)) {
        std::smatch m;
        const std::string name = e->d_name;
        if (!std::regex_match(name, m, re)) continue;
        ++seen;
        const int w = std::stoi(m[1].str());
        if (w < 5 || w > 15) {
            note("keelo_meas div: %s: word outside 5..15, not judged\n", name.c_str());
            continue;
        }
        files[w][std::stol(m[2].str())] = name;
    }
    closedir(d);
    if (seen == 0) throw MeasError(dir + ": no div_pPP_sS.dat files");
    Figures f;
    int wrong = 0;
    for (int w = 5; w <= 15; ++w) {
        bool bad_word = false;
        const auto it = files.find(w);
        const size_t nstates = (it == files.end()) ? 0 : it->second.size();
        if (nstates < 2) {
            bad_word = true;
            note("keelo_meas div: word %d: %zu power-up state file(s), 2 or more needed\n", w,
                         nstates);
        }
        if (it != files.end()) {
            for (const auto& sf : it->second) {
                const Table tab = read_wrdata(dir + "/" + sf.second, 3);
                const auto& t = tab.time();
                // An edge counts only when its column swings from below VDD/4 to above 3 VDD/4
                // (hysteresis VDD/2 about the threshold), timed where it crosses the threshold: an
                // OUT that stays near a rail or near mid-supply with ripple has no edges, so its
                // file is judged 8 periods off, never a right count.
                const auto clk = crossings(t, tab.cols[1], th, Edge::Rise, 0.5 * vdd);
                const auto out = crossings(t, tab.cols[2], th, Edge::Rise, 0.5 * vdd);
                const DivCount dc = divider_check(clk, out, w);
                f.add("div_p" + two(w) + "_s" + std::to_string(sf.first) + "_bad", dc.bad);
                if (dc.bad != 0) {
                    bad_word = true;
                    std::string cs;
                    for (int c : dc.counts) cs += " " + std::to_string(c);
                    note("keelo_meas div: %s: %zu of 8 periods judged, counts:%s\n",
                                 sf.second.c_str(), dc.counts.size(), cs.c_str());
                }
            }
        }
        if (bad_word) ++wrong;
    }
    f.add("wrong_words", wrong);
    return f;
}

Figures meas_loop(const std::string& file, const LoopOptions& o) {
    if (!(o.vdd > 0)) throw MeasError("loop: VDD must be positive");
    const double pdth = o.pdth < 0 ? o.vdd / 2 : o.pdth;
    const Table tab = read_wrdata(file, 7);
    const auto& t = tab.time();
    const auto ref = crossings(t, tab.cols[1], o.vdd / 2, Edge::Rise);
    const auto fb = crossings(t, tab.cols[2], o.vdd / 2, Edge::Rise);
    const auto vco = crossings(t, tab.cols[3], 0.0, Edge::Rise, o.hyst);
    // With a step, the lock window is the last ncyc reference cycles that end at or before it.
    const LoopLock lk = loop_lock(ref, fb, vco, o.ncyc, o.step && !o.lock_at_end ? o.tstep : 1e300);
    Figures f;
    f.add("lock_err_ps", lk.lock_err * 1e12);
    f.add("spe_ps", lk.spe * 1e12);
    f.add("ratio", lk.ratio);
    f.add("power_mw", supply_power(t, tab.cols[6], o.vdd, lk.t0, lk.t1) * 1e3);
    if (o.step) {
        const FirstCorrection fc = first_correction(t, tab.cols[4], tab.cols[5], pdth, ref, o.tstep);
        if (fc.found) {
            const bool right = o.lead ? fc.diff > 0 : fc.diff < 0;
            f.add("sign", right ? 1 : -1);
            f.add("first_corr_ps", fc.diff * 1e12);
            note("keelo_meas loop: first correction at REF edge %.6g s: UP %.4g ps, DN %.4g ps\n",
                         fc.t_ref, fc.up_width * 1e12, fc.dn_width * 1e12);
        } else {
            f.add("sign", -1);
            note("keelo_meas loop: no PFD cycle after %.6g s with |UP - DN| > 50 ps\n", o.tstep);
        }
    }
    if (!o.traj.empty()) {
        if (fb.empty()) throw MeasError("loop: no FB edges for the trajectory");
        FILE* fp = std::fopen(o.traj.c_str(), "w");
        if (!fp) throw MeasError(o.traj + ": cannot write");
        std::fprintf(fp, "t_ref_s,ref_minus_fb_ps\n");
        for (double r : ref) std::fprintf(fp, "%.12e,%.6f\n", r, (r - fb[nearest_index(fb, r)]) * 1e12);
        if (std::fclose(fp) != 0) throw MeasError(o.traj + ": write failed");
    }
    return f;
}

Figures meas_phase(const std::string& file, size_t ncyc, double vdd, const std::string& traj) {
    if (!(vdd > 0)) throw MeasError("phase: VDD must be positive");
    const Table tab = read_wrdata(file);
    if (tab.cols.size() < 3) throw MeasError("phase: " + file + " needs the columns time, ref, fb");
    const auto ref = crossings(tab.time(), tab.cols[1], vdd / 2, Edge::Rise);
    const auto fb = crossings(tab.time(), tab.cols[2], vdd / 2, Edge::Rise);
    const LoopLock lk = loop_lock(ref, fb, ref, ncyc);  // REF stands in for the oscillator: no ratio here
    Figures f;
    f.add("lock_err_ps", lk.lock_err * 1e12);
    f.add("spe_ps", lk.spe * 1e12);
    if (!traj.empty()) {
        FILE* fp = std::fopen(traj.c_str(), "w");
        if (!fp) throw MeasError(traj + ": cannot write");
        std::fprintf(fp, "t_ref_s,ref_minus_fb_ps\n");
        for (double r : ref) std::fprintf(fp, "%.12e,%.6f\n", r, (r - fb[nearest_index(fb, r)]) * 1e12);
        if (std::fclose(fp) != 0) throw MeasError(traj + ": write failed");
    }
    return f;
}

std::vector<double> meas_edges(const std::string& file, size_t col, double vth) {
    const Table tab = read_wrdata(file);
    if (col < 1 || col >= tab.cols.size()) throw MeasError("edges: " + file + " has no column " + std::to_string(col));
    return crossings(tab.time(), tab.cols[col], vth, Edge::Rise);
}

Figures meas_duty(const std::string& file, size_t ncyc, double hyst) {
    const Table tab = read_wrdata(file, 3);
    const Duty d = duty_differential(tab.time(), tab.cols[1], tab.cols[2], ncyc, hyst);
    Figures f;
    f.add("duty_pct", d.duty * 100);
    f.add("swing_mvppd", d.swing * 1e3);
    return f;
}

}  // namespace keelo
