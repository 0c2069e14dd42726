# The model bench: a repeatable oscillator start, and the oscillator measured where each target locks (U-1)

Branch h-mdl. Bench code of commit d9705ae (bench/blockfit.py, bench/model.py, model/); the "before" runs are
commit 74f84d5's tree (a copy in /tmp/mdl/base). Every run: `signoff sim signoff/keelo.toml model --corner C
--out DIR` under `/usr/bin/time -v`, one bench at a time (two ngspice processes), on the 8-core machine shared
with the other helpers (load average 5 to 8). Scratch decks: /tmp/mdl/loads.py (blockfit's own Corner class,
the tt header written from the ss run's with the tt libraries), not committed.

## 1. The oscillator's start from trrandom (pending row model_noise_repeat)

osc_settle's tank noise is now `trrandom(2 10p 0 1.65u 0)`: Gaussian samples of the same rms every 10 ps, held
(density 2 rms^2 NT sinc^2(f NT): at 8 GHz 2 % under the flat density; the tank's 4kT/Rp kept), drawn from the
run's seed (the corner's header: `.option seed=1`). trnoise, used before, does not repeat (signoff help spec;
the tool notes).

Two runs of one commit at ss (4613293's decks; /tmp/mdl/new_ss1 20:36 to 20:43 UTC and /tmp/mdl/new_ss2 20:43
to 20:51 UTC): the two model_params.txt files are identical line for line but for the header's date and CPU
times (every osc, pump, clamp, pfd, div, filter, osc_settle, osc_lock and osc_port figure to its last digit).
The printed figures of the three targets are identical at 7.8 and 8.0 GHz; at 8.2 GHz new_ss2's model took
the osc_lock fix of d9705ae (section 3), and new_ss1's parameter file run through that same keelo_model
gives new_ss2's figures to the last digit (band 5, trim 5, kcount 56, 0.57279 V, 422.924 MHz/V, 3.96582 MHz,
0.933209 dB, 2.09134 us). Two runs at d9705ae: section 5.

The start against trnoise's (osc_settle's figures):

| corner, run | source | first crossing after EN | osc_start | osc_settle_en tau, df | cycles lost by the switch |
|---|---|---|---|---|---|
| ss, base_ss (74f84d5, 19:58 UTC) | trnoise | 64.5 ns | 64.49 ns | 5.75 ns, 55.1 MHz | 510.8 |
| ss, new_ss1 and new_ss2 | trrandom | 63.2 ns | 63.22 ns | 6.33 ns, 50.0 MHz | 500.7 |
| tt, runs/model-settle.md (model-tt3) | trnoise | 45.7 ns | | | 362.9 |
| tt, new_tt (4613293, 20:22 UTC) | trrandom | 45.2 ns | 45.22 ns | 8.86 ns, 221 MHz | 358.4 |

At tt the start moved 0.5 ns, within the 0.6 ns that two trnoise runs of one deck differed by (runs/model-settle.md,
section 1). At ss it moved 1.3 ns (2 % of the start): more than that spread. A noise start is one draw of a
random time (about 1 ns an e-fold of growth from the noise), and trrandom's draw is another one than trnoise's;
the spread over seeds was not measured. Band, trim and KCOUNT at every target at ss are those of the trnoise run
(table of section 4).

## 2. Why the model locks 50 mV below the loop at tt: the loop's 4 ps step, not the tank's loads

U-1 read the loop bench's pll_offset_mhz (-16.4 / -16.5 / -13.1 MHz at tt / ss / ff) as loads on the tank
that the block decks leave out. Scratch decks at tt, band 8, VCTRL 0.759 V (the loop's preset in run N), the
oscillator deck of blockfit (bias PG held, vco, coil, cmldiv2 A, 36 ns from the corner's state, two 6 ns
windows, 2.5 ps steps), each with one change:

| deck | f (GHz) | vs the block deck | CPU-s |
|---|---|---|---|
| the block deck as it is | 8.01600 | | 16 |
| + clkdrv on cmldiv2 A's outputs, the link load on clkdrv's | 8.01568 | -0.32 MHz | 25 |
| + cmldiv2 B (rl 8.4u, wref 1.2u) and cml2cmos | 8.01587 | -0.13 MHz | 27 |
| + both, and the divider (P = 8) on cml2cmos | 8.01548 | -0.52 MHz | 84 |
| VCTRL on the real lpf (C1's node preset), no source | 8.01533 (VCTRL 0.65 mV off) | -0.5 MHz (-0.3 MHz at VZ) | 19 |
| VCTRL on the lpf and the pump (EN off, T = 5) | 8.01597 (VCTRL 1.61 mV off) | -0.4 MHz at VZ | 167 |
| the block deck, largest step 4 ps (the loop bench's TSTEP_MAX) | 8.00070 | **-15.30 MHz** | 14 |
| the block deck, largest step 1.25 ps | 8.02394 | +7.94 MHz | 32 |

The loads move the frequency by half a MHz; the time step moves it by 16. The trapezoidal rule runs an LC
oscillator slow: at a fixed step h its oscillation is at f_n with tan(pi f_n h) / (pi h) = f, about
f (1 - (2 pi f h)^2 / 12). At 8 GHz that is -10.5 MHz at 2.5 ps, -26.9 MHz at 4 ps and -2.6 MHz at 1.25 ps: the
1.25 and 2.5 ps runs both correct to 8.02660 GHz (within 0.01 MHz of each other; Richardson's h^2
extrapolation of the two: 8.02659); at 4 ps the law gives 7.99954 GHz, the run 8.00070 (the step is not always the largest). The
whole PLL in the loop bench runs at TSTEP_MAX = 4 ps, the oscillator decks (blockfit, bench/oscdeck.py,
kvco_lock) at 2.5 ps: 16.4 MHz between them at 8 GHz, which is pll_offset_mhz at tt and ss (ff's -13.1 MHz:
not checked; its step may be held under 4 ps by the truncation error more often).

So the transistor loop locks at 0.759 V at tt because its own oscillator is simulated 27 MHz slow; the
circuit (h -> 0) runs 8.0 GHz near 0.68 V at tt on the model's law (0.676 V, section 4), where the tuning
curve is steeper (the bend lies near 0.75 V). The loop bench's kvco_lock (260.9 MHz/V at tt) is the slope at
a lock point that the step moved, and matching it would make the model follow the simulator's error. Not done
here:
- giving the block decks the PLL's other loads: -0.3 to -0.5 MHz (0.1 of a KCOUNT count), for 1.6 to 5 times
  the CPU of every oscillator point;
- running the model's decks at 4 ps to lock where the loop locks (it would also cut the oscillator points' CPU);
- correcting the model's frequencies to h -> 0 by the law above: loop.py's calibration takes extract()'s
  frequencies and its whole-PLL runs are at 4 ps, so the correction belongs with a change of loop.py
  (another helper's file). What it would give (keelo_model on this branch's files with every osc frequency
  corrected and the osc_lock lines left out; scratch /tmp/mdl/warp.py):

| corner | target | band, trim, kcount | lock (V) | Kvco (MHz/V, the coarse law) | bw (MHz) | peaking (dB) | relock (us) |
|---|---|---|---|---|---|---|---|
| tt | 7.8 | 10, 5, 52 | 0.5285 | 348.0 | 3.406 | 1.191 | 1.862 |
| tt | 8.0 | 8, 5, 53 | 0.6765 | 324.4 | 3.261 | 1.221 | 1.647 |
| tt | 8.2 | 5, 5, 54 | 0.5497 | 384.3 | 3.792 | 1.117 | 1.822 |
| ss | 7.8 | 10, 5, 55 | 0.6758 | 343.9 | 3.271 | 1.041 | 2.305 |
| ss | 8.0 | 7, 4, 57 | 0.5034 | 410.2 | 3.495 | 1.001 | 2.096 |
| ss | 8.2 | 5, 5, 56 | 0.5461 | 427.0 | 3.987 | 0.931 | 2.142 |

(These take the coarse law's slope, not a lock deck's: the lock points moved 25 to 200 mV.)

## 3. Each target's slope at its own lock point (U-1, pending row osc_kvco_lock)

The model bench now runs keelo_model once on extract()'s file to find each target's band and lock voltage,
then one deck a target (blockfit.lock_points: the osc_port deck, VCTRL stepped 20 mV about that voltage,
50 ns + 80 ns, port_fit: the method of the loop bench's kvco_lock), and appends an osc_lock item a target
(band, voltage, the settled frequency there, the settled slope) and the osc_port item of 8.0 GHz's deck (the
port where 8.0 GHz locks, in place of VDD/2). The model's curve (model/params.cpp) passes through each lock
point's frequency with its slope (within 10 mV the deck's three points alone; from 10 to 150 mV the law plus
the residual falling linearly to nothing). The bench fails when the model then locks in another band, more
than 10 mV away, or with a Kvco not the deck's within 1 %. The first form added the residual to the law
within 10 mV too; at ss, 8.2 GHz the law's knot at VDD/2 (0.570 V) lay inside, and the slope read 396 MHz/V
against the deck's 423 (new_ss1): fixed in d9705ae, with a unit test for it.

The model's Kvco at its 8.0 GHz lock point against the loop bench's kvco_lock (run M):

| corner | model lock (V) | coarse law (MHz/V) | lock deck = model (MHz/V) | loop kvco_lock (run M) | model / loop |
|---|---|---|---|---|---|
| tt | 0.7026 (deck at 0.7089) | 324.4 | 305.0 | 260.9 at 0.759 V | +16.9 % |
| ss | 0.5306 (deck at 0.5291) | 410.2 | 418.6 | 411.6 at 0.569 V | +1.7 % |
| ff | see section 4 | | | 306.2 | |

At ss the two agree within 3 %; at tt they cannot while the loop's oscillator runs 16 MHz slower than the
decks' (section 2): the loop's slope is taken 50 mV higher on a curve that bends there.

## 4. Figures after the oscillator decks took the loop's step, every corner

Section 2's finding was acted on after this branch merged (commits aa4aba0 and 25e4009 on main): every
oscillator deck of the model and of the loop bench runs at the loop's 4 ps step (blockfit.OSC_STEP; printed
at 2.5 ps), so the model's oscillator runs as slow as the whole PLL's, and the loop bench's model_cal takes
the same lock deck at 8.0 GHz as the model bench. Then the first loop run at ff read kvco_lock 413.1 MHz/V
against the model's 321.1 at the same point, from the start's drift carried on past the step
(docs/failures.md): blockfit.drift_fit now takes the drift's time constant from the whole run. The figures
below are of that tree (main's 25e4009 with bench/blockfit.py's drift_fit; committed with this record), each a
`signoff sim signoff/keelo.toml BENCH --corner C` in a clone of its own under `/usr/bin/time -v`,
2026-12-24 23:23 to 23:45 UTC, on the 8-core machine with up to five such runs at once (load 7 to 8).

Model bench (band, trim, lock voltage and the lock deck's Kvco at each target; bandwidth, peaking and relock
from keelo_model):

| corner | target | band, trim | lock (V) | Kvco (MHz/V) | bw (MHz) | peaking (dB) | relock (us) |
|---|---|---|---|---|---|---|---|
| tt | 7.8 | 10, 6 | 0.5996 | 353.8 | 3.814 | 1.135 | 1.764 |
| tt | 8.0 | 7, 5 | 0.5207 | 357.5 | 3.507 | 1.189 | 1.771 |
| tt | 8.2 | 5, 5 | 0.6210 | 369.4 | 3.703 | 1.151 | 1.596 |
| ss | 7.8 | 9, 5 | 0.5152 | 399.8 | 3.705 | 0.961 | 2.178 |
| ss | 8.0 | 7, 5 | 0.5693 | 407.3 | 3.810 | 0.946 | 2.156 |
| ss | 8.2 | 5, 5 | 0.6153 | 381.4 | 3.589 | 0.976 | 2.134 |
| ff | 7.8 | 10, 6 | 0.6989 | 301.4 | 3.506 | 1.386 | 1.386 |
| ff | 8.0 | 7, 6 | 0.7053 | 328.6 | 3.840 | 1.311 | 1.539 |
| ff | 8.2 | 4, 5 | 0.6625 | 339.4 | 3.639 | 1.352 | 1.326 |

Against CI run M (the rows' worst of the three targets, tt / ss / ff): bandwidth 3.83 / 3.82 / 3.91 MHz now
3.81 / 3.81 / 3.84 (the printed worst: the nearest to a limit), peaking 1.24 / 1.01 / 1.39 dB now 1.19 / 0.98
/ 1.39, relock 1.86 / 2.16 / 1.50 us now 1.77 / 2.18 / 1.54. Every row is met with its margin; the loop was
not redesigned.

The model's Kvco at 8.0 GHz against the loop bench's kvco_lock at the preset where the transistor loop locks
(project row model_kvco, within 3 %):

| corner | model lock (V), Kvco | loop preset (V), kvco_lock | whole PLL off the deck (pll_offset) | model_kvco_err |
|---|---|---|---|---|
| tt | 0.5207, 357.5 | 0.5220, 362.7 | -2.42 MHz | -1.43 % |
| ss | 0.5693, 407.3 | see CI run O (runs/ci-cost.md) | | |
| ff | 0.7053, 328.6 | 0.7089, 326.0 | -0.43 MHz | +0.81 % |

Before (commit 96cce3b, the same clone-and-run at tt beside the tt run above): the model locked 8.0 GHz in
band 8 at 0.7089 V (324.4 MHz/V), the loop at 0.7595 V with kvco_lock 260.9, pll_offset -16.4 MHz:
model_kvco_err +24.3 %.

## 5. Two model bench runs of one tree at ss

Two runs of the tree of section 4 at ss (clones /tmp/o25/mss3 and mss4, 23:35 to 23:44 UTC, side by side)
printed the same 68 figures to their last digit; their model_params.txt files differ only in the header's
paths, date and CPU times. Two runs of commit 25e4009 (before drift_fit; clones mss1 and mss2, 23:01 to
23:09 UTC) did the same. The pending row model_noise_repeat is closed.
