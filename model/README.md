# keelo_model: the event-driven loop model around the Verilated logic

`make model REF=250M P=8 STEP=50ps` builds the Verilated `keelo_ctrl` (rtl/) with this model and runs it
on a block-figure file (default `tests/cases/model_params_tt.txt`, written by bench/blockfit.py at tt;
`PARAMS=` names another). The `model` bench (bench/model.py) runs the same program on the figures that
its own block decks measure at the corner. The logic's self-checking bench (tb/logic_bench.cpp) closes
the logic around the same model.

## What is modelled, and where each equation comes from

| Part | Equation | Source of the numbers |
|---|---|---|
| Loop filter (loop.hpp) | Q = C1 v1 + C2 vc grows as I t; d = vc - v1 relaxes as d_inf + (d0 - d_inf) exp(-t/tau), tau = R1 C1 C2/(C1 + C2), d_inf = I tau/C2 (the architecture's "Loop design" filter, solved for a constant current) | R1, C1 and C2 measured at the corner (C2: the filter and the pump on VCTRL; the oscillator's charge there is `osc_port`'s, added beside C2) |
| Oscillator (params.hpp) | 1/f^2 = A(band) + S(band, VCTRL): the LC law, 1/f^2 = 4 pi^2 L (C_band + C_var(V)); A from every band at VDD/2, S measured on bands 0, 7 and 15 and interpolated in band; the phase grows as the integral of f(VCTRL), f taken linear about each step's start. With `osc_lock band V f kvco` (one a target) the band's S is corrected near V so that the curve passes through f at V and f -+ kvco h at V -+ h (h = 10 mV), the correction falling linearly to nothing at V -+ 0.15 V: the slope at a lock point is the oscillator's own there, not the secant of knots 0.15 V apart (design review U-1) | settled oscillator points (bias, vco, coil and cmldiv2 A); osc_lock: the model bench's lock decks (blockfit.lock_points: the osc_port deck with VCTRL stepped 20 mV about the lock voltage keelo_model gives each target) |
| Oscillator VCTRL port (loop.hpp; design review, T-1) | with `osc_port c a tau`: the port's charge c sits on VCTRL beside C2 (the filter sees C2 + c), and the frequency follows w = vc - a (vc - x), dx/dt = (vc - x)/tau (the varactors' gate network: the share 1 - a at once, a with tau); within a step vc = A + B t + D exp(-t/tau_f), so x and the phase stay closed form (linear loop: Kvco (1 - a + a / (1 + s tau))). A file without the item reads as no port | blockfit's osc_port deck: the running oscillator (bias, vco, coil, cmldiv2 A) where 8.0 GHz locks (the model bench's lock deck of 8.0 GHz; an extract with its own port deck: the band nearest 8.0 GHz at VDD/2), VCTRL from a source stepped 20 mV about that voltage; c from the charge through the source, a and tau fitted to 16-cycle windows of its frequency after the step (runs/osc-port.md) |
| Oscillator settle (loop.hpp; design review, S-5) | first order with a dead time: after an enable no cycle for `osc_start`, then f(band, VCTRL) + df exp(-t/tau) (`osc_settle_en tau df`); at a band switch the frequency is continuous and moves to the new band's with `osc_settle_sw` (0: at once). The logic's counts see only the cycles, and the law keeps the deck's: osc_start comes from the cycles the deck lost by the band switch | blockfit's osc_settle deck: the oscillator from EN = 0 (tail gate at VDD), started by the tank's thermal noise, band 8 for 200 ns, then band 4; tau and df fitted to 8-cycle windows of its frequency; the law's misfit (MHz and cycles) is written beside the items |
| Pump (params.hpp, loop.hpp) | I = up Iup(T, VCTRL) - dn Idn(T, VCTRL), held over a step of at most 0.25 ns; the shape over VCTRL interpolated in T between the codes measured over VCTRL. With `pump_lag a tau` in the parameter file, VCTRL gets (1 - a) I at once and the rest through a first-order lag tau (linear loop: Icp (1 - a + a / (1 + s tau))) | UP alone and DN alone held on, VCTRL held, the real bias (rails included: second review, case 2); the lag from bench/pumpfit.py's lead step (runs/model-match.md) |
| Clamp (loop.hpp) | the filter's own law under the clamp: the buffer drives VCTRL toward level + g (level - v1) with clamp_tau, and C1 follows VCTRL through R1 (dv1/dt = (vc - v1)/(R1 C1)); g = `clamp_couple`, the buffer's give under C1's remaining step. So VCTRL is near the level within a few clamp_tau, and C1 within a few R1 C1 (0.4 us at tt) | the three measured levels (second review, case 1); clamp_tau fitted to VCTRL after CSEL 01 -> 00 and g to VCTRL against C1's node over 0.3 to 1.5 us of the same run; the law's misfit against that run's VCTRL is written beside the items |
| PFD (pll.hpp) | tri-state: REF sets UP, FB sets DN, both clear pfd_ton after the later edge; leads below the dead zone give no net pulse | on-time and dead zone measured on the pfd block |
| Divider (pll.hpp) | FB rises every 4P oscillator cycles (falls 2P after), delayed by the divider's delay | the divider's CLK-to-OUT delay at P = 8 |
| Linear loop (linear.hpp) | G(s) = Icp Z(s) Kvco/(N s) exp(-s/(2 fref)) (with the pump's and the oscillator's lags when measured; Z with C2 + the port's c); bandwidth = the -3 dB point of G/(1+G), peaking its maximum | Icp and Kvco where the model's loop settled, after the logic's trim |

Between events (REF's and FB's edges, the PFD's reset) the state advances in closed form; the logic
(Verilated keelo_ctrl) is evaluated at every REF and FB edge and its outputs drive band, trim, clamp,
CSEL, pump enable and P at once. Its register bus is driven synchronously to `clk_out`.

## The run (main.cpp)

1. From reset: the logic's sequencer (bias wait, band search, neighbours at 2048 cycles, trim, release),
   until `locked` (at most 200,000 reference cycles).
2. 5,000 cycles in lock: lock error (largest |REF - FB| over the last 16 cycles), VCTRL.
3. The linearised loop at that point: fc, phase margin, bw_mhz, peaking_db.
4. A phase step of REF (STEP) between two edges: peak undershoot, its time, and the time after which the
   error stays within 5 % of the step about its final value (DR-8).
5. relock_us: a band override to the nearest band that misses the target by more than 1 % even at the
   rails (VCTRL rails), 10 us, then the calibrated band again: the time from that write until the PFD
   error stays within 25 ps to the end of a 40 us record.

`keelo_model --locked BAND,TRIM,VCTRL --step 200ps --t-step 0.3us --t-end 1.5us --against FILE` starts
in lock with the logic's outputs ignored, as the loop bench's settling run does, and compares the two
step responses (model_err_pct, DR-8). On both trajectories the balance is the mean REF - FB of the 16
cycles before the step, and it is also the final value (a type-2 loop returns to it after a phase step;
design review, S-7), not the mean of a tail still moving.

## Tests

`make test` runs model/model_test.cpp: the filter's closed form against an integrated ODE, the charge
balance, the oscillator's phase and crossing time, the clamp's time constant and its law with the give
(VCTRL and C1 against an integrated ODE), the oscillator's settle (no cycle before osc_start, the phase
after the start and after a band switch, a new enable waiting again), the LC law's band interpolation,
the linear loop against the second-order loop's textbook bandwidth and unity-gain frequency, and the
parameter reader's refusals; then make model's P cases (model-p-test). The logic's bench is `make
logic-bench` (or `make logic`, with the reset test).
