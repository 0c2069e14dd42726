# cp: scratch measurements beside the benches (amplifiers, lock charge, load on VCTRL, power)

Date: 2026-12-21. Scratch decks in /tmp/keelo-cp (not in the repository), run as `ngspice -b DECK` with the
corner's model header (tt / ss / ff as signoff's) and spice/cp.spice, spice/lpf.spice and the kit's cells.
IBIAS an ideal 20 uA source, EN = 1, CLAMP = 0 unless stated. Nominal devices, no mismatch.

## Amplifier loop gains (Middlebrook voltage injection at the feedback input; decks lg1..3.sp)
A1 dummy follower, A2 matching loop (A2 + replica), A3 clamp buffer (CLAMP = 1, CSEL = 00). Netlist before the
last change of the steering-gate width (which does not touch the amplifiers).

| corner | VCTRL | A1 dc / fu / PM | A2 dc / fu / PM | A3 dc / fu / PM |
|---|---|---|---|---|
| tt | 0.30 | 52.5 dB / 2.58 MHz / 60 | 44.4 dB / 1.13 MHz / 89 | |
| tt | 0.60 | 60.1 dB / 3.10 MHz / 58 | 53.7 dB / 1.64 MHz / 97 | 67.6 dB / 4.90 MHz / 57 |
| tt | 0.84 | 57.2 dB / 2.27 MHz / 65 | 50.1 dB / 1.10 MHz / 96 | |
| ss | 0.30 | 37.7 dB / 1.20 MHz / 66 | 28.5 dB / 0.41 MHz / 85 | |
| ss | 0.60 | 56.9 dB / 1.99 MHz / 59 | 49.8 dB / 0.98 MHz / 93 | 64.6 dB / 3.21 MHz / 66 |
| ss | 0.84 | 39.4 dB / 0.83 MHz / 76 | 31.7 dB / 0.39 MHz / 89 | |
| ff | 0.30 | 58.2 dB / 3.87 MHz / 58 | 51.7 dB / 1.89 MHz / 92 | |
| ff | 0.60 | 61.5 dB / 4.46 MHz / 55 | 55.7 dB / 2.59 MHz / 99 | 69.1 dB / 6.99 MHz / 43 |
| ff | 0.84 | 61.7 dB / 3.83 MHz / 59 | 56.0 dB / 2.15 MHz / 101 | |

## Systematic offsets, .op, VCTRL forced (deck dbg5.sp): A1 = VDUM - VCTRL, A2 = VREP - VCTRL, in mV
| corner | 0.30 | 0.45 | 0.60 | 0.75 | 0.90 |
|---|---|---|---|---|---|
| tt A1 / A2 | -0.33 / 0.79 | -0.16 / 1.22 | -0.11 / 1.24 | 0.40 / 2.03 | 2.22 / 4.84 |
| ss A1 / A2 | 1.73 / 0.71 | 1.60 / -0.77 | 1.70 / -0.59 | 2.30 / 0.29 | 7.76 / -0.30 (outside the ss window) |
| ff A1 / A2 | -1.69 / 2.40 | -1.42 / 2.96 | -1.43 / 2.81 | -1.21 / 3.02 | 0.19 / 5.06 |

## Net pump charge a reference cycle in lock (deck lockq.sp): the open problem
UP and DN both on for 0.45 ns (40 ps edges) every 4 ns, VCTRL held by a source, charge integrated over three
cycles after 30 ns; "equivalent" = charge / Icp, the static phase error that would cancel it (an estimate
beside the pfdcp bench, not that bench). Final netlist (steering gates 0.15u/0.3u a unit):

| corner, T | VCTRL 0.30 | VCTRL 0.60 | VCTRL VDD - 0.30 |
|---|---|---|---|
| tt, T = 0 | -1.90 fC, -59 ps | +0.35 fC, +11 ps | +0.08 fC, +2.5 ps |
| tt, T = 15 | -1.25 fC, -14 ps | +1.10 fC, +12 ps | -0.21 fC, -2.3 ps |
| ss, T = 0 | -1.05 fC, -33 ps | +0.36 fC, +11 ps | -1.01 fC, -32 ps |
| ss, T = 15 | +0.48 fC, +5 ps | +0.99 fC, +11 ps | -2.76 fC, -30 ps |

Same test, tt, earlier sizes: steering gates 0.4u/0.8u a unit driven by nand2_1/nor2_1 alone: T = 0 +0.91 /
+2.17 / -0.12 fC, T = 15 +6.9 / +11.1 / -0.08 fC (slow gate edges ate the 0.45 ns pulse); with inv_4 drivers
-6.26 / -1.18 / -0.20 fC and -5.26 / -1.12 / -0.23 fC; the error scales with the steering gates' size (half size:
-2.38 / +0.27 / +0.26 fC at T = 0). With an ideal follower in place of A1 (VDUM = VCTRL exactly) it was no smaller
(-9.7 fC at 0.3 V, 0.4u/0.8u gates), so the dummy's offset is not its cause: channel charge of the steering
gates, split unevenly between turn-on and turn-off, and UP and DN adding. Not solved.

## Load on VCTRL and supply power (deck capv.sp; VCTRL = 0.6 V by a source, T = 5, no pulses)
Capacitance the cp presents on VCTRL (AC, CLAMP = 0): tt 0.435 pF at 10 MHz, 0.395 pF at 250 MHz; ss 0.421 /
0.395; ff 0.446 / 0.393 pF (0.40 to 0.48 pF over VCTRL 0.3 to 0.84 V on the previous netlist). Hence lpf C2 =
0.05 pF for a total near the plan's 0.5 pF (varactor not counted).
Supply power, IBIAS's 20 uA included: tt 0.207 mW (clamp off), 0.269 mW (clamp on); ss 0.192, ff 0.222 mW.
