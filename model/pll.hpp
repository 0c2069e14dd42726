// Keelo loop model: the loop around the Verilated keelo_ctrl, event by event.
//
// Events, in time order: REF's rising and falling edges (the logic's ref_clk too), the divider's output
// edges (the oscillator's phase reaching the next multiple of 4P cycles for a rising edge, 2P later for
// a falling one, then the divider's measured delay), and the PFD's reset. Between events the analog loop
// advances in closed form (loop.hpp). The PFD is tri-state: REF's edge sets UP, FB's sets DN, and both
// clear the measured on-time after the later one (pfd_ton); leads shorter than the measured dead zone
// give no net pulse. The logic's outputs drive the loop's controls at once.
#pragma once
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "loop.hpp"

class Vkeelo_ctrl;
class VerilatedContext;

namespace keelo {

class Pll {
  public:
    Pll(const Params& p, double fref);
    ~Pll();

    // Starts in lock with the logic's outputs ignored (the transistor settling run's conditions: band,
    // trim and VCTRL preset, pump on, clamp off): VCTRL and C1 at v, the divider's first rising edge
    // at REF's first.
    void preset_lock(int band, int trim, double v);

    Loop loop;
    double fref;

    // --- the reference ---
    double ref_shift = 0;   // added to every later REF edge time (a phase step of REF: -STEP advances it)
    int ref_skip = 0;       // REF cycles still to drop (a slip of the reference)

    // --- records ---
    struct Err {
        double t;   // the PFD's reset
        double e;   // REF edge time minus FB edge time at the PFD, s
        bool pump;  // pump enabled then
    };
    std::vector<Err> errs;
    long ref_edges = 0;              // REF rising edges so far
    std::function<void(Pll&)> on_ref;   // after each REF rising edge is handled

    // --- the logic's outputs, as last evaluated ---
    bool locked() const;
    bool lol() const;
    bool clk_out() const;
    // The logic's clk domain has left reset: rst_n released and two clk_out rising edges since.
    bool logic_out_of_reset() const { return rst_released_ && clk_rises_since_rst_ >= 2; }
    Controls controls() const { return loop.ctl; }

    // --- the register bus, synchronous to clk_out (rtl/README.md): one write is one clk_out cycle with
    // reg_we high; phase 0 launches it at clk_out's rising edge, phase 1 at its falling edge ---
    void write(int addr, int data, int phase = 0);
    bool bus_idle() const { return !bus_active_ && bus_q_.empty(); }
    int read(int addr);

    void run_until(double t_end);
    // Moves every later REF edge by dt (dt < 0 advances REF: a phase step); applied between edges.
    void shift_ref(double dt) {
        ref_shift += dt;
        next_ref_t_ += dt;
    }
    // Runs REF cycle by REF cycle until pred() holds or n cycles have passed; returns whether it held.
    bool run_until_true(const std::function<bool()>& pred, long n) {
        for (long i = 0; i < n; ++i) {
            if (pred()) return true;
            run_ref_cycles(1);
        }
        return pred();
    }
    void run_ref_cycles(long n) { run_until(loop.s.t + double(n) / fref); }
    double now() const { return loop.s.t; }

    // Largest |e| over the last n PFD cycles with the pump on (s); -1 if fewer.
    double lock_err(size_t n) const;

  private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vkeelo_ctrl> dut_;
    bool logic_drives_ = true;    // the logic's outputs drive the loop's controls
    long ref_k_ = 0;              // index of the next REF rising edge
    bool ref_high_ = false;
    double next_ref_t_;           // time of the next REF edge (rising or falling)
    bool rst_released_ = false;
    int rst_cycles_ = 4;          // rst_n low for this many REF cycles from the start
    int clk_rises_since_rst_ = 0; // clk_out rising edges since rst_n was released

    // divider: phase targets of its next output edges, and the output edges in flight (its delay)
    double fb_next_phase_ = 0;
    bool fb_next_rise_ = true;
    bool fb_phase_init_ = false;
    std::deque<std::pair<double, bool>> fb_q_;   // (time, rising)

    // PFD
    double t_ref_on_ = 0, t_fb_on_ = 0;
    double pfd_reset_t_ = -1;
    double dz_on_t_ = -1;
    int dz_first_ = 0;   // 1 REF, 2 FB: the first edge waiting out the dead zone

    // bus
    struct BusOp { int addr, data, phase; };
    std::deque<BusOp> bus_q_;
    bool bus_active_ = false;
    int bus_edges_ = 0;

    void eval();
    void ref_rise();
    void ref_fall();
    void fb_edge(bool rising);
    void pfd_edge(int which);   // 1 REF, 2 FB
    void pfd_reset();
    void bus_step();
};

}  // namespace keelo
