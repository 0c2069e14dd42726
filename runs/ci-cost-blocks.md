# CI cost: the block benches (div, vco, cprecover, duty, cml, pfd, cpclamp) (issue 24, design review U-6)

Date 2026-12-24, 19:55 to 21:30 UTC. Branch h-div from 74f84d5. Circuits (spice/) unchanged. One ngspice
thread a run, at most two of this task's ngspice processes at once, on the machine shared with the other
helpers (load 3.5 to 5.5 on 8 cores while these ran). CPU = user + system of `/usr/bin/time` around the
whole `signoff sim` command (ngspice, post and signoff). "Before" is the deck at 74f84d5 copied to
build/<bench>/old.sp and named by a copy of signoff/keelo.toml (build/<bench>/keelo_old.toml); "after" is
the deck as committed here; the two of a pair ran at the same time, at the same corner.

CI run M's figures for these benches (CPU-minutes): div 31, vco 12, fault 1 (vco at 3 corners) 13,
cprecover 12, duty 10, cml 6, pfd 4, cpclamp 2.

## Summary

| bench | change | CPU after / before (same corner, side by side) | figures |
|---|---|---|---|
| div | each run halted once OUT's 13th rise is in (commit 64f0b16) | 0.908 (ss 2.3 GHz, 125 C), 0.928 (ss 2.8 GHz, wlf 2, -40 C), 0.924 (ff 2.3 GHz, -40 C); time points 0.901, 0.913, 0.902 | every count and period the same; OUT edges within 0.05 and 0.38 ps; power within 0.08 % |
| vco | band 0 waits 12 ns in place of 24 (commit 9595e4d) | 0.939, 0.993 and 0.922 in three pairs at ss (see below; transient 468 ns against 492) | fmax 0.11 MHz lower (band 0 at VDD - 0.30 V), every other band within 0.07 MHz; fault 1 still fails band_overlap by its figure |
| cprecover, duty, cml, pfd, cpclamp | none taken | | |

Expected in CI from these ratios: div 31 to about 28.5 CPU-minutes, vco and its fault rerun 25 to about
24. That is about 3.5 CPU-minutes of the 102 of these benches: the levers that the records left are
small, and the larger ones that were tried move figures (below).

## div: halting each run at its 13th OUT rise

Where the time goes (the run record of the div bench's CPU time): the PSP devices' evaluation at about 32
time points a CLK period (1/20 step limit, four clock breakpoints a period); 22 runs (11 words x 2
power-up states) of 14 P + 4 CLK periods each. The judged window is OUT's rises 5 to 13; the first OUT
edge comes 1.7 to 13.9 CLK periods in at 2.3 GHz (2 to 13 at 2.8 GHz), so each run simulated 2P + 4 less
that, minus about 1.5 periods, past its last judged edge.

Change (bench/div.sp, the .control loop only): `stop when time > T` from T = 12 P + 1 CLK periods, one CLK
period a halt; at each halt the deck counts OUT's rises through VDD/4, VDD/2 and 3 VDD/4 on the time points
up to half a period before the halt, and ends the run once each count is 13 or more; otherwise it resumes
(`resume`). The transient's stop time (14 P + 4) stays as the bound, so a run that never reaches 13 rises
ends exactly as before and fails as before. The words, states, clock, load, .ic, step limit, measures,
files and keelo_meas are unchanged; the netlist is substituted by signoff as before (only v(out), v(clk)
and i(vdd) are read), so the deck still runs an extracted divider.

Only the halts differ from an uninterrupted run: up to the first halt the time points are the same to the
last digit (P = 5, tt, scratch smoke run: identical to 26.53 ns = 61 CLK periods, the first halt); after a
resume the step is chosen afresh, so the later points differ by fractions of a step.

Runs (from the worktree):

    signoff sim build/div/keelo_old.toml div -j 1 --corner C --at fin=F --at wlf=W --at temp=T --out build/div/<pair>_old
    signoff sim signoff/keelo.toml       div -j 1 --corner C --at fin=F --at wlf=W --at temp=T --out build/div/<pair>_new

| pair | rows it judges | start / end (UTC) | CPU before | CPU after | after / before | time points (22 files) before / after |
|---|---|---|---|---|---|---|
| p1ss: 2.3 GHz, wlf 1, 125 C | divider_count at ss | 19:59:13 / 20:06:23 | 430.4 s | 391.2 s | 0.908 | 101 574 / 91 494 (0.901) |
| p2m: 2.8 GHz, wlf 2, -40 C | divider_margin at -40 C | 20:13:47 / 20:20:02 | 375.9 s | 348.7 s | 0.928 | 101 574 / 92 754 (0.913) |
| p3ff (at ff): 2.3 GHz, wlf 1, -40 C | divider_count at ff | 21:12:38 / 21:19:15 | 397.0 s | 367.0 s | 0.924 | 101 574 / 91 634 (0.902) |

(With every key given, signoff judges all three div rows on the one point; the rows named are the ones
whose point it is. A first smoke pair, P = 5 alone at tt (`--at pword=5`): 22.9 s before, 18.9 s after.)

Figures, before / after, all 22 files each pair (keelo_meas div and the deck's own prints):

| pair | wrong_words | div_pPP_sS_bad (22) | cnt_pPP_sS | cntmin / cntmax less P | pwr, mW, all words (P = 8, s0) | largest change of an OUT edge (rises 1 to 13 / falls between rises 5 and 13) |
|---|---|---|---|---|---|---|
| p1ss | 0 / 0 | all 0 / all 0 | equal to the digit | -0.0002..+0.0002 / same (largest change 2e-5) | 0.3302..0.4034 (0.3396) / 0.3302..0.4034 (0.3396); largest change 8e-6 mW | 0.005 ps / 0.049 ps |
| p2m | 0 / 0 | all 0 / all 0 | within 0.00014 | -0.0012..+0.0012 / -0.0021..+0.0012 | 0.4327..0.5304 (0.4439) / 0.4329..0.5306 (0.4441); largest change 0.08 % | 0.38 ps / 0.30 ps |
| p3ff | 0 / 0 | all 0 / all 0 | equal to the digit | 0..+0.0001 / same (largest change 2e-5) | 0.4215..0.5147 (0.4334) / same; largest change 1.4e-5 mW | 0.004 ps / 0.000 ps |

Every verdict the same (met, 0 words). No run's log had "Transient op started" or an ngspice error; the
halts print "simulation interrupted" notes, which signoff accepts (the cprecover bench already halts its
recovery runs with `stop when`).

### Tried and not taken: a clock without breakpoints

About 12 of the 32 points a CLK period come from the clock's four breakpoints a period (ngspice cuts the
step to a tenth after each). Scratch decks (build-free, /tmp; the div bench's circuit, P = 7, s0, tt,
2.3 GHz, `ngspice -b`, signoff's header for tt): the clock as a B source with the same 40 ps linear edges
and corners rounded over about 3 ps (softplus), no breakpoints.

| clock, step limit | Newton iterations | time points | analysis time | OUT rise / fall against the pulse clock at 1/200 |
|---|---|---|---|---|
| pulse, 1/200 (reference) | 64 180 | 21 630 | 58.7 s | 0 |
| pulse, 1/20 (the bench) | 12 754 | 3 273 | 11.8 s | 0.67 / 0.98 ps |
| smooth, 1/200 | 61 230 | 20 406 | 57.9 s | 0.80 / 0.68 ps |
| smooth, 1/20 | 8 965 | 2 049 | 7.8 s | 2.10 / 3.97 ps |

Counts 7 in all 8 periods in every run. 34 % less time, but three to four times the bench's edge error
(1.3 / 3.3 ps against its own 1/200 run: the edge gets two points) on a divider whose L1B race at -40 C
has 40 to 50 mV of margin (design review, fourth landing, notes). Not taken. Nor was a coarser step limit
(the design review's note asks for 1/20 to be checked at tt and ff, not loosened).

## vco: band 0's start wait, 24 to 12 ns

Where the time goes: two transients a corner (VCTRL 0.30 V and VDD - 0.30 V) at a 2.5 ps step (50 a cycle
at 8 GHz; the frequency needs it: runs/ci-cost-vco.md), 246 ns each: band 0's 24 ns start, 32 windows of
2.5 ns, and each code's settle (4, 8, 26, 26 ns by the largest bit that turns on; bit 2's 26 ns is set by
planted fault 1, so that the faulty bank reads settled and fails band_overlap by its figure). The only
wait without a recorded need was band 0's 24 ns from the kick (the tank's common mode and tail node start
from band 0's own running values). Change: tw0 = 12 ns; the transient is 234 ns a side, 468 a corner.

Runs at ss (the slowest settling corner), from the worktree:

    tw0 pair (20:29:02 to 20:33:12): signoff sim signoff/keelo.toml vco --corner ss [--at tw0=12n] --out build/vco/tw0_{a,b}
    v2 pair (20:46:33 to 20:51:18):  signoff sim build/vco/keelo_old.toml vco --corner ss --out build/vco/v2_a
                                     signoff sim signoff/keelo.toml vco --corner ss --out build/vco/v2_b  (the committed deck)
    v3 pair (20:53:54 to 20:58:19): the same as v2

| pair | CPU before | CPU after | after / before |
|---|---|---|---|
| tw0 | 250.4 s | 235.0 s | 0.939 |
| v2 | 285.4 s | 283.5 s | 0.993 |
| v3 | 265.4 s | 244.7 s | 0.922 |

The transient is 5 % shorter; the pairs' ratios scatter with the machine's load (the same deck took 250
and 285 s), so the saving is about 5 % (the three pairs' mean: 0.951).

Figures, before / after (ss; the three pairs gave the same figures to the digit):

| figure | before | after | change |
|---|---|---|---|
| vco.fmin_ghz (vco_low, at most 7.80) | 7.28007041 | 7.28007010 | -0.0003 MHz |
| vco.fmax_ghz (vco_high, at least 8.20) | 8.79373433 | 8.79361975 | -0.115 MHz |
| vco.overlap_pct (band_overlap, at least 30) | 45.9190 | 45.9219 | +0.003 points |
| band 0, 0.30 V | 8.59129291 | 8.59125978 | -0.033 MHz |
| every band 1 to 15, both sides | | | within 0.069 MHz (band 1, VDD - 0.30 V), mean 0.011 MHz |
| largest abs dfw (the deck's settling check, limit 0.5 MHz) | 0.128 MHz | 0.128 MHz | |
| differential peak / common mode / supply, largest change | | | 0.42 mV / 0.12 mV / 0.007 mA |

Band 0 at VDD - 0.30 V reads 0.11 MHz low after 12 ns (the taps' slow mode, about 35 ns, runs/vco-settle.md;
the 32 ns-a-point bench of runs/ci-cost-vco.md read 8.79372 there, so the 24 ns wait was within 0.01 MHz
of it): within the bench's stated 0.5 MHz, and the deck's two windows agree within 0.015 MHz (its check
does not see a mode this slow). Every row met, before and after.

Fault 1 (bank_bits_swapped) with the new deck, at ss: scratch tree /tmp/vcofault (`git archive` of
9595e4d's parent with the new bench/vco.sp and meas/build copied in, then `patch -p1 <
tests/faults/bank_bits_swapped.patch`), `signoff sim signoff/keelo.toml vco --corner ss`, 20:41 to 20:45,
251 s CPU: band_overlap missed, -230.64 % (worst pair 7 and 8), vco_low 7.280066 and vco_high 8.79362 GHz
met; largest |dfw| 0.187 MHz, no "not settled" line, no "Transient op started": the fault fails the row by
its figure, not by a void run. The same at tt and ff (21:00 to 21:05, 291 and 293 s CPU, two at once):
band_overlap missed, -198.80 % at tt and -169.22 % at ff (worst pair 7 and 8 at both), vco_low and vco_high
met (tt 7.388029 / 8.747674 GHz, ff 7.413189 / 8.605582 GHz), largest |dfw| 0.062 and 0.096 MHz, no "not
settled" line, no "Transient op started" (CI run C's old bench: -169 to -231 % over the corners).

## Not changed

- cprecover: 94 % of its time is its two recovery transients (runs/ci-cost-cut.md), which already stop
  where C1 crosses VDD/2 (`stop when`); their points are set by the pump's response to each 1 ns pulse (a
  1 ns step limit in place of 400 ps took 5 % of the points). No lever found that keeps the figures
  without another integration method or tolerance: not changed, not run.
- duty: cut in runs/duty-cost.md (the mirror gate held through the start-up kick). What is left is 45 ns
  at a 4 ps step: the step already costs 0.34 mV of swing against 2 ps (runs/duty-mismatch.md), and the
  16 ns spacing of the two windows is what bounds an unsettled run. An earlier release of the hold (to
  about 10 ns, windows at 18 and 34 ns, about 18 % less) would need the 159 ns settled references again at
  every corner, since the ss remainder after the release is a dip the check does not bound: not done.
- pfd: `.tran 2p 16.8n` gives a 2 ps step limit (ngspice's default, the smaller of tstep and a fiftieth
  of the span). Tried (build/pfd/, copies of the deck with a step limit added; one run each, 21:07 to
  21:11 for the 1 ps, ss 4 ps and ss 2 ps runs, the tt runs at 20:37 to 20:43 UTC): against a 1 ps
  reference at tt, the bench's 2 ps is within 0.04 ps on every figure; 3 ps within 0.10 ps (80.1 s CPU
  against 86.6 s for 2 ps, 0.93); 4 ps within 0.18 ps (clk_up_ps +0.18, reset_dly_ps +0.16, bal_shift_ps
  -0.135, gain_err_ps -0.11; 64.3 s, 0.74); 10 ps within 1.2 ps (25.6 s). At ss, 4 ps against 2 ps: within
  0.17 ps (gain_err_ps), bal_shift_ps -0.087 (43.5 s against 72.6 s, not side by side). Not taken: about
  1 CPU-minute in CI for four times the step error on ps figures with a +-2 ps row (pfd_bal_shift, which
  reads 8.74 ps at tt and 14.51 at ss here, pending as signoff/pending says).
- cml: chain 1's last measure ends at 10 ns and the 3.30 GHz range chain's 8 periods of B from 4.5 ns end
  near 9.4 ns, against the 11 ns stop: about 7 % (0.4 CPU-minutes) at most, not pursued.
- cpclamp: 2 CPU-minutes; not looked at.

## make div

`make div` gave signoff no temperature, so that at tt it ran the rows' -40 and 125 C points beside the
corner's own, three ngspice processes at once (seen here, 21:06 UTC: 53.9 s CPU in 25.7 s for P = 5). It
now gives `--at temp=$(TEMP)` (the corner's own temperature unless TEMP is given) and `-j 1`: one point,
16.3 s CPU, PASS (P = 5, tt, both states count 5), with the halting deck.

## Not landed: the vco bench's 12 ns wait (lead's review, 2026-12-24)

The vco change above (band 0 waits 12 ns in place of 24) was reverted on main before landing: the record's
own reading is that band 0 at VDD - 0.30 V is still settling at 12 ns (fmax 0.11 MHz lower) in a way that the
bench's two-window check does not see, so the bench would read a figure from an oscillator not shown settled
(the project's rule: a run is judged only from a true operating point). It saved about 1 CPU-minute of CI.
The div bench's halt and make div's one point are landed.
