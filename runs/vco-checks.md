# vco: start-up, tail headroom and power-down checks (scratch deck)

Date: 2026-12-21. Final spice/vco.spice, spice/coil.spice, the tank loaded by spice/cmldiv2.spice of that
date. Deck /tmp/keelo-vco/bt/chk_<corner>.sp (not in the repository): band 15 (all bits on), VCTRL = 0.30 V,
IBIAS = 42.5 uA (15 % low, the bias block's slow rppd and low VDD), start kick only 10 uA x 50 ps
(0.5 fC), 20 ns trap transient at 2.5 ps; then EN = 0 and an operating point. Run: `ngspice -b chk_<c>.sp`.

| corner | diff. peak at 1-2 / 3-4 / 5-6 ns, mV | settled peak mV | tail Vds min V | v(outp) min .. max V | VCO supply mA | EN = 0: supply, tail node |
|---|---|---|---|---|---|---|
| ss | 5 / 62 / 426 | 540 | 0.186 | 0.16 .. 0.70 | 2.11 | 0.17 uA, 0.12 V |
| tt | 178 / 669 / 668 | 663 | 0.292 | 0.07 .. 0.73 | 2.32 | 0.006 uA, 0.04 V |
| ff | 666 / 713 / 712 | 708 | 0.396 | 0.03 .. 0.74 | 2.47 | 0.008 uA, 0.06 V |

The oscillator starts from a tiny kick at the slowest point (envelope e-fold about 0.9 ns at ss) and the
PMOS tail stays out of triode with the swing on. Before oscillation the stack Vgs(n) + Vsg(p) leaves the
tail in triode at ss (DC supply 1.63 mA at 42.5 uA); the swing then pulls the tail node down and the tail
current comes close to its mirrored value.
