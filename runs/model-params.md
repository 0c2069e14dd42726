# model parameters: the block figures at tt, ss and ff (bench/blockfit.py)

Date: 2026-12-22, 05:32 to 06:19 UTC. Files as of these runs: bench/blockfit.py (this record's; after the runs only its docstring changed and an
unused name went), bench/model.py
(the lead's, calling blockfit.extract(); at these runs it went on to run the loop model too), the blocks in spice/
as of commit c74f8c7 (the README's run E netlists; the working tree's spice/ had no change against it).

Commands (from /work/main, one corner at a time, three ngspice runs at once inside each, one thread each,
on a machine shared with other helpers' runs, load average 4 to 5 on 8 cores):

    signoff sim signoff/keelo.toml model --corner tt --out build/params/tt
    signoff sim signoff/keelo.toml model --corner ss --out build/params/ss
    signoff sim signoff/keelo.toml model --corner ff --out build/params/ff

Each writes build/params/<corner>/spec/model/<corner>/model_params.txt with the decks and their logs beside
it. What the decks are and how each figure is taken: the docstring of bench/blockfit.py and the comments in
the parameter file. In short: oscillator points by bench/vco.sp's method (bias + vco + coil + cmldiv2 A;
.ic at the running common mode and tail node taken from a settled neighbouring point, 4 mA x 100 ps kick, 20 ns
wait, two 6 ns windows; the first point, band 7 at VDD/2, from bench/vco.sp's corner values with a 36 ns
wait); the pump by .op with VCTRL on a source, UP alone and DN alone on, EN on, on the real bias; the clamp
into the real lpf (CSEL 01, 00, 10 in one transient); the PFD with 40 ps edges and 10 fF loads, leads 0,
-+2, 3, 5, 10, 20 ps; the divider at 2 GHz, P = 8; the filter and VCTRL's capacitance by AC.

## Wall time (extract() alone, three ngspice runs at once)

| corner | extract() | slowest decks |
|---|---|---|
| tt | 627 s | pfd 284 s, pump 175 s, first oscillator point 58 s, others 23 to 50 s |
| ss | 547 s | (as tt) |
| ff | 668 s | (as tt) |
| tt again, `python3 bench/blockfit.py` alone (06:07 to 06:19) | 742 s | pfd 305 s, pump 212 s (a busier machine) |

The standalone run (SIGNOFF_DIR=/tmp/keelo-params/main_tt, SIGNOFF_HEADER and SIGNOFF_NETLIST from the tt run's
folder, SIGNOFF_VDD=1.2, SPICE_USERINIT_DIR=build/params/tt/spice) wrote a parameter file identical to the
signoff run's line for line (but the date and path comments) and printed the same figures.

No run printed an ngspice error or "Transient op started"; every oscillator point, including those at 0.10 V
and VDD - 0.10 V, oscillated, settled (windows at most 0.10 MHz apart at tt, 0.32 MHz at ss (band 15, 0.30 V),
0.24 MHz at ff (band 3, VDD/2)) and stayed over 300 mVppd and inside
7 to 9.5 GHz, so none was left out.

## Main figures

Kvco here is (f(VDD/2 + 0.15) - f(VDD/2 - 0.15)) / 0.30 V; Icp the mean of Iup and Idn at VDD/2.

| figure | tt (1.20 V, 27 C) | ss (1.14 V, 125 C) | ff (1.26 V, -40 C) |
|---|---|---|---|
| f band 0 / 7 / 15 at VDD/2 (GHz) | 8.6582 / 8.0457 / 7.4709 | 8.7057 / 8.0168 / 7.3676 | 8.5138 / 7.9884 / 7.4887 |
| Kvco band 0 / 7 / 15 (MHz/V) | 394.6 / 347.9 / 304.3 | 426.6 / 381.9 / 338.2 | 353.5 / 313.7 / 277.4 |
| f band 7 at 0.10 / 0.30 / VDD-0.30 / VDD-0.10 V (GHz) | 7.9228 / 7.9495 / 8.1251 / 8.1427 | 7.8843 / 7.9167 / 8.0958 / 8.1126 | 7.8847 / 7.9013 / 8.0711 / 8.0905 |
| tank swing, band 15 to band 0 at VDD/2 (mVppd) | 1396 to 1651 | 1017 to 1453 | 1608 to 1777 |
| Icp T = 0 / 4 / 15 at VDD/2 (uA) | 31.92 / 47.88 / 91.75 | 26.75 / 40.12 / 76.89 | 38.13 / 57.19 / 109.59 |
| Iup - Idn at VDD/2, T = 0 / 4 / 15 (% of Icp) | 0.002 / 0.002 / -0.003 | -0.16 / -0.11 / -0.06 | 0.026 / 0.022 / 0.010 |
| Icp x R1, T = 4 (V) | 1.245 | 1.171 | 1.326 |
| Iup at VCTRL = 0 / Idn at VCTRL = VDD, T = 4 (uA) | 37.57 / 50.30 | 31.83 / 42.09 | 44.32 / 60.17 |
| clamp 00 / 01 / 10 (V) | 0.6005 / 0.4504 / 0.7510 | 0.5720 / 0.4294 / 0.7149 | 0.6293 / 0.4718 / 0.7873 |
| clamp_tau (ns; 1/e point; area) | 50.2 (59.0; 44.5) | 74.8 (85.0; 65.4) | 36.3 (45.0; 32.6) |
| pfd_ton (ps) | 475.9 | 660.5 | 346.9 |
| pfd_gain | 1.0026 | 1.0021 | 1.0023 |
| pfd_deadzone (ps) | 0 (follows within 10 % down to 2 ps) | 0 | 0 |
| div_delay (ps) | 174.3 | 248.4 | 129.3 |
| r1 (kohm) / c1 (pF) | 26.01 / 16.03 | 29.19 / 17.64 | 23.19 / 14.43 |
| c2 (pF; lpf's own share) | 0.704 (0.075) | 0.683 (0.080) | 0.730 (0.070) |

Observations (measured by the bench; not judged by any row):
- c2 is 0.68 to 0.73 pF, not the plan's 0.5 pF: the lpf's own share (its 0.05 pF cap_cmim and R1's end) is
  70 to 80 fF and the pump's and the oscillator's VCTRL inputs bring the rest (the lpf's comment counts the
  pump's 0.45 pF and leaves the varactor's share out). c2 falls about 8 % from 10 to 100 MHz (738 to 677 fF at
  tt); the file gives the mean of 10, 20, 50 and 100 MHz.
- The clamp's settling is not one exponential: after CSEL 01 -> 00 VCTRL waits about 20 ns, slews, overshoots
  by 11 % of the step at about 110 ns (tt), and then stays within 1 % while C1 follows through R1. clamp_tau
  is the least-squares single exponential over 1 us (worst misfit 33 % of the step); the file's comment gives
  the 1/e point and the area as well.
- Icp moves with VCTRL inside the window: at T = 4, tt, 46.24 uA at 0.30 V, 47.88 at VDD/2, 49.44 at 0.90 V
  (Iup and Idn together within 0.3 %). Near the rails Iup falls at VDD - 0.15 V (48.00 uA against Idn 49.85)
  and Idn at 0.15 V (35.32 against Iup 37.51); at 0 V (VDD) the DN (UP) current is zero (a few nA of the
  wrong sign, printed as measured).
- The divider's delay is read from the latest CLK rise before each OUT rise (modulo one 500 ps CLK period);
  the ss/tt ratio (1.43) fits a delay under one period.

## Failures while building the bench (scratch, /tmp/keelo-params)

- First decks run by plain ngspice outside signoff loaded no PSP model ("Unknown model type psp103va"):
  signoff points SPICE_USERINIT_DIR at a .spiceinit with the kit's OSDI files. Scratch runs set it to a
  signoff run's spice/ folder; extract() relies on signoff's environment (bench/model.py runs under signoff).
- The pump deck's log printed "Warning: singular matrix: check node xcp.a2z" (five times), and a first
  version of the error filter failed on it; the .op then converged (no fallback), so the filter keeps to
  errors, aborted analyses and the transient fallback.
- A first PFD deck (15 copies, four cycles) took 540 s at tt; 11 copies and three cycles take 284 s.

## Not exercised

No point failed at any corner, so the paths that leave a point outside the control window out of the file
(with its comment) and that raise on an in-window point's failed measure, low swing or drift ran on no real
deck. The scheduling and those two paths were run once with stand-in block results in place of ngspice
(scratch /tmp/keelo-params/fake.py): band 15 at 0.10 V marked bad was left out with its comment and 33 osc
lines written; band 3 at VDD/2 marked bad raised RuntimeError. A real deck's failed measure (ngspice's
"Error: measure ... failed") was not provoked.
