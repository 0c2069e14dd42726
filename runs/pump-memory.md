# The pump's memory under mismatch (design review of the third landing, T-4, and the note on pump_lag)

Date: 2026-12-24, 04:39 to 07:05 UTC. Helper h-mem, worktree /work/wt/mem (branch h-mem), on the landed pump
(vb: spice/cp.spice as of 335d8d8, the same circuit as CI run K's commit 1990151). One ngspice process at a
time until 06:50 UTC (the brief's share), on a machine loaded 5 to 12 by the other helpers, so wall times
are long; CPU times are of the processes named. Run folders are under build/mem/ (not committed).

## 1. pump_lag's window from the step's third cycle

bench/pumpstep.sp read the lag over `k = npre + 3 ... ncyc - 1`, that is from the step's fourth cycle
(j = 3; j = 0 is the first cycle after the step), while its own text, the row's text ("arrives after the
step's second cycle") and the plan judge from the third. Changed to `let k = npre + 2` (j = 2), and the
header's formula with it. Nothing else in the deck moved: the simulation is the same, so the charges of
run K give the new figure exactly.

From run K's per-cycle charges (the logs' QC lines, /tmp/ciK.hpMH/keelo/build/signoff/keelo/spec/pumpstep,
recomputed by build/mem/relag.py, 04:41 UTC; the old window reproduces every printed figure to 4 digits):

| point | tt: j >= 3 / j >= 2 (%) | ss: j >= 3 / j >= 2 (%) | ff: j >= 3 / j >= 2 (%) |
|---|---|---|---|
| 0.30 V, T = 0 (pt 0) | 0.096 / 0.146 | 0.299 / 0.361 | 0.032 / 0.032 |
| 0.30 V, T = 15 (pt 1) | 0.403 / 0.544 | 0.944 / 1.095 | 0.111 / 0.229 |
| VDD/2, T = 0 (pt 2) | 0.027 / 0.058 | 0.119 / 0.158 | 0.048 / 0.048 |
| VDD/2, T = 15 (pt 3) | 0.242 / 0.361 | 0.446 / 0.530 | 0.043 / 0.145 |
| VDD - 0.30 V, T = 0 (pt 4) | 0.358 / 0.444 | 0.726 / 0.808 | 0.142 / 0.177 |
| VDD - 0.30 V, T = 15 (pt 5) | 0.960 / 1.172 | 1.742 / **1.927** | 0.367 / 0.367 |
| worst (pump_lag, <= 2 %) | 0.960 / 1.172 | 1.742 / 1.927 | 0.367 / 0.367 |

pump_lag still holds at every corner from the third cycle, by 0.07 points at ss (VDD - 0.30 V, T = 15).
The changed deck itself printed lag_pct = 0.8075 % at ss, VDD - 0.30 V, T = 0 (the nominal run of section
2), the figure recomputed from run K's charges there (0.8075).

## 2. pumpstep with 16 mismatch samples at ss

Run: `signoff sim signoff/keelo.toml pumpstep --corner ss --samples 16 -j 1 --at pt=4 --out
build/mem/ps_ss_pt4` (04:40 to 05:58 UTC; 4663 CPU-s user for the nominal run and 16 samples, 274 CPU-s a
run, under `/usr/bin/time -v`), the deck of section 1. pt = 4 is VCTRL = VDD - 0.30 V (0.84 V at ss), T = 0:
the point of the earlier pump's 30.2 % sample (runs/cp-spe2.md). Signoff's seed N for sample N (`.option
seed=N` in the header), as in that record's four samples on the f1 pump (whether a seed draws the same
devices' values on both netlists was not checked). Figures from the logs' QC lines (build/mem/pssum.py), every printed lag_pct and drift_fc equal to them:

| sample | lag from j = 2 (%) | lag from j = 3 (%) | drift (fC) | Icp (uA) | zq (ps) | Q(0) (fC) | cycle of the worst |
|---|---|---|---|---|---|---|---|
| nominal | 0.808 | 0.726 | 0.00084 | 29.34 | -9.28 | -0.272 | j = 2 |
| 1 | 0.819 | 0.736 | 0.00067 | 28.13 | -18.03 | -0.467 | j = 2 |
| 2 | 0.801 | 0.723 | 0.00290 | 29.27 | 4.33 | 0.150 | j = 2 |
| 3 | 1.320 | 1.209 | **0.87932** | 29.80 | -11.01 | **30.884** | j = 2 |
| 4 | 1.157 | 1.074 | 0.00311 | 28.53 | 7.20 | 0.200 | j = 2 |
| 5 | 0.735 | 0.655 | 0.00115 | 29.07 | -18.75 | -0.541 | j = 2 |
| 6 | 0.841 | 0.758 | 0.00022 | 29.40 | -14.50 | -0.332 | j = 2 |
| 7 | 0.812 | 0.730 | 0.00484 | 30.01 | 7.05 | -0.073 | j = 2 |
| 8 | 0.813 | 0.643 | 0.00676 | 29.81 | 10.25 | 0.256 | j = 2 |
| 9 | 0.787 | 0.708 | 0.00238 | 29.70 | -1.50 | -0.041 | j = 2 |
| 10 | 0.809 | 0.728 | 0.00471 | 28.27 | -19.44 | -0.122 | j = 2 |
| 11 | 0.807 | 0.726 | 0.00207 | 29.35 | -24.90 | -0.664 | j = 2 |
| 12 | 0.791 | 0.712 | 0.00079 | 29.02 | -8.46 | -0.235 | j = 2 |
| 13 | 0.803 | 0.722 | 0.00151 | 30.01 | -4.90 | -0.153 | j = 2 |
| 14 | 0.811 | 0.730 | 0.00200 | 29.70 | -0.57 | -0.021 | j = 2 |
| 15 | 0.824 | 0.741 | 0.00181 | 29.08 | -22.84 | -0.649 | j = 2 |
| 16 | 1.061 | 1.061 | 0.00429 | 29.47 | -32.49 | -0.961 | j = 3 |

signoff's summary line: lag 0.735 to 1.320 % (sigma 0.16), zq -32.5 to +10.3 ps (sigma 13), Icp 28.1 to
30.0 uA.

**No sample keeps a late step at this point: every lag is within 2 % (worst 1.32 %).** What each sequence
shows (dQ(j) / dQ(end) - 1, j = 0 to 15):
- Every sample has the nominal run's shape: about -0.9 % at j = 0, then a smooth creep to 0 over all 16
  cycles (nominal: -0.81 % at j = 2, -0.47 % at j = 6, -0.20 % at j = 10). Part of the step's charge still
  arrives after 60 ns, from a node slower than the 16 cycles; the lag row, read against dQ(end), sees only
  the part inside them. At this point (ss, VDD - 0.30 V) A2's replica loop is the slowest loop in the pump
  (VREP against VCTRL -3 dB 1.3 MHz, about 120 ns; runs/pump-step.md section 3), and VBPA drives every
  UP adjust device: the suspect; **not held or probed here** (no run for it fitted the share of one process).
- Samples 4, 8 and 16 carry single-cycle steps of 0.1 to 0.3 % of dQ (0.0006 to 0.0017 fC), alternating
  (sample 8: -0.28 at j = 1 among -0.92 and -0.81) or at one cycle near the end (sample 4: -0.49 to -0.01
  at j = 14, so that its lag reads 0.47 points high against its neighbours; sample 16: -1.06 at j = 3 among
  -0.81 and -0.64). That is the size of the deck's integration scatter at reltol 5e-4 (drift within 0.0035
  fC of 3e-4: the record "CI cost: the big benches cut", section "pumpstep"), not a second state.
- **Sample 3 starts with a pulse**: cycle 0 carries 30.9 fC (UP on for about 1 ns before the window; the
  PFD's latches took the UP state at the operating point under this draw, since pumpstep does not preset
  them), and the charge a cycle then falls from 0.913 fC (k = 1) to -0.328 fC (k = 39), most of it by k =
  30: drift 0.879 fC, 29 times the pump_drift row's limit (that row is judged on the nominal run only). Seed 3
  did the same on the f1 pump and on the base (runs/cp-spe2.md: 33.8 and 34.4 fC, settling over about 120
  ns). Its lag (1.32 %) is that settling still running across the step. The settle is not
  exponential (the distance to the final value halves in 5 cycles at k = 5, in 2 cycles by k = 30): a node
  pushed far by the 1 ns pulse and coming back through a loop that speeds up as it nears its point; the
  replica loop (VBPA kicked through the adjust devices' gate-drain capacitance while PU sits at VCTRL for a
  nanosecond) is again the suspect. In lock no such pulse occurs, and pfdcp presets the PFD, so no row sees
  it; it is listed on signoff/pending (pump_start_pulse) until the node is found.

Not run: the 0.30 V points (pt 0, 1) with samples; VDD - 0.30 V at T = 15 (pt 5) with two samples only
(section 5): a run of pt 5 with 6 samples was started at 05:58 and stopped by this helper at 06:04 (its
nominal run not finished, nothing read from it) to give the one process to the pfdcp runs of section 3.
See section 4.

## 3. pfdcp confirms its answer over four more cycles

### The change (bench/pfdcp.py)

pfdcp read spe from the two cycles after FB's last move (r1, r) and checked only that they agree within
SETTLE_PS (0.5 ps of offset), so a charge that moves three to six cycles after a step went unseen. Now each
point's transient runs on at the answer's offset for CONFIRM_CYC = 4 more cycles (f1 to f4): with one
Newton step these are cycles 4 to 7, that is up to six cycles after FB's move to e0 (the large one, 10 to
120 ps) and up to five after its move to s1. The bench fails the point when any of them reads more than
SETTLE_PS of offset from the answer's cycle r, with the four moves in the message, and prints the largest
(signed) as conf_<point>_ps. What changed, in functions, so that the merge with h-bal's edits is easy:
- new constant CONFIRM_CYC, and new functions confirm_stops() (pauses at windows 7 and 9, beyond the Newton
  steps' 3 and 5), confirm_lines() (the deck's lines: CONFIRM_CYC / 2 resumes, then one measure a cycle)
  and confirm_result() (reads f1 to f4 against the answer's cycle);
- pump_deck(): the stop list takes confirm_stops(); each point's `tran` ends CONFIRM_CYC cycles later
  (window 11 in place of 7); in the Newton steps' nested `if` blocks, each level gets an `else` branch with
  the confirmation of the step before, and the deepest level confirms its own answer (three lines changed,
  two added);
- point_result() calls confirm_result() at its end; check() fails a moved charge; main() prints conf_*_ps;
  the docstring's method and cost.
Nothing before the answer changes: the same time points and FB moves, so every spe, Vm and spur must come
out to the digit as before.

### Runs (one process; directly, not through signoff, on run K's sample folders)

`build/mem/pf_direct.sh ss_sample_N`: the worktree's bench/pfdcp.py with SIGNOFF_HEADER and SIGNOFF_NETLIST
taken from CI run K's folder of that sample (/tmp/ciK.hpMH/keelo/build/signoff/keelo/spec/pfdcp/ss_sample_N:
seed N, the same cells as this worktree's, compared), SIGNOFF_VDD 1.14, signoff's .spiceinit
(SPICE_USERINIT_DIR of this helper's own signoff run), under `/usr/bin/time -v`; output in
build/mem/pf_ss_sample_N. A first attempt at 05:58 failed in 0.4 s for want of that .spiceinit (the OSDI
models were not loaded); fixed by the variable.

**ss, sample 1** (06:05:39 to 06:13:05 UTC): every point as in run K to the digit: spe 0.760 / 16.566 /
-22.159 / -7.160 / 7.845 / -13.906 ps, spe_mid 15.667 ps, the lock point 13.630 ps, Vm 611.0166 uV, spur
-66.70 dBc; one Newton step at every point. The four confirmation cycles, in ps of offset from the answer's
cycle (and r against r1, the check that was there):

| point | r - r1 | f1 - r | f2 - r | f3 - r | f4 - r |
|---|---|---|---|---|---|
| 0.30 V, T = 0 | -0.053 | +0.028 | +0.023 | -0.011 | -0.013 |
| VDD/2, T = 0 | -0.130 | -0.014 | -0.025 | -0.033 | -0.038 |
| VDD - 0.30 V, T = 0 | +0.142 | +0.013 | +0.026 | +0.038 | +0.047 |
| 0.30 V, T = 15 | -0.043 | -0.007 | -0.014 | -0.020 | -0.026 |
| VDD/2, T = 15 | -0.031 | +0.000 | -0.001 | -0.004 | -0.007 |
| VDD - 0.30 V, T = 15 | -0.005 | +0.028 | +0.055 | +0.079 | **+0.100** |
| VDD/2, T = 5 | -0.058 | -0.010 | -0.020 | -0.030 | -0.037 |
| lock (0.538 V, T = 4) | -0.047 | -0.009 | -0.018 | -0.027 | -0.033 |

Every point passes (largest 0.100 ps against 0.5). At VDD - 0.30 V, T = 15 the charge creeps by 0.025 ps of
offset a cycle, steadily: the same slow tail as pumpstep's at that end of the window (section 2). Over 4
cycles it is far inside the check, but it says that the answer there is not yet the settled balance; at
that rate the balance would move by about 1 ps over 40 cycles, if the creep keeps its pace (not run).

**ss, sample 9** (06:13:05 to 06:20:46 UTC), the run K sample with the most second Newton steps (four
points), so that the deck's `else` branches run: every spe as in run K to the digit (25.650 / 39.378 /
-15.621 / 16.017 / 43.077 / -1.560 ps, spe_mid 33.599, the lock point 30.102; Vm 666.7931 uV, spur -65.91
dBc), the same Newton steps (two at VDD/2 T = 0, VDD/2 T = 15, VDD/2 T = 5 and the lock point), 44 pauses
(5 for each one-step point, 6 for each two-step one):

| point | steps | r - r1 | f1 - r | f2 - r | f3 - r | f4 - r |
|---|---|---|---|---|---|---|
| 0.30 V, T = 0 | 1 | +0.149 | -0.017 | -0.031 | -0.042 | -0.051 |
| VDD/2, T = 0 | 2 | +0.152 | -0.017 | -0.028 | -0.018 | -0.035 |
| VDD - 0.30 V, T = 0 | 1 | -0.006 | +0.017 | +0.032 | +0.047 | +0.059 |
| 0.30 V, T = 15 | 1 | -0.044 | -0.018 | -0.035 | -0.053 | -0.070 |
| VDD/2, T = 15 | 2 | +0.048 | -0.024 | -0.046 | -0.052 | -0.085 |
| VDD - 0.30 V, T = 15 | 1 | +0.061 | +0.030 | +0.055 | +0.077 | +0.095 |
| VDD/2, T = 5 | 2 | -0.005 | -0.022 | -0.040 | -0.077 | -0.063 |
| lock (0.515 V, T = 4) | 2 | +0.038 | -0.020 | -0.037 | -0.074 | -0.059 |

(r is the answer's cycle, r2 for two-step points, and r1 the cycle before it.) Every point passes, the
largest move 0.095 ps. The same steady creep at VDD - 0.30 V, T = 15 (+0.024 ps a cycle) and at T = 0 there
(+0.015), and at 0.30 V, T = 15 (-0.018). Neither sample shows a step.

The failing branch, in Python on sample 1's measured charges (06:22 UTC, no simulation): point_result()
and check() on the VDD - 0.30 V, T = 15 point as measured pass (0.100 ps); with the charges of f3 and f4
moved by 0.6 ps worth of Icp (a late step planted in the numbers) the point fails ("the charge moves after
the answer: 4 cycles on at the same offset it reads +0.03 / +0.05 / -0.52 / -0.50 ps of offset from the
answer's cycle"); with f4's measure missing it fails as a failed measure. Not run: a circuit whose charge
does move (no such sample is known on this pump, section 2; a slow node planted in a scratch copy of the
pump was not built in the time).

### Cost

CPU of the bench's own sessions as it prints them (run_*_cpu_s: the ngspice children's user + system time),
against run K's figures for the same sample (same circuit, same draw, same bench before the change; run K
ran on a machine loaded by CI alone, these on one loaded 5 to 9 by the other helpers):

| run | confirmation | oscillator sessions (s) | pump session (s) | total (s) | pump cycles (one-step points / all) |
|---|---|---|---|---|---|
| run K, ss sample 1 | none | 6.8 + 8.8 = 15.6 | 151.6 | 167.1 | 36 |
| this, ss sample 1 | 4 cycles (committed) | 9.4 + 11.6 = 21.0 | 424.2 | 445.2 | 68 |
| this, ss sample 1, scratch copy (build/mem/c2/pfdcp.py, CONFIRM_CYC = 2; 06:20:50 to 06:25:57) | 2 cycles | 7.5 + 13.6 = 21.1 | 285.2 | 306.3 | 52 |
| run K, ss sample 9 | none | 7.6 + 9.0 = 16.6 | 204.7 | 221.2 | 44 (4 two-step points) |
| this, ss sample 9 | 4 cycles | 9.5 + 12.7 = 22.2 | 437.7 | 459.8 | 76 |

The oscillator sessions did not change and took 1.35 times their run K CPU here: the load's toll on CPU
time (shared caches and cores). Scaled by that, the pump session's work is 2.07 times run K's on sample 1
(36 to 68 cycles: 1.89), 1.39 times with two cycles (52 cycles: 1.44), and 1.58 times on sample 9 (44 to
76 cycles: 1.73). The work goes with the cycles simulated, about 4.2 to 4.7 CPU-s a cycle at ss on run K's
footing.

**Estimate for CI** (not run): at run K's means (182 / 187 / 200 CPU-s a sample at tt / ss / ff, the pump
session about 90 %), four cycles add 32 cycles a sample, about 140 CPU-s: some 330 CPU-s a sample, beyond the
240 CPU-s of the project's rule in every sample, and about +110 CPU-minutes over 48 samples against CI's
margin of 17.5 (run K: 502.5 of 520). Two cycles add about 70 CPU-s a sample (some 260 CPU-s, +55
CPU-minutes). Neither fits. What the pump session could give back, without weakening a check, was looked
for and not found in the time: its costs are the points' cycles (8 points of 4 cycles, each from its own
operating point, the secant needing two offsets and the Newton step's check two cycles at the answer) and
the ripple run (4 cycles at reltol 1e-3); the earlier cut found no setting (reltol, chgtol, step limit,
breakpoints) that holds spe within 0.13 ps (the record "CI cost: the big benches cut", section "pfdcp").
Ways not tried: start the ripple run from the lock point's own state (its operating point and two settling
cycles, about 10 CPU-s); confirm with the first Newton step folded in (answer read from the last of six
cycles at s1, a second step confirmed by its own two cycles only); fewer confirmed points. The committed
bench confirms four cycles at every point; the cost is on signoff/pending (pfdcp_cost), for the coordinator
to weigh against CI's budget.

## 4. Not done, and what is left open

- pumpstep with samples at the 0.30 V points (pt 0, 1), and at VDD - 0.30 V, T = 15 (pt 5) beyond the two
  samples of section 5: not run (one process; 274 to 301 CPU-s and about 5 minutes of wall time a run under
  the load). On signoff/pending as pump_memory_samples.
- The slow tail at VDD - 0.30 V, ss (pumpstep: about 0.8 % of a step's charge still arriving after the
  second cycle, falling steadily over the 16 cycles; pfdcp: the answer creeping 0.015 to 0.025 ps a cycle
  there): its node not found (suspect: A2's replica loop and VBPA). On signoff/pending as pump_slow_tail.
- Sample 3's start pulse and its 150 ns settle (section 2): node not found. On signoff/pending as
  pump_start_pulse.
- pfdcp's cost with the confirmation (section 3): on signoff/pending as pfdcp_cost.
- No fix to spice/cp.spice was needed for a late step (none seen) and none was made.
- The README's pump_lag figures (0.96 / 1.74 / 0.37 %, run K, the old window) are for the coordinator to
  refresh after the next CI run (1.17 / 1.93 / 0.37 % from run K's charges with the new window).

## 5. VDD - 0.30 V, T = 15 at ss with two samples, and the deck's own figures at ss and tt

Run: `signoff sim signoff/keelo.toml pumpstep --corner ss --samples 2 -j 1 --at pt=5 --out
build/mem/ps_ss_pt5` (06:25:57 to 06:41:00 UTC; 904 CPU-s for the three runs, 301 a run), the deck of section 1: the point nearest pump_lag's limit.

| run | lag from j = 2 (%) | lag from j = 3 (%) | drift (fC) | Icp (uA) | zq (ps) |
|---|---|---|---|---|---|
| nominal | **1.927** | 1.742 | 0.00935 | 82.96 | -5.80 |
| sample 1 | **1.923** | 1.740 | 0.00063 | 81.38 | -12.18 |
| sample 2 | **1.920** | 1.739 | 0.01601 | 83.13 | +0.19 |

The deck printed lag_pct = 1.92676 % for the nominal run, the figure of section 1 from run K's charges:
pump_lag holds at ss by 0.07 points. The sequences (dQ(j) / dQ(end) - 1: -2.11, -2.08, -1.93, -1.74 ...
-0.08, 0 for the nominal run; samples 1 and 2 within 0.06 points of it at every cycle) are the slow tail of section
2, twice as large at T = 15: the mismatch moves it by hundredths of a point, so the row's margin at this
point is the tail's, not the spread's. A single-cycle integration step of the size seen at VDD - 0.30 V,
T = 0 (up to 0.47 points, section 2, sample 4) would take a sample over 2 % here: not seen in these runs.

tt, the same point, nominal: `signoff sim signoff/keelo.toml pumpstep --corner tt -j 1 --at pt=5 --out
build/mem/ps_tt_pt5` (06:41:03 to 06:46:05 UTC, 301 CPU-s): lag_pct = 1.17189 % printed (1.172 from run K's
charges, section 1), drift 0.00397 fC; the tail there falls faster (-1.17 % at j = 2, -0.26 % at j = 8).
pump_lag with the new window was thus printed by the deck at ss (pt 4 and 5) and tt (pt 5); the other
points and ff rest on run K's charges (section 1) until the next CI run.

## 6. 0.30 V, T = 0 at ss with two samples

Run: `signoff sim signoff/keelo.toml pumpstep --corner ss --samples 2 -j 1 --at pt=0 --out
build/mem/ps_ss_pt0` (06:46:15 to 06:58 UTC; 658 CPU-s user for the three runs), the deck of section 1:

| run | lag from j = 2 (%) printed | lag from j = 3 (%) | drift (fC) | Icp (uA) | zq (ps) |
|---|---|---|---|---|---|
| nominal | 0.361 | 0.299 | 0.00152 | 27.04 | +1.78 |
| sample 1 | 0.389 | 0.319 | 0.00144 | 25.89 | -31.36 |
| sample 2 | 0.360 | 0.299 | 0.00153 | 26.76 | +21.18 |

No late step; the 0.30 V end of the window is far from the row's limit. 0.30 V, T = 15 (pt 1) was not run
with samples.
