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
