// Keelo measurement library: reads ngspice wrdata tables and measures edges, frequency, duty,
// delays, averages, band overlap, divider counts and the loop's figures on them.
// Every routine throws keelo::MeasError when it cannot measure (missing file, a line that does not
// parse, too few edges); none returns a zero or a made-up figure in place of a measurement.
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace keelo {

struct MeasError : std::runtime_error {
    explicit MeasError(const std::string& what) : std::runtime_error(what) {}
};

// A wrdata table (after `set wr_singlescale` and `set wr_vecnames`): names from the header line,
// cols[0] is time in seconds, non-decreasing; every row has the same number of columns.
struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> cols;
    size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    const std::vector<double>& time() const { return cols.at(0); }
};

// Parses one number of the whole token (1.234e-09, -5, 3.); false for anything else or non-finite.
bool parse_number(const std::string& tok, double& out);
// Parses a number with an optional SPICE scale suffix (f p n u m k meg g t): 200n, 1.5p.
bool parse_spice_number(const std::string& tok, double& out);

// Reads a wrdata file; throws on a missing or empty file, a line that does not parse, a row with
// another number of columns than the first, or time that goes backwards. ncols > 0 demands that
// many columns (time included).
Table read_wrdata(const std::string& path, size_t ncols = 0);

enum class Edge { Rise, Fall };

// Crossings of v through th, time by linear interpolation between the two samples around it.
// With hysteresis hyst > 0 the signal must go from below th - hyst/2 to above th + hyst/2 (or back)
// for an edge to count; the edge's time is the last crossing of th itself on the way.
// The first sample only sets the state (no edge at t[0]). Only edges with tmin <= t <= tmax are kept.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double th,
                              Edge edge, double hyst = 0.0, double tmin = -1e300,
                              double tmax = 1e300);

// Periods between consecutive edges.
std::vector<double> periods(const std::vector<double>& edges);
// Frequency in Hz = (count - 1) / (last - first); needs at least min_edges (>= 2) edges.
double frequency(const std::vector<double>& edges, size_t min_edges = 2);

// Duty of a signal against th over the last ncyc complete cycles (rising edge to rising edge):
// mean of (falling - rising) / period. swing is the mean of each cycle's max - min of the samples.
struct Duty {
    double duty;   // 0..1
    double swing;  // same unit as v
    size_t cycles;
};
Duty duty_cycle(const std::vector<double>& t, const std::vector<double>& v, double th, size_t ncyc,
                double hyst = 0.0);
// Duty of the differential signal p - n at zero.
Duty duty_differential(const std::vector<double>& t, const std::vector<double>& p,
                       const std::vector<double>& n, size_t ncyc, double hyst = 0.0);

// Index of the edge in sorted `edges` nearest to time x (edges non-empty).
size_t nearest_index(const std::vector<double>& edges, double x);
// For each edge a in `a`, a - (nearest edge of b): signed offsets (a late is positive).
std::vector<double> nearest_offsets(const std::vector<double>& a, const std::vector<double>& b);
// For each edge of a, (first edge of b at or after it) - a; a edges with no later b edge are dropped.
std::vector<double> delays_after(const std::vector<double>& a, const std::vector<double>& b);

// Trapezoidal integral of v over [t0, t1], the ends interpolated; the window must lie in the data.
double integral(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1);
// integral / (t1 - t0).
double average(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1);
// Value of v at x by linear interpolation (x within the data).
double interp(const std::vector<double>& t, const std::vector<double>& v, double x);
// Time that v spends at or above th within [t0, t1] (crossings interpolated).
double high_time(const std::vector<double>& t, const std::vector<double>& v, double th, double t0,
                 double t1);

// Band overlap of a tuning table: bands[k] = (f at one end, f at the other end) for code k.
// For each adjacent pair, (min(top) - max(bottom)) / wider range, x 100; returns the smallest and
// sets *worst to its lower code. Needs two bands or more, each with a range > 0.
double band_overlap_pct(const std::vector<std::pair<double, double>>& bands, size_t* worst = nullptr);

// Divider check: for each pair of consecutive OUT rising edges, the CLK rising edges in
// [out_k, out_k+1). Skip the first `skip` output periods, judge the next `take`.
struct DivCount {
    std::vector<int> counts;  // the judged periods' counts (at most take)
    int bad;                  // periods != word, or take when fewer than take periods exist
};
DivCount divider_check(const std::vector<double>& clk_rise, const std::vector<double>& out_rise,
                       int word, size_t skip = 4, size_t take = 8);

// Oscillator cycles between t0 and t1 from its rising edges, with the fractions at both ends
// interpolated linearly in phase between the neighbouring edges; edges must bracket [t0, t1].
double cycles_between(const std::vector<double>& edges, double t0, double t1);

// Loop figures in lock over the last ncyc reference cycles that end at or before t_end.
struct LoopLock {
    double lock_err;  // s, largest |t_ref - t_fb|
    double spe;       // s, mean signed t_ref - t_fb
    double ratio;     // oscillator cycles per reference cycle
    double t0, t1;    // the window: first and last REF edge
};
// ref/fb/vco are rising-edge lists. Samples are the ncyc REF edges that start the window's cycles,
// each paired with the nearest FB edge; the REF edge after them closes the window.
LoopLock loop_lock(const std::vector<double>& ref, const std::vector<double>& fb,
                   const std::vector<double>& vco, size_t ncyc, double t_end = 1e300);

// Supply power in W = -vdd x mean(isup) over [t0, t1] (ngspice: negative current when it delivers).
double supply_power(const std::vector<double>& t, const std::vector<double>& isup, double vdd, double t0,
                    double t1);

// The first PFD cycle after tstep whose |UP width - DN width| exceeds min_diff. A PFD cycle is the
// window of one reference period centred on a REF rising edge (edges after tstep).
struct FirstCorrection {
    bool found;
    double t_ref;      // its REF edge
    double up_width;   // s
    double dn_width;   // s
    double diff;       // up - dn, s
};
FirstCorrection first_correction(const std::vector<double>& t, const std::vector<double>& up,
                                 const std::vector<double>& dn, double th,
                                 const std::vector<double>& ref_rise, double tstep,
                                 double min_diff = 50e-12);

}  // namespace keelo
