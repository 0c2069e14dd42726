# CI's time, bench by bench (issue: the logic, the model and the corners, section 4)

Run C: `.ci/run` on a fresh clone of commit 2384d5a (with ../shared copied beside it, HOME empty,
CI=true), 2026-12-22 06:56:46 to 08:56:54 UTC: 120.1 minutes. make check about 2 minutes; signoff's spec
check 4924 s, its fault check 2192 s. Verdict SIGNOFF OPEN: spec 32 of 41 items passed, every failing one
on signoff/pending (jitter, spur, spe, spe_3sigma, model_match, flow_* and pfd_bal_shift); faults 3 of 3
caught (band_search_wrong_way by logic_bench, 51 failed checks; pump_leg_open by bandwidth, 1.27 to 1.35
MHz; bank_bits_swapped by band_overlap, -169 to -231 %).

Wall times of each bench in run C (from the run folders' first and last files; 8 jobs at once):

| bench | corners / samples | start to end | minutes each |
|---|---|---|---|
| vco | tt, ss, ff | 06:58 to 07:26 | 26 to 28 |
| div | tt, ss, ff | 06:58 to 07:28 | 27 to 30 |
| model | tt, ss (then ff) | 06:58 to 07:37 | 18 to 21 (2 ngspice runs each) |
| duty | 16 samples x 3 | about 07:18 to 07:31 | about 1 a sample |
| loop | tt, ss, ff | 07:31 to 08:20 | 42 (ss) to 49 (ff) |
| logic | no corner | 07:31:46 to 07:31:53 | 0.1 (built before) |
| cpclamp | tt, ss, ff | 07:32 to 07:34 | 2 |
| cprecover | tt, ss, ff | 07:32 to 07:55 | 14 to 21 |
| cml | tt, ss, ff | 07:34 to 07:44 | 4 to 6 |
| pfd | tt, ss, ff | 07:44 to 07:50 | 2 to 3 |
| div at 2.8 GHz, wlf 2 (divider_margin) | ss | 07:42 to 07:59 | 17 |
| faults (each fault's rows with and without it) | | 08:20 to 08:57 | 36 in all |

Why it is long: signoff starts runs in the order of the rows, and the locked limits list the vco, div,
model and duty rows before the loop's; so the loop bench, the longest, started 33 minutes in. The fault
check comes last and re-ran the vco bench (fault 1) and the model bench (fault 2) with and without each
fault. Faults 1 and 2 are therefore out of the configuration after run C (signoff/pending): without them
CI should take about 88 minutes (08:20 plus the logic fault's few minutes), not run in full after the
change. The architecture's aim is 45 minutes; the levers are the loop bench (its settling and transistor
runs, 16 and 19 minutes under load), and the vco and div benches (27 to 30 minutes each at the head of
the queue).

Loop figures of run C: lock_err_ps 5.49 / 20.78 / 1.51, ratio 31.9979 / 31.9994 / 31.9992, sign 1, power
22.57 mW at tt, model_err_pct 47.48 / 52.35 / 31.68 (tt / ss / ff); the settling run's own step:
undershoot 23.1 / 22.4 / 19.4 % at 0.227 / 0.295 / 0.235 us, the model's 12.1 / 10.7 / 13.2 % at 0.276 /
0.308 / 0.248 us.

## After run C

Commit 5c85054 (faults 1 and 2 out of the configuration, no bench changed) passed the project's CI in
3997 s, 67 minutes: the time and the verdict of the issue tracker's CI record of that commit; its figures
were not kept here. That is 21 minutes under the estimate above (88); the load on the tracker's machine during it is not known here.

## Run F

`.ci/run` on a fresh clone of commit 7ba97b1 (records only since 5c85054; ../shared copied beside it, HOME
empty, CI=true), 2026-12-22 17:09:36 to 17:54:42 UTC: 45.1 minutes, beside one scratch loop run of a helper
(one or two ngspice processes). signoff's spec check 2633 s, its fault check 23 s (fault 3 only). Verdict
SIGNOFF OPEN: spec 32 of 41 items passed, every failing item on signoff/pending; fault 3 caught. Every
figure equals run C's (lock 5.49 / 20.78 / 1.51 ps, bandwidth 3.17 to 3.80 MHz, peaking 1.41 dB at ff,
relock 2.08 us, duty 49.006 to 50.632 %, clk_swing 479.65 mV, power 22.57 mW, model_match 31.68 to 52.35 %,
pfd_bal_shift 1.43 to 14.51 ps). Run C's 120 minutes were on a machine shared with other workers' runs, and the load during the tracker's
67-minute run of 5c85054 is not known; in run F the machine ran nothing else but that one helper run. Faults 1 and 2 would add their re-runs
(about 36 minutes in run C, under load), so they stay out of the configuration.

## Run G (issue: the pump without memory)

`.ci/run` on a fresh clone of commit 11d2731 (the shared folder copied beside it, HOME empty, CI=true),
2026-12-23 01:18:27 to 02:10:59 UTC: **52.5 minutes, 342 CPU-minutes** (`/usr/bin/time -v`: user 20425 s,
system 93 s; .ci/run's own `times`: 340.4 and 1.6 minutes), exit 0. make check to the end 52 minutes.
signoff's spec check 3085 s, its fault check 21 s (fault 3 caught). Verdict SIGNOFF OPEN: spec 35 of 44
items passed, every failing item on signoff/pending. Beside it on the 8 cores ran one other process, the
long loop run (one ngspice process, runs/loop-long.md); nothing else.

CPU-minutes by bench, as .ci/run printed them (.ci/cpu_monitor.py: processes under build/, polled once a
second, so each process's last second may be missed; the sum 338.5 against 342 for the whole run):

| bench | processes | CPU-minutes |
|---|---|---|
| keelo pumpstep | 18 | 111.0 |
| keelo loop | 49 | 107.4 |
| keelo div | 4 | 27.7 |
| keelo model | 119 | 26.6 |
| keelo cprecover | 3 | 21.6 |
| keelo duty | 48 | 18.1 |
| keelo vco | 3 | 12.6 |
| keelo cml | 3 | 7.6 |
| keelo pfd | 3 | 3.2 |
| keelo cpclamp | 3 | 2.6 |
| sum | 253 | 338.5 |

(logic, bias and the fault check's logic bench ran under a second a poll or outside build/, so they are in
the whole run's figure only.)

Before and after, CPU-minutes a corner (the helpers' side-by-side records on this machine, shared, load 7 to
11; before = the benches of commit 50e953c):

| bench | before | after | figures | record |
|---|---|---|---|---|
| vco | 9.3 to 9.7 | 3.8 (run G: 4.2) | every band within 0.33 MHz, rows unchanged | runs/ci-cost-vco.md |
| div (2.3 GHz row) | 9.5 to 10.7 | 5.3 to 5.8 | every count equal, OUT edges within 1.6 ps | runs/ci-cost-div.md |
| div (margin row, ss) | 9.5 | 9.0 | unchanged (step kept) | runs/ci-cost-div.md |
| model | 14.7 to 15.9 | 8.1 to 9.1 (run G: 8.9) | bandwidth within 0.005 %, peaking 0.0001 dB | runs/ci-cost-model.md |
| loop | about 31 minutes wall a corner | about 36 (run G: 35.8 CPU-minutes a corner) | the settling run's numerics (S-7) cost about 10 CPU-minutes more; the band search 16 to 4 runs | runs/model-match.md |
| pumpstep (new) | | 6.2 a point, 37 a corner | six points a corner, side by side | runs/pump-step.md |
| cprecover | 6.9 (tt) | unchanged | | runs/ci-cost-model.md |

The pfdcp bench is not in run G (its samples fail their own checks; 4.1 to 5.3 CPU-minutes a sample, so its
48 samples would add about 220 CPU-minutes: runs/pfdcp-bench.md). Faults 1 and 2 are not in it either (next
issue); their benches now cost 3.8 (vco) and 8 to 9 (model) CPU-minutes a corner.

## Run H (issue: the pump without memory, with the pfdcp bench in)

`.ci/run` on a fresh clone of commit 2d9aa9e (the shared folder copied beside it, HOME empty, CI=true),
2026-12-23 06:29:38 to 07:40:12 UTC: **70.6 minutes, 536 CPU-minutes** (`/usr/bin/time -v`: user 32027 s,
system 146 s; .ci/run's own `times`: 533.8 and 2.4 minutes), exit 1. make check to the end 70 minutes;
signoff's spec check 4160 s, its fault check 19 s (fault 3 caught). Verdict **SIGNOFF FAIL**: spec 36 of 44
items passed; of the eight failing items, seven are on signoff/pending (spe, spe_3sigma, jitter, the three
flow rows, pfd_bal_shift) and one is not: **model_match, 22.1 % at ss** (limit 20; 6.9 / 5.7 % at tt / ff),
after the f1 pump (commit f66a35c). Nothing else ran on the machine during the run.

CPU-minutes by bench, as .ci/run printed them (.ci/cpu_monitor.py), beside run G's:

| bench | run G | run H | change |
|---|---|---|---|
| pfdcp | (not in) | 194.1 (48 samples, 144 processes) | new: 214 to 296 CPU-s a sample, means 244 / 256 / 233 s at tt / ss / ff |
| loop | 107.4 | 117.3 | the same bench; the f1 pump |
| pumpstep | 111.0 | 106.4 | reltol 1e-4 in both (3e-4 was tried and left: runs/cp-spe2.md) |
| div | 27.7 | 27.9 | |
| model | 26.6 | 24.7 | |
| duty | 18.1 | 20.4 | |
| cprecover | 21.6 | 14.9 | the T = 15 recovery runs (no row) no longer run; the T = 0 rows read as before |
| vco | 12.6 | 11.9 | |
| cml | 7.6 | 7.0 | |
| pfd | (3) | 3.2 | |
| cpclamp | (3) | 3.0 | |
| sum of the table | 338.5 | 530.7 | |

Order of the runs: signoff starts them in the order of the rows, so the loop's three corners and then the
48 pfdcp samples took the first 8 slots (the pfdcp samples ran from the start to about 07:10), then duty,
model, vco, div and the block benches, and the pumpstep's 18 points last (07:28 to 07:40).

For the next issue (faults 1 and 2 back, the divider's two rows at -40 C, within 520 CPU-minutes): faults 1
and 2 rerun the vco (12) and model (25) benches with and without the fault (about 37 more), the divider's
rows about 15.5 more (runs/div-cold.md on branch i14d): about 590 CPU-minutes against 520. The large
benches are pfdcp (194), loop (117) and pumpstep (106).

## CI run I (fresh clone of 0e221b0, the vb pump; 2026-12-23 12:14 to 13:16 UTC)

`.ci/run` with HOME empty and CI=true, nothing else on the machine: 61.6 minutes wall, 465 CPU-minutes (user
27,792 s + system 130 s), exit 0, **SIGNOFF OPEN** (spec 37 of 44; fault 3 caught). CPU-minutes by bench
(.ci/cpu_monitor.py): pfdcp 158.6, pumpstep 101.8, loop 99.0, div 24.6, model 23.1, duty 17.7, cprecover
12.2, vco 11.2, cml 6.3, pfd 3.4, cpclamp 2.4 (sum 460.3). Faults 1 and 2 are not in this run.

## CI run J (fresh clone of 90ac8d9: run I's commit with a comment of spice/cp.spice reworded; 14:59 to 16:04 UTC)

`time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with the shared folder beside it, nothing else
on the machine: real 65.0 minutes, 491 CPU-minutes (user 488.7 + sys 2.2), **SIGNOFF OPEN** (spec 37 of 44,
the same items as run I; fault 3 caught). CPU-minutes by bench (.ci/cpu_monitor.py): pfdcp 154.9, pumpstep
120.3, loop 94.4, div 28.6, model 27.4, duty 20.2, cprecover 14.3, vco 13.4, cml 6.6, pfd 3.3, cpclamp 2.5
(sum 485.8). Within 75 minutes and 520 CPU-minutes without faults 1 and 2; run I on the same netlists took
61.6 minutes and 465 CPU-minutes, so the machine's own spread is about 5 % in CPU time.

## CI run K (issue: calibration that fails safe; fresh clone of 1990151, 2026-12-24 01:59 to 03:09 UTC)

`time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with the shared folder copied beside it,
nothing else on the machine: **real 69.7 minutes, 502.5 CPU-minutes** (user 499.7 + sys 2.75), exit 0,
**SIGNOFF OPEN** (lock passed; spec 37 of 45 items, 3506 s, every failing item on signoff/pending; faults
3 of 3 caught, 628 s). Faults 1 and 2 are back in the configuration: bank_bits_swapped caught by
band_overlap (-169.2 to -230.6 %, all three corners), pump_leg_open by bandwidth (1.27 to 1.58 MHz, all
three corners), band_search_wrong_way by logic_bench (151 failed checks). Within 75 minutes and 520
CPU-minutes, with 5.3 minutes and 17.5 CPU-minutes to spare (the machine's own spread between runs I and
J was about 5 % in CPU time, so a later run may land over 520); the specification's aim of 30 minutes is
not met.

CPU-minutes by bench (.ci/cpu_monitor.py), against run J (no faults 1 and 2 there):

| bench | run J | run K | what changed | record |
|---|---|---|---|---|
| pfdcp | 154.9 | 151.7 | nothing (182 / 187 / 200 CPU-s a sample, means at tt / ss / ff) | runs/ci-cost-cut.md |
| loop | 94.4 | 123.2 | the model's calibration (blockfit's block decks, about 560 CPU-s a corner) in place of the band search; 41.6 / 39.7 / 41.8 a corner | runs/loop-one-script.md |
| pumpstep | 120.3 | 65.9 | damped trap at reltol 5e-4 with the window bounds written out, in place of plain trap at 1e-4 (lag within 0.06 points, drift within 0.0035 fC of 3e-4 at tt and ss) | runs/ci-cost-cut.md |
| div | 28.6 | 33.1 | two more points (divider_margin at -40 C, divider_count_cold) and the margin at a 1/20 step | runs/div-cold.md |
| model | 27.4 | 31.8 | the oscillator's settle deck (about 110 CPU-s a corner, S-5) | runs/model-settle.md |
| fault pump_leg_open (model bench, 3 corners) | (out) | 29.8 | back in | runs/model-faults.md |
| cprecover | 14.3 | 12.5 | nothing | |
| vco | 13.4 | 12.4 | codes 4 and 12 wait 26 ns (fault 1 read at ss) | runs/model-faults.md |
| duty | 20.2 | 11.8 | the mirror gate held at its operating point through the start-up kick, read at 42 ns in place of 76 | runs/duty-cost.md |
| fault bank_bits_swapped (vco bench, 3 corners) | (out) | 11.5 | back in | |
| cml | 6.6 | 6.0 | | |
| pfd | 3.3 | 3.2 | | |
| cpclamp | 2.5 | 2.5 | | |
| sum of the table | 485.8 | 495.3 | the rest (make check, the logic bench and fault 3, signoff itself) about 7 | |

Figures that moved against run J, each within its record's accuracy or explained there: pump_lag at ss
1.7425 % (1.74), pump_drift at ss 0.0093 fC (0.0085), clk_swing and duty within the duty record's
figures; the loop rows on the model's band and trim (lock 8.97 / 20.85 / 2.49 ps, band 8 at tt where the
old search chose 7, model_match 10.16 / **41.92** / 10.78 % with the logic's trim T = 5 at ss). Order: the
loop's three corners and the pfdcp samples started first; the spec check ended 58.4 minutes in, the fault
check took 10.5 minutes after it.

Not repeatable: the model bench's oscillator start is noise-started through ngspice's trnoise, which does
not repeat from run to run; two runs of the same patched model bench (fault 2) read bandwidth 1.05 to 1.53
MHz (signoff's fault check of 00:37, runs/model-faults.md) and 1.27 to 1.58 MHz (this run), with the trim's
count at 7.8 GHz, ss, 55 against 56 (signoff/pending: model_noise_repeat).

## CI run L (issue 19; fresh clone of 463a084, 2026-12-24 07:41 to 08:54 UTC)

`time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with the shared folder copied beside it,
nothing else on the machine: **real 72.2 minutes, 520.7 CPU-minutes** (user 517.8 + sys 2.9): over the 520
CPU-minute budget by 0.7. **SIGNOFF FAIL, exit 1**: the spec check was OPEN (40 of 48 items, 3584 s; every
failing item on signoff/pending), but the fault check failed pump_leg_open: under planted fault 2 the model
bench crashed at every corner (blockfit.figures divided by the pump's current at T = 0, which the fault makes
exactly zero: ZeroDivisionError), so the bandwidth row gave no value and signoff counted no catch. Faults 1
and 3 caught. Fix after the run (commit after 463a084): that printed figure (icp_t0_mismatch_pct, no row) is
left out for a code with no current; checked only by calling blockfit.figures on the run's failed parameter
file (it now returns), **not by a CI run**.

Loop figures of run L (the merged bench: the oscillator's port, kvco_lock, the settled start, the pump of
issue 19): lock 4.40 / 14.66 / 0.31 ps, power 23.01 mW at tt, settle_start 0.001 / 0.162 / -0.005 ps, drift
under 0.001 ps a cycle, model_match 15.13 / **32.47** / 2.70 % (ss: the settling run undershoots 18.04 % at
0.199 us against the model's 12.18 % at 0.220 us), kvco_lock 258.3 / 412.2 / 306.6 MHz/V against the
parabola's 305.7 / 382.9 / 310.3; bandwidth at 8.0 GHz 3.30 / 3.82 / 3.62 MHz, peaking 1.24 / 1.01 / 1.39 dB.

CPU-minutes by bench (.ci/cpu_monitor.py): pfdcp 166.7 (run K 151.7: the spe_nominal rows' three runs),
loop 130.8 (123.2: kvco_lock and the port deck), pumpstep 64.5, fault pump_leg_open 32.7 (crashed), div 30.9,
model 30.8, cprecover 12.3, fault bank_bits_swapped 11.7, vco 11.5, duty 9.7, cml 5.1, pfd 3.9, cpclamp 2.3;
sum 512.8.

## The tracker's CI of the previous stop (commit 3a5b02b, after the fault-2 fix)

The issue tracker ran the project's CI on the stop's last commit (3a5b02b, which holds the fix e1eb41c) and
reported "CI passed in 4849 s" (80.8 minutes on the tracker's machine, whose load is not known here). .ci/run
exits 1 on SIGNOFF FAIL, so the sign-off ended OPEN or PASS there: planted fault 2 was caught again after the
fix. Its CPU-minutes and figures were not kept (the tracker keeps CI output only for a failed run); the
80.8 minutes are over the 75-minute aim, on a machine not measured here.

## CI run M (issue 19; fresh clone of 1d87a24, 2026-12-24 13:33 to 14:45 UTC)

`time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with the shared folder copied beside it; beside
it ran only one helper's work on the divider's layout (Magic and netgen, at most one short process at a time by
its brief; its load was not measured): **real 71.3 minutes, 503.6 CPU-minutes** (user 500.6 + sys 2.9), exit 0, **SIGNOFF OPEN** (lock passed;
spec 40 of 48 items, 3472 s, every failing item on signoff/pending; faults 3 of 3 caught, 757 s: planted fault 2
caught again after the fix of run L). Within 75 minutes and 520 CPU-minutes, 16.4 CPU-minutes to spare.

CPU-minutes by bench (.ci/cpu_monitor.py), against run L:

| bench | run L | run M | what changed |
|---|---|---|---|
| pfdcp | 166.7 | 151.2 | nothing in the bench or the pump (the machine's own spread) |
| loop | 130.8 | 116.3 | the port from kvco_lock's deck at the preset, the extract's port deck at VDD/2 left out (about 45 CPU-s a corner); the pre runs' later moves by the secant (4 runs at tt still, 3 at ss, 2 at ff); run_total_cpu_s 2416 / 2235 / 2393 against 2680 / 2582 / 2656 |
| pumpstep | 64.5 | 69.8 | nothing |
| fault pump_leg_open | 32.7 (crashed at the end) | 36.2 | caught now |
| model | 30.8 | 32.0 | nothing |
| div | 30.9 | 31.2 | |
| fault bank_bits_swapped | 11.7 | 13.1 | |
| cprecover | 12.3 | 12.4 | |
| vco | 11.5 | 11.8 | |
| duty | 9.7 | 9.8 | |
| cml | 5.1 | 6.0 | |
| pfd | 3.9 | 4.0 | |
| cpclamp | 2.3 | 2.3 | |
| sum | 512.8 | 496.1 | |

Loop figures of run M: lock 5.95 / 15.47 / 0.38 ps, model_match 8.05 / **33.21** / 2.65 % (the port at the
preset: 0.186 / 0.221 / 0.229 pF; kvco_lock 260.9 / 411.6 / 306.2 MHz/V), settle_start -0.014 to 0.169 ps,
bandwidth 3.83 / 3.82 / 3.91 MHz and peaking 1.24 / 1.01 / 1.39 dB (the model bench, worst of its three
frequencies).

## Issue "CI within an hour on the slowest machine": each changed bench side by side at one corner

The issue's measure is each changed bench's CPU before and after, run side by side on one machine. The
levers of the pump, the loop's settling halt, the div bench and the block benches are in their own records
(runs/ci-cost-pump.md, ci-cost-loop.md, ci-cost-div.md, ci-cost-blocks.md); this section holds the model and
loop benches after the oscillator decks took the loop's 4 ps step (commits aa4aba0, 25e4009, a7f9427).
Each run: `signoff sim signoff/keelo.toml BENCH --corner C` under `/usr/bin/time -v` in a fresh clone of its
own (user + system of the whole tree of processes), on the 8-core machine with nothing else of the project
running beside the runs named.

| bench, corner | before (commit 96cce3b) | after | after / before | run |
|---|---|---|---|---|
| model, tt | 984.0 CPU-s, 8:42 wall | 819.1 CPU-s, 7:15 wall (aa4aba0) | 0.83 | 2026-12-24 about 21:56 to 22:10 UTC, two clones side by side; the machine was shut down later that session and these logs were lost: the figures are those noted at the time |
| loop, tt | 3209.3 CPU-s, 34:02 wall | 2959.2 CPU-s, 31:46 wall (a7f9427's tree) | 0.92 | 2026-12-24 23:28 to 00:02 UTC, clones /tmp/o25/before and after side by side, with up to three other model and loop runs beside them (load 5 to 8) |

Where the loop's CPU went (the bench's own run_*_cpu_s lines, before -> after, CPU-s): block decks 742 ->
613 and the new lock deck 37; osc deck 83 -> 74; the two cal_kvco decks 168 -> 121; pre runs 4 -> 3 (227 ->
187); kvco_lock 75 -> 53; pre-main 59 -> 60; settling run 1182 -> 1147; transistor run 658 -> 653. Total of
the bench's ngspice runs 3205 -> 2955. The pre runs fell by one at tt because the model's lock voltage is now
within 3.7 mV of the loop's (model_cal_lock_shift_mv); the first pre run still ends 11 mV off at tt (the whole
PLL 2.4 MHz off the deck: pll_offset_mhz), so a second and third move it in.

The loop's figures moved with its operating point, not its accuracy: the cold start now chooses band 7 at
0.522 V at tt (362.7 MHz/V at the preset) where it chose band 8 at 0.759 V (260.9): lock_err 5.95 -> 3.97 ps,
ratio 32.00016 -> 32.00037, power 23.006 -> 23.024 mW, settle_scatter 0 -> 0, settle_start -0.013 -> -0.009 ps,
model_kvco 24.3 -> -1.43 %. model_match moved 8.06 -> 15.58 % (the row's limit is 20): the undershoot's depth
agrees as before (model 14.11 against the settling run's 15.20 %; before 16.22 against 17.64), its time does
not (0.248 against 0.215 us; before 0.324 against 0.323): with 39 % more oscillator gain the loop is faster
and the model's time of the undershoot misses it by 15 %. That is the model's miss at ss of the issue on the
jitter row (part A, the pump's own charge on VCTRL), now seen at tt too; not repaired here.

The other corners of the after tree in the same session (ff 23:23 to 23:57 UTC; ss 23:35 to 00:06):
model_kvco +0.81 % at ff and -0.10 % at ss; at ff lock_err 1.06 ps, model_match 3.06 %, power 29.52 mW,
settle_start -0.015 ps; at ss lock_err 13.59 ps, model_match 30.48 % (pending, as in run M's 33.21),
settle_start 0.150 ps, settle_scatter 0.002 ps; the model bench at tt / ss / ff 734.1 / 675.5 / 793.9 CPU-s (runs/model-lock.md
section 4 has their figures).

## CI run O (issue "CI within an hour on the slowest machine"; fresh clone of 99beb10, 2026-12-25 00:05:56 to 01:36:54 UTC)

`time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with the shared folder copied beside it; nothing
else of the project ran on the machine: **real 91.0 minutes, 653.1 CPU-minutes** (user 649.6 + sys 3.5), exit
0, **SIGNOFF OPEN** (lock passed; spec 41 of 49 items, 4584 s, every failing item on signoff/pending: model_match,
spe, spe_3sigma, jitter, the three flow rows and pfd_bal_shift; faults 3 of 3 caught, 809 s:
band_search_wrong_way by logic_bench, 151 checks; bank_bits_swapped by band_overlap, -230.6 to -169.2 %;
pump_leg_open by bandwidth, 1.35 to 1.49 MHz). **Over the 75-minute budget** (under CI's 120-minute hard limit),
and the specification's aim of 30 minutes is not met.

CPU-minutes by bench (.ci/cpu_monitor.py), against run M and against the review's run of the landed commit
(design review of the fourth landing, U-6: 99.7 minutes, 720 CPU-minutes):

| bench | landed (U-6) | run M | run O | O / landed | changed since the landed commit |
|---|---|---|---|---|---|
| pfdcp | 237.8 | 151.2 | 216.9 | 0.91 | band 6 only when 7 and 8 do not bracket 8.0 GHz; ripple after one cycle |
| loop | 179.2 | 116.3 | 157.9 | 0.88 | settling run halted after its pre-step cycles; oscillator decks at 4 ps; model_cal's lock deck; drift_fit |
| pumpstep | 86.5 | 69.8 | 80.9 | 0.94 | nothing |
| fault pump_leg_open | 45.1 | 36.2 | 36.7 | 0.81 | the model bench's decks at 4 ps |
| model | 41.4 | 32.0 | 38.2 | 0.92 | trrandom start, lock decks (h-mdl), decks at 4 ps |
| div | 40.1 | 31.2 | 38.2 | 0.95 | halted at OUT's 13th rise |
| cprecover | | 12.4 | 16.8 | | nothing |
| fault bank_bits_swapped | | 13.1 | 14.1 | | nothing |
| vco | | 11.8 | 15.2 | | nothing |
| duty | | 9.8 | 14.0 | | nothing |
| cml | | 6.0 | 7.5 | | nothing |
| pfd | | 4.0 | 4.6 | | nothing |
| cpclamp | | 2.3 | 3.2 | | nothing |
| the seven unchanged benches | 81.9 | 59.4 | 75.4 | 0.92 | |
| sum | 711.9 | 496.1 | 644.3 | 0.91 | |

Machines differ: the seven benches that did not change took 1.27 times their run M CPU here and 0.92 times
the landed run's. By that ratio run O's machine is of the slower kind (run M's machine 1.27 times faster, the
review's 1.09 times slower), and against the landed commit on one machine CI's CPU is about 644.3 / (711.9 x
0.92) = 0.98 of it, and its wall about 91.0 / (99.7 x 0.92) = 0.99: the levers of this issue (each measured side
by side at one corner: pfdcp 0.965, div 0.91 to 0.93, model 0.83, loop 0.92 at tt) are eaten by the model bench's
lock decks and the loop's model_cal lock deck (U-1), and are within the machine's own spread from run to run
(5 to 10 % a bench: run L against run M above). The issue's target, CI's CPU at 60 % of the landed commit's,
is not reached; ci_time stays on signoff/pending with these figures.

The spec check is CPU-bound: 8 jobs at once from 00:07 to 01:23, the loop's three corners from 00:07 to 00:49
beside pfdcp's 51 runs (00:07 to 01:23), the other benches from 00:50 on, pumpstep last (01:07 to 01:22). So
its wall is about its CPU over 8, and only a cut in CPU shortens it. The fault check (809 s) is not: the model
bench's three corners with fault 2 and the vco bench's with fault 1 use about 4 of the 8 cores.

Every figure of run O equals the side-by-side runs of the same tree (loop at tt, ss and ff; the model bench at
tt, ss, ff: runs/model-lock.md section 4) to its last printed digit. The figures of the vco, duty, cml,
cpclamp, pfd and div benches equal those of the README's earlier table (runs K and M) at its printed digits;
cprecover's differ from that table's run K figures (pump_rail_up 78.6 against 78.8 % at tt, pump_recover_lo 1.40
against 1.41 us), which were of the pump before issue 19: run M's own cprecover figures were not kept. Figures
that moved against run M, with their tolerance:
- loop (operating point moved, section above): lock 5.95 / 15.47 / 0.38 -> 3.97 / 13.59 / 1.06 ps (row <= 25),
  model_match 8.05 / 33.21 / 2.65 -> 15.58 / 30.48 / 3.06 % (row <= 20; ss pending), settle_start -0.014 to
  0.169 -> -0.015 to 0.150 ps (row +-0.5), power 23.01 -> 23.02 mW;
- model: bandwidth 3.83 / 3.82 / 3.91 -> 3.81 / 3.81 / 3.84 MHz, peaking 1.24 / 1.01 / 1.39 -> 1.19 / 0.98 /
  1.39 dB, relock 1.86 / 2.16 / 1.50 -> 1.77 / 2.18 / 1.54 us (the model's oscillator now the loop's, U-1);
- pfdcp: spur, spe and spe_3sigma equal run M's (-62.11 dBc worst; spe -43.72 to +47.42 ps; spe_3sigma worst
  58.73 ps), as the pump record's side-by-side runs showed;
- pumpstep: pump_lag 1.91 % and pump_drift 0.0224 fC at ss (run M's README row read 1.74 % and 0.0093 from run K;
  the review's U-3: the committed pump's figures are these).

| run | time (min) | CPU-minutes | verdict |
|---|---|---|---|
| landed commit (U-6, the review's machine) | 99.7 | 720 | SIGNOFF OPEN, faults 3 of 3 |
| M (1d87a24, a faster machine) | 71.3 | 503.6 | SIGNOFF OPEN, faults 3 of 3 |
| O (99beb10, this machine) | 91.0 | 653.1 | SIGNOFF OPEN, faults 3 of 3 |

## CI run P (fresh clone of f08d705: run O's tree with blockfit's fits through one helper and port_fit's drift bound; 2026-12-25 01:41:48 to 03:04:24 UTC)

The same command as run O, nothing else of the project on the machine: **real 82.6 minutes, 591.4 CPU-minutes**
(user 588.2 + sys 3.2), exit 0, **SIGNOFF OPEN** (spec 41 of 49 items, 4160 s, the same failing items, all on
signoff/pending; faults 3 of 3 caught, 727 s). Every figure equals run O's: the README's table generated from run
P's values.csv and report.json is run O's line for line, and the loop bench printed the same figures at every
corner but its CPU times. No deck met the new drift bound (blockfit.DRIFT_STEP_MAX).

CPU-minutes by bench, run O -> run P: pfdcp 216.9 -> 198.5, loop 157.9 -> 147.3, pumpstep 80.9 -> 74.7, div 38.2 ->
33.7, fault pump_leg_open 36.7 -> 32.8, model 38.2 -> 31.7, cprecover 16.8 -> 15.1, fault bank_bits_swapped 14.1 ->
12.9, vco 15.2 -> 12.2, duty 14.0 -> 10.7, cml 7.5 -> 6.6, pfd 4.6 -> 3.9, cpclamp 3.2 -> 2.7; sum 644.3 -> 582.7. The
same work (the fits' change costs no ngspice time) took 10 % less CPU and 8.4 minutes less: the machine's own
spread between two runs an hour apart, larger than the levers of this issue. Still over the 75-minute budget.

## CI runs Q and R (issue: cmldiv2 B's start; fresh clones of bd22956 and 9453608, 2026-12-25)

The same command as run O, nothing else of the project on the machine during either run.

- Run Q, commit bd22956 (cmldiv2 B's loads 1.12 -> 1.39 kohm), 14:21:05 to 15:41:21 UTC: **real 80.3 minutes,
  582.1 CPU-minutes** (user 578.8 + sys 3.3), exit 1, **SIGNOFF FAIL**: spec 40 of 49 items (4119 s); the one
  failing item not on signoff/pending was loop_ratio at ss, 31.89995, with the loop locked at 32 tank cycles
  in every reference cycle: the loop bench's fixed step time let the advanced REF edge close the judged
  window (docs/failures.md). Faults 3 of 3 caught (649 s).
- Run R, commit 9453608 (the loop bench's step laid half a period after the judged cycles at any phase of
  REF, loop.ref_schedule), 15:43:25 to 17:07:59 UTC: **real 84.6 minutes, 618.0 CPU-minutes** (user 614.4 +
  sys 3.6), exit 0, **SIGNOFF OPEN**: spec 41 of 49 items (4356 s), every failing item on signoff/pending
  (model_match at ss, spe, spe_3sigma, jitter, the three flow rows, pfd_bal_shift); faults 3 of 3 caught
  (664 s): band_search_wrong_way by logic_bench, 151 checks; bank_bits_swapped by band_overlap, -230.6 to
  -169.2 %; pump_leg_open by bandwidth, 1.35 to 1.49 MHz. loop_ratio 32.0004 / 31.9999 / 31.9988 at tt /
  ss / ff. Over the 75-minute budget, under the 120-minute limit.

CPU-minutes by bench (.ci/cpu_monitor.py):

| bench | run P | run Q | run R | changed since run P |
|---|---|---|---|---|
| pfdcp | 198.5 | 197.6 | 214.1 | nothing (its oscillator deck has A alone) |
| loop | 147.3 | 135.8 | 150.5 | B's loads (Q, R); the step's schedule, up to 4 ns more of the transistor run (R) |
| pumpstep | 74.7 | 76.7 | 74.0 | nothing |
| model | 31.7 | 35.4 | 35.4 | nothing |
| div | 33.7 | 32.3 | 34.1 | nothing |
| fault pump_leg_open | 32.8 | 28.9 | 29.5 | nothing |
| cprecover | 15.1 | 14.5 | 17.9 | nothing |
| vco | 12.2 | 14.1 | 13.8 | nothing |
| duty | 10.7 | 12.7 | 13.2 | B's loads |
| fault bank_bits_swapped | 12.9 | 11.5 | 11.3 | nothing |
| cml | 6.6 | 7.3 | 8.2 | B's loads |
| pfd | 3.9 | 4.3 | 4.1 | nothing |
| cpclamp | 2.7 | 2.9 | 3.1 | nothing |
| sum | 582.7 | 574.0 | 609.3 | |

The benches whose work did not change (pfdcp, pumpstep, model, div, the two faults, cprecover, vco, pfd,
cpclamp) took 418.2 CPU-minutes in run P, 418.2 in Q and 437.3 in R: the machine's own spread of 5 per
cent between runs an hour apart. The loop's 150.5 in R against 135.8 in Q is within the same spread plus the
transistor run's extra nanoseconds (its step at 109.7 / 110.1 / 109.6 ns at tt / ss / ff against 108 ns
before). make cml-start (mk/cml-start.toml, 178.7 CPU-minutes, runs/cml-start.md) is outside CI and adds
nothing here.

| run | time (min) | CPU-minutes | verdict |
|---|---|---|---|
| P (f08d705) | 82.6 | 591.4 | SIGNOFF OPEN, faults 3 of 3 |
| Q (bd22956) | 80.3 | 582.1 | SIGNOFF FAIL (loop_ratio at ss, a bench fault), faults 3 of 3 |
| R (9453608) | 84.6 | 618.0 | SIGNOFF OPEN, faults 3 of 3 |
