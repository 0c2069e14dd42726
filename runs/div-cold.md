# The divider at -40 C (design review of the second landing, S-8)

Date 2026-12-23, 22:37 to 23:50 UTC (every run's start time is in its table). Branch h-div. Divider: spice/divider.spice, HEAD (437a116's netlist,
"before") and the change of this record ("after": flop L1's stage-2 precharge f2p 0.6u -> 1.2u, its
evaluate pair f2n1/f2n2 1.0u -> 2.0u; nothing else). Bench: bench/div.sp, post meas/build/keelo_meas div
(437a116: OUT's edges at VDD/2 with hysteresis, so a flat OUT fails). One ngspice thread a run. CPU time
is the `/usr/bin/time -v` user + system figure of the whole `signoff sim` command (ngspice, post and
signoff), wall time is on the shared machine (load 9 to 13 on 8 cores).

Corner ss: mos_ss, res/cap/hbt wcs, dio_ss, 1.14 V; the temperature is set with `--at temp=T`.

## 1. The path that slows at cold

Scratch decks under build/scratch (not kept): the div bench's circuit (same clock source with 40 ps edges,
5 fF load, the `.ic` of state s0), the header of signoff's deck for the corner, one word and one state a
run, a step limit of 1/50 of a CLK period, every state node of the divider written with wrdata;
`ngspice -b`, one thread. Times are at VDD/2 after the CLK rising edge (period 357 ps at 2.8 GHz). No
scratch log had "Transient op started".

### Before (HEAD), ss, 2.8 GHz, wlf 2, P = 8, s0

| temperature | FY (flop L1, stage 2) at the next CLK edge | FY crosses VDD/2 rising | L1B on a detecting edge | OUT |
|---|---|---|---|---|
| 125 C | 0.70 to 0.71 V | 317 to 319 ps (139 ps after CLK falls, 38 ps before the edge) | falls 164 ps after the edge, again 17 ps after the next | rises one period late, every output period (counts right) |
| 27 C | 0.71 to 0.72 V | 315 to 317 ps | falls 23 ps after the next edge | rises 337 ps after the next edge (counts right) |
| -40 C | 0.75 V | 310 to 311 ps | only to 0.58 V within the detecting period, 0.18 V in the next, back to 0.91 V | never rises (0 OUT edges in 116 CLK periods) |

The node is FY, flop L1's stage-2 output: its precharge PMOS (f2p, 0.6u) charges stage 3's 6u of gate
(f3p, f3n2) and 3 fF of wire during CLK low, and at ss with wlf 2 it reaches only 0.70 to 0.75 V by the
next edge at every temperature. Stage 3 then pulls L1B low through f3n2, whose gate is that partial FY.
At 125 and 27 C the NMOS with 0.7 V on its gate still takes L1B through VDD/2 (late, but equally late
every cycle, so the count holds); at -40 C its threshold is higher (the temperature inversion at 1.14 V:
Vt rises faster than the mobility helps) and L1B stops at 0.58 V: OUT never rises and every word fails,
as S-8 found. At 2.3 GHz (ss, 125 C, wlf 1) the same FY peaks at 0.94 V (the locked row holds).

### After, same conditions

| run | FY at the next edge | FY crosses VDD/2 rising | L1B on a detecting edge | OUT |
|---|---|---|---|---|
| -40 C, P = 8 | 1.09 V | 261 to 264 ps (94 ps before the edge) | falls 51 ps after the edge, to -0.03 V | rises 261 ps after the detecting edge, every period counts 8 |
| -40 C, P = 7 | 1.09 V | 261 to 264 ps | falls 51 ps after the edge | counts 7; SWB low 196 ps before the swallowed edge, back through VDD/2 77 ps before the edge after it (0.97 V at that edge) |
| 125 C, P = 7 | not read | not read | falls 55 ps after the edge | counts 7; SWB back 66 ps before the edge after the swallow (0.91 V at that edge) |

The evaluate pair is doubled with the precharge because stage 3 is clocked by the same edge as stage 2:
until FY falls, f3n1/f3n2 discharge L1B on every non-detecting edge. Dip of L1B on every edge (P = 7, s0,
2.3 GHz, wlf 1, scratch):

| corner | before (0.6u / 1.0u) | precharge only (1.2u / 1.0u, not taken) | after (1.2u / 2.0u) | evaluate 3.0u (1.2u / 3.0u, not taken) |
|---|---|---|---|---|
| tt, 27 C | 0.57 V (through VDD/2 = 0.60 for 15 to 19 ps; L1 to 0.10 V) | not run | 0.65 V | not run |
| ff, -40 C | 0.52 V (through VDD/2 = 0.63 for 27 ps; L1 to 0.28 V) | 0.48 V (33 ps through VDD/2; L1 to 0.44 V) | 0.67 V (L1 to 0.05 V) | 0.76 V |
| ff, -40 C, wlf 2 | not run | not run | 0.71 V | not run |
| ss, 125 C | 0.76 V | not run | 0.66 V (VDD/2 = 0.57) | not run |

So the precharge alone would have deepened a glitch that the netlist already had at tt and ff; with the
evaluate pair at 2.0u no corner takes L1B through VDD/2, though only by 40 to 50 mV at tt and ff. The
3.0u pair gains 90 mV there but costs the cold case (FY 1.04 V at the edge, crossing 10 ps later, L1B
falling 4 ps later) and 1u more of gate on CLK; it was not taken.

### Headroom above 2.8 GHz at ss, -40 C, wlf 2 (after; scratch, s0)

| fin | P = 8 | P = 7 | P = 5 |
|---|---|---|---|
| 2.9 GHz | not run | 8, 8, 10, 8, 10, ... (wrong) | 7, then 6 (wrong) |
| 3.0 GHz | 8 (right) | 8 (wrong) | 6 (wrong) |

The odd words fail first, on the swallow's recovery: after a swallowed edge, SWB (the swallow latch)
rises only after L1 has fallen (edge -> FY -> L1B rises 128 ps -> L1 falls 190 ps -> SWB rises 280 ps
after the edge) and at 2.9 GHz it is at 0.92 V on the next edge; the /2's S then falls only to 0.22 V and
the /2 skips. At 2.8 GHz this path has 77 ps to spare at -40 C and 66 ps at 125 C: the margin row holds,
with under 4 % of frequency to spare for odd words at the cold end. Not changed here (trial 18 of the
2.8 GHz redesign, which widened this loop, made L1 glitch).

### The time step at 2.8 GHz

The div bench keeps a step limit of 1/50 of a CLK period above 2.5 GHz because, on the before netlist,
the swallow latch raced after a swallow at ss, 2.8 GHz, wlf 2 and a coarser step moved OUT's edges by
tens of ps (the run record of the div bench's CPU time). That race came from the same partial FY: before,
at 125 C (P = 7, s0, scratch), L1B fell one period late, rose and fell again, and SWB glitched (rose 16 ps
after an edge, fell at 154 ps, rose at 206 ps at 1/50; 71, 102 and 214 ps at 1/200). After, L1B gives one
clean pulse and SWB one clean low. Scratch, after, against a 1/200 reference (all OUT edges of the run):

| case | 1/50 (the bench) | 1/20 | counts |
|---|---|---|---|
| P = 7, s0, -40 C | 0.29 / 0.23 ps | 1.05 / 0.96 ps | 7 in every period, each step |
| P = 7, s0, 125 C | 0.24 / 0.19 ps | 0.71 / 0.67 ps | 7 |
| P = 5, s0, -40 C | not run | 1.32 / 1.02 ps | 5 |
| P = 5, s1, -40 C | not run | 0.92 / 0.99 ps | 5 |
| P = 5, s0, 125 C | not run | 0.64 / 0.69 ps | 5 |
| P = 5, s1, 125 C | not run | 0.64 / 0.66 ps | 5 |

(rise / fall, largest difference). The whole-bench check of 1/20 at 2.8 GHz is in section 2.

## 2. The whole div bench, after

Commands, from the worktree: `signoff sim signoff/keelo.toml div [-j 1] --corner C --at fin=F --at wlf=W
--at temp=T --out build/<run>`. `--at` takes one key a flag, repeated for several keys, and commas make a
sweep; with every key of a row's `at` given on the command line, the rows share one point. Files: 22 a
run (words 5..15, states s0, s1), each with 8 judged periods. Periods off: keelo_meas div's
div_pPP_sS_bad summed over the 22 files. Period range: the deck's cntmin/cntmax less P. Power: pwr_pPP_sS_mw
(the divider and its 5 fF load over the judged periods). No run's log had "Transient op started".

| run | corner, temperature | fin | wlf | wrong_words | periods off | period range | power, mW (P = 8) | wall / CPU | start (UTC) |
|---|---|---|---|---|---|---|---|---|---|
| a1_cold28 | ss, -40 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.432 .. 0.530 (0.443) | 9:24 / 465 s (7.7 CPU-min) | 22:39 |
| a1_hot28 | ss, 125 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.428 .. 0.525 (0.437) | 9:23 / 447 s (7.4 CPU-min) | 22:44 |
| a1_mid28 | ss, 27 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.428 .. 0.525 (0.439) | 7:57 / 437 s (7.3 CPU-min) | 23:27 |
| a1_cold23 (three points, see below) | ss, -40 C | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.326 .. 0.399 (0.336) | 12:37 / 937 s for three points | 22:52 |
| a1_cold23, point wlf 2 | ss, -40 C | 2.3 GHz | 2 | 0 | 0 | -0.000 .. +0.000 | 0.366 .. 0.447 (0.376) | (in the above) | 22:52 |
| a2_cold23 | ss, -40 C | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.326 .. 0.399 (0.336) | 4:41 / 281 s (4.7 CPU-min) | 23:14 |
| a1_tt | tt, 27 C | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.374 .. 0.457 (0.385) | 5:49 / 283 s (4.7 CPU-min) | 23:03 |
| a1_ss | ss, 125 C | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.330 .. 0.403 (0.340) | 5:03 / 267 s (4.4 CPU-min) | 23:05 |
| a1_ff | ff, -40 C | 2.3 GHz | 1 | 0 | 0 | -0.000 .. +0.000 | 0.422 .. 0.515 (0.433) | 4:58 / 270 s (4.5 CPU-min) | 23:10 |

Step 1/20 at 2.8 GHz (see "The time step at 2.8 GHz"): first through `--at tmaxf=0.05` on the deck of the
runs above (signoff appends the parameter after the deck's own), then with bench/div.sp changed to
`tmaxf = 0.05` at every frequency (runs c_*, the deck as committed):

| run | corner, temperature | fin | wlf | wrong_words | periods off | period range | power, mW (P = 8) | wall / CPU | start (UTC) | OUT edges against the 1/50 run (all 22 files) |
|---|---|---|---|---|---|---|---|---|---|---|
| s20_cold28 | ss, -40 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.433 .. 0.530 (0.444) | 4:32 / 271 s (4.5 CPU-min) | 23:34 | rises within 0.76 ps, falls 0.77 ps of a1_cold28; first OUT edge within 1 ps |
| s20_hot28 | ss, 125 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.429 .. 0.526 (0.438) | 4:29 / 267 s (4.4 CPU-min) | 23:35 | rises 0.49 ps, falls 0.54 ps of a1_hot28 |
| c_cold28 | ss, -40 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.433 .. 0.530 (0.444) | 4:41 / 279 s (4.6 CPU-min) | 23:40 | rises 0.76 ps, falls 0.77 ps of a1_cold28 |
| c_hot28 | ss, 125 C | 2.8 GHz | 2 | 0 | 0 | -0.001 .. +0.001 | 0.429 .. 0.526 (0.438) | 4:34 / 272 s (4.5 CPU-min) | 23:40 | rises 0.49 ps, falls 0.54 ps of a1_hot28 |

The verdicts that signoff printed: divider_margin met at ss, -40 C, 27 C and 125 C (2.8 GHz, wlf 2), at
both steps;
divider_count_cold met at ss, -40 C, 2.3 GHz; divider_count met at tt, ss and ff (2.3 GHz; with `--at`
given, every row was judged on the one point, so each log also lists the other rows on it).

a1_cold23 was started as `--corner ss --at fin=2.3G --at temp=-40`: the rows' own wlf then stayed, and
signoff ran three points at once (no wlf, wlf 1, wlf 2) for 12 minutes, over this helper's allowance of two
ngspice processes; a first try of the plain tt run (`--corner tt` with no `--at`) started four points at
once and was stopped after about 30 s (no figures). Both are recorded here; a2_cold23 is the same row
alone with `-j 1`.

### The locked row divider_count, before and after

"Before" is the HEAD netlist's whole-bench run recorded in the run record of the div bench's CPU time
(runs after_tt, after_ss, after_ff: same deck, same step).

| corner | wrong_words before / after | power P = 8, mW, before / after | power over all words, mW, after | CPU before / after |
|---|---|---|---|---|
| tt, 27 C | 0 / 0 | 0.3854 / 0.385 | 0.374 .. 0.457 | 334 s / 283 s |
| ss, 125 C | 0 / 0 | 0.3204 / 0.340 | 0.330 .. 0.403 | 315 s / 267 s |
| ff, -40 C | 0 / 0 | 0.4494 / 0.433 | 0.422 .. 0.515 | 350 s / 270 s |

Power: unchanged at tt (scratch, P = 8, s0: 0.3852 before, 0.3859 after). At ss, 125 C it rises by
0.02 mW (6 %): before, FY peaked at 0.94 V there (scratch), so its node did not swing fully; after, it
swings to the rail (scratch, P = 8, s0: 0.3197 before, 0.3390 after). At ff it falls by 0.016 mW (4 %):
before, L1B dipped through VDD/2 on every edge there (section 1). Over all words and corners at 2.3 GHz
the divider takes 0.33 to 0.52 mW (before: 0.31 to 0.53 mW).

### The clock input's capacitance (the cml_cdiv row)

Scratch, P = 8, s0, 2.3 GHz, the bench's ideal 40 ps clock: charge drawn from the clock source in a
window of half a period around each rising edge, over VDD, mean of 105 cycles.

| corner | before | after | change |
|---|---|---|---|
| tt, 27 C | 21.5 fF | 24.1 fF | +2.6 fF |
| ss, 125 C | 21.0 fF | 23.7 fF | +2.7 fF |
| ff, -40 C | 22.0 fF | 25.2 fF | +3.3 fF |

The cml bench's own figure, with cml2cmos driving the divider (P = 8) on the real bias, run on the after
netlist: `signoff sim signoff/keelo.toml cml -j 1 --corner tt,ss,ff --out build/cml_after` (23:19 to
23:27 UTC, 7:11 wall, 393 s CPU; no "Transient op started"):

| figure | tt | ss | ff |
|---|---|---|---|
| c_divclk_ff, before (the last table of the record "cml bench at the three corners") | 24.2 | 21.6 | 25.6 |
| c_divclk_ff, after | 26.9 | 24.5 | 28.3 |
| cdiv_margin_ff (row cml_cdiv, at least 0), after | 8.1 | 10.5 | 6.7 |
| cmos_duty_pct into the divider, before / after | 49.68 / 49.73 | 50.19 / 50.36 | 50.13 / 50.19 |

Every cml row was met in that run (B divides 3.30 to 5.00 GHz at each corner, drv_swing 466 mVppd at
ss); the range chains' 35 fF still covers the divider's clock input by 6.7 fF at ff.

### The before netlist under the new rows

The same configuration with the before netlist (a copy, build/keelo_before.toml, naming a copy of spice/
with HEAD's divider): `signoff sim build/keelo_before.toml div -j 1 --corner ss --at fin=2.8G --at wlf=2
--at temp=-40 --out build/b_cold28` (23:17 to 23:26 UTC, 8:04 wall, 448 s CPU). Every row on that
point "not measured" (the deck's VDD/2 measures found no OUT edge, so the run gives no value and the row
fails); keelo_meas div on its 22 files: div_pPP_sS_bad = 8 for every file, wrong_words = 11. The flat
OUT (S-8's fault, and the pending item on keelo_meas's threshold) is caught twice. keelo_meas div on
the scratch before-file at -40 C alone (P = 8, s0, OUT at 0 V throughout): 8 periods off.

## 3. CPU for CI

A full sign-off now runs six div points: divider_count at tt, ss and ff (2.3 GHz), divider_margin at ss,
-40 C and 125 C (2.8 GHz, wlf 2), divider_count_cold at ss, -40 C (2.3 GHz); before this change, four (the
margin at 125 C only, no cold row). CPU a point from the runs above (one thread, `time` user + system):

| point | CPU-minutes | run |
|---|---|---|
| divider_count, tt | 4.7 | a1_tt |
| divider_count, ss (125 C) | 4.4 | a1_ss |
| divider_count, ff | 4.5 | a1_ff |
| divider_count_cold, ss, -40 C | 4.7 | a2_cold23 |
| divider_margin, ss, -40 C, 1/20 step | 4.6 | c_cold28 (7.7 at the former 1/50, a1_cold28) |
| divider_margin, ss, 125 C, 1/20 step | 4.5 | c_hot28 (7.4 at 1/50, a1_hot28) |
| all six | 27.4 | |

Against the 25.6 CPU-minutes of the four points in the run record of the div bench's CPU time: the cold
row adds 4.7 CPU-minutes a CI run and the margin at -40 C 4.6, while the 1/20 step takes about 4.5 off
the margin at 125 C (9.0 in that record), so the div rows cost about 1.8 CPU-minutes more than before. At the
former 1/50 step the two margin points alone would have cost 15.1 CPU-minutes and the six points 33.4.
CPU a point barely moved with the divider's change (tt 334 to 283 s, ss 315 to 267 s, ff 350 to 270 s
against that record's runs; the machine's load differs).

## Not run

Mismatch samples; the loop bench with this divider; the whole div bench
above 2.8 GHz (only the scratch table above).
