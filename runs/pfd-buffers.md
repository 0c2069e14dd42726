# pfd: input buffers and the balance point against the input edge (design review, L-2)

Date: 2026-12-21. The figure: the REF - FB offset (at the inputs' 50 % points) at which the UP and DN widths
are equal, with 40/40 ps edges and with 40 ps REF / 250 ps FB, found by the secant between REF - FB = -10 and
+10 ps; bal_shift_ps is the second minus the first. Target |bal_shift_ps| <= 2 ps at tt, ss and ff.
Nominal devices, no mismatch.

## Bench (bench/pfd.sp, spice/pfd.spice with the four-inverter input buffers)

Command, from the project root: `signoff sim signoff/keelo.toml pfd --corner C --out build/pump/pfd_C`.

| figure | tt | ss | ff |
|---|---|---|---|
| bal_4040_ps | 0.005 | 0.005 | 0.010 |
| bal_40250_ps | 8.71 | 14.51 | 1.44 |
| bal_shift_ps (target within -2..2) | **8.71, unmet** | **14.51, unmet** | 1.43 |
| on_up_ps (DR-4) | 475.96 | 660.57 | 346.91 |
| clk_up_ps (REF to UP, buffers included) | 243.46 | 341.37 | 179.97 |
| gain_err_ps / gain_err_fb_ps / gain_err_10_ps | -0.30 / -0.32 / 0.04 | -0.41 / -0.43 / 0.03 | -0.20 / -0.21 / 0.02 |
| updn_skew_ps | 0 | 0 | 0 |
| pfd_pwr_mw | 0.383 | 0.339 | 0.437 |

Before the buffers (the previous spice/pfd.spice, same secant, scratch deck /tmp/keelo-pump/l2/t1.sp, tt):
bal_shift 47.2 ps. The first bench run of the new figures failed at every corner with "time step too small"
at 16.875 ns (the 250 ps source's fifth rising edge); the transient now ends at 16.8 ns and the power is
averaged over 12.796 to 16.796 ns (one period, as before).

## Scratch sweeps (buffer alone, decks /tmp/keelo-pump/l2/b*.sp, `ngspice -b`)

Each chain drives the latch's REF gates (8u/2u) and 5 fF; the figure s is the delay (input 50 % to output
50 %) with a 250 ps input edge minus the delay with a 40 ps edge, in ps. Stages listed as NMOS/PMOS width
(um), length 0.13 um unless stated.

| chain | tt | ss | ff |
|---|---|---|---|
| 1/2 (L 0.26), 2/4 | 42.2 | | |
| 1/2 (L 0.26) with PMOS 1 to 6 um, 2/4 | 40.9 to 43.2 | | |
| 2/0.4, 0.3/0.6, 1/2, 3/6 | 16.9 | 23.2 | 9.6 |
| 2/1.3, 0.3/0.6, 1/2, 3/6 | 21.6 | 27.7 | 15.3 |
| 2/0.6, 1/2 | 28.1 | 34.5 | 20.5 |
| low-gain stages (inverter with a diode-tied inverter load) x2, then 1/2, 3/6 | 34 to 41 | 37 to 44 | 29 to 36 |
| 3/0.3, 0.15/0.3, 0.6/1.2, 2/4 | 9.9 | 15.7 | 2.6 |
| 4/0.3, 0.15/0.6, 1.2/1.2, 1/4 | 8.9 | 14.7 | 1.6 |

What the sweeps show: a CMOS stage fed by a slow edge trips late, because its output current grows only as
the input climbs past the threshold (the lag grows about as the square root of the stage's time constant
times the edge time); a low threshold (strong NMOS, weak PMOS) takes back part of it, but the lag follows the
devices' speed, so the same sizes leave 1.6 ps at ff and 15 ps at ss: no threshold skew holds all three
corners within 2 ps. The chosen chain (4/0.3, 0.15/0.6, 0.6/1.2, 2/4) is the best of the sweep at tt and ff;
it also cuts the load on the divider's output inverter from the latch's 25 to 30 fF to about 5 fF, so the
real FB edge is faster than the 250 ps of the bench. Open: a buffer whose delay does not depend on the edge
(a linear first stage referenced to VDD/2, whose ramp lag is its own time constant at any slope) was not
built; the low-gain inverter stages tried here were too slow (time constants of 30 ps and more).
