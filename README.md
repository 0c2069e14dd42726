# Keelo

Keelo is the forwarded-clock PLL of a die-to-die link chiplet on IHP SG13G2 1.2 V CMOS. It takes a
250 MHz reference and locks an LC oscillator at 8.0 GHz; a CML divide-by-two drives the 4.0 GHz forwarded
clock into the link, and a second one feeds 2.0 GHz to a Larsson programmable divider (P = 5..15, P = 8 in
the loop, so N = 32). A tri-state PFD, a charge pump with a bootstrapped dummy branch, a current-matching
loop, trim and a calibration clamp, and a second-order passive filter close the loop; a beta multiplier
with a V/R reference biases every block so that the loop gain and every CML swing follow the supply alone.
Every block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`.

```
 REF 250M ─►┌─────┐UP/DN┌──────────┐ VCTRL ┌───────┐ 8G  ┌─────────┐ 4G ┌────────┐  CK4P/N  link load
            │ pfd ├────►│ cp (+amp,├───┬──►│ vco   ├────►│ cmldiv2 ├─┬─►│ clkdrv ├─────────► 250 fF/side
   FB ─────►│     │     │ trim,    │  lpf  │ +coil │     │  (A)    │ │  └────────┘           100 ohm diff
   │        └─────┘     │ clamp)   │       └───────┘     └─────────┘ │  ┌─────────┐ 2G ┌──────────┐
   │                    └──────────┘         ▲ B[3:0]                └─►│ cmldiv2 ├───►│ cml2cmos │
   │     ┌──────────────────────────────────────────────────┐           │  (B)    │    └────┬─────┘
   └─────┤ divider /P (Larsson: swallow gate+flop, /2,      │◄─ P[3:0]  └─────────┘         │ CMOS 2G
         │ 3-bit ripple chain, ripple-inhibited load)       │◄──────────────────────────────┘
         └──────────────────────────────────────────────────┘
 bias (beta multiplier, V/R) ──► every tail and the pump DAC         keelo_ctrl (SystemVerilog, 125 MHz = REF/2):
                                                                    sequencer, band search, trim, lock/LOL, registers
```

## Results

Figures of the locked rows (signoff/keelo.limits.toml) and of the project's own rows (signoff/keelo.toml).
"pending" rows are on signoff/pending with their reason; a row whose bench is not built or not in the
configuration has no figure. Nothing here is signed off: SIGNOFF PASS has not been reached (the pending
list is not empty).

Run E: `signoff sim signoff/keelo.toml BENCH --corner C` on commit 5b14e85 (2026-12-22), the final block
netlists and benches of this table. Runs named H are the block helpers' `signoff sim` runs of the same
benches, on the same netlists but for the divider's output buffer (added after them; it changes FB's
edge and nothing that those benches judge but the divider's rows, which run E repeats at ss); runs/
names each (vco-bands.md, div-fmax-ss.md, cml-corners.md, cp-benches.md, pfd-buffers.md). The pump
benches' tt and ff runs were on the pump one step before its last (the phase splitter's pass gate at
half, not 3/8, of its inverter; static in those benches).

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| vco_low (GHz) | <= 7.80 | 7.388 | 7.280 | 7.413 | met | H (runs/vco-bands.md) |
| vco_high (GHz) | >= 8.20 | 8.748 | 8.794 | 8.606 | met | H |
| band_overlap (%) | >= 30 | 52.1 | 45.9 | 56.9 | met | H |
| divider_count (words) | 0 | 0 | 0 | 0 | met | H; ss also E |
| divider_margin (words, ss, 2.8 GHz, wire loads x2; project row) | 0 | | 0 | | met | H, E |
| lock_tt (ps) | <= 25 | 5.5 |  |  | met | E |
| lock_ss (ps) | <= 25 |  | 20.8 |  | met | E |
| lock_ff (ps) | <= 25 |  |  | 1.5 | met | E |
| loop_ratio | 31.99 to 32.01 | 31.9979 | 31.9994 | 31.9992 | met | E |
| loop_sign | 1 | 1 | 1 | 1 | met | E |
| power (mW) | <= 36 | 22.6 | (17.4) | (29.0) | met (the row holds at tt) | E |
| model_match (%) | <= 20 | 47.5 | 52.4 | 31.7 | unmet, pending: the transistor settling run undershoots 19 to 23 % against the model's 11 to 13 % (docs/failures.md, docs/model_step.png) | C |
| bandwidth (MHz; worst of 7.8, 8.0, 8.2 GHz, nearest a limit) | 2 to 5 | 3.17 | 3.73 | 3.80 | met (3.17 to 3.80 over targets and corners) | M |
| peaking (dB; largest of the three targets) | <= 1.5 | 1.18 | 0.97 | 1.41 | met | M |
| relock (us; stretch row) | <= 5 | 1.86 | 2.08 | 1.50 | met | M |
| jitter (ps) | <= 1.5 | | | | pending: the noise sources and make budget are not built | |
| spur, spe, spe_3sigma | -45 dBc, +-25 ps | | | | pending: the pfdcp bench is built but not affordable (5 to 7 hours a sample); no mismatch, scratch: spe -6.2 to +3.4 ps at tt, up to +44 ps at ss and -15 ps at ff (runs/cp-spe.md) | |
| duty (%; every one of 16 samples) | 48 to 52 | 49.26 to 50.44 | 49.01 to 50.63 | 49.34 to 50.39 | met; CI run C: 49.006 worst (ss) | D (runs/duty-mismatch.md), C |
| duty_3sigma (%; mean -+ 3 sigma of 16) | 48 to 52 | 49.16 to 50.92 | 48.80 to 51.33 | 49.25 to 50.82 | met | D |
| clk_swing (mVppd; every one of 16 samples) | >= 400 | 645.7 | 480.1 | 741.8 | met; CI run C: 479.6 worst (ss) | D, C |
| logic_bench (failed checks of 96) | 0 | 0 | | | met (no corner moves it) | L |
| logic_reset (outputs unknown after reset, Icarus) | 0 | 0 | | | met | L |
| flow_slack_slow, flow_slack_fast, flow_violations | >= 0 ns, >= 0 ns, 0 | | | | pending: the flow script is not built | |
| pfd_bal_shift (ps; project row, L-2) | -2 to 2 | 8.71 | 14.51 | 1.43 | unmet at tt and ss, pending | H; tt also E |
| cml_b_low / cml_b_high (GHz; project rows, L-6) | <= 3.45 / >= 4.58 | 3.30 / 5.00 | 3.30 / 5.00 | 3.30 / 5.00 | met (the list's ends) | H; ss also E |
| cml_drv_swing (mVppd; project row) | >= 400 | 668 | 466 | 774 | met | H; ss also E |
| cml_a_9g5 / cml_a_7g0 (project rows) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met | H |
| cml_cdiv (fF; project row) | >= 0 | | 13.4 | | met | E |
| clamp_mid / lo / hi (mV, against the ladder) | +-5 | 0.48 / 0.42 / 0.98 | 1.98 / 1.91 / 2.41 | -0.67 / -0.67 / -0.23 | met | H (runs/cp-benches.md) |
| clamp_settle (us) | <= 2 | 0.49 | 0.96 | 0.34 | met | H |
| pump_rail_up / pump_rail_dn (%) | >= 50 | 78.5 / 105.1 | 79.3 / 104.8 | 77.5 / 105.2 | met | H |
| pump_recover_lo / hi (us) | <= 2.5 | 1.55 / 1.48 | 2.06 / 2.08 | 1.20 / 1.13 | met | H |

Run C: CI's `.ci/run` on a fresh clone of commit 2384d5a (2026-12-22, 06:57 to 08:57 UTC): SIGNOFF OPEN,
spec 32 of 41 items passed with every failing item on signoff/pending, and the faults 1, 2 and 3 each
caught. Its figures equal runs E, M and L for every row they share (loop: 5.49 / 20.78 / 1.51 ps; bandwidth
3.17 to 3.80 MHz; peaking 1.41 dB at ff worst; relock 2.08 us worst; logic 0 and 0). It took 120 minutes,
so faults 1 and 2 left the configuration after it (signoff/pending, runs/ci-cost.md). The configuration
without them (commit 5c85054) passed the project's CI in 3997 s (67 minutes; the stop record of the issue
tracker, which gives the time and the pass, not the figures). Run F, `.ci/run` on a fresh clone of commit 7ba97b1 (records only
since then), 2026-12-22 17:10 to 17:55 UTC, with one scratch run beside it: SIGNOFF OPEN in 45.1 minutes, spec 32
of 41, fault 3 caught, every figure equal to run C's (runs/ci-cost.md).

Run D: the duty bench, `signoff sim signoff/keelo.toml duty --corner C --samples 16` at tt, ss and ff
(2026-12-22, bench/duty.sp of this commit, cells of commit c74f8c7: cmldiv2 A driven by a sine with the
settled tank's swing and common mode, into clkdrv and the link load, with B and cml2cmos as A's other load).
Run M: the model bench, `signoff sim signoff/keelo.toml model --corner C` at tt, ss and ff (2026-12-22;
the logic's cold start, calibration and lock in the loop model on block figures measured at the corner;
docs/datasheet.md has every target's figures, runs/model-params.md the block figures). Run L:
`signoff sim signoff/keelo.toml logic` on commit 91fd9c6 (the logic bench's 96 checks with the committed
tt block figures, and the Icarus reset test). model_match "by hand": the loop bench's new comparison
(bench/loop.py, model_compare) run on run E's tt settling trajectory with this session's block decks at
tt; the loop bench itself with that comparison in it was not run to its end before this commit: CI's run
of this commit is its first.

Run E: `signoff sim signoff/keelo.toml BENCH --corner C` on the final block netlists (commit 5b14e85,
2026-12-22): the loop at tt, ss and ff, div (with divider_margin) and cml at ss, pfd at tt. CI's run of
commit c74f8c7 (those netlists and benches) passed in 4530 s (the landing record; with rows on the
pending list a passing CI means SIGNOFF OPEN); its figures were not kept. Nothing here is signed off.

The loop figures come from the loop bench's two-run form (DR-7; bench/loop.py, runs/loop-timing.md).
The transistor run (every block on transistors) starts in lock from measured, settled values: the
oscillator's slow nodes from settled oscillator runs at the corner (their values on the parabola through
three VCTRL points), the tank at its running common mode with a current kick, C1 moved until the whole PLL
runs within 0.3 MHz of 8.0 GHz and VCTRL's start moved until it stays within 0.5 mV of C1 (pre runs), the
pump's follower state and the REF - FB balance from the last 16 cycles of the settling run (transistor
bias, PFD, pump and filter with the oscillator and dividers behavioural, fitted at the corner, FB with the
divider's measured edge), and REF with its own stated 40 ps edge. lock_err_ps, ratio and power_mw come
from 16 reference cycles of the transistor run starting 8 cycles after the pump comes on; sign from its
first pump pulse after a 200 ps step on REF; settle_* from the settling run. A log with ngspice's
transient operating-point fallback, a tank swing under 300 mVppd, a frequency outside 7 to 9 GHz or still
drifting, or a whole-PLL Kvco outside x0.5 to x2 of the calibration's fails the bench (design review of the
first landing, L-3).

## Set up and run

The project needs these tools on the machine: **`signoff`**, the project's sign-off command (read
`signoff help`; only its last line **SIGNOFF PASS** means signed off — SIGNOFF OPEN means every failing item
is on `signoff/pending`, and is not a sign-off), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`
(models compiled for ngspice), Yosys with read_slang, Verilator, Icarus Verilog, g++, GNU make and
Python 3. `.ci/run` installs the Debian packages it needs (Verilator and Icarus among them when missing).

    make loop            # the whole loop on transistors at tt (CORNER=ss or ff for the others)
    make model REF=250M P=8 STEP=50ps   # the loop model around the Verilated logic (tt block figures)
    make logic           # the logic's self-checking bench around the model, and its Icarus reset test
    make check           # the test command: builds the measurement code, the logic and the model, runs the
                         # unit tests (measurement code, model) and lints and synthesises the logic

`make signoff` runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, as CI
does (`.ci/run`). Other targets: `make div P=15 FIN=2.3G CORNER=ss` (the divider's count for one word),
`make loop-behav` (the behavioural loop, the loop's stand-in), `make test` (unit tests alone).

## Tree

`spice/` blocks (one a file; `keelo_pll.spice` wires them), `bench/` ngspice decks, the loop and model
bench scripts (bench/blockfit.py measures the model's block figures) and the link load, `rtl/` the logic
keelo_ctrl (SystemVerilog, one module a file, its rules in rtl/README.md), `tb/` the logic's
self-checking bench (C++, around the model) and its Icarus reset test, `model/` the event-driven loop
model (C++ with Verilator; model/README.md gives its equations), `meas/` C++ measurement code and its unit
tests, `signoff/` the sign-off configuration, the locked limits and the pending list, `docs/` datasheet,
review table, failure notes and plots, `runs/` recorded sweeps, `tests/` cases (the tt block figures the
logic bench uses), fixtures and fault patches (tests/faults/: faults 1 to 3).
