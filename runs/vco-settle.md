# vco: a settled oscillator (design review, finding L-4), oscillator-only runs

Date: 2026-12-21 23:10 to 2026-12-22 00:52 UTC. Files: spice/vco.spice as of this record (tail gate on the diode with
2 pF, no series resistor; varactor-tap divider of 49 kohm with 2 pF taps), spice/coil.spice, spice/bias.spice
and spice/cmldiv2.spice of that date.

Deck (scratch, not in the repository: /tmp/keelo-vco/<name>.sp, written by /tmp/keelo-vco/mkdeck.py): the
corner's model sections as signoff loads them (tt: mos_tt, res_typ, cap_typ, 27 C, 1.2 V; ss: mos_ss,
res_wcs, cap_wcs, hbt_wcs, 125 C, 1.14 V; ff: mos_ff, res_bcs, cap_bcs, hbt_bcs, -40 C, 1.26 V), the
`bias` block (PD = 0) feeding IBIAS of `vco` (IBVCO) and of `cmldiv2` A (IBDA), its other outputs into
receiver-like NMOS diodes, `vco` + `coil` with cmldiv2 A as the tank's only load, VCTRL from an ideal
source, band 7 (B2 B1 B0 = 1, B3 = 0), EN = VDD. Start: the DC operating point (no .ic; the log has no
"Transient op started"), then a 4 mA x 100 ps current kick across the tank (as the vco bench), trap, 2.5 ps
steps, 600 ns. Run: `cd /tmp/keelo-vco && ngspice -b <name>.sp` (one thread, at most two at once).
Measured by /tmp/keelo-vco/ana2.py on v(outp) - v(outn): rising zero crossings (20 mV hysteresis); the
frequency of 5 ns windows stepped by 1 ns; final = the last 10 ns; drift = max - min of the 10 ns windows
(stepped 5 ns) in the last 100 ns; t_settle = the first window start after which every 5 ns window stays
within 0.5 MHz of the final frequency. Node values are averages over the last 10 ns.

## Mechanism (tt, band 7, VCTRL = 0.668 V, 150 ns runs of the circuit as it was)

| run | what was held | f at 10 ns | f at 150 ns | taps vbhf / vbl at 20 ns (DC value) | tail gate pg at 10 ns (DC) |
|---|---|---|---|---|---|
| d0 | nothing (the landed circuit) | 8.0383 GHz | 8.0481 GHz, still rising 0.4 MHz / 5 ns | 1.1524 / 0.8771 (1.1638 / 0.8869) | 0.6387 (0.6499) |
| e1 | taps vbhf, vbl by ideal sources at their DC values | 8.0314 | 8.0461, rising as d0 | held | 0.6390 |
| e2 | tail gate pg by an ideal source at its DC value | 8.0672 | 8.0691, settled within 2 MHz | 1.1501 / 0.8747 | held |

- The taps: the tank's common mode falls from its DC value (0.485 V) to its running value (0.440 V at
  10 ns, 0.425 V settled) as the swing builds; the 300 fF couplings carry that step onto the four varactor
  gates (gph 30 mV below vbhf at 5 ns), and the gates' charge (about 12 fC each, 300 fF x 45 mV) comes
  back through the 21 kohm gate resistors from the taps' 2 pF: vbhf 11.4 mV low and vbl 9.6 mV low at
  20 ns (24 and 19 fC), recovering through 57 and 47 kohm (about 100 ns). No DC gate current: at the DC
  operating point vbh - vbhf is 1.4 uV across 50 kohm (30 pA).
- The tail gate, which the review did not name, moved the frequency more: the tail node falls from 1.047
  V (DC) to 0.895 V as the swing builds, and pg dips with it, 11 mV low at 5 ns (charge through the
  tail's gate-drain capacitance, 50 units of 16u, as far as these runs show: the dip coincides with the
  tail node's fall; not isolated further). Behind its 40 kohm filter (2 pF, plus the tail's own gate
  capacitance) pg recovers with a time constant of about 300 ns (fitted to d0's pg from 10 to 150 ns),
  and the frequency moves 3.3 MHz per mV of pg (e2 against e1 at 150 ns: tail current -> swing ->
  frequency). With pg held (e2) the oscillator sat at 8.069 GHz from 10 ns; the landed circuit read
  8.048 GHz at 150 ns: 21 MHz off its settled frequency, and the 8 ns vco bench read 23 to 42 MHz below
  the settled values at tt (runs/vco-bands.md). The taps alone (e1 against d0) account for about -2 MHz
  at 150 ns.

## Fixes tried (tt, band 7, VCTRL = 0.668 V, from the DC operating point)

| run | tail gate | taps | t_settle | note |
|---|---|---|---|---|
| d0 | 40 kohm + 2 pF | 245 kohm divider, 57 / 47 kohm taps, 2 pF | over 150 ns | 7.2 MHz of drift in 100 to 150 ns |
| v1_tt (300 ns) | 2.6 kohm + 2 pF | 49 kohm divider, 9.4 kohm taps, 2 pF | 122 ns | pg recovers with about 29 ns, not the 8 ns that 2.6 kohm, the diode's 1/gm and 2 pF promised: the tail's gate capacitance adds to the 2 pF |
| x1_tt (300 ns; band 7 -> 3 at 150 ns) | 2 pF on the diode (a 1 ohm in place of the resistor) | as v1 | 68 ns | after the band switch (B2 falls, 7 -> 3): within 0.5 MHz 6 ns later |
| x2_tt (as x1, diode 2 x 50 uA, tail ratio 25) | as x1 | as v1 | 77 ns | band switch: 8 ns; the faster pg leaves the taps' +2 MHz overshoot alone; dropped (50 uA more) |

x1 is the circuit of spice/vco.spice (the diode node and the tail gate are one node, pg). With pg fast, what
is left after start-up is the taps' slow mode (the taps' 9.4 kohm with their 2 pF and the gates' 0.7 pF,
about 35 ns): +0.5 MHz at 50 to 60 ns (tt), decaying. After a band switch the common mode and the tail node
move only a few mV and the frequency is within 0.5 MHz within 6 to 8 ns, inside the band search's 16
reference cycles (64 ns).

## Settled runs, 600 ns (the circuit as it stands)

Commands: `python3 mkdeck.py --corner C --vc V --out s_<c>_<v> --tstop 600n` then `ngspice -b s_<c>_<v>.sp`
(C = tt, ss, ff; V = 0.3, VDD/2, VDD-0.3), then `python3 ana2.py s_<c>_<v>.dat`. Every run's log: no
"Transient op started" (a true operating point).

| corner, VCTRL | final f (GHz) | drift over 500 .. 600 ns (MHz, limit 0.5) | t_settle (ns) | f at 5..10 ns (MHz from final) | diff. peak (mV) | running common mode (V) | tail node t (V) | tail gate pg (V) | taps vbhf / vbl (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.30 V | 7.94937 | 0.001 | 38 | -15.8 | 748 | 0.4204 | 0.8911 | 0.6499 | 1.1614 / 0.8841 |
| tt, 0.60 V (VDD/2) | 8.04551 | 0.002 | 83 | -14.9 | 766 | 0.4242 | 0.8944 | 0.6499 | 1.1614 / 0.8841 |
| tt, 0.90 V | 8.12506 | 0.004 | 48 | -21.0 | 790 | 0.4269 | 0.8988 | 0.6499 | 1.1614 / 0.8841 |
| ss, 0.57 V (VDD/2) | 8.01666 | 0.001 | 92 | -10.8 | 623 | 0.4236 | 0.9002 | 0.6012 | 1.1039 / 0.8409 |
| ff, 0.63 V (VDD/2) | 7.98822 | 0.005 | 56 | -13.2 | 850 | 0.4319 | 0.9003 | 0.7273 | 1.2188 / 0.9274 |

Every run: under 0.01 MHz of drift over its last 100 ns (the limit is 0.5 MHz). t_settle from a cold start
(the DC operating point and a kick) is 38 to 92 ns; the slowest are ss (92 ns) and tt at VDD/2 (83 ns),
where the taps' slow mode leaves +0.6 to +0.8 MHz at 50 to 60 ns after the tail gate's fast part has
brought the frequency up from -11 to -15 MHz. Across the window at tt, f(VDD/2) - f(0.30 V) = 96.1 MHz
and f(0.90 V) - f(VDD/2) = 79.6 MHz (the landed circuit's runs/vco-kvctrl.md: 95.9 and 72.6 MHz): the
C-V step sits where it did. So the
logic waits at least 100 ns (25 reference cycles) after it enables the oscillator before its first count;
after a band switch the oscillator is within 0.5 MHz in 6 ns at tt (x1_tt) and 12 ns at ss (bs_ss below),
inside the band search's 16 cycles (64 ns). Not run: the band switch at ff, a switch of more bits (e.g.
8 -> 4, B3 and B2 together), and VCTRL at the window's edges at ss and ff (the vco bench covers those
from its preset start).

Band switch at ss (run bs_ss: `python3 mkdeck.py --corner ss --vc VDD/2 --out bs_ss --tstop 250n
--b2off 150`, B2 falls at 150 ns in 100 ps, band 7 -> 3, VCTRL 0.57 V, from the DC operating point):
8.01682 GHz at 140 to 150 ns, then 8.39531 GHz; -11.3 MHz at 1 ns after the switch, -0.70 MHz at 10 ns,
-0.28 MHz at 15 ns, -0.02 MHz at 50 ns (5 ns windows from that time). The common mode moves 2.2 mV and the
taps 0.3 mV.

The tank's running common mode (the average of v(outp) and v(outn)) for the loop bench's .ic: 0.420 to
0.427 V at tt over the window at band 7, 0.424 V at ss and 0.432 V at ff (band 7, VDD/2); over all bands
and both window edges the vco bench prints 0.414 to 0.439 V at tt (runs/vco-bands.md). The DC operating
point puts the tank at 0.485 V (tt): 60 mV above the running value, the step that drove the taps.

The vco bench starts each point from the running common mode and tail node (.ic) and reads after 20 ns;
at tt its band 7 figures (7.94945 GHz at 0.30 V, 8.12505 GHz at 0.90 V, keelo_meas) agree with these 600 ns runs
within 0.03 MHz.

## Settled slow nodes, tt, band 7, VCTRL = 0.668 V (run x1_tt, average over 140 to 150 ns)

Run x1_tt (spice/vco.spice's circuit), tt, band 7, VCTRL = 0.668 V, from the DC operating point; averages
over 140 to 150 ns, when the frequency was within 0.05 MHz of its value there (8.06986 GHz). Nodes inside
the vco instance (xvco.<name> here; in keelo_pll the instance is xvco, so a bench reaches them as
v(<pll instance>.xvco.<name>), e.g. v(xpll.xvco.t)).

| node | what | settled (V) | DC operating point (V) |
|---|---|---|---|
| outp, outn (ports) | tank, running common mode | 0.4251 (diff. peak 772 mV) | 0.4854 |
| t | tail node (PMOS tail drain, pair sources) | 0.8955 | 1.0473 |
| pg | tail gate = PMOS diode node, with 2 pF to VDD | 0.6499 | 0.6499 |
| nm | NMOS mirror drain (under the EN switch) | fast node, not preset | |
| vbh | high tap of the divider | 1.1613 | 1.1614 |
| vbhf | high tap after its 8 kohm, 2 pF (feeds gph, gnh) | 1.1612 (1.1614 at the end of the 600 ns runs) | 1.1614 |
| vbl | low tap, 2 pF (feeds gpl, gnl) | 0.8839 (0.8841 at the end of the 600 ns runs) | 0.8841 |
| gph, gnh | high-half varactor gates (coupling-cap nodes) | = vbhf in steady state (the 10 ns averages of gph and gnh differ by up to 2 mV: a slow ripple, not examined) | 1.1614 |
| gpl, gnl | low-half varactor gates (coupling-cap nodes) | = vbl in steady state | 0.8841 |
| a0p, a0n, a1p, a1n, a2p, a2n | bank plates of the on bits (B0..B2 = 1) | 0.0000 | 0 |
| a3p, a3n | bank plates of the off bit (B3 = 0) | 1.2000 (VDD) | 1.2000 |
| bb0 .. bb3 | bit inverses (static) | VDD - B | |
| vr | divider foot (EN switch) | about 0 | |

The taps, the gates and pg settle to their own DC operating-point values (no DC current flows into the
gates or through the tail gate's capacitor) whatever VCTRL and the band: the operating point places them.
What a bench must preset is the tank's common mode (at its running value, 0.414 to 0.447 V over bands,
window and corners; not VDD/2) and the tail node t (0.88 to 0.93 V over the bench's points), with the differential start from a
kick, as bench/vco.sp does: a tank started at VDD/2 (0.6 V) would throw a 175 mV common-mode step
through the couplings, three times the one measured here.
