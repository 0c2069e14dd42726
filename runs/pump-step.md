# The pump's memory (design review, finding S-1): pump step bench, the slow node, the fix

Date: 2026-12-22, 22:30 to 01:15 UTC. Helper "pump". The machine ran 8 to 12 simulations on 8 cores the whole
time (load 7 to 12), so every time below is CPU time of one ngspice process under that load.

## The bench (bench/pumpstep.sp)

PFD (with its input buffers) + pump + loop filter on the real `bias` block (its other outputs into their
blocks' input diodes, as in cprecover), EN = 1, CLAMP = 0, VCTRL held by an ideal source through 1 mohm.
Six points: VCTRL 0.30 V, VDD/2, VDD - 0.30 V, each at T = 0 and T = 15, one operating point and one
transient each. REF: 250 MHz, 40 ps linear edges; FB: the same clock in phase for 40 cycles, then 20 ps later
(a 20 ps lead step of REF, switched in FB's low phase), 16 cycles more. Q(k) = integral of the holding
source's current from 1 ns before REF edge k to 1 ns before edge k + 1; a pulse source puts a time point on
every bound. trap, reltol 1e-4, chgtol 1e-17, 100 ps step limit (runs/pfdcp-bench.md, section 1).
- drift = max over 5 <= k < 40 of |Q(k) - Q(39)|, fC (row: under 0.03)
- lag = max over 3 <= j < 16 of |dQ(j) - dQ(15)| / |dQ(15)| x 100, dQ(j) = Q(40 + j) - Q(39), % (row: 2)
- per point also icp_*_ua = dQ(15) / 20 ps and zq_*_ps = Q(39) / Icp (the zero-lead charge in ps of lead).

Scratch runs of single points use the same deck through build/pump/exp.py (not committed): the kit's
corner sections written by hand as signoff writes them (tt: 27 C, 1.2 V; ss: 125 C, 1.14 V, res/cap/hbt
wcs; ff: -40 C, 1.26 V, bcs), one point, optionally with nodes held: a node tied through 1 mohm to a source
set to that node's own operating-point value at that point (found with the tie open), so the operating
point is unchanged and the node can no longer move under the pulses. The amplifier figures come from
build/pump/dc.py (not committed): pump and bias alone, UP = DN = 0, VCTRL from a source; offsets by .op,
VDUM/VCTRL and VREP/VCTRL closed-loop -3 dB by AC, and A1's output impedance by an AC current into VDUM.

## 1. The pump as it was (spice/cp.spice of 50e953c)

| run | point | drift (fC) | lag (%) | Icp (uA) | CPU |
|---|---|---|---|---|---|
| exp base_ss | ss, 0.30 V, T = 0 | 0.170 | 8.17 | 22.37 | 595 s |

Q(k) at that point fell from 1.162 fC (k = 0) to 0.800 fC (k = 12) and then rose by 0.0065 to 0.0075 fC a
cycle to 0.969 fC at k = 39, still rising (the pfdcp study's "turn at 50 ns, then about 110 ns"). After the
step: 1.468, 1.427, 1.404, 1.391, 1.384, 1.380 (j = 0 to 5), then rising again with the old drift to 1.417
at j = 15. The lag figure is partly the drift still running after the step. Cycle averages of the
candidate nodes (same run): VDUM 301.03 mV at the operating point (A1's offset, VCTRL 300.00), 299.90 mV at
k = 12, then a steady rise to 300.48 mV at k = 39, still rising; after the step it drops to 300.05 mV and
rises again. VBPA moved 0.25 mV, VREP 0.2 mV, IBIAS 0.08 mV and VBPF 0.04 mV over the same cycles.

signoff sim at tt with the old pump (`--out build/pump/pre_tt`): stopped by signoff at its 30 minutes after
three of six points (the bench's minutes were 30 then); no figure printed. The three points' charges
(lo T = 0, lo T = 15, mid T = 0) showed still-moving Q(k) over all 40 cycles at 0.30 V (T = 15: -0.43 to
-0.53 fC, falling), and single-cycle outliers of 0.01 to 0.03 fC at cycles 3, 4 and 14: the window bounds
then fell inside time steps. The pulse source that puts a time point on every bound was added after it; no
outlier was seen in any run since (0.0001 fC smooth sequences).

## 2. The slow node

Worst point first (ss, VCTRL 0.30 V, T = 0), one candidate held at a time:

| run | held | drift (fC) | lag (%) | Icp (uA) | CPU |
|---|---|---|---|---|---|
| exp base_ss | nothing | 0.170 | 8.17 | 22.37 | 595 s |
| exp hold_vdum_ss (30 + 8 cycles) | VDUM at 301.099 mV | 0.0043 | 0.098 | 25.37 | 370 s |

Holding VDUM alone takes the drift from 0.170 to 0.0043 fC and the lag from 8.2 to 0.1 %, so what VBPA, VBPF,
IBIAS, the trim legs' gate lines, PU/ND and the clamp's off devices add together at this point is at most
0.0043 fC and 0.1 %; they were not held one by one. **The slow node is VDUM, the dummy node, through its
follower A1.** Mechanism (from the runs above and the amplifier figures below):
- Charge is conserved between VCTRL and VDUM: every change of the charge that VCTRL gets per cycle is taken
  from VDUM with the opposite sign. A 20 ps lead step moves Icp x 20 ps / 4 ns (0.1 uA at T = 0, 0.4 uA at
  T = 15) into the dummy; the pulses' start moves about 0.3 uA (injection and sharing).
- Each switching shares the switching legs' PU and ND nodes between VDUM and VCTRL: the charge a cycle moves
  by 0.28 fC for each mV of VDUM - VCTRL at T = 0 and by 0.8 fC a mV at T = 15 (ss, 0.30 V; from Q(k)
  against VDUM's cycle averages in exp a_ss_lo and c_ss_lo15), about 35 fF a unit of the switching legs.
- A1 (Miller two-stage, 32 uA out, Cc 4 pF) answers a current step into VDUM with an error of about 1/gm of
  its output sink that decays with its crossover: its output impedance was 4.6 / 9.0 / 4.7 kohm at 1 / 3 /
  10 MHz (ss, 0.30 V), closed-loop -3 dB 2.7 MHz (0.30 V), 3.7 (VDD/2) and 1.4 MHz (VDD - 0.30 V) at ss.
  So VDUM's error, and with it the charge a cycle, settles over 100 to 300 ns.

## 3. The fix (spice/cp.spice)

A1's output impedance below about 10 MHz had to fall by more than an order of magnitude, with a faster
crossover. Variants, all scratch (build/pump/cp_*.spice), amplifier figures at ss by dc.py:

| variant | change from the old A1 | A1 -3 dB (MHz) at 0.30 / mid / VDD - 0.30 | Zout 1 / 3 / 10 MHz at 0.30 V (ohm) | A1 offset (mV) at 0.30 / mid / VDD - 0.30 |
|---|---|---|---|---|
| old | (A2 Cc 4 pF) | 2.7 / 3.7 / 1.4 | 4606 / 9021 / 4714 | +1.10 / +1.11 / +3.22 |
| a | tails x4, output x4 (128 uA), Cc 3 pF, Rz 1.5 k; A2 Cc 1 pF | 8.4 / 12.5 / 1.6 | 474 / 1420 / 2732 | +1.00 / +0.24 / +1.94 |
| b | a, output sink 4u/0.5u x16 (192 uA) | 8.1 / 9.3 / 1.4 | 97 / 279 / 618 | -3.31 / -3.94 / -10.09 |
| c | b, first stage's NMOS devices 16u/4u | 8.9 / 10.0 / 1.7 | 96 / 286 / 677 | -2.37 / -2.21 / +0.65 |
| c, Cc 2 pF | | 13.3 / 14.9 / 2.6 (ff: 2.4 to 2.8 dB peaking) | 68 / 207 / 747 | |
| e (the fix) | c, output x2 (384 uA, sink x32) | 8.7 / 9.7 / 1.7 | 51 / 150 / 353 | -2.37 / -2.21 / +0.65 |

e at tt: -3 dB 13.9 / 16.7 / 3.3 MHz, offsets -3.07 / -2.44 / +2.02 mV (old: -0.34 / -0.12 / +2.22); at ff:
21.8 / 26.9 / 10.1 MHz, offsets -4.16 / -3.33 / +0.94 mV (old: -1.43 / -1.13 / +1.51); peaking at most
0.56 dB. A2 with Cc 1 pF: VREP/VCTRL -3 dB 2.6 / 6.2 / 1.3 MHz at ss, 6.6 / 10.6 / 2.9 MHz at tt, 0.6 dB
peaking at most (old: 0.57 / 1.0 / 0.39 MHz at ss). Supply current of bias + pump (with the bias block's
outputs into their loads), pump idle, tt: 450 uA before, 810 uA after (+0.43 mW).

Transients of single points, scratch (exp.py, the bench's deck):

| run | pump | point | drift (fC) | lag (%) | Icp (uA) | CPU |
|---|---|---|---|---|---|---|
| exp a_ss_lo | a | ss, 0.30 V, T = 0 | 0.123 | 9.79 | 25.68 | 420 s |
| exp c_ss_lo | c | ss, 0.30 V, T = 0 | 0.0023 | 3.01 | 26.33 | 411 s |
| exp c_ss_lo15 | c | ss, 0.30 V, T = 15 | 0.049 | 7.03 | 77.04 | 557 s |
| exp c_ss_hi | c | ss, VDD - 0.30 V, T = 0 | 0.0007 | 0.44 | 28.02 | 527 s |

With variant a (the candidates of runs/pump-amp-lag.md) the memory shortens (VDUM recovers in about 30 ns)
but its amplitude stays: drift 0.12 fC, lag 9.8 %. Variant c passes the drift at T = 0 and fails the lag
(3.0 %: VDUM dips 0.063 mV at the step and recovers over about 30 ns); at T = 15 both fail, as the
sensitivity (0.8 fC a mV) and the step's current both grow with the switching legs. e halves c's output
impedance again.

## 4. The bench on the fixed pump (commit 823ad35)

build/pump/keelo.toml is signoff/keelo.toml plus the bench's [[bench]] entry (minutes 150);
`signoff sim build/pump/keelo.toml pumpstep --corner C --out build/pump/e_C`. At ff the six points ran as
two decks of three (build/pump/pumpstep_a.sp and _b.sp: the bench with its point loop cut to 0..2 and 3..5,
scratch entries pumpstep_a and pumpstep_b), side by side, for the session's time. No run's log has
"Transient op started" or a warning.

| point | ss drift (fC) | ss lag (%) | ss Icp (uA) | ss zq (ps) | tt drift | tt lag | tt Icp | tt zq | ff drift | ff lag | ff Icp | ff zq |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 V, T = 0 | 0.0003 | 1.60 | 26.07 | 6.1 | 0.0017 | 0.57 | 31.07 | -17.8 | 0.0009 | 0.03 | 36.24 | -12.7 |
| 0.30 V, T = 15 | 0.0296 | 3.93 | 75.45 | -5.4 | 0.0155 | 1.50 | 87.98 | -19.8 | 0.0008 | 0.23 | 101.84 | -17.1 |
| VDD/2, T = 0 | 0.0004 | 0.14 | 27.13 | 4.5 | 0.0001 | 0.04 | 32.25 | -1.1 | 0.0003 | 0.08 | 38.42 | -8.6 |
| VDD/2, T = 15 | 0.0027 | 0.44 | 77.66 | 5.9 | 0.0005 | 0.25 | 92.17 | -1.4 | 0.0005 | 0.06 | 109.27 | -9.5 |
| VDD - 0.30 V, T = 0 | 0.0008 | 0.23 | 28.07 | -12.3 | 0.0007 | 0.26 | 33.28 | 2.0 | 0.0032 | 0.16 | 39.35 | -2.4 |
| VDD - 0.30 V, T = 15 | 0.0103 | 0.57 | 79.31 | -8.7 | 0.0054 | 0.63 | 93.92 | 0.9 | 0.0026 | 0.46 | 110.98 | -3.8 |

Worst: ss drift_fc 0.0296 fC (0.30 V, T = 15; limit 0.03), lag_pct **3.93 %** (0.30 V, T = 15; limit 2: fails);
tt drift_fc 0.0155 fC, lag_pct 1.50 % (both 0.30 V, T = 15): met; ff drift_fc 0.0032 fC (VDD - 0.30 V, T = 0),
lag_pct 0.46 % (VDD - 0.30 V, T = 15; the worse of the two decks' figures): met.
CPU: ss 39 minutes (one process, 23:31 to 00:10), tt 37 minutes (23:45 to 00:22), ff 19.4 + 21.2 minutes (00:10 to 00:30 and 00:23 to 00:44): 6 to 7 CPU-minutes
a point, about 40 CPU-minutes a corner under the machine's load, eight times the 5 CPU-minutes aimed at.

At ss, 0.30 V, T = 0 the fixed pump gives drift 0.0003 fC (was 0.170) and lag 1.60 % (was 8.17 %). The one
failing point is 0.30 V at T = 15, where the late charge is 3.9 %: VDUM's error after a step is the step's
current times A1's output impedance, and both that current and the PU/ND capacitance that turns VDUM's
error into charge grow with the switching legs (23 units against 8), so the lag in % is about three times
T = 0's. At 0.30 V only the NMOS halves of the steering gates conduct, and A1's input range is at its edge.
zq (the zero-lead charge over Icp, in ps of lead; the static phase error is about minus it) is not the spe
row's figure (no balance search, no mismatch), but it is within 20 ps at every point and corner, where
runs/cp-spe.md's scratch runs of the old pump found +44 ps at ss, 0.30 V.

## 5. The pump's other benches on the fixed pump (commit 823ad35)

`signoff sim build/pump/keelo.toml cprecover --corner tt --out build/pump/rec_tt` and the same for cpclamp
(`--out build/pump/clamp_tt`). Before: runs/cp-benches.md, section "the pump benches on the real bias", tt.

| figure (row) | before, tt | after, tt |
|---|---|---|
| iup_t0_ua / idn_t0_ua | 31.92 / 31.92 | 31.919 / 31.918 |
| iup_t15_ua / idn_t15_ua | 91.75 / 91.75 | 91.762 / 91.753 |
| mm_lo_pct / mm_mid_pct / mm_hi_pct | 0.029 / 0.011 / 0.287 | 0.0289 / 0.0114 / 0.2868 |
| iup_rail_pct / idn_rail_pct (pump_rail_up / _dn, >= 50) | 78.5 / 105.1 | 78.42 / 105.07 |
| recover_lo_us / recover_hi_us (pump_recover_lo / _hi, <= 2.5) | 1.55 / 1.48 | 1.433 / 1.406 |
| recover_lo_t15_us / recover_hi_t15_us | 0.82 / 0.73 | 0.577 / 0.581 |
| clamp_mid_lad_mv / lo / hi (clamp_*, +-5) | 0.48 / 0.42 / 0.98 | 0.476 / 0.422 / 0.978 |
| clamp_settle_us (clamp_settle, <= 2) | 0.49 | 0.612 |

At ss (`--out build/pump/clamp_ss`, `build/pump/rec_ss`): clamp_mid/lo/hi_lad_mv 1.976 / 1.913 / 2.407 (before
1.98 / 1.91 / 2.41), clamp_settle_us 1.062 (before 0.96). cprecover at ss: iup/idn_t0_ua 26.727 / 26.769,
iup/idn_t15_ua 76.877 / 76.916, mm_lo/mid/hi_pct 0.110 / -0.076 / 0.170 (before 0.111 / -0.076 / 0.170),
iup_rail_pct 79.30 / idn_rail_pct 104.83 (before 79.3 / 104.8), recover_lo/hi_us 1.882 / 1.886 (before 2.06 /
2.08), recover_lo/hi_t15_us 0.772 / 0.811 (before 1.10 / 1.04). Not run at ff: cprecover and cpclamp.

Every row is met; the clamp's settling is 0.12 us slower at tt (cause not looked for: a suspect is A1's
output source, now 96 units on VBPF, whose line also biases A3's tails and output source and takes A1's
swing through its gate-drain capacitance while VDUM follows VCTRL from 0.1 or 1.1 V). Icp at T = 0 and 15 is
unchanged, so Icp at T = 5 is too (the sources and sinks are untouched). The pump's capacitance on VCTRL was
not remeasured: A1's and A2's input pairs, the only devices of the change on VCTRL, keep their sizes.

## Offset re-centring, considered and not taken

A1's systematic offset moved with the fix (tt: -3.07 / -2.44 / +2.02 mV at 0.30 V / mid / VDD - 0.30 V, against
-0.34 / -0.12 / +2.22). The first stage's j(+) output sink xa1on at 17u (its diode 16u) puts it back
(dc.py, variant on17u: tt +0.64 / -0.14 / +2.38, ss +1.84 / +0.39 / +2.16, ff -0.91 / -1.06 / +1.10 mV; A1's
bandwidth and output impedance unchanged within 2 %). Not taken: at 0.30 V the zero-lead charge follows A1's
offset through the same PU/ND sharing (about 11 ps a mV at ss, 6.5 ps a mV at tt, T = 0), and with the
fixed pump's offset the bench's zq is within 20 ps at every point and corner, where the old offset gave
+44 ps at ss, 0.30 V (runs/cp-spe.md) and on17u would give about +50 ps there by the same slope. Which
offset is best is the spe bench's question (pending), not this one's.

## Not run

- The old pump through the whole bench at any corner (the tt run was stopped after three points).
- Holding VBPA, VBPF, IBIAS, the trim legs' gate lines, PU/ND or the clamp's devices one at a time: holding
  VDUM alone left 0.0043 fC and 0.1 % at the worst point.
- Mismatch samples; the loop bench and model_match on the fixed pump.

## 6. The bench for the sign-off: one point a run (lead, 2026-12-23 00:45 to 01:10 UTC)

The bench as committed in section 4 cost 37 to 41 CPU-minutes a corner (reltol 1e-4; six points in one
session), one ngspice process. Side by side at tt, the worst point (0.30 V, T = 15), fixed pump 823ad35,
scratch copies of the committed deck with the point loop cut to that point (plain `ngspice -b` with
signoff's tt header and cells of run e_tt; CPU = user time, machine load about 6 to 8):

| deck | options | NPRE / NPOST | drift_fc | lag_pct | icp_ua | zq_ps | CPU s |
|---|---|---|---|---|---|---|---|
| e_tt (section 4) | reltol 1e-4, chgtol 1e-17 | 40 / 16 | 0.015534 | 1.50094 | 87.977 | -19.764 | (6 to 7 minutes a point, section 4) |
| B | chgtol 1e-17 (reltol 1e-3) | 40 / 16 | 0.015657 | 1.49858 | 88.760 | -19.554 | 200.5 |
| C | chgtol 1e-17 | 24 / 12 | 0.01599 | 1.72939 | 88.716 | -19.567 | 135.2 |
| D | chgtol 1e-17 | 24 / 16 | 0.01599 | 1.79316 | 88.774 | -19.555 | 134.5 |

and at ss, the same point, through signoff (`signoff sim build/lead/keelo.toml pumpstep --corner ss --at
pt=1`, the project's configuration plus this bench, deck of B's options): drift 0.029027 fC, lag 4.9383 %,
Icp 81.77 uA, zq -6.40 ps, against section 4's 0.0296 fC and 3.93 % at reltol 1e-4.

- The default reltol agrees at tt (0.0001 fC, 0.002 points of lag) but moves the ss lag by a full point:
  not taken. reltol stays 1e-4.
- A shorter pre-step window (C, D) moves lag by 0.2 to 0.3 points at tt (the pulses' start is not over by
  cycle 24, and its rest counts as late charge): not taken; NPRE stays 40, NPOST 16.
- Taken: the deck takes PT = 0..5 to run one point (PT = -1, the default, runs all six as before) and prints
  only the points it ran; the sign-off runs the six points side by side (`at = {pt = [0, 1, 2, 3, 4, 5]}`
  on rows pump_lag and pump_drift): the same CPU, a sixth of the wall time.

The split deck at reltol 1e-4 through signoff at ss (`signoff sim build/lead/keelo.toml pumpstep --corner ss
--at pt=1 --out build/lead/ps_ss1r`, 00:59 to 01:06 UTC): drift_lo_t15_fc 0.029603, lag_lo_t15_pct 3.9254,
as section 4's six-point run (0.0296 fC, 3.93 %). One point takes about 7 minutes at ss on the loaded machine.

## 7. A 178 ps lead step at ss, VDD/2, T = 0: is the pump linear for the loop's large steps? (lead, 2026-12-23 07:45 to 07:50 UTC)

Question from CI run H (model_match 22.1 % at ss on the f1 pump: the settling run's response to the 200 ps
step runs about 20 % ahead of the model's). Scratch copy of bench/pumpstep.sp (build/pfd2/ps2/ps178.sp, not
committed) with lead = 178 ps (the first pulse after the loop bench's 200 ps step, from its balance of about
+21 ps at ss) and NPRE = 24, NPOST = 16, reltol 1e-4, through a scratch configuration (signoff/keelo.toml
plus the bench), `signoff sim build/pfd2/ps2/keelo.toml ps178 --corner ss --at pt=2`, on the f1 pump
(commit a50a6e8) and, in a worktree of 6a528a1, on the S-1 pump:

| pump | Icp from the 178 ps step (uA) | lag (%) | first cycles after the step, share of the final change | zq (ps) |
|---|---|---|---|---|
| f1 | 26.914 (20 ps step: 27.50 at reltol 3e-4, runs/cp-spe2.md) | 0.185 | 0.9966 0.9975 0.9979 0.9981 0.9985 ... 1.0000 | 12.71 |
| S-1 | 26.763 (20 ps step: 27.13, section 4) | 0.146 | 0.9958 0.9975 0.9982 0.9985 0.9988 ... 1.0000 | 4.52 |

At this point both pumps deliver a 178 ps step's charge linearly (within 2 % of the 20 ps step's gain)
and at once (99.7 % in the first cycle): the pump's large-step response does not explain the settling run's
faster response at ss. Not run: the loop's own operating point (VCTRL 0.57 V, T = 4 at ss), and the PFD and
filter at large steps. Open (signoff/pending, model_match).
