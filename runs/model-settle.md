# The model's measured settling (design review, S-5), and the scratch record of the logic's waits

Date: 2026-12-23, 22:38 to 23:36 UTC. Files: bench/blockfit.py, model/ and tests/cases/model_params_tt.txt as
of commit 9e94fe5 (branch h-model); rtl/ and tb/ as on main at c62b1c8 (not edited here); spice/ unchanged
from c62b1c8. Every ngspice run: one thread, at most two at once, on a machine shared with other helpers
(load average 5 to 10 on 8 cores).

## 1. The oscillator from its enable: what the first deck showed, and the deck as it stands

The deck left by the earlier helper (bench/blockfit.py's osc_settle as it was: bias with PG held + vco +
coil + cmldiv2 A at VDD/2, from the operating point with EN = 0, EN rising at 1 ns, the vco bench's 4 mA x
100 ps kick 0.5 ns later, band 8 until 61 ns, band 4 until 111 ns) ran inside the first model bench run
(`signoff sim signoff/keelo.toml model --corner tt --out build/model-tt1`, 30 s CPU for the deck). Its
waveform had four rising crossings at 1.57 to 1.96 ns (the kick's ringing), then none until 56.5 ns: with EN
= 0 the vco's tail gate pg sits at VDD, and 0.5 ns after EN the tail carries no current, so the kick rang
down and the oscillator later grew from the simulator's residue. The fit it fed (f1 "before the switch"
from a 10 ns window that held 4 ns of oscillation, tau_en = 55 ns "from 0", tau_sw = 0) described the kick,
not the oscillator. That run's parameter file was not kept.

The deck now starts the oscillator from the tank's thermal noise (no kick): a white current across the
tank with the density 4kT/Rp of the coil's loss (Rp = 302 ohm differential, Q = 10 at 8 GHz; the devices'
noise left out), band 8 for 200 ns, then band 4 to 260 ns, 2.5 ps steps. Scratch runs of the same deck
text (build/osc-dev/, SPICE_USERINIT_DIR from the model-tt1 run):

| run | noise samples | length | CPU | first crossing after EN | cycles lost by 199 ns | within 0.5 MHz after EN |
|---|---|---|---|---|---|---|
| osc_noise (scratch) | every 2.5 ps, 3.3 uA rms | 300 ns | 317 s | 45.4 ns | 360.9 | 172 ns |
| nt10 (scratch) | every 10 ps, 1.65 uA rms | 260 ns | 120 s | 45.1 ns | 358.2 | 171 ns |
| model-tt2 (the bench) | every 10 ps | 260 ns | 120 s | 45.7 ns | 362.5 | 170 ns |
| model-tt3 (the bench, the committed file) | every 10 ps | 260 ns | 111 s | 45.7 ns | 362.9 | 169 ns |

The tail gate (from the 2.5 ps run, pg of the vco; times of the run, EN at 1 ns): 1.200 V at 1 ns, 1.063 V
at 10 ns, 0.918 V at 20 ns, 0.766 V at 40 ns, 0.704 V at 50 ns, 0.650 V at 100 ns; the differential swing
stays at the noise's 0.3 to 0.6 mV until 40 ns, 4.5 mV at 45 ns, 0.46 V at 50 ns. So the start is the tail gate's ramp from VDD, then
about 1 ns an e-fold of growth: ten times the noise would start it about 2.5 ns sooner. The seed is fixed
(the corner's header sets `.option seed=1`), yet two runs of one deck differ in the noise's fifth digit
(seen at 25 fs) and the start moves by about 0.6 ns (model-tt2 against nt10, whose decks differ only in
the written vectors, a comment and the numbers' notation); `setseed 1` and `.options seed=1` in the deck changed nothing. That spread is 5
cycles, 0.15 of a count of the logic.

Frequency of 8-cycle windows in model-tt3 (time after EN; f1 = 7.96813 GHz, f2 = 8.29615 GHz):

| after EN | 46 ns | 56 ns | 66 ns | 76 ns | 86 ns | 96 ns | 106 ns | 126 ns | 146 ns | 166 ns | 186 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| f - f1 (MHz) | -78.2 | +62.2 | +22.9 | +5.3 | -1.6 | -3.8 | -4.0 | -2.7 | -1.4 | -0.5 | -0.1 |

After the switch 8 -> 4 (at 199 ns after EN): +345 MHz past f2 in the first 5 ns (the bank's switching),
-7.0 MHz at 7 ns, -1.0 MHz at 17 ns, within 0.5 MHz 19.4 ns after the switch; 0.52 cycles gained in all.

runs/vco-settle.md's 38 to 92 ns were from the operating point with EN on and a kick (the tail gate already
at its value): the logic's cold start is slower, first cycle 46 ns after the enable and within 0.5 MHz
after 170 ns.

## 2. The laws and their misfit (model-tt3, the committed file)

Oscillator (model/loop.cpp): after an enable no cycle for osc_start, then f(band, VCTRL) + df exp(-t / tau);
after a band switch the frequency is continuous and moves to the new band's with tau_sw. tau and df: the
least-squares fit to the 8-cycle windows from 8 ns after the first crossing to the switch; osc_start from
the cycles lost by the switch, so the law keeps the deck's count; tau_sw: the first order with the deck's
lost cycles after the switch (negative here: 0, at once).

| item | value (tt) |
|---|---|
| osc_start | 45.78 ns |
| osc_settle_en tau, df | 8.70 ns, +215.3 MHz |
| osc_settle_sw | 0 (-0.52 cycles lost) |
| misfit, 8-cycle windows, first 15 ns after the first crossing (the swing's growth and overshoot) | 283 MHz |
| misfit, from there to the switch | 4.5 MHz (the -4 MHz dip at 100 ns, which one time constant leaves out) |
| misfit, the switch's first 5 ns | 345 MHz |
| misfit, from 5 ns after the switch to the end | 8.5 MHz |
| misfit in cycles, any crossing of the run | 0.89 cycles (0.03 of a count of the logic) |

Clamp (model/loop.cpp): the buffer drives VCTRL toward level + g (level - v1) with clamp_tau, and C1 follows
VCTRL through R1. g = clamp_couple = 0.00816: the least-squares ratio of VCTRL - level to level - v1 over 0.3
to 1.5 us after CSEL 01 -> 00 of the clamp deck (worst misfit of that ratio 0.13 mV); C1 follows with 414 ns
over that span (R1 C1 = 417 ns); clamp_tau = 49.2 ns (the earlier fit, unchanged). The law from the deck's
VCTRL and C1 at the switch, in 0.1 ns steps, against the deck (mV from the 00 level, model-tt3's clamp.dat):

| after 01 -> 00 | 10 ns | 25 ns | 50 ns | 80 ns | 110 ns | 150 ns | 200 ns | 256 ns | 300 ns | 500 ns | 1 us | 2 us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VCTRL, deck | -148.98 | -138.37 | -72.74 | -0.83 | +16.66 | +3.39 | -0.32 | +0.97 | +0.79 | +0.42 | +0.10 | +0.00 |
| VCTRL, law | -118.93 | -87.34 | -52.05 | -27.75 | -14.59 | -5.91 | -1.57 | +0.02 | +0.43 | +0.46 | +0.14 | +0.01 |
| C1, deck | -150.0 | -149.8 | -147.4 | -139.4 | -128.9 | -116.2 | -103.0 | -90.2 | -80.9 | -49.9 | -14.9 | -1.3 |
| C1, law | -149.6 | -147.9 | -143.3 | -136.0 | -128.0 | -117.2 | -104.3 | -91.5 | -82.1 | -50.6 | -15.1 | -1.3 |

Worst VCTRL error 51.0 mV (the buffer's 25 ns delay, its slew and its 11 % overshoot at 110 ns, which one
time constant leaves out), 0.36 mV from 0.3 us on; within 2 mV of the level from 156 ns (deck) and 191 ns
(law). C1 within 4.1 mV of the law (at 50 ns, where the law's VCTRL moves sooner than the buffer), within
1.3 mV from 150 ns on. cpclamp's 0.34 to 0.96 us (runs/cp-benches.md) are to 2 mV
from a 0.5 V start; the 0.15 V step here is within 2 mV of its level in VCTRL after 156 ns, while C1 takes
about 2 us.

## 3. The model bench at tt with the new figures

`signoff sim signoff/keelo.toml model --corner tt --out build/model-tt3` (blockfit.extract with 2 ngspice
runs at once, as bench/model.py calls it): 303 s of wall time for the decks, 494 s of CPU in 41 ngspice runs
(osc_settle 111 s of it). The model at 7.8, 8.0 and 8.2 GHz: bw_mhz 3.23348, peaking_db 1.20061, relock_us
1.86196, as in build/model-tt1 (the earlier law): the lock and its figures do not see the settle. At 8.0 GHz
lock_time_us 58.388, band 8, trim 5, kcount 26. The parameter file is tests/cases/model_params_tt.txt.

`make test` (the measurement unit tests, model_test: 0 failed, the P cases: P = 5 and 15 lock at 8.0 GHz, P =
5 at REF 250 MHz ends in cal_fail) and `bash bench/logic.sh` (failures = 0 of 96 checks, unknown_outputs = 0)
pass with it. `make model` (REF 250M, P 8): lock at 7.99999 GHz on band 8.

## 4. The scratch record: the logic's waits against the bench

Not a fault entry and not a product switch: copies of rtl/ in /tmp/keelo-model-scratch/<variant>/rtl/, made
by /tmp/keelo-model-scratch/mkvariants.sh (sed on keelo_ctrl.sv's constants, the diff kept beside each copy),
each built with the worktree's model and tb/logic_bench.cpp through mk/model.mk with MODEL_BUILD and RTL_SV
overridden, and run on the committed parameter file:

    bash mkvariants.sh /work/wt/model
    make -s -C /work/wt/model MODEL_BUILD=/tmp/keelo-model-scratch/<v>/build RTL_SV="<v>/rtl/*.sv" /tmp/keelo-model-scratch/<v>/build/logic_bench
    /tmp/keelo-model-scratch/<v>/build/logic_bench --params /work/wt/model/tests/cases/model_params_tt.txt

| variant | change | logic bench (96 checks) |
|---|---|---|
| base | none | failures = 0 |
| tclamp256 | T_CLAMP_REF 512 -> 64 (256 ns) | failures = 0 |
| tclamp256rel | T_CLAMP_REF and T_REL_REF 512 -> 64 | failures = 0 |
| tclamp8rel | T_CLAMP_REF and T_REL_REF 512 -> 2 (8 ns, the timer's shortest) | failures = 0 |
| tsettle0 | T_SETTLE_REF 32 -> 2 (C_SETTLE = 0: one clk cycle, 8 ns, the timer's shortest) | failures = 6: the bottom edge case (band 15, VDD/2 - 0.2 V): locks from reset; cal_done set, cal_fail clear; the chosen band 8 reaches the target; the chosen band is the nearest; PFD error within 25 ps; still locked |
| tsettle0lit | T_SETTLE_REF 32 -> 0 written as such | failures = 0: C_SETTLE = 10'(0 / 2 - 1) wraps to 1023, a wait of 8.19 us |

The same copies on the model and parameter file of c62b1c8 (the earlier law: clamp to the level with 50 ns,
the oscillator at its frequency at once; /tmp/keelo-model-scratch/head, `git archive c62b1c8`): base,
tclamp256, tsettle0 and tsettle0lit all failures = 0.

What each wait does to the calibration, from a sweep of targets from band 8 down 5 % in 0.25 % steps
(scratch program /tmp/keelo-model-scratch/tb_sweep, the logic bench's cold start, band chosen against the
nearest at VDD/2):

- T_SETTLE 8 ns: the first trial (band 8) opens its window about 3 clk cycles before the oscillator's enable
  (the count's synchroniser latency) and the fb domain's reset waits for two fb edges, so its count comes out
  short: with the earlier model every target from 0.5 % to 2.75 % below band 8 got band 8 or cal_fail; with
  the new model (the 46 ns start) every target from 0.5 % to at least 5 % below band 8 does, and the bench's
  bottom edge target, 7.0 % below band 8, fails as well. Only the first trial is hurt: the oscillator runs on
  through the later ones. The base RTL chose the nearest band, or at a midpoint between two bands its
  neighbour within the bench's two counts, at every target, in both models.
- The bottom edge case sits at the margin: with osc_start stepped in the committed file (nothing else
  changed) tsettle0 passes all 96 checks at 44.0 and 45.2 ns and fails the same 6 at 45.5, 46.0 and 47.0 ns;
  the base RTL passes at all five. The start's run-to-run spread is 0.6 ns (section 1), so the committed
  bench catches T_SETTLE at 8 ns only by that margin. A scratch copy of the bench with four more target
  cases (mid-band 9, 10, 11 and between 8 and 9; /tmp/keelo-model-scratch/tb_extra) fails tsettle0 on 19
  checks with the new model (the bottom edge's 6; mid-band 9: the nearest band; mid-band 10 and 11: six
  checks each, cal_fail) and on 13 with the earlier one (all but the bottom edge's), and passes base,
  tclamp256, tclamp256rel and tclamp8rel (128 checks).
- T_CLAMP (and T_REL) at 256 ns or 8 ns: no check fails, in either model. VCTRL is within 2 mV of the level
  156 ns after a 0.15 V step (the deck; 191 ns the law), and the trim's windows of 8.2 us see about 12 mV of
  VCTRL a count; C1 is 90 mV off 256 ns after the step, but VCTRL is held by the buffer meanwhile. At the
  release (T_REL 8 ns) C1 still carries most of the last 0.15 V step, and the loop pulls it in within its
  lock detector's windows. keelo_model at REF 250 MHz and 243.75 MHz: band 8 and 10, trim 5 in base,
  tclamp256 and tclamp8rel alike, kcount 26 / 27 / 26, lock 58.4 / 54.8 / 52.3 us at 250 MHz.

## 5. The other corners (the model bench once each, after the commit 9e94fe5)

`signoff sim signoff/keelo.toml model --corner ss --out build/model-ss1` and `... --corner ff --out
build/model-ff1` (2 ngspice runs at once each, one corner at a time). Both decks ran and fitted; the model's
rows as before the new laws' use (bandwidth 3.31 / 3.84 MHz, peaking 1.00 / 1.42 dB, relock 2.16 / 1.50 us at
ss / ff). Their parameter files were not committed (the logic bench runs on tt's).

| corner | osc_start | tau, df | first crossing after EN | within 0.5 MHz after EN | switch: within 0.5 MHz | misfit from 15 ns / cycles | clamp_couple | law within 2 mV (deck) | osc_settle CPU | extract() wall / CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (model-tt3) | 45.8 ns | 8.7 ns, +215 MHz | 45.7 ns | 169 ns | 19.4 ns | 4.5 MHz / 0.89 | 0.00816 | 191 ns (156 ns) | 111 s | 303 s / 494 s |
| ss (model-ss1) | 64.7 ns | 5.7 ns, +56 MHz | 64.6 ns | 180 ns | 33.6 ns | 4.5 MHz / 0.90 | 0.01907 | 257 ns (272 ns) | 110 s | 280 s / 480 s |
| ff (model-ff1) | 32.4 ns | 8.5 ns, +388 MHz | 32.3 ns | 147 ns | 13.2 ns | 4.5 MHz / 0.91 | 0.00312 | 146 ns (191 ns) | 116 s | 314 s / 534 s |

At ss the law's VCTRL misfit from 0.3 us on is 2.13 mV (tt 0.36, ff 0.14). The scratch copies on these files
(the same builds as section 4): base passes the logic bench and its scratch copy at ss and ff; tsettle0 fails
the logic bench's bottom edge case (6 checks) at ss, where the start is 65 ns, and passes it at ff (32 ns);
the scratch copy with four more targets fails tsettle0 at both (19 checks at ss, 13 at ff).

## What was not run

No fault run of the model row; ss and ff only as in section 5; the logic bench at other
parameter files than those named. The scratch copies are not in the repository.

## 6. The logic bench against the logic's waits, with cold starts below band 8 (S-5 follow-up, branch h-logic)

Date: 2026-12-23, 23:37 to 23:52 UTC. Files: tb/logic_bench.cpp (the new cases), rtl/keelo_ctrl.sv (the
timer's guard; the source comments of T_SETTLE_REF and T_CLAMP_REF), rtl/README.md, as committed on
h-logic with this section; model/* and tests/cases/model_params_tt.txt as merged from h-model (3d33746),
not changed here. No ngspice run: the logic bench alone, one process at a time. Measured by the bench.

### The new cases

The band search's first trial is band 8, and its count opens T_SETTLE_REF after the oscillator's enable;
the count's reads trail the window's edges by four clk cycles (two synchroniser flops, the Gray decode, the
start copy), so the committed 128 ns opens the first window 104 ns after the enable. A window that opens
before the oscillator's first cycle (46 ns at tt) counts band 8 slow by the missing time; the fb domain
also leaves its reset only on fb's second edge, which costs about 3 to 4 fb edges more at the first start.
A target x below band 8 then clears bit 3, the search ends on band 7, the neighbours 6, 7 and 8 cannot
reach it, and the case fails when more than x of the 1.024 us window is lost. The committed bench's only
such target was the bottom edge (7 % below band 8, 72 ns), caught by 0.3 ns (section 4). Added (every target
from the parameter file at run time, 8 checks each, the band expected where it is unique): between bands 8
and 9; three quarters of the way from band 8 to band 9 (x = 0.71 %, 7.3 ns: its nearest band is 9, while
the neighbours of 7 end on 8), band 9 expected; mid-band 9 to 15 (x = 0.95 % to 6.2 %), band b expected.
The bench: 161 -> 241 checks.

### Scratch copies of the logic (not in the repository; not fault entries)

/tmp/keelo-logic2-scratch/mkvariants.sh copies rtl/ and changes one localparam by sed (the diff kept beside
each copy); build.sh builds each copy's logic_bench with the worktree's model and bench through mk/model.mk:

    bash mkvariants.sh /work/wt/logic
    make -s -C /work/wt/logic MODEL_BUILD=/tmp/keelo-logic2-scratch/<v>/build RTL_SV="<v>/rtl/*.sv" /tmp/keelo-logic2-scratch/<v>/build/logic_bench
    /tmp/keelo-logic2-scratch/<v>/build/logic_bench --params tests/cases/model_params_tt.txt

On the committed tt file (final copies of the committed RTL, 23:49 UTC):

| variant | change | failures of 241 | the cases that fail |
|---|---|---|---|
| base | none | 0 | - |
| tsettle2 | T_SETTLE_REF 32 -> 2 (8 ns, the shortest wait; first window 16 ns before the enable) | 52 | bottom edge; three quarters to band 9; mid-band 9 to 15 (band 8 chosen, or cal_fail) |
| tsettle16 | T_SETTLE_REF 32 -> 16 (64 ns, half; first window 40 ns after the enable) | 5 | three quarters to band 9 and mid-band 9 (band 8 chosen, not the nearest: 4 checks); "REF lost mid-calibration: KCOUNT +-1" (51 against 53, below) |
| tsettle24 | T_SETTLE_REF 32 -> 24 (96 ns) | 1 | "REF lost (auto_recal): KCOUNT +-1" (53 against 51, below) |
| tsettle0 | T_SETTLE_REF 32 -> 0 | - | does not build: the guard's USERERROR in Verilator (below) |
| tclamp16 | T_CLAMP_REF 512 -> 16 (64 ns) | 0 | - |
| tclamp2 | T_CLAMP_REF 512 -> 2 (8 ns) | 0 | - |
| tclamp2rel | T_CLAMP_REF and T_REL_REF 512 -> 2 | 0 | - |

The margin: osc_start stepped in copies of the tt file (nothing else changed; sweep.sh, 23:40 to 23:45
UTC), failures of 241 and the target cases that fail:

| osc_start (ns) | 0 | 10 | 20 | 25 | 30 | 35 | 40 | 45.78 (tt) | 50 | 55 | 60 | 65 | 70 | 80 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| base | 0 | 0 | 0 | 0 | 0 | 0 | 4 K | 0 | 0 | 0 | 4 K | 0 | 0 | 4 K | 2 (three quarters) |
| tsettle16 | 3 K | 0 | 0 | 0 | 0 | 2 (3/4) | 4 (3/4, 9) | 5 (3/4, 9; 1 K) | 11 (to 10) | 11 | 18 (to 11) | 18 | 25 (to 12) | 32 (to 13) | 46 (to 15) |
| tsettle2 | 20 (3/4, 9 to 11; 2 K) | 25 (to 12) | 32 (to 13) | 32 | 39 (to 14) | 39 | 46 (to 15) | 52 (+ bottom edge) | 59 (+ reach) | 59 | 59 | 59 | 59 | 59 | 59 |

(K: the "KCOUNT +-1" checks, below; "to 12": three quarters and mid-band 9 to 12.) So the shortest wait
fails the bench even with no start at all (20 checks), and at tt's start by 52 checks; half the wait fails
from a start of 35 ns (30 ns passes), 11 ns under tt's start; the committed wait passes every target case
up to a start of 80 ns and fails at 100 ns.

The ss and ff parameter files of section 5 (/work/wt/model/build/model-ss1 and model-ff1; corners.sh):

| variant | ss (osc_start 64.7 ns) | ff (osc_start 32.4 ns) |
|---|---|---|
| base | 0 | 4: "reach: band 0, f(VDD - 0.33 V)" gives cal_fail |
| tsettle2 | 59 (bottom edge, 3/4, mid-band 9 to 15, reach) | 50 (3/4, mid-band 9 to 15, reach) |
| tsettle16 | 18 (3/4, mid-band 9 to 11) | 4 (the reach case, as base) |
| tclamp16 | 0 | 4 (the reach case) |
| tclamp2 | 3 (the KCOUNT +-1 checks: cold start 54 against 56) | 4 (the reach case) |
| tclamp2rel | 3 (the same) | 4 (the reach case) |

On the ff file the committed logic fails the reach bracket's "locks" case: the reach factor is the worst
corner's (ss at the top), and at ff the check stops near VDD - 0.36 V (rtl/README.md, "The reach factor");
the bench and its brackets are defined on the tt file, so this is not a fault.

### T_CLAMP: what the bench shows

T_CLAMP at 64 ns and 8 ns (and T_REL at 8 ns) fail nothing on the tt file. The reason: VCTRL is within 2 mV
of the clamp's level 156 ns after a 0.15 V step at tt (272 ns at ss), while a trim count spans 16.4 us and
one count stands for about 5.7 mV of VCTRL held over the whole window (0.3 V for KCOUNT 53; section 4's 12
mV was the 2048-cycle window). The clamp law's error after a 0.15 V step integrates to about 7 mV us
(section 2's table; an effective 48 ns): 0.08 of a count for c_lo's step and 0.16 for c_hi's 0.3 V step,
a quarter of a count off KCOUNT at tt with no wait at all (an estimate from the law, not a run). At the release C1 still carries most of the last step, and the loop pulls it in within its
lock detector's windows. On the ss file T_CLAMP at 8 ns reads the cold start's KCOUNT 54 against 56 and
fails the three KCOUNT +-1 checks; the committed logic fails the same checks on the tt file with the start
at 40, 60 or 80 ns, so this is the counts' resolution, not a catch of the wait. T_CLAMP_REF stays 2.048 us
on its source (the clamp_settle row's 2 us; cpclamp 0.34 to 1.06 us to 2 mV from 0.1 V or 1.1 V).

### The KCOUNT +-1 checks flip with the counts' phase

c_lo and c_hi are each within +-1 of W f / f_target, so c_hi - c_lo can differ by 2 or 3 between two
calibrations of the same loop. The four checks "KCOUNT within +-1 of the cold start's" (auto_recal, recal,
REF lost with auto_recal, REF lost mid-calibration) pass on the committed files (53 / 53 / 53 / 52 against
53), but fail with the committed logic when only the oscillator's start moves (40, 60, 80 ns: the cold
start reads 51), and with waits changed (tsettle16, tsettle24, tclamp2 at ss) by the same 2. The design
review's S-5 asks for +-1; the checks were left as they are (no gate eased). Open for the coordinator: the
check's +-1 is tighter than the counts' resolution.

### The timer's guard

A wait parameter of 0 wrapped to the longest wait (11-bit timer: 2047, 16.4 us; section 4's 8.19 us was
the 10-bit timer before the 4096-cycle trim). Now each timer constant must be an even count from 2 to 4096,
or an `$error` in a named generate block stops elaboration. Scratch copies with T_SETTLE_REF = 0, 3 and
8192 (/tmp/keelo-logic2-scratch/guardtest): `verilator --lint-only -Wall` exits 1 with
%Warning-USERERROR "keelo_ctrl: T_SETTLE_REF must be an even count of reference cycles from 2 to 4096";
mk/model.mk's `verilator --cc --build -Wall` exits with the same (make rc 2, no logic_bench, so the logic
bench's build fails); Yosys `read_slang` stops ("$error encountered", "Design elaboration failed"); Icarus
`iverilog -g2012` stops at elaboration (the reset test). A Verilator run with -Wno-fatal would only warn;
none of the project's does. The committed values elaborate in all three.

### The record of the final files

    make check                                  (23:49:50 UTC, 26 s: model_test 0 failed, make test 16 passed, model-p-test ok, rtl-lint clean)
    SIGNOFF_DIR=build/logic2 bash bench/logic.sh   (23:50:17 UTC, 6 s): checks = 241, failures = 0, unknown_outputs = 0
    signoff sim signoff/keelo.toml logic --corner tt --out build/logic2_sim   (23:50 UTC, 8 s): rows logic_bench and logic_reset met

Planted fault 3 (tests/faults/band_search_wrong_way.patch, regenerated for the moved line: hunk at 339) on a
copy of the committed files, `patch -p1` without offset, then `bash bench/logic.sh`: checks = 241,
failures = 151 (23:50 UTC).

Not run: the logic bench on other parameter files than those named; ngspice of any kind; the scratch copies
at ss and ff on the osc_start sweep.
