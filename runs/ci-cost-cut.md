# CI cost: the big benches cut (design review S-2, S-6)

Date: 2026-12-23, 22:37 to 00:45 UTC. Helper "cost2", branch h-cost2. Benches of this record: pfdcp,
pumpstep, cprecover, duty (their CPU in CI run J: 154.9, 120.3, 14.3 and 20.2 CPU-minutes of 491). The aim
(the issue "Calibration that fails safe, faults 1 and 2 back, one script for model and loop, and CI within
budget", section 2): CI within 520 CPU-minutes with faults 1 and 2 back, estimated at 580 to 620 before
any cut, so at least 100 CPU-minutes to cut, with margin for the machine's 5 % spread.

Base: commit 50e065a (the loop helper's 3071064 with main merged), run in a scratch worktree of that commit
(/tmp/cost-base, removed after). After: this branch's working tree. Every run below is a signoff run
(`signoff sim signoff/keelo.toml BENCH --corner C ...`) or a scratch run named as such; run folders under
build/ (not committed). Same seeds before and after (signoff's samples 1 and 2). The machine was shared all
the while (load 7 to 14 on 8 cores: other helpers' runs and the two long background runs), at most two
ngspice processes of mine at once; CPU seconds are user + system of each ngspice process, read from /proc
every 2 s by a monitor of this record (build/mon/mon.py, not committed; a process's last 2 s may be
missed), or `/usr/bin/time -v` of a whole signoff run where named. Under this load one process's CPU for
the same deck moves by 5 to 10 % from run to run (the "same" scratch run below: 150.6 s against the
signoff run's 165.8 s for the same deck).

## Summary

| bench | change | figures | CPU before / after | saved a CI (estimate) |
|---|---|---|---|---|
| pumpstep | trap damped toward backward Euler (xmu = 0.4) in place of plain trap at 1e-4; the window-bound time points from a source with its corners written out in place of a periodic pulse; then reltol 5e-4 (2026-12-24, section "Change 2 and reltol 5e-4") | lag within 0.06 points, drift within 0.0035 fC of the damped trap at 3e-4 at every tt and ss point; every row met | 321 to 364 / 199 to 205 CPU-s a point (3e-4: 224 to 246) | about 50 CPU-minutes (run J's 120.3 x (1 - 200/340)) |
| pfdcp | none kept: reltol 5e-4, one window-bound time point a cycle, .nodeset from another point's operating point, chgtol 1e-16 and a 70 ps step limit tried (scratch) | unchanged | 181.5, 186.3 (tt) and 162.3, 168.6 (ss) CPU-s a sample | 0 |
| cprecover | none (its time is its two recovery transients at a step count the circuit sets: the record "CI cost: the model bench (and the cprecover bench)") | unchanged | | 0 |
| duty | none (not reached; a way is named below) | unchanged | | 0 |

## pumpstep

Two changes, in this order, and a third tried:

1. Integration (commit e0d3e31): plain trap at reltol 1e-4 to trap damped toward backward Euler (xmu = 0.4)
   at reltol 3e-4, chgtol 1e-17, 100 ps step limit: the settings of the pfdcp bench, whose study found plain
   trap throwing single cycles off their neighbours and the damped trap not (the record "pfdcp: the
   PFD-and-pump mismatch bench", sections 6 and 7). Plain trap at 3e-4 had been tried and left because of
   such single-cycle outliers (the record "The pump's late charge at ss and its static phase error", section
   3). Nothing else in the deck changed (NPRE 40, NPOST 16, the rows' windows).
2. The window-bound time points (this record's last commit): the periodic pulse that put a time point on
   each window bound became a piecewise-linear source with each corner's time written out: with the
   periodic pulse, cycles 19 and 27 of every run read off their neighbours ("Cycles 19 and 27" below).
3. reltol 5e-4 with the damped trap: first tried with change 1 only and left for want of runs; taken on
   2026-12-24 with change 2, after the six points at tt and ss ("Change 2 and reltol 5e-4" below).

### Change 1 alone: the damped trap at 3e-4, the periodic pulse as before

Runs, tt, all six points: before `signoff sim signoff/keelo.toml pumpstep --corner tt --at pt=0,2,4 -j 1`
and `--at pt=1,3,5` in /tmp/cost-base (22:42 to 23:05 UTC, folders build/ps_tt_a, build/ps_tt_b); after,
the same commands in this worktree with `/usr/bin/time -v` (23:12 to 23:27 UTC). No log has "Transient
op started" or an error.

| point (tt) | drift (fC) before / after | lag (%) before / after | Icp (uA) before / after | zq (ps) before / after | CPU (s) before / after |
|---|---|---|---|---|---|
| 0.30 V, T = 0 (pt 0) | 0.00055 / 0.00383 | 0.0989 / 0.1043 | 29.989 / 30.731 | 0.311 / 1.278 | not read (7.1 min wall) / 237.7 |
| 0.30 V, T = 15 (pt 1) | 0.00128 / 0.00129 | 0.4124 / 0.4062 | 84.794 / 86.426 | -4.583 / -3.737 | 363.6 / 236.4 |
| VDD/2, T = 0 (pt 2) | 0.00053 / 0.00071 | 0.0259 / 0.0232 | 32.364 / 32.593 | 6.672 / 6.955 | 357.1 / 230.9 |
| VDD/2, T = 15 (pt 3) | 0.00200 / 0.00206 | 0.2463 / 0.2443 | 92.436 / 93.724 | 5.646 / 5.581 | not read (7.2 min wall) / 234.8 |
| VDD - 0.30 V, T = 0 (pt 4) | 0.00033 / 0.00055 | 0.3682 / 0.4001 | 34.385 / 35.056 | -0.897 / -0.811 | 331.0 / 245.5 |
| VDD - 0.30 V, T = 15 (pt 5) | 0.00212 / 0.00423 | 0.9597 / 0.9607 | 97.452 / 97.594 | -0.976 / -0.638 | 336.7 / 234.3 |

CPU: the four points read before and after, 1388 s against 947 s (0.68); `/usr/bin/time` of the two after
runs: 719.7 and 710.4 s (three points each, signoff included). Before, the monitor started after points 0
and 3 had ended.

What moved, read from the per-cycle charges (the logs' QC lines), not from the figures alone:
- The rows (lag, drift) are differences of charges within one run. Lag moved by at most 0.032 points (pt 4),
  drift by at most 0.0033 fC (pt 0), both far inside their limits (2 %, 0.03 fC).
- The damped trap reads the charge a cycle higher by 0.001 to 0.066 fC (pt 1: -0.3229 against -0.3886 fC
  before the step) and the step's charge change 0.7 to 2.5 % larger (pt 0: 0.6146 against 0.5998 fC), so
  Icp moved by up to 2.5 % and zq by up to 0.97 ps. No row reads icp or zq (the rows read lag_pct and
  drift_fc only). The pfdcp bench's own study saw the same gain offset of this integration (its slope 1.7 %
  below gear2 at 1e-4).
- Drift at pt 0 is the integration's: the charge a cycle creeps from 0.0355 to 0.0393 fC over cycles 5 to
  39 with a 0.0018 fC step at cycle 30 (before: flat within 0.0003 fC but for cycles 19 and 27, 0.0005 fC
  high). At pt 5 the charge settles smoothly from -0.0665 to -0.0622 fC over cycles 5 to 39 (0.0043), where
  before it settled the same way but jumped 0.0017 fC at cycle 8 and again at cycles 19 and 27 (0.001), and
  the drift row read the part after the jump (0.0021).

Runs, ss, the two points nearest their limits in CI (pump_lag 1.74 % at VDD - 0.30 V, T = 15 in CI run I;
0.30 V, T = 15, where plain trap at 3e-4 had failed the drift row): `signoff sim signoff/keelo.toml
pumpstep --corner ss --at pt=5` and `--at pt=1`, before (/tmp/cost-base) and after (this worktree),
23:25 to 23:37 UTC, before and after side by side.

| point (ss) | drift (fC) before / after | lag (%) before / after | Icp (uA) before / after | zq (ps) before / after | CPU (s) before / after |
|---|---|---|---|---|---|
| 0.30 V, T = 15 (pt 1) | 0.00247 / **0.00750** | 0.9635 / 0.9476 | 73.167 / 74.390 | -1.184 / -0.528 | 321.1 / 224.2 |
| VDD - 0.30 V, T = 15 (pt 5) | 0.00853 / 0.00911 | 1.7396 / 1.7358 | 82.496 / 82.918 | -6.032 / -5.854 | 321.3 / 233.7 |

ss, pt 1, charge a cycle (fC), cycles 5 to 39 before the step: before, a smooth settle from -0.0842 to a
turn at -0.0891 (cycle 17) and back to -0.0866 at cycle 39 (drift 0.0025, the pump's); after, the same
shape 0.06 fC higher (-0.0372 to -0.0418 to -0.0393), but cycles 19 and 27 read -0.0468 and -0.0458
among neighbours at -0.0418 and -0.0406: two single-cycle outliers of 0.005 fC, which the drift row
takes (0.0075 = |-0.0468 - (-0.0393)|). The same two cycles are off in every run of this deck, at every
setting: 0.0005 fC in the base's tt pt 0, 0.001 fC in the base's tt pt 5, 0.0007 fC at ss pt 5 after;
their size grows with the tolerance (the f1 record's 0.01 to 0.04 fC at plain trap 3e-4 were at cycles 19
and 27 too).

### Cycles 19 and 27, and the window-bound source (change 2)

The outliers sit in the same two cycles whatever the tolerance, so they come from the deck's time points,
not from the integration's noise. Scratch: the committed deck of change 1 with the window-bound pulse
replaced by a piecewise-linear source whose 228 corners (a 10 ps rise at each bound t0 - 1n + k tp, a 10 ps
fall 2 ns later, k = 0 to 56) are written out (build/s3/pumpstep.sp through a copy of the configuration
that names it, `signoff sim build/s3/keelo.toml pumpstep --corner ss --at pt=1`, 23:38 to 23:42 UTC, 230.0
CPU-s): cycles 19 and 27 read -0.0418 and -0.0407 fC, in line with their neighbours; drift 0.00254 fC
(before 0.00247), lag 0.9476 % (change 1 alone 0.9476), Icp 74.390 uA, zq -0.528 ps (change 1 alone: the
same to the digit). REF and FB are still periodic pulses; a deck with those written out as well was
stopped unread (not needed: the outliers had gone).

### Change 2 and reltol 5e-4 (2026-12-24, after this helper stopped)

Runs of 2026-12-24 (00:06 to 00:40 UTC) on a machine shared with three loop-bench runs, one long loop run and
a duty helper (load 6 to 10 on 8 cores); three ngspice processes of each command at once; CPU from
`/usr/bin/time -v` of the whole signoff command (user + system, signoff's own share included).

- 3e-4 with change 2 (the branch's working tree then): `signoff sim signoff/keelo.toml pumpstep --corner tt
  --at pt=0,1,2,3,4,5 -j 3 --out build/ps_pw_tt` (00:04 to 00:13; CPU not read) and `--corner ss --at
  pt=0,2,3,4 -j 2 --out build/ps_pw_ss` (00:22 to 00:38; 971 CPU-s, 243 a point).
- 5e-4 with change 2 (a scratch copy, /tmp/ps5, with only the .options line changed): `signoff sim
  signoff/keelo.toml pumpstep --corner tt --at pt=0,1,2,3,4,5 -j 3 --out build/ps5_tt` (00:14 to 00:23;
  1194 CPU-s, 199 a point) and the same at ss (00:22 to 00:31; 1227 CPU-s, 205 a point).

| point | tt lag (%) 3e-4 / 5e-4 | tt drift (fC) 3e-4 / 5e-4 | ss lag (%) 3e-4 / 5e-4 | ss drift (fC) 3e-4 / 5e-4 |
|---|---|---|---|---|
| 0.30 V, T = 0 (pt 0) | 0.1043 / 0.0959 | 0.00383 / 0.00036 | 0.3066 / 0.2993 | 0.00091 / 0.00152 |
| 0.30 V, T = 15 (pt 1) | 0.4063 / 0.4032 | 0.00129 / 0.00129 | 0.9476 (scratch s3) / 0.9443 | 0.00254 (scratch s3) / 0.00256 |
| VDD/2, T = 0 (pt 2) | 0.0397 / 0.0271 | 0.00071 / 0.00064 | 0.1258 / 0.1188 | 0.00099 / 0.00107 |
| VDD/2, T = 15 (pt 3) | 0.2444 / 0.2420 | 0.00206 / 0.00201 | 0.4419 / 0.4456 | 0.00450 / 0.00444 |
| VDD - 0.30 V, T = 0 (pt 4) | 0.2978 / 0.3576 | 0.00055 / 0.00046 | 0.7327 / 0.7263 | 0.00299 / 0.00084 |
| VDD - 0.30 V, T = 15 (pt 5) | 0.9616 / 0.9595 | 0.00423 / 0.00397 | 1.7358 (change 1 only) / 1.7425 | 0.00911 (change 1 only) / 0.00935 |

Change 2 at tt moved nothing beyond change 1's own figures but pt 2's and pt 4's lag (0.023 to 0.040 and
0.400 to 0.298 %), toward plain trap at 1e-4 at pt 4 (0.368). At 5e-4 lag moves by at most 0.06 points
(tt pt 4, to 0.358: plain trap at 1e-4 read 0.368) and drift by at most 0.0035 fC (tt pt 0, to 0.00036:
plain trap at 1e-4 read 0.00055); the worst point against its limit, ss pt 5, reads lag 1.7425 % (plain
trap at 1e-4: 1.7396) and drift 0.0094 fC (0.0085). Every point meets both rows. Taken: reltol 5e-4 with
change 2, 0.84 of the 3e-4 cost at ss (205 against 243 CPU-s a point, same load) and about 0.6 of plain
trap at 1e-4. ff was not run here: its figures are the furthest from the limits (CI run I: lag 0.38 %,
drift 0.0026 fC); CI's next run reads them.

### reltol 5e-4 with change 1 only (first try; taken later with change 2, above)

Change 1 at reltol 5e-4 (build/s5, periodic window-bound pulse, 23:35 to 23:40 UTC): ss pt 5 drift 0.00935
fC, lag 1.7419 % (before 0.00853, 1.7396), 196.8 CPU-s (0.61 of before, 0.84 of 3e-4); tt pt 0 drift
0.00379 fC, lag 0.0959 %, 193.6 CPU-s. Two points only; the six at tt and both ss points with change 2
could not be run in the time left, so 3e-4 stays (the pfdcp bench's tested setting).

## pfdcp (nothing kept)

Before: `signoff sim signoff/keelo.toml pfdcp --corner tt --samples 2 -j 2` (22:38 to 22:42 UTC, build/pf_tt)
and `--corner ss --samples 2 -j 1` (23:08 to 23:14 UTC, build/pf_ss) in /tmp/cost-base; `--samples 1` is
refused by signoff ("--samples 0, or 2 or more"), so ss ran two samples. Every sample passed the bench's
checks, one Newton step at every point.

| sample | spe at 0.30 V / VDD/2 / VDD - 0.30 V, T = 0, then T = 15 (ps) | spe_mid (ps) | Vm (uV) | spur (dBc) | CPU: oscillator / pump / total (s) |
|---|---|---|---|---|---|
| tt 1 | 0.094 / 10.206 / -9.394 / -8.126 / 3.218 / -5.779 | 9.969 | 503.24 | -69.24 | 15.6 / 165.8 / 181.5 |
| tt 2 | -1.949 / 4.876 / -16.026 / -6.299 / 6.447 / -15.516 | 1.524 | 627.49 | -67.26 | 15.6 / 170.7 / 186.3 |
| ss 1 | 0.760 / 16.566 / -22.159 / -7.160 / 7.845 / -13.906 | 15.667 | 611.02 | -66.70 | 12.5 / 149.8 / 162.3 |
| ss 2 | 1.150 / 17.827 / -29.106 / -1.332 / 17.943 / -25.494 | 12.975 | 634.61 | -66.39 | 14.6 / 154.0 / 168.6 |

Where a sample's time goes: the pump session is 90 to 92 % (8 points of 4 cycles at reltol 3e-4, each
from its own operating point, and the ripple run's 4 cycles at 1e-3), the oscillator sessions 12.5 to 15.6
s. An operating point of the pump deck costs 550 to 740 Newton iterations, 1.2 to 1.8 s (scratch decks
build/optest: the tt sample 1 deck cut to its operating point and 0.9 ns of transient, ngspice's `rusage
all`), about a third of one 4 ns cycle; the nine of a sample are about 8 % of it.

Scratch runs (build/rt/run_variant.py, not committed): tt sample 1's pump deck as the bench wrote it, run
again by `ngspice -b` with one change, its charges read through the bench's own point_result(), and Vm through its
ripple_amplitude(). "same" is the deck unchanged, run beside the variants for their CPU (r5e4, bp1 and same
23:05 to 23:12 UTC; c1e16 and t70 23:42 to 23:46 UTC; two at a time). The verdicts hold spe to the 0.13 ps
that the bench's docstring states for its reltol 3e-4 against 1e-4.

| run | change | spe, 8 points (ps; the 7th is spe_mid, the 8th the lock point) | Vm (uV) | pump CPU (s) | verdict |
|---|---|---|---|---|---|
| signoff (before) | | 0.094 / 10.206 / -9.394 / -8.126 / 3.218 / -5.779 / 9.969 / 0.399 | 503.24 | 165.8 | |
| same | none | identical to the digit | 503.24 | 150.6 | |
| r5e4 | reltol 5e-4 | 0.235 / 10.366 / -9.298 / -7.973 / 3.287 / -5.657 / 9.812 / 0.358 | 504.13 | 137.5 | failed: spe moves 0.07 to 0.16 ps, beyond the 0.13 ps that the bench states for 3e-4 against 1e-4; the two cycles at the answer 0.14 ps apart at spe_mid (0.03 before) |
| bp1 | the window-bound pulse with one new breakpoint a cycle (its other corners on REF's) | 0.101 / 10.155 / -9.388 / -8.107 / 3.232 / -5.785 / 9.985 / 0.405 | 503.58 | 161.8 | no gain (spe within 0.05 ps) |
| c1e16 | chgtol 1e-16 | 0.068 / 9.889 / -9.895 / -7.598 / 3.277 / -5.892 / 10.019 / 0.404 | 507.56 | 136.1 | failed: spe moves up to 0.53 ps (0.30 V, T = 15), Vm 0.9 % |
| t70 | 70 ps step limit in place of 100 ps | 0.185 / 10.156 / -9.342 / -8.116 / 3.288 / -5.782 / 9.990 / 0.399 | 503.61 | 159.7 | no gain (spe within 0.09 ps) |

Operating points (scratch, build/optest): the deck's own operating point (.ic on the PFD's four latch nodes)
738 iterations at 0.60 V, T = 0; with .nodeset on every node from the operating point at 0.30 V, T = 0,
still 738 there, and 448 against 702 at 0.60 V, T = 15: no cut worth a second session's parse (about 1 s). With
`gminsteps = 0, srcsteps = 10` the operating point failed (NaN, 68 s): left. KLU in place of Sparse 1.3
took fewer iterations on one point (551 against 738) but the load, not the solve, is 93 % of the time: not
pursued.

## cprecover and duty (not changed)

- cprecover: the record "CI cost: the model bench (and the cprecover bench)" measured it: 94 % of its time
  is its two T = 0 recovery transients (the T = 15 ones have left CI since), at a step count that the
  pump's response sets (a 1 ns step limit in place of 400 ps took 5 % of the points). Not run here.
- duty: 79 ns from the operating point, figures from 76 ns, because clkdrv's mirror gate relaxes with 16 to
  21 ns from its operating-point value (the record "duty: the forwarded clock's duty cycle and swing at the link
  load"). A preset that starts that node at its running value (its 2 to 4 mV shift, per corner, by a
  charge kick at t = 0) could read at about 50 ns and save about 30 % (6 CPU-minutes a CI); the shift
  varies with the sample, so the read must stay checked by the two windows. Not built or run here.

## What this leaves for the CI budget

The pumpstep change takes each point from 321 to 364 CPU-s (plain trap, 1e-4) to 224 to 246 (0.68 to 0.73;
the runs above under a load of 7 to 14). On CI run J's 120.3 CPU-minutes for the 18 points that is 32 to
39 CPU-minutes less a CI, about 36 expected. Nothing else of this record's benches is cut, so this branch
brings about 36 of the 100 CPU-minutes asked; the estimate of 580 to 620 with faults 1 and 2 in becomes
about 545 to 585 with this alone, still above 520. Left for the budget, from what was measured here:

- pumpstep at reltol 5e-4 (with change 2): a further 0.84 of the 3e-4 cost (about 13 CPU-minutes a CI);
  since taken, after the six tt and ss points ("Change 2 and reltol 5e-4").
- pfdcp: no setting found that keeps spe within 0.13 ps at a lower cost; its cycles (32 of about 36
  cycle-equivalents a sample, 4 a point: the secant's two, the answer's two) are what the checks need. Its
  remaining levers are in the method (fewer points or cycles), not the numerics.
- duty: the preset above, about 6 CPU-minutes a CI.

Observation for the pfdcp bench (not acted on): in the pumpstep runs above, the damped trap at 3e-4 (the
pfdcp bench's integration) read the zero-lead charge a cycle up to 0.066 fC above plain trap at 1e-4 (tt,
0.30 V, T = 15: 0.78 ps of offset at that point's 85 uA) and the step's charge change 0.7 to 2.5 % larger,
where the pfdcp docstring states 0.004 fC (0.13 ps) between its 3e-4 and 1e-4 runs, both damped. If plain
trap at 1e-4 is nearer the circuit, spe carries up to about 0.8 ps of the integration's own offset;
not measured on the pfdcp bench itself.

## pfdcp with its answers confirmed (issue 19, T-4; 2026-12-24, helper h-mem)

bench/pfdcp.py now runs each point CONFIRM_CYC = 4 more cycles at its answer (the check that the charge
does not move later). Measured on CI run K's ss samples 1 and 9, run directly on their header and cells
(spe, Vm and spur to the digit as in run K): 445.2 and 459.8 CPU-s a sample against run K's 167.1 and
221.2, on a machine loaded 5 to 9 (the unchanged oscillator sessions took 1.35 times their run K CPU);
scaled by that, the pump session's work is 2.07 and 1.58 times run K's, about 4.4 CPU-s a cycle added at
ss. With CONFIRM_CYC = 2 (scratch), 306.3 CPU-s on sample 1 (1.39 times). Estimate for CI: about +110
CPU-minutes over 48 samples with four cycles, +55 with two, against a margin of 17.5. Nothing was found in
the pump session to pay for it. Runs and tables: runs/pump-memory.md, section 3; open: signoff/pending,
pfdcp_cost.
