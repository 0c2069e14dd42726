# CI cost: the pump's benches, pfdcp and pumpstep (issue 24, design review U-6)

Date: 2026-12-24, 19:53 to 21:40 UTC. Helper "pump", branch h-pump. Base: commit 74f84d5 (a copy of it by
`git archive` in /tmp/pump_before, so that "before" ran the landed benches beside "after"). Machine: 8 cores
shared with the lead and three helpers (load about 4 to 8 all the while); at most two ngspice processes of
this record at once, one thread each. Runs are signoff runs (`signoff sim signoff/keelo.toml BENCH --corner
ss ...`) or scratch runs named as such; run folders under /tmp/pump_runs (not committed). CPU is the bench's
own print (run_*_cpu_s: the children's user + system time) or `/usr/bin/time` of a whole signoff command.
Under this load the same deck's CPU moves by 5 to 15 % from run to run (below: the unchanged pump session of
the pfdcp bench read 177 to 211 CPU-s a sample), so the changes of a few per cent are also given as counts of
the simulator's work (accepted time points), which the load does not move.

The issue asked: the two benches (CI run M: pfdcp 151, pumpstep 70 CPU-minutes of 496) at about half their
CPU, every figure kept. **Not reached.** What was found to be cut without moving a figure beyond its stated
tolerance is about 3.5 % of a pfdcp sample; pumpstep is unchanged. Where the time goes, and why the levers
that the issue named give little or move figures, is below.

## Summary

| bench | change | figures | work before / after | CPU before / after (ss) |
|---|---|---|---|---|
| pfdcp | band 6 probed only when bands 7 and 8 do not bracket 8.0 GHz (BAND_START (7, 8)) | unchanged to the digit (band 7 chosen in every run; band 6 can only be further from 8.0 GHz while the frequency falls with the code, which the walk still checks over the bands it runs) | 3 band runs (15 ns) / 2 (10 ns) a sample | band session 8.0 / 9.7 / 8.5 against 5.1 / 5.6 / 5.2 CPU-s (nominal, samples 1, 2) |
| pfdcp | ripple read after one settling cycle (RIPPLE_START 1, was 2) | spe unchanged to the digit; Vm within 0.25 % (spur within 0.02 dB); the window's halves within 0.27 % (check: 5 %); VCTRL's drift over the window 0.5 mV (check: 1 mV) | ripple run 1199 / 1224 / 1184 against 906 / 926 / 894 accepted time points (the pump session: about 15 400) | within the load's spread |
| pfdcp, whole sample | both | as above | about -3.5 % (band session -3.5 CPU-s, ripple about -1.9 % of the pump session's time points) | 214.1 / 208.3 / 197.2 against 226.4 / 193.4 / 224.4 CPU-s (the load's spread, see above) |
| pumpstep | none (reltol 1e-3 tried and left; 7e-4 tried, section 3) | unchanged | | |

## 1. Where a pfdcp sample's time goes (measured at ss)

Runs: `signoff sim signoff/keelo.toml pfdcp --corner ss --samples 2 -j 2 --out /tmp/pump_runs/base_pfdcp`
(74f84d5, 19:53 to 20:00 UTC; signoff refuses `--samples 1`), and the nominal run's pump deck again by
`ngspice -b` with `rusage` after every transient segment (scratch /tmp/prof/pump_prof.sp, 20:00 to 20:05).

| session | CPU-s (nominal / sample 1 / sample 2) | share |
|---|---|---|
| osc_band (bands 7, 6, 8 at VMID, 5 ns each) | 7.2 / 10.1 / 10.3 | 3 to 5 % |
| osc_kvco (band 7 at VMID -+ 0.15 V, 10 ns each) | 10.9 / 11.9 / 10.5 | 5 to 6 % |
| pump (8 points, the ripple run) | 189.9 / 190.0 / 205.4 | 90 to 91 % |
| whole run | 208.1 / 212.0 / 226.3 | |

Inside the pump session (nominal, ss): 15 361 accepted and 4 487 rejected time points, 66 405 Newton
iterations. Each of the eight points takes 1 700 to 1 920 accepted points (about 440 a 4 ns cycle: 414 for
the operating point, the 1 ns lead-in and cycle m; 450 for cycle c; 880 for r1 and r) and about 7 500
iterations; the ripple run 1 199 points and 5 400 iterations (8 % of the session). An operating point costs
600 to 900 iterations (dynamic gmin stepping every time; `.options noopiter` took 810 against 909 on one
point, 1 % of a sample, not taken). Within a cycle the time points sit where the circuit switches: from REF's
rising edge through the PFD's input buffers (UP and DN rise 340 ps after REF's edge and fall 250 ps later)
to about 1.5 ns after the edge, and for 0.6 ns after the falling edges, at 4 to 8 ps a step; the pump idles
for the rest at the 100 ps step limit. The window-bound source costs 3.5 % (the deck without it: 22.4 against
23.2 CPU-s for one point's 4 cycles), and a slow-rising form of it (one corner at the bound, its other at
REF's edge) saved nothing (1590 against 1582 points). The cost is the 36 cycles of transient (8 points of 4,
the ripple's 4), each at the switching that the checks' accuracy needs (the record "CI cost: the big benches
cut", section "pfdcp": reltol 5e-4 moved spe by up to 0.16 ps against the bench's stated 0.13 ps, chgtol
1e-16 by 0.53 ps).

## 2. The levers named in the issue, for pfdcp

- **Newton steps from a better first estimate.** Every point of the three runs took one Newton step (the
  largest 0.27 ps), so at ss there was no second step to save. A point's first estimate does not set how
  far the secant's zero falls from the balance: with a first cycle after the move to e0 that carries a share
  eps more than the settled change (the pump's memory), the secant through (0, Qm) and (e0, Qc) has its zero
  at spe / (1 + eps) whatever e0 is, and the Newton step from there is spe eps / (1 + eps)^2. So a better e0
  (the trim's measured current, the nominal slope) does not reduce the second steps; only the four cycles a
  point would, and each of the four is a check's: the secant needs two offsets, the settling check two
  cycles at the answer after a small move (the large move is made to e0, before them, so that its first
  cycle's memory is not in the settling check). A three-cycle point (the answer's cycles at e0 itself) puts
  the large move's first cycle into the settling check: at ss about 10 % of a 10 to 28 ps move, 1 to 3 ps
  against the 0.5 ps check, so such points would fail or take a further two-cycle step. Not done.
- **Fewer cycles where a stated check shows the answer unchanged.** The ripple run: its window's two halves
  agreed within 0.03 to 0.12 % after two settling cycles; read from the run's own data after one (taken)
  and none (not taken):

  | run (ss) | settling cycles | Vm (uV) | halves | drift over the window (mV) | VCTRL (V) |
  |---|---|---|---|---|---|
  | nominal | 2 (before) / 1 / 0 | 813.06 / 812.13 / 812.77 | 0.12 / 0.27 / 1.29 % | 0.31 / 0.50 / 0.80 | 0.53670 / 0.53644 / 0.53606 |
  | sample 1 | 2 / 1 / 0 | 891.27 / 890.31 / 890.02 | 0.12 / 0.26 / 1.10 % | 0.31 / 0.51 / 0.82 | 0.53868 / 0.53841 / 0.53802 |
  | sample 2 | 2 / 1 / 0 | 864.54 / 862.35 / 861.95 | 0.03 / -0.07 / 1.08 % | 0.38 / 0.57 / 0.88 | 0.54856 / 0.54828 / 0.54786 |

  With none, the drift comes within 0.12 mV of the 1 mV check; with one it stays at half of it. Taken: one.
  The bench's runs with it (section 4) read these Vm to the digit.
- **The oscillator part** is 8 to 11 % of a sample. Bands: 7 and 8 bracket 8.0 GHz at ss (band 7 at
  8.014 to 8.018 GHz, band 8 at 7.919 to 7.923; at tt the loop bench's extract read band 7 at 8.0457 GHz and band 8 at 7.9649: the record "The loop bench on the model's calibration: one script for the model and the loop", section "Where the band and trim came from"),
  so band 6 is left out unless they do not (taken). Kvco runs, read from their own data at shorter lengths:
  8 ns with 3 ns windows moved Kvco by 0.3 MHz/V but read the two windows up to 2.42 MHz apart against the
  3 MHz check (10 ns: 1.80 at most); 7 ns or 6 ns with 4 or 3 ns windows put the first window in the kick's
  start (7 to 55 MHz apart). Not taken: 2 CPU-s a sample for a settling check read nearer its limit. Results
  shared between samples: not used (benches share no results).

## 3. pumpstep

Its cost is 56 cycles a point from one operating point (drift needs cycles 5 to 39 at zero lead, lag the
16 after the step, `NPRE` 40 and `NPOST` 16), at about 4.9 CPU-s a cycle at ss on this machine (the same
switching as pfdcp's, reltol 5e-4). No cycle can go: the drift row names cycles 5 to 39, and the lag row's
final change is read at the 16th cycle after the step (a shorter NPOST reads it earlier, where part of the
late charge is still to come, and lowers the figure: the record "The pump's memory (design review, finding S-1)", section 6).

**Reading it from pfdcp's nominal runs** does not pay. pfdcp's nominal run simulates 4 cycles a point at
reltol 3e-4; the pumpstep rows need 56 at each of the same six points. Merged, each nominal point would run
the 56 cycles (at pfdcp's 3e-4, which costs about 1.2 times 5e-4: the record "CI cost: the big benches cut")
and then its secant and answer cycles (a +20 ps lead step is on the balance's side only for points with
positive spe; the others need their own offset cycle): about 58 to 60 cycles at 3e-4 against 56 at 5e-4 plus
4 at 3e-4 apart. It would save 6 operating points a corner (under 1 % of the two benches) and put 6 x 58
cycles in one serial run a corner (about 30 minutes of wall time at ss, where the six pumpstep points now run
side by side).

**reltol 1e-3** (the damped trap kept; scratch /tmp/ps_r1e3, only the .options line changed), side by side
with the landed deck at ss (`signoff sim signoff/keelo.toml pumpstep --corner ss --at pt=N -j 1`, before in
/tmp/pump_before, 20:43 to 21:06 UTC):

| point (ss) | lag (%) 5e-4 / 1e-3 | drift (fC) 5e-4 / 1e-3 | CPU (s) 5e-4 / 1e-3 |
|---|---|---|---|
| 0.30 V, T = 0 (pt 0) | 0.3838 / **0.9421** | 0.00184 / 0.00118 | 248.3 / 188.4 |
| 0.30 V, T = 15 (pt 1) | 1.1735 / 1.1862 | 0.00336 / 0.00362 | 264.1 / 194.9 |
| VDD/2, T = 0 (pt 2) | 0.2738 / 0.2803 | 0.00194 / **0.01035** | 280.4 / 196.4 |
| VDD - 0.30 V, T = 15 (pt 5) | 1.9135 / 1.9077 | 0.02235 / 0.02357 | 299.5 / 215.6 |

0.70 to 0.76 of the CPU, but at pt 0 the lag moved by 0.56 points and at pt 2 the drift by 0.0084 fC, against
the 0.06 points and 0.0035 fC that the bench states for its own tolerance: the per-cycle charges at 1e-3 carry
single-cycle outliers (pt 0, the step's change less its final value, cycles j = 0 to 15 after the step, % of
the final change: 0.54 -1.09 -0.40 -0.94 -0.76 -0.25 -0.48 -0.11 -0.08 -0.70 ..., where 5e-4 reads a smooth
-0.63 -0.47 -0.38 -0.32 -0.26 ...; pt 2, cycle 6 at 0.0104 fC from cycle 39 where 5e-4 reads 0.0019). Not
taken; pt 3 and pt 4 were stopped unread.

reltol 7e-4 (the same scratch deck with only the .options line changed) was started at ss and stopped
unfinished when the helper's session ended: it gave no figure and is not taken.

## 4. Before and after at ss, side by side (pfdcp)

`signoff sim signoff/keelo.toml pfdcp --corner ss --samples 2 -j 1`, before in /tmp/pump_before (74f84d5)
and after in this worktree (commit 1f9f5b9), started together at 20:30:28 UTC, one ngspice process each;
/usr/bin/time of the whole command: before 619.9 + 2.5 s, after 644.3 + 2.7 s (10:21 and 10:46 wall).

| run (ss) | band CPU-s | kvco CPU-s | pump CPU-s | total CPU-s | spe at the six points (ps) | spe_mid (ps) | Kvco (MHz/V) | vlock (V) / trim | Vm (uV) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal, before | 8.0 | 9.7 | 196.4 | 214.1 | 3.570 / 6.926 / -4.519 / 0.268 / 7.113 / -2.434 | 6.564 | 379.88 | 0.5359 / 4 | 813.0617 | -64.18 |
| nominal, after | 5.1 | 10.3 | 211.0 | 226.4 | the same to the digit | 6.564 | 379.88 | 0.5359 / 4 | 812.1339 | -64.19 |
| sample 1, before | 9.7 | 11.9 | 186.7 | 208.3 | 3.880 / 8.105 / -20.961 / -4.674 / 2.220 / -11.441 | 8.321 | 378.35 | 0.5379 / 4 | 891.2705 | -63.42 |
| sample 1, after | 5.6 | 10.5 | 177.2 | 193.4 | the same to the digit | 8.321 | 378.35 | 0.5379 / 4 | 890.3073 | -63.43 |
| sample 2, before | 8.5 | 9.5 | 179.2 | 197.2 | -0.889 / 8.879 / -28.645 / -4.624 / 8.573 / -26.135 | 5.060 | 377.43 | 0.5477 / 4 | 864.5384 | -63.71 |
| sample 2, after | 5.2 | 11.1 | 208.1 | 224.4 | the same to the digit | 5.060 | 377.43 | 0.5477 / 4 | 862.3523 | -63.73 |

The rows read the same before and after: spur -63.42 to -63.71 against -63.43 to -63.73 dBc; spe 12 values
from -28.645 to 8.879 (2 outside +-25, sample 2, as before); spe_3sigma 13.608 ps; spe_nominal 7.113 ps;
spe_mid_nominal 6.564 ps. The pump session, unchanged but for the ripple's cycle, read 177 to 211 CPU-s
under the load, so its 1.9 % is read from the time points above, not from the CPU.

## 5. What is left

- The two benches at half their CPU were not reached. pfdcp is about 36 cycles of switching transient a
  sample at the accuracy its checks need; pumpstep 56 cycles a point at the rows' own windows. What remains
  is numerics (each tolerance tried so far moved figures beyond the benches' stated tolerances) or fewer
  points or samples, which the issue excludes.
- Not tried for want of time: gear2 or other integration methods on either bench; KLU (the load, not the
  solve, is 93 % of the time: the record "CI cost: the big benches cut").
