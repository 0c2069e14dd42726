# The pump's late charge at ss and its static phase error (design review of the second landing, S-1 and spe)

Date: 2026-12-23, 03:54 to 06:10 UTC. Helper "cp2". Scratch in build/cp2/ (not committed). The machine ran
other workers' simulations beside these the whole time (load 1.4 to 9). "Base" is spice/cp.spice of 6a528a1
(the S-1 pump, commit 823ad35's circuit); "f1" is the circuit now in spice/cp.spice.

## Method

- Scratch transients (`exp.py NAME CORNER PT CPFILE [NPRE NPOST]`): bench/pumpstep.sp as it stands, one point,
  with the kit's corner sections written as signoff writes them (tt 27 C 1.2 V typ; ss 125 C 1.14 V wcs; ff
  -40 C 1.26 V bcs), the cells of signoff run build/lead/ps_ss1r with the cp subcircuit replaced, and
  signoff's .spiceinit. Checked against signoff: base at ss, pt = 1 gave drift 0.0296025 fC, lag 3.92539 %,
  the figures of runs/pump-step.md section 6 (0.029603, 3.9254). Every log was checked for "Transient op
  started", errors and "Timestep too small": none.
- "Fast zq" runs: the same deck with NPRE = 12, NPOST = 3 (zq from cycle 11; lag not computed), 1.5 to 2.5
  minutes a point. Against the full deck: base ss pt 4 -12.37 ps (full -12.3), n8 ss pt 1 -15.13 ps (full
  -14.94).
- Mismatch samples: the same decks with the kit's *_mismatch sections and `.option seed=N` (SEED=N), as
  signoff's sample headers are. A sample's seed is not signoff's sample of the same number (the netlists
  differ), so base, c1 and f1 at one seed are compared as the same draws of one deck order only.
- Operating points (`dc.py`, `op.py`): pump and bias alone, UP = DN = 0, VCTRL from a source; A1's offset
  (VDUM - VCTRL), A2's (VREP - VCTRL), device operating figures by `show`, A1's and A2's closed-loop -3 dB
  and A1's output impedance by AC (as build/pump/dc.py). `op.py` takes mismatch on a chosen group of the
  pump's devices only (the kit's `mm_ok=0` on all others).
- Sensitivity to A1's offset: a DC source in series with A1's inverting inputs (scratch only, `vos=`).

## 1. Why the late charge grows at ss, 0.30 V: the sinks are in triode there

Operating point, base, ss, VCTRL 0.30 V, T = 15, pump idle (dc.py dev_ss):

| device | Id | VDS | Vdsat | Cgd | Cdd |
|---|---|---|---|---|---|
| xnd8 (8-unit DN sink, 4u/16u) | 24.9 uA | 0.269 V | 0.340 V | 956 fF | 774 fF |
| xpf8 (UP fixed part, 3.2u/4u) | 21.1 uA | 0.809 V | 0.296 V | 0.3 fF | 0.3 fF |
| xpf8 at VDD - 0.30 V | 19.9 uA | 0.247 V | 0.296 V | 131 fF | 111 fF |

At 0.30 V the 4u/16u sinks (W/L 0.25) are in triode at ss, and their gate-drain capacitance (about 120 fF a
unit) is the largest capacitance on ND there: the cause of runs/pump-step.md's 0.8 fC a mV of VDUM -
VCTRL at T = 15 (its "35 fF a unit", measured as charge), as the variants below show (0.21 fC a mV on n8). The same at VDD - 0.30 V for the UP sources (a fifth as large). Same-area shapes with W/L four
times:

| variant | change | xnd8 Vdsat / Cgd at ss 0.30 V | run | drift (fC) | lag (%) | Icp (uA) | zq (ps) |
|---|---|---|---|---|---|---|---|
| base | | 0.340 V / 956 fF | exp base_ss1 (full) | 0.0296 | **3.93** | 75.45 | -5.36 |
| n8 | every IBIAS-gated device 8u/8u (tails 8u/8u, A2's 4u/8u) | 0.219 V / 17.7 fF | exp n8_ss1 (full) | 0.0091 | **1.04** | 76.69 | -14.94 |
| n16 | the same at 16u/4u | 0.167 V / 1.4 fF | exp n16_ss1 (full) | 0.0097 | 1.31 | 80.92 | -12.22 |

All at ss, VCTRL 0.30 V, T = 15 (pt = 1). n16's shorter sinks carry 13 % more at VDD/2 than their diode (tt,
dc.py i_n16: DIBL at VDS 0.5 V against the diode's 0.24 V), n8's 4.7 % (i_n8: 33.41 uA against 31.91): n8
was taken, with the IBIAS diode 4 % wider (xmb0 8.34u: 32.03 uA at 8.3u, 31.88 uA expected at 8.34u; the
cprecover figures below are the check). The PMOS side the same way ("p2": UP units 6.4u/2u + 1.6u/2u, every
VBPF-gated device at the UP unit's W/L): at ss, VDD - 0.30 V the fixed part's Cgd falls from 131 to 9.4 fF
(dc.py n8p_ss) and the fast zq at ss, pt 4 from -14.08 (n8) to -6.14 ps (n8p). A2's systematic offset moves
from 0.3 to 4.7 mV (base, ss and tt) to 5.0 to 8.9 mV (f1, tt, ss, ff) over the window and corners with p2 (its output VBPA sits 0.15 V higher,
the adjust devices being wider); with the sources saturated that is 0.1 to 0.3 % of UP against DN at most
(an estimate, gds x Vos); the cprecover mm_* figures below read 0.04 to 0.28 %.

## 2. The static phase error: what moves it

### Sensitivity to VDUM - VCTRL (A1's offset), circuit c1 = n8 + p2 + xmb0 8.34u

| point | run pair (vos 0 / +2 mV, or -2 / +2) | zq (ps) | A1's offset (mV) | slope (ps a mV) | zq at VDUM = VCTRL (ps) |
|---|---|---|---|---|---|
| ss 0.30 V T = 15 | z_c1_ss1 / z_c1v2_ss1 | -15.84 / -8.49 | -1.97 / +0.03 | 3.7 | -8.5 |
| ss VDD/2 T = 0 | z_c1_ss2 / z_c1v2_ss2 | 5.37 / 8.87 | -2.24 / -0.24 | 1.75 | +9.3 |
| ss VDD - 0.30 V T = 0 | z_c1vm2_ss4 / z_c1v2_ss4 | -14.77 / 0.98 | -1.64 / +2.58 | 3.7 | -8.7 |
| tt 0.30 V T = 0 | z_c1_tt0 / z_c1v2_tt0 | -12.27 / -6.18 | -2.56 / -0.55 | 3.0 | -4.5 |
| tt VDD/2 T = 0 | z_c1_tt2 / z_c1v2_tt2 | -1.03 / 3.06 | -2.51 / -0.51 | 2.05 | +4.1 |

On n8 at ss, 0.30 V, T = 15 (z_n8v2_ss1, z_n8v4_ss1): 0.214 fC a mV (2.8 ps a mV), against 0.8 fC a mV for
the base (runs/pump-step.md). So A1's offset now moves the static phase error by 3 to 3.7 ps a mV at the
window's ends and 1.75 to 2.05 ps a mV mid-window, against 6.5 to 11 ps a mV before.

The rest (zq at VDUM = VCTRL) is -8.5 and -8.7 ps at ss at the window's ends and +9.3 ps mid-window, -4.5 ps
at tt, 0.30 V and +4.1 ps at tt, VDD/2: no one offset of A1 centres all of it. One cycle of n8 (c1 without p2
and the diode's width) at ss, 0.30 V, T = 15 with VDUM = VCTRL (vos +2 mV; exp w_n8v2, cycle 10, the net
charge into VCTRL against time, total -0.714 fC) shows where: the PFD's UP and DN are high for about 650
ps (340 to 1000 ps after REF's edge at ss), the steering gates cross about 250 ps later, the charge swings to
-3.2 fC during the turn-on crossing (PU rises 64 mV, ND dips 32 mV while neither path conducts at ss) and
settles to -1.4 fC, drifts to -1.85 fC while both legs conduct, and returns to -0.71 fC over the turn-off
crossing. Not resolved further: which of the crossings' injection, the nodes' recovery or the switches'
thresholds (the steering NMOS's source is PU at VCTRL + 36 mV for UP and ND at VCTRL - 31 mV for DN) sets the
-0.7 fC.

### A1's offset spread, and why it is three times larger at the window's top

A1's offset with mismatch on A1's devices only (op.py, ss, six seeds), rms deviation from the nominal:

| A1 | 0.30 V | VDD/2 | VDD - 0.30 V | nominal offset at ss (0.30 / mid / VDD - 0.30 V) |
|---|---|---|---|---|
| c1 (the S-1 A1) | 1.15 mV | 1.25 mV | **3.74 mV** | -1.97 / -2.24 / +0.47 mV |
| a1v1: first stage's PMOS diodes and mirrors 16u/1u (were 8u/2u) | 1.48 | 1.56 | **1.96** | -4.18 / -3.84 / -0.02 |
| a1v2: a1v1, NMOS input pair 8u/4u | 1.54 | 1.86 | 2.58 | -6.14 / -5.03 / +0.02 |
| a1v3: NMOS input pair 8u/4u only | 1.11 | 1.38 | 2.89 | -2.99 / -2.93 / +0.37 |

Cause (dc.py d_c1_a1, c1 at ss, VCTRL 0.84 V): the PMOS pair is off (0.43 uA a side) and the NMOS input pair
works with VDS 52 mV against Vdsat 0.19 V: its drains sit on the PMOS diodes at VDD - VSG (0.58 V). In triode
the pair's current follows the diodes' VSG, so the diodes' and mirrors' Vt mismatch comes through nearly
undivided. Lower-VSG diodes (a1v1, the same area) halve the spread at the top; a narrower input pair did not
help. With 2 mV of A1 and 3.7 ps a mV, A1 alone is about 7 ps rms at ss, VDD - 0.30 V (was 14 ps, and 6.5 ps a mV
on the base circuit).

### Mismatch samples at ss, VDD - 0.30 V, T = 0 (fast zq, seeds 1 to 3)

| circuit | seed 1 | seed 2 | seed 3 | nominal |
|---|---|---|---|---|
| base | -22.2 ps (A1 -0.45 mV) | +12.2 (A1 +4.77) | +6.6 (A1 -3.22; drift 0.141 fC) | -12.37 |
| c1 | -14.2 (A1 -0.75) | +16.0 (A1 +4.84) | +3.4 (A1 -3.67; drift 0.114) | -6.91 |
| f1 | -9.5 (A1 +0.47) | +9.0 (A1 +2.94) | +1.5 (A1 -0.33; drift 0.316) | -4.79 |

(runs m_base_ss4_s1..3, m_c1_ss4_s1..3, m_f1_ss4_s1..3.) Seed 1 to seed 2 spans 34.4 ps on the base, 30.2 on
c1, 18.5 on f1; A1's offset tracks the samples' zq on every circuit. Seed 3 is not settled on any circuit:
VDUM jumps 7.7 mV above VCTRL in the first two cycles (f1; base 7.5 mV) and decays with about 30 ns, so its
zq is not a static figure. Its cause was not isolated (a different start state of the sample's PFD, which
the pfdcp bench presets by .ic, is the suspect); seed 1 moves 0.3 mV at the same instant.

### Re-centring A1's systematic offset

The first stage's j(+) output sink xa1on (16u, its diode 16u) sets A1's systematic offset (runs/pump-step.md,
"Offset re-centring"). With a1v1 (op.py, no mismatch on the pump): 17u gives -0.41 / -0.99 / +0.50 mV at ss
(0.30 / mid / VDD - 0.30 V), -1.16 / -1.40 / +0.87 at tt, -2.45 / -2.44 / +0.68 at ff; 18u gives +3.28 /
+1.82 / +1.02 (ss), +2.06 / +1.11 / +1.02 (tt), +0.40 / -0.09 / +0.79 mV (ff). From the residuals and slopes
above, 18u was predicted to give zq of +4.4 / +12.6 / -4.9 ps at ss (0.30 V / mid / VDD - 0.30 V, T = 0) and
17u -9.5 / +7.6 / -6.9; both have a worst point of about 14 ps, 18u more points within 5 ps. Taken: 18u (f1).
Checked by fast zq on f1 at ss: mid T = 0 12.51 ps (predicted 12.6), VDD - 0.30 V T = 0 -4.79 (-4.9); and
the full deck at 0.30 V, T = 15: zq 3.63 ps (predicted 3.9), lag 1.18 %, drift 0.0030 fC (exp f1_ss1).

### A1 on f1 (dc.py, no mismatch)

| corner | -3 dB at 0.30 / mid / VDD - 0.30 V (MHz) | peaking (dB) | Zout at 0.30 V, 1 / 3 / 10 MHz (ohm) | Zout at VDD - 0.30 V, 1 MHz | A1 offset (mV) |
|---|---|---|---|---|---|
| ss, c1 | 9.7 / 10.4 / 1.75 | 0.45 | 43 / 128 / 335 | 166 | -1.97 / -2.24 / +0.46 |
| ss, f1 | 10.0 / 10.8 / 5.8 | 0.07 | 40 / 118 / 312 | 58 | +3.35 / +1.86 / +1.04 |
| tt, f1 | 16.0 / 18.4 / 10.3 | 0.05 | 18 / 53 / 173 | 24 | +2.12 / +1.14 / +1.02 |
| ff, f1 | 25.3 / 29.6 / 17.6 | 0.19 | 9 / 26 / 90 | 11 | +0.45 / -0.06 / +0.79 |

Bias and pump supply current in the same deck (pump idle, T = 15, bias outputs into their diodes), tt, over
the three VCTRL points: 843 to 870 uA for the base (dc.py d_base_tt), 873 to 902 uA for f1 (d_f1_tt): +30 to
+33 uA, 0.04 mW.

## 3. The benches on f1 (signoff sim, signoff/keelo.toml, spice/cp.spice as left)

**Integration tolerance.** bench/pumpstep.sp went from reltol 1e-4 to 3e-4 in the lead's commit c7ba6b3
(04:50 UTC, during these runs); every signoff run of this section and of the mismatch runs above has reltol
3e-4 in its run.sp, every scratch run (exp/) 1e-4. The "before" figures of runs/pump-step.md are at 1e-4.
For a like-for-like "before" at ss, the base circuit was run again through the committed bench (run
base_ps_ss, below). At 3e-4 the base's nominal at ss, VDD - 0.30 V, T = 0 reads zq -16.10 ps and drift 0.038
fC (mm_base_ss4's nominal) against -12.3 ps and 0.0008 fC at 1e-4: single-cycle outliers of 0.01 to 0.04 fC
(-0.4049 among -0.444 fC at cycle 19, -0.4297 at 27) that the drift row counts.

### pumpstep (`signoff sim signoff/keelo.toml pumpstep --corner C --at pt=0,1,2,3,4,5 -j 3 --out build/cp2/fin_ps_C`)

Before: runs/pump-step.md section 4 (commit 823ad35's circuit, the deck at reltol 1e-4); the ss rows
at 3e-4 follow the table. After: runs
fin_ps_ss (04:49 to 04:57 UTC), fin_ps_tt (04:57 to 05:06), fin_ps_ff (05:06 to 05:14). No log has
"Transient op started".

| point | ss drift (fC) | ss lag (%) | ss Icp (uA) | ss zq (ps) | tt drift | tt lag | tt Icp | tt zq | ff drift | ff lag | ff Icp | ff zq |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 V, T = 0, before | 0.0003 | 1.60 | 26.07 | 6.1 | 0.0017 | 0.57 | 31.07 | -17.8 | 0.0009 | 0.03 | 36.24 | -12.7 |
| 0.30 V, T = 0, after | 0.0043 | 0.37 | 25.69 | 5.6 | 0.0013 | 0.16 | 30.12 | 2.0 | 0.0002 | 0.31 | 35.41 | -3.6 |
| 0.30 V, T = 15, before | 0.0296 | **3.93** | 75.45 | -5.4 | 0.0155 | 1.50 | 87.98 | -19.8 | 0.0008 | 0.23 | 101.84 | -17.1 |
| 0.30 V, T = 15, after | 0.0031 | 1.18 | 73.60 | 3.6 | 0.0009 | 0.56 | 85.55 | -2.3 | 0.0017 | 0.18 | 99.40 | -8.0 |
| VDD/2, T = 0, before | 0.0004 | 0.14 | 27.13 | 4.5 | 0.0001 | 0.04 | 32.25 | -1.1 | 0.0003 | 0.08 | 38.42 | -8.6 |
| VDD/2, T = 0, after | 0.0014 | 0.17 | 27.50 | 11.8 | 0.0006 | 0.05 | 32.87 | 6.4 | 0.0012 | 0.33 | 39.27 | -1.4 |
| VDD/2, T = 15, before | 0.0027 | 0.44 | 77.66 | 5.9 | 0.0005 | 0.25 | 92.17 | -1.4 | 0.0005 | 0.06 | 109.27 | -9.5 |
| VDD/2, T = 15, after | 0.0157 | 1.51 | 79.10 | 13.6 | 0.0021 | 0.33 | 93.89 | 6.1 | 0.0016 | 0.07 | 111.61 | -2.1 |
| VDD - 0.30 V, T = 0, before | 0.0008 | 0.23 | 28.07 | -12.3 | 0.0007 | 0.26 | 33.28 | 2.0 | 0.0032 | 0.16 | 39.35 | -2.4 |
| VDD - 0.30 V, T = 0, after | 0.0031 | 0.66 | 28.30 | -8.1 | 0.0039 | 1.07 | 34.17 | -1.8 | 0.0138 | 0.70 | 40.82 | -3.3 |
| VDD - 0.30 V, T = 15, before | 0.0103 | 0.57 | 79.31 | -8.7 | 0.0054 | 0.63 | 93.92 | 0.9 | 0.0026 | 0.46 | 110.98 | -3.8 |
| VDD - 0.30 V, T = 15, after | 0.0017 | 1.17 | 81.87 | -1.3 | 0.0006 | 0.68 | 97.40 | -2.2 | 0.0220 | 0.60 | 116.08 | -4.1 |

At ss through the committed bench (reltol 3e-4), base against f1 side by side (runs base_ps_ss, 05:51 to
06:02 UTC, through build/cp2/keelo_base.toml, and fin_ps_ss):

| point (ss) | base drift (fC) | base lag (%) | base Icp (uA) | base zq (ps) | f1 drift | f1 lag | f1 Icp | f1 zq |
|---|---|---|---|---|---|---|---|---|
| 0.30 V, T = 0 | 0.0051 | 1.62 | 25.77 | 6.3 | 0.0043 | 0.37 | 25.69 | 5.6 |
| 0.30 V, T = 15 | 0.0294 | **3.97** | 74.73 | -5.4 | 0.0031 | 1.18 | 73.60 | 3.6 |
| VDD/2, T = 0 | 0.0003 | 0.14 | 27.25 | 3.9 | 0.0014 | 0.17 | 27.50 | 11.8 |
| VDD/2, T = 15 | 0.0026 | 0.44 | 77.51 | 5.9 | 0.0157 | 1.51 | 79.10 | 13.6 |
| VDD - 0.30 V, T = 0 | **0.0380** | 0.29 | 27.51 | -16.1 | 0.0031 | 0.66 | 28.30 | -8.1 |
| VDD - 0.30 V, T = 15 | 0.0104 | 0.58 | 78.58 | -6.8 | 0.0017 | 1.17 | 81.87 | -1.3 |

The base misses pump_lag (3.97 % at 0.30 V, T = 15) and, at 3e-4, pump_drift too (0.038 fC at VDD - 0.30 V,
T = 0, from single-cycle outliers); f1 meets both at every point.

Worst, before (1e-4) / after (3e-4): ss lag 3.93 / 1.51 % (limit 2), ss drift 0.0296 / 0.0157 fC (limit 0.03); tt 1.50 /
1.07 %, 0.0155 / 0.0039 fC; ff 0.46 / 0.70 %, 0.0032 / 0.0220 fC. Every point meets both rows at every
corner. zq (zero-lead charge over Icp, not the spe row): within 5 ps at 11 of the 18 points (before 7), the
largest 13.6 ps (ss, VDD/2, T = 15; before 19.8 at tt, 0.30 V, T = 15).

Read from the cycle sequences (the logs' QC lines), not from the figures alone:
- ff, VDD - 0.30 V (drift 0.0138 and 0.0220 fC) and ss, VDD/2, T = 15 (part of its lag): single cycles
  0.005 to 0.02 fC off their neighbours (ff T = 15: cycles 5, 12, 21 and 32 at -0.456 fC among -0.477), the
  integration's single-cycle outliers of runs/pfdcp-bench.md section 6, not a slope. The base circuit's
  runs at reltol 1e-4 showed none (runs/pump-step.md); at the bench's 3e-4 the base shows them too (above).
  The rows are met with them counted; not investigated further.
- ss, VDD/2, T = 15: a real slope besides, 1.0617 to 1.0778 fC over cycles 5 to 17 (pre-step) and a
  steady rise after the step; the slow node was not looked for (A2's replica loop, whose VREP bandwidth at
  ss mid-window fell from 6.1 to 4.4 MHz with the wider adjust devices, is the suspect).

### cprecover and cpclamp (`signoff sim signoff/keelo.toml cprecover|cpclamp --corner C --out build/cp2/fin_rec_C | fin_clamp_C`)

After: 05:14 to 05:29 UTC. Before: runs/pump-step.md section 5 at tt and ss (823ad35's circuit); at ff,
run here on the base circuit (`signoff sim build/cp2/keelo_base.toml ...`, signoff/keelo.toml with the
schematics read from build/cp2/basecells/, spice/*.spice with cp.spice of 6a528a1; runs base_rec_ff,
base_clamp_ff).

| figure (row, limit) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| iup_t0_ua / idn_t0_ua | 31.919 / 31.918 | 31.886 / 31.861 | 26.727 / 26.769 | 26.640 / 26.664 | 38.13 / 38.12 | 38.366 / 38.319 |
| iup_t15_ua / idn_t15_ua | 91.762 / 91.753 | 91.673 / 91.597 | 76.877 / 76.916 | 76.627 / 76.620 | 109.61 / 109.58 | 110.30 / 110.16 |
| mm_lo / mid / hi_pct | 0.029 / 0.011 / 0.287 | 0.158 / 0.085 / 0.264 | 0.110 / -0.076 / 0.170 | 0.137 / 0.037 / 0.256 | 0.039 / 0.029 / 0.263 | 0.186 / 0.125 / 0.276 |
| iup_rail_pct (pump_rail_up, >= 50) | 78.42 | 82.73 | 79.30 | 83.13 | 77.42 | 82.49 |
| idn_rail_pct (pump_rail_dn, >= 50) | 105.07 | 110.72 | 104.83 | 110.03 | 105.24 | 111.09 |
| recover_lo_us (pump_recover_lo, <= 2.5) | 1.433 | 1.417 | 1.882 | 1.842 | 1.095 | 1.089 |
| recover_hi_us (pump_recover_hi, <= 2.5) | 1.406 | 1.372 | 1.886 | 1.816 | 1.083 | 1.062 |
| recover_lo / hi_t15_us | 0.577 / 0.581 | 0.529 / 0.569 | 0.772 / 0.811 | 0.694 / 0.753 | 0.442 / 0.439 | 0.408 / 0.441 |
| clamp_mid / lo / hi_lad_mv (clamp_*, +-5) | 0.476 / 0.422 / 0.978 | 0.569 / 0.595 / 0.862 | 1.976 / 1.913 / 2.407 | 2.049 / 2.094 / 2.313 | -0.668 / -0.675 / -0.235 | -0.512 / -0.503 / -0.340 |
| clamp_settle_us (clamp_settle, <= 2) | 0.612 | 0.523 | 1.062 | 0.896 | 0.344 | 0.336 |

Every row is met at every corner. Icp at tt: T = 0 31.886 uA (-0.10 % against 31.92), T = 15 91.673 uA
(-0.09 % against 91.75). UP against DN (mm_*) is 0.04 to 0.28 % everywhere, larger than before at 0.30 V and
mid-window (A2's larger systematic offset, section 1, is the suspect; not checked). No log of these runs has "Transient op started".

### Mismatch through signoff at ss, VDD - 0.30 V, T = 0 (`signoff sim ... pumpstep --corner ss --samples 4 -j 3 --at pt=4`)

f1 (run mm_f1_ss4, 05:30 to 05:40 UTC; nominal in the same run: zq -8.12 ps, drift 0.0031 fC, lag 0.66 %):

| sample | zq (ps) | drift (fC) | lag (%) | Icp (uA) | what the cycle sequence shows |
|---|---|---|---|---|---|
| 1 | -10.83 | 0.018 | 0.39 | 32.57 | settled by cycle 3; one cycle (24) 0.017 fC off |
| 2 | +9.76 | 0.089 | 0.43 | 26.00 | single cycles 0.06 to 0.09 fC off (outliers) |
| 3 | -8.32 | 0.540 | 0.81 | 33.30 | cycle 0 carries 33.8 fC (a start-up pulse), then the charge settles over about 120 ns |
| 4 | +2.21 | 0.020 | 30.18 | 33.98 | after the step the charge a cycle steps from 0.640 to 0.735 fC between cycles 3 and 6 after it, and stays |

The four samples' zq span -10.8 to +9.8 ps (the summary line: sigma 9.55 ps). Sample 3's start confirms the
suspect of the scratch seed 3 (a start state of the sample's PFD with a long first pulse; the pfdcp bench
presets the PFD). Sample 4's step after the lead step was not looked into. The drift and lag rows are not
judged on samples (no samples in those rows).

The base circuit, the same command through build/cp2/keelo_base.toml (run mm_base_ss4, 05:40 to 05:50 UTC;
nominal in the same run: zq -16.10 ps, drift 0.038 fC, lag 0.29 %):

| sample | zq (ps) | drift (fC) | lag (%) | Icp (uA) |
|---|---|---|---|---|
| 1 | -22.58 | 0.016 | 0.24 | 23.39 |
| 2 | +12.16 | 0.093 | 0.31 | 28.06 |
| 3 | -17.41 | 0.676 | 44.45 | 21.59 (cycle 0 34.4 fC, not settled by cycle 39) |
| 4 | +8.29 | 0.056 | 20.18 | 28.79 |

The same four draws (the two netlists differ only in sizes) span -22.6 to +12.2 ps on the base (sigma 17.6)
and -10.8 to +9.8 ps on f1 (sigma 9.55).

## Not done

- The spe and spe_3sigma rows themselves (bench/pfdcp.py, being rebuilt by the lead): not run on f1.
- Mismatch at other points and corners: four signoff samples and three scratch seeds at ss, VDD - 0.30 V,
  T = 0 only.
- The residual zero-lead charge at VDUM = VCTRL (-8.6 ps at ss at the window's ends, +9.3 ps mid-window): its
  mechanism at the crossings was not isolated, and no change to the steering drive was tried.
- Mismatch other than A1's was not split by device group (A2's offset, main against replica, the drivers);
  in the three scratch samples A1's offset tracks zq at ss, VDD - 0.30 V (no fit made).
- The loop bench and model_match on f1 (Icp is within 0.1 % of before at tt; the pump's capacitance on VCTRL
  was not remeasured: the devices on VCTRL, A1's and A2's input pairs and the switches, keep their sizes).
- The pending row keelo:spec:pump_lag (signoff/pending) and the datasheet's pump rows (late share 1.50 /
  3.93 / 0.46 %, zero-lead charge -17.8 / -19.8 ps) are the lead's files and were not edited; with f1 the
  figures are 1.07 / 1.51 / 0.70 % and 2.0 / -2.3 ps at tt (section 3).
