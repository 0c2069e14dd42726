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

Run K: CI's `.ci/run` on a fresh clone of commit 1990151 (the shared folder copied beside it, HOME empty,
CI=true), 2026-12-24 01:59 to 03:09 UTC: 69.7 minutes, 502.5 CPU-minutes (user + system of the whole run),
exit 0, **SIGNOFF OPEN**: spec 37 of 45 items passed; every failing item is on signoff/pending; faults 1, 2
and 3 caught (band_overlap -169.2 to -230.6 %, bandwidth 1.27 to 1.58 MHz, logic_bench 151 failed checks).
Nothing else ran on the machine. Figures marked K are run K's; runs/ci-cost.md has each bench's
CPU-minutes. The loop bench now runs at the band and trim that the logic chose in the model's cold start
on the corner's block figures (band 8, T = 5 at tt, where the old bench's own search chose band 7), so its
figures moved against run I (commit 0e221b0, the same pump, SIGNOFF OPEN at 37 of 44).

CI run M (issue 19, a fresh clone of commit 1d87a24, 2026-12-24 13:33 to 14:45 UTC; runs/ci-cost.md) ended **SIGNOFF OPEN**: spec 40 of 48 items (every failing item on signoff/pending), faults 3 of 3 caught (planted fault 2 again after the fix of run L), in 71.3 minutes and 503.6 CPU-minutes (within 75 and 520; the specification's aim of 30 minutes is not met). Rows marked M are its figures; the rest are run K's (their circuits and benches did not change since). Run L (463a084) had ended SIGNOFF FAIL on fault 2 and 520.7 CPU-minutes.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| lock_tt / lock_ss / lock_ff (ps) | <= 25 | 5.95 | 15.47 | 0.38 | met (run K: 8.97 / 20.85 / 2.49 on the vb pump) | M |
| loop_ratio | 31.99 to 32.01 | 32.0002 | 32.0005 | 31.9997 | met | M |
| loop_sign | 1 | 1 | 1 | 1 | met | K |
| model_match (%) | <= 20 | 8.05 | **33.21** | 2.65 | unmet at ss: the settling run (within 4.7 % of the ss long run, runs/loop-long.md section 8) overshoots higher than the model (signoff/pending) | M |
| power (mW) | <= 36 | 23.01 | (17.76) | (29.52) | met (the row holds at tt) | M |
| spur (dBc; every one of 16 samples) | <= -45 | -67.7 to -62.7 | -67.5 to -62.1 | -68.8 to -64.8 | met | M |
| spe (ps; six points, every sample) | -25 to 25 | -31.4 to +26.5 (5 of 96 beyond) | -43.7 to +47.4 (21 of 96) | -23.5 to +14.8 | unmet at tt and ss, pending with three attempts (runs/pump-balance.md) | M |
| spe_3sigma (ps; VDD/2, T = 5) | -25 to 25 | -26.7 to +36.8 | -36.0 to +58.7 | -22.6 to +14.5 | unmet at tt and ss, pending | M |
| duty (%; every one of 16 samples) | 48 to 52 | 49.26 to 50.44 | 49.01 to 50.63 | 49.34 to 50.39 | met | K (the deck read at 42 ns: runs/duty-cost.md) |
| duty_3sigma (%) | 48 to 52 | 49.15 to 50.93 | 48.80 to 51.33 | 49.25 to 50.82 | met | K |
| clk_swing (mVppd; every sample) | >= 400 | 645.1 | 479.3 | 741.5 | met | K |
| bandwidth (MHz; worst of 7.8, 8.0, 8.2 GHz) | 2 to 5 | 3.83 | 3.82 | 3.91 | met | M |
| peaking (dB; largest of the three) | <= 1.5 | 1.24 | 1.01 | 1.39 | met | M |
| jitter (ps) | <= 1.5 | | | | pending: the noise sources and make budget are not built | |
| relock (us; stretch row) | <= 5 | 1.86 | 2.16 | 1.50 | met | M |
| vco_low / vco_high (GHz) | <= 7.80 / >= 8.20 | 7.388 / 8.748 | 7.280 / 8.794 | 7.413 / 8.605 | met | K |
| band_overlap (%) | >= 30 | 52.0 | 45.9 | 56.8 | met | K |
| divider_count (words) | 0 | 0 | 0 | 0 | met (the divider after the S-8 fix) | K |
| logic_bench (failed checks) / logic_reset (unknown outputs) | 0 / 0 | 0 / 0 | | | met (no corner moves them; 241 checks: REF loss, reach brackets, recalibration) | K |
| flow_slack_slow, flow_slack_fast, flow_violations | >= 0 ns, >= 0 ns, 0 | | | | pending: the flow script is not built | |
| pump_lag (%; project row, S-1; worst of six points) | <= 2 | 0.96 | 1.74 | 0.37 | met | K |
| pump_drift (fC; project row, S-1) | <= 0.03 | 0.0040 | 0.0093 | 0.0031 | met | K |
| settle_scatter (ps; project row, S-7) | <= 1 | 0.009 | 0.006 | 0.041 | met | K |
| divider_margin (words, ss, 2.8 GHz, wire loads x2, at -40 and 125 C) | 0 | | 0 / 0 | | met | K |
| divider_count_cold (words, ss, -40 C, 2.3 GHz; project row, S-8) | 0 | | 0 | | met | K |
| pfd_bal_shift (ps; project row, L-2) | -2 to 2 | 8.71 | 14.51 | 1.43 | unmet at tt and ss, pending | K |
| cml_b_low / cml_b_high (GHz) | <= 3.45 / >= 4.58 | 3.30 / 5.00 | 3.30 / 5.00 | 3.30 / 5.00 | met (the list's ends) | K |
| cml_drv_swing (mVppd) | >= 400 | 668 | 466 | 774 | met | K |
| cml_a_9g5 / cml_a_7g0 | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met | K |
| cml_cdiv (fF) | >= 0 | 8.1 | 10.5 | 6.7 | met (the divider's clock input grew with the S-8 fix) | K |
| clamp_mid / lo / hi (mV, against the ladder) | +-5 | 0.53 / 0.48 / 1.01 | 1.99 / 1.94 / 2.40 | -0.57 / -0.59 / -0.14 | met | K |
| clamp_settle (us) | <= 2 | 0.58 | 1.06 | 0.34 | met | K |
| pump_rail_up / pump_rail_dn (%) | >= 50 | 78.8 / 110.7 | 79.7 / 110.0 | 78.1 / 111.1 | met | K |
| pump_recover_lo / hi (us) | <= 2.5 | 1.41 / 1.37 | 1.84 / 1.81 | 1.08 / 1.06 | met | K |

The loop figures come from the loop bench's two-run form (DR-7; bench/loop.py), at the band and trim that the
logic chose in the model's cold start on the corner's block figures (the architecture's one script for model
and loop: the bench runs bench/blockfit.py's block decks and keelo_model first; runs/loop-one-script.md). The transistor run (every
block on transistors) starts in lock from measured, settled values: the oscillator's slow nodes from
settled oscillator runs at the corner, the tank at its running common mode with a current kick, C1 and
VCTRL's start moved until the whole PLL runs within 0.3 MHz of 8.0 GHz with VCTRL within 0.5 mV of C1 (pre
runs, which preset the pump's follower from the pump's own operating point), the pump's follower state
and the REF - FB balance from the 16 cycles before the settling run's step (transistor bias, PFD, pump and
filter with the oscillator and dividers behavioural, fitted at the corner, with the oscillator's VCTRL port
and its slope at the lock point; the run starts settled at the pump's zero-lead balance and fails beyond
0.5 ps off it or 0.1 ps a cycle of drift, row settle_start), and REF with its own stated 40 ps edge. lock_err_ps, ratio and power_mw come from 16 reference cycles of the transistor run; sign from
its first pump pulse after a 200 ps step on REF; model_match compares the loop model with the settling run
on that step (balance before the step as the final value; settle_scatter is that run's numerical scatter).
The long run with every block on transistors in one run (make loop-long, runs/loop-long.md) is the one
comparison with no behavioural block. What each showed: on the pump before the S-1 fix it undershot as the
settling run did (22.8 % against 23.1 %). On the vb pump at tt (band 8, T = 5; 2026-12-24, section 6) it
undershot 17.43 % at 0.363 us against the model's 13.30 % at 0.304 us (model_err 23.7 %), still 5.4 % of the
step off at 0.8 us. At ss (band 7, T = 5; section 7) it undershot 13.91 % at 0.184 us, within 5 % from
0.500 us, against the model's 10.29 % at 0.276 us (50.1 %), and held a plateau about 12.6 ps above its
balance from 0.30 to 0.40 us that the model does not have (the settling run has it too). Two things the
model lacked were found in the oscillator's own deck (runs/osc-port.md): its charge on VCTRL (0.22 to 0.25
pF, with 11 % of the frequency change 8 to 18 ns late) and its slope at the lock point (259 MHz/V at tt
against the settled parabola's 306, 412 at ss against 383). With both, the model comes within 9.7 % of the
long run at tt and 22.4 % at ss (section 7; docs/model_step.png); ss stays on signoff/pending (model_long_ss),
as does the model bench's own Kvco at the lock voltages (osc_kvco_lock). The loop bench's settling run and
its comparison now carry the port and the local Kvco (bench/loop.py kvco_at) and start settled (T-3). On
the pump of issue 19 (switch halves sized per side, runs/pump-balance.md; section 8, 2026-12-24) the long run
at tt undershot 20.31 % at 0.363 us, still 15 ps above its balance at 0.8 us, against the settling run's 18.03
% at 0.319 us and the model's 16.21 % at 0.328 us (model_err 20.21 %); at ss it undershot 18.93 % at 0.200 us,
within 5 % from 0.628 us: the settling run of the same start agrees within 4.7 % (18.04 % at 0.199 us), and
the vb pump's plateau is gone, but the model overshoots too little (11.93 % at 0.220 us, 36.97 %). Both stay
on signoff/pending (model_long_tt, model_long_ss, and model_match at ss): the model misses a loop that the
settling run and the long run share.

Earlier runs (runs/ci-cost.md): CI run J (commit 90ac8d9, 65.0 minutes, 491 CPU-minutes, SIGNOFF OPEN at 37 of 44, faults 1 and 2 out of the configuration), CI run I (0e221b0, 61.6 minutes, the figures marked I before), CI run G (commit 11d2731, 52.5 minutes, SIGNOFF OPEN at 35 of 44, before the pfdcp bench and the f1 pump), CI run C (commit 2384d5a, 120 minutes with faults 1 to 3), the tracker's
run of 5c85054 (67 minutes) and run F (7ba97b1, 45.1 minutes), all SIGNOFF OPEN at 32 of 41 items.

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
