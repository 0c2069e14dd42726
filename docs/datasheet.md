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
| vco | lowest / highest frequency over bands and window (GHz) | 7.365 / 8.705 | 7.259 / 8.716 | 7.433 / 8.652 | signoff sim vco (runs/vco-bands.md) |
| vco | worst adjacent-band overlap (%) | 50.9 | 43.0 | 58.1 | signoff sim vco |
| vco | Kvco near 8.0 GHz (MHz/V) | 277 to 288 | 302 to 309 | 264 to 273 | signoff sim vco |
| vco | supply current (mA) | 2.60 to 2.69 | 2.36 to 2.44 | 2.74 to 2.82 | signoff sim vco |
| divider | wrong words, 5..15 at 2.3 GHz, two power-up states | 0 | 0 | 0 | signoff sim div (runs/div-bench.md) |
| divider | highest input frequency with every word right (GHz) | | 2.45 | | signoff sim div --at fin (runs/div-fmax-ss.md) |
| divider | power at 2.3 GHz, P = 8 (mW) | 0.285 | | | signoff sim div |
| cmldiv2 A | input range with its full load (GHz) | 6.5 to 10.5 (points tried) | 6.5 to 10.0 | 6.0 to 10.5 (points tried) | scratch (runs/cml-corners.md) |
| clkdrv | swing into the link load (mVppd) | 588 | 486 | 615 | signoff sim cml |
| clkdrv | duty cycle, nominal (%) | 50.00 | 50.01 | 50.01 | signoff sim cml |
| clkdrv | duty, 16 mismatch samples, mean -+ 3 sigma (%) | 48.95 to 51.06 | 48.74 to 51.29 | 48.98 to 51.05 | signoff sim cml --samples 16 (runs/cml-mismatch.md) |
| cml2cmos | duty (%) | 49.99 | 50.22 | 50.15 | signoff sim cml |
| pfd | on-time, UP and DN (ps) | 476 | 660 | 347 | signoff sim pfd (runs/pfd-corners.md) |
| pfd | UP/DN width difference, 3 sigma (ps) | 4.7 | 6.3 | 4.4 | scratch, 32 / 48 / 16 samples (runs/pfd-mismatch.md) |
| bias | IBCP / IBVCO / IBDRV (uA) | 20.0 / 50.0 / 100.1 | 16.9 / 42.4 / 84.7 | 23.6 / 59.1 / 118.2 | signoff sim bias (runs/bias-corners.md) |
| cp | Icp at T = 0 and 15, UP / DN (uA) | 32.0 / 92.1 | 31.6 / 90.8 | 32.5 / 93.5 | signoff sim cprecover (runs/cp-benches.md) |
| cp | Iup - Idn at VCTRL 0.30, VDD/2, VDD - 0.30 (%) | 0.03 / 0.01 / 0.29 | 0.13 / -0.27 / -0.32 | 0.05 / 0.04 / 0.21 | signoff sim cprecover |
| cp | clamp levels 3/8, 4/8, 5/8 VDD, error (mV) | 0.4 / 0.5 / 1.0 | 2.5 / 2.6 / 2.9 | -1.0 / -1.0 / -0.6 | signoff sim cpclamp |
| cp | current at the rail, UP / DN (% of mid) | 78.5 / 105.1 | 79.2 / 104.8 | 77.6 / 105.5 | signoff sim cprecover |

## Power at tt (mW)

| Block | Plan | Measured | Run |
|---|---|---|---|
| vco | 3.0 | 3.2 | signoff sim vco (2.64 mA) |
| cmldiv2 A + B | 4.8 | 4.3 (2.91 + 1.38) | signoff sim cml |
| clkdrv | 9.6 | 14.35 (two pre-driver stages) | signoff sim cml |
| cml2cmos + divider + pfd | 1.6 | 0.31 + 0.29 + 0.35 | signoff sim cml, div, pfd |
| cp, amplifiers, clamp, bias | 1.0 | 0.21 to 0.27 + 0.06 | scratch (runs/cp-scratch.md), signoff sim bias |
| whole loop, in lock | 20.5 | see the README (loop.power_mw) | signoff run, loop bench |

The driver is over its plan by 4.8 mW (docs/failures.md, CML chain): the total stays inside the
specification's 36 mW.

## Departures from the plan, with their reasons

- PFD: hand-drawn edge-set latches in place of the kit flip-flop, the plan's own fallback: the kit
  flip-flop gave 43 ps of UP/DN mismatch at 3 sigma at ss against the 10 ps of DR-4.
- cmldiv2 B runs at 1.0 mA with larger loads (instance settings rl=7u wref=1u), not 1.5 mA: an
  injection-locked divider's band sits near twice its free-running frequency, and 4 GHz must fall in it.
- Loop filter C2 is 0.05 pF: the pump's own 0.4 to 0.45 pF on VCTRL makes up the plan's 0.5 pF.
- Clamp levels are fractions of VDD (3/8, 4/8, 5/8), that is VMID -+ 0.15 V at 1.2 V.
- The pump takes IBCP = 20 uA and makes its 4 uA unit and its amplifiers' bias from it.

## Not yet measured

Loop bandwidth, peaking, jitter and relock (the model), reference spur and static phase error under
mismatch (the pfdcp bench), the forwarded clock's duty and swing rows under mismatch (the duty bench),
the logic and its flow, the divider's layout: all on signoff/pending.
