# cmldiv2 B's start from free-running, at the corners and the crossings (make cml-start)

Issue: cmldiv2 B never starts dividing at ss with best-case passives when the oscillator starts below
about 8.15 GHz. Date 2026-12-25. One ngspice thread a run; signoff's runs in parallel on 8 cores.

Configuration mk/cml-start.toml (outside signoff/, so outside CI), `make cml-start`. Corners: tt, ss, ff
as locked, and the crossings ss_bcs (ss, 1.14 V, 125 C, res/cap/hbt bcs), ff_wcs (ff, 1.26 V, -40 C, wcs),
ss_cold (ss, 1.14 V, -40 C, wcs) and ff_hot_lowv (ff, 1.14 V, 125 C, bcs). Benches:
- cmlstart (bench/cmlstart.sp): bias, A into clkdrv (link load) and B, B into cml2cmos into the divider
  (P = 8), FB 5 fF; the tank a sine of 0.4 V a side about 0.45 V behind 150 ohm a side, starting at 10 ns
  with its amplitude ramped from zero over 30 ns; B (and A) leave their balanced operating point by a
  0.8 fC pulse at 1 ns and run free before the tank starts (b_free_ghz, b_free_mv). b_div: B's output at
  the tank / 4 within 0.1 % over 64 to 80 and 84 to 100 ns; fb_n: tank periods per FB period over 6 FB
  periods from 64 ns.
- cmlstart_osc (bench/cmlstart_osc.sp): the same chain on the real oscillator (vco and coil), band code
  and VCTRL held by sources, bias on from the operating point, EN at 20 ns with a 100 uA, 40 ps pulse across
  the tank; B free-running before EN; B and FB read from 150 ns.

No run log in this record has "Transient op started" (the decks turn the fallback off, so such a run
would fail).

## 1. The fault on the committed B (rl=8.4u, 1.12 kohm), commit 0596d77

`signoff sim mk/cml-start.toml cmlstart --corner ss_bcs -j 4` and the same for cmlstart_osc, 13:00 to
13:29 UTC (the osc deck of 0596d77 read the tank over 56 periods from 205 ns; section 3's deck reads it
over B's and FB's own windows).

Stand-in, ss_bcs: B free-running before the tank at 3.159 GHz, 110 mVppd.

| tank (GHz) | 7.2 | 7.5 | 7.8 | 8.1 | 8.4 | 8.7 | 9.0 |
|---|---|---|---|---|---|---|---|
| b_n1 / b_n2 (4 = divides) | 3.020 / 3.002 | 3.189 / 3.151 | 3.484 / 3.483 | 4 / 4 | 4 / 4 | 4 / 4 | 4 / 4 |
| B's swing (mVppd) | 199 | 213 | 220 | 544 | 538 | 529 | 518 |
| fb_n | 0 (no FB) | 0 | 0 | 32.000 | 32.000 | 32.000 | 32.000 |

Rows b_start and fb_start: missed at 7.2, 7.5 and 7.8 GHz. While it runs free, B's swing stays at about
0.2 Vppd against 0.54 when it divides: its latches do not regenerate.

Real oscillator, ss_bcs (B free-running before EN at 115 mVppd):

| band, VCTRL | 8, VMID | 9, VMID | 10, VMID | 11, VMID | 12, VMID | 11, VDD |
|---|---|---|---|---|---|---|
| tank (GHz) | 8.219 | 8.145 | 8.072 | 8.002 | 7.930 | 8.094 |
| b_n | 4.003 | 3.491 | 3.285 | 3.255 | 3.173 | 3.497 |
| fb_n | 32.001 | 0 (no FB) | 0 | 0 | 0 | 0 |

Rows b_start_osc_mid (bands 9 to 12) and b_start_osc_vdd missed: the issue's table, to the MHz. Band 11
at VMID, 300 ns with EN at 50 ns (scratch deck of the same circuit, 12.2 CPU-minutes): the tank at
8.002 GHz from 120 ns, B at 2.43 to 2.51 GHz and 0.21 Vppd to the end, no FB.

## 2. Where the capture edge lies: B's loads and latch width at ss_bcs (scratch)

Scratch decks (not kept): the cmlstart circuit with ramps of 20 or 30 ns, B's rl and latch-pair width wl
(an instance parameter of a scratch copy of the cell) varied, read over the last 10 ns of 80 ns.

| B variant | ss_bcs, 7.0 GHz, 30 ns ramp |
|---|---|
| rl=8.4u (committed), 8.6u | free-running (2.43, 2.27 GHz; 0.20, 0.27 Vppd) |
| rl=8.8u, 9.0u, 9.2u, 10u, 10.5u | divides |
| wl=11u (committed) | free-running |
| wl=12u, 13u, 14u, 16u | divides |

The committed B misses the edge by a few per cent of loop gain (rl 8.4u against 8.6 to 8.8u). Every
variant from rl=8.8u or wl=12u divided at every point tried at ss_bcs (6.2, 6.6, 7.0, 7.6, 9.6 and
10.0 GHz) and at tt, ss, ff, ff_wcs, ss_cold and ff_hot_lowv at 7.0 and 9.0 GHz (rl=10u and wl=16u; base
divided at all of those except ss_bcs). On the real oscillator at ss_bcs, band 12 at VMID (7.930 GHz,
the lowest band of the issue's list), rl=8.8u and 9.2u divided from EN on (FB from 80 ns): the real start
has the same edge. In that run (EN at 20 ns) the tank's swing reached 10 % of its final value at 81.5 ns
and 90 % at 84.0 ns (envelope over 0.5 ns windows): the real tank builds in about 2.5 ns, about 60 ns
after EN, once the tail's gate has charged; the stand-in's 30 ns ramp is the slower of the two.
At ss_cold and 9.0 GHz (above the oscillator's range) one variant (wl=16u) divided in B but gave no FB
from the divider through cml2cmos at 2.25 GHz; the committed loads and rl=10.5u gave FB there.

Chosen: rl=10.5u (1.39 kohm at tt: 24 % above the 1.12 kohm that missed, and 19 to 21 % above the edge,
rl 8.6u to 8.8u, at 129 ohm a micrometre of length; the same current, so the same power, and nothing
changes at A's input, so the oscillator's rows do not move; the driver's swing moved by 3 mV at most,
section 4).

## 3. The mended B (rl=10.5u), `make cml-start`: SIGNOFF PASS

`make cml-start` (signoff run mk/cml-start.toml) on the working tree committed as bd22956 (rl=10.5u; its osc deck as of 0596d77, see below), 13:30 to 13:57 UTC:
27.4 minutes, 178.7 CPU-minutes (user + system of the command). Rows b_start, fb_start (7 corners x 7
tank frequencies), b_start_osc_mid and b_start_osc_vdd (ss_bcs): 4 of 4 passed, SIGNOFF PASS.

| corner | B free-running before the tank: GHz, mVppd | B divides at 7.2 ... 9.0 GHz | B's swing (mVppd) | fb_n |
|---|---|---|---|---|
| tt | 2.474, 694 | all 7 | 922 to 1018 | 32.0000 |
| ss | 2.290, 455 | all 7 | 685 to 806 | 32.0000 |
| ff | 2.675, 795 | all 7 | 1095 to 1209 | 32.0000 |
| ss_bcs | 2.690, 427 | all 7 | 681 to 747 | 32.0000 |
| ff_wcs | 2.295, 808 | all 7 | 1130 to 1318 | 32.0000 |
| ss_cold | 2.241, 700 | all 7 | 856 to 974 | 32.0000 |
| ff_hot_lowv | 2.670, 424 | all 7 | 746 to 828 | 32.0000 |

Real oscillator, ss_bcs (B free-running before EN at 427 mVppd). The run above took these points with
the deck of 0596d77 (the tank read over 56 periods from 205 ns); they were run again with the committed
deck, which reads the tank over B's and FB's own windows: `signoff sim mk/cml-start.toml cmlstart_osc
--corner ss_bcs -j 6`, 14:11 to 14:17 UTC, 37.8 CPU-minutes, both rows met. Its figures:

| band, VCTRL | 8, VMID | 9, VMID | 10, VMID | 11, VMID | 12, VMID | 11, VDD |
|---|---|---|---|---|---|---|
| tank (GHz) | 8.218 | 8.145 | 8.072 | 8.002 | 7.930 | 8.095 |
| b_n | 4.0000 | 4.0000 | 4.0000 | 4.0000 | 4.0000 | 4.0000 |
| fb_n | 32.0000 | 32.0000 | 31.9999 | 32.0000 | 32.0000 | 32.0001 |

With the deck of 0596d77 the same points read b_n 3.9998 to 4.0003 and fb_n 31.9993 to 32.0016: the
tank moves by a few tenths of a MHz between 150 and 210 ns, so a tank read in another window than B's
and FB's put that much into their ratios.

## 4. The CI benches on the mended B (signoff sim signoff/keelo.toml, --samples 0 for cml)

cml at tt, ss, ff (13:58 to 14:02 UTC): every row met. B from a latched start holds 3.30 to 5.00 GHz (the
list's ends) at every corner; drv_swing 668.4 / 468.7 / 774.0 mVppd; cml2cmos duty 49.91 / 50.18 / 50.33 %,
its edges into the divider 58.6 / 47.2 ps (tt), 103.1 / 71.2 ps (ss), 40.4 / 36.6 ps (ff), rise / fall;
pwr_divb 1.135 / 0.822 / 1.489 mW; cdiv margin 8.04 / 10.39 / 6.63 fF.

duty at ss, 16 samples (13:58 to 14:08 UTC): duty 49.004 to 50.626 %, mean -+ 3 sigma 48.796 to 51.322 %,
clk_swing 481.8 to 515.2 mV (CI run O on the committed B: 49.006 to 50.634, 48.796 to 51.335, 479.3 to
514.2).

## 5. The divider through cml2cmos at 2.8 GHz (scratch)

A CML pair into cml2cmos into the divider (wlf = 2, FB 5 fF), ss, 125 C, the div bench's state s0:
0.7 Vppd behind 1.13 kohm (B's earlier loads) and 0.75 Vppd behind 1.39 kohm (B's loads now). Both miscount
at P = 5 and P = 8 (OUT every 22 and 24 clock periods), as the issue on the divider's margin found.

## 6. CI on the mended B

CI run Q (fresh clone of bd22956) read every row as before but loop_ratio at ss, 31.89995: the loop was
locked (32 tank cycles in every reference cycle) and the loop bench's fixed step time closed the judged
window on the advanced REF edge, as B's new loads moved FB's phase (docs/failures.md). CI run R (fresh
clone of 9453608, the step laid at any phase of REF): SIGNOFF OPEN, every item that held in runs O and P
holds (loop_ratio 32.0004 / 31.9999 / 31.9988; power 23.00 mW at tt; duty 49.00 to 50.63 %, duty_3sigma
worst 51.32 %, clk_swing at least 481.8 mV; vco_low, vco_high and band_overlap as before; cml rows met;
divider_count, divider_margin and divider_count_cold 0). runs/ci-cost.md has both runs' times.
