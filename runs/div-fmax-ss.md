# div bench at ss above 2.3 GHz: highest clock at which every word counts

Command (from /work/main): `signoff sim signoff/keelo.toml div --corner ss --at fin=F --out /tmp/keelo-div/so_ssF`
Corner ss: mos_ss, res/cap/hbt wcs, dio_ss, 1.14 V, 125 C. Divider: spice/divider.spice as of the 2.3 GHz
runs in div-bench.md (schematic with wire loads). Both power-up states, words 5..15. Date 2026-12-21.

| fin | wrong_words | counts found (files that failed) | wall time |
|---|---|---|---|
| 2.30 GHz | 0 | all P | 883 s |
| 2.45 GHz | 0 | all P | 762 s |
| 2.55 GHz | 1 | P = 8 only: periods of 8 and 4 mixed (5 and 6 of 8 judged periods off); all other words right | 729 s |
| 2.60 GHz | 5 (keelo_meas div on the run's folder; the run itself ended in failed measures, so signoff gave no value) | P = 5: 6; 7: 8; 8: 4; 9: 5; 13: 9 and 5; P = 6, 10, 11, 12, 14, 15 right | 702 s |
| 2.80 GHz | 10 (keelo_meas div; run stopped by hand after P = 14 s0, so 14 and 15 lack files) | P = 5: 7; 6: 2..4; 7: 4, 7; 8: 2, 4; 9: 2..7; 10 (s1); 11: 8, 3; 13: 14; P = 10 (s0), 12, 14 (s0) right | stopped |

Counts at 2.6 and 2.8 GHz are from the files (CLK rising edges between OUT rising edges, periods after the
4th), read in scratch; wrong_words there is `meas/build/keelo_meas div <run folder>`.
Result: every word counts at ss at 2.45 GHz; P = 8 (the loop's word) fails first at 2.55 GHz. 2.3 GHz is
the binding row (6 % margin at ss). The design target of 2.8 GHz at ss is not met.
Likely cause (not yet confirmed by probing): P = 8 loads no bit, so after the wrap Q0 stays low and only
E (Q1 falling through bit 0 and bit 1, then the a22oi) keeps flop L1 from a second detection two CLK
periods later; its periods of 8, 5, 3 fit that. The short words and 13 then fail on the same path or on
the one-period swallow loop (flop L1 -> latch SWB).

## 2026-12-21 (second sweep): probing the failure, the 2.8 GHz redesign (design review L-5)

### Probe of P = 8 at ss, 2.55 GHz (netlist as of the 2.3 GHz runs)
Scratch deck: the div bench's circuit (same clock source with 40 ps edges, 5 fF load, the s0 `.ic`, the
header of signoff's ss deck: mos_ss, res/cap/hbt wcs, dio_ss, 1.14 V, 125 C), one word and one power-up
state a run, inner nodes saved, one ngspice thread; `ngspice -b` under /tmp/keelo-div. Counts are CLK
rising edges between OUT rising edges, as keelo_meas div counts them. No run's log had "Transient op
started".

Counts 8, 5, 3 repeating (as in the whole-bench run). Times after the CLK edge that wraps the chain (S
rises, Q0 falls, Q1 falls), period 392 ps:

| node | event | time after the wrap edge |
|---|---|---|
| S | rises | 142 ps |
| Z0 (= ~Q0) | rises | 322 ps |
| BY (bit 1, stage 2) | falls | 415 ps |
| Z1 (= ~Q1) | rises | 538 ps |
| SB-phase input SBP (S fell on the next edge) | rises | 569 ps |
| E | falls | 686 ps |
| sampling edge (two periods) | | 784 ps |

Cause confirmed, with one correction to the guess: E fell 98 ps before the sampling edge, but flop L1's
stage 1 had already seen Z0, SBP and E all high from 569 ps (SBP rose before E fell) and pulled FX low;
FX was back high only 44 ps before the edge, stage 2 evaluated slowly (FY fell 131 ps after the edge
instead of 50), and L1B dipped; on the following edge the TSPC stage-3 race (FY still precharged) took
L1B through VDD/2 and OUT gave a false pulse 5 periods after the true one. At 2.8 GHz with wire loads
doubled E fell 787 ps after the wrap edge against 714 ps: a clean false detection, counts 5, 3.
So E has to clear before the phase input rises, about 1.5 periods after the wrap, not just within two.

### Redesign trials at ss, 2.8 GHz, every wire load doubled (wlf = 2), power-up state s0
Same scratch deck with `wlf=2` on the divider. Each row changes the row above it.

| trial | change | counts found (P: periods) |
|---|---|---|
| 0 | netlist as of the 2.3 GHz runs | 8: 5, 3 |
| 1 | flop L1 reads Q1 from BY (in series with Z0), Q2 through E2 = ~(Z2 M2) | 8: 8; 7: 11 |
| 2 | NOR SBP replaced by SB (inverter on S); SW moved into E2 = ~(Z2 M2 \| SW); wider FX pull-up | 7: 11 (L1 high 3 periods, 3 swallows) |
| 3 | /2 stage 2 widened to 1.8u, d3p 4.0u | 7: 10 (DX missed CLK low, the /2 skipped a toggle): dropped |
| 4 | swallow latch, L1 inverter and flop stage 3 widened | 7: 9 (bit 0's load after the wrap late: AX missed S) |
| 5 | bit 0 stages 1 to 3, bit 1 stages 2 and 3, bit 0's load stack widened | 5..9, 12..15: right; 10: 14, 11: 15 |
| 6 | bit 1's precharge b2p 1.6u, BX PMOS 1.4u, bit 1's load stack wider, Q0 inverter 1.2/2.0u | 10: 12, 11: 13 (Q0 inverter slowed bit 0's load) |
| 7 | Q0 inverter 0.9/1.5u | 10: 14 (BX rose 13 ps after Z0) |
| 8 | bit 2 stage 2 and 3 widened (Z2 is bit 1's handshake) | every word right (s0, SB's wire 3 fF x wlf) |
| 9 | SB's wire counted as between cells (3 fF, 6 fF at wlf 2), as it now runs to flop L1 | 5: 5, 7; 7: 10, 8 (whole bench run, stopped) |
| 10 | SB inverter 1.4/2.4u, latch NMOS 3.0u, stage 3 NMOS 2.4u | 5: 7; 7: 9, 10 (L1 high 2 periods) |
| 11 | L1 high discharges the flop's stage 2 (L1 at most one period); /2 stage 1 PMOS 1.2u | 5: 5; 7: 9, 7 |
| 12 | flop stage-1 NMOS 1.6 to 2.0u | 5: 5; 7: 9 (bit 0's load late again) |
| 13 | bit 0's load stack top 2.2u, stage 1 PMOS 1.6u, a3p 3.6u, bit 1's b3p 2.8u | every word 5..15 right (s0) |
| 13 at 3.0 GHz | same netlist | 5: 6; 7: 10, 8; 10: 14; 11: 12: no margin to 3.0 GHz |

Trial 13's whole-bench runs are below; it failed at tt and ff (next section), so it is not the final netlist.

### Whole div bench with the trial-13 netlist (2026-12-21, started 23:53 UTC)
Commands (from /work/main), two at a time, one ngspice thread each, on the shared machine (load about 10
on 8 cores, so wall times are long; CPU time is the `time` user figure):
`signoff sim signoff/keelo.toml div --corner C [--at fin=2.8G --at wlf=2] --out build/div/<run>`.
Periods off: keelo_meas div's div_pPP_sS_bad over all 22 files; period range: the deck's own
cntmin/cntmax less P; power: pwr_pPP_sS_mw (the divider and its 5 fF load over the judged periods).

| corner | fin | wlf | wrong_words | periods off | period range (CLK periods) | power, mW (P = 8) | wall / CPU |
|---|---|---|---|---|---|---|---|
| ss (1.14 V, 125 C, wcs) | 2.8 GHz | 2 | 0 | 0 | -0.015 .. +0.016 | 0.381 .. 0.478 (0.396) | 1363 s / 1063 s |
| ss | 2.3 GHz | 1 | 0 | 0 | -0.001 .. +0.001 | 0.318 .. 0.383 (0.321) | 1441 s / 1121 s |
| tt (1.20 V, 27 C) | 2.3 GHz | 1 | failed | P = 5 counted 4 from both states; stopped after P = 6 | | | stopped |
| ff (1.26 V, -40 C, bcs) | 2.3 GHz | 1 | failed | P = 5 counted 4 from both states; stopped after P = 5 | | | stopped |

Cause at tt and ff (scratch probe of P = 5 at tt, 2.3 GHz): the self-reset of trial 11 (L1 discharging the
flop's stage 2) acted within the same CLK high: L1 rises about 63 ps after CLK at tt, before CLK falls, so
FY fell, L1 fell 237 ps after the detection edge, and no CLK pulse was swallowed (period 4). At ss L1 rose
after CLK fell, which hid it. Also seen in the ss 2.8 GHz probe of trial 13: SWB was still at 0.6 to
0.7 V on the swallowed edge and S dipped to 0.89 V (the swallow held by a margin of about 0.3 V).

### Trials after trial 13 (scratch deck as above; ss at 2.8 GHz, wlf 2; tt and ff at 2.3 GHz, wlf 1; s0)

| trial | change from trial 13 | ss 2.8 GHz wlf 2 | tt, ff 2.3 GHz |
|---|---|---|---|
| 14 | self-reset removed | 5: 6; 7: 8 (L1 two periods wide, two swallows) | not run |
| 15 | self-reset gated by SW (latched while CLK low) | 5: 6 after start-up; 7: 8 (SW too late at ss) | 5: 5 at tt and ff |
| g2 | latch pull-down without the clock (L1 and P0 only), self-reset removed | 5: 6; 7: 8 | 5: 5 at tt and ff |
| 16 | latch without the clock; L1B as a fifth input of flop L1's first stage (one-shot, acts only while CLK is low) | 5: 5; 7: 7 (SWB 0.55 to 0.67 V on the swallowed edge) | 5: 5 at tt and ff |
| 17 | 16 with flop stage 3 at 3.0u and the L1 inverter 2.2/3.6u | 5: 5; 7: 7; SWB low 230 ps before the swallowed edge, back high 0 to 19 ps before the edge after | 5: 5 at tt and ff |
| 18 | 17 with f3p 3.6u, latch PMOS 4.0u, L1 inverter NMOS 2.6u | 5: 10, 4, 8, 4 ...; 7: 1, 6 (L1 glitches: 17 L1 rises for 13 OUT rises) | 5: 5 at tt; 7: 7 at ff |

Trial 17 is the netlist in spice/divider.spice; its whole-bench runs follow.

### Whole div bench with the trial-17 netlist (spice/divider.spice as of 2026-12-22, 00:30 UTC)
Same commands and columns as for trial 13; no run's log had "Transient op started".

| corner | fin | wlf | wrong_words | periods off | period range (CLK periods) | power, mW (P = 8) | wall / CPU |
|---|---|---|---|---|---|---|---|
| ss (1.14 V, 125 C, wcs) | 2.8 GHz | 2 | 0 | 0 | -0.005 .. +0.005 | 0.363 .. 0.461 (0.376) | 1205 s / 1035 s |
| tt (1.20 V, 27 C) | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.359 .. 0.434 (0.368) | 1304 s / 1119 s |
| ss (1.14 V, 125 C, wcs) | 2.3 GHz | 1 | 0 | 0 | -0.002 .. +0.002 | 0.296 .. 0.365 (0.304) | 952 s / 952 s |
| ff (1.26 V, -40 C, bcs) | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.419 .. 0.503 (0.430) | 1019 s / 1017 s |

`make div P=8 FIN=2.8G CORNER=ss WLF=2` (trial 17): PASS, both states count 8 (periods 7.9999 .. 8.0001),
77 s.

Margins at ss, 2.8 GHz, wlf 2 (scratch deck, trial 17, P = 5 and 7, s0, times at VDD/2): FX falls 69 to
70 ps before a detecting edge; SWB is low 230 ps before the swallowed edge; SWB is back high only 0 to
19 ps before the edge after it (the thinnest); FX is back high 34 ps before the edge after a detection.
No frequency above 2.8 GHz was run with trial 17 (trial 13 failed at 3.0 GHz). Not run: mismatch
samples, the loop bench with this divider.
