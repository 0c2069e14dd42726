# UP's current behind VCTRL's motion: its block deck and its term in the model (issue 19, Part A, T-1)

Date: 2026-12-24, 11:24 to 13:30 UTC. Helper h-lag, worktree /work/wt/lag (branch h-lag, on 9841bec). The machine
also ran the coordinator's two long loop runs (/tmp/ll-tt, /tmp/ll-ss) and h-spe's pfdcp runs (load 3 to 5 on 8
cores). CPU times below are each ngspice process's own (blockfit's wait4, or /usr/bin/time).


**Not landed.** The deck, the model's term and its tests stay on branch h-lag (commits beb9242 to cc0c126): the
term moves the model toward the loop at ss but away from it at tt (section 3: the tt long run 20.2 to 27.7 %),
and it was not run at ff, so the landed model has no pump_vlag item. The figures below are the branch's.

## Question

runs/pump-large-lead.md found in scratch that at ss the pump's zero-charge lead follows VCTRL's motion through the
replica loop (A2, VBPA) with some 50 ns of lag, and the loop model lacks it. This part builds a block deck for that
law, puts the law in the model and checks the model against the loop bench's settling run at ss and against the
coordinator's new ss long run.

## 1. Scratch: the pump alone, UP or DN held on, VCTRL stepped (build/lag/s1, t1; not committed)

**Headers.** `signoff sim signoff/keelo.toml pumpstep --corner ss --at pt=2 --out build/lag/hdr_ss` (11:31 UTC,
about 20 CPU-s, it ran to its end: lag_pct 0.274, drift 0.0019 fC, both rows met) and the same at tt
(build/lag/hdr_tt, 11:45 to 11:47 UTC, rows met) composed the corner headers and the cells' netlist that the
scratch decks use (SPICE_USERINIT_DIR = that folder's spice/, OMP_NUM_THREADS = 1).

**Deck** (build/lag/vlag.py): cp on the real bias (blockfit's bias_lines: the other outputs into their input
diodes), EN on, T = 5, CLAMP off, UP alone held on (or DN alone), no PFD and no pulses; VCTRL from a source,
VDD/2 - 10 mV, stepped to VDD/2 + 10 mV at 20 ns and back at 270 ns (1 ns ramps), to 520 ns, 1 ns step limit.
Why no pulses: the replica (RP, RN into VREP) and A2 run all the time, and UP's source current flows all the
time (to VCTRL or to the dummy VDUM), so VBPA and UP's current do not depend on whether UP is steered to VCTRL.

| run | corner, side | CPU | start (UTC) |
|---|---|---|---|
| s1/up, s1/dn | ss, UP alone / DN alone | 4.3 s, 4.9 s | 11:47 |
| t1/up, t1/dn | tt, UP alone / DN alone | about 5 s, 5.9 s | 11:53 |

Measured by the deck at ss (UP alone, +20 mV at 20 ns; i into VCTRL):

| after the step (ns) | -2 | 2 | 10 | 20 | 30 | 40 | 60 | 80 | 100 | 150 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| UP's current (uA) | 43.352 | 43.301 | 43.438 | 43.833 | 44.075 | 44.155 | 44.059 | 43.865 | 43.697 | 43.501 | 43.476 (settled) |
| VBPA (mV) | 494.4 | 494.7 | 490.9 | 484.3 | 480.3 | 478.9 | 480.5 | 483.8 | 486.8 | 490.2 | 490.7 |
| VREP (mV) | 560.4 | 561.6 | 559.3 | 560.3 | 563.3 | 566.7 | 572.8 | 577.0 | 579.4 | 580.9 | 580.7 |

- UP's current first drops (its settled value at the old VBPA and the new VCTRL), then VREP first moves the wrong
  way (559.3 mV at 10 ns) while A2 drives VBPA 15.5 mV down, and UP's current overshoots its settled value by
  0.68 uA (1.6 %) at 40 ns, then comes back within about 150 ns. The down step is the mirror image (-0.68 uA at 40
  ns): linear over the 20 mV step.
- The share (i - i_settled) / i_settled a volt of the step, both steps together: +0.79/V at its peak (ss, 44 ns
  after the step), +0.97/V at tt (28 ns).
- **DN alone**: its current moves by at most 0.064/V (ss) and 0.096/V (tt), a tenth of UP's; DN's sinks are plain
  mirrors. Left out of the law.
- The settled slopes: UP +6.0 uA/V, DN +6.8 uA/V at ss (T = 5, about VDD/2); the model's static law is the pump
  lines' (UP and DN alone held on, DC), unchanged here.

**Form of the law** (build/lag/fit.py, fit2.py, least squares over both steps, 496 points):

| form | ss: rms of the fit (1/V), peak 0.79 | tt: rms, peak 0.97 |
|---|---|---|
| two equal lags: (g1 + g2 t / tau) exp(-t / tau) | 0.063 (tau 30 ns, g1 -0.82, g2 2.68) | 0.066 (tau 20 ns, g1 -1.09, g2 3.31) |
| a damped oscillation exp(-t / tau) (a cos wt + b sin wt) | 0.038 (tau 40 ns, 3.0 MHz) | not fitted |

The two equal lags were taken: their step response is the deck's shape to 8 % of its peak, and the law stays two
first-order states in the model. The damped oscillation fits better (5 %), but it would need a second-order state
that rings. The fit's misfit lies in the first 10 ns (the law gives -0.62/V at 2 ns where the deck gives -0.20) and in
the tail: the deck's share is over by 150 ns, and the law still gives +0.08/V there.

**Check against the record's balance swing (no simulation).** VCTRL's cycle means of vdrive_ss
(runs/pump-large-lead.md section 2, /tmp/dip_vd.txt; the vb pump, whose A2 and replica are this pump's) went through
the law (ss figures). The resulting balance shift, share x Iup x pfd_ton (660 ps) / Icp, against the measured db:

| after the step (us) | 0.032 | 0.048 | 0.064 | 0.080 | 0.096 | 0.128 | 0.160 | 0.192 | 0.224 | 0.256 | 0.288 | 0.320 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| db measured (ps) | -4.7 | +7.6 | +13.3 | +12.9 | +10.1 | +0.2 | -6.6 | -9.1 | -6.8 | -2.6 | +0.1 | +1.6 |
| the law (ps) | +1.1 | +6.8 | +13.3 | +16.9 | +16.7 | +7.9 | -3.2 | -10.1 | -11.2 | -8.5 | -4.6 | -1.4 |

The law has the record's sign and size (+13.3 ps at 0.064 us, -10 to -11 ps at 0.19 to 0.22 us), and lags it by
some 15 to 30 ns after the peaks: the deck's slow tail (the two equal lags' misfit above).

## 2. What was built (commit beb9242 and the next)

- **bench/blockfit.py**: `Corner.pump_vlag` (the deck of section 1, UP alone, T = VLAG_TRIM = 5, +-10 mV about VDD/2),
  `vlag_fit` (the two equal lags; a step whose share still moves by over 5 % of its peak in its last 20 ns fails the
  run), `pump_vlag_lines` (the item and its comments), in `extract` one more pool entry and the item
  `pump_vlag <g1> <g2> <tau>`; `read_params` reads it, `figures` prints pump_vlag_g1_per_v, _g2_per_v, _tau_ns and
  pump_vlag_over_pct_per_10mv (the law's overshoot after a +10 mV step) where the file has it. The docstring names the deck.
- **model/**: params.hpp and params.cpp (item pump_vlag; a file without it reads as no term; shares over 100/V or a
  lag outside 0 to 1 us are refused), loop.hpp and loop.cpp (`Loop::i_up_now`: Iup(T, vc) (1 + g1 (vc - y1) + g2 (y1
  - y2)); `Loop::current` takes it; `Loop::after` advances y1 and y2 toward vc's mean over each step in closed form;
  `Loop::hold` settles them), README's table (a row), model_test.cpp (the lags' closed form after a step of VCTRL,
  UP's current, a 3 ns UP pulse 20 mV above the lags against an integrated ODE and its extra charge, the reader's
  refusals). `make model-test`: 0 failed (13:00 UTC, TMPDIR=build/lag).
- **bench/loop.py**: `model_compare` prints model_pump_vlag_g1_per_v, _g2_per_v, _tau_ns (the item already went
  through with the parameter file, line by line), or a note when the file has none.
- Not built: the term in the linear loop (linear.hpp: the bandwidth and peaking rows do not take it; in lock it is
  an admittance on VCTRL of about Iup x pfd_ton x fref x the share, some 7 uS at ss against 170 uS of the filter's
  capacitance at 1.5 MHz).
- Planted fault 2 (pump_leg_open) on the deck in scratch (build/lag/f2, ss, 4 CPU-s, 13:00 UTC): the deck runs and
  fits (16.7 uA, g1 -0.79, g2 2.84, tau 29.5 ns), so the model bench still reaches its bandwidth row under it.

## 3. Checks

| run | command | time (UTC) | folder | wall, CPU |
|---|---|---|---|---|
| loop bench, ss | `signoff sim signoff/keelo.toml loop --corner ss --out build/lag/loop_ss` | 12:29:47 to 13:03:04 | build/lag/loop_ss | 33.3 min, 2363 CPU-s (/usr/bin/time; the bench's run_total_cpu_s 2357.8) |
| model bench, ss | `signoff sim signoff/keelo.toml model --corner ss --out build/lag/model_ss` | 12:37:38 to 12:43:02 | build/lag/model_ss | 5.4 min, 640 CPU-s |
| model bench, tt | `signoff sim signoff/keelo.toml model --corner tt --out build/lag/model_tt` | 13:03:50 to 13:09:08 | build/lag/model_tt | 5.3 min, 632 CPU-s |

**The deck's cost in CI.** pump_vlag took 5 CPU-s at ss in both benches' extracts (4.2 s at tt and ss in scratch).
The extract runs six times in CI (the model bench and the loop bench's model_cal at three corners), plus the fault
check's model runs: about 0.5 CPU-minute in all. CI run L was already 0.7 CPU-minute over its 520.

**The loop bench at ss** (the settling run on transistors against the model with the new term): row model_match
**29.56 %, missed** (CI run L: 32.47 %). The settling run: 18.04 % at 0.1988 us, within 5 % from 0.6028 us (as in run
L); the model: 12.71 % at 0.1685 us, 0.6365 us (run L: 12.18 % at 0.220 us). The worst of the three is the
undershoot's depth (12.71 against 18.04 %). lock 14.66 ps, ratio 32.0003, sign 1, power 17.76 mW, settle_start
0.162 ps, settle_scatter 0 ps: met. The term moved the model's undershoot 52 ns earlier (now 15 % early where it
was 11 % late) and 0.5 points deeper; the depth is 5.3 points short of the run's.

**The model bench at ss** (its own extract, with the item): bw_mhz 3.817, peaking_db 1.014, relock_us 2.186: met, and
equal to the same parameter file run without the item (the linear loop does not take it). The step at 8.0 GHz
(50 ps): 12.00 % at 0.168 us, within 5 % from 0.596 us; without the item (the same file less its pump_vlag line,
keelo_model by hand, build/lag/ab): 11.80 % at 0.220 us, 0.588 us. At 7.8 and 8.2 GHz the undershoot's time moves
from 0.233 to 0.180 us and from 0.253 to 0.187 us the same way.

**The model bench at tt** (its own extract: pump_vlag -1.0896 3.3079 2.0e-8, 4 CPU-s): bw_mhz 3.827, peaking_db
1.239, relock_us 1.870: met. At 8.0 GHz: bandwidth 3.302 MHz, peaking 1.239 dB with and without the item; the step
11.70 % at 0.295 us, 0.659 us; without the item 14.12 % at 0.255 us, 0.647 us. **At tt the term makes the step
shallower and later; at ss earlier and a little deeper.**

**The same at tt against the coordinator's tt long run** (/tmp/ll-tt, 9841bec, band 8, T = 5; its long_traj.csv;
its model_loop_params.txt with and without `pump_vlag -1.0896 3.3079 2.0000e-08`, this helper's tt figures;
build/lag/cmp/lltt_*.txt):

| | undershoot | its time (us) | within 5 % (us) | model_err |
|---|---|---|---|---|
| long run | 20.31 % | 0.363 | 0.799 | |
| model without the term | 16.21 % | 0.328 | 0.796 | 20.21 % |
| model with the term | 14.68 % | 0.352 | 0.796 | **27.73 %** |

| tt, after the step (us) | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 6.69) | -153.98 | -87.57 | -28.15 | 7.19 | 37.45 | 40.62 | 39.85 | 33.71 | 26.75 | 15.37 |
| model without the term | -145.08 | -63.31 | -13.56 | 15.06 | 31.94 | 31.81 | 30.38 | 24.85 | 19.48 | 12.31 |
| model with the term | -143.86 | -54.27 | -6.80 | 14.64 | 28.05 | 29.31 | 28.63 | 24.49 | 19.74 | 12.71 |

At tt the term takes the model further from the long run (20.2 -> 27.7 %): the long run is slower and deeper than
the model, and the term makes the model faster early and shallower. runs/pump-large-lead.md section 5 saw at tt
only -4.3 to +1.5 ps of balance on a 50 mV swing, not following VBPA, where this deck's law (0.97/V at 28 ns) would
give more: **at tt the held-on deck's law is not borne out by the loop.** Against the tt settling run (the loop
bench's comparison, ll-tt's settle_traj.csv, the same command as its model_compare.log with the file swapped):
15.13 % without the term, 16.13 % with it: the row model_match stays met at tt on this scratch figure (not a bench
run). ff: neither checked.

**Against the coordinator's ss long run** (/tmp/ll-ss: `make loop-long CORNER=ss` on 9841bec, this pump; its
long_traj.csv of 12:55 UTC; keelo_model --locked on its own model_loop_params.txt, with and without the line
`pump_vlag -0.81949 2.683 3.0000e-08` of this helper's ss extract, the same pump; build/lag/cmp/llss_*.txt):

| | undershoot | its time (us) | within 5 % (us) | model_err |
|---|---|---|---|---|
| long run, every block on transistors | 18.93 % | 0.200 | 0.628 | |
| model without the term | 11.93 % | 0.220 | 0.612 | 36.97 % |
| model with the term | 12.53 % | 0.168 | 0.620 | 33.82 % |

REF - FB less each trace's balance before the step (ps):

| after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 14.79) | 0.23 | -198.11 | -133.64 | -35.88 | 21.46 | 37.86 | 19.40 | 14.43 | 14.26 | 13.52 | 10.73 | 8.71 | 7.43 |
| model without the term | -0.18 | -200.33 | -126.02 | -29.17 | 11.69 | 23.35 | 20.27 | 17.14 | 15.74 | 12.67 | 10.27 | 8.34 | 6.97 |
| model with the term | -0.19 | -200.33 | -125.75 | -17.49 | 22.57 | 21.27 | 12.96 | 15.47 | 15.70 | 12.85 | 10.44 | 8.60 | 7.17 |

- With the term the model now has the long run's dip after the overshoot (13.0 ps at 0.30 us against the long
  run's plateau of 14.3 to 19.4 ps), but it turns too fast early (-17.5 against -35.9 ps at 0.10 us) and its
  overshoot tops out at 22.6 ps at 0.15 us where the long run's reaches 37.9 ps at 0.20 us.
- **So the term is not what sets the depth.** The long run and the settling run both reach 18 to 19 %; the model
  reaches 12 to 12.7 % with or without it. Some 15 ps of overshoot at 0.2 us is still missing from the model, and
  it is in what the settling run shares with the long run (the PFD, the pump and the filter on transistors). Not
  found in the time. Suspects not tested: the pump's charge a cycle at leads of 100 to 200 ps (the model takes the
  held-on DC currents over the PFD's widths), the PFD's gain at large leads, C2's value with the switches' drains
  moving, and the early part of the law itself (the deck's share at 0.05 to 0.10 us after VCTRL's rise, larger than
  the record's db: section 1's table).

Attempts on model_long_ss (pending): (1) the port 32.7 %, (2) the local Kvco 22.4 % (both against the vb pump's long
run, runs/loop-long.md section 7); (3) this term, against the new ss long run on this pump: 36.97 -> 33.82 %. Still
over 20 %: it stays listed.

## A lead for the depth (scratch, keelo_model only, 13:13 UTC; build/lag/cmp/diag_*.txt)

The ss long-run comparison with the term (33.82 %), one figure of the parameter file scaled at a time:

| change | undershoot | its time (us) | within 5 % (us) | model_err |
|---|---|---|---|---|
| none | 12.53 % | 0.168 | 0.620 | 33.82 % |
| pump lines x 0.8 / 0.9 / 1.1 / 1.2 | 9.80 / 10.75 / 14.61 / 16.85 % | 0.236 / 0.188 / 0.152 / 0.144 | 0.752 / 0.684 / 0.560 / 0.492 | 48.2 / 43.2 / 23.8 / 27.8 % |
| r1 x 0.8 / 1.2 | 11.49 / 18.48 % | 0.332 / 0.148 | 0.716 / 0.480 | 66.1 / 25.8 % |
| **c2 x 1.5** (0.563 -> 0.844 pF, with the port 1.065 pF on VCTRL) | 17.63 % | 0.180 | 0.612 | **9.85 %** |
| c2 x 2.0 | 21.97 % | 0.192 | 0.616 | 16.07 % |

Only more capacitance beside C1 gives the long run's depth and timing together: some 0.28 pF more on VCTRL than
blockfit's vctrl_ac deck measures (AC with the pump idle, EN on). runs/pump-large-lead.md section 2 fitted the
running pump's own capacitance on VCTRL at 662 fF (vdrive_ss, from its charge a cycle against VCTRL's change),
where the idle AC's c2 (0.563 pF) holds the filter's C2 and the pump together. A first suspect for the next step:
the pump's capacitance on VCTRL while its switches toggle (the drains of the on switches, A1 and A2's inputs),
measured by a deck that pulses UP and DN at the balance with VCTRL stepped (this deck's circuit with the PFD's
pulses): a diagnostic only, no law was changed on it.

## Not done

- The term in the linear loop (bandwidth and peaking rows).
- ff: no deck run, no bench run. tt: the loop bench not run; the model against the tt long run (/tmp/ll-tt) not run.
- The damped-oscillation form of the law; DN's own tenth.
- A trim other than 5 in the deck (the law is applied as a share of UP's current at every code; at T = 5, the
  calibration's code at tt and ss, it is the deck's own).
- The depth of the undershoot (above).

## A limit broken by this helper

From 12:37:38 to 12:43:02 UTC this helper had three ngspice processes at once, one more than its brief allows: the
loop bench (one process, its pre runs) and the model bench at ss (two, blockfit's extract). The model bench was
started believing an environment variable added to blockfit's main() would run it with one process; the model bench
calls extract() itself with two, so it did not. The variable was taken out again (commit after beb9242). For about
5 s at 11:47 UTC the tt header run (pumpstep, one process) also overlapped the two ss scratch decks.
