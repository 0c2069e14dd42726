# cml bench at the three corners (nominal, no mismatch)

Date: 2026-12-21. Cells: spice/cmldiv2.spice (A defaults; B with rl=7u wref=1u), spice/clkdrv.spice,
spice/cml2cmos.spice as of this run. Tank: ideal sine, 0.8 Vppd about VDD - 0.3 V.

Command (from the project root): `signoff sim signoff/keelo.toml cml --corner C --out /tmp/keelo-cml/so_C -j 1`

| figure | tt | ss | ff |
|---|---|---|---|
| a4_swing_mvppd | 656 | 514 | 673 |
| drv_swing_mvppd | 588 | 486 | 615 |
| drv_duty_pct | 50.00 | 50.01 | 50.01 |
| cmos_duty_pct | 49.99 | 50.22 | 50.15 |
| cmos_high_v / cmos_low_v | 1.254 / -0.039 | 1.181 / -0.032 | 1.314 / -0.038 |
| pwr_diva_mw | 2.91 | 2.42 | 3.28 |
| pwr_divb_mw | 1.38 | 1.16 | 1.55 |
| pwr_drv_mw | 14.35 | 12.58 | 16.19 |
| pwr_c2c_mw | 0.31 | 0.25 | 0.42 |
| pwr_cml_mw | 18.95 | 16.40 | 21.43 |
| a4_ok_9g5 / a4_ok_7g0 | 1 / 1 | 1 / 1 | 1 / 1 |

## Range of cmldiv2 A with its full load (clkdrv into the link load, and B)
Copies of bench/cml.sp with chain 2 or 3 set to another frequency, run in plain ngspice with the kit's
corner models (scratch decks, not in the repository):
- ss: divides 6.5 to 10.0 GHz; fails at 10.25 GHz (output 5.13 GHz) and at 6.0 GHz (output 3.84 GHz).
- ff: divides 6.0, 6.5, 10.0 and 10.5 GHz; tt divides 6.5 and 10.5 GHz (the points tried; not swept
  further).
- Tank at 0.6 Vppd (amp 0.15): A still divides at 7.0 and 9.5 GHz at tt and ss; drv_swing 578 (tt),
  461 (ss) mVppd.

## Tank load of cmldiv2 A (scratch deck, A alone with 30 fF on each output, 8 GHz, 0.8 Vppd)
Fundamental of the input current: 14.35 fF (tt), 14.29 fF (ss), 14.49 fF (ff) a side in parallel with
6.8 k, 7.4 k, 6.4 kohm. Limit 20 fF.

## 2026-12-22: real bias, cmldiv2 B's range, driver at ss (design review, finding L-6)

The cml bench now feeds every chain from its own `bias` block (IBDA, IBDB, IBDRV; IBCP and IBVCO into
receiver-like NMOS diodes), loads cml2cmos with the real divider (P = 8) in chain 1, and reads cmldiv2 B's
division at 11 tank frequencies (B's input 3.30, 3.45, 3.50, 3.63, 3.80, 4.00, 4.18, 4.36, 4.58, 4.75,
5.00 GHz), each chain A -> clkdrv -> link load and A -> B -> cml2cmos -> 35 fF (the divider's clock input
as chain 1 measures it, 24 to 28 fF, with margin). Nominal, no mismatch.

Command (from the project root): `signoff sim signoff/keelo.toml cml --corner C --samples 0 --out build/cml/<run>_C`
(one ngspice process at a time). Scratch decks (not in the repository) under /tmp/keelo-cml/, plain
`ngspice -b` with signoff's corner header.

### Run 1: real bias, cells as they were (B rl=7u wref=1u, clkdrv of 2026-12-21), divider load 25 fF
| figure | tt | ss | ff |
|---|---|---|---|
| a4_swing_mvppd | 639 | 421 | 735 |
| drv_swing_mvppd | 588 | **379** (DR-9: >= 400) | 701 |
| cmos_duty_pct | 49.80 | 50.47 | 50.13 |
| ibda_ua / ibdb_ua / ibdrv_ua | 48.1 / 49.0 / 100.3 | 40.5 / 41.6 / 85.0 | 57.0 / 57.9 / 118.5 |
| pwr_drv_mw / pwr_cml_mw | 14.37 / 18.90 | 11.08 / 14.49 | 18.54 / 24.31 |
| B divides (input, GHz) | 3.30 to 5.00 (whole list) | **3.80 to 4.55** | 3.30 to 5.00 |
| a4_ok_9g5 / a4_ok_7g0 | 1 / 1 | 1 / 1 | 1 / 1 |
| wall time | 208 s | 202 s | 211 s |

At ss, B ran near 2.42 to 2.48 GHz (not divided) for inputs 3.30 to 3.63 GHz and at 2.73 and 3.11 GHz for
4.75 and 5.00 GHz: short of the band search's 3.63 GHz. With ideal currents (the bench of 2026-12-21)
none of this showed: the real bias gives 40 to 42 uA at ss where the bench fed 50 uA.

### B: instance settings tried at ss (scratch, B variants fed through ideal buffers from the real A)
A loaded by clkdrv, the link load and a real B; each variant B with cml2cmos and 25 fF; ss; OK = divides.

| B input GHz | rl=7u wref=1u (was) | rl=9u wref=1u | rl=8.4u wref=1.2u (chosen) | rl=10u wref=1.4u | rl=5.6u wref=0.8u |
|---|---|---|---|---|---|
| 3.30 | no | OK | OK | OK | |
| 3.45 | no | OK | OK | | no (49 mVppd) |
| 3.63 | no | OK | OK | | no |
| 3.80 | OK | OK | OK | | no |
| 4.36 | OK | OK | OK | OK | |
| 4.58 / 4.80 / 5.00 | OK / no / no | OK / OK / OK | OK / OK / OK | OK / OK / OK | no at 4.58 |

At tt and ff every variant divided at 3.30, 3.45, 4.58 and 5.00 GHz. rl=8.4u wref=1.2u (4.2 x IBDB a clock
device, 1.13 kohm, 0.83 mA at tt) was chosen: it divides everywhere tried at 17 % less current than before.

### Driver at ss (scratch, driver variants fed through ideal buffers from the real A, real bias each)
| variant (changes from the cell of 2026-12-21) | ss mVppd | tt mVppd / mW | ff mVppd / mW |
|---|---|---|---|
| none (100 ohm, x80, stage 2 172 ohm, 24 um tail units) | 381 | 588 / 14.37 | 702 / 18.54 |
| output loads 130 ohm | 396 | | |
| stage-2 loads 215 ohm | 404 | | |
| output pair 72 um | 363 | | |
| output 128 ohm, stage 2 237 ohm, stage 1 x14 | 449 | 639 / 14.12 | 740 / 18.14 |
| output 128 ohm x76, stage 2 263 ohm, stage 1 x14 683 ohm, 48 um tail units | 472 | 665 / 14.07 | 769 / 18.15 |
| chosen: same with stage 1 592 ohm and a 40 um stage-2 pair (stage 2's tail 0.18 V at ss, was 0.11 V) | 458 | 667 / 14.09 | 774 / 18.19 |

### Run 4: B rl=8.4u wref=1.2u, clkdrv as chosen, rshunt 1 Gohm, optran off, divider nodeset
| figure | tt | ss | ff |
|---|---|---|---|
| a4_swing_mvppd | 650 | 435 | 746 |
| drv_swing_mvppd | 668 | 464 | 774 |
| drv_duty_pct | 50.00 | 50.00 | 50.00 |
| cmos_duty_pct | 49.67 | 50.21 | 50.12 |
| cmos_high_v / cmos_low_v | 1.286 / -0.029 | 1.197 / -0.027 | 1.312 / -0.032 |
| cmos_rise_ps / cmos_fall_ps (10-90 %, into the divider) | 57 / 46 | 105 / 74 | 36 / 35 |
| c_divclk_ff (cdiv_margin_ff against 35 fF) | 26.4 (8.7) | 23.8 (11.2) | 27.9 (7.1) |
| pwr_diva_mw | 2.85 | 2.16 | 3.58 |
| pwr_divb_mw | 1.15 | 0.83 | 1.51 |
| pwr_drv_mw | 14.11 | 10.72 | 18.21 |
| pwr_c2c_mw | 0.36 | 0.28 | 0.46 |
| pwr_cml_mw | 18.46 | 13.98 | 23.75 |
| pwr_bias_mw (bias block, all five outputs) | 0.38 | 0.32 | 0.47 |
| ibda_ua / ibdb_ua / ibdrv_ua | 48.1 / 49.1 / 100.6 | 40.5 / 41.7 / 85.3 | 57.0 / 58.0 / 118.8 |
| a4_ok_9g5 / a4_ok_7g0 | 1 / 1 | 1 / 1 | 1 / 1 |
| b_fin_min_ghz | 3.30 (list's end) | 3.30 (list's end) | 3.30 (list's end) |
| b_fin_max_ghz | 5.00 (list's end) | 4.75 (5.00: B at 2.484 GHz, A divides) | 5.00 (list's end) |
| operating point | source stepping | source stepping | source stepping |
| wall time | 248 s | 264 s | 308 s |

Every point's crossings were read at every corner; no run fell back to a transient operating point (the
deck now turns that fallback off, so such a run fails). The band search needs 3.63 to 4.36 GHz: B covers
it at every corner with at least 9 % below (3.30) and 9 % above (4.75 at ss). Run 3 (same cells, 25 fF,
no rshunt) gave the same swings within 1 mVppd and powers within 0.01 mW (the cml2cmos figures moved with
the divider, which its own task changed between the runs), but its ss run's operating point fell back to
the transient: void (failure notes).

### Mismatch, ss, 4 fixed-seed samples, on the run-4 deck (18 min, one process)
Command: `signoff sim signoff/keelo.toml cml --corner ss --samples 4 -j 1 --out build/cml/mm_ss`

| sample | a4_swing_mvppd | drv_swing_mvppd | drv_duty_pct | cmos_duty_pct | B divides (GHz in) |
|---|---|---|---|---|---|
| 1 | 452 | 468 | 50.14 | 51.07 | 3.30, 3.45, 3.63 to 5.00; **not 3.50** (b_fin_min_ghz 3.63) |
| 2 | 386 | 433 | 50.35 | 50.04 | 3.30 to 5.00 |
| 3 | run failed: no operating point (gmin and source stepping failed; the transient fallback is off) | | | | |
| 4 | 464 | 478 | 49.87 | 51.65 | 3.30 to 5.00 |

Sample 1's 3.50 GHz chain run on to 24 ns (scratch copy of its deck): B still ran free at 2.27 and
2.18 GHz over 12 to 24 ns, so it is not a slow lock; its neighbours at 3.45 and 3.63 GHz (other
instances, other mismatch) divided. Sample 3's failed operating point was the divider's swallow latch
(nodes la, lb, swb, sw not converged): fixed in run 5.

### Run 5 (final): run 4 with the divider's power-up state held by .ic and the kicks on at the operating point
The divider's state nodes are held low through the operating point (the div bench's state s0) and the
300 uA kicks into A's and B's QP are on at t = 0 and off after 200 ps, so the operating point has latched
dividers. Sample 3's deck (seed 3, ss) on these cells now finds its operating point by dynamic gmin
stepping (scratch, plain ngspice with signoff's mismatch header): drv_swing 438 mVppd, duty 50.01 %,
B divides 3.30 to 5.00 GHz.

| figure | tt | ss | ff |
|---|---|---|---|
| a4_swing_mvppd | 650 | 435 | 746 |
| drv_swing_mvppd | 668 | 466 | 774 |
| drv_duty_pct | 50.00 | 50.00 | 50.00 |
| cmos_duty_pct | 49.68 | 50.19 | 50.13 |
| cmos_high_v / cmos_low_v | 1.246 / -0.030 | 1.204 / -0.030 | 1.310 / -0.033 |
| cmos_rise_ps / cmos_fall_ps | 53 / 44 | 96 / 70 | 34 / 32 |
| c_divclk_ff (cdiv_margin_ff) | 24.2 (10.9) | 21.6 (13.4) | 25.6 (9.4) |
| pwr_diva_mw / pwr_divb_mw | 2.85 / 1.15 | 2.16 / 0.84 | 3.58 / 1.51 |
| pwr_drv_mw / pwr_c2c_mw | 14.12 / 0.35 | 10.74 / 0.27 | 18.21 / 0.45 |
| pwr_cml_mw | 18.47 | 14.00 | 23.75 |
| pwr_bias_mw | 0.38 | 0.32 | 0.47 |
| ibda_ua / ibdb_ua / ibdrv_ua | 48.1 / 49.2 / 100.6 | 40.5 / 41.7 / 85.3 | 57.0 / 58.0 / 118.8 |
| a4_ok_9g5 / a4_ok_7g0 | 1 / 1 | 1 / 1 | 1 / 1 |
| b_fin_min_ghz / b_fin_max_ghz | 3.30 / 5.00 | 3.30 / 5.00 | 3.30 / 5.00 |
| operating point | source stepping | dynamic gmin | dynamic gmin |
| wall time (machine shared with other workers) | 276 s | 274 s | 215 s |

The divider's clock load moved between runs (24 to 28 fF) because its own task was changing it; the cml2cmos
figures move with it. At ss, 5.00 GHz divided in run 5 and not in run 4: the only difference for that
chain is how B starts (latched at the operating point against balanced and kicked 10 ps later), so near
its band edges B has more than one steady state, and which one it takes depends on how it starts. Sample
1's hole at 3.50 GHz is likely the same effect. Power at tt against the cells of 2026-12-21 on the same
real bias: driver 14.37 -> 14.12 mW, B 1.35 -> 1.15 mW, the CML chain 18.90 -> 18.47 mW.
