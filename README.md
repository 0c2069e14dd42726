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
signoff/pending with their reason; a row whose bench is not built has no figure yet. The sign-off's verdict
is **SIGNOFF OPEN**: not signed off.

RESULTS-ROWS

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
