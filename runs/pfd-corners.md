# pfd: block bench at the three corners

Date: 2026-12-21. spice/pfd.spice (hand-drawn latches, final of that date), bench/pfd.sp.
Command, from the project root: `signoff sim signoff/keelo.toml pfd --corner C --out /tmp/keelo-pfd/so_C`
(C = tt, ss, ff; for tt the folder was /tmp/keelo-pfd/so). Nominal devices, no mismatch.

| figure | tt | ss | ff |
|---|---|---|---|
| on_up_ps / on_dn_ps (in phase, at VDD/2) | 475.79 / 475.79 | 660.34 / 660.33 | 346.83 / 346.82 |
| updn_skew_ps (UP rise - DN rise) | 0.00 | 0.00 | 0.00 |
| updn_fall_skew_ps | 0.00 | 0.01 | 0.01 |
| up_xrise_ps / up_xfall_ps (UPB crossing - UP crossing) | 3.42 / -2.72 | 4.76 / -2.24 | 1.65 / -1.14 |
| dn_xrise_ps / dn_xfall_ps | 3.42 / -2.72 | 4.76 / -2.23 | 1.65 / -1.14 |
| clk_up_ps (REF to UP) | 102.17 | 142.35 | 79.35 |
| reset_dly_ps (latch output to RST: NAND + delay cell + inverter) | 249.47 | 350.72 | 181.56 |
| pfd_pwr_mw (in phase, 250 MHz, 10 fF loads) | 0.353 | 0.313 | 0.403 |
| gain_err_ps (REF 200 ps ahead: up - dn - 200) | -0.26 | -0.39 | -0.18 |
| gain_err_fb_ps (FB 200 ps ahead) | -0.27 | -0.40 | -0.19 |
| gain_err_10_ps (REF 10 ps ahead: up - dn - 10) | 0.02 | 0.04 | 0.02 |

Earlier the same day, the first version (kit flip-flops sg13g2_dfrbp_1, NOR of Q_N, dlygate4sd1 + inv
reset) gave on-time 428.66 / 606.59 / 309.83 ps (tt/ss/ff) and gain_err_ps 0.33 / 0.42 / 0.30 through the
same command; it was replaced because of its mismatch (runs/pfd-mismatch.md).

Frequency detection (scratch deck /tmp/keelo-pfd/w/fd.sp, tt, `ngspice -b fd.sp`, not in the repository):
REF 250 MHz against FB 200 MHz with 500 ps pulses, 20 to 200 ns: mean UP 0.453 of VDD, mean DN 0.095
(reset pulses only); inputs swapped: UP 0.094, DN 0.452. The detector drives the right way and is symmetric.
