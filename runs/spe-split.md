# spe under mismatch: which devices spread it (2026-12-23, 09:40 to 11:15 UTC)

Row spe (at most +-25 ps for every sample at six points) and spe_3sigma (VDD/2, T = 5) missed in CI run H on
the f1 pump (runs/pfdcp-bench.md section 8), and the six points of a sample moved together. This record
splits the spread by device group, on the pump of variant vb (runs/model-match.md section 7: f1 with its
PMOS current devices back at l = 4u), which is the pump taken for the next CI run.

## 1. vb through the pfdcp bench at tt

`signoff sim signoff/keelo.toml pfdcp --corner tt --samples 16 -j 8 --out build/vb-pfdcp-tt` (worktree of
main f38c97b with vb's spice/cp.spice; 09:38 to 09:48 UTC):

| figure (tt, 16 samples) | f1 (CI run H) | vb |
|---|---|---|
| spe, 96 values | -26.9 to +34.1 ps, 6 outside +-25 | -25.4 to +32.1 ps, 6 outside |
| spe_3sigma (spe_mid mean +- 3 sigma) | -24.4 to +39.9 ps | -22.7 to +38.6 ps |
| spur | met | -66.9 dBc at worst, met |

So vb, chosen for model_match, leaves spe where f1 had it: the PMOS current devices do not set the spread.

## 2. The split

Method (scratch, not a bench): for each of the 16 tt samples of section 1, the sample's own header (kit
corner tt with mismatch, `.option seed=N`) and netlist, with the kit's per-instance switch `mm_ok=0` added to
every MOS instance outside one group, so that only that group carries mismatch. The pump deck of
bench/pfdcp.py (its `run_pump` and `point_result`, unchanged) at VCTRL = VDD/2, T = 0 and T = 5. Turning
instances off moves the later instances' random draws, so a group's samples are not the full run's samples;
the spreads are compared as variances (they should add up to the full run's). 16 samples give sigma to
about +-18 %.

| mismatch only in | spe at VDD/2, T = 0: mean / sigma (ps) | VDD/2, T = 5: mean / sigma |
|---|---|---|
| everything (check: equals the bench's sample values, e.g. sample 12 spe_mid 20.52) | 8.83 / 17.62 | 7.97 / 10.21 |
| the pump (cp and its standard cells) | 8.88 / 13.15 | 5.72 / 11.73 |
| the PFD (pfd and its cells) | 6.87 / 3.70 | 5.57 / 3.70 |
| the bias block | 6.87 / 0.08 | 5.64 / 0.08 |
| within the pump: the steering switches (xuo, xud, xdo, xdd, xrs) | 12.32 / 12.53 | 8.95 / 8.95 |
| the leg drivers (pass gates and inverters) | 6.99 / 1.85 | 5.61 / 1.37 |
| the current devices (UP units, DN sinks, mirrors, replica) | 6.58 / 1.77 | 5.43 / 1.77 |
| A1 (the dummy's follower) | 7.47 / 1.24 | 6.20 / 1.25 |
| A2 (current matching) | 6.98 / 0.11 | 5.73 / 0.15 |
| A3 and the clamp's ladder taps | 7.09 / 0.62 | 5.70 / 0.39 |
| the trim legs' gate switches (xg*) | 6.88 / 0.06 | 5.64 / 0.01 |
| the pump's standard cells (the legs' NAND3 gates, trim and clamp decoding) | 7.27 / 4.93 | 5.61 / 3.14 |
| switches: UP to VCTRL (xuo) | 8.14 / 3.63 | 6.53 / 2.85 |
| switches: UP to the dummy (xud) | 5.64 / 4.05 | 4.63 / 3.18 |
| switches: DN from VCTRL (xdo) | 6.05 / 8.08 | 4.85 / 5.78 |
| switches: DN from the dummy (xdd) | 7.66 / 7.39 | 6.32 / 5.25 |
| switches: the replica's always-on gates (xrs) | 7.13 / 0.49 | 5.87 / 0.55 |
| switches: the NMOS halves of the four legs' gates | 6.89 / 14.90 | 2.81 / 9.63 |
| switches: the PMOS halves | 5.88 / 3.47 | 4.42 / 2.45 |
| PFD: the input buffers (XI*) | 7.36 / 2.68 | 6.09 / 2.66 |
| PFD: the latches and output stages (XU*, XD*) | 6.58 / 2.25 | 5.27 / 2.28 |
| PFD: its standard cells (reset path) | 6.93 / 0.06 | 5.64 / 0.02 |
| none (no MOS mismatch) | 6.88 / 0.06 | 5.64 / 0.01 |

**The spread is the steering switches' NMOS halves** (w = 0.15u, l = 0.13u, m = 8 in the always-on leg),
the DN side's most. At VDD/2 the NMOS half of each transmission gate has about 0.1 V of overdrive (its
source at 0.6 V), so its conductance, and the switch's voltage drop at the leg's current, move steeply with its
threshold. The kit's mismatch model (sg13g2_moslv_mod_mismatch.lib) draws delvto with sigma 3.9 mV um /
sqrt(m w l) (10 mV for these 8 fingers), and also w and l with sigma 4 nm and 2 nm a instance, not divided
by m: 2.7 % of w and 1.5 % of l on a minimum switch, shared by all of its fingers. The PFD (3.7 ps) and the
legs' NAND3 gates (3.1 to 4.9 ps, a timing skew between the UP and DN paths) come next; the current
devices, A1, A2 and the bias are small.

## 3. Larger switches (scratch, tt; mismatch on everywhere; 16 samples at VDD/2)

Every steering switch (and the replica's copies) k times wider, the leg drivers' widths (pass gates and
inverters) times d:

| k, d | T = 0: mean / sigma | T = 5: mean / sigma |
|---|---|---|
| 1, 1 (vb) | 8.83 / 17.62 | 7.97 / 10.21 |
| 4, 1 | -1.08 / 8.65 | -2.63 / 6.50 |
| 8, 1 | 8.17 / 9.82 | 2.98 / 8.10 |
| 4, 2 | -9.93 / 8.60 | -10.62 / 6.59 |
| 8, 3 | -58.40 / 9.04 | -53.56 / 7.61 |

Wider switches halve the spread, but move the balance with no mismatch at the window's edges, where only
one half of each gate conducts and the moment of the leg's crossing carries the charge. With no mismatch
(mm_ok = 0 everywhere; the seven points of the bench, spe in ps at VCTRL 0.30 / VDD/2 / VDD - 0.30 V at T = 0, the
same at T = 15, and VDD/2 at T = 5), p = the pass gates' width against the vb design's 3/8 of the final
inverter:

| variant | tt | ss | ff |
|---|---|---|---|
| vb | 5.5, 10.8, -1.1; -2.0, 7.6, -3.1; 6.6 | 5.7, 21.1, -11.1; 1.3, 16.3, -10.0; 15.2 | 1.6, 0.3, -1.3; -6.2, -2.2, -3.7; -2.7 |
| k 4, d 2, p 1 | 38.1, -13.0, 23.0; 26.9, -15.3, 18.7; -16.4 | 21.7, -5.4, 11.1; 12.9, -7.7, 6.7; -9.9 | 31.3, -29.9, 21.6; 20.9, -30.4, 20.2; -31.1 |
| k 4, d 2, p 0.83 | 108.6, -6.7, 74.0; 92.9, -8.9, 67.2; -10.1 | 80.1, -0.5, 57.9; 68.7, -3.2, 51.7; -5.4 | 97.7, -18.5, 74.2; 83.2, -20.6, 70.3; -21.1 |
| k 4, d 2, p 0.67 | 203.4, 4.9, 149.7; 184.5, 1.7, 135.0; 0.5 | 170.9, 7.6, 124.0; 156.6, 4.5, 114.9; 2.4 | 186.4, -2.3, 149.2; 167.8, -5.5, 136.9; -6.2 |
| k 4, d 2, p 1.15 | -3.5, -17.8, -10.8; -14.3, -19.6, -13.1; -21.1 | -15.8, -8.6, -17.4; -23.8, -10.7, -22.0; -13.1 | -8.5, -37.3, -12.9; -19.2, -37.5, -13.1; -38.2 |
| k 4, d 2, p 1.3 | -37.4, -22.0, -34.9; -49.7, -23.8, -38.3; -25.0 | -45.8, -12.2, -39.4; -53.8, -13.6, -44.1; -15.8 | -43.5, -43.5, -38.9; -53.7, -43.6, -39.7; -44.2 |
| k 2, d 1.4, p 1 ("A") | 7.2, 2.9, 2.3; -0.7, 1.0, -2.3; -0.6 | 2.3, 8.5, -2.2; -1.2, 7.7, -5.8; 4.8 | 2.2, -7.1, -1.5; -5.4, -8.4, -4.0; -9.3 |
| k 2, d 1.4, p 1.15 | -10.4, 3.9, -7.6; -16.3, 1.7, -11.5; 0.1 | -11.1, 12.4, -10.8; -13.4, 10.9, -13.8; 7.6 | -15.2, -8.3, -11.8; -21.5, -9.7, -14.5; -10.6 |

Variant A (k 2, d 1.4) keeps the balance within +-9.3 ps with no mismatch at all three corners (vb: up to
+21.1 at ss), and under mismatch (16 samples, all seven points):

| A | spe (96 values) | spe_mid mean / sigma | mean +- 3 sigma |
|---|---|---|---|
| tt, 16 samples | -20.0 to +28.3 ps, 1 outside +-25 | 5.67 / 8.11 | -18.7 to +30.0 |
| ss, first 8 samples (the run was stopped there for the CI's runs) | -31.1 to +49.7 ps, 9 outside | 14.21 / 15.93 | -33.6 to +62.0 |

So wider switches are not enough: at ss the spread stays near 16 ps at VDD/2. What the steering needs is a
switch whose drop does not move steeply with its threshold at mid-window (at ss and 125 C the NMOS half has
next to no overdrive there), or a leg whose charge does not depend on that drop. Not tried yet: switch gates
driven beyond the rails, NMOS and PMOS halves sized for equal conductance at VDD/2, a leg whose source and
sink nodes are held by the dummy's follower in both states, and larger PFD input buffers and leg gates for the
other 5 ps.

The next CI run takes vb (model_match), with spe and spe_3sigma on signoff/pending.
