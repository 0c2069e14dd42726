# cp: systematic static phase error in lock (design review, L-1)

Date: 2026-12-21 to 22. spe = REF - FB at the PFD inputs (50 % points) where the pump's net charge a
reference cycle is zero, VCTRL held by an ideal source at 0.30 V, VDD/2 ("mid") or VDD - 0.30 V ("hi"), REF and
FB ideal 250 MHz clocks with 40 ps edges into the real `pfd` (spice/pfd.spice with its input buffers), the
pump fed by the real `bias` block's IBCP (the other bias outputs into resistors to ground), EN = 1, CLAMP = 0,
trim T = 0 or 15 held static. Nominal devices, no mismatch. Target |spe| <= 8 ps at every point.

Scratch deck (not in the repository): /tmp/keelo-pump/spe/mkspe.py writes one ngspice deck a point, corner
header as signoff's (models, temperature, VDD), the PFD latches started in their reset state by `.ic` (the
operating point then converges by gmin stepping, no transient operating point), REF - FB = 0 and +20 ps in
two runs; charge a cycle = integral of the VCTRL source's current over each 4 ns cycle; spe by the secant
between the two offsets, from the last whole cycle (cycle 11, 44 to 48 ns; the cycle before is listed to
show the drift). Run as `ngspice -b DECK`, one thread.

## Before and after

"Before" is spice/cp.spice as of 2026-12-21 (every leg's steering gates driven from one NAND2/NOR2 + inv_4
pair, toggling whether the leg is on or off). "After" is spice/cp.spice as of 2026-12-22 (per-leg drive,
off legs static, AUP/NAUP from one NAND3 output through a pass gate and an inverter or through two
inverters; the pass gate at three eighths of the final inverter, so that NAUP leads AUP by a few ps).

Each row is one point; "after" is the final netlist at every point (36 runs), "v2" the same drive with
the pass gates at half the final inverter (ff only: that sweep was stopped when v4c was found), "before" the
old netlist (tt, T = 0 only). Where the +20 ps run was not made, spe is q / Icp (Icp from cprecover at VDD/2),
marked. The slope is the secant's (q at +20 ps minus q at 0, over 20 ps): it runs from 0.6 to 1.5 of Icp,
so where |spe| is over 20 ps the zero lies outside the two offsets and the secant extrapolates. The
charges still move by up to 1.5 % a cycle at the last cycle (the cycle before in brackets).

| corner | VCTRL | T | q at REF - FB = 0 (fC; cycle before) | q at +20 ps (fC) | slope (uA) | spe (ps) |
|---|---|---|---|---|---|---|
| after tt | 0.30 V | 0 | -0.030 (-0.029) | -0.589 | 28.0 | -1.1 |
| after tt | 0.30 V | 15 | -0.402 (-0.395) | -1.701 | 65.0 | -6.2 |
| after tt | VDD/2 | 0 | +0.034 (+0.033) | -0.616 | 32.5 | +1.0 |
| after tt | VDD/2 | 15 | +0.113 (+0.112) | -1.611 | 86.2 | +1.3 |
| after tt | VDD - 0.30 V | 0 | +0.098 (+0.098) | -0.485 | 29.2 | +3.4 |
| after tt | VDD - 0.30 V | 15 | +0.085 (+0.084) | -1.323 | 70.4 | +1.2 |
| after ss | 0.30 V | 0 | +0.797 (+0.800) | +0.434 | 18.2 | +43.8 |
| after ss | 0.30 V | 15 | +1.362 (+1.370) | +0.486 | 43.8 | +31.1 |
| after ss | VDD/2 | 0 | +0.209 (+0.209) | -0.301 | 25.5 | +8.2 |
| after ss | VDD/2 | 15 | +0.623 (+0.621) | -0.737 | 68.0 | +9.2 |
| after ss | VDD - 0.30 V | 0 | -0.001 (-0.001) | -0.468 | 23.4 | -0.0 |
| after ss | VDD - 0.30 V | 15 | +0.078 (+0.077) | -1.124 | 60.1 | +1.3 |
| after ff | 0.30 V | 0 | -0.351 (-0.350) | -1.019 | 33.4 | -10.5 |
| after ff | 0.30 V | 15 | -1.315 (-1.302) | -3.105 | 89.5 | -14.7 |
| after ff | VDD/2 | 0 | -0.106 (-0.105) | -0.999 | 44.7 | -2.4 |
| after ff | VDD/2 | 15 | -0.413 (-0.407) | -2.653 | 112.0 | -3.7 |
| after ff | VDD - 0.30 V | 0 | -0.223 (-0.223) | -0.962 | 37.0 | -6.0 |
| after ff | VDD - 0.30 V | 15 | -0.297 (-0.295) | -2.449 | 107.6 | -2.8 |
| v2 ff | 0.30 V | 0 | -0.664 (-0.659) | -1.433 | 38.4 | -17.3 |
| v2 ff | 0.30 V | 15 | -2.242 (-2.214) | -4.151 | 95.4 | -23.5 |
| v2 ff | VDD/2 | 0 | -0.177 (-0.176) | -0.932 | 37.7 | -4.7 |
| v2 ff | VDD/2 | 15 | -0.612 (-0.603) | not run | (Icp 109.6) | -5.6 (q / Icp) |
| v2 ff | VDD - 0.30 V | 0 | +0.013 (+0.014) | -1.110 | 56.1 | +0.2 |
| v2 ff | VDD - 0.30 V | 15 | -0.166 (-0.158) | -2.811 | 132.2 | -1.3 |
| before tt | 0.30 V | 0 | -2.309 (-2.274) | -2.702 | 19.7 | -117.4 |
| before tt | VDD/2 | 0 | -0.126 (-0.123) | not run | (Icp 31.9) | -3.9 (q / Icp) |
| before tt | VDD - 0.30 V | 0 | -0.027 (-0.028) | not run | (Icp 31.9) | -0.9 (q / Icp) |

Target |spe| <= 8 ps: **met at tt at every point (worst -6.2 ps at 0.30 V, T = 15) and at VDD - 0.30 V at every
corner; not met at ss at 0.30 V (+43.8 / +31.1 ps at T = 0 / 15) and at VDD/2 (+8.2 / +9.2 ps), nor at ff at
0.30 V (-10.5 / -14.7 ps).** Before, at tt and 0.30 V: -117 ps (the review's -59 ps was the ideal-pulse figure,
runs/cp-scratch.md; this deck has the real PFD and bias).

No dead zone, tt, VDD/2, T = 0, final netlist (same deck, one run an offset): q = +1.665, +0.359, +0.034,
-0.228, -0.616, -1.598 fC at REF - FB = -50, -10, 0, +10, +20, +50 ps; the charge falls through zero with a
local slope of 26 to 39 uA (Icp 31.9 uA), no flat stretch.


## Steps on the way (tt, T = 0 unless stated; same deck)

| version | 0.30 V | mid | hi |
|---|---|---|---|
| before (four copies in one deck, 60 ns; slope of the secant only a third of Icp, charge still drifting) | -243 ps (q0 -2.62 fC) | | |
| v1: per-leg drive NAND3 / NOR3 + inverter, off legs static (60 ns, four copies) | -47.8 (T = 15: -45.3) | +2.4 (T = 15: -0.4) | -8.0 (T = 15: -9.5) |
| v2: per-leg drive NAND3, then a pass gate + inverter (AUP) or two inverters (NAUP) | -14.4 | +6.5 | -2.0 |
| v3: v2 with the DN sinks twice as wide (8u/16u a unit; less saturation voltage) | -19.8 | +10.0 | |
| v4b: v2 with the drive chains' pass gates at half width (NAUP leads AUP) | q0 +0.607 fC, about +22 | | |
| v4c: v2 with the pass gates at three quarters width (the final netlist) | q0 -0.030 fC, about -1 | | |
| v4d: v4c with every drive-chain device twice as wide (sharper edges) | q0 -0.126 fC; at ss +1.05 fC (v4c +0.80) | | |

What the waveforms showed (v1 and v2 at 0.30 V, T = 0, saved in one scratch run each): in v1, the NOR3's PMOS
stack made NAUP 50 ps late against AUP, so both of a leg's paths conducted at turn-on, VCTRL and VDUM were
tied through PU and ND, and the nodes' recovery took charge from VCTRL. In v2 AUP and NAUP cross within
about 10 ps; what is left at 0.30 V is the sink node ND: it dips 7.5 mV at the turn-on crossover (at 0.30 V
only the NMOS halves of the steering gates conduct, and near the crossover both are weak) and recovers
through the on-time by drawing about 0.6 fC from VCTRL, while the source node PU rises 30 mV and returns its
charge within 50 ps. v3 (wider sinks) made it worse. The crossing of AUP and NAUP is the strong
knob: moving it by a few ps (the pass gate's width, v4b and v4c, single runs at REF - FB = 0, spe from
v2's slope) swings the charge a cycle at 0.30 V by a femtocoulomb; v4c is the final netlist. Not tried for
lack of time: the replica switched by the same pulses so that A2 nulls the charge
a cycle (its loop needs a compensation of its own: the replica's transconductance is duty-cycled to about
6 uS, and the settle takes microseconds of simulation).
