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
