// Keelo loop model: the block figures it runs on, measured by the block decks at one corner
// (bench/blockfit.py writes them; the format is that file's).
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

namespace keelo {

struct OscPoint {
    int band;
    double v;   // VCTRL, V
    double f;   // Hz, settled
};

// The oscillator measured at a lock point (blockfit's osc_lock deck: the running oscillator at the band and
// VCTRL where a target locks, VCTRL stepped by 20 mV about it): its settled frequency and local slope.
struct OscLock {
    int band;
    double v;      // VCTRL, V
    double f;      // Hz, settled
    double kvco;   // Hz/V, the settled change over the 20 mV step
};

struct PumpPoint {
    int trim;
    double v;     // VCTRL held, V
    double iup;   // A, UP alone held on
    double idn;   // A, DN alone held on
};

class Params {
  public:
    // Reads the parameter file; throws std::runtime_error on a missing item or an unparsed line. With
    // whole = false, bands and trim codes may be missing (a run at one band and code: the loop bench's);
    // asking for a missing one throws.
    static Params read(const std::string& path, bool whole = true);

    double vdd = 0;
    double r1 = 0, c1 = 0, c2 = 0;        // loop filter at this corner (c2: all but C1 and the oscillator on VCTRL)
    // The oscillator's VCTRL port (blockfit's osc_port deck: the running oscillator, VCTRL stepped by a source),
    // item osc_port <c> <share> <tau>. osc_port_c: the charge the port takes a volt (F), beside c2 on VCTRL.
    // The frequency follows VCTRL through the varactors' gate network: f = f(band, w), w = vc - a (vc - x),
    // dx/dt = (vc - x) / tau, with a = osc_lag_frac (the lagged share) and tau = osc_lag_tau; 0: none. A file
    // without the item (written before the deck) reads as no port: c2 then held everything but C1.
    double osc_port_c = 0, osc_lag_frac = 0, osc_lag_tau = 0;
    double c_vctrl() const { return c2 + osc_port_c; }   // F, everything on VCTRL but C1
    std::array<double, 3> clamp_level{};   // csel 0 (VMID), 1 (VMID - 0.15 V), 2 (VMID + 0.15 V)
    double clamp_tau = 0;                  // s, the clamp buffer's own settling of VCTRL toward its target
    // The clamp's drive into the filter (blockfit's clamp deck, item clamp_couple): the buffer holds VCTRL
    // at level + clamp_couple x (level - v1) while C1 follows VCTRL through R1 (the filter's own law).
    double clamp_couple = 0;
    // The oscillator's settle (blockfit's osc_settle deck; design review, finding S-5), a first order
    // with a dead time. After its enable: no cycle for osc_start (the tail gate's ramp and the start from
    // the tank's noise), then f = f(band, VCTRL) + osc_df_en exp(-t / osc_tau_en) (item osc_settle_en
    // <tau> <df>). After a band switch the frequency moves from the old band's to the new one's with
    // osc_tau_sw (item osc_settle_sw; 0: at once).
    double osc_start = 0, osc_tau_en = 0, osc_df_en = 0, osc_tau_sw = 0;
    double pfd_ton = 0;                    // s, UP and DN width with coinciding edges
    double pfd_gain = 1;                   // d(width difference) / d(lead)
    double pfd_deadzone = 0;               // s
    double div_delay = 0;                  // s, divider CLK to OUT
    // The pump's step response (bench/pumpfit.py): after a step of the lead, the share pump_lag_frac of the
    // final change of charge a cycle arrives late, with the time constant pump_lag_tau (s); 0: none.
    double pump_lag_frac = 0, pump_lag_tau = 0;

    // Oscillator: the LC law 1/f^2 = 4 pi^2 L (C_band + C_var(V)), written 1/f^2 = A(band) + S(band, V)
    // with A(band) = 1/f(band, VMID)^2 measured for every band and S(., VMID) = 0; S is measured on a few
    // bands and interpolated in band between them (it is the varactor's share, nearly band-independent).
    // A lock point (item osc_lock <band> <V> <f> <kvco>) corrects its band's S near it: the curve then passes
    // through f at V and f -+ kvco h at V -+ h (h = OSC_LOCK_H, the deck's half step), and the correction falls linearly
    // to nothing at V -+ OSC_LOCK_SPAN (the knots over VCTRL lie 0.15 V apart and miss the tuning curve's
    // bend: the slope at a lock point is the deck's own, design review U-1).
    static constexpr double OSC_LOCK_H = 10e-3, OSC_LOCK_SPAN = 0.15;
    double f_osc(int band, double v) const;     // Hz
    double kvco(int band, double v) const;      // Hz/V, df/dV
    // Pump: the current UP (or DN) alone drives, at trim code T and VCTRL v; measured at VMID for every
    // code and over VCTRL for a few codes, whose shape (current / current at VMID) is interpolated in T.
    double i_up(int trim, double v) const;
    double i_dn(int trim, double v) const;
    double vmid() const { return vdd / 2; }

    // Changes a run may make to the measured blocks (the logic bench's unreachable bank): every band's
    // frequency times this factor.
    double f_scale = 1.0;

    std::vector<OscPoint> osc;
    std::vector<OscLock> osc_lock;
    std::vector<PumpPoint> pump;

  private:
    void build(bool whole);
    std::array<bool, 16> have_band_{}, have_trim_{};
    std::array<double, 16> a_band_{};                    // 1/f^2 at VMID, s^2
    std::map<int, std::vector<std::pair<double, double>>> s_band_;   // band -> (V, S) sorted by V
    std::map<int, std::vector<std::pair<double, double>>> up_shape_, dn_shape_;  // trim -> (V, I/I(VMID))
    std::array<double, 16> iup_mid_{}, idn_mid_{};
    // band -> its lock points: within h of V the curve is S through (V - h, s-), (V, s0), (V + h, s+) alone (the
    // law's own knots there left out, so that the slope is the deck's); from h to span the law plus the
    // residual at V -+ h falling linearly to nothing
    struct LockFix { double v, sm, s0, sp, rm, rp; };
    std::map<int, std::vector<LockFix>> s_lock_;
    double s_at(int band, double v) const;
    double shape(const std::map<int, std::vector<std::pair<double, double>>>& m, int trim, double v) const;
};

// Piecewise-linear interpolation in sorted (x, y) points, flat beyond the ends.
double interp(const std::vector<std::pair<double, double>>& pts, double x);
// The same over a curve for each of a few codes, linear in the code between the measured ones.
double interp_codes(const std::map<int, std::vector<std::pair<double, double>>>& m, int code, double v);

}  // namespace keelo
