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
 bias (beta multiplier, V/R) ──► every tail and the pump DAC         keelo_ctrl (SystemVerilog): not built yet
```

## Results

Figures of the locked rows (signoff/keelo.limits.toml) and the project's own rows (signoff/keelo.toml), as
CI's `signoff run signoff/keelo.toml` printed them (run named below the table). "pending" rows are on
signoff/pending with their reason; a row whose bench is not built has no figure yet. Nothing here is signed
off: run C's verdict is SIGNOFF OPEN (every failing item on the pending list), run A's was SIGNOFF FAIL.

Run A: CI's `signoff run signoff/keelo.toml` on a fresh clone of commit b435a37 (2026-12-21, 20:39). Its
loop bench was later changed (its tt run hung in the operating point and was stopped; docs/failures.md), so
the loop rows come from run B: `make loop CORNER=tt`, `CORNER=ss` and `CORNER=ff` (that is
`signoff sim signoff/keelo.toml loop --corner C`) on commit 16ac3b6, 2026-12-21, 21:08, the loop bench as
it stands; 12 to 13 minutes a corner on an unloaded machine (runs/loop-timing.md).

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| vco_low (GHz) | <= 7.80 | 7.365 | 7.258 | 7.433 | met | A |
| vco_high (GHz) | >= 8.20 | 8.706 | 8.716 | 8.652 | met | A |
| band_overlap (%) | >= 30 | 50.9 | 43.0 | 58.1 | met | A |
| divider_count (words) | 0 | 0 | 0 | 0 | met | A |
| lock_tt (ps) | <= 25 | 35.0 | | | unmet, pending | B |
| lock_ss (ps) | <= 25 | | 15.9 | | met | B |
| lock_ff (ps) | <= 25 | | | 68.2 | unmet, pending | B |
| loop_ratio | 31.99 to 32.01 | 32.0144 | 32.0005 | 32.0323 | unmet at tt and ff, pending | B |
| loop_sign | 1 | 1 | 1 | 1 | met | B |
| power (mW) | <= 36 | 23.5 | | | met | B |
| model_match (%) | <= 20 | | | | pending: no model yet | A |
| bandwidth, peaking, jitter; relock (stretch) | 2 to 5 MHz, 1.5 dB, 1.5 ps; 5 us | | | | pending: no model yet | A |
| spur, spe, spe_3sigma | -45 dBc, +-25 ps | | | | pending: no pfdcp bench yet | A |
| duty, duty_3sigma, clk_swing | 48 to 52 %, 400 mVppd | | | | pending: no duty bench yet | A |
| logic_bench, logic_reset, flow_* | 0, 0, >= 0 ns, 0 | | | | pending: no logic yet | A |
| clamp_mid / lo / hi (mV, against the ladder) | +-5 | 0.5 / 0.4 / 1.0 | 2.6 / 2.5 / 2.9 | -1.0 / -1.0 / -0.6 | met | A |
| clamp_settle (us) | <= 2 | 0.49 | 0.86 | 0.39 | met | A |
| pump_rail_up / pump_rail_dn (%) | >= 50 | 78.5 / 105.1 | 79.2 / 104.8 | 77.6 / 105.5 | met | A |
| pump_recover_lo / hi (us) | <= 2.5 | 1.95 / 1.73 | 2.04 / 2.07 | 1.73 / 1.46 | met | A |

Verdict of run A: SIGNOFF FAIL (lock_tt and power had no figure in the stopped run, lock_ss missed). Run C,
CI's `.ci/run` on a fresh clone of commit b9305cb (2026-12-21, 21:27, 17 minutes), printed the same figures
for every row above (the loop's equal to run B's) and ended **SIGNOFF OPEN**: every failing item is on the
pending list; not signed off.

The loop figures come from the loop bench's two-run form (DR-7; bench/loop.py, runs/loop-timing.md):
lock_err_ps, ratio and power_mw from the transistor run, every block on transistors, started in lock and
judged over 16 reference cycles; sign from that run's first pump pulse after a 200 ps step on REF; the
settling after the step from the settling run (transistor bias, PFD, pump and filter with the oscillator
and dividers behavioural, fitted at the corner), printed as settle_lock_err_ps and settle_spe_ps. The whole
transistor loop costs about 8 s of simulation a nanosecond, so a one-run settle of the step (about 1 us)
would take 2 to 4 hours a corner.

## Set up and run

The project needs these tools on the machine: **`signoff`**, the project's sign-off command (read
`signoff help`; only its last line **SIGNOFF PASS** means signed off — SIGNOFF OPEN means every failing item
is on `signoff/pending`, and is not a sign-off), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`
(models compiled for ngspice), g++, GNU make and Python 3. `.ci/run` installs the Debian packages it needs.

    make loop            # the whole loop on transistors at tt (CORNER=ss or ff for the others)
    make check           # the test command: builds the C++ measurement code and runs its unit tests

`make signoff` runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, as CI
does (`.ci/run`). Other targets: `make div P=15 FIN=2.3G CORNER=ss` (the divider's count for one word),
`make loop-behav` (the behavioural loop, the loop's stand-in), `make test` (unit tests alone).

## Tree

`spice/` blocks (one a file; `keelo_pll.spice` wires them), `bench/` ngspice decks, the loop bench script
and the link load, `meas/` C++ measurement code and its unit tests, `signoff/` the sign-off configuration,
the locked limits and the pending list, `docs/` review table, failure notes and plots, `runs/` recorded
sweeps, `rtl/` the logic's rules (the logic itself is not built yet), `tests/` cases, fixtures and fault
patches.
