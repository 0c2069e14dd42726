# cp + lpf: block benches cpclamp and cprecover at the three corners

Date: 2026-12-21. spice/cp.spice (final of that date: steering gates 0.15u/0.3u a unit) and spice/lpf.spice
(C2 = 0.05 pF), bench/cpclamp.sp, bench/cprecover.sp. Command, from the project root:
`signoff sim signoff/keelo.toml BENCH --corner C --out /tmp/keelo-cp/so_BENCH_C` (C = tt, ss, ff).
Nominal devices, no mismatch. IBIAS from an ideal 20 uA source in the deck at every corner.

## cpclamp (EN = 0, CLAMP = 1; VCTRL and C1 preset at 0.1 V and at 1.1 V; levels the mean of the two starts)

| figure | tt | ss | ff |
|---|---|---|---|
| clamp_mid_v / clamp_lo_v / clamp_hi_v (V) | 0.60049 / 0.45043 / 0.75099 | 0.57255 / 0.43000 / 0.71544 | 0.62901 / 0.47151 / 0.78692 |
| clamp_mid_err_mv / lo / hi (against VDD/2 + {0, -0.15, +0.15} V) | 0.49 / 0.43 / 0.99 | 2.55 / 10.00 / -4.56 | -0.99 / -8.49 / 6.92 |
| clamp_mid_lad_mv / lo / hi (against 4/8, 3/8, 5/8 of VDD) | 0.49 / 0.43 / 0.99 | 2.55 / 2.50 / 2.94 | -0.99 / -0.99 / -0.58 |
| clamp_settle_us (worst of six runs, to within 2 mV) | 0.49 | 0.85 | 0.39 |

The ladder is ratiometric (rppd string VDD to VSS), so its steps are +-VDD/8, +-142.5 mV at ss and +-157.5 mV at
ff: the *_err_mv figures at ss and ff carry that 7.5 mV; the *_lad_mv figures are the buffer's own error.

## cprecover (DC figures: VCTRL forced by a source, .op; recovery: 1 ns UP (DN) pulses every 4 ns)

| figure | tt | ss | ff |
|---|---|---|---|
| iup_t0_ua / idn_t0_ua | 32.043 / 32.048 | 31.571 / 31.678 | 32.524 / 32.514 |
| iup_t15_ua / idn_t15_ua | 92.108 / 92.111 | 90.776 / 90.832 | 93.479 / 93.462 |
| mm_lo_pct / mm_mid_pct / mm_hi_pct (worse of T = 0, 15) | 0.029 / 0.011 / 0.288 | 0.135 / -0.273 / -0.319 | 0.048 / 0.036 / 0.213 |
| iup_rail_pct (UP at VCTRL = 0 over UP at VDD/2) / idn_rail_pct (DN at VDD) | 78.5 / 105.1 | 79.2 / 104.8 | 77.6 / 105.5 |
| recover_lo_us / recover_hi_us (T = 0, C1 from 0 V / VDD to VDD/2) | 1.95 / 1.73 | 2.04 / 2.07 | 1.73 / 1.46 |
| recover_lo_t15_us / recover_hi_t15_us | 0.85 / 0.72 | 0.96 / 0.89 | 0.72 / 0.62 |

Wall time of one cprecover run: 7 to 8 minutes with one other ngspice run beside it (most of it in the four
recovery transients, each stopped where C1 crosses VDD/2); cpclamp about 2 minutes. Both tables are from the final netlist.

## Earlier sweep, same commands, steering gates 0.4u/0.8u a unit (superseded the same day)
cprecover tt / ss / ff: mm_hi_pct 0.200 / -0.196 / 0.175, mm_mid_pct 0.014 / -0.263 / 0.038, iup_rail_pct
78.2 / 78.7 / 77.5, recover_lo_us 2.25 / 2.36 / 2.18, recover_hi_us 1.89 / 2.33 / 1.55, recover_lo_t15_us
0.92 / 1.03 / 0.82, recover_hi_t15_us 0.79 / 0.95 / 0.67. Replaced because of the lock charge (runs/cp-scratch.md).
Before that, with one shared steering gate for all legs (3u/6u), cprecover tt gave mm_hi_pct -2.0 and
mm_lo_pct 1.1 at T = 15 (switch drop 0.13 V at 92 uA against the replica's at 32 uA), and an earlier
single-ended amplifier output could not swing VBPA low enough at VCTRL = 0.9 V (mm_hi_pct -4.2 at T = 15).

## 2026-12-22: the pump benches on the real bias (design review, L-6), after the L-1 changes

bench/cpclamp.sp and bench/cprecover.sp now take IBIAS from the `bias` block's IBCP output; the block's other
outputs each drive its block's own input diode (vco 4u/1u x2, cmldiv2 A 0.4u/0.13u, cmldiv2 B 1u/0.13u,
clkdrv 24u/0.5u x4), so the bias block sits at the loop's operating point. spice/cp.spice as of this date
(per-leg steering drive, off legs static; runs/cp-spe.md). Command, from the project root:
`signoff sim signoff/keelo.toml BENCH --corner C --out build/pump/BENCH_C` (C = tt, ss, ff). Nominal devices.
The V/R reference gives IBCP = (VDD/2)/RR: about 20 uA at tt, 16.7 uA at ss and 23.8 uA at ff (Icp at T = 0
below), where the earlier table fed 20 uA at every corner.

Netlists: the tt and ff runs of both benches were made on the 2026-12-22 cp with its drive chains' pass gates
at half the final inverter's width ("v2" in runs/cp-spe.md); the ss runs on the final netlist (pass gates at
three eighths). The change is in the steering drive alone: with EN = 0 (cpclamp) and in the .op figures of
cprecover every drive gate is static, so those figures do not depend on it; the recovery runs' 1 ns pulses
move by a few ps of drive delay. Not rerun at tt and ff on the final netlist.

| figure | tt | ss | ff |
|---|---|---|---|
| clamp_mid_lad_mv / lo / hi (row +-5) | 0.48 / 0.42 / 0.98 | 1.98 / 1.91 / 2.41 | -0.67 / -0.67 / -0.23 |
| clamp_settle_us (row <= 2) | 0.49 | 0.96 | 0.34 |
| iup_t0_ua / idn_t0_ua | 31.92 / 31.92 | 26.73 / 26.77 | 38.13 / 38.12 |
| iup_t15_ua / idn_t15_ua | 91.75 / 91.75 | 76.87 / 76.92 | 109.59 / 109.58 |
| mm_lo_pct / mm_mid_pct / mm_hi_pct | 0.029 / 0.011 / 0.287 | 0.111 / -0.076 / 0.170 | 0.039 / 0.029 / 0.263 |
| iup_rail_pct / idn_rail_pct (rows >= 50) | 78.5 / 105.1 | 79.3 / 104.8 | 77.5 / 105.2 |
| recover_lo_us / recover_hi_us (rows <= 2.5) | 1.55 / 1.48 | 2.06 / 2.08 | 1.20 / 1.13 |
| recover_lo_t15_us / recover_hi_t15_us | 0.82 / 0.73 | 1.10 / 1.04 | 0.62 / 0.55 |

The first cprecover run at ss (on v2) was stopped by signoff after 30 minutes with its .op figures printed
(those in the table: the .op part does not depend on the drive) and its four recovery runs unfinished, on a
machine running about eleven simulations on eight cores; the ss recovery figures come from a second run on
the final netlist, `--out build/pump/cprecover_ss2`.
The recovery is faster than in the table above (tt recover_lo 1.55 against 1.95 us) with the same Icp at tt;
the cause was not looked for.
