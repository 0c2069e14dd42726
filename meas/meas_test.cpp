// Unit tests of the Keelo measurement library and commands: each test builds a signal with a known
// answer on an uneven time axis (as a SPICE transient writes it) and checks the routine within a
// stated tolerance. The last line printed is "N passed, M failed"; the exit status is non-zero when
// any test failed.
#include "commands.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <sys/stat.h>
#include <unistd.h>
#include <vector>

using namespace keelo;

namespace {

// --- a tiny harness --------------------------------------------------------------------------------
int g_checks_failed = 0;

void check(bool ok, const std::string& what) {
    if (!ok) {
        ++g_checks_failed;
        std::printf("    check failed: %s\n", what.c_str());
    }
}

void check_near(double got, double want, double tol, const std::string& what) {
    const bool ok = std::isfinite(got) && std::fabs(got - want) <= tol;
    char b[256];
    std::snprintf(b, sizeof b, "%s: got %.12g, want %.12g +- %.3g", what.c_str(), got, want, tol);
    check(ok, b);
}

void check_rel(double got, double want, double rel, const std::string& what) {
    check_near(got, want, std::fabs(want) * rel, what);
}

// Passes when f throws MeasError.
void check_throws(const std::function<void()>& f, const std::string& what) {
    try {
        f();
    } catch (const MeasError&) {
        return;
    } catch (const std::exception& e) {
        check(false, what + ": threw another exception: " + e.what());
        return;
    }
    check(false, what + ": no error raised");
}

struct Case {
    const char* name;
    std::function<void()> body;
};

// --- signals ---------------------------------------------------------------------------------------
// Fixed-seed generator (xorshift64*), the same sequence on every machine.
struct Rng {
    uint64_t s;
    explicit Rng(uint64_t seed) : s(seed) {}
    double uniform() {  // [0, 1)
        s ^= s >> 12;
        s ^= s << 25;
        s ^= s >> 27;
        return double((s * 2685821657736338717ULL) >> 11) * (1.0 / 9007199254740992.0);
    }
};

// An uneven time axis from t0 to t1: steps between 0.3 h and 1.7 h, with every breakpoint in
// `breaks` hit exactly (as SPICE hits a source's corners).
std::vector<double> uneven_axis(double t0, double t1, double h, uint64_t seed,
                                std::vector<double> breaks = {}) {
    Rng r(seed);
    std::sort(breaks.begin(), breaks.end());
    std::vector<double> t{t0};
    size_t bi = 0;
    while (bi < breaks.size() && breaks[bi] <= t0) ++bi;
    while (t.back() < t1) {
        double next = t.back() + h * (0.3 + 1.4 * r.uniform());
        if (bi < breaks.size() && breaks[bi] <= next) next = breaks[bi++];
        if (next > t1) next = t1;
        if (next > t.back()) t.push_back(next);
    }
    return t;
}

// A trapezoidal clock: rising edges (ramp start) at first + k period, ramp time tr, high for `high`
// from ramp start to fall start; levels 0 and vhi. Crossings at vhi/2 sit mid-ramp.
struct Clock {
    double first, period, high, tr, vhi;
    double at(double t) const {
        const double x = t - first;
        const double ph = x - period * std::floor(x / period);
        if (x < 0 && ph > high + tr) return 0;
        if (ph < tr) return vhi * ph / tr;
        if (ph < high) return vhi;
        if (ph < high + tr) return vhi * (1 - (ph - high) / tr);
        return 0;
    }
    void corners(double t0, double t1, std::vector<double>& out) const {
        for (double e = first - period * std::ceil((first - t0) / period); e < t1; e += period)
            for (double c : {e, e + tr, e + high, e + high + tr})
                if (c > t0 && c < t1) out.push_back(c);
    }
};

std::string scratch_dir() {
    static std::string dir;
    if (dir.empty()) {
        char tmpl[] = "/tmp/keelo-meas-test-XXXXXX";
        const char* d = mkdtemp(tmpl);
        if (!d) {
            std::perror("mkdtemp");
            std::exit(2);
        }
        dir = d;
    }
    return dir;
}

// Writes a wrdata-style file: header, then rows "% .6e" like ngspice, with trailing spaces.
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& cols) {
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) {
        std::perror(path.c_str());
        std::exit(2);
    }
    for (const auto& n : names) std::fprintf(f, " %-24s", n.c_str());
    std::fprintf(f, " \n");
    for (size_t i = 0; i < cols[0].size(); ++i) {
        for (const auto& c : cols) std::fprintf(f, " %.15e ", c[i]);
        std::fprintf(f, " \n");
    }
    std::fclose(f);
}

void write_text(const std::string& path, const std::string& text) {
    FILE* f = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), f);
    std::fclose(f);
}

constexpr double kPi = 3.14159265358979323846;

// --- the tests -------------------------------------------------------------------------------------

// 1. A sine of known frequency on an uneven grid (about 50 steps a cycle): 0.01 %.
void t_sine_frequency() {
    const double f0 = 8.123456789e9, ph = 0.7;
    const auto t = uneven_axis(0, 60 / f0, 1 / (50 * f0), 11);
    std::vector<double> v;
    for (double x : t) v.push_back(0.4 * std::sin(2 * kPi * f0 * x + ph));
    const double tmid = 0.5 * (t.front() + t.back());
    const auto e = crossings(t, v, 0.0, Edge::Rise, 0.02, tmid);
    check(e.size() >= 29 && e.size() <= 31, "about 30 rising crossings in the second half");
    check_rel(frequency(e), f0, 1e-4, "sine frequency (0.01 %)");
}

// 2. Crossings by linear interpolation, rising and falling, at a threshold, with hysteresis.
void t_crossings_interpolated() {
    // Straight pieces between hand-placed samples: exact answers.
    const std::vector<double> t{0, 1, 3, 4, 7, 8, 10};
    const std::vector<double> v{0, 1, -1, 2, 2, 0.5, 0.5};
    const auto r = crossings(t, v, 0.25, Edge::Rise);
    const auto f = crossings(t, v, 0.25, Edge::Fall);
    check(r.size() == 2 && f.size() == 1, "two rising and one falling crossing of 0.25");
    if (r.size() == 2) {
        check_near(r[0], 0.25, 1e-12, "first rise (0..1 from t 0 to 1)");
        check_near(r[1], 3 + 1.25 / 3, 1e-12, "second rise (-1..2 from t 3 to 4)");
    }
    if (f.size() == 1) check_near(f[0], 1 + 2 * 0.75 / 2, 1e-12, "fall (1..-1 from t 1 to 3)");
    // Chatter of +-5 mV around the threshold before a clean rise: 1 edge with 20 mV hysteresis,
    // the edge at the last crossing of the threshold itself.
    const std::vector<double> t2{0, 1, 2, 3, 4, 5, 6};
    const std::vector<double> v2{-0.1, 0.005, -0.005, 0.005, -0.005, 0.095, 0.2};
    const auto noisy = crossings(t2, v2, 0.0, Edge::Rise);
    const auto clean = crossings(t2, v2, 0.0, Edge::Rise, 0.02);
    check(noisy.size() == 3, "without hysteresis the chatter gives 3 rising edges");
    check(clean.size() == 1, "with 20 mV hysteresis one rising edge");
    if (clean.size() == 1) check_near(clean[0], 4.05, 1e-12, "hysteresis edge at the last zero crossing");
    // Window limits.
    check(crossings(t, v, 0.25, Edge::Rise, 0, 1.0, 10).size() == 1, "tmin drops the first edge");
}

// 3. Duty of a 45 % square wave (trapezoid, 20 ps edges, 4 GHz) and its swing; also as p - n.
void t_duty_45() {
    const double per = 250e-12, tr = 20e-12;
    // The 0.6 V crossing of the rise is at first + tr/2, of the fall at first + high + tr/2:
    // high time at mid-level = high, so high = 0.45 period.
    const Clock c{13e-12, per, 0.45 * per, tr, 1.2};
    std::vector<double> br;
    c.corners(0, 40 * per, br);
    const auto t = uneven_axis(0, 40 * per, per / 200, 21, br);
    std::vector<double> v, p, n;
    for (double x : t) {
        v.push_back(c.at(x));
        p.push_back(0.6 + 0.5 * (c.at(x) - 0.6));
        n.push_back(0.6 - 0.5 * (c.at(x) - 0.6));
    }
    const Duty d = duty_cycle(t, v, 0.6, 8);
    check_near(d.duty, 0.45, 1e-6, "single-ended duty 45 %");
    check_near(d.swing, 1.2, 1e-9, "single-ended swing 1.2 V");
    const Duty dd = duty_differential(t, p, n, 8, 0.02);
    check_near(dd.duty, 0.45, 1e-6, "differential duty 45 %");
    check_near(dd.swing, 1.2, 1e-9, "differential swing 1.2 Vppd");
    // The command on a file, in % and mV.
    const std::string path = scratch_dir() + "/duty.dat";
    write_wrdata(path, {"time", "v(outp)", "v(outn)"}, {t, p, n});
    const Figures f = meas_duty(path, 8);
    check_near(f.at("duty_pct"), 45.0, 1e-4, "duty_pct");
    check_near(f.at("swing_mvppd"), 1200.0, 1e-6, "swing_mvppd");
    check_throws([&] { duty_cycle(t, v, 0.6, 40); }, "40 cycles asked of a 40-cycle file");
}

// 4. Delay between two shifted waves: B is A delayed by 37.5 ps.
void t_delay_shifted() {
    const double per = 1e-9, dly = 37.5e-12;
    const Clock a{0.1e-9, per, 0.5 * per, 30e-12, 1.2}, b{0.1e-9 + dly, per, 0.5 * per, 30e-12, 1.2};
    std::vector<double> br;
    a.corners(0, 12e-9, br);
    b.corners(0, 12e-9, br);
    const auto t = uneven_axis(0, 12e-9, 5e-12, 31, br);
    std::vector<double> va, vb;
    for (double x : t) {
        va.push_back(a.at(x));
        vb.push_back(b.at(x));
    }
    const auto ea = crossings(t, va, 0.6, Edge::Rise), eb = crossings(t, vb, 0.6, Edge::Rise);
    check(ea.size() == 12 && eb.size() == 12, "12 rising edges each");
    const auto d = delays_after(ea, eb);
    check(d.size() == 12, "a delay for each edge");
    for (double x : d) check_near(x, dly, 1e-15, "rise-to-rise delay");
    const auto o = nearest_offsets(ea, eb);
    for (double x : o) check_near(x, -dly, 1e-15, "signed offset a - nearest b");
    const auto fa = crossings(t, va, 0.6, Edge::Fall), fb = crossings(t, vb, 0.6, Edge::Fall);
    for (double x : delays_after(fa, fb)) check_near(x, dly, 1e-15, "fall-to-fall delay");
}

// 5. Band overlap of a hand-made tuning table.
void t_overlap_table() {
    // Ranges [7.60, 7.80] [7.70, 7.95] [7.85, 8.05]: pair 0-1 overlap 0.10 / 0.25 = 40 %,
    // pair 1-2 overlap 0.10 / 0.25 = 40 %... make pair 1-2 narrower: [7.90, 8.10] -> 0.05 / 0.25 = 20 %.
    // lo/hi in either order (a band may fall with VCTRL).
    std::vector<std::pair<double, double>> bands{{7.60, 7.80}, {7.95, 7.70}, {7.90, 8.10}};
    size_t worst = 99;
    check_near(band_overlap_pct(bands, &worst), 20.0, 1e-9, "worst overlap 20 %");
    check(worst == 1, "worst pair is 1-2");
    check_near(band_overlap_pct({{7.60, 7.80}, {7.70, 7.95}}), 40.0, 1e-9, "overlap 40 %");
    check_throws([] { band_overlap_pct({{8.0, 8.1}}); }, "one band");
}

// 6. A negative overlap: bands that do not meet.
void t_overlap_negative() {
    // [7.6, 7.8] and [7.9, 8.2]: gap 0.1 over the wider range 0.3 -> -33.33 %.
    std::vector<std::pair<double, double>> bands{{7.6, 7.8}, {7.9, 8.2}, {8.0, 8.3}};
    check_near(band_overlap_pct(bands), -100.0 / 3, 1e-9, "negative overlap");
}

// Divider fixture: CLK 2.3 GHz trapezoid, OUT rising a fixed 60 ps after every `word`-th CLK edge,
// high for two CLK periods; drop the OUT pulse number `missing` (counted from 0; -1 for none).
void divider_file(const std::string& path, int word, int nout, int missing, double clk_phase) {
    const double per = 1 / 2.3e9, tr = 25e-12, tend = (nout + 1) * word * per;
    const Clock clk{clk_phase, per, 0.5 * per, tr, 1.2};
    std::vector<double> br;
    clk.corners(0, tend, br);
    std::vector<double> out_starts;
    for (int k = 0; k < nout; ++k)
        if (k != missing) out_starts.push_back(clk_phase + (k * word + 1) * per + 60e-12);
    const double oh = 2 * per;
    for (double s : out_starts)
        for (double c : {s, s + tr, s + oh, s + oh + tr}) br.push_back(c);
    const auto t = uneven_axis(0, tend, per / 60, 41 + word, br);
    std::vector<double> vc, vo;
    for (double x : t) {
        vc.push_back(clk.at(x));
        double y = 0;
        for (double s : out_starts) {
            if (x >= s && x < s + tr) y = 1.2 * (x - s) / tr;
            else if (x >= s + tr && x < s + oh) y = 1.2;
            else if (x >= s + oh && x < s + oh + tr) y = 1.2 * (1 - (x - s - oh) / tr);
        }
        vo.push_back(y);
    }
    write_wrdata(path, {"time", "v(clk)", "v(out)"}, {t, vc, vo});
}

// 7. The divider count on a synthetic divide-by-7 with one missing pulse (bad count detected).
void t_divider_missing_pulse() {
    const std::string dir = scratch_dir() + "/div";
    mkdir(dir.c_str(), 0755);
    divider_file(dir + "/div_p07_s0.dat", 7, 16, -1, 0.2e-9);
    divider_file(dir + "/div_p07_s1.dat", 7, 16, 7, 0.3e-9);  // the 8th OUT pulse is missing
    divider_file(dir + "/div_p05_s0.dat", 5, 16, -1, 0.1e-9);
    divider_file(dir + "/div_p05_s1.dat", 5, 16, -1, 0.15e-9);
    divider_file(dir + "/div_p09_s0.dat", 9, 8, -1, 0.1e-9);  // too few periods after the 4 skipped
    divider_file(dir + "/div_p09_s1.dat", 9, 16, -1, 0.1e-9);
    divider_file(dir + "/div_p11_s0.dat", 11, 16, -1, 0.1e-9);  // one state only
    // Library level: counts of the clean file are all 7.
    const Table tab = read_wrdata(dir + "/div_p07_s0.dat", 3);
    const auto clk = crossings(tab.time(), tab.cols[1], 0.6, Edge::Rise);
    const auto out = crossings(tab.time(), tab.cols[2], 0.6, Edge::Rise);
    const DivCount good = divider_check(clk, out, 7);
    check(good.bad == 0 && good.counts.size() == 8, "clean divide-by-7: 8 periods, none bad");
    for (int c : good.counts) check(c == 7, "each period counts 7");
    check(divider_check(clk, out, 8).bad == 8, "the same file judged against word 8: all bad");
    // Command level.
    const Figures f = meas_div(dir, 1.2);
    check_near(f.at("div_p07_s0_bad"), 0, 0, "div_p07_s0_bad");
    check_near(f.at("div_p07_s1_bad"), 1, 0, "div_p07_s1_bad: one period of 14");
    check_near(f.at("div_p05_s0_bad"), 0, 0, "div_p05_s0_bad");
    check_near(f.at("div_p05_s1_bad"), 0, 0, "div_p05_s1_bad");
    check_near(f.at("div_p09_s0_bad"), 8, 0, "div_p09_s0_bad: too few periods -> 8");
    check_near(f.at("div_p11_s0_bad"), 0, 0, "div_p11_s0_bad");
    // Wrong: 6, 8, 10, 12..15 (no files: 7), 7 (missing pulse), 9 (too few), 11 (one state) = 10.
    check_near(f.at("wrong_words"), 10, 0, "wrong_words");
    check(f.rows.back().first == "wrong_words", "wrong_words printed last");
}

// Divider fixture of any shape: CLK 2.8 GHz trapezoid (0..1.2 V, 25 ps edges) for nclk periods; OUT
// sits at `base` and rises by `amp` 60 ps after each CLK edge listed in `starts` (CLK periods from
// the first), for one CLK period, with 25 ps edges: a full swing (base 0, amp 1.2), a low swing, or
// a ripple of a few millivolts on a flat OUT, as supply and coupling noise leaves on a dead output.
void divider_shape_file(const std::string& path, const std::vector<int>& starts, int nclk, double base,
                        double amp) {
    const double per = 1 / 2.8e9, tr = 25e-12, ph = 0.1e-9, tend = nclk * per;
    const Clock clk{ph, per, 0.5 * per, tr, 1.2};
    std::vector<double> br;
    clk.corners(0, tend, br);
    std::vector<double> os;
    for (int k : starts) os.push_back(ph + k * per + 60e-12);
    for (double o : os)
        for (double c : {o, o + tr, o + per, o + per + tr}) br.push_back(c);
    const auto t = uneven_axis(0, tend, per / 50, 97 + nclk, br);
    std::vector<double> vc, vo;
    for (double x : t) {
        vc.push_back(clk.at(x));
        double y = base;
        for (double o : os) {
            if (x >= o && x < o + tr) y = base + amp * (x - o) / tr;
            else if (x >= o + tr && x < o + per) y = base + amp;
            else if (x >= o + per && x < o + per + tr) y = base + amp * (1 - (x - o - per) / tr);
        }
        vo.push_back(y);
    }
    write_wrdata(path, {"time", "v(clk)", "v(out)"}, {t, vc, vo});
}

std::vector<int> every(int word, int n, int first = 1) {
    std::vector<int> v;
    for (int k = 0; k < n; ++k) v.push_back(first + k * word);
    return v;
}

// 7b. An OUT that does not swing is a wrong word, never a right one (signoff/pending,
// meas_div_flat_out). The dead files carry OUT ripple in step with the right count, so that a
// threshold halfway between OUT's own minimum and maximum would count them right.
void t_divider_flat_out() {
    const std::string dir = scratch_dir() + "/divflat";
    mkdir(dir.c_str(), 0755);
    const double vdd = 1.2;
    // P = 8: s0 flat at 0 to 10 mV with 4 mV of ripple every 8 CLK periods; s1 a clean divide-by-8.
    divider_shape_file(dir + "/div_p08_s0.dat", every(8, 15), 8 * 15 + 4, 0.004, 0.004);
    divider_shape_file(dir + "/div_p08_s1.dat", every(8, 15), 8 * 15 + 4, 0, vdd);
    // P = 6: both states stuck high (1.19 V, 5 mV dips every 6 periods).
    divider_shape_file(dir + "/div_p06_s0.dat", every(6, 15), 6 * 15 + 4, 1.195, -0.005);
    divider_shape_file(dir + "/div_p06_s1.dat", every(6, 15), 6 * 15 + 4, 1.195, -0.005);
    // P = 10: s0 stuck at mid-supply with 6 mV of ripple, s1 pulses 0 to 0.8 V (cross VDD/2, never 3 VDD/4).
    divider_shape_file(dir + "/div_p10_s0.dat", every(10, 15), 10 * 15 + 4, 0.597, 0.006);
    divider_shape_file(dir + "/div_p10_s1.dat", every(10, 15), 10 * 15 + 4, 0, 0.8);
    // P = 7: a right count from both states, the full swing.
    divider_shape_file(dir + "/div_p07_s0.dat", every(7, 15), 7 * 15 + 4, 0, vdd);
    divider_shape_file(dir + "/div_p07_s1.dat", every(7, 15, 3), 7 * 15 + 4, 0, vdd);
    // P = 9: a wrong count, periods of 8 and 10 in turn from s0 (all 8 judged off), right from s1.
    std::vector<int> alt{1};
    for (int k = 1; k < 15; ++k) alt.push_back(alt.back() + (k % 2 ? 8 : 10));
    divider_shape_file(dir + "/div_p09_s0.dat", alt, 9 * 15 + 4, 0, vdd);
    divider_shape_file(dir + "/div_p09_s1.dat", every(9, 15), 9 * 15 + 4, 0, vdd);
    // P = 11: one extra OUT pulse 5 CLK periods into the 10th output period (counts 5 and 6 in place
    // of 11): 2 of the 8 judged periods off.
    std::vector<int> extra = every(11, 15);
    extra.push_back(1 + 9 * 11 + 5);
    std::sort(extra.begin(), extra.end());
    divider_shape_file(dir + "/div_p11_s0.dat", extra, 11 * 15 + 4, 0, vdd);
    divider_shape_file(dir + "/div_p11_s1.dat", every(11, 15), 11 * 15 + 4, 0, vdd);

    // The fixture's known answer under the old rule: the flat s0 file of P = 8 counts 8 with a
    // threshold halfway between OUT's own minimum and maximum.
    {
        const Table tab = read_wrdata(dir + "/div_p08_s0.dat", 3);
        const auto& o = tab.cols[2];
        const auto mm = std::minmax_element(o.begin(), o.end());
        check(*mm.second - *mm.first < 0.0045 && *mm.second < 0.0085, "P = 8 s0: OUT within 4 to 8 mV");
        const auto clk = crossings(tab.time(), tab.cols[1], 0.6, Edge::Rise);
        const auto out = crossings(tab.time(), o, 0.5 * (*mm.first + *mm.second), Edge::Rise);
        check(divider_check(clk, out, 8).bad == 0, "flat OUT at its own midpoint: counted 8 (the old rule)");
    }
    const Figures f = meas_div(dir, vdd);
    check_near(f.at("div_p08_s0_bad"), 8, 0, "flat OUT near 0 V with ripple: 8 periods off");
    check_near(f.at("div_p08_s1_bad"), 0, 0, "clean divide-by-8: none off");
    check_near(f.at("div_p06_s0_bad"), 8, 0, "OUT stuck high with ripple: 8 off");
    check_near(f.at("div_p06_s1_bad"), 8, 0, "OUT stuck high with ripple (s1): 8 off");
    check_near(f.at("div_p10_s0_bad"), 8, 0, "OUT at mid-supply with ripple: 8 off");
    check_near(f.at("div_p10_s1_bad"), 8, 0, "OUT pulses to 0.8 V only: 8 off");
    check_near(f.at("div_p07_s0_bad"), 0, 0, "divide-by-7, s0: none off");
    check_near(f.at("div_p07_s1_bad"), 0, 0, "divide-by-7, s1: none off");
    check_near(f.at("div_p09_s0_bad"), 8, 0, "periods of 8 and 10 for P = 9: all 8 off");
    check_near(f.at("div_p09_s1_bad"), 0, 0, "divide-by-9, s1: none off");
    check_near(f.at("div_p11_s0_bad"), 2, 0, "an extra OUT pulse for P = 11: 2 periods off");
    check_near(f.at("div_p11_s1_bad"), 0, 0, "divide-by-11, s1: none off");
    // Wrong: 5, 12..15 (no files), 6, 8, 9, 10, 11 = 10; right: 7.
    check_near(f.at("wrong_words"), 10, 0, "wrong_words with dead, wrong and right files");
    // A threshold given with --vth is still judged with the VDD/2 swing rule; one outside
    // VDD/4 .. 3 VDD/4 is an error.
    const Figures g = meas_div(dir, vdd, true, 0.5);
    check_near(g.at("div_p08_s0_bad"), 8, 0, "flat OUT with vth 0.5 V: 8 off");
    check_near(g.at("div_p07_s0_bad"), 0, 0, "divide-by-7 with vth 0.5 V: none off");
    check_throws([&] { meas_div(dir, vdd, true, 0.005); }, "vth at 5 mV (inside a flat OUT's ripple)");
}

// Loop fixture: REF 250 MHz (0..vdd, 30 ps edges), FB = REF earlier by `offset`, VCO sine at 32 x fref,
// UP/DN 100 ps reset pulses (UP at REF, DN at FB); from tstep on REF is advanced by `adv` and the UP
// pulse that follows is widened by `adv` (lead) or the DN pulse (lag). isup = -(i0 + ripple).
struct LoopFixture {
    double vdd = 1.2, fref = 250e6, offset = 7e-12, i0 = 10e-3;
    double tstep = 1e300, adv = 0;
    bool up_wider = true;
    int ncyc_total = 24;
    void write(const std::string& path) const {
        const double per = 1 / fref, tr = 30e-12, tend = ncyc_total * per + 0.5 * per;
        const double t_ref0 = 0.3e-9;
        // REF edges; after the step each edge comes adv earlier.
        std::vector<double> ref_e, fb_e;
        for (int k = 0; t_ref0 + k * per < tend; ++k) {
            const double nominal = t_ref0 + k * per;
            ref_e.push_back(nominal >= tstep ? nominal - adv : nominal);
            fb_e.push_back(nominal + offset * -1);  // FB earlier by offset: t_ref - t_fb = offset
        }
        auto clockv = [&](const std::vector<double>& e, double x) {  // 50 % clock from edge list
            double y = 0;
            for (double s : e) {
                const double h = 0.5 * per;
                if (x >= s && x < s + tr) y = vdd * (x - s) / tr;
                else if (x >= s + tr && x < s + h) y = vdd;
                else if (x >= s + h && x < s + h + tr) y = vdd * (1 - (x - s - h) / tr);
            }
            return y;
        };
        // PFD pulses: 100 ps each, widened by adv on the first edge after the step.
        std::vector<std::pair<double, double>> up_p, dn_p;
        bool widened = false;
        for (size_t k = 0; k < ref_e.size(); ++k) {
            double wu = 100e-12, wd = 100e-12;
            if (!widened && ref_e[k] >= tstep) {
                (up_wider ? wu : wd) += adv;
                widened = true;
            }
            up_p.emplace_back(ref_e[k], wu);
            dn_p.emplace_back(fb_e[k], wd);
        }
        auto pulsev = [&](const std::vector<std::pair<double, double>>& ps, double x) {
            for (const auto& p : ps) {
                const double s = p.first, w = p.second, r = 10e-12;
                if (x >= s && x < s + r) return vdd * (x - s) / r;
                if (x >= s + r && x < s + w) return vdd;
                if (x >= s + w && x < s + w + r) return vdd * (1 - (x - s - w) / r);
            }
            return 0.0;
        };
        std::vector<double> br;
        for (double s : ref_e)
            for (double c : {s, s + tr, s + 0.5 * per, s + 0.5 * per + tr}) br.push_back(c);
        for (double s : fb_e)
            for (double c : {s, s + tr, s + 0.5 * per, s + 0.5 * per + tr}) br.push_back(c);
        for (const auto* ps : {&up_p, &dn_p})
            for (const auto& p : *ps)
                for (double c : {p.first, p.first + 10e-12, p.first + p.second, p.first + p.second + 10e-12})
                    br.push_back(c);
        if (tstep < tend) br.push_back(tstep);
        const double fvco = 32 * fref;
        const auto t = uneven_axis(0, tend, 1 / (50 * fvco), 51, br);
        std::vector<double> cr, cf, cv, cu, cd, ci;
        for (double x : t) {
            cr.push_back(clockv(ref_e, x));
            cf.push_back(clockv(fb_e, x));
            cv.push_back(0.5 * std::sin(2 * kPi * fvco * x + 1.1));
            cu.push_back(pulsev(up_p, x));
            cd.push_back(pulsev(dn_p, x));
            ci.push_back(-(i0 + 2e-3 * std::sin(2 * kPi * fref * x)));
        }
        write_wrdata(path, {"time", "v(ref)", "v(fb)", "v(vco)", "v(up)", "v(dn)", "i(vdd)"},
                     {t, cr, cf, cv, cu, cd, ci});
    }
};

// 8. The loop figures: ratio 32.0 and offset 7 ps (REF later than FB by 7 ps).
void t_loop_ratio_offset() {
    const std::string path = scratch_dir() + "/loop_lock.dat";
    LoopFixture fx;
    fx.write(path);
    LoopOptions o;
    o.vdd = 1.2;
    o.ncyc = 16;
    const std::string traj = scratch_dir() + "/traj.csv";
    o.traj = traj;
    const Figures f = meas_loop(path, o);
    check_near(f.at("ratio"), 32.0, 1e-5, "ratio 32.0");
    check_near(f.at("spe_ps"), 7.0, 1e-3, "spe_ps 7 ps");
    check_near(f.at("lock_err_ps"), 7.0, 1e-3, "lock_err_ps 7 ps");
    check(!f.has("sign"), "no sign without a step");
    // The trajectory: a header, then one row a REF edge, each at +7 ps.
    FILE* fp = std::fopen(traj.c_str(), "r");
    check(fp != nullptr, "trajectory written");
    if (fp) {
        char line[256];
        int rows = 0;
        bool all7 = true;
        check(std::fgets(line, sizeof line, fp) && std::string(line) == "t_ref_s,ref_minus_fb_ps\n", "CSV header");
        while (std::fgets(line, sizeof line, fp)) {
            double tr, err;
            if (std::sscanf(line, "%lf,%lf", &tr, &err) != 2 || std::fabs(err - 7.0) > 1e-3) all7 = false;
            ++rows;
        }
        std::fclose(fp);
        check(rows == 25, "25 REF edges in the trajectory");
        check(all7, "every trajectory point at 7 ps");
    }
}

// 9. Power on a known current: -VDD x mean(isup), trapezoidal, window ends interpolated.
void t_power_known_current() {
    // isup = -(10 mA + 2 mA sin(2 pi 250 MHz t)): over whole reference cycles the mean is -10 mA.
    const double fref = 250e6;
    const auto t = uneven_axis(0, 20 / fref, 1e-12 * 7, 61);
    std::vector<double> i;
    for (double x : t) i.push_back(-(10e-3 + 2e-3 * std::sin(2 * kPi * fref * x)));
    const double t0 = 2.3 / fref, t1 = 18.3 / fref;
    check_rel(supply_power(t, i, 1.2, t0, t1), 12e-3, 1e-5, "power 12 mW");
    // A ramp i = -a t: mean over [t0, t1] is -a (t0 + t1) / 2, exact for trapezoids.
    std::vector<double> r;
    for (double x : t) r.push_back(-1e6 * x);
    check_rel(average(t, r, t0, t1), -1e6 * (t0 + t1) / 2, 1e-12, "mean of a ramp");
    check_throws([&] { average(t, r, -1e-9, t1); }, "window before the data");
    // Through the loop command: 1.2 V x 10 mA = 12 mW.
    const std::string path = scratch_dir() + "/loop_power.dat";
    LoopFixture fx;
    fx.write(path);
    LoopOptions o;
    o.vdd = 1.2;
    check_rel(meas_loop(path, o).at("power_mw"), 12.0, 1e-5, "power_mw 12");
}

// A loop file whose REF advances 200 ps between REF edges k and k + 1, and options reading it as a lead.
LoopOptions write_step_case(const std::string& path, int ncyc_total, int k, LoopFixture& fx) {
    fx.ncyc_total = ncyc_total;
    fx.tstep = (k + 0.1) * 1e-9 * 4;
    fx.adv = 200e-12;
    fx.write(path);
    LoopOptions o;
    o.vdd = 1.2;
    o.step = true;
    o.tstep = fx.tstep;
    o.lead = true;
    return o;
}

// 10. The sign on a synthetic UP-wider case (REF advanced 200 ps at tstep).
void t_sign_up_wider() {
    const std::string path = scratch_dir() + "/loop_step.dat";
    LoopFixture fx;
    LoopOptions o = write_step_case(path, 26, 20, fx);
    const Figures f = meas_loop(path, o);
    check_near(f.at("sign"), 1, 0, "sign 1 for UP wider after a lead");
    check_near(f.at("first_corr_ps"), 200, 1e-3, "first_corr_ps 200");
    // The lock window ends before the step: ratio and error are the locked ones.
    check_near(f.at("ratio"), 32.0, 1e-5, "ratio before the step");
    check_near(f.at("lock_err_ps"), 7.0, 1e-3, "lock error before the step");
    // The same file read as a lag: UP wider is the wrong sign.
    o.lead = false;
    check_near(meas_loop(path, o).at("sign"), -1, 0, "sign -1 for UP wider after a lag");
    // DN wider after a lead: -1, and the width difference is negative.
    LoopFixture fl = fx;
    fl.up_wider = false;
    fl.write(path);
    o.lead = true;
    const Figures g = meas_loop(path, o);
    check_near(g.at("sign"), -1, 0, "sign -1 for DN wider after a lead");
    check_near(g.at("first_corr_ps"), -200, 1e-3, "first_corr_ps -200");
}

// 11. Parsing: a bad line gives an error; tolerant of trailing spaces, blank lines, exponents, CRLF.
void t_parse_bad_line() {
    const std::string d = scratch_dir();
    write_text(d + "/ok.dat", " time   v(a)   \n\n 0.000000e+00  1.0  \n 1.234e-09 -2.5e-01   \r\n\n   2e-9 3\n\n");
    const Table t = read_wrdata(d + "/ok.dat", 2);
    check(t.rows() == 3 && t.names.size() == 2 && t.names[1] == "v(a)", "3 rows, 2 named columns");
    if (t.rows() == 3) {
        check_near(t.cols[0][1], 1.234e-9, 0, "time 1.234e-09");
        check_near(t.cols[1][1], -0.25, 0, "value -2.5e-01");
    }
    write_text(d + "/bad.dat", "time v(a)\n0 1\n1e-9 1.0x\n2e-9 3\n");
    check_throws([&] { read_wrdata(d + "/bad.dat"); }, "a line that does not parse");
    write_text(d + "/nan.dat", "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n");
    check_throws([&] { read_wrdata(d + "/nan.dat"); }, "nan");
    write_text(d + "/short.dat", "time v(a) v(b)\n0 1 2\n1e-9 1\n");
    check_throws([&] { read_wrdata(d + "/short.dat"); }, "a short row");
    write_text(d + "/back.dat", "time v(a)\n0 1\n2e-9 1\n1e-9 1\n");
    check_throws([&] { read_wrdata(d + "/back.dat"); }, "time going backwards");
    check_throws([&] { read_wrdata(d + "/ok.dat", 3); }, "wrong column count");
}

// 12. Missing and empty files, too few edges: errors, never a zero.
void t_missing_empty_few() {
    const std::string d = scratch_dir();
    check_throws([&] { read_wrdata(d + "/no_such_file.dat"); }, "missing file");
    write_text(d + "/empty.dat", "");
    check_throws([&] { read_wrdata(d + "/empty.dat"); }, "empty file");
    write_text(d + "/header.dat", "time v(a)\n\n");
    check_throws([&] { read_wrdata(d + "/header.dat"); }, "header only");
    check_throws([] { frequency({1e-9}); }, "one edge: no frequency");
    check_throws([] { frequency({1e-9, 2e-9}, 5); }, "2 edges where 5 are needed");
    // A dead oscillator (1 mV of wobble) has no edges with 20 mV hysteresis: the vco command errors.
    check_throws([&] { meas_vco(d + "/nowhere", 1.2); }, "vco with no files");
    check_throws([&] { meas_div(d + "/nowhere", 1.2); }, "div with no directory");
    check_throws([&] { meas_div(d, 0); }, "div with no VDD");
    LoopOptions o;
    o.vdd = 1.2;
    check_throws([&] { meas_loop(d + "/no_such_file.dat", o); }, "loop with a missing file");
    LoopFixture fx;  // 25 REF edges: 24 cycles at most
    fx.write(d + "/loop_short.dat");
    o.ncyc = 24;
    check_near(meas_loop(d + "/loop_short.dat", o).at("ratio"), 32.0, 1e-5, "24 cycles of 24");
    o.ncyc = 25;
    check_throws([&] { meas_loop(d + "/loop_short.dat", o); }, "25 cycles asked of 24");
    o.vdd = 0;
    check_throws([&] { meas_loop(d + "/loop_short.dat", o); }, "loop with no VDD");
    check_throws([&] { meas_duty(d + "/ok.dat"); }, "duty on a 2-column file");
}

// 13. The vco command on 32 files of known frequency: figures, Kvco and overlap.
void t_vco_command() {
    const std::string dir = scratch_dir() + "/vco";
    mkdir(dir.c_str(), 0755);
    // Band b: lo 7.5 + 0.06 b GHz, hi lo + 0.15 GHz (overlap of adjacent bands (0.15 - 0.06) / 0.15 = 60 %),
    // except band 9 whose hi is lo + 0.10 (pair 9-10: 8.14 - 8.10 = 0.04 / 0.15 = 26.67 %, the worst).
    auto flo = [](int b) { return 7.5e9 + 0.06e9 * b; };
    auto fhi = [&](int b) { return flo(b) + (b == 9 ? 0.10e9 : 0.15e9); };
    for (int b = 0; b < 16; ++b)
        for (int s = 0; s < 2; ++s) {
            const double f0 = s ? fhi(b) : flo(b);
            const auto t = uneven_axis(0, 40e-9 / 8, 1 / (50 * f0), 100 + 2 * b + s);
            std::vector<double> v;
            for (double x : t) v.push_back(0.5 * std::sin(2 * kPi * f0 * x + 0.1 * b));
            char name[64];
            std::snprintf(name, sizeof name, "/vco_b%02d_%s.dat", b, s ? "hi" : "lo");
            write_wrdata(dir + name, {"time", "v(outp,outn)"}, {t, v});
        }
    const Figures f = meas_vco(dir, 1.2);
    check(f.rows.size() == 16 * 3 + 3, "51 figures");
    check_rel(f.at("f_b00_lo_ghz"), 7.5, 1e-4, "f_b00_lo_ghz");
    check_rel(f.at("f_b15_hi_ghz"), 8.55, 1e-4, "f_b15_hi_ghz");
    check_rel(f.at("kvco_b03_mhzv"), 150.0 / 0.6, 2e-3, "kvco_b03_mhzv = 150 MHz / 0.6 V");
    check_rel(f.at("fmin_ghz"), 7.5, 1e-4, "fmin_ghz");
    check_rel(f.at("fmax_ghz"), 8.55, 1e-4, "fmax_ghz");
    check_near(f.at("overlap_pct"), 40.0 / 1.5, 0.05, "overlap_pct (pair 9-10)");
    check_throws([&] { meas_vco(dir, 0.5); }, "VDD below the window");
    // One file missing: an error naming it.
    std::rename((dir + "/vco_b07_hi.dat").c_str(), (dir + "/vco_b07_hi.keep").c_str());
    check_throws([&] { meas_vco(dir, 1.2); }, "a missing band file");
    std::rename((dir + "/vco_b07_hi.keep").c_str(), (dir + "/vco_b07_hi.dat").c_str());
    // A dead oscillator: 1 mV of wobble gives no edges through 20 mV of hysteresis.
    const auto t = uneven_axis(0, 5e-9, 2.5e-12, 7);
    std::vector<double> v;
    for (double x : t) v.push_back(1e-3 * std::sin(2 * kPi * 8e9 * x));
    write_wrdata(dir + "/vco_b04_lo.dat", {"time", "v(outp,outn)"}, {t, v});
    check_throws([&] { meas_vco(dir, 1.2); }, "a dead oscillator");
    // Swing: 280 mV of differential peak is refused, 320 mV is measured.
    for (double a : {0.28, 0.32}) {
        v.clear();
        for (double x : t) v.push_back(a * std::sin(2 * kPi * 8e9 * x));
        write_wrdata(dir + "/vco_b04_lo.dat", {"time", "v(outp,outn)"}, {t, v});
        if (a < 0.3) check_throws([&] { meas_vco(dir, 1.2); }, "280 mV of differential peak");
        else check_rel(meas_vco(dir, 1.2).at("f_b04_lo_ghz"), 8.0, 1e-4, "320 mV of peak is measured");
    }
    // Settling: the frequency ramps linearly by D over 5 ns, so the halves' means differ by D / 2;
    // D = 1.2 MHz (0.6 MHz between halves) is refused, D = 0.8 MHz (0.4 MHz) is measured.
    for (double dfull : {1.2e6, 0.8e6}) {
        v.clear();
        const double k = dfull / 5e-9;  // Hz/s
        for (double x : t) v.push_back(0.5 * std::sin(2 * kPi * (8e9 * x + 0.5 * k * x * x)));
        write_wrdata(dir + "/vco_b04_lo.dat", {"time", "v(outp,outn)"}, {t, v});
        if (dfull > 1e6) check_throws([&] { meas_vco(dir, 1.2); }, "halves 0.6 MHz apart: not settled");
        else check(meas_vco(dir, 1.2).has("f_b04_lo_ghz"), "halves 0.4 MHz apart: measured");
    }
}

// 14. Oscillator cycles between two times, fractions interpolated.
void t_cycles_fractional() {
    const std::vector<double> e{0, 1, 2, 3, 4, 5};
    check_near(cycles_between(e, 0.25, 3.75), 3.5, 1e-12, "3.5 cycles");
    const std::vector<double> u{0, 1, 3, 4};  // uneven: 1..3 is one cycle
    check_near(cycles_between(u, 0.5, 2.0), 1.0, 1e-12, "0.5 + 0.5 cycles");
    check_throws([&] { cycles_between(e, -1, 2); }, "window before the first edge");
}

}  // namespace

// 15. One-run form: with lock_at_end the lock window is the file's last cycles, after the step. The
// fixture's REF stays advanced by 200 ps after the step and FB does not follow, so t_ref - t_fb there is
// 7 - 200 = -193 ps (error 193 ps), and the ratio is 32.
void t_lock_at_end() {
    const std::string path = scratch_dir() + "/loop_end.dat";
    LoopFixture fx;
    LoopOptions o = write_step_case(path, 40, 10, fx);
    o.lock_at_end = true;
    const Figures f = meas_loop(path, o);
    check_near(f.at("sign"), 1, 0, "sign 1 in the one-run form");
    check_near(f.at("lock_err_ps"), 193.0, 1e-3, "lock error over the last cycles, after the step");
    check_near(f.at("ratio"), 32.0, 1e-5, "ratio over the last cycles");
}

// 16. edges: rising crossings of one column, interpolated; a missing column is an error.
void t_edges_column() {
    const std::string path = scratch_dir() + "/edges.dat";
    // a 1 GHz ramp-edged clock 0..1.2 V, rising through 0.6 V at 0.25 ns + k ns
    std::vector<double> t, v;
    for (int k = 0; k < 5; ++k)
        for (double x : {0.0, 0.2, 0.3, 0.7, 0.8}) {
            t.push_back((k + x) * 1e-9);
            v.push_back(x == 0.0 || x == 0.2 ? 0.0 : (x == 0.3 ? 1.2 : (x == 0.7 ? 1.2 : 0.0)));
        }
    write_wrdata(path, {"time", "v(a)"}, {t, v});
    const auto e = meas_edges(path, 1, 0.6);
    check(e.size() == 5, "five rising edges");
    for (size_t k = 0; k < e.size(); ++k) check_near(e[k], (k + 0.25) * 1e-9, 1e-15, "edge time interpolated");
    check_throws([&] { meas_edges(path, 2, 0.6); }, "no column 2");
    // phase reads REF and FB alone: the loop fixture's 7 ps offset.
    const std::string lp = scratch_dir() + "/phase.dat";
    LoopFixture fx;
    fx.write(lp);
    const Figures f = meas_phase(lp, 16, 1.2, "");
    check_near(f.at("lock_err_ps"), 7.0, 1e-3, "phase: lock error 7 ps");
    check_near(f.at("spe_ps"), 7.0, 1e-3, "phase: spe 7 ps");
}

int main() {
    set_notes(nullptr);  // the commands' notes would only clutter the test log
    const std::vector<Case> cases{
        {"sine frequency on an uneven grid (0.01 %)", t_sine_frequency},
        {"crossings with interpolation and hysteresis", t_crossings_interpolated},
        {"duty of a 45 % square wave", t_duty_45},
        {"delay between two shifted waves", t_delay_shifted},
        {"band overlap of a hand-made table", t_overlap_table},
        {"negative band overlap", t_overlap_negative},
        {"divide-by-7 with one missing pulse", t_divider_missing_pulse},
        {"divider: a flat OUT with ripple is wrong, right and wrong counts", t_divider_flat_out},
        {"loop ratio 32.0 and offset 7 ps", t_loop_ratio_offset},
        {"power on a known current", t_power_known_current},
        {"sign on an UP-wider step", t_sign_up_wider},
        {"parsing: bad lines and tolerated forms", t_parse_bad_line},
        {"missing and empty files, too few edges", t_missing_empty_few},
        {"vco command on 32 band files", t_vco_command},
        {"oscillator cycles with fractions", t_cycles_fractional},
        {"lock window at the end in the one-run form", t_lock_at_end},
        {"rising edges of one column, and phase on REF and FB", t_edges_column},
    };
    int passed = 0, failed = 0;
    for (const auto& c : cases) {
        g_checks_failed = 0;
        bool ok;
        try {
            c.body();
            ok = g_checks_failed == 0;
        } catch (const std::exception& e) {
            std::printf("    unexpected error: %s\n", e.what());
            ok = false;
        }
        std::printf("%s %s\n", ok ? "PASS" : "FAIL", c.name);
        (ok ? passed : failed)++;
    }
    // The scratch files go unless KEELO_MEAS_KEEP is set (to look at them with keelo_meas).
    const char* keep = std::getenv("KEELO_MEAS_KEEP");
    if (keep && *keep) std::printf("scratch kept in %s\n", scratch_dir().c_str());
    else if (std::system(("rm -rf '" + scratch_dir() + "'").c_str()) != 0) std::printf("could not remove %s\n", scratch_dir().c_str());
    std::fflush(stdout);
    std::printf("%d passed, %d failed\n", passed, failed);
    std::fflush(stdout);
    return failed == 0 ? 0 : 1;
}
