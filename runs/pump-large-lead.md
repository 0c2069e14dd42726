# The pump after large leads: the long run's own lead sequence at ss (issue 19, Part A, T-1)

Date: 2026-12-24, 06:44 to 07:50 UTC. Helper h-dip, worktree /work/wt/dip (branch h-dip, on 8fab7d9). Records
only: nothing in spice/, bench/ or model/ was changed. At most two ngspice processes of this helper at once;
the machine also ran other helpers' pumpstep samples and a settling run (load 3.4 to 4.5 on 8 cores), so
every time below is the CPU time of one ngspice process (user + sys, from /usr/bin/time) under that load.

## Question

At ss the long run with every block on transistors (runs/loop-long.md; vb pump, band 7, T = 5, VZ 0.56921 V,
200 ps lead step on REF at 108 ns; its folder /tmp/keelo-long-ss/build/loop_long/ss/spec/loop_long/ss/)
overshoots to 48.5 ps REF - FB (about +27 ps above its pre-step balance) at 0.18 to 0.19 us after the step,
then stands at 32.9 to 33.4 ps from 0.31 to 0.42 us before it decays. The model has one smooth overshoot.
The hypothesis handed to this helper: the pump's zero-charge lead moves by some 12 ps after the wide UP and
DN pulses (a slow node disturbed by 100 to 200 ps pulses), so that the net charge a cycle is near zero on
the plateau.

## Method

**The header.** `signoff sim signoff/keelo.toml pumpstep --corner ss --at pt=2 --out build/dip/ps_ss`
(06:44:19 UTC) composed the ss header (mos_ss, res/cap/hbt wcs, dio_ss, 125 C, 1.14 V), the cells' netlist
and the .spiceinit (one thread, the kit's OSDI models); it was stopped by this helper after about 50 s of
its transient, once those files were written (only they were needed; it printed no figure). Every deck below
ran as `ngspice -b run.sp` with SPICE_USERINIT_DIR=build/dip/ps_ss/spice. The tt decks use a header written
by hand the same way (mos_tt, res/cap/hbt typ, dio_tt, 27 C, 1.2 V), not composed by signoff.

**The deck** (build/dip/mk.py, scratch, not committed; one folder a run under build/dip/): bench/pumpstep.sp's
circuit unchanged (the real bias block with its other outputs into their input diodes, PFD with its input
buffers, pump, loop filter, VCTRL held by a source through 1 mohm, EN = 1, CLAMP = 0), trim T = 5 (T0 = T2 =
VDD), pumpstep's integration (trap, xmu 0.4, reltol 5e-4, chgtol 1e-17, 100 ps step limit) and its time
points on every window bound. REF is pumpstep's 250 MHz clock (40 ps linear edges); FB is the same clock
with each rising edge moved by -(REF - FB)_k, the long run's own lead sequence (long_traj.csv, one value a
REF edge): 6 warm-up cycles at the first value, then rows 10 to 151, that is 16 cycles before the step
(row 26 is the first REF edge after it) to 0.500 us after it; 148 cycles, 592 ns. Q(k) = the hold source's
current integrated from 1 ns before REF edge k to 1 ns before edge k + 1 (pumpstep's window), positive into
VCTRL. Per cycle also the window means of VDUM, VBPA, VREP, VBPF, IBIAS and A1X.

**The law compared.** The model's pump (model/loop.hpp: the current UP or DN alone drives, Iup and Idn per
code and VCTRL, over the PFD's pulse widths, pfd_gain 1.002, no pump_lag in the ss file) gives a charge a
cycle Icp x (lead - balance) with a fixed balance. Per cycle the zero-charge lead is read as
b(k) = (REF - FB)_k + Q(k) / Icp (REF - FB convention, in ps; a memoryless pump keeps b constant), and db(k) =
b(k) - b0, b0 the mean over the 16 cycles before the step. Icp: the slope of Q against the lead fitted over
the run's 142 trajectory cycles, 43.385 uA at ss (the model's held-on current at T = 5, 0.57 V: 43.296 uA,
0.2 % apart) and 53.227 uA at tt (the tt model file's held-on current is at 0.60 V, 51.78 uA; the deck runs
at 0.759 V).

## 1. VCTRL held: the pump alone after the long run's leads (ss and tt)

| run | corner, VCTRL | cycles | CPU | start, end (UTC) | b0 (ps) | Q before the step (fC) |
|---|---|---|---|---|---|---|
| t_quick (test of the deck and of a hold on xcp.vdum) | ss, 0.56921 V | 5 | 39 s | 06:45 | | |
| base_ss | ss, 0.56921 V | 148 | 641 s | 06:46:32, 06:57:14 | 11.35 | -0.403 |
| base_tt | tt, 0.75881 V | 148 | 664 s | 06:46:32, 06:57:36 | 0.38 | -1.080 |

(b0 here is this deck's balance with ideal 40 ps edges on both inputs; the long run's own is about 21 ps
(section 3), its FB coming from the divider.)

db(k) by time after the step (columns 3 and 4), with the same sequence run against VCTRL as the long run had
it (section 2):

| after the step (us) | REF - FB (ps) | base_ss: VCTRL held | base_tt: VCTRL held | vdrive_ss: VCTRL as in the long run | vdrive_a1_ss: the same, VDUM an ideal follower | vdrive_ss: VDUM / VBPA / VREP (mV) |
|---|---|---|---|---|---|---|
| -0.032 | 20.65 | +0.00 | +0.11 | -0.09 | +0.03 | 570.6 / 495.5 / 569.6 |
| 0.000 | -180.04 | -1.50 | -2.05 | (+28.98) | (-3.97) | 570.2 / 495.4 / 570.1 |
| 0.016 | -167.23 | -0.88 | -1.13 | (-15.59) | (-4.48) | 575.2 / 488.6 / 568.8 |
| 0.032 | -141.16 | -0.03 | -0.16 | -4.74 | +7.42 | 589.1 / 475.3 / 573.1 |
| 0.048 | -109.35 | +0.46 | -0.21 | +7.63 | +14.23 | 602.4 / 468.0 / 582.4 |
| 0.064 | -75.82 | +0.82 | +0.70 | +13.26 | +14.18 | 610.4 / 467.8 / 592.5 |
| 0.080 | -43.63 | +0.94 | +1.12 | +12.93 | +10.01 | 612.9 / 472.7 / 600.9 |
| 0.096 | -15.08 | +0.96 | +1.01 | +10.08 | +4.92 | 611.0 / 480.5 / 606.2 |
| 0.112 | 8.36 | +0.14 | +0.17 | +4.63 | -1.14 | 605.9 / 489.4 / 608.3 |
| 0.128 | 26.03 | -0.14 | -0.11 | +0.23 | -5.32 | 599.0 / 497.8 / 607.1 |
| 0.144 | 38.04 | -0.32 | -0.47 | -3.72 | -8.60 | 591.6 / 504.6 / 603.4 |
| 0.160 | 45.13 | +0.09 | -0.55 | -6.57 | -10.37 | 584.6 / 509.3 / 597.8 |
| 0.176 | 48.11 | -0.18 | -0.64 | -8.55 | -11.09 | 578.5 / 511.6 / 591.2 |
| 0.192 | 48.17 | -0.29 | -0.70 | -9.14 | -10.56 | 573.7 / 511.7 / 584.4 |
| 0.208 | 46.32 | -0.41 | -0.65 | -8.18 | -8.62 | 570.4 / 509.9 / 578.1 |
| 0.224 | 43.52 | -0.18 | -0.71 | -6.81 | -6.44 | 568.4 / 507.0 / 573.0 |
| 0.240 | 40.53 | -0.30 | -0.79 | -4.77 | -3.87 | 567.5 / 503.6 / 569.3 |
| 0.256 | 37.74 | -0.28 | -0.60 | -2.65 | -1.44 | 567.4 / 500.4 / 567.0 |
| 0.272 | 35.58 | -0.13 | -0.64 | -1.03 | +0.27 | 567.9 / 497.7 / 566.0 |
| 0.288 | 34.07 | -0.24 | -0.34 | +0.14 | +1.40 | 568.6 / 495.8 / 566.0 |
| 0.304 | 33.23 | -0.19 | -0.33 | +1.38 | +2.47 | 569.5 / 494.5 / 566.5 |
| 0.320 | 32.89 | -0.11 | -0.48 | +1.60 | +2.49 | 570.3 / 493.9 / 567.3 |
| 0.336 | 32.88 | -0.12 | -0.49 | +1.75 | +2.44 | 570.9 / 493.8 / 568.3 |
| 0.352 | 33.05 | -0.08 | -0.44 | +1.60 | +2.13 | 571.2 / 494.0 / 569.1 |
| 0.368 | 33.22 | -0.19 | -0.34 | +1.63 | +1.99 | 571.4 / 494.4 / 569.7 |
| 0.384 | 33.36 | -0.08 | -0.21 | +1.13 | +1.40 | 571.4 / 494.9 / 570.1 |
| 0.400 | 33.36 | -0.09 | -0.21 | +0.96 | +1.21 | 571.3 / 495.3 / 570.3 |
| 0.416 | 33.20 | -0.21 | -0.35 | +0.77 | +1.02 | 571.1 / 495.7 / 570.4 |
| 0.448 | 32.46 | -0.09 | -0.16 | +0.17 | +0.43 | 570.8 / 496.1 / 570.2 |
| 0.480 | 31.41 | -0.16 | -0.28 | +0.15 | +0.46 | 570.6 / 496.1 / 569.8 |
| 0.496 | 30.86 | -0.17 | -0.21 | +0.04 | +0.39 | 570.5 / 496.0 / 569.7 |

Ranges of db by span (every cycle of the span):

| run | before the step | 0 to 0.03 us | 0.03 to 0.12 | 0.12 to 0.30 | 0.30 to 0.40 (the plateau) | 0.40 to 0.50 |
|---|---|---|---|---|---|---|
| base_ss | -0.11 to +0.09 | -1.50 to -0.18 | -0.03 to +1.18 | -0.46 to +0.23 | -0.25 to -0.06 | -0.23 to -0.06 |
| base_tt | -0.13 to +0.15 | -2.05 to -0.40 | -0.21 to +1.23 | -0.87 to +0.07 | -0.53 to -0.14 | -0.52 to -0.16 |

**With VCTRL held, the pump has no memory of the large leads worth the plateau.** Its zero-charge lead moves
by -1.5 ps in the first cycles of the 180 ps leads (VDUM dips 0.6 mV, A1X 0.5 mV: the dummy's current step,
as runs/pump-step.md found for 20 ps), by at most +1.2 ps while the leads shrink (0.03 to 0.12 us, VDUM
+0.15 mV above its pre-step level) and by -0.06 to -0.25 ps on the plateau (0.30 to 0.40 us). At tt the same,
within 2.05 ps. VBPA, VREP, VBPF and IBIAS stay within 0.12 mV over the whole run. The residual against the law
Q = Icp x (lead - b0) is at most 0.065 fC at ss (1.5 ps x 43.4 uA); the plateau would need 0.55 fC a cycle
(12.7 ps x 43.4 uA). The hypothesis (a slow node disturbed by the wide pulses themselves) is not borne out.

## 2. VCTRL as the long run had it: the replica loop's lag moves the balance by -9 to +13 ps

In the loop VCTRL does not stand still: after the step its cycle mean rises from 569 to 612 mV in 60 ns, falls
to 566 mV by 0.24 us and comes back to 570 mV by 0.33 us (the long run's v(xpll.vctrl), section 3). The same
deck was run with the hold source following the long run's own VCTRL (mk.py --vdrive): v(xpll.vctrl) from
long.raw, averaged over 125 ps (one 8 GHz cycle; the tank's ripple on VCTRL left out) on a 5 ps grid, mapped
cycle by cycle onto the deck's REF edges (the step cycle's window stretched by 200 ps to 4 ns), kept where it
moved 0.1 mV or 100 ps passed (10924 points); the filter left out (the source is the filter). i(vhold) is
then the pump's current plus the capacitive current of the pump's own parts on VCTRL (A1, A2 and A3's input
pairs, the switches' drains), which the model counts in C2: per cycle Q = Icp x (lead - b) + Cp x dV,
dV = VCTRL's change over the window, Cp fitted by least squares with b constant (build/dip/ana2.py). Cp came
out 662 fF (vdrive_ss) and 387 fF (vdrive_a1_ss); the first two cycles after the step (dV 9.5 and 7.3 mV)
depend on that fit (in brackets above); from 0.03 us on dV is under 1.9 mV a cycle.

| run | VCTRL | held or ideal | cycles | CPU | start, end (UTC) |
|---|---|---|---|---|---|
| vdrive_ss | the long run's | nothing | 148 | 914 s | 07:00:49, 07:16:04 |
| vdrive_a1_ss | the long run's | VDUM tied through 1 mohm to VCTRL + A1's operating offset (1.368 mV): an ideal A1 | 148 | 912 s | 07:00:49, 07:16:01 |
| vdrive_hbpa_ss | the long run's | VBPA held through 1 mohm at its operating point, 495.416 mV (A2 out of the loop) | 148 | 855 s | 07:16:44, 07:30:59 |

db of these runs is in the table of section 1 (columns 5 and 6).

- With VCTRL moving, the zero-charge lead rises by **+13.3 ps** at 0.064 us (VCTRL at its top, 610 mV), falls
  to **-9.1 ps** at 0.19 us (VCTRL falling through 574 mV) and returns through 0 at 0.29 us to +1.4 to +1.8 ps
  on the plateau (0.30 to 0.37 us), then toward 0 by 0.45 us.
- An ideal A1 (VDUM following VCTRL exactly) leaves it nearly as it is (+14.2 ps at 0.048 to 0.064 us, -11.1 ps
  at 0.18 us). **A1 is not the node.**
- It follows VBPA, A2's output: VBPA falls 28 mV while VCTRL rises (UP's adjust devices on more) and rises 16
  mV above its pre-step level while VCTRL falls; VREP, the replica's node that A2 holds at VCTRL, lags VCTRL
  by up to 18 mV on the rise (592.5 against 610.4 mV at 0.064 us) and sits up to 13 mV above it on the fall
  (597.8 against 584.6 mV at 0.16 us). A least-squares line db = k (VBPA - VBPA before the step) over the
  cycles from 0.03 us: k = -0.44 ps/mV (vdrive_ss; residual 2.4 ps rms against 5.5 ps rms of db), -0.52 ps/mV
  (vdrive_a1_ss; 1.8 against 6.3 ps). VREP as a first-order lag of VCTRL's cycle mean fits best at tau 53 ns
  (rms error 4.4 mV; not a clean first order). (build/dip/fitrep.py)
- Mechanism, as read: A2 and the replica together follow VCTRL with a time constant of some 50 ns at ss
  (the pump's netlist gives A2's closed-loop -3 dB as 2.6 to 6.2 MHz at ss); while they lag, VBPA is off the
  value that matches UP to DN at the present VCTRL, and the mismatch acts over the pulses' common width
  (pfd_ton 0.66 ns at ss) every cycle: 0.44 ps of balance a mV of VBPA is about 0.07 % of Icp a mV.

## 3. The long run's own charge a cycle (its waveform, no new simulation)

From long.raw (v(xpll.vctrl), v(xpll.xlpf.vz): VZ is C1's node) and long_traj.csv, per REF cycle (window 1 ns
before edge k to 1 ns before edge k + 1): the charge through R1 is C1 dVZ (C1 17.6356 pF, the ss model file),
the charge on C2 and the oscillator's port C_v d<VCTRL> (cycle means; C_v 0.75 pF, against the ss model
bench's c2 with the oscillator 0.764 pF), and b = REF - FB + Q / Icp (Icp 43.296 uA). 8-cycle means
(build/dip/rawlong2.py; the window that holds the step, row 25, is left out: its bound moves by 200 ps):

| after the step (us) | REF - FB (ps) | <VCTRL> (mV) | <VZ> (mV) | Q (fC a cycle) | b (ps) |
|---|---|---|---|---|---|
| -0.090 | 21.93 | 569.00 | 569.20 | -0.073 | 20.25 |
| -0.058 | 21.06 | 569.14 | 569.19 | +0.028 | 21.71 |
| -0.026 | 20.55 | 569.29 | 569.19 | +0.008 | 20.73 |
| 0.070 | -63.82 | 609.72 | 573.71 | +4.196 | 33.09 |
| 0.102 | -6.54 | 598.27 | 575.57 | +1.767 | 34.27 |
| 0.134 | 30.27 | 584.01 | 576.50 | -0.195 | 25.75 |
| 0.166 | 46.05 | 573.02 | 576.59 | -1.241 | 17.38 |
| 0.198 | 47.40 | 567.33 | 576.18 | -1.487 | 13.05 |
| 0.230 | 42.39 | 566.04 | 575.59 | -1.268 | 13.11 |
| 0.262 | 36.96 | 567.18 | 575.04 | -0.920 | 15.72 |
| 0.294 | 33.78 | 568.81 | 574.62 | -0.669 | 18.33 |
| 0.326 | 32.89 | 569.81 | 574.30 | -0.565 | 19.85 |
| 0.358 | 33.12 | 570.04 | 574.04 | -0.558 | 20.22 |
| 0.390 | 33.36 | 569.79 | 573.80 | -0.582 | 19.92 |
| 0.422 | 33.07 | 569.44 | 573.54 | -0.592 | 19.40 |
| 0.486 | 31.20 | 569.13 | 573.04 | -0.534 | 18.86 |
| 0.614 | 27.78 | 569.44 | 572.21 | -0.377 | 19.09 |
| 0.774 | 25.34 | 569.48 | 571.48 | -0.274 | 19.02 |

- **The plateau is not a zero-charge state.** From 0.31 to 0.42 us the pump delivers -0.56 to -0.59 fC a
  cycle and VZ falls steadily (574.30 to 573.54 mV, 0.032 mV a cycle); the zero-charge lead there is 19.4 to
  20.2 ps, within 1.5 ps of its pre-step 20.3 to 21.7. The phase stands still because VCTRL's cycle mean
  stands still (569.8 to 570.0 mV): VZ's fall is made up by R1 x the net current rising (Q from -0.67 to -0.56
  fC a cycle), and that rise is the recovery of the balance from its dip.
- **The balance moves before the plateau**, as in the deck of section 2: +12 to +13 ps at 0.07 to 0.10 us,
  -8 ps at 0.20 to 0.23 us, back by about 0.33 us. The deck with VCTRL as in the long run gives +13.3 and
  -9.1 ps at the same times; the deck with VCTRL held gives +1 and -0.3 ps. So the loop's extra feature
  (the overshoot held up for 0.1 us, that the model lacks) comes from the pump's balance following VCTRL's
  swing through the replica loop's lag, not from a memory of wide pulses.
- These b figures hang on C_v where VCTRL moves fast (0.44 mV a cycle at 0.2 us: 0.1 pF of C_v is 1 ps).

## 4. VBPA held, and the balance's static dependence on VCTRL

| run | what | cycles | CPU | start, end (UTC) | b0 (ps) |
|---|---|---|---|---|---|
| stat567_ss | VCTRL held at 0.567 V, rows 10 to 27 (the 16 cycles before the step and the step's first two) | 24 | 106 s | 07:18:26, 07:20:12 | 11.36 |
| stat610_ss | the same at 0.610 V (the top of the long run's swing) | 24 | 101 s | 07:16:45, 07:18:26 | 10.01 |

**Static:** the balance at a held VCTRL moves by -1.35 ps from 0.567 to 0.610 V (-0.031 ps/mV; base_ss at
0.56921 V: 11.35 ps). The +13 ps at 0.064 us, where VCTRL is at 0.610 V, is therefore not the balance's
static dependence on VCTRL; it is the pump's response to VCTRL's motion.

**VBPA held** (vdrive_hbpa_ss, A2's output fixed at its operating value, VCTRL as in the long run), db against
vdrive_ss (both with their own fitted Cp, 662 and 676 fF):

| after the step (us) | REF - FB (ps) | vdrive_ss | vdrive_hbpa_ss | VBPA / VREP in vdrive_hbpa_ss (mV) |
|---|---|---|---|---|
| -0.032 | 20.65 | -0.09 | -0.08 | 495.4 / 569.8 |
| 0.032 | -141.16 | -4.74 | -22.43 | 495.4 / 568.0 |
| 0.048 | -109.35 | +7.63 | -17.80 | 495.4 / 566.2 |
| 0.064 | -75.82 | +13.26 | -12.19 | 495.4 / 564.6 |
| 0.080 | -43.63 | +12.93 | -7.52 | 495.4 / 563.4 |
| 0.096 | -15.08 | +10.08 | -3.17 | 495.4 / 562.6 |
| 0.128 | 26.03 | +0.23 | +1.05 | 495.4 / 562.5 |
| 0.160 | 45.13 | -6.57 | +3.40 | 495.4 / 563.7 |
| 0.192 | 48.17 | -9.14 | +3.07 | 495.4 / 565.2 |
| 0.224 | 43.52 | -6.81 | +2.20 | 495.4 / 566.6 |
| 0.256 | 37.74 | -2.65 | +1.40 | 495.4 / 567.6 |
| 0.288 | 34.07 | +0.14 | +0.47 | 495.4 / 568.2 |
| 0.320 | 32.89 | +1.60 | +0.36 | 495.4 / 568.6 |
| 0.352 | 33.05 | +1.60 | +0.41 | 495.4 / 568.9 |
| 0.400 | 33.36 | +0.96 | +0.80 | 495.4 / 569.3 |
| 0.448 | 32.46 | +0.17 | +0.62 | 495.4 / 569.6 |
| 0.496 | 30.86 | +0.04 | +0.47 | 495.4 / 570.0 |

Holding VBPA removes the dip of the overshoot (-9.1 ps at 0.19 us becomes +3.1) and the +13 ps of 0.06 to
0.08 us, and leaves 0.2 to 0.8 ps on the plateau. But it is not a clean removal: a different excursion
takes their place early, -22.4 ps at 0.032 us decaying to -3.2 ps at 0.096 us, while VCTRL rises from 589 to
611 mV. With A2 out of the loop nothing holds UP's adjust part at the present VCTRL any more, so part of this
is the UP sources' own dependence on VCTRL that A2 normally takes out; but at 0.096 us (VCTRL 611 mV) it reads
-3 ps against -22 ps at 0.032 us (589 mV), so it is not a function of VCTRL's level alone; A1X moves by -2.8
mV in the same span (313.2 against 316.3 mV before the step) in both vdrive runs. Not resolved in the time.
So: **VBPA (A2 and the replica loop) carries the balance's dip at the overshoot and the rise before it**;
what else moves the balance in the first 0.1 us while VCTRL rises 40 mV is not found.

## 5. tt for contrast, VCTRL as in the tt long run

vdrive_tt: the same deck at tt (hand-written tt header, T = 5) on the tt long run's own leads and VCTRL
(/tmp/keelo-long-tt/build/loop_long/tt/spec/loop_long/tt/: band 8, the run of runs/loop-long.md section 6,
step at row 27; rows 11 to 152), 148 cycles, 914 s CPU, 07:20:35 to 07:35:50 UTC; Icp 53.227 uA (base_tt's
fit); fitted Cp 884 fF; b0 4.68 ps.

| after the step (us) | 0.032 | 0.064 | 0.096 | 0.128 | 0.160 | 0.192 | 0.224 | 0.256 | 0.288 | 0.320 | 0.352 | 0.384 | 0.416 | 0.448 | 0.480 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| REF - FB (ps) | -165.85 | -124.83 | -81.65 | -43.38 | -12.97 | 9.28 | 24.57 | 34.89 | 40.80 | 43.92 | 45.09 | 44.91 | 43.86 | 42.22 | 40.22 |
| db (ps) | (-18.44) | -4.29 | -1.31 | -1.85 | -2.54 | -2.87 | -2.07 | -1.20 | -0.16 | +0.33 | +0.99 | +1.02 | +1.39 | +1.53 | +1.34 |
| VCTRL's cycle mean, as VDUM (mV) | 785.8 | 805.1 | 807.1 | 800.6 | 791.1 | 781.8 | 774.2 | 768.7 | 764.8 | 762.1 | 760.3 | 759.0 | 758.1 | 757.6 | 757.3 |
| VBPA / VREP (mV) | 521.0 / 769.9 | 515.4 / 791.3 | 522.7 / 803.9 | 532.5 / 805.8 | 540.4 / 800.5 | 545.2 / 791.8 | 547.2 / 782.9 | 547.5 / 775.4 | 547.0 / 769.8 | 546.4 / 765.9 | 545.8 / 763.3 | 545.4 / 761.5 | 545.1 / 760.3 | 544.8 / 759.5 | 544.6 / 759.0 |

At tt, on a 50 mV swing, the balance moves by -4.3 to +1.5 ps from 0.06 us on (ss: +13.3 to -9.1 ps on 43 mV);
the first cycles (0 to 0.05 us, dV 2 to 10 mV a cycle) hang on the Cp fit at both corners and are not read.
VREP lags VCTRL by up to 21 mV (tau of the best first-order fit 42 ns, against 53 at ss), but db does not
follow VBPA at tt as it does at ss (a line through it explains 2.5 of 3.4 ps rms, with the opposite sign).
The tt long run's own charge (rawlong2 on its waveform, C1 16.0316 pF, C_v 0.77 pF, Icp 53.227 uA) puts its
balance at 7.6 to 9.6 ps before the step and 11.5 to 12.6 ps from 0.16 to 0.45 us, +3 ps, slowly back to
9.3 ps at 0.77 us; vdrive_tt gives +1.0 to +1.5 ps from 0.35 to 0.48 us. Not resolved further.

## What the model would need

The pump law in the model is memoryless in VCTRL's motion: charge = Iup x UP width - Idn x DN width with
currents at the step's start. The all-transistor loop at ss has, on top of it, a balance that follows
VCTRL's swing with the replica loop's lag: as read here, db = k (VBPA - VBPA0), k about -0.44 to -0.52 ps/mV
at ss, with VBPA set by A2 and the replica following VCTRL with some 50 ns. In the model's terms, a UP-current
term Iup x (1 + g (x - vc)), dx/dt = (vc - x) / tau_rep (x: the replica's node, following VCTRL), g and
tau_rep measured by a block deck: the pump alone with UP and DN pulsing at the balance (pfd_ton), VCTRL
stepped by a source 10 to 40 mV up and down at ss, tt, ff, and Q(k) read a cycle at a time (the size of the
balance's step and its decay), in place of pumpstep's lead step at a held VCTRL. From section 2 at ss:
g x Icp x pfd_ton = 0.44 ps/mV x Icp, i.e. about 0.07 % of Icp a mV of VBPA; VREP - VCTRL reaches 18 mV on a
40 mV swing in 60 ns.
Or the pump made faster in its replica loop (A2), so that the balance follows VCTRL within a few ns; that is a
spice/cp.spice change for the next step, not tried here.

Not done: ff; the holds at tt; a block deck for g and tau_rep; the model with such a term; the cause of the
-22 ps excursion with VBPA held (section 4). No plot was made (matplotlib is not installed on this machine;
the tables above are the figures). The scratch scripts (build/dip/mk.py, ana.py, ana2.py, fitrep.py,
rawlong.py, rawlong2.py) and every run's deck, log and analysis stay under build/dip/ (not committed).

Total CPU of this record's runs: 39 + 641 + 664 + 914 + 912 + 855 + 101 + 106 + 914 s = 5146 s (86 CPU-minutes),
plus about 50 s of the stopped signoff run. No CI bench was changed, so CI's cost is unchanged.
