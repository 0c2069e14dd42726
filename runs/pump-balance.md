# The pump's balance with no mismatch, centred at every corner (issue 19, Part B; review T-2)

Helper h-bal, worktree /work/wt/bal (branch h-bal, from 335d8d8), 2026-12-24 04:39 to 06:50 UTC. At most two
ngspice processes at once, except where section 6 says otherwise. Run folders: build/bal/ (not committed).

## 1. Where the balance stood (the vb pump, no mismatch)

`signoff sim signoff/keelo.toml pfdcp --corner C --samples 0 --out build/bal/nom0-C` (04:44 to 04:53 UTC; the
bench's own decks, kit corner libraries without mismatch, as the new row runs them). spe in ps at VCTRL 0.30 /
VDD/2 / VDD - 0.30 V at T = 0; the same at T = 15; VDD/2 at T = 5:

| corner | T = 0 | T = 15 | T = 5 | spur | CPU |
|---|---|---|---|---|---|
| tt | +1.1 / +7.0 / -0.9 | -3.6 / +5.7 / -0.7 | +5.6 | -69.29 dBc (Vm 498 uV) | 254.7 s |
| ss | +1.6 / +12.1 / -9.5 | -0.5 / +12.4 / -6.0 | +11.6 | -67.66 dBc (545 uV) | 243.8 s |
| ff | -2.4 / -1.3 / -1.9 | -7.6 / -2.7 / -2.2 | -2.6 | -70.94 dBc (449 uV) | 242.3 s |

So against the row's +-8.5 ps the vb pump misses at ss (VDD/2 at all three trims, and -9.5 ps at VDD - 0.30 V).
These are not the figures of runs/spe-split.md section 3 (+21.1 at ss VDD/2, +10.8 at tt), which were taken
on the mismatch libraries with the per-instance switch mm_ok = 0 (and that record's own section 2 reads +6.88 at
tt, VDD/2, T = 0 the same way, against +10.8 in its section 3). Why they differ from the nominal libraries was
not looked into here. The row is judged on the nominal libraries, as here (signoff's header without samples:
mos_ss, res_wcs, cap_wcs, 125 C, 1.14 V at ss). The shape is the review's: the middle
of the window grows with the gates' delay (ff -1.3, tt +7.0, ss +12.1).

## 2. The split: the switches, not the PFD or the drivers

Scratch deck (build/bal/scr/diag.py, 04:42 UTC, one ngspice run, about 20 s): the pfdcp bench's pump circuit
at ss, VDD/2, T = 0, REF = FB (offset 0), six cycles, with 0 V sources in a copy of cp.spice on the VCTRL and
VDUM sides of leg 8's four switches; cycle 4 read:

- The PFD's UP and DN (and UPB, DNB) cross VDD/2 at the same instants (rise 342.1 ps after REF, fall 1001.5
  ps, both sides); the legs' NAND3 outputs XU8 and XD8 alike; the gate drives AUP8 / ADN8 rise at 619.6 /
  619.9 ps and fall at 1192.7 / 1192.1 ps, NAUP8 / NADN8 within 0.2 ps of each other. The timing of the two
  paths is equal to 0.3 ps: neither the PFD's output stages nor the NAND3 inputs nor the drivers' crossing
  carry the asymmetry at zero offset.
- Iup = 26.638 uA, Idn = 26.623 uA (the replica loop holds them equal).
- Charge a cycle through the VCTRL switches: UP 15.804 fC, DN 15.393 fC; Q / I = 593.3 ps against 578.2 ps,
  while the drives are 573 ps wide at VDD/2. 15.4 ps of the balance is in the switches' conduction.
- PU8 sits at 0.723 V and ND8 at 0.442 V on average against VCTRL 0.570 V: the leg's current drops 0.15 V
  over each minimum transmission gate. So the UP switch's PMOS half has its source 0.15 V above VCTRL
  (Vsg up to 0.73 V) while its NMOS half has 0.57 V of Vgs, and the DN switch the other way round. At ss and
  125 C each half has about 0.1 V of overdrive at mid-window (runs/spe-split.md), so the UP switch conducts
  mostly through its PMOS half (gate NAUP) and the DN switch through its NMOS half (gate ADN): on the same
  slow edges (AUP8 takes about 100 ps from 0.15 to 1.06 V at ss) the two sides turn on and off at different
  points, and the difference grows with the edges' time. At the window's ends only one half conducts on both
  sides, and the balance there stays small.

Scratch scan (build/bal/scr/bal.py: bench/pfdcp.py's `run_pump` and `point_result`, unchanged, on the
nominal header and a cells file with cp replaced; mk.py scales widths; 04:49 to 05:02 UTC; each row one
ngspice run of 64 to 95 s), ss, T = 0, spe at 0.30 V / VDD/2 / VDD - 0.30 V:

| change | ss | tt |
|---|---|---|
| none (vb) | +1.6 / +12.1 / -9.5 | +1.1 / +7.0 / -0.9 (signoff, section 1) |
| DN legs' pass gates x 1.25 (ADN later against NADN) | +10.0 / +19.5 / -16.3 | |
| UP legs' pass gates x 1.25 (the crossing, tuned at tt only) | -15.2 / +13.6 / -6.5 | -14.3 / +6.1 / +1.8 |
| UP switches' NMOS halves x 2 only (and the replica's copy) | +3.8 / +9.1 / -12.9 | |
| UP switches' NMOS halves and DN switches' PMOS halves x 2 ("C") | +3.6 / +6.9 / -4.5 | +4.0 / +3.2 / +4.4 |
| the same x 2.5 | +6.0 / +5.4 / -0.7 | |
| the same x 3 | +10.1 / +4.9 / +4.2 | |

The drivers' crossing (pass gates) moves the window's low end, where only the NMOS halves conduct, and
hardly the middle; it cannot centre the middle without throwing the ends out. Sizing each switch's weak half
up so that both halves of both switches conduct alike at mid-window takes the middle down at ss and tracks:
C over all seven points (scratch, 04:54 to 05:00 UTC, 173 / 178 / 184 s): ss +3.6 / +6.9 / -4.5, +0.3 /
+7.1 / -2.4, +6.6; tt +4.0 / +3.2 / +4.4, -2.3 / +2.2 / +3.2, +2.3; ff +0.0 / -4.4 / +3.9, -7.0 / -5.7 /
+1.6, -5.5. x 2.5 and x 3 move the window's low end out again at ss (and would move ff's T = 15 low end,
already -7.0, further): x 2 is taken.

## 3. The change (spice/cp.spice)

Every steering switch, the four legs and the always-on leg alike: the UP switches' NMOS halves (xuo*n,
xud*n) 0.3u a unit (were 0.15u), the DN switches' PMOS halves (xdo*p, xdd*p) 0.6u a unit (were 0.3u); the
replica's copies follow (xrsp_n 0.3u, xrsn_p 0.6u) so that it keeps the legs' switch drops. The UP switch is
now 0.3u/0.3u and the DN switch 0.15u/0.6u a unit. Nothing else moved; spice/pfd.spice is unchanged.

## 4. The new row and its figures

Rows spe_nominal (figure pfdcp.spe_ps, the six points) and spe_mid_nominal (pfdcp.spe_mid_ps, VDD/2 and T = 5)
in signoff/keelo.toml: within +-8.5 ps, no samples, so signoff runs the bench once a corner without mismatch.

`signoff sim signoff/keelo.toml pfdcp --corner C --samples 0 --out build/bal/C-pfdcp-C` (05:02 to 05:10 UTC):

| corner | T = 0 | T = 15 | T = 5 | spe_nominal / spe_mid_nominal | spur | CPU (run_total_cpu_s) |
|---|---|---|---|---|---|---|
| tt | +4.02 / +3.17 / +4.44 | -2.26 / +2.18 / +3.15 | +2.33 | met: -2.26 to +4.44 / +2.33 | -63.61 dBc (Vm 958 uV) | 225.5 s |
| ss | +3.57 / +6.93 / -4.52 | +0.27 / +7.11 / -2.43 | +6.56 | met: -4.52 to +7.11 / +6.56 | -64.18 dBc (813 uV) | 222.2 s |
| ff | +0.03 / -4.40 / +3.89 | -6.99 / -5.66 / +1.56 | -5.50 | met: -6.99 to +3.89 / -5.50 | -66.52 dBc (747 uV) | 250.9 s |

Met at every corner, the worst +7.11 ps (ss, VDD/2, T = 15) and -6.99 ps (ff, 0.30 V, T = 15): 1.4 and 1.5 ps
of margin. The balance at the loop's lock point (spe_lock) is +5.96 ps at ss (was +10.61), -1.44 at tt (+3.23),
-5.05 at ff (-1.78). The middle of the window still moves with the corner (ss +6.9, tt +3.2, ff -4.4 at T = 0,
against +12.1 / +7.0 / -1.3): less, and centred, not removed.

Cost: the wider halves carry more channel charge; the ripple's Vm at the lock point rose 1.5 to 1.9 times (spur
-63.6 to -66.5 dBc against the limit of -45, nominal; the sampled spur row was not run on this pump).

CI cost of the new rows: one nominal pfdcp run a corner, 225.5 + 222.2 + 250.9 = 698.6 CPU-s (11.6 CPU-minutes;
each run about 4 minutes of wall, beside the 48 sampled runs). Run K took 502.5 of 520 CPU-minutes; with these
it would be about 514.1. Nothing in the pfdcp bench can be taken back for it without weakening a check (the
nominal run's oscillator sessions feed the spur it prints, and the sampled runs are the spe rows'), so the
cost stands; the coordinator's merge must count it against the 520 with the other helpers' changes.

## 5. The pump's other rows on the new pump

`signoff sim signoff/keelo.toml BENCH --corner C --samples 0 [--at pt=N] --out build/bal/C-BENCH-C[-N]`, two
queues side by side (build/bal/q.sh; build/bal/queue.log has each run's start, end and CPU), 05:06 to 05:41 UTC.
Beside each figure, CI run K's on the vb pump (README):

| row | ss (new pump) | ss, run K | tt (new pump) | tt, run K |
|---|---|---|---|---|
| pump_lag, worst of six (%) | 1.730 (VDD - 0.30 V, T = 15) | 1.74 | 0.989 (the same point) | 0.96 |
| pump_lag from the step's third cycle (npre + 2; from the printed charges, build/bal/lag3.py) | 1.914 | 1.92 (the review) | 1.209 | 1.17 (the review) |
| pump_drift, worst of six (fC) | 0.0224 (VDD - 0.30 V, T = 15) | 0.0093 | 0.0087 (the same point) | 0.0040 |
| clamp_mid / lo / hi (mV) | 1.985 / 1.937 / 2.396 | 1.99 / 1.94 / 2.40 | not run | |
| clamp_settle (us) | 1.060 | 1.06 | not run | |
| pump_rail_up / dn (%) | 79.41 / 109.85 | 79.7 / 110.0 | not run | |
| pump_recover_lo / hi (us) | 1.845 / 1.833 | 1.84 / 1.81 | not run | |

Every point, ss (lag / drift, bench's window): 0.30 V T = 0 0.319 % / 0.0018 fC; T = 15 1.015 / 0.0034;
VDD/2 T = 0 0.220 / 0.0019; T = 15 0.730 / 0.0041; VDD - 0.30 V T = 0 0.724 / 0.0025; T = 15 1.730 / 0.0224.
tt: 0.110 / 0.0005; 0.445 / 0.0016; 0.057 / 0.0010; 0.356 / 0.0029; 0.378 / 0.0014; 0.989 / 0.0087.
From the third cycle, ss: 0.384, 1.174, 0.274, 0.851, 0.805, 1.914 %; tt: 0.163, 0.599, 0.115, 0.516, 0.469,
1.209 %. CPU a point: 252 to 299 s (pumpstep), cpclamp 55.3 s, cprecover 421.6 s at ss.

All met. One figure moved: pump_drift at VDD - 0.30 V, T = 15 is 2.4 times run K's at ss (0.0224 against
0.0093 fC; limit 0.03) and 2.2 times at tt. Its charges a cycle at ss creep from -0.2062 fC (cycle 4) to
-0.1807 fC (cycle 39) with a time constant of some 10 cycles (a slow node: the follower A1 or the replica's
VBPA, not isolated), and after the step from 1.4160 to 1.4503 fC over 16 cycles (the lag). At the window's
top the DN switches' PMOS halves, now twice as wide, conduct most. Split in scratch (06:42 to 06:47 UTC; the
bench's own deck run.sp of build/bal/C-pumpstep-ss-5 with its cells file's cp replaced, plain ngspice, two runs
of about 4.5 minutes, build/bal/scr/drift_up and drift_dn): the vb pump with only the UP switches' NMOS halves
doubled reads drift 0.0090 fC and lag 1.76 % there; with only the DN switches' PMOS halves doubled, 0.0231 fC
and 1.73 %. So the drift comes with the DN side's wider PMOS halves; which slow node carries it was not found.
The margin left to the drift row at ss is 0.0076 fC.

Added after the 16-sample run (section 8), queues build/bal/qC.txt and qD.txt, 06:21 to 06:42 UTC, the same
commands at the other corners:

| row | ff (new pump) | ff, run K | tt (new pump) | tt, run K |
|---|---|---|---|---|
| pump_lag, worst of six (%) | 0.771 (VDD - 0.30 V, T = 15) | 0.37 | (above) 0.989 | 0.96 |
| pump_lag from the third cycle (%) | 0.771 | | 1.209 | 1.17 |
| pump_drift, worst of six (fC) | 0.0054 (VDD - 0.30 V, T = 0) | 0.0031 | (above) 0.0087 | 0.0040 |
| clamp_mid / lo / hi (mV) | -0.569 / -0.586 / -0.140 | -0.57 / -0.59 / -0.14 | 0.526 / 0.479 / 1.012 | 0.53 / 0.48 / 1.01 |
| clamp_settle (us) | 0.341 | 0.34 | 0.579 | 0.58 |
| pump_rail_up / dn (%) | 77.87 / 110.96 | 78.1 / 111.1 | 78.60 / 110.54 | 78.8 / 110.7 |
| pump_recover_lo / hi (us) | 1.085 / 1.067 | 1.08 / 1.06 | 1.401 / 1.385 | 1.41 / 1.37 |

ff points (lag / drift): 0.017 / 0.0019; 0.131 / 0.0009; 0.055 / 0.0007; 0.054 / 0.0019; 0.120 / 0.0054;
0.771 / 0.0040; from the third cycle 0.018, 0.267, 0.055, 0.202, 0.205, 0.771 %. CPU a point 254 to 301 s;
cpclamp 60.5 s (tt), 59.0 s (ff); cprecover 362.0 s (tt), 299.7 s (ff). All met.

Not run on the new pump: the pfdcp bench with samples at
tt and ff (spe, spe_3sigma, spur rows), the loop bench (lock rows, model_match, settle rows), the model bench
(bandwidth, peaking: Icp is unchanged, pfdcp's slope at ss, 0.30 V reads 26.90 / 74.12 uA at T = 0 / 15
against 26.85 / 74.31 on vb), and CI's whole run.

## 6. Failures and slips while working

- 04:39 UTC: the first `signoff sim signoff/keelo.toml pfdcp --corner ss` and `--corner tt` (no `--samples`)
  ran the bench's 16 mismatch samples, eight at a time, not the nominal run meant: 16 ngspice processes for
  about 40 s, against this helper's two. Both were stopped by their process groups (no other helper's run
  touched); no figure came of them. The runs since name `--samples 0` (nominal) or `--samples 16 -j 2`.
- 04:40 UTC: the scratch driver's first two runs stopped at once: plain ngspice loaded no PSP model (the kit's
  OSDI files come from signoff's .spiceinit); scratch runs since set SPICE_USERINIT_DIR to a copy of it.
- 04:49 to 04:51 UTC: two scratch runs (the UP pass-gate scan at ss and tt) ran beside the nominal ff run of
  signoff: three ngspice processes for about 2 minutes, one over this helper's two.
- The scratch diagnostic wrote its waveform file to a wrong path on its first run (re-run at once).
- No plot: matplotlib is not installed in this environment, and no plot was made (the figures are in the
  tables above).

## 7. Fault 2's patch

tests/faults/pump_leg_open.patch (planted fault 2, leg 8's output switches to VDUM) did not apply to the new
cp.spice (`git apply --check`: its context lines held the old widths). It was rewritten against the new file
with the same slip (the four VCTRL switches of leg 8 to VDUM, their new widths kept); all three fault patches
pass `git apply --check` on this branch. The model bench under the fault (row bandwidth must fail) was not
rerun; the slip removes leg 8's current from VCTRL whatever its switches' widths. Any later change of these
lines (h-mem's late-charge work touches cp.spice) must rewrite the patch again.

## 8. The spread (issue 19, Part B item 2): one attempt recorded

Attempt 1, the pump of section 3 itself (each switch's weak half twice as wide; among the ways named, the
halves sized toward equal conduction at VDD/2 on each side): `signoff sim signoff/keelo.toml pfdcp --corner ss
--samples 16 -j 2 --out build/bal/C-pfdcp-ss16` (05:42:49 to 06:20:53 UTC; 2284 s wall, 4296 CPU-s, the
samples 218 to 287 CPU-s each; signoff also ran the nominal point, which read the section 4 figures again to
the last digit):

| ss, 16 samples | vb (CI run K) | attempt 1 |
|---|---|---|
| spe, 96 values | -48.1 to +49.0 ps, 21 outside +-25 | -43.7 to +47.4 ps, 21 outside |
| spe_mid mean / sigma | 16.37 / 15.19 ps | 11.39 / 15.78 ps |
| spe_3sigma (mean +- 3 sigma) | -29.2 to +61.9 ps | -36.0 to +58.7 ps |
| spur | -72.0 to -65.3 dBc | -67.5 to -62.1 dBc (met) |

Per sample (spe at 0.30 / VDD/2 / VDD - 0.30 V, T = 0, then T = 15; spe_mid): 1: 3.9 8.1 -21.0 -4.7 2.2 -11.4;
8.3. 2: -0.9 8.9 -28.6 -4.6 8.6 -26.1; 5.1. 3: 4.5 47.4 11.0 -1.1 20.3 15.2; 40.0. 4: 7.0 -8.3 -10.5 4.8 -0.2
-0.4; 3.5. 5: 11.4 29.2 11.1 8.5 19.5 12.5; 19.7. 6: 17.9 12.6 8.2 8.0 22.1 9.2; 7.3. 7: -20.9 -43.7 -38.4 -16.5
-18.9 -35.7; -24.1. 8: -3.9 -1.0 -2.4 -9.1 1.9 4.2; -0.8. 9: 28.1 30.3 -8.8 20.2 37.6 5.4; 28.3. 10: 27.3 26.5
-25.0 19.8 25.7 -7.3; 19.0. 11: 12.8 26.0 10.1 13.0 36.3 11.7; 28.2. 12: 30.4 41.4 -3.7 10.2 16.7 -3.8; 26.3.
13: 2.6 3.4 4.3 11.9 29.3 1.0; 4.6. 14: -20.7 -32.9 -5.3 -5.9 -0.9 7.1; -6.0. 15: 15.8 35.5 -5.8 16.0 21.5
-10.6; 18.9. 16: -7.8 2.4 17.4 -8.6 13.8 7.8; 3.8.

The mean at VDD/2, T = 5 came down by 5.0 ps (the centring), the spread did not move (sigma 15.78 against
15.19; 16 samples give sigma to about +-18 %): the doubled NMOS halves on the UP side do not cut it, so the
spread is still the DN switches' NMOS halves (runs/spe-split.md: xdo and xdd, 8.1 and 7.4 ps of the 17.6 at
tt) or has moved to the other halves; not split again on this pump. Under mismatch the mean (11.4 ps) sits
4.8 ps above the nominal point (6.6 ps): the charge curve is not linear in the thresholds.

Attempts 2 and 3 (gates driven beyond the rails; a leg whose nodes the follower holds in both states) were not
made: no time was left for a 16-sample run each after the balance's checks. spe and spe_3sigma stay pending
with the figures above.

## 9. Not done

- The spread's attempts 2 and 3 (section 8); the split of the spread on the new pump.
- The sampled pfdcp rows at tt and ff on the new pump (spe, spe_3sigma, spur: 32 runs).
- Which slow node carries pump_drift's growth at VDD - 0.30 V, T = 15 (section 5: it comes with the DN
  switches' wider PMOS halves).
- The loop bench (lock_ss: the balance at ss's lock point moved from +10.6 to +6.0 ps, so lock_err should fall
  by some 4.6 ps; not measured), the model bench, and the model bench under fault 2.
- CI's whole run with the new rows (their cost is measured, section 4).

## 10. The spread on the current pump, split again at ss (helper h-spe, 2026-12-24)

Helper h-spe, worktree /work/wt/spe (branch h-spe, from 9841bec), 11:24 to 13:40 UTC; at most three ngspice
processes at once. Scratch driver runs/spe-scratch/ (one.py, many.py, mk.py, summ.py; their JSON lines are
there too): the pump session of bench/pfdcp.py (`run_pump`, `point_result`, unchanged), one ngspice run a
sample, VCTRL = VDD/2 at T = 0 and T = 5 (0.570 V at ss), the header written as signoff writes it (ss:
mos_ss_mismatch, res_wcs / cap_wcs mismatch, 125 C, 1.14 V, `.option seed=N`), the cells file of a signoff
run (build/spe/probe-ss2) with cp replaced, and the kit's per-instance `mm_ok=0` on every MOS, rppd and
cap_cmim instance outside the group named (as runs/spe-split.md did). Run folders build/spe/scr/runs/
(not committed). 40 to 75 CPU-s a run.

Check first: `signoff sim signoff/keelo.toml pfdcp --corner ss --samples 2 -j 2 --out build/spe/probe-ss2`
(11:29 to about 11:37 UTC) read samples 1 and 2 as section 8 did (sample 2's -28.645 ps at VDD - 0.30 V, T =
0; the nominal point's six values -4.519 to +7.113 ps), and the scratch driver with every instance's
mismatch on read sample 1 at 8.11 / 8.32 ps (VDD/2, T = 0 / 5) and sample 2 at 8.88 / 5.06, the bench's own
figures (section 8: 8.1 / 8.3 and 8.9 / 5.1).

Split (11:51 to 12:09 UTC, split1; 12:54 to 13:03, split2), ss, seeds 1 to 4, spe in ps at VDD/2, T = 0 and
T = 5 (per sample; sd is the 4-sample standard deviation, good to some +-40 %; turning instances off moves
the other instances' draws, so the groups' samples are not the full run's and are compared as spreads):

| mismatch only in | T = 0: samples 1..4 | sd | T = 5: samples 1..4 | sd |
|---|---|---|---|---|
| everything | 8.1, 8.9, 47.4, -8.3 | 23.6 | 8.3, 5.1, 40.0, 3.5 | 17.3 |
| the steering switches' NMOS halves (and the replica's) | 25.0, -9.3, -42.4, -16.9 | 27.8 | 29.0, -16.8, -31.6, -13.8 | 26.1 |
| the DN switches' NMOS halves (xdo*n, xdd*n; 0.15u a unit) | 24.0, 4.0, -23.0, 28.0 | 23.3 | 27.9, -3.2, -29.1, 11.4 | 24.2 |
| the UP switches' NMOS halves (xuo*n, xud*n; 0.3u since attempt 1) | 3.7, 9.1, 8.9, 9.4 | 2.7 | 2.5, 9.6, 10.3, 12.9 | 4.5 |
| the switches' PMOS halves | 2.4, 5.1, 1.6, 3.2 | 1.5 | 7.9, 4.3, 0.5, 2.5 | 3.2 |
| the PFD (spice/pfd.spice and its cells) | 15.5, -6.9, 8.9, -5.9 | 11.1 | 15.3, -7.2, 8.4, -6.2 | 11.1 |
| the PFD's input buffers only (XIR1..8, XIF1..8) | 19.5, -3.9, 7.5, -6.7 | 12.0 | 19.0, -4.4, 7.3, -7.1 | 12.0 |
| the legs' NAND3 gates (sg13g2_nand3_1) | -2.7, 9.0, 3.0, 6.5 | 5.1 | -0.3, 7.2, 4.8, 5.9 | 3.3 |
| the leg drivers (pass gates, inverters) | 6.3, 6.2, 1.1, 11.5 | 4.3 | 5.7, 6.5, 4.5, 10.1 | 2.4 |

So on the pump of attempt 1 the spread at ss sits in **the DN switches' NMOS halves**, the one half attempt
1 left at the kit's minimum width (0.15u, l 0.13u: delvto sigma 9.9 mV for 8 fingers, and the kit's w
mismatch of 4 nm a instance, 2.7 %, shared by all m fingers), and then in **the PFD's input buffers** (about
12 ps at ss against 2.7 ps at tt in runs/spe-split.md; their second stages XIR3 / XIF3 are 0.15u/0.13u NMOS).
The UP side's NMOS halves, doubled by attempt 1, are down to some 3 ps. The PFD is not this helper's file
(spice/pfd.spice): reported, not changed.

Why the NMOS halves carry it (reading, not isolated by a run): at VDD/2, ss, 125 C the DN switch's NMOS half
has its source at ND, some 0.13 V below VCTRL, and turns on only within about 0.1 V of the top of ADN's edge,
where the edge is in its slow exponential tail; a threshold shift of 10 mV there moves the moment the leg's
current leaves the dummy for VCTRL by several ps, and the charge a cycle moves by Icp times that. Hence the
two ways tried below: a faster tail (attempt 2) and a wider half (attempt 3).

## 11. Attempt 2 of the spread: the leg drivers three times as strong (rejected at the nominal point)

Patch (scratch cp_d3.spice, mk.py `'x[toic][ud]\d[np]' 3`): every leg driver's device (pass gates xt*,
final inverters xo*, complement inverters xi* and xc*, UP and DN, all five legs) three times as wide, e.g.
for leg 8:

    -xou8n AUP8 XU8T VSS VSS sg13_lv_nmos w=1.0u l=0.13u    +xou8n AUP8 XU8T VSS VSS sg13_lv_nmos w=3u l=0.13u
    -xou8p AUP8 XU8T VDD VDD sg13_lv_pmos w=2.0u l=0.13u    +xou8p AUP8 XU8T VDD VDD sg13_lv_pmos w=6u l=0.13u
    (xtu8n 0.375u -> 1.125u, xtu8p 0.75u -> 2.25u, xiu8n 0.75u -> 2.25u, xiu8p 1.5u -> 4.5u, xcu8n 1.0u -> 3u,
    xcu8p 2.0u -> 6u; the DN side and legs 0 to 3 alike)

The aim: the switch gates' edge tail some two to three times faster (the final inverter's resistance against
the switch gates plus its own drain), so that a threshold shift moves the turn-on by fewer ps.

- Mismatch only in the switches' NMOS halves, ss, seeds 1 to 4 (12:13 to 12:20 UTC, a2d3): 39.9, 19.9, -0.7,
  13.6 ps at VDD/2, T = 0 (sd 16.9, against 27.8 on the pump of attempt 1 with the same draws); T = 5: 40.4,
  7.0, -2.7, 8.7 (sd 18.7 against 26.1). Twice as strong (a2d2, seeds 1 to 3): 34.0, 5.1, -25.0 (sd 29.5): no
  gain.
- With no mismatch (12:39 to 12:42 UTC, nomd3; one ngspice run a corner, 165 to 176 CPU-s), the seven points
  (0.30 V, VDD/2, VDD - 0.30 V at T = 0; the same at T = 15; VDD/2 at T = 5):
  ss -9.35, +28.96, -25.35; -9.63, +24.56, -18.67; +23.86.
  tt -14.03, +13.42, -12.24; -14.06, +10.10, -9.58; +10.10.
  ff -21.48, -3.89, -15.58; -21.26, -5.58, -13.49; -5.48.
  Row spe_nominal (+-8.5 ps) missed at every corner, by up to 20.5 ps at ss: faster gate edges move the
  middle of the window up and its ends down (the halves' turn-on points against the crossing, which
  the pass gates set for the old edges). Rejected there, before a 16-sample run; the scratch's sd over
  four samples is all that it has under mismatch. Re-centring it would need the pass gates and the halves
  sized again at every corner; not done (no time).

## 12. Attempt 3 of the spread: the DN switches' NMOS halves twice as wide

Patch (scratch cp_dn2.spice, mk.py `'x(do|dd)\d+n|xrsn_n' 2`): the DN switches' NMOS halves and the
replica's copy 0.3u a unit (were 0.15u), so that both switches' NMOS halves are 0.3u and the DN switch is
0.3u/0.6u a unit:

    -xdo8n ND8 ADN8 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=8   +xdo8n ND8 ADN8 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=8
    -xdd8n ND8 NADN8 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=8   +xdd8n ND8 NADN8 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=8
    (xdo0n, xdd0n ... xdo3n, xdd3n alike; xrsn_n RN VDD VREP VSS w=0.15u -> 0.3u m=8)

With no mismatch (13:04 to 13:07 UTC, nomdn2; 128 to 137 CPU-s a corner), the seven points:
ss +3.23, +6.91, -1.75; -0.74, +7.19, -0.52; +6.72.
tt +4.86, +4.02, +7.02; -2.38, +2.42, +4.77; +2.71.
ff +0.73, -3.66, +6.16; -7.31, -5.30, +3.00; -5.03.
Row spe_nominal met at every corner (worst +7.19 at ss, -7.31 at ff; section 4's pump: +7.11, -6.99).

16 samples at ss: `signoff sim signoff/keelo.toml pfdcp --corner ss --samples 16 -j 3 --out build/spe/a3-ss16`
(13:09:38 to 13:27:07 UTC, with the patch in the worktree's spice/cp.spice for the run only; 2839.5 CPU-s
over the samples, 166.8 to 197.7 a sample, mean 177.5; the nominal point 160.0 CPU-s and the same seven
figures as the scratch to the digit; the 2-to-4-sample check at ss was this run's first samples, not a run
of its own):

| ss, 16 samples | vb (CI run K) | attempt 1 (section 8) | attempt 3 |
|---|---|---|---|
| spe, 96 values | -48.1 to +49.0 ps, 21 outside +-25 | -43.7 to +47.4, 21 outside | -35.5 to +49.8, 11 outside |
| spe_mid mean / sigma | 16.37 / 15.19 | 11.39 / 15.78 | 11.75 / 12.65 |
| spe_3sigma (mean +- 3 sigma) | -29.2 to +61.9 | -36.0 to +58.7 | -26.2 to +49.7 |
| spur | -72.0 to -65.3 dBc | -67.5 to -62.1 | -86.6 to -71.3 (met) |

Per sample (0.30 / VDD/2 / VDD - 0.30 V at T = 0, then T = 15; spe_mid): 1: 1.2 6.1 -19.5 -6.3 2.5 -9.9; 4.0.
2: 4.9 22.5 -27.0 -5.8 10.7 -24.7; 11.4. 3: 7.1 49.8 14.0 0.8 24.6 17.4; 42.9. 4: 8.6 -1.0 -8.7 3.5 2.3 1.3;
9.2. 5: 8.7 21.5 14.4 5.0 13.3 15.2; 14.3. 6: 25.6 27.5 11.5 10.9 29.0 11.2; 25.2. 7: -13.8 -27.6 -35.5 -14.5
-12.5 -33.9; -15.0. 8: -2.6 1.5 0.9 -8.4 4.4 6.8; 2.8. 9: 19.9 13.2 -6.0 12.2 21.6 7.6; 14.1. 10: 11.1 -2.2
-22.9 9.5 9.9 -5.8; 3.6. 11: 14.2 27.8 14.1 10.3 31.8 14.3; 25.0. 12: 23.5 28.1 -1.0 6.0 9.4 -2.0; 15.2. 13:
6.4 12.7 7.1 6.8 21.6 2.5; 14.8. 14: -11.6 -9.6 -2.9 -6.4 1.9 9.3; 1.6. 15: 3.2 11.1 -2.7 11.0 15.1 -9.2; 8.5.
16: -5.5 6.5 20.7 -7.8 16.6 9.6; 10.4.

It improves both rows at ss (half as many values beyond +-25 ps; sigma 12.65 against 15.78, within the
16-sample uncertainty of some +-18 %, so the sigma's fall is not certain; the 3-sigma interval 19 ps
narrower) and meets neither. Samples 3, 6, 7 and 11 still carry it; sample 3 (+49.8 ps) is the worst in
every run on this seed, and in the split (section 10) its PFD's input buffers and its switches' NMOS halves
both pull it.

**Not landed.** The brief lands an attempt only with every pump row checked on it: pfdcp's nominal points
at tt, ss and ff are (above), but pumpstep at ss and tt (pump_lag, pump_drift), cpclamp and cprecover at ss
were not run (no time after the 16-sample run), nor fault 2's patch against the changed lines, nor pfdcp
with samples at tt and ff. spice/cp.spice stays as it was; the patch is the text above.

CPU: the pfdcp samples of this run took 166.8 to 197.7 CPU-s (mean 177.5) against 218 to 287 for attempt 1's
run (section 8) and run L's pfdcp bench of 166.7 CPU-minutes for 48 samples and 3 nominal runs (about 196
CPU-s a run); the machine's load differed between these runs (the coordinator's two long loop runs ran
beside this one), so no CPU change of the attempt is claimed from them. The scratch nominal sessions (the
pump session alone, seven points) took 128 to 137 CPU-s against 165 to 176 for attempt 2's stronger drivers;
the base pump's own seven-point session was not timed in scratch. The change adds four
0.15u x 0.13u channel widths a unit to ND's node (about 0.1 fF a unit): no new device, no new node.

## 13. Not done (h-spe)

- Attempt 3's landing checks: pumpstep at ss and tt, cpclamp and cprecover at ss, fault 2's patch, pfdcp
  with samples at tt and ff.
- The issue's ways not tried: the switch gates driven beyond the rails (bootstrapped or level-shifted), and
  a leg whose nodes the follower holds in both states. Attempt 2 (stronger drivers) would need its pass
  gates and halves re-sized at every corner before any 16-sample run.
- The PFD's input buffers carry some 12 ps of the spread at ss over four samples (section 10): their 0.15u
  stages (XIR3, XIF3) are in spice/pfd.spice, not this helper's file.
- A note on the kit's mismatch model (read from sg13g2_moslv_mod_mismatch.lib, not tested): it draws w and l
  once an instance (sigma 4 nm and 2 nm) whatever m, so a switch written m = 8 of 0.15u carries 2.7 % of w
  shared by all eight fingers, while the same fingers written as one instance w = 1.2u ng = 8 would draw
  0.33 %. No attempt uses that; a reviewer may want to know which way the layout will be drawn.
