// Keelo measurement commands: the figures of each keelo_meas subcommand, from the library in wave.hpp.
// Each returns its figures in print order; any failure to measure throws keelo::MeasError.
#pragma once

#include "wave.hpp"

#include <cstdio>
#include <string>
#include <utility>
#include <vector>

namespace keelo {

// Figures as "name = number" rows; a name is never added twice and every value is finite.
struct Figures {
    std::vector<std::pair<std::string, double>> rows;
    void add(const std::string& name, double v);
    double at(const std::string& name) const;  // throws when absent
    bool has(const std::string& name) const;
    std::string text() const;                  // "name = number\n" rows, %.9g
};

// Where the commands write their notes (worst band pair, divider counts, ...): stderr by default,
// nothing when null.
void set_notes(std::FILE* sink);

// vco: DIR/vco_bNN_lo.dat and vco_bNN_hi.dat, NN = 00..15 (lo: VCTRL 0.30 V, hi: VDD - 0.30 V);
// columns time, differential output. Frequency from the rising zero crossings (hysteresis hyst, V)
// in the second half of each file: (count - 1) / (last - first), 5 crossings at least.
Figures meas_vco(const std::string& dir, double vdd, double hyst = 0.02);

// div: DIR/div_pPP_sS.dat (PP 05..15, S 0, 1, ...); columns time, clk, out. Rising edges at VDD/2
// (or vth when use_vth, within VDD/4 .. 3 VDD/4), each edge swinging from below VDD/4 to above
// 3 VDD/4: an OUT that does not swing has no edges and its file is 8 periods off.
Figures meas_div(const std::string& dir, double vdd, bool use_vth = false, double vth = 0.0);

// loop: FILE columns time, ref, fb, vco (differential), up, dn, isup.
struct LoopOptions {
    double vdd = 0;
    size_t ncyc = 16;
    double hyst = 0.02;       // V, on vco's zero crossings
    double pdth = -1;         // V, UP/DN threshold; < 0 means VDD/2
    bool step = false;        // tstep given: sign is measured after it
    bool lock_at_end = false; // lock window = the file's last ncyc cycles even with a step (one-run form);
                              // otherwise, with a step, the last ncyc cycles that end at or before it (DR-7)
    double tstep = 0;
    bool lead = true;         // REF advanced (UP must be wider), else delayed (DN wider)
    std::string traj;         // CSV of t_ref, t_ref - t_fb per REF edge, when not empty
};
Figures meas_loop(const std::string& file, const LoopOptions& o);

// phase: FILE columns time, ref, fb (more columns are ignored): lock_err_ps and spe_ps over the file's
// last ncyc reference cycles, for decks with no oscillator waveform (the behavioural loop).
Figures meas_phase(const std::string& file, size_t ncyc, double vdd, const std::string& traj);

// edges: rising crossing times (s) of one column at a threshold, one a line (the loop bench lays REF on them).
std::vector<double> meas_edges(const std::string& file, size_t col, double vth);

// duty: FILE columns time, p, n; duty and swing of p - n over the last ncyc cycles.
Figures meas_duty(const std::string& file, size_t ncyc = 8, double hyst = 0.02);

}  // namespace keelo
