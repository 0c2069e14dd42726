# Design failures

Each failure met while designing a block or closing the loop, with its cause and its fix. Figures name
the run that showed them; runs/ holds the sweeps.

## vco (oscillator)

- **No oscillation at ss.** The first core (NMOS 20u, PMOS 40u at l = 0.26u) did not start at ss.
  Cause: Vgs(n) + Vsg(p) was about 1.2 V at 1.25 mA, so at 1.14 V the tail sat in triode and only about
  1 mA flowed. Fix: a wider pair (NMOS 80u, PMOS 120u), the PMOS at l = 0.13u (70 to 90 mV less Vsg),
  the PMOS body on the tail node.
- **The tail was a switch, not a current source.** Scaling the tail up (200 x 4u) carried the current
  only as a resistor in triode. Fix: a wide unit (16u/0.5u) at the true 50:1 ratio, so the tail gives
  2.5 mA and is saturated once the core swings.
- **Varactor off-centre.** With its gate DC-coupled to the tank the C-V step fell at VCTRL of about 0.1 V;
  with one gate bias (0.85 VDD) it peaked at 0.5 V, left of the window's centre. Fix: AC coupling and two
  gate taps (0.97 and 0.74 VDD), which centre the step at each corner and flatten Kvco somewhat.
- **Bench slips, found in scratch runs:** the deck gave cmldiv2 one port too many; ngspice's
  `if $side eq lo` is always false (the VCTRL list is now indexed); per-point check names clashed with
  keelo_meas's (now `fq_`).
