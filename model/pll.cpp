#include "pll.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "Vkeelo_ctrl.h"
#include "verilated.h"

namespace keelo {

namespace {
constexpr double NEVER = std::numeric_limits<double>::infinity();
}

Pll::Pll(const Params& p, double fref_hz) : loop(p), fref(fref_hz) {
    ctx_ = std::make_unique<VerilatedContext>();
    dut_ = std::make_unique<Vkeelo_ctrl>(ctx_.get());
    dut_->ref_clk = 0;
    dut_->rst_n = 0;
    dut_->fb = 0;
    dut_->reg_addr = 0;
    dut_->reg_wdata = 0;
    dut_->reg_we = 0;
    eval();
    next_ref_t_ = 1.0 / fref;   // first rising edge one period in
}

Pll::~Pll() { dut_->final(); }

bool Pll::locked() const { return dut_->locked; }
bool Pll::lol() const { return dut_->lol; }
bool Pll::clk_out() const { return dut_->clk_out; }

void Pll::preset_lock(int band, int trim, double v) {
    logic_drives_ = false;
    Controls c;
    c.pd = false;
    c.vco_en = true;
    c.pump_en = true;
    c.clamp = false;
    c.band = band;
    c.trim = trim;
    c.p = 8;
    loop.ctl = c;
    loop.hold(v);
    fb_phase_init_ = true;
    fb_next_rise_ = true;
    fb_next_phase_ = loop.s.phase + loop.P.f_osc(band, v) * (next_ref_t_ - loop.s.t - loop.P.div_delay);
}

void Pll::eval() {
    dut_->eval();
    if (!logic_drives_) return;
    Controls c;
    c.pd = dut_->pd;
    c.vco_en = dut_->vco_en;
    c.pump_en = dut_->pump_en;
    c.clamp = dut_->clamp;
    c.csel = dut_->csel;
    c.band = dut_->band;
    c.trim = dut_->trim;
    c.p = dut_->p;
    loop.set_controls(c);
}

// A read between edges: the address is put back at once, so a write in flight keeps its own.
int Pll::read(int addr) {
    const int keep = dut_->reg_addr;
    dut_->reg_addr = addr & 7;
    eval();
    const int data = dut_->reg_rdata;
    dut_->reg_addr = keep;
    eval();
    return data;
}

void Pll::write(int addr, int data, int phase) { bus_q_.push_back({addr & 7, data & 0xff, phase & 1}); }

// Called right after each REF rising edge's evaluation (clk_out has just toggled or not).
void Pll::bus_step() {
    if (bus_active_) {
        if (++bus_edges_ == 2) {   // one clk_out cycle later: the one clk_out rising edge has sampled it
            dut_->reg_we = 0;
            bus_active_ = false;
            eval();
        }
        return;
    }
    if (bus_q_.empty()) return;
    const BusOp& op = bus_q_.front();
    const bool clk = dut_->clk_out;
    if ((op.phase == 0 && clk) || (op.phase == 1 && !clk)) {   // clk_out just rose / just fell
        dut_->reg_addr = op.addr;
        dut_->reg_wdata = op.data;
        dut_->reg_we = 1;
        bus_active_ = true;
        bus_edges_ = 0;
        bus_q_.pop_front();
        eval();
    }
}

void Pll::ref_rise() {
    ++ref_edges;
    const bool clk_before = dut_->clk_out;
    dut_->ref_clk = 1;
    eval();
    if (rst_released_ && !clk_before && dut_->clk_out) ++clk_rises_since_rst_;
    if (!rst_released_ && ref_edges >= rst_cycles_) {   // released just after a REF edge
        dut_->rst_n = 1;
        rst_released_ = true;
        eval();
    }
    t_ref_on_ = loop.s.t;
    pfd_edge(1);
    bus_step();
    if (on_ref) on_ref(*this);
}

void Pll::ref_fall() {
    dut_->ref_clk = 0;
    eval();
}

void Pll::fb_edge(bool rising) {
    dut_->fb = rising;
    eval();
    if (rising) {
        t_fb_on_ = loop.s.t;
        pfd_edge(2);
    }
}

void Pll::pfd_edge(int which) {
    const double t = loop.s.t, dz = loop.P.pfd_deadzone;
    bool& mine = which == 1 ? loop.up : loop.dn;
    bool& other = which == 1 ? loop.dn : loop.up;
    if (pfd_reset_t_ >= 0) return;   // in reset: the edge is lost, as in the flip-flops with reset held
    if (dz_on_t_ >= 0 && dz_first_ != which) {   // the other edge waits out the dead zone: both turn on now
        loop.up = loop.dn = true;
        dz_on_t_ = -1;
        dz_first_ = 0;
        pfd_reset_t_ = t + loop.P.pfd_ton;
        return;
    }
    if (mine) return;
    if (other) {
        mine = true;
        pfd_reset_t_ = t + loop.P.pfd_ton;
    } else if (dz > 0) {
        dz_on_t_ = t + dz;
        dz_first_ = which;
    } else {
        mine = true;
    }
}

void Pll::pfd_reset() {
    loop.up = loop.dn = false;
    pfd_reset_t_ = -1;
    errs.push_back({loop.s.t, t_ref_on_ - t_fb_on_, loop.ctl.pump_en && !loop.ctl.clamp && !loop.ctl.pd});
}

void Pll::run_until(double t_end) {
    while (true) {
        const double t_fb = fb_q_.empty() ? NEVER : fb_q_.front().first;
        const double t_pfd = pfd_reset_t_ >= 0 ? pfd_reset_t_ : NEVER;
        const double t_dz = dz_on_t_ >= 0 ? dz_on_t_ : NEVER;
        const double tn = std::min({next_ref_t_, t_fb, t_pfd, t_dz, t_end});
        if (loop.osc_on()) {
            if (!fb_phase_init_) {   // the divider starts counting where the oscillator starts
                fb_next_phase_ = loop.s.phase + 2.0 * loop.ctl.p;
                fb_next_rise_ = true;
                fb_phase_init_ = true;
            }
            const double t = loop.advance_to_phase(fb_next_phase_, tn);
            if (loop.s.phase >= fb_next_phase_) {
                fb_q_.push_back({t + loop.P.div_delay, fb_next_rise_});
                fb_next_phase_ += 2.0 * loop.ctl.p;   // half of the output period, 4P cycles
                fb_next_rise_ = !fb_next_rise_;
                continue;
            }
        } else {
            loop.advance(tn);
        }
        if (tn >= t_end && tn < std::min({next_ref_t_, t_fb, t_pfd, t_dz})) break;
        if (tn == t_pfd) {
            pfd_reset();
        } else if (tn == t_dz) {
            (dz_first_ == 1 ? loop.up : loop.dn) = true;
            dz_on_t_ = -1;
            dz_first_ = 0;
        } else if (tn == t_fb) {
            const bool rising = fb_q_.front().second;
            fb_q_.pop_front();
            fb_edge(rising);
        } else if (tn == next_ref_t_) {
            if (!ref_high_) {
                if (ref_skip > 0) {   // a dropped REF cycle: no rising and no falling edge
                    --ref_skip;
                    ++ref_k_;
                    next_ref_t_ = double(ref_k_ + 1) / fref + ref_shift;
                    continue;
                }
                ref_high_ = true;
                next_ref_t_ = double(ref_k_ + 1) / fref + ref_shift + 0.5 / fref;
                ref_rise();
            } else {
                ref_high_ = false;
                ++ref_k_;
                next_ref_t_ = double(ref_k_ + 1) / fref + ref_shift;
                ref_fall();
            }
        } else if (tn >= t_end) {
            break;
        }
    }
}

double Pll::lock_err(size_t n) const {
    double worst = 0;
    size_t k = 0;
    for (auto it = errs.rbegin(); it != errs.rend() && k < n; ++it) {
        if (!it->pump) return -1;
        worst = std::max(worst, std::fabs(it->e));
        ++k;
    }
    return k < n ? -1 : worst;
}

}  // namespace keelo
