# bias: block bench at the three corners, and the V/R loop's stability

Date: 2026-12-21. spice/bias.spice, bench/bias.sp (final of that date).
Command, from the project root: `signoff sim signoff/keelo.toml bias --corner C --out /tmp/keelo-bias/so_C`
(C = tt, ss, ff).

| figure | tt | ss | ff |
|---|---|---|---|
| ibcp_ua | 20.009 | 16.944 | 23.641 |
| ibvco_ua / ibda_ua / ibdb_ua | 50.023 | 42.361 | 59.103 |
| ibdrv_ua | 100.05 | 84.721 | 118.21 |
| vr_err_pct (IBCP against (VDD/2)/R of a lone rppd of RR's size) | 0.99 | 1.01 | 1.34 |
| ibias_pwr_mw (own, outputs not counted) | 0.0613 | 0.0568 | 0.0698 |
| off_leak_na (PD = 1, largest output) | 0.23 | 13.74 | 0.17 |
| off_pwr_uw (PD = 1, whole block) | 0.0048 | 0.096 | 0.0013 |
| comply_pct (largest output change, 0.4 V to 0.7 V at the output) | 2.04 | 1.93 | 2.10 |
| start_err_pct (at 2 us) / start_ok | 0.002 / 1 | 0.001 / 1 | 0.001 / 1 |
| start_us (PD falling to IBDRV within 1 %) | 0.077 | 0.098 | 0.064 |

The outputs move -15.3 % (ss) and +18.2 % (ff) against tt; vr_err_pct stays at 1.0 to 1.3 %, so the
whole move is VDD and rppd (corner and temperature), as the V/R law asks. The 1 % offset is the output
sitting at the receiver diode's 0.42 V where RR's mirror sits at VDD/2 (channel-length modulation).

V/R loop gain (scratch deck /tmp/keelo-bias/w/lg_<c>.sp, loop broken at the amplifier's X input by 1 MH / 1 F,
`ngspice -b`): DC 42.4 / 39.3 / 44.9 dB, unity gain 35.7 / 26.7 / 45.8 MHz, phase margin 68.0 / 71.4 / 64.6 deg
(tt / ss / ff).

Output noise (scratch .noise, tt, IBVCO into 0.5 V): 15.0 pA/rtHz at 100 kHz, 8.4 at 1 MHz, 7.5 at 10 MHz,
4.1 at 100 MHz. A 50 kohm / 2 pF filter on the output gates was tried and dropped: it lowered 10 MHz to
3.8 pA/rtHz but raised 100 kHz to 20.8 and 1 MHz to 11.2 (its resistor's own noise below the corner).
