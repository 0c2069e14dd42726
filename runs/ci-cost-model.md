# CI cost: the model bench (and the cprecover bench), before and after

Date: 2026-12-22, 22:30 to 23:35 UTC (the model bench). Helper "model".

## How it was measured

Two copies of the tree of commit 50e953c (spice/ as of 91ebed4; no change in spice/ since), so that the
pump helper's work on spice/cp.spice in the working tree could not move either side:

- before: /tmp/model_base, the committed bench/blockfit.py and bench/model.py;
- after: /tmp/model_new, the same tree with this commit's bench/blockfit.py (the runs had it without the
  docstring changes made after them).

Command in each copy's root, one corner at a time, under `/usr/bin/time -v` (user + system time of the
whole process tree: signoff, python, the model and every ngspice run):

    signoff sim signoff/keelo.toml model --corner C --out build/model/<base_C | new_C>

Each bench run has two ngspice runs at once (bench/model.py, jobs = 2). The machine was shared with the
other helpers' runs: load average 8 to 11 on 8 cores throughout; two of my bench runs overlapped at times
(up to 4 to 5 of my ngspice processes, over the allowance of 1 to 2 cores for about 30 minutes). CPU
times under such load are larger than on a quiet machine (the same oscillator deck took 0.40 to 0.60 s of
CPU a simulated ns), so compare before and after, which ran under the same load.

## Result

| corner | before: CPU (min) / wall (min) | after: CPU (min) / wall (min) | after, per deck (CPU s) |
|---|---|---|---|
| tt | 15.9 / 14.6 (956 s) | 8.7 / 8.7 (520 s) | osc 393 (35 runs), pfd 44, pump 43, div 18, clamp 14, vctrl_ac 6, bias_op 0 |
| ss | 14.7 / 11.4 (885 s) | 8.1 / 8.5 (487 s) | osc 384, pfd 41, pump 19, div 18, clamp 15, vctrl_ac 5 |
| ff | 14.8 / 15.0 (886 s) | 9.1 / 9.4 (545 s) | osc 420, pfd 37, pump 46, div 17, clamp 15, vctrl_ac 7 |

The brief's 40 to 60 CPU-minutes a corner were wall minutes times the processes; measured, the bench took
15 CPU-minutes a corner before and takes 8 to 9 after (45 % less), with 2 ngspice runs at once. The
oscillator's 35 runs are now three quarters of it.

Figures (the model bench, before | after; band, trim and kcount identical at every corner and target):

| corner | bw_mhz (per target 7.8 / 8.0 / 8.2) | peaking_db (worst) | relock_us (worst) | vctrl_lock_v, largest change |
|---|---|---|---|---|
| tt | 3.36593 / 3.17477 / 3.74782 \| 3.36602 / 3.17466 / 3.74795 | 1.18119 \| 1.18121 | 1.86196 \| 1.86196 | 4 uV |
| ss | 3.50185 / 3.73282 / 3.29149 \| 3.50185 / 3.73282 / 3.29145 | 0.965504 \| 0.965504 | 2.07961 \| 2.07961 | 0 |
| ff | 3.59919 / 3.23878 / 3.80408 \| 3.59928 / 3.23892 / 3.80410 | 1.41057 \| 1.41053 | 1.50491 \| 1.50491 | 2 uV |

Bands 10 / 8 / 5 (tt), 9 / 7 / 5 (ss), 10 / 7 / 4 (ff); trims 5 / 5 / 5, 5 / 5 / 5, 7 / 5 / 6; kcounts
27 / 27 / 26, 28 / 27 / 28, 24 / 26 / 25, before and after. Bandwidth within 0.005 %, peaking within
0.0001 dB, relock equal.

The block figures, after against before (largest change): oscillator 0.004 MHz (tt, ss) and 0.059 MHz (ff,
band 0 at VDD - 0.10 V, outside the control window); pump currents 3e-6 (tt), 5e-6 (ss), 1e-4 (ff, T = 0
at VDD - 0.15 V, UP falling off) of their value; clamp levels 0.04 mV; pfd_ton 0.02 %, pfd_gain 0.02 %,
dead zone 0 at every corner; div_delay 0.06 / 0.28 / 0.21 ps (tt / ss / ff); clamp_tau 0.1 to 0.3 %;
r1, c1, c2 within 0.001 %.

Planted fault 2 (pump leg open), after: /tmp/modelfault, a copy of HEAD d3fadcf with this bench/blockfit.py
and tests/faults/pump_leg_open.patch applied, `make check` there, then `signoff sim signoff/keelo.toml model
--corner tt --out build/model/fault_tt`: bandwidth missed, bw_mhz 1.27481 (1.3341 / 1.27481 / 1.45463 at
7.8 / 8.0 / 8.2 GHz, Icp 19.8 to 20.2 uA, trim 5), peaking 2.25 dB missed; 531 s of CPU, 9.0 minutes. Caught,
with the figure of CI run C (1.27 to 1.35 MHz). Not run at ss or ff.

## What changed (bench/blockfit.py), each measured alone first (scratch, tt, same load)

- Oscillator decks: the bias block's core held. The deck keeps the bias cell's own IBVCO and IBDA output
  mirrors (copied from the netlist) with their gate PG on a source at the core's operating point (a new
  .op deck, bias_op, under 1 s). The core is static while the oscillator runs. Band 8 at VDD/2 from band
  7's state, 40 ns: 16.0 s of CPU against 23.9 s with the whole bias, and the frequency in 6 ns windows
  from 2 to 30 ns equal within 0.002 MHz. Everything else in the oscillator decks is as it was: 2.5 ps
  steps, the 20 ns wait (36 ns for the first point), the two 6 ns windows and their checks, the presets
  from the neighbour.
- Pump: one DC sweep in place of 68 separate .op runs. Each separate .op went through dynamic gmin
  stepping (68 of 68 in the pump log). The sweep walks a voltage s through states k = 0, 1, 2... (B sources,
  piecewise linear in s, 8 steps from one state to the next), each solved from the last: from home (VCTRL
  0 V, UP on) up the code's VCTRL values with UP on to VDD, DN takes over at VDD, back down with DN on, UP
  takes over at 0 V; codes in Gray order. Standalone at tt: 37.5 s of CPU, 16 gmin fallbacks (the first
  point and some code changes), currents within 3.2e-6 of the .op values.
- PFD: the second cycle's widths in place of the third's (6.8 ns in place of 10.8 ns), 2.5 ps steps in
  place of 1 ps. One scratch run (2.5 ps, 10.8 ns, the widths of both cycles): the second cycle equals the
  third within 0.005 ps; against the 1 ps run, on-time +0.04 ps and the width difference within 0.11 ps
  at every lead (the dead-zone test's margin at 2 ps is 0.2 ps); 74 s of CPU for 10.8 ns. In the bench:
  37 to 44 s of CPU (before: 153 to 299 s of wall time under load).
- Divider: 10 ps steps in place of 5 ps: OUT's rises 4 to 9 within 0.06 ps at tt (16.6 s of CPU).
- Clamp: 5 ns steps in place of 2 ns: the three levels within 0.04 mV, clamp_tau 0.2 % (12.0 s of CPU,
  1744 time points).
- vctrl_ac: three AC runs (1 kHz; 1 MHz; 10 to 100 MHz by 10 MHz) in place of six; each AC run solves its
  operating point again with gmin stepping. The same frequencies, each checked.
- Every ngspice run's own CPU time (os.wait4) is printed and summed in model_params.txt's header.

## Tried and not kept

- Pump sweep, first forms: all states in Gray order with the bits ramped over 8 steps at VDD/2 and UP and
  DN swapped there: 47 gmin fallbacks, 110 s of CPU (worse than the .op runs); with `.options itl2=400`:
  47 fallbacks, 237 s; with the bits jumping in one step: 42 fallbacks, 81 s. Probes: a trim bit ramped
  at VDD/2 in 0.01 V steps still fell back twice; UP and DN swapped at VDD/2 fell back twice; at VCTRL =
  0 V with UP on, bits T0 and T1 ramped in 0.15 V steps with no fallback (T2 and T3 once each). Hence the
  path through home and the rails.
- `ac lin 2 1k 1meg` gave one point, not two (ngspice); hence three AC runs.
- A shorter oscillator wait (the brief's lever). From the neighbour's state the frequency is within
  0.7 MHz of its 32 ns value from 2 ns on, but still moving slowly: band 8 (from band 7) +0.24 MHz at
  8 ns, +0.04 MHz at 26 ns; band 7 at 0.10 V from the VDD/2 state -0.60 MHz at 8 ns, -0.07 MHz at 26 ns
  (6 ns windows, tt, 40 ns runs). The logic's KCOUNT counts with a quantum of about 3.8 MHz (2048 reference
  cycles), and the trim follows it: on the tt parameter file, every oscillator point moved +0.3 MHz moves
  kcount at every target and trim at 7.8 GHz (5 to 6, bandwidth +8.3 %); random moves of 0.3 and 0.5 MHz
  moved kcount at every target and relock by up to +0.25 us. A wait shorter than 20 ns moves the figures
  by 0.03 to 0.2 MHz, so it is not taken: the bench's figures would move by a count.
- Fewer oscillator points (scratch, on the tt file, keelo_model at the three targets): the LC law's
  superposition of bands 0, 1, 2, 4, 8 misses the other bands by up to 11.9 MHz; polynomial fits of 1/f^2
  over 3 to 9 measured bands miss by 1.3 to 2.7 MHz; leaving out the points at 0.10 and VDD - 0.10 V
  moves relock by -0.15 us (7.8 GHz); leaving out band 7's VCTRL points moves bandwidth by -0.66 % and
  relock by -0.28 us. None kept: each moves a figure by more than the cuts above.
- Not tried: KLU (the tool notes: no gain on the oscillator deck, and it breaks .noise).

## The cprecover bench (design review, finding S-6): measured, not changed

Run: /tmp/model_base (commit 50e953c's tree, spice/cp.spice as of a77b780), 23:29 to 23:36 UTC, beside
one other run of mine and the other helpers' (load 8 to 10 on 8 cores):
`/usr/bin/time -v signoff sim signoff/keelo.toml cprecover --corner tt --out build/model/cpr_base_tt`.
411 s of CPU (6.9 CPU-minutes), 7.0 minutes of wall time, one ngspice run. Figures: iup_rail_pct 78.47,
idn_rail_pct 105.07, recover_lo_us 1.55196, recover_hi_us 1.48638, recover_lo_t15_us 0.816608,
recover_hi_t15_us 0.732867. ss and ff were not run (CI run C: 14 to 21 minutes a corner under its load).

Where the time goes (scratch decks, tt, same tree and load):
- The DC figures (23 .op runs, each through gmin stepping): 22.9 s of CPU, 6 %.
- The four recovery transients (4.59 us simulated in all): about 385 s, 84 s of CPU a simulated us. A
  200 ns piece (T = 15 from 0 V): 2093 time points, 182 rejected, 4.1 Newton iterations a point, 23.9 s.
  The time points of one 4 ns period (22 to 26 ns): 38, of which 4 on each 50 ps edge, about 13 after
  the rising and 10 after the falling edge while the pump and VCTRL respond (steps of 5 to 230 ps set by
  the truncation error), and 5 in the idle 2.2 ns at the 400 ps limit. The step count is set by the
  circuit's response to the pulses, not by the limit: 1 ns in place of 400 ps took 5 % of the points
  (1989 against 2093) and moved C1 at 200 ns by 40 uV (0.03 %).
- The two T = 15 runs (0.82 and 0.73 us) are about 130 s, a third of the bench. No row judges them
  (recover_lo_t15_us, recover_hi_t15_us; the rows take T = 0, the smallest current), and the rail
  currents at T = 15 are among the DC figures that iup_rail_pct and idn_rail_pct take the worse of.

Tried: the DC figures by six DC sweeps of the forcing source (UP alone, DN alone, both, a code) in place of
the 23 .op runs: 15.1 s of CPU against 22.9 s (the sweeps' 40 points each cost about what the .op runs
saved); and the control language's nested index (iv[ixs[j]]) failed ("Error getting index"). Not kept:
8 s of 411.

Not changed, therefore: every figure of this bench comes from its four transients, which take 94 % of its
time at a step count the circuit sets. What would cut it (lead's choice): (1) the two T = 15 recovery runs
out of the CI deck (a third less; they judge no row), or into a bench outside CI; (2) splitting the four
runs over four ngspice processes (a command bench) cuts the wall time to that of the longest run (recover_lo,
about 1.6 us of 4.6) but not the CPU.

## Issue 24 (design review U-6) and U-1's lock decks: measured, no deck cut (branch h-mdl, 2026-12-24)

Runs at ss, `/usr/bin/time -v signoff sim signoff/keelo.toml model --corner ss --out DIR`, back to back on this
machine with the other helpers' runs beside them (load average 5 to 8 on 8 cores):
- before: commit 74f84d5 (a copy of its tree, /tmp/mdl/base), base_ss, 19:58 to 20:05 UTC;
- after: commit 4613293's decks (d9705ae's are the same decks), new_ss1 20:36 to 20:43 and new_ss2 20:43 to
  20:51 UTC (two runs of one commit: the same figures, runs/model-lock.md section 1).

| CPU-s (each ngspice run's own, wait4) | before (base_ss) | after (new_ss1) | after (new_ss2) |
|---|---|---|---|
| oscillator points (34 runs) | 458 | 385 | 461 |
| osc_settle (trnoise before, trrandom after) | 168 | 146 | 177 |
| pfd, pump, div, clamp, vctrl_ac | 43, 28, 23, 19, 6 | 36, 26, 18, 20, 7 | 47, 31, 25, 17, 7 |
| osc_port at VDD/2 (before) / lock decks at 7.8, 8.0, 8.2 GHz (after) | 42 | 43 + 45 + 44 | 55 + 51 + 48 |
| extract() alone (what loop.py's calibration runs) | 747 | 639 | 765 |
| the bench, user + system (time -v) | 793.5 | 777.3 | 925.2 |
| wall | 6:43 | 6:55 | 8:08 |

The same decks took 20 % more CPU in new_ss2 than in new_ss1 (the machine's load): a cut smaller than that
cannot be told from these runs. Where the CPU goes at ss: the 34 oscillator points 55 to 60 %, osc_settle
about 21 %, the rest 15 %; in the model bench the lock decks now add 130 to 155 CPU-s at ss (tt 169, ff 188 in
new_tt and new_ff) and the VDD/2 port deck (42) is gone: the model bench rises by about 100 to 150 CPU-s a
corner, and fault pump_leg_open's rerun of it at three corners by as much again a corner. loop.py's extract
(port=False) runs no lock deck: unchanged. trrandom in place of trnoise: no change that these runs can see
(146 and 177 against 168 CPU-s).

Not cut, with the reasons found (scratch, keelo_model offline on this branch's tt and ss files, no ngspice):
- fewer oscillator points: leaving out band 7's points at VDD/2 -+ 0.15 V moves KCOUNT by 4 to 7 and trim by
  0 to 2 at tt and ss (bandwidth up to +16 %); bands 0 and 15's at VDD/2 -+ 0.15 V move KCOUNT by 0 to 3 and
  the 7.8 GHz trim at tt by 1 (bandwidth +7.5 %). The lock decks fix the slope at the lock point, but the
  logic's calibration counts on the curve over the window.
- the oscillator's step: at 4 ps (the loop bench's) the points would cost about a third less, but the
  oscillator runs 27 MHz slow at 8 GHz there (16 MHz against 2.5 ps; runs/model-lock.md section 2).
- the tank's other loads in the oscillator decks (U-1's first guess): -0.3 to -0.5 MHz, 1.6 to 5 times the
  CPU a point; not added.
- the lock decks shorter than the loop bench's kvco_lock deck (50 + 80 ns): not tried; the port's lag at tt is
  15 ns (share 0.09), so 80 ns after the step is about five lags.
