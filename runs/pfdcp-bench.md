# pfdcp: the PFD-and-pump mismatch bench (static phase error and reference spur)

Date: 2026-12-21/22. Bench: bench/pfdcp.py (command bench; the method is in its docstring). Scratch decks in
/tmp/keelo-pfdcp (not in the repository), plain `ngspice -b` with signoff's header for the corner (tt, or ss
with the mismatch sections left out) and the blocks' files as they stood at the time named; the kit's
standard cells from its own spice file. One ngspice process a run, `num_threads=1`. The machine was shared
by other workers all the while (load 7 to 11 on 8 cores), so times are wall-clock under that load.

## 1. Transient accuracy of the charge a cycle (scratch, tt, VCTRL = 0.60 V held, T = 0)

Deck p*.sp: bias, pfd, cp (spice/ as of 2026-12-21 23:11, before the per-leg steering drive), REF and FB
ideal pulses with 40 ps edges, in phase; charge a cycle = integral of the holding source's current over
each 4 ns cycle. Cycle 9 (36 to 40 ns) and the cycle-to-cycle scatter:

| options (method = trap) | step limit | charge, cycle 9 (fC) | scatter | CPU for 40 ns |
|---|---|---|---|---|
| defaults | 50 ps | -1.98 | 0.3 to 2.7 fC | 48 s (120 ns) |
| defaults | 20 ps | +0.327 | smooth | 73 s (120 ns) |
| defaults | 10 ps | -0.429 | smooth | 55 s (60 ns) |
| defaults | 5 ps | -0.227 | smooth | 106 s (60 ns) |
| chgtol = 1e-16 | 50 ps | -0.228 | outliers to 0.18 fC | 29 s |
| chgtol = 1e-17 | 50 ps | -0.125 | outliers to 0.1 fC | 37 s |
| chgtol = 1e-16, trtol = 1 | 200 ps | -0.231 | outlier 0.1 fC | 53 s |
| chgtol = 1e-16, reltol = 1e-4 | 50 ps | -0.241 | about 0.01 fC | 55 s |
| **chgtol = 1e-17, reltol = 1e-4 (the bench's)** | **100 ps** | **-0.2315** | **under 0.001 fC** | **68 s** |
| chgtol = 1e-18, reltol = 1e-4, trtol = 1 (reference) | 20 ps | -0.2316 | smooth | 215 s (60 ns) |
| chgtol = 1e-18, reltol = 1e-4, trtol = 1 (reference) | 10 ps | -0.2316 | smooth | 229 s (60 ns) |

At default tolerances the answer moves by 0.7 fC (about 20 ps of phase at T = 0) with the step limit: the
default chgtol (1e-14 C) is larger than the whole answer. The bench's setting agrees with the reference
within 0.0003 fC (0.01 ps) in every one of 10 cycles.

## 2. How long the pump takes to settle (scratch, charge a cycle from the operating point, offset 0)

The DC operating point has UP and DN idle; once the pulses start, the pump's amplifiers and its mirror gates
move to the pulsed steady state at their own speed. Charge a cycle (fC) at cycle k (k x 4 ns):

| run | k = 0 | 5 | 10 | 20 | 30 | 40 | 50 | 58 | note |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.60 V, T = 0, cp of 23:11 (20 ps step, default tolerances: trend only) | 0.166 | 0.336 | 0.324 | 0.297 | 0.295 | 0.286 | 0.287 | 0.2876 | within 0.001 fC from k = 50 (200 ns) |
| ss, 0.30 V, T = 0, cp of 23:11 | -1.527 | -1.078 (k = 4) | -1.039 | -1.152 | -1.292 | -1.410 | -1.501 | -1.558 | still 0.0065 fC a cycle at 232 ns; about 180 ns time constant |
| ss, 0.84 V, T = 15, cp of 23:11 | -0.962 | -0.928 | -0.901 | -0.874 | -0.866 | -0.866 | -0.867 | -0.868 | within 0.002 fC from k = 30 (120 ns) |
| ss, 0.30 V, T = 0, cp of 23:55 (per-leg drive) | 0.829 | 0.595 | 0.557 | 0.575 | 0.625 | 0.672 | 0.701 (k = 48) | | still 0.0033 fC a cycle at 196 ns |

| ss, 0.30 V, T = 0, cp of 00:13 (the netlist of the signoff run below), 360 ns | 0.825 | 0.595 | 0.557 | 0.575 | 0.625 | 0.672 | 0.707 | 0.7678 (k = 85), 0.7709 (k = 89) | turns at k = 12 (48 ns); then rises with about 110 ns (steps 0.0139, 0.0117, ... 0.0046 fC every 5 cycles from k = 50); Aitken from k = 75, 80, 85 gives 0.789 fC at the end |

At T = 0 (Icp about 30 uA at ss) 1 fC is about 33 ps, so the ss drift at the window's low edge is 10 to
25 ps over the first 200 ns and not finished. With the cp of 00:13 the worst point (ss, 0.30 V, T = 0) is still 0.02 fC (0.7 ps) from its end at
340 ns and needs about 400 to 550 ns to settle within 0.5 ps: the bench's SETTLE is 140 cycles (560 ns).
The settling turns at about 50 ns: two windows a few cycles apart near the turn agree within 0.01 ps while
the charge is 0.23 fC (7.6 ps) from its end. The bench's first settle check (two windows 6 cycles apart,
SETTLE = 16 cycles) would have passed there; it now takes three windows over the second half of a long
settle and requires a shrinking drift.
CPU cost: 1.45 s a simulated ns with the cp of 23:11, 2.95 s with the cp of 23:55 (its per-leg NAND3/NOR3
drive doubles the device count); 4.4 s a ns wall-clock at tt under the shared load.

## 3. Oscillator (scratch through the bench's own functions, tt, blocks as of 2026-12-21 23:55)

`calibrate()`: band search at VMID (12 ns runs, 15 s each), band 7 at 8.0327 GHz (short run). Long runs
(80 ns, both in one session, 182 s): VMID - 0.15 V 7.99089 GHz, drift 0.63 MHz between the windows ending
at 40 and 80 ns, differential peak 0.755 V; VMID + 0.15 V 8.09516 GHz, drift 1.3 MHz. The bench then
required 1 MHz and failed; the agreement limit is now 3 MHz (3 % of Kvco, 0.26 dB of spur).
Kvco about 348 MHz/V.

## 4. Bench runs

**signoff, tt, no mismatch** (2026-12-22 00:13, blocks as of then, bench with SETTLE = 16 and a two-window
settle check): `signoff sim signoff/keelo.toml pfdcp --corner tt --samples 0 --out build/pfdcp/tt0`.
Killed by signoff after the bench's 20 minutes ("had not finished after 20 minutes"), in the pump session;
the oscillator session had finished: band 7 (8.0327 GHz at VMID, 12 ns run), 7.99089 GHz at 0.45 V and
8.09516 GHz at 0.75 V (drift 0.63 and 1.31 MHz between 40 and 80 ns, peaks 0.755 and 0.780 V), Kvco
347.57 MHz/V, lock voltage 0.4762 V, loop trim 5. Oscillator session about 4 minutes (four 12 ns band
runs of 15 to 17 s, the two 80 ns runs 177 s).

**The same bench run directly** with signoff's environment of that run (header and cells copied to
/tmp/keelo-pfdcp/direct_tt; `SIGNOFF_DIR=... SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_VDD=1.2
python3 bench/pfdcp.py`), started 00:24: results below (section 5).

**balance() alone, tt, VCTRL = 0.60 V, T = 5**, blocks of 00:13, SETTLE = 40 (160 ns), windows a, m, b at
cycles 19, 29, 39, RESETTLE = 1: `PFDCP_SETTLE=40 python3 run.py` (a harness calling run_pump and
point_result, /tmp/keelo-pfdcp/bal_tt), 541 s wall for 46 cycles (184 ns: 2.9 s a ns).

| window | a | m | b | p (+30 ps) | c (-60 ps) | r (0 again) |
|---|---|---|---|---|---|---|
| charge a cycle (fC) | 0.25943 | 0.26492 | 0.26492 | -1.20521 | 3.20417 | 0.23969 |

spe = +5.41 ps, Icp (slope) 49.00 uA, window c 0.02 ps off the secant, drift m to b 0.00 ps (a to m
0.11 ps). Window r is 0.025 fC (0.51 ps of offset) below b one cycle after the offset steps; through the
secant's slope that is 0.09 ps of spe. The bench's first return check (0.5 ps of offset) failed this
point; it now bounds the effect on spe (0.5 ps) and waits two cycles after each offset step.

The same point again with RESETTLE = 2 (`PFDCP_SETTLE=40 python3 run2.py`, 589 s): windows a, m, b equal
to the first run's to the last digit (one deck, fixed start); p -1.19725, c 3.18001, r 0.24176 fC;
spe = +5.44 ps, Icp 48.74 uA, window c 0.19 ps off the secant, the return's effect on spe 0.09 ps: every
check of the present bench passed at this point.

## 5. The direct run at tt (bench as of 00:24: SETTLE = 16, RESETTLE = 1, WIN = 1, settle check on two windows 6 cycles apart, return check 0.5 ps of offset)

Pump session 2666 s (one ngspice session, 8 points x 22 cycles + a 16-cycle ripple run: 768 ns, 3.5 s a
ns); oscillator session about 4 minutes; exit 1 (the bench's own checks, below). Not sign-off figures:
the settle was 64 ns, shorter than the pump needs, and six of eight points failed the linearity check
because one cycle after each offset step is too short (windows p and c still moving; the return window r
was 0.4 to 5.5 ps of offset off b).

| VCTRL, T | Icp (slope) uA | spe ps | window c off the secant, ps | a to b drift, ps | r - b, ps of offset |
|---|---|---|---|---|---|
| 0.30 V, 0 | 28.65 | -13.44 | 1.13 | 0.78 | 1.60 |
| 0.60 V, 0 | 29.81 | +6.89 | 1.72 | 0.18 | 0.64 |
| 0.90 V, 0 | 30.92 | -3.53 | 1.33 | 1.33 | 2.13 |
| 0.30 V, 15 | 76.00 | -14.56 | 3.19 | 1.16 | 5.48 |
| 0.60 V, 15 | 84.20 | +5.25 | 0.92 | 0.18 | 1.04 |
| 0.90 V, 15 | 84.71 | -1.77 | 3.48 | 0.14 | 2.94 |
| 0.60 V, 5 (spe_mid) | 48.96 | +5.20 | 0.14 | 0.17 | 0.37 |
| 0.476 V (lock), 5 | 47.81 | -13.37 | 0.30 | 0.63 | 1.43 |

Ripple run at the lock point, REF laid at the measured balance (-13.37 ps), VCTRL through 1 Mohm:
VCTRL 0.47572 V (lock voltage 0.4762 V), drift 3.07 mV/us; Vm = 524.5 uV at 250 MHz; with Kvco
347.57 MHz/V, spur = 20 log10(347.57e6 x 524.5e-6 / 5e8) = -68.76 dBc.

What changed in the bench after this run (not yet run as a whole): SETTLE 140 cycles with three settle
windows (section 2), RESETTLE 10 cycles, the return check bounding its effect on spe.

## Not run

ss and ff through the bench, and any mismatch sample (`--samples 2`): a run takes hours (section 4 and the
bench's docstring), and signoff stops a run of this bench after its `minutes` (20) in any case.

## 6. 2026-12-22 22:30 to 00:40 UTC: the bench in CI (design review, S-2)

Helper "pfdcp". Goal: every sample at most 4 CPU-minutes, everything included, with the same points, samples
and checks. Machine shared by about eight workers all the while (load 9 to 12 on 8 cores): CPU times below
are the children's user + system time under that load (`run_*_cpu_s` of the bench, `/usr/bin/time -v` of
signoff), one ngspice at a time, `signoff sim ... -j 1`. Scratch in build/pfdcp/ (not committed). The
pump netlist of each run is named: "old" is spice/cp.spice of a77b780, "fixed" is 823ad35 (A1 faster and
stiffer, S-1), which was in the working tree from about 23:35 (the runs' cells.spice were checked:
xa1ld m=8 old, m=96 fixed).

### What changed in bench/pfdcp.py (the method is in its docstring)

- Pump: one ngspice session a sample; each point is three transients, each from its own operating point
  at its own offset REF - FB (0, +30, -60 ps, FB's delay by alter), no offset step inside a transient (the
  pump's step memory, S-1, cannot enter). The PFD's latches are preset by .ic to their state between
  pulses (both reset and armed, UP = DN = 0), so cycle 0 is an ordinary cycle and nothing is waited out.
  Cycles 0, 1, 2 at offset 0 are the settle windows a, m, b; at +30 and -60 ps two cycles each (p0, p;
  c0, c) with their own settle check (second cycle within 0.5 ps of the first). Slope from (0, Qm) and
  (+30, Qp), the second cycles of their transients; spe its zero through Qb. Linearity check (window c
  within 1 ps of the secant), settle checks (0.5 ps) and slope sign kept. 7 cycles a point, 8 points, a
  4-cycle ripple run from its own operating point with a new check that the window's two halves give Vm
  within 5 %: 60 cycles and 25 operating points a sample (was 1524 cycles).
- Oscillator: runs start from the running state (tank common mode and tail node, runs/vco-settle.md's
  settled values at VDD/2, band 7, per corner) and a kick. Bands 7, 6, 8 at VMID (6 ns each, frequency over
  the last 4 ns), walking on only if 8.0 GHz is not bracketed; the Kvco runs (VMID -+ 0.15 V, 12 ns each)
  start from the common mode and tail node that the chosen band's own VMID run measured; two 4 ns windows
  (2 to 6 ns, 8 to 12 ns) must agree within 3 MHz, peak at least 0.3 V (kept). 42 ns a sample (was 208 ns
  plus the binary search). The band is now the nearest to 8.0 GHz by settled readings: band 8 at tt sample
  1 (8.046 / 7.965 GHz for bands 7 / 8), where the old 12 ns cold-start reading chose 7.
- Integration: trap with xmu = 0.4, reltol = 1e-3, chgtol = 1e-17, 100 ps limit (below).
- CPU seconds printed: run_osc_band00_cpu_s, run_osc_kvco_cpu_s, run_pump_cpu_s, run_total_cpu_s.

### Oscillator from presets (scratch o1, tt nominal, band 7, 30 ns runs, 3 ns windows stepped by 2 ns)

| VCTRL | f at 2 ns | f at 26 ns | common mode / tail at the end |
|---|---|---|---|
| 0.45 V | 7.99133 GHz | 7.99066 GHz | 0.4222 / 0.8924 V |
| 0.60 V | 8.04668 | 8.04583 | 0.4242 / 0.8946 |
| 0.75 V | 8.09578 | 8.09503 | 0.4260 / 0.8970 |

Within 0.9 MHz of the 26 ns value from 2 ns on; the bench's windows differ by 0.35 to 0.49 MHz (all tt
runs below). Not run: ss and ff in scratch (the bench's own check at those corners is in the runs below).

### Cost of the pump's operating point and cycles

Every operating point of the pump deck goes through dynamic gmin stepping: 1.8 s CPU each (scratch op4,
five ops 10.8 s against one 3.7 s with parsing); a cycle costs 3 to 4 s at reltol 1e-3 and 7 to 8 s at
reltol 1e-4 (trap, 100 ps limit), nearly all of it in the 1.2 ns after the REF edge and the 0.6 ns after
the falling edges (575 timepoints a cycle at 1e-4, scratch b1).

### Accuracy of the charge a cycle: integration settings (scratch)

On the old pump, tt nominal, one point each with the step schedule of the first version (acc_*):

| point | trap 1e-3, chgtol 1e-17, 100 ps | trap 1e-4, chgtol 1e-17, 100 ps | reference: trap 1e-4, chgtol 1e-18, trtol 1, 20 ps |
|---|---|---|---|
| 0.90 V, T = 0: spe | 2.110 ps | -0.042 ps (cycles 2, 3 at 0.000 fC against 0.07: an outlier) | 2.049 ps |
| 0.30 V, T = 0: spe | -1.386 ps | not run | -1.367 ps |

On the fixed pump, tt mismatch sample 1, VCTRL 0.60 V, T = 0, the split schedule (glitch/g*.py through the
bench's own run_pump; charges in fC; a, m, b at offset 0, p0, p at +30, c0, c at -60 ps):

| run | setting | a | m | b | p0 | p | c0 | c | CPU |
|---|---|---|---|---|---|---|---|---|---|
| g0 | trap 1e-3 (bench of run tt_s2d) | 0.0333 | 0.0327 | **-0.2011** | -0.9133 | -0.9207 | 1.6437 | **1.9097** | 30 s |
| gE3 | trap 1e-3, breakpoints at the window bounds | 0.0355 | **0.3729** | 0.0358 | -0.9221 | -0.9248 | 1.9023 | **1.6054** | 29 s |
| gb5 | trap 1e-3, breakpoints every 5 ps over each edge | 0.0275 | 0.0251 | 0.0232 | -0.9239 | -0.9258 | 1.9635 | 1.8942 | 51 s |
| gt20 | trap 1e-3, 20 ps limit | -0.0308 | 0.0235 | 0.0997 | -0.9564 | -0.8932 | 1.9424 | 1.9125 | 29 s |
| gB | trap 1e-4 | 0.0363 | 0.0262 | 0.0403 | -0.9187 | -0.9202 | 1.9197 | 1.9008 | 49 s |
| gC | trap 1e-4, trtol 20 | 0.0290 | -0.0046 | 0.0280 | -0.9166 | -0.9799 | 1.9121 | 1.8887 | 41 s |
| gA | trap 1e-5, trtol 70 | 0.0118 | 0.0402 | 0.0314 | -0.9231 | -0.9202 | 1.9111 | 1.9092 | 62 s |
| gG4 | gear2 1e-4 | 0.0218 | 0.0199 | 0.0205 | -0.9204 | -0.9209 | 1.9041 | 1.9019 | 66 s |
| gG33 | gear2 3e-4 | 0.0149 | 0.0175 | 0.0133 | -0.9208 | -0.9208 | 1.8985 | 1.8958 | 48 s |
| gG3 | gear2 1e-3 | 0.0193 | 0.0153 | 0.0215 | -0.8974 | -0.8898 | 1.9136 | 1.9082 | 36 s |
| gG3t | gear2 1e-3, 50 ps limit | 0.0213 | 0.0185 | 0.0185 | -0.8975 | -0.8896 | 1.9025 | 1.9142 | 43 s |
| **gX4** | **trap, xmu 0.4, 1e-3 (the bench)** | 0.0237 | 0.0217 | 0.0173 | -0.9046 | -0.9036 | 1.9258 | 1.9318 | 29 s |
| gX45 | trap, xmu 0.45, 1e-3 | 0.0305 | 0.0227 | 0.0242 | -0.9150 | -0.9070 | 1.9198 | 1.9248 | 27 s |

Plain trap throws single cycles 0.2 to 0.35 fC off (7 to 12 ps at T = 0) at reltol 1e-3 and 0.01 to 0.07 fC
at 1e-4; a tighter step limit does not cure it, so it is not the step size alone (not isolated further;
trap's ringing is the suspect, as the damped settings are clean). gear2 at 1e-4 is the smoothest (cycles
within 0.002 fC) at 2.3 times the bench's cost; the bench's xmu = 0.4 at 1e-3 keeps cycles within 0.007 fC
here at plain trap's cost, with its slope 1.7 % below gear2 1e-4's (-0.934 against -0.941 fC over 30 ps)
and window c 1.5 % above. One point only: the full runs below show whether its noise stays under the
checks. The tt_s2d and tt_s2x runs share cells and seeds, so their figures differ by the integration
alone: spe within 0.7 ps at the five points where tt_s2d had no outlier (sample 1).

### Runs through signoff (scratch configuration build/pfdcp/keelo.toml = signoff/keelo.toml + the bench)

`signoff sim build/pfdcp/keelo.toml pfdcp --corner C --samples 2 -j 1 --out build/pfdcp/<run>`

| run | bench version, pump | CPU a sample (s) | result |
|---|---|---|---|
| d1 (direct, tt nominal) | step schedule (1 start + a, m, b + p, c, r), trap 1e-4, old | 499 (pump 472) | exit 1: settle and linearity (old pump's memory) |
| d2 (direct, tt nominal) | as d1, trap 1e-3 | 239 (pump 211) | exit 1: linearity, return |
| tt_s2a | step schedule from the preset start (a, m, b, p, c, r), trap 1e-3, old | 194, 201 | exit 1: linearity up to 9.0 ps (steps' memory) |
| tt_s2b | split, 3 + 2 + 2 cycles, old | 259 (sample 2) | exit 1: a bench bug, the lock point's charges were measured in a plot that `destroy all` removed before the balance used them (fixed: kept in variables) |
| tt_s2c | split, 3 + 1 + 1 cycles, trap 1e-3, old | 216 (sample 2) | exit 1: window c at -60 ps off the secant by up to 16.7 ps: the first cycle after the start at -60 ps is not settled as at 0 (so two cycles at +30 and -60 ps) |
| tt_s2d | split 3 + 2 + 2, trap 1e-3, fixed | 235, 251 | exit 1: outliers of one cycle (sample 1: b at 0.60 V, T = 0 7.4 ps off m; c at 0.90 V, T = 15 7.8 ps off c0) |
| tt_s2x | the bench as committed, fixed | see below | see below |

### The committed bench on the fixed pump (823ad35), two samples a corner

Columns: band (nearest 8.0 GHz at VMID), Kvco (MHz/V), lock voltage (V), spe_ps at 0.30 V / VDD/2 /
VDD - 0.30 V at T = 0, then the same at T = 15 (ps), spe_mid_ps (VDD/2, T = 5), Vm (uV), spur (dBc), CPU
of the sample (s, run_total_cpu_s). Every figure measured by the bench in the run named; none is a
sign-off figure while its sample fails a check (the bench exits 1 and signoff takes no value from it).

Runs tt_s2x and ss_s2x had the ripple run's hold at the lock voltage itself (before the leakage fix below)
and stopped at the ripple check before listing the points' failures (fixed: all failures are listed).

| run, sample | band | Kvco | Vlock | spe (six points) | spe_mid | Vm | spur | CPU |
|---|---|---|---|---|---|---|---|---|
| tt_s2x 1 | 8 | 342.98 | 0.7146 | -18.017 / 0.560 / -10.418 / -24.496 / -4.159 / -6.068 | 0.819 | 523.49 | -68.90 | 255.8 |
| tt_s2x 2 | 7 | 345.21 | 0.4972 | -27.822 / -3.104 / -20.129 / -24.226 / -2.132 / -18.998 | -5.300 | 621.56 | -67.35 | 267.4 |
| ss_s2x 1 | 7 | 378.98 | 0.5376 | -4.637 / 6.309 / -31.260 / -19.037 / -0.165 / -20.632 | 5.729 | 582.64 | (failed) | 244.2 |
| ss_s2x 2 | 7 | 378.02 | 0.5474 | -28.428 / 8.411 / -45.629 / -15.607 / 8.772 / -39.904 | 5.532 | 626.13 | (failed) | 262.6 |

signoff's own times (`/usr/bin/time -v`, user, both samples and signoff): tt_s2x 523.9 s (8 min 45 s wall),
ss_s2x 507.6 s (8 min 29 s).

Checks that failed (the bench's messages):
- tt_s2x 1: 0.30 V, T = 0 not settled (a, m, b drift 0.11 and 0.18 ps, not shrinking); window c off the
  secant at 0.60 V, T = 0 (1.93 ps), 0.90 V, T = 0 (3.96), 0.30 V, T = 15 (1.60); at VDD/2, T = 15 and at
  the lock point the -60 ps transient's second cycle 0.66 and 0.54 ps from its first.
- tt_s2x 2: window c off the secant at 0.30 V, T = 0 (1.52 ps), 0.60 V, T = 0 (2.77), 0.90 V, T = 0 (2.79),
  0.30 V, T = 15 (2.98).
- ss_s2x 1 and 2: VCTRL in the ripple run 20.3 and 20.6 mV below the lock voltage: the pump's leakage into
  VCTRL at 125 C (about 20 nA) through the 1 Mohm hold. Fixed in the bench: the hold's source is set
  against the DC current that the lock point's operating point draws through the 1 mohm hold (tt: -1.69
  nA, scratch glitch/rip.py: VCTRL 0.7150 V against 0.7146 V). ss_s2x 2's points also failed linearity at
  0.30 V, T = 0 (6.68 ps), 0.57 V, T = 0 (1.64), 0.84 V, T = 0 (2.51), 0.30 V, T = 15 (3.91), 0.84 V, T = 15
  (1.15) and the +-offset settle check at three points (0.73 to 1.30 ps).

What the figures say about the design (not the bench): at tt one sample of two has spe -27.8 ps at 0.30 V,
T = 0, and at ss both have points beyond the row's -25 ps (-31.3; -28.4, -45.6, -39.9 ps), mostly at VDD -
0.30 V; spe_mid stays within 6 ps. Where window c is off the secant, the UP side's slope differs from the
DN side's, and spe (on the UP side when negative) carries an error of about lin x |spe| / 60 ps (0.7 ps
at tt_s2x 2, 0.30 V, T = 0; 1.9 ps at ss_s2x 2, 0.84 V, T = 0): not enough to bring -45.6 ps inside.

ff_s2x (the ripple hold's leakage fix in, the failures list fix not yet in sample 1):

| run, sample | band | Kvco | Vlock | spe (six points) | spe_mid | Vm | spur | CPU |
|---|---|---|---|---|---|---|---|---|
| ff_s2x 1 | 7 | 314.04 | 0.6718 | -12.193 / -9.170 / -10.856 / -18.192 / -11.645 / -7.684 | -7.985 | 487.41 | -70.28 | 243.6 |
| ff_s2x 2 | 7 | 311.89 | 0.7018 | -15.119 / -11.688 / -13.991 / -17.760 / -11.106 / -13.576 | -12.024 | 566.45 | -69.04 | 250.7 |

signoff's time: 495.1 s user for both (8 min 16 s wall). Failed checks: sample 1, settle at 0.30 V, T = 0
(0.15 then 0.14 ps, not shrinking) and 0.63 V, T = 0 (0.04 then 0.16 ps), the +-offset settle at VDD/2,
T = 15 (0.54 ps) and the lock point (0.81 ps), linearity at 0.30 V, T = 15 (2.74 ps), 0.96 V, T = 15
(1.31), 0.63 V, T = 5 (1.10); sample 2, the +-offset settle at 0.30 V, T = 0 (0.69 ps) and 0.96 V, T = 0
(0.66), linearity at five points (1.29 to 4.15 ps), and the ripple run's drift, 1.12 mV over its window
against 1 mV: the ripple window began at the operating point, while C2 still relaxed through R1 (13 ns).
Fixed in the bench: two cycles before the ripple window (RIPPLE_START). A run ss_s2y with the bench before
that fix was stopped after its first sample's oscillator part (not used).

### The bench as committed (leakage fix, RIPPLE_START = 2, all failures listed), fixed pump: tt_s2z, ss_s2z

| run, sample | band | Kvco | Vlock | spe (six points) | spe_mid | Vm | spur | CPU |
|---|---|---|---|---|---|---|---|---|
| tt_s2z 1 | 8 | 342.98 | 0.7146 | -18.017 / 0.560 / -10.418 / -24.496 / -4.159 / -6.068 | 0.819 | 522.74 | -68.91 | 302.9 |
| tt_s2z 2 | 7 | 345.21 | 0.4972 | -27.822 / -3.104 / -20.129 / -24.226 / -2.132 / -18.998 | -5.300 | 620.74 | -67.36 | 293.5 |
| ss_s2z 1 | 7 | 378.98 | 0.5376 | -4.637 / 6.309 / -31.260 / -19.037 / -0.165 / -20.632 | 5.729 | 567.64 | -67.33 | 271.8 |
| ss_s2z 2 | 7 | 378.02 | 0.5474 | -28.428 / 8.411 / -45.629 / -15.607 / 8.772 / -39.904 | 5.532 | 596.64 | -66.91 | 300.0 |

Ripple runs: the pump's DC current at the lock point's operating point -1.69 / -1.45 nA at tt and -20.7 /
-20.6 nA at ss; VCTRL over the window 0.7153 / 0.4979 / 0.5382 / 0.5480 V against lock voltages 0.7146 /
0.4972 / 0.5376 / 0.5474 V; drift 25 to 29 mV/us (0.4 to 0.5 mV over the window); Vm of the two halves
within 0.3 %. The spe figures are those of tt_s2x and ss_s2x to the last digit (same cells, seeds and
pump transients); only the ripple run changed.

signoff's times (user, both samples): tt_s2z 597.5 s (9 min 58 s wall), ss_s2z 572.6 s (9 min 33 s). The
same tt samples cost 255.8 and 267.4 s in tt_s2x half an hour earlier with two ripple cycles fewer (about
7 s): the machine's speed moved by 10 to 15 % between runs (load 4.5 to 12 on 8 cores).

Failed checks (tt_s2z as tt_s2x above); ss_s2z 1: linearity at 0.30 V, T = 0 (3.63 ps), 0.57 V, T = 0
(4.40), 0.84 V, T = 0 (4.01), 0.30 V, T = 15 (2.39), 0.84 V, T = 15 (1.24), the +-offset settle at VDD/2,
T = 5 (0.77 ps); ss_s2z 2: linearity at five points (1.15 to 6.68 ps), the lock point's settle (0.23 then
0.21 ps, not shrinking).

### Summary

- CPU a sample, everything included: 244 to 320 s (4.1 to 5.3 minutes) over the tt, ss and ff runs of the
  committed method on a shared machine; S-2 asks at most 4. The pump session is about 90 % of it (62
  cycles at 3 to 4 s and 25 operating points at 1.6 to 1.8 s, each through gmin stepping), the oscillator
  21 to 29 s. Not met by 2 to 33 %.
- Every sample of the six failed the bench's own checks: the linearity check in all six (window c off the
  secant by 1.1 to 6.7 ps: the charge curve bends at zero offset, UP and DN slopes differ by 2 to 11 % at
  the window's edges and at T = 15), the settle checks in five (the shrinking rule on drifts of 0.11 to
  0.23 ps, at the integration's noise; the +-offset cycles by 0.45 to 0.81 ps). signoff takes no value from
  a failing sample, so spe, spe_3sigma and spur have no figure yet.
- The figures printed, not sign-off figures: spe down to -27.8 ps at tt (sample 2, 0.30 V, T = 0) and
  -45.6 ps at ss (sample 2, VDD - 0.30 V, T = 0), beyond the row's -25 ps; ff within -18.2 ps; spe_mid -5.3
  to +5.7 ps (ff -12.0); spur -66.9 to -70.3 dBc against -45.
- Not done: 16 samples at any corner; the operating point's cost (no setting found that skips
  gmin stepping: .ic as .nodeset, itl1 = 400 and noopiter were all slower, scratch op*.sp); an spe on the
  side of the zero (the secant through -60 and 0 ps when spe < 0), which the linearity failures ask for.

### ff with the bench as committed: ff_s2z

| run, sample | band | Kvco | Vlock | spe (six points) | spe_mid | Vm | spur | CPU |
|---|---|---|---|---|---|---|---|---|
| ff_s2z 1 | 7 | 314.04 | 0.6718 | -12.193 / -9.170 / -10.856 / -18.192 / -11.645 / -7.684 | -7.985 | 481.84 | -70.38 | 276.7 |
| ff_s2z 2 | 7 | 311.89 | 0.7018 | -15.119 / -11.688 / -13.991 / -17.760 / -11.106 / -13.576 | -12.024 | 560.10 | -69.13 | 319.8 |

signoff's time 597.5 s user for both (9 min 58 s wall). Pump's DC current at the lock point -0.13 nA;
VCTRL in the ripple run 0.6727 / 0.7029 V against 0.6718 / 0.7018 V. Failed checks as in ff_s2x, less the
ripple drift (now 0.6 to 0.7 mV over the window). spe equal to ff_s2x's to the last digit.

## 7. 2026-12-23 03:50 to 04:45 UTC: the bench rebuilt for CI (spe on the zero's side, a Newton step, reltol 3e-4)

Run folders under build/pfd2/ (not committed); `signoff sim signoff/keelo.toml pfdcp --corner C --samples 2
-j 2 --out build/pfd2/RUN` once the bench was in the configuration (tt_a onwards). The seeds are signoff's
(samples 1 and 2), so every sample below is the same mismatch draw as sections 6's tt_s2z, ss_s2z and
ff_s2z. Machine load 5 to 8 on 8 cores (a helper's pump runs beside these), so CPU times carry 10 to 15 %.

### 7.1 Why the old checks failed (scratch, build/pfd2/st: ss sample 2's pump deck, one point, offset fixed, 10 or 20 cycles from the operating point)

Charge a cycle Q(k), fC, cycles 0 to 9 (k = 0 is the first cycle after the operating point):

| run | point, offset | options | Q(0 .. 9) |
|---|---|---|---|
| a | 0.30 V, T = 0, 0 ps | trap xmu 0.4, reltol 1e-3, chgtol 1e-17 (section 6's bench) | -0.7891 -0.7829 -0.7946 -0.7867 -0.7888 -0.7911 -0.7871 -0.7844 -0.7916 -0.7981 |
| ap | same | as a, and a time point on every window bound | -0.7879 -0.7858 -0.7870 -0.7882 -0.7897 -0.7912 -0.7927 -0.7920 -0.7956 -0.7969 |
| d | same | reltol 1e-4 | -0.8403 -0.8339 -0.8358 -0.8372 -0.8382 -0.8395 -0.8411 -0.8426 -0.8447 -0.8453 |
| dp | same | reltol 1e-4, window-bound time points | -0.8405 -0.8342 -0.8337 -0.8362 -0.8372 -0.8388 -0.8403 -0.8423 -0.8433 -0.8446 |
| b | 0.30 V, T = 0, -30 ps | as a | -0.0174 -0.0183 -0.0320 -0.0250 -0.0247 -0.0310 -0.0294 -0.0290 -0.0264 -0.0233 |
| bp | same | as ap | -0.0186 -0.0304 -0.0306 -0.0307 -0.0307 -0.0307 -0.0306 -0.0306 -0.0306 -0.0306 |
| cp | 0.57 V, T = 0, 0 ps | as ap (20 cycles) | 0.2239 0.2017 0.2021 0.2025 0.2026 0.2026 0.2026 **0.2213** 0.2027 0.2027 (k = 18: **0.2217**) |
| cp4 | same | reltol 1e-4, window-bound time points | 0.2487 0.2458 0.2465 0.2466 0.2468 0.2468 0.2468 0.2465 0.2468 0.2468 |
| r3e-4 | same | reltol 3e-4, window-bound time points (20 cycles) | 0.2523 0.2429 0.2432 0.2433 0.2433 0.2433 0.2433 0.2433 0.2433 0.2434 (to 0.2436 at k = 19) |
| r2e-4 | same | reltol 2e-4, window-bound time points | 0.2539 0.2437 ... 0.2471 at k = 7, 0.2462 at k = 18, else 0.2437 to 0.2447 |

- At reltol 1e-3 the charge a cycle scatters by 0.01 to 0.015 fC (0.4 to 0.6 ps at Icp 26 uA) from cycle to
  cycle, and sits 0.044 to 0.05 fC (1.5 to 1.9 ps) off reltol 1e-4's. Time points on the window bounds
  (the pumpstep bench's pulse source) remove most of the scatter, not the offset, and leave a 0.019 fC
  (0.7 ps) outlier every 11 cycles. Section 6's settle checks (0.5 ps, the shrinking rule) therefore judged
  the integration. reltol 3e-4 with the window-bound time points reads within 0.0035 fC (0.13 ps) of
  reltol 1e-4 and is smooth over 20 cycles; 2e-4 showed two 0.003 fC outliers.
- CPU for the 20 cycles (one process, load about 7): 66 s at 1e-3, 97 s at 3e-4, 102 s at 2e-4, 153 s at
  1e-4. Step limit at 3e-4: 50 ps 91 s, 70 ps 85 s, 100 ps 97 s, 200 ps 110 s, 400 ps 117 s (the same
  charges within 0.001 fC): no lever; 100 ps kept.
- An integrator (a CCCS copying i(vhold) into 1 pF) in place of `meas integ` did not help at 1e-3 (0.216 fC
  against 1e-4's 0.2466): the error is in the circuit's solution, not in the measure.
- Cost of one pump point (rusage, tt sample 2, 1e-3): operating point 2.0 s (684 iterations, gmin
  stepping); three cycles 12.2 s (763 accepted and 249 rejected time points, 3263 iterations, 3.7 ms each,
  the matrix load 90 % of it: the PSP devices).
- The first cycle after the operating point differs from the later ones by 0.1 to 0.35 ps at reltol 3e-4
  or 1e-4 (0.85 ps at 1e-3); from the second cycle on, the drift at a fixed offset is under 0.05 ps a cycle.

### 7.2 The scheme

The old bench's single line through -60, 0 and +30 ps was the wrong model: the charge curve has a kink at
zero offset (the UP and DN slopes are the UP and DN currents, which differ). The bench now puts both points
of its secant on the side where the balance is and checks the answer where it stands: one transient a
point, paused at window bounds (`stop when time`, `alter` of FB's delay, `resume`; checked in a scratch deck
that the paused transient continues and the moved pulse takes effect): cycle 0 at 0 ps (Qm), cycle 1 at
e0 = Qm / Icp(T) (Qc), cycles 2 and 3 at the secant's zero s1 (Qr1, Qr); spe = s1 - Qr / slope. Checks:
slope < 0; |Qr - Qr1| / Icp <= 0.5 ps (settled at the answer); the Newton step |Qr| / Icp <= 1 ps. The lock
point for the ripple run stops after Qr1. Python recomputes e0 and s1 from the echoed charges (ngspice's
`sgn()` does not exist and a failed `let` keeps the old value: found in a scratch deck).

| run | scheme | options | result | CPU a sample (s) |
|---|---|---|---|---|
| tt_a | a, m at 0; c1, c at e0; r at s1 | 1e-3, RIPPLE_CYC 4 | both samples pass the bench's checks; Newton steps <= 0.42 ps | 210.3, 242.5 |
| tt_b, ss_b | m at 0; c1, c at e0; r at s1 | 1e-3, RIPPLE_CYC 2 | tt passes; ss sample 2 fails: Newton -1.52 ps at 0.30 V, T = 0, c1 to c 0.85 ps at 0.57 V (the integration, 7.1) | tt 198.4, 193.8; ss 193.7, 198.2 |
| tt_c, ss_c | as tt_b | 3e-4, window-bound time points | all four pass; Newton <= 0.49 ps, c1 to c <= 0.20 ps | tt 249.6, 255.6; ss 251.7, 227.6 |
| tt_d, ss_d, ff_d | m at 0; c at e0; r1, r at s1; lock point to r1; oscillator runs 5 and 10 ns (were 6 and 12) | 3e-4, time points | all six pass; Newton <= 0.58 ps, r1 to r <= 0.23 ps | tt 222.3, (sample 2 in the table below); ss 213.3, 219.6; ff 219.8, 219.4 |

Figures of the committed scheme (tt_d, ss_d, ff_d): spe at 0.30 V / VDD/2 / VDD - 0.30 V, T = 0, then the same
at T = 15 (ps); spur (dBc). Each measured by the bench in the run named.

| run, sample | spe (six points) | spur |
|---|---|---|
| tt_d 1 | -18.346 / 1.010 / -9.544 / -24.684 / -3.876 / -6.133 | -68.68 |
| ss_d 1 | -5.473 / 7.169 / -29.460 / -19.697 / 0.310 / -20.133 | -67.30 |
| ss_d 2 | -32.666 / 8.835 / -45.135 / -16.676 / 8.948 / -39.229 | -66.85 |
| ff_d 1 | -12.601 / -9.050 / -10.872 / -19.131 / -11.686 / -8.089 | -70.06 |
| ff_d 2 | -15.815 / -11.405 / -14.625 / -19.046 / -11.034 / -14.063 | -68.79 |

tt_c's sample 2 (same scheme's accuracy, the committed options): -29.532 / -2.666 / -19.849 / -24.971 / -1.952 /
-18.800, spur -67.14. spe_3sigma over two samples: tt -14.3, ss 6.5, ff -18.4 ps (met over two).
Against section 6's figures of the same samples (single line, 1e-3) the zero-side figures move by up to
1.7 ps (tt sample 2, 0.30 V, T = 0: -27.82 then, -29.53 now), the size of 7.1's integration offset.

What the figures say about the design: spe misses -25 ps at tt (sample 2, 0.30 V, T = 0: -29.5) and at ss
(sample 2: -32.7 at 0.30 V and -45.1 / -39.2 at VDD - 0.30 V); ff is within -19.2. A helper works on the pump
(runs/cp-spe2.md).

### 7.3 Sixteen samples (wt13 of c7ba6b3, `signoff sim ... --samples 16`), and a second Newton step

The committed bench of 7.2 at 16 samples a corner (run folders /work/wt13/build/p16_C, not committed): at
ss, 3 of the first 8 samples ended on the Newton check: samples 3 (VCTRL 0.57 V, T = 0: first step 2.60 ps
with e0 = 31.4 ps; T = 5: 1.19 ps), 5 (0.30 V, T = 0: 5.76 ps with e0 = 43.5 ps; T = 15: 1.55) and 7 (0.30
V, T = 0: -1.25 ps with e0 = -44.6). In sample 5 the charge a cycle at s1 = 48.1 ps was 0.167 fC, above the
0.131 fC read one cycle earlier at e0 = 43.5 ps: the first cycle after a 43.5 ps step carried about 13 %
more charge change than the steady state, so the secant's slope was too steep. The two cycles at s1 agreed
within 0.11 ps (settled there). So the bench now takes a second Newton step where the first exceeds 1 ps
(FB to s2 = s1 + step for two more cycles, from the same paused transient), and judges the last step and
the last two cycles. Scratch through the bench's functions (build/pfd2/exp2.py) on those samples' decks:

| sample, point | e0 | s1 | first step | s2 | second step | last two cycles | spe |
|---|---|---|---|---|---|---|---|
| ss 5, 0.30 V, T = 0 | 43.536 | 48.055 | 5.757 | 53.812 | 0.627 | 0.109 | 54.439 |
| ss 3, 0.57 V, T = 0 | 31.399 | 34.908 | 2.604 | 37.512 | -0.125 | 0.055 | 37.387 |
| ss 3, 0.57 V, T = 5 | 27.146 | 31.333 | 1.186 | 32.519 | 0.041 | 0.011 | 32.561 |

(ps). A point whose first step is under 1 ps is computed as before, to the digit.

Further ss samples of the same 16-sample run ended on the first-step check with e0 at the old 80 ps clamp
and first steps of 4 to 16 ps (samples 9, 10, 12: VCTRL 0.30 V, T = 0, e0 61 to 72 ps). The bench now
takes up to three Newton steps (MAX_STEPS) and clamps e0 and s1 at 120 ps (was 80). Scratch on sample 10's
deck: 0.30 V, T = 0: e0 72.464, s1 96.362, one step 0.582, spe **96.944 ps**; 0.30 V, T = 15: e0 35.755, s1
41.151, first step 4.249, second 0.563, spe 45.963 ps; the last two cycles within 0.15 ps. On the S-1 pump
the static phase error at ss, 0.30 V, reaches about +97 ps under mismatch: the pump, not the bench.

## 8. 2026-12-23 05:55 to 06:29 UTC: the pump of runs/cp-spe2.md ("f1") at 16 samples a corner (pre-run of CI run H)

`signoff sim signoff/keelo.toml pfdcp --corner C --samples 16 -j 2` in a worktree of commit 89d14f2 with
spice/cp.spice of f66a35c (run folders /work/wt13/build/f1_C, not committed), tt, ss and ff side by side
(6 ngspice processes, with helpers' runs beside them: 6 to 11 processes on 8 cores). Stopped at 06:29 after
14 samples a corner, to free the machine for CI run H. Five samples (tt 3; ss 3, 5, 11, 12) ended on the
lock point's single Newton step (1.2 to 4.0 ps with e0 of 24.6 to 36.4 ps): that point then took one step
only; from commit 8905fba on it takes the same steps as the others, so these samples' spe points (computed
before the lock point, to the digit the same in the new bench) are listed, and their spur figure is that
of the old lock-point balance. Every other sample passed every check.

spe at 0.30 V / VDD/2 / VDD - 0.30 V at T = 0, then T = 15 (ps); spe_mid (VDD/2, T = 5); spur (dBc); CPU of the
sample (s); each measured by the bench in the run named:

| sample | spe (six points) | spe_mid | spur | CPU | checks |
|---|---|---|---|---|---|
| tt 1 | 0.9 / 11.1 / -9.9 / -6.7 / 4.7 / -7.1 | 11.35 | -68.14 | 243 | pass |
| tt 2 | -0.8 / 1.2 / -11.9 / -4.6 / 5.0 / -12.0 | -2.83 | -66.45 | 244 | pass |
| tt 3 | -3.6 / 23.4 / 6.2 / -3.9 / 12.1 / 6.7 | 23.49 | -65.90 | 221 | lock point |
| tt 4 | -1.1 / -20.6 / -2.2 / -2.6 / -4.4 / 0.6 | -1.27 | -68.25 | 192 | pass |
| tt 5 | 9.5 / 28.3 / 4.2 / 6.0 / 21.5 / 6.7 | 20.13 | -66.93 | 234 | pass |
| tt 6 | 11.6 / 3.0 / 12.9 / 1.5 / 13.5 / 7.4 | 2.52 | -68.83 | 219 | pass |
| tt 7 | -12.7 / -26.9 / -22.3 / -16.4 / -16.2 / -22.6 | -15.34 | -71.20 | 248 | pass |
| tt 8 | -1.3 / -1.2 / 8.1 / -8.0 / 0.9 / 7.0 | 4.05 | -66.75 | 226 | pass |
| tt 9 | 21.0 / 25.5 / 1.7 / 11.2 / 27.2 / 4.8 | 17.18 | -67.55 | 274 | pass |
| tt 10 | 15.4 / 13.7 / -6.9 / 8.1 / 12.9 / -1.1 | 5.26 | -67.58 | 239 | pass |
| tt 11 | 8.3 / 20.1 / 5.4 / 8.7 / 34.1 / 6.2 | 22.43 | -66.11 | 310 | pass |
| tt 12 | 17.3 / 31.6 / -2.1 / 4.3 / 12.0 / -4.6 | 19.71 | -66.97 | 284 | pass |
| tt 13 | 4.7 / 3.7 / 5.1 / 5.8 / 23.1 / 1.2 | 6.60 | -68.68 | 246 | pass |
| tt 14 | -6.3 / -18.1 / -4.4 / -2.5 / 4.8 / 1.8 | 1.18 | -68.51 | 231 | pass |
| ss 1 | 4.5 / 18.7 / -17.6 / -3.5 / 9.7 / -11.0 | 17.44 | -65.05 | 232 | pass |
| ss 2 | 4.5 / 15.5 / -16.5 / 2.7 / 17.1 / -14.7 | 10.29 | -65.47 | 239 | pass |
| ss 3 | 1.8 / 51.2 / 9.7 / 3.0 / 27.4 / 10.4 | 45.88 | -63.69 | 231 | lock point |
| ss 4 | -0.1 / -9.3 / -7.2 / 1.9 / 3.5 / -0.4 | 8.82 | -64.38 | 192 | pass |
| ss 5 | 19.5 / 38.5 / 7.7 / 18.3 / 27.0 / 11.2 | 27.67 | -64.44 | 251 | lock point |
| ss 6 | 16.3 / 10.5 / 16.9 / 8.4 / 26.5 / 11.3 | 7.97 | -69.29 | 213 | pass |
| ss 7 | -13.1 / -39.7 / -35.2 / -15.0 / -16.5 / -32.2 | -20.61 | -66.04 | 225 | pass |
| ss 8 | 0.4 / 4.5 / 6.2 / -5.3 / 8.1 / 6.7 | 6.92 | -66.83 | 221 | pass |
| ss 9 | 31.6 / 38.0 / -3.2 / 21.1 / 43.9 / 2.3 | 32.47 | -64.69 | 304 | pass |
| ss 10 | 25.3 / 29.2 / -12.6 / 18.2 / 29.0 / -0.8 | 19.27 | -65.72 | 263 | pass |
| ss 11 | 15.6 / 30.8 / 6.5 / 20.8 / 45.7 / 8.2 | 33.25 | -66.37 | 302 | lock point |
| ss 12 | 26.9 / 49.6 / -6.6 / 11.3 / 23.2 / -6.0 | 32.00 | -64.13 | 308 | lock point |
| ss 13 | 10.0 / 9.8 / 6.2 / 18.8 / 37.8 / 2.4 | 12.12 | -66.31 | 252 | pass |
| ss 14 | -4.6 / -23.9 / -7.5 / 3.3 / 7.7 / 1.7 | 5.00 | -68.98 | 222 | pass |
| ff 1 | -4.6 / -1.5 / -9.2 / -10.9 / -4.3 / -6.8 | 0.42 | -69.16 | 245 | pass |
| ff 2 | -7.6 / -7.9 / -12.3 / -11.1 / -4.8 / -12.1 | -9.39 | -68.37 | 251 | pass |
| ff 3 | -9.6 / 0.3 / 1.3 / -9.8 / -1.3 / 2.2 | 2.46 | -68.63 | 193 | pass |
| ff 4 | -6.5 / -20.1 / -4.2 / -8.6 / -9.5 / -1.9 | -8.09 | -69.32 | 201 | pass |
| ff 5 | 2.4 / 12.8 / -0.4 / -1.5 / 10.5 / 2.3 | 7.77 | -68.77 | 219 | pass |
| ff 6 | 3.9 / -1.6 / 6.8 / -4.6 / 0.7 / 2.7 | -2.30 | -70.53 | 207 | pass |
| ff 7 | -14.8 / -18.1 / -16.7 / -18.8 / -16.3 / -18.0 | -13.68 | -70.84 | 240 | pass |
| ff 8 | -5.1 / -6.1 / 4.6 / -11.3 / -6.0 / 3.8 | -2.68 | -71.01 | 231 | pass |
| ff 9 | 11.2 / 12.1 / 0.2 / 3.3 / 10.4 / 2.9 | 4.62 | -68.97 | 239 | pass |
| ff 10 | 6.4 / 3.4 / -6.6 / -0.3 / 1.6 / -3.1 | -2.76 | -68.95 | 232 | pass |
| ff 11 | 1.1 / 6.7 / 1.4 / 0.2 / 15.3 / 2.5 | 8.02 | -68.21 | 277 | pass |
| ff 12 | 8.4 / 11.5 / -2.3 / -2.3 / 0.9 / -5.8 | 6.73 | -68.54 | 286 | pass |
| ff 13 | -1.6 / -0.8 / 1.6 / -2.7 / 8.3 / -1.8 | 0.33 | -69.60 | 236 | pass |
| ff 14 | -10.6 / -12.0 / -6.0 / -8.2 / -0.4 / -0.9 | -3.50 | -70.09 | 252 | pass |

Over the 14 samples: tt spe -26.9 to +34.1 ps (6 of 84 points beyond +-25), spe_mid mean 8.18 ps, sigma
11.36 (mean +- 3 sigma -25.9 to +42.3); ss spe -39.7 to +51.2 (19 beyond), spe_mid mean 17.04, sigma 16.55
(-32.6 to +66.7); ff spe -20.1 to +15.3 (none beyond), spe_mid mean -0.86, sigma 6.57 (-20.6 to +18.8);
spur -63.7 dBc at worst (limit -45). CPU a sample 192 to 310 s, means 244 (tt), 247 (ss), 236 s (ff).

Against the S-1 pump (section 7.3's run, the same seeds, old lock point): tt spe -44.7 to +18.1 ps over
14 samples, spe_mid mean 0.76 ps, sigma 7.39 ps (mean +- 3 sigma -21.4 to +22.9, within the row; arithmetic on the values that run printed, read before its run folders were removed for the f1 run); ss to +97
ps at 0.30 V. So f1 moved the window's ends (0.30 V, VDD - 0.30 V) in, and the middle out, and at tt it takes spe_3sigma from within the row (on the S-1 pump) to beyond it: its systematic
part is +9.3 ps mid-window at ss with VDUM = VCTRL (runs/cp-spe2.md), and the spread at VDD/2 is larger
(A2's offset grew to 5 to 9 mV there, runs/cp-spe2.md, not yet split). Within a sample the six points move
together (tt 7 all negative, ss 9 all positive), so most of the spread is one common term a sample (an
offset or skew that acts at every VCTRL and trim), not the window's edges. Which devices carry it is the
next step (mismatch on one device group at a time, as runs/cp-spe2.md did for A1).
