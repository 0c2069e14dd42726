// Keelo loop model: the runs that the model bench and the logic bench share.
#pragma once
#include <string>
#include <vector>

#include "pll.hpp"

namespace keelo {

// Register map (rtl/README.md).
enum Reg { CTRL = 0, PDIV = 1, BAND_OVR = 2, TRIM_OVR = 3, STATUS = 4, BAND = 5, TRIM = 6, KCOUNT = 7 };
enum Status { ST_BUSY = 1, ST_CAL_DONE = 2, ST_CAL_FAIL = 4, ST_LOCKED = 8, ST_LOL = 16 };

constexpr double LOCK_PS = 25e-12;    // the locked limits' lock: PFD error within 25 ps ...
constexpr int LOCK_CYCLES = 16;       // ... over 16 reference cycles

// Time (s) after t0 from which every recorded PFD error stays within LOCK_PS with the pump on, to the
// end of the record; -1 if the record's last LOCK_CYCLES errors are not all within it.
double settled_since(const Pll& pll, double t0);

// The reference step's response (DR-8): y = (e - e_before) / (-step), 1 at the step, 0 when corrected.
struct StepResponse {
    double undershoot_pct = 0;   // -min(y) x 100
    double t_under_us = 0;       // time of that minimum after the step
    double t_settle_us = 0;      // last time |y - y_final| > 5 %, after the step
};
StepResponse step_response(const Pll& pll, double t_step, double step);
// The same on a trajectory of (time, REF - FB) pairs, e.g. a transistor run's: e_before, the balance, is
// the mean over the 16 cycles before the step, and it is also the final value (a type-2 loop returns to
// its balance after a phase step); throws if fewer than 16 points precede the step or 40 follow it.
StepResponse step_metrics(const std::vector<std::pair<double, double>>& te, double t_step, double step,
                          double fref);
// DR-8's comparison: the worst relative difference of peak undershoot, its time and the 5 % settling
// time, model against reference, in %.
double step_mismatch_pct(const StepResponse& model, const StepResponse& ref);
// A trajectory file of the loop bench's measurement (keelo_meas phase --traj): a header line, then
// "t_ref_s,ref_minus_fb_ps" lines; returns (s, s) pairs. Throws on an unreadable line.
std::vector<std::pair<double, double>> read_trajectory(const std::string& path);

// Whether a band reaches the target over the control window (0.30 V to VDD - 0.30 V), or with rails
// set, anywhere from 0 to VDD (the model clips f beyond the measured points).
bool band_reaches(const Params& p, int band, double f_target, bool rails = false);
// The nearest band code to `band` that misses the target by more than `margin` (relative) even at the
// rails, so that VCTRL rails, or -1 if there is none. With margin = 1 % the count runs 2.6 a window of
// 256 off, so the lock detector's +-2 (DR-6) trips within two windows; a band that misses by less slips
// more slowly than that, which the detector's rule accepts by design.
int unreachable_neighbour(const Params& p, int band, double f_target, double margin = 0.01);

}  // namespace keelo
