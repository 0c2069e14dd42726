# Keelo datasheet (first cut)

Every figure names the run that made it. "signoff sim BENCH --corner C" means
`signoff sim signoff/keelo.toml BENCH --corner C` on the schematics (no block is drawn yet); "scratch"
means a plain ngspice deck outside the repository, recorded under runs/. The locked rows and their
figures from CI's `signoff run` are in the README's table. `make datasheet` (figures collected with their
sources, and the area report) is not built yet: this page is written by hand.

## Product

| | |
|---|---|
| Reference | 250 MHz |
| Oscillator | 8.0 GHz LC, 16 bands, MOS varactor, Kvco > 0 |
| Forwarded clock | 4.0 GHz CML into the link load (250 fF a side, 100 ohm differential) |
| Feedback divider | Larsson programmable divide-by-P, P = 5..15; the loop uses P = 8, N = 32 |
| Supply, temperature | 1.2 V +- 5 %, -40 to 125 C; corners tt (1.2 V, 27 C), ss (1.14 V, 125 C, wcs passives), ff (1.26 V, -40 C, bcs passives) |

## Blocks: measured figures

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| vco | lowest / highest frequency over bands and window, settled (GHz) | 7.388 / 8.748 | 7.280 / 8.794 | 7.413 / 8.606 | signoff sim vco, settled bench of 2026-12-22 (runs/vco-bands.md) |
| vco | worst adjacent-band overlap (%) | 52.1 | 45.9 | 56.9 | signoff sim vco |
| vco | Kvco over the bands (MHz/V), window edges' secant | 226 to 375 over all corners | | | signoff sim vco |
| vco | time to settle within 0.5 MHz from a cold start, band 7 (ns) | 38 to 83 | 92 | 56 | scratch, 600 ns runs (runs/vco-settle.md) |
| vco | drift over the last 100 ns of 600 (MHz) | 0.001 to 0.004 | 0.001 | 0.005 | scratch (runs/vco-settle.md) |
| divider | wrong words, 5..15 at 2.3 GHz, two power-up states | 0 | 0 | 0 | signoff sim div (runs/div-bench.md) |
| divider | wrong words at 2.8 GHz with every wire load doubled, from an ideal clock with 40 ps edges; through cml2cmos (103 / 71 ps edges at ss) the divider miscounts at 2.8 GHz | | 0 | | signoff sim div --at fin=2.8G --at wlf=2 (runs/div-fmax-ss.md) |
| divider | power at 2.3 GHz, P = 8 (mW) | 0.368 | 0.304 | 0.430 | signoff sim div (runs/div-fmax-ss.md) |
| cmldiv2 A | input range with its full load (GHz) | 6.5 to 10.5 (points tried) | 6.5 to 10.0 | 6.0 to 10.5 (points tried) | scratch (runs/cml-corners.md) |
| cmldiv2 B | input range from a free-running start, the tank's swing ramped from zero over 30 ns, driven by A on the real bias, FB counted (GHz at B's input; the same at ss with bcs passives, ff with wcs passives, ss at -40 C and ff at 125 C, 1.14 V) | 3.6 to 4.5 | 3.6 to 4.5 | 3.6 to 4.5 | make cml-start, 2026-12-25, the list's ends (runs/cml-start.md section 3) |
| cmldiv2 B | the same start on the real oscillator at ss with bcs passives: bands 8 to 12 at VMID and band 11 at VDD (tank GHz) | | 7.930 to 8.218 | | make cml-start (runs/cml-start.md section 3) |
| cmldiv2 B | input range held from a start latched at the operating point, on the real bias, driven by A (GHz) | 3.30 to 5.00 | 3.30 to 5.00 | 3.30 to 5.00 | signoff sim cml --samples 0, 2026-12-25, the list's ends (runs/cml-start.md section 4) |
| clkdrv | swing into the link load, real bias (mVppd) | 668 | 469 | 774 | signoff sim cml --samples 0, 2026-12-25 (runs/cml-start.md section 4) |
| clkdrv | duty cycle, nominal (%) | 50.00 | 50.00 | 50.00 | signoff sim cml --samples 0 |
| clkdrv | duty, 16 mismatch samples, mean -+ 3 sigma (%), the driver before its change for the real bias | 48.95 to 51.06 | 48.74 to 51.29 | 48.98 to 51.05 | signoff sim cml --samples 16 (runs/cml-mismatch.md) |
| clkdrv | duty at the link load from the settled tank's swing, 16 samples: min to max; mean -+ 3 sigma (%) | 49.26 to 50.43; 49.15 to 50.92 | 49.00 to 50.63; 48.80 to 51.32 | 49.34 to 50.39; 49.25 to 50.81 | CI run R (duty bench; mean -+ 3 sigma with the sample sigma from its values) |
| clkdrv | swing at the link load, 16 samples, min to max (mVppd) | 645.2 to 672.6 | 481.8 to 515.2 | 741.4 to 770.0 | CI run R (duty bench) |
| cml2cmos | duty into the real divider (%) | 49.91 | 50.18 | 50.33 | signoff sim cml --samples 0, 2026-12-25 (runs/cml-start.md section 4) |
| cml2cmos | rise / fall into the divider, 10 to 90 % (ps) | 58.6 / 47.2 | 103.1 / 71.2 | 40.4 / 36.6 | signoff sim cml --samples 0, 2026-12-25 (runs/cml-start.md section 4) |
| pfd | on-time, UP and DN (ps) | 476 | 661 | 347 | signoff sim pfd (runs/pfd-buffers.md) |
| pfd | balance shift, 40/40 against 40/250 ps edges (ps) | 8.71 | 14.51 | 1.43 | signoff sim pfd (runs/pfd-buffers.md) |
| pfd | UP/DN width difference, 3 sigma (ps), before the input buffers | 4.7 | 6.3 | 4.4 | scratch, 32 / 48 / 16 samples (runs/pfd-mismatch.md) |
| bias | IBCP / IBVCO / IBDRV (uA) | 20.0 / 50.0 / 100.1 | 16.9 / 42.4 / 84.7 | 23.6 / 59.1 / 118.2 | signoff sim bias (runs/bias-corners.md) |
| cp | Icp at T = 0 and 15, UP / DN (uA), ideal 20 uA bias | 32.0 / 92.1 | 31.6 / 90.8 | 32.5 / 93.5 | signoff sim cprecover (runs/cp-benches.md) |
| cp | Icp at T = 0 on the real bias (uA) | 31.9 | 26.6 | 38.4 | signoff sim cprecover on the f1 pump (runs/cp-spe2.md) |
| cp + pfd | static phase error with no mismatch at VCTRL 0.30 / VDD/2 / VDD - 0.30, T = 0; the same at T = 15 (ps); pump of issue 19 (switch halves sized per side) | +4.0 / +3.2 / +4.4; -2.3 / +2.2 / +3.2 | +3.6 / +6.9 / -4.5; +0.3 / +7.1 / -2.4 | +0.0 / -4.4 / +3.9; -7.0 / -5.7 / +1.6 | signoff sim pfdcp --samples 0, 2026-12-24 05:02 to 05:10 UTC (runs/pump-balance.md; row spe_nominal; the vb pump: +1.1 / +7.0 / -0.9, +12.1 at ss VDD/2) |
| cp | Iup - Idn at VCTRL 0.30, VDD/2, VDD - 0.30 (%) | 0.03 / 0.01 / 0.29 | 0.13 / -0.27 / -0.32 | 0.05 / 0.04 / 0.21 | signoff sim cprecover |
| cp | clamp levels 3/8, 4/8, 5/8 VDD, error (mV), real bias | 0.42 / 0.48 / 0.98 | 1.91 / 1.98 / 2.41 | -0.67 / -0.67 / -0.23 | signoff sim cpclamp (runs/cp-benches.md) |
| cp | current at the rail, UP / DN (% of mid), real bias | 78.5 / 105.1 | 79.3 / 104.8 | 77.5 / 105.2 | signoff sim cprecover |
| cp (vb pump) | late share of a 20 ps lead step's charge, worst of six points (%) | 0.96 | 1.74 | 0.38 | CI run I (pumpstep; f1 in run H: 0.68 / 1.18 / 0.29; the S-1 pump in run G: 1.50 / 3.93 / 0.46) |
| cp (vb pump) | drift of the charge a cycle after the pulses start, worst (fC) | 0.0021 | 0.0085 | 0.0026 | CI run I (pumpstep) |
| cp (pump of issue 19) | late share of a 20 ps lead step's charge, worst of six points (%), the bench's window (from the third cycle) | 0.99 (1.21) | 1.73 (1.91) | 0.77 (0.77) | signoff sim pumpstep --samples 0, each point, 2026-12-24 05:07 to 06:35 UTC (runs/pump-balance.md section 5) |
| cp (pump of issue 19) | drift of the charge a cycle after the pulses start, worst (fC) | 0.0087 | 0.0224 | 0.0054 | the same runs |
| cp (f1 pump) | zero-lead charge at 0.30 V, T = 0 / 15, in ps of lead (no mismatch) | 2.0 / -2.3 | 5.6 / 3.6 | -3.6 / -8.0 | signoff sim pumpstep at reltol 3e-4 (runs/cp-spe2.md, section 3) |
| cp + pfd (vb pump) | static phase error under mismatch, six points, 16 samples (ps) | -25.4 to +32.1 | -48.1 to +49.0 | -18.5 to +12.3 | CI run I (pfdcp); unmet at tt and ss (runs/spe-split.md) |
| cp + pfd (vb pump) | static phase error at VDD/2, T = 5, mean +- 3 sigma (ps) | -22.7 to +38.6 | -29.2 to +61.9 | -19.5 to +16.1 | CI run I (pfdcp); unmet at tt and ss |
| cp + pfd + vco | reference spur at 8 GHz, worst of 16 samples (dBc) | -66.9 | -65.3 | -69.4 | CI run I (pfdcp) |

## The loop model at each corner (after the logic's calibration)

Run M: the model bench, `signoff sim signoff/keelo.toml model --corner C` (2026-12-22, 05:32 to 06:02 UTC,
the block decks of bench/blockfit.py on the cells of commit 46d0764; runs/model-params.md), and
model/build/keelo_model of commit 46d0764 (logic and model as committed) run again by hand on those three
parameter files at the three targets: the same figures to the printed digit. Each column is one cold start
of the model around the Verilated keelo_ctrl at REF = target / 32 and P = 8: the logic's band search,
trim and release, then lock. bw, peaking, fc and phase margin come from the linearised loop at the
calibrated point (Icp and Kvco where the loop settled); the step is 50 ps on REF; relock is a band
override to the nearest band that misses the target by more than 1 % (VCTRL rails), 10 us, and back.

| Figure | tt 7.8 / 8.0 / 8.2 GHz | ss 7.8 / 8.0 / 8.2 GHz | ff 7.8 / 8.0 / 8.2 GHz |
|---|---|---|---|
| band, trim (logic) | 10, 5 / 8, 5 / 5, 5 | 9, 5 / 7, 5 / 5, 5 | 10, 7 / 7, 5 / 4, 6 |
| KCOUNT (count difference at VMID -+ 0.15 V over 2048 cycles) | 27 / 27 / 26 | 28 / 27 / 28 | 24 / 26 / 25 |
| VCTRL in lock (V) | 0.557 / 0.709 / 0.579 | 0.473 / 0.529 / 0.573 | 0.661 / 0.667 / 0.624 |
| Icp (uA) | 51.6 / 52.5 / 51.7 | 42.4 / 43.0 / 43.5 | 71.7 / 62.2 / 66.7 |
| Kvco at lock (MHz/V) | 348 / 324 / 384 | 392 / 410 / 362 | 297 / 310 / 338 |
| unity-gain fc (MHz), phase margin (deg) | 2.20, 64.9 / 2.09, 65.2 / 2.41, 64.4 | 2.26, 65.3 / 2.39, 64.8 / 2.15, 65.8 | 2.33, 63.5 / 2.12, 63.7 / 2.44, 63.4 |
| -3 dB bandwidth (MHz; row 2 to 5) | 3.37 / 3.17 / 3.75 | 3.50 / 3.73 / 3.29 | 3.60 / 3.24 / 3.80 |
| peaking (dB; row <= 1.5) | 1.14 / 1.18 / 1.07 | 0.93 / 0.90 / 0.97 | 1.32 / 1.41 / 1.28 |
| time from reset to locked (us) | 59.9 / 58.4 / 57.0 | 59.9 / 58.4 / 57.0 | 59.9 / 58.4 / 57.0 |
| 50 ps step: undershoot (%), its time (us), within 5 % from (us) | 12.7, 0.26, 0.63 / 13.1, 0.28, 0.66 / 12.1, 0.23, 0.58 | 10.8, 0.25, 0.63 / 10.6, 0.24, 0.60 / 11.1, 0.27, 0.66 | 14.5, 0.24, 0.57 / 15.2, 0.27, 0.62 / 14.3, 0.23, 0.56 |
| relock after a band change (us; stretch row <= 5) | 1.86 / 1.74 / 1.61 | 1.90 / 2.08 / 2.08 | 1.50 / 1.24 / 1.38 |

Block figures the model ran on (run M): Icp at T = 0 / 4 / 15 31.9 / 47.9 / 91.8 uA (tt), 26.8 / 40.1 /
76.9 (ss), 38.1 / 57.2 / 109.6 (ff); R1 26.0 / 29.2 / 23.2 kohm, C1 16.0 / 17.6 / 14.4 pF, C2 (all on
VCTRL beside C1: the filter's 75 fF, the pump's and the oscillator's VCTRL input) 0.70 / 0.68 / 0.73 pF
(tt / ss / ff): the ripple pole sits at about 9 MHz at tt against the plan's 12.6 MHz, since the plan's
C2 left the varactor's share out. PFD on-time 476 / 661 / 347 ps, no dead zone down to 2 ps; divider
delay 174 / 248 / 129 ps; clamp levels within 1 mV of their ladder values at tt. Icp x R1 at T = 5 is
1.36 / 1.26 / 1.44 V (tt / ss / ff), that is 1.14 / 1.10 / 1.14 times VDD: within 3 % of tt's ratio, as
DR-2 asks of the V/R reference.

The model against the transistors on the same 200 ps step (DR-8; the loop bench's comparison with its
settling run): docs/model_step.png, CI run G at tt (the S-1 pump). model_err_pct 5.72 / 11.32 / 5.75 % at
tt / ss / ff in CI run I on the vb pump (met); 6.86 / 22.10 / 5.66 % in run H on the f1 pump, unmet at ss
(runs/model-match.md sections 7 and 8); 2.37 / 15.49 / 7.49 % in run G on the S-1 pump, and 47.5 / 52.4 /
31.7 % (run C) before the pump's memory (design review, S-1) and the settling run's numerics (S-7) were
fixed. Run I's model bench on the vb pump: bandwidth 3.23 / 3.76 / 3.84 MHz and peaking 1.20 / 1.00 /
1.42 dB at the worst target (the table above is run M, on an earlier pump).

- Loop filter C2 is 0.05 pF: the pump's own 0.4 to 0.45 pF on VCTRL makes up the plan's 0.5 pF.
- Clamp levels are fractions of VDD (3/8, 4/8, 5/8), that is VMID -+ 0.15 V at 1.2 V.
- The pump takes IBCP = 20 uA and makes its 4 uA unit and its amplifiers' bias from it.
- The pump's dummy follower A1 drives 384 uA (tails 16 uA) and A2's Cc is 1 pF, so that no node in the
  charge path is slow (design review, S-1): +0.43 mW at tt; the pump's NMOS sinks and tails run at four
  times W/L in the same area (f1), out of triode at the window's low edge, and its PMOS devices at l = 4u
  (vb); power in lock 23.02 mW at tt (CI run I).

## Not yet measured

Jitter (the model's noise sources and make budget), the logic's flow, the divider's layout: all on
signoff/pending. The static phase error under mismatch is measured (the pfdcp bench, 16 samples a corner)
and fails at tt and ss (signoff/pending spe and spe_3sigma).
