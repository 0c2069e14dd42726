# Long loop run: the 200 ps step with every block on transistors, one run (make loop-long CORNER=tt)

The one comparison of the loop model with a loop that has no behavioural block at all (specification, "The
check"; the open issues). Bench: bench/loop_long.py (method in its docstring), through
`signoff sim mk/loop-long.toml loop_long` (mk/loop-long.mk). The configuration lives in mk/, not in
signoff/, because CI runs every configuration in signoff/; `signoff validate mk/loop-long.toml` accepts it.

## 1. Tolerances of the long run: cost (scratch, 2026-12-22, 22:31 to 22:36 UTC)

Scratch deck (not in the repository): bench/loop.py's pll_deck, band 7, VZ 0.52 V, trim 5, the pump on at
1 ns, REF every 4 ns from 2 ns, 8 ns from the operating point, not in lock (rough presets: only the cost is
read); the cells as signoff composed them from the working tree at 22:29; one ngspice process at a time,
the machine shared by the other helpers (load about 8 to 12 on 8 cores). ngspice's own analysis time:

| options (trap, 4 ps step limit as the loop bench) | time points (rejected) | analysis time | against default |
|---|---|---|---|
| defaults | 2189 (98) | 37.2 s | 1 |
| chgtol = 1e-17 | 2310 (152) | 42.4 s | 1.14 |
| reltol = 1e-4, chgtol = 1e-17 (the design review's S-7 and runs/pfdcp-bench.md section 1) | 6864 (1638) | 112.5 s | 3.0 |

reltol 1e-4 tripled the cost: at the loop bench's recorded 9 to 13 s a simulated ns (runs/loop-timing.md)
the 0.9 us run would take 7 to 10 hours, and 0.5 us after the step would not be on disk before the
session's end. Chosen: chgtol = 1e-17 with the default reltol, under the loop bench's 4 ps step limit.
Reason: the pfdcp study (runs/pfdcp-bench.md, section 1) found the pump's charge a cycle at default
tolerances within 0.005 fC (about 0.2 ps) of its reference once the step limit is 5 ps or less (the
settling deck's scatter of S-7 comes from its 50 ps limit); chgtol 1e-17 tightens it at 14 % more cost.
Not done: a check of the long run's REF - FB against a reltol 1e-4 run of the same deck (it would take
the session).

## 2. Progressive waveform (scratch, 22:30 to 22:36)

- `ngspice -b -r FILE.raw deck` with the analysis as a `.tran` card writes each time point to the binary
  raw file as it is computed (a 2 us RC deck: 11, 25, 38, 48 MB at 2 s intervals). The header's
  "No. Points" stays 0 until the end; the reader takes the count from the file's length and drops a point
  cut short.
- With `run` in a `.control` section as well, batch mode ran the analysis twice (the card's, then the
  command's). The long deck's `.control` holds only `optran` (the bounded transient fallback), and the
  analysis ran once (optran's note printed before it).
- `.save` with `i(vdd)` and nodes in subcircuits (`v(xpll.xlpf.vz)`) gives those names in the raw file
  (0.5 ns of the whole deck, 161 points, every vector there).
- bench/loop_long.py --partial on a behavioural stand-in of the long run's raw file (REF, FB with a
  decaying 200 ps step, the tank at 32 x REF), whole and cut at a third (0.30 us, 0.195 us after the
  step): every figure printed from what was there.

## 3. The run (started 2026-12-22 22:37:37 UTC, commit 4b68dea, tt)

    mkdir -p /tmp/keelo-long && git -C /work/main archive 4b68dea | tar -x -C /tmp/keelo-long
    make -C /tmp/keelo-long check                  # keelo_meas and the model
    cd /tmp/keelo-long && setsid nohup make loop-long CORNER=tt > /tmp/keelo-long/loop-long.log 2>&1 &

- Frozen copy: /tmp/keelo-long (commit 4b68dea); other helpers' edits do not reach it.
- Run folder: /tmp/keelo-long/build/loop_long/tt/spec/loop_long/tt (SIGNOFF_DIR). The figures as they
  come: loop_long.out there (signoff's command.log and /tmp/keelo-long/loop-long.log get them only at the
  end). The long run's own deck long.sp, its log long.log, its waveform long.raw, its state
  long_state.json (band, trim, VCTRL, step time, end time, written before it starts).
- Process: make's session 15807 (make 15807, signoff 15836, the bench 15848; the long ngspice's pid is
  printed as long_pid in loop_long.out).

## 4. The start in lock and the long run's cost (measured by the bench, run of section 3)

The loop bench's start (bench/loop.py's functions, loop_long.out): band 7, osc at VDD/2 8.04553 GHz
(-0.008 MHz between its last windows, 1531 mVppd), Kvco 348.15 MHz/V, trim 5; pre runs at VZ 0.47509,
0.52325, 0.52181 V (7.98653, 8.00090, 7.99998 GHz; the whole PLL 17.6 MHz below the oscillator deck, its
Kvco 358.5 MHz/V); FB rise 44.0 ps. Settling run (490.6 s): settle_lock_err_ps 12.85, settle_spe_ps 6.43
(the balance REF is laid at), VBPA 0.56994 V in lock against 0.56821 V at the operating point; pre_main
8.00000 GHz, VCTRL 0.29 mV off C1 (111.2 s). The model against the settling run, as the loop bench's
comparison (prefix settle_cmp_): model 12.13 % at 0.276 us, settled 0.548 us; settling run 23.10 % at
0.227 us, settled 0.647 us; model_err_pct 47.48.

The long run (ngspice pid 23839) started at 22:55:46 UTC: 908.0 ns to simulate (the step at 108.0 ns,
then 0.8 us). Observed: 131.3 ns on disk after 606 s of its CPU (34,611 time points, 3.8 ps each on
average): 4.6 s of CPU a simulated ns, against 9 to 13 in runs/loop-timing.md for the deck with default
tolerances in earlier trials. Expected then: the end near 00:06 UTC (it ended at 00:07).

### Result (measured by the bench, the run of section 3; it ended at 00:07 UTC)

The long run took 4290 s (long_cpu_s_per_ns 4.709, ngspice's analysis time over 908 ns); the whole bench
from 22:37:37 to 00:07, about 90 minutes. No transient fallback, no error; its log's only warnings are the
kit cells' redefinitions.

| figure | the long run (every block on transistors) | the model (keelo_model --locked, same band 7, trim 5, VCTRL 0.52181 V, step at 108 ns, end 908 ns) | the settling run, for comparison (its own 1.2 us) |
|---|---|---|---|
| lock_err_ps, 16 cycles before the step | 6.38 | 2.50 | 12.85 |
| spe_ps, same cycles | 4.88 | | 6.43 |
| ratio, same cycles | 31.9981 | | |
| power_mw, same cycles | 22.57 | | |
| sign (first correction after the step) | 1 (201.3 ps) | | |
| undershoot | 22.79 % | 11.43 % | 23.10 % |
| its time after the step | 0.2235 us | 0.2763 us | 0.2268 us |
| settled within 5 % (against the last 20 cycles) | 0.3835 us | 0.4283 us | 0.6468 us |
| final_lock_err_ps, final_spe_ps (the last 16 cycles, 0.74 to 0.80 us after the step) | 5.31, 4.73 | | |
| model_err_pct (worst of the three relative differences) | 49.83 | | 47.48 (settle_cmp_) |

REF - FB (ps) at times after the step, from long_traj.csv, settle_traj.csv and the model's trace
(model_long_traj.txt), nearest REF edge:

| after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.225 | 0.300 | 0.400 | 0.500 | 0.600 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run | 4.10 | -197.72 | -133.38 | -46.55 | 22.43 | 48.62 | 51.05 | 35.58 | 12.80 | 7.06 | 7.49 | 4.36 |
| settling run | 3.79 | -188.40 | -137.57 | -51.45 | 5.77 | 39.86 | 46.33 | 37.24 | 28.47 | 10.62 | 11.40 | 2.66 |
| model | -2.36 | -202.54 | -113.34 | -31.94 | 1.79 | 16.47 | 19.32 | 21.07 | 17.59 | 13.49 | 10.11 | 5.80 |

- The transistor loop undershoots as the settling run does (22.79 % at 0.224 us against 23.10 % at
  0.227 us): the extra undershoot over the model's 11.4 % lies in the PFD, pump and filter, which both
  runs have on transistors (design review, finding S-1), not in the behavioural oscillator and dividers
  of the two-run form. model_err_pct stays near 50 % with no behavioural block at all.
- Numerical scatter (S-7): the standard deviation of REF - FB's cycle-to-cycle change is 0.030 ps over the
  cycles before the step and 0.020 ps over the last 16 cycles in the long run (chgtol 1e-17, 4 ps step
  limit), against 6.0 ps over the settling run's last 16 cycles (default tolerances, 50 ps step limit).
- The settle times differ by their definition's end: each is read against the mean of its own last 20
  cycles, so the model gives 0.428 us run to 0.8 us after the step and 0.548 us run to 1.2 us
  (settle_cmp_). The settling run's 0.647 us is read on its 6 ps scatter.
- Before the step the model's own lock sits at -2.4 ps and the long run's at +3.6 ps (mean of the 8
  cycles before it); each step response is taken about its own value before the step.

Partial reading at 23:06 (make loop-long-partial, 0.1320 us on disk, 24 ns after the step): lock_err_ps
6.38, spe_ps 4.88, ratio 31.9981, power_mw 22.57 over the 16 cycles before the step; sign 1 (first
correction 201.3 ps). These are the transistor run's own figures before the step.

## How to read the partial waveform

While the run goes on, or after it was stopped (the session's end kills it):

    make -C /tmp/keelo-long loop-long-partial CORNER=tt
    # the same: python3 bench/loop_long.py --partial build/loop_long/tt/spec/loop_long/tt (from /tmp/keelo-long)

It reads long_state.json and what long.raw holds, writes long.dat (time, REF, FB, the tank's differential
voltage, UP, DN, i(VDD)) and long_traj.csv (keelo_meas phase: REF - FB at each REF edge), and prints
partial_until_us and partial_after_step_us (simulated time on disk), lock_err_ps, spe_ps, ratio, power_mw
(16 cycles before the step), sign, final_lock_err_ps and final_spe_ps (the last 16 cycles on disk),
long_undershoot_pct, long_t_under_us, long_t_settle_us (the transistor run's), model_undershoot_pct,
model_t_under_us, model_t_settle_us and model_err_pct (keelo_model --locked with the same band, trim,
VCTRL and step, run to the same end). Before 40 cycles (160 ns) after the step the model's comparison is
not printed. The undershoot and its time are final once the error has turned (about 0.22 us after the
step); the settle time is read against the mean of the last 20 cycles on disk, so it is final only at the
end. Do not run it in the minute the run ends: the bench's own reading writes the same files.

## 5. The long run on the S-1 pump (lead, 2026-12-23)

Started by the lead at 00:11 on a frozen copy of commit c5c5a19 (the S-1 pump): it stopped in its pre runs
("did not start within 0.3 MHz of 8.0 GHz with VCTRL on C1 in 5 runs", VCTRL 0.62 mV off C1), the same stop
as the loop bench's on that pump (runs/model-match.md, section 6, has the cause and the fix, commit
de432f4). Started again at 00:55 on a frozen copy of commit 51382f3, which holds de432f4 (/tmp/keelo-long2, `make loop-long
CORNER=tt`): the start in lock passed (pre runs, settling run, pre_main), the long run (ngspice) ran from
01:18 to about 02:38 UTC, beside CI run G for most of it. Figures, `make loop-long-partial` on the whole
waveform (0.908 us, 0.800 us after the step), measured by the bench:

| figure | long run (every block on transistors) | model (keelo_model --locked, same step) |
|---|---|---|
| before the step (16 cycles): lock_err_ps, spe_ps, ratio, power_mw | 4.36, -3.83, 31.9996, 23.01 | lock_err 2.42 |
| sign, first correction | 1, 208.2 ps | |
| undershoot, its time after the step | 14.76 %, 0.187 us | 12.03 %, 0.272 us |
| within 5 % from | 0.515 us | 0.680 us |
| model_err_pct (bench/loop_long.py's comparison) | 45.2 | |
| last 16 cycles: lock_err_ps, spe_ps | 1.15, 0.76 | |

The same start's settling run (behavioural oscillator and dividers) against the model, printed by the bench
as settle_cmp_: model_err_pct 2.37 (as the loop bench's CI run G at tt). So with the S-1 pump the loop with
every block on transistors turns faster than the settling run and the model (its undershoot peaks 0.09 us
earlier, 2.7 points deeper), where on the earlier pump all-transistor and settling runs agreed (section 4).
Not explained yet: the varactors' capacitance on VCTRL and the real oscillator's tuning are what the long
run has and the settling run lacks. Not checked: whether bench/loop_long.py's comparison takes the final
value as the balance before the step, as the loop bench's now does (it reads its settle time against the
mean of the last 20 cycles on disk, section "How to read"). For the next issue's record.

## 6. The long run on the vb pump, on the model's band and trim (2026-12-23 and 24)

**The first try, lost.** A long run on a frozen copy of commit 2b4c4dd (the vb pump; the old bench's own band
search: band 7, T = 5, VZ 0.52167 V), started 2026-12-23 23:03 UTC in /tmp, was cut off by the machine's
shutdown near 00:00 UTC, and its folder went with the machine. What was read from it while it ran, with
`loop_long.py --partial` (read-only): at 23:27 UTC the record "The loop bench on the model's calibration",
section 3 (lock_err 6.56 ps, spe 6.13 ps, ratio 31.9993, power 23.02 mW before the step; the balance
before the step 6.07 ps, checked by hand as the comparison's final value); at 23:34 UTC, 0.2715 us after
the step on disk, an undershoot of 14.77 % at 0.1995 us against the model's 12.05 % at 0.272 us
(model_err 36.5 %), carried in the session's notes, its output folder lost. Neither is a whole run.

**The run.** `make loop-long CORNER=tt` on a frozen copy of commit d7f1aba (/tmp/keelo-long-tt: the loop
bench's start on the model's calibration, band 8, T = 5, KCOUNT 52), 2026-12-24 00:14 to 01:51 UTC on a
machine shared with the loop bench at three corners, pumpstep and duty runs and a fault check (load 6 to 14
on 8 cores until 01:00, then alone). The start in lock (the loop bench's functions): the extract 581 CPU-s;
the settled oscillator at VDD/2 7.96457 GHz (-0.010 MHz between its last windows, 1498 mVppd), Kvco 344.66
MHz/V on the settled curve (the model's 324.44); pre runs 7.98896, 7.99757, 7.99929, 7.99974 GHz, VCTRL
preset 0.75881 V (the whole PLL 16.4 MHz below the oscillator deck), FB rise 44.0 ps; the settling run
(952 CPU-s): lock_err 10.96 ps, scatter 0.009 ps, its comparison with the model 10.16 % (as the loop
bench's); pre_main 7.99973 GHz, VCTRL 0.56 / 0.33 mV off C1. The long run (ngspice, one process) from
00:46:59 UTC, 908 ns (the step at 108 ns, then 0.8 us), 3840 s, 4.22 CPU-s a simulated ns; no transient
fallback, no error in its log.

Measured by the bench (bench/loop_long.py on the whole waveform):

| figure | long run (every block on transistors) | model (keelo_model --locked, same band, trim, VCTRL and step) | the settling run (behavioural oscillator and dividers), same start |
|---|---|---|---|
| before the step (16 cycles): lock_err_ps, spe_ps, ratio, power_mw | 10.74, 10.35, 31.9996, 23.00 | lock_err 2.98 | lock_err 10.96 |
| sign, first correction | 1, 193.8 ps | | |
| undershoot, its time after the step | 17.43 %, 0.363 us | 13.30 %, 0.304 us | 15.27 %, 0.295 us |
| within 5 % of the balance before the step, from | **not within 5 % by the run's end** (0.80 us: the judge prints the last point, 0.7995 us) | 0.792 us | 0.763 us |
| model_err_pct (worst of the three relative differences) | **23.7** (the undershoot's depth: 17.43 against 13.30 %) | | 10.16 (settle_cmp_) |
| last 16 cycles: lock_err_ps, spe_ps | 24.15, 22.45 (the balance before the step: 10.32) | | |

REF - FB (ps) after the step, nearest REF edge (long_traj.csv and the model's trace):

| after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run | 10.18 | -190.15 | -146.32 | -81.65 | -23.36 | 11.54 | 41.80 | 45.18 | 44.65 | 39.16 | 32.45 | 26.31 | 21.07 |
| model | -2.82 | -203.03 | -126.00 | -43.68 | -4.45 | 15.01 | 24.05 | 22.81 | 21.38 | 16.87 | 12.85 | 9.72 | 7.61 |

- On the vb pump at band 8, T = 5 the loop with every block on transistors turns more slowly than the
  model (REF - FB at 0.1 us: -81.7 against -43.7 ps), overshoots the balance deeper and later (17.4 % at
  0.36 us against 13.3 % at 0.30 us), and returns with a time constant of about 0.3 us (34.9 ps above the
  balance at 0.364 us, 10.8 ps at 0.79 us): 5.4 % of the step is left at the end. The settling run, whose
  PFD, pump and filter are the same transistors, sits between the two (15.3 % at 0.295 us, within 5 % at
  0.763 us), so part of the difference lies in what only the long run has on transistors: the oscillator
  (its varactors' capacitance on VCTRL and its real tuning) and the dividers.
- On the S-1 pump (section 5) the long run turned faster than the model; on this pump, slower. The
  model here runs on the loop bench's comparison file (model_loop_params.txt: the settling run's fitted
  oscillator curve, Kvco 308.2 MHz/V at the lock voltage 0.709 V, and C2 without the oscillator), so the
  oscillator's own capacitance on VCTRL and its tuning under the loop's ripple are what the model and the
  settling run both lack: first suspects, not tested.
- Not run: the long run at ss or ff; the model with the long run's own Kvco at the lock point. The row
  model_match (the settling run against the model) is the configuration's; this run gates nothing.

## 7. The long run at ss on the vb pump, and the model with the oscillator's port and its local Kvco (2026-12-24)

**The run.** `make loop-long CORNER=ss` on a fresh clone of commit 335d8d8 (/tmp/keelo-long-ss; the bench of
section 6: the model's calibration, band 7, T = 5, KCOUNT 56, model lock voltage 0.5291 V), 2026-12-24 04:34
to 06:24 UTC on a machine shared with four helpers' runs (load 6 to 8 on 8 cores). The start in lock (the
loop bench's functions of that commit): the extract 707 CPU-s; the settled oscillator at VDD/2 8.01665 GHz
(0.004 MHz between its last windows, 1245 mVppd), Kvco 382.66 MHz/V on the settled curve (the model's
410.19); pre runs to VZ 0.56921 V (the whole PLL 16.5 MHz below the oscillator deck; its Kvco between pre
runs 412.8 and 420.3 MHz/V), FB rise 61.2 ps; the settling run (1202 CPU-s): lock_err 22.12 ps, scatter
0.006 ps, against the model 41.92 % (as the loop bench's at ss in CI run K). The long run from 05:07:29
UTC, 908 ns (the step at 108 ns, then 0.8 us), 4620 s, 5.06 CPU-s a simulated ns; no transient fallback.

Measured by the bench (bench/loop_long.py on the whole waveform): before the step lock_err 21.27 ps, spe
20.73 ps, ratio 31.9994, power 17.76 mW; sign 1, first correction 185.9 ps; the balance before the step
20.66 ps; **undershoot 13.91 % at 0.184 us, within 5 % from 0.500 us**; the last 16 cycles 25.95 / 25.51 ps
(lock_err / spe: the tail). The model (keelo_model --locked on the bench's comparison file of that commit:
the settling run's parabola, C2 without the oscillator, no port) 10.29 % at 0.276 us, within 5 % from
0.660 us: model_err 50.1 % (the undershoot's time).

**The model with what the oscillator's VCTRL port shows** (scratch, /tmp/cmp/mk.py, 06:40 UTC; model/ of
commit 8fab7d9, with its osc_port law; the same band, trim, VZ and step, against long_traj.csv): the
comparison file above with `osc_port` (blockfit's port deck at ss, runs/osc-port.md section 4: 0.2210 pF,
lagged share 0.111, 7.6 ns; C2 0.5543 pF is the filter and the pump, so the port's charge comes on top),
and its osc lines from the settling run's parabola either as it is (383.0 MHz/V at VZ) or turned about VZ to
the oscillator's own slope there, 412.17 MHz/V (bench/loop.py kvco_at at ss, band 7, 0.56921 V, a scratch
harness /tmp/kvss on the long run's header, 06:32 UTC, 74 CPU-s; fit rms 1.67 MHz/V). The same at tt on
the long run of section 6 (port 0.2326 pF, 0.110, 17.9 ns; kvco_at at tt, band 8, 0.75881 V: 259.24 MHz/V,
/tmp/kv, 75 CPU-s, against the parabola's 305.7):

| corner | model | undershoot | its time (us) | within 5 % (us) | model_err against the long run |
|---|---|---|---|---|---|
| ss | long run (reference) | 13.91 % | 0.184 | 0.500 | |
| ss | before (no port, parabola's 383 MHz/V) | 10.29 % | 0.276 | 0.660 | 50.1 % |
| ss | port, parabola's slope | 11.95 % | 0.244 | 0.656 | 32.7 % |
| ss | **port, local Kvco 412 MHz/V** | 11.84 % | 0.220 | 0.612 | **22.4 %** (the 5 % time; the undershoot's time 19.7 %, its depth 14.9 %) |
| tt | long run (reference) | 17.43 % | 0.363 | > 0.7995 (censored) | |
| tt | before (section 6) | 13.30 % | 0.304 | 0.792 | 23.7 % |
| tt | **port, local Kvco 259 MHz/V** | 16.16 % | 0.328 | 0.796 | **9.7 %** (the undershoot's time; its depth 7.3 %) |

REF - FB less each trace's own balance before the step (ps), nearest REF edge (/tmp/cmp/tab.py):

| ss, after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 20.66) | -0.20 | -199.50 | -130.00 | -29.38 | 19.58 | 26.77 | 12.72 | 12.52 | 12.71 | 10.05 | 7.41 | 5.77 | 4.49 |
| settling run, same start (old start, no port; balance 19.36) | -0.23 | -200.30 | -121.63 | -33.37 | 12.31 | 19.38 | 17.25 | 18.07 | 17.41 | 13.90 | 11.32 | 8.68 | 6.85 |
| model before | -0.17 | -200.32 | -119.71 | -34.23 | 1.71 | 16.26 | 20.35 | 18.62 | 17.40 | 14.14 | 11.41 | 9.22 | 7.67 |
| model, port, local Kvco | -0.19 | -200.34 | -125.87 | -29.36 | 11.32 | 23.08 | 20.29 | 17.20 | 15.80 | 12.71 | 10.30 | 8.36 | 6.98 |

| tt, after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 10.32) | -0.14 | -200.47 | -156.64 | -91.97 | -33.68 | 1.22 | 31.48 | 34.86 | 34.33 | 28.84 | 22.13 | 15.99 | 10.75 |
| model, port, local Kvco | -0.37 | -200.71 | -144.80 | -63.06 | -13.52 | 14.98 | 31.83 | 31.74 | 30.32 | 24.84 | 19.49 | 15.20 | 12.33 |

- At tt the model with the port and the oscillator's slope at the lock point is within 20 % of the long run
  (9.7 %), from 23.7 %. At ss it comes from 50.1 to 22.4 %, still over 20 %.
- At ss the loop with every block on transistors has the shape that model_match's settling run showed
  (two dips at ss, pending model_match): the long run overshoots to 26.8 ps at 0.20 us, falls to 12.7 ps by
  0.30 us and **stays there until 0.40 us** before the filter zero's tail; the settling run (the same
  transistor PFD, pump and filter, behavioural oscillator) holds 17 to 18 ps from 0.30 to 0.40 us. The
  model has one smooth overshoot. So the second dip is the transistor PFD and pump's, present with every
  block on transistors; it is not the settling run's stand-in. Not explained yet: a charge a cycle that
  depends on the pulse's width at ss (the model takes the pump's currents held on, DC), or the pump's
  memory after large leads (T-4), are the first suspects.
- Attempts on model against the long run at ss (each a change and its figure): (1) the port's charge and
  lag, 50.1 -> 32.7 %; (2) with the oscillator's local Kvco, 22.4 %. A third is not made yet.

## 8. The long runs at tt and ss on the pump of issue 19 (2026-12-24)

**The runs.** `make loop-long CORNER=tt` and `CORNER=ss` on fresh clones of commit 9841bec (/tmp/ll-tt,
/tmp/ll-ss; the pump of issue 19, switch halves sized per side; the loop bench's start of that commit: the
model's calibration, the pre runs, kvco_at's local slope, the settled start of T-3, the oscillator's port from
the model's extract at VDD/2), one core each, 11:18 to about 13:10 UTC, beside two helpers' runs (load 3 to 5
on 8 cores). tt: band 8, T = 5, VZ 0.75880 V, kvco_lock 258.31 MHz/V, the long run from 11:51:11 UTC, 4170 s
(4.58 CPU-s a simulated ns). ss: band 7, T = 5, VZ 0.56920 V, kvco_lock 412.15 MHz/V, the long run from
11:49:01 UTC, 3990 s (4.39). No transient fallback in either. The settling runs of the same start read run
L's figures to the digit (settle_cmp_model_err_pct 15.13 at tt, 32.47 at ss).

Measured by the bench (bench/loop_long.py on the whole waveform; the model is keelo_model --locked on the
bench's comparison file: the extract's port at VDD/2, the curve turned to the local Kvco):

| figure | tt long run | tt settling run | tt model | ss long run | ss settling run | ss model |
|---|---|---|---|---|---|---|
| lock_err_ps before the step | 7.18 | | 3.48 | 15.20 | | 1.54 |
| spe_ps, balance before the step | 6.65, 6.69 | | | 14.73, 14.79 | | |
| ratio, power | 32.0006, 23.01 mW | | | 32.0004, 17.76 mW | | |
| sign, first correction | 1, 196.3 ps | | | 1, 190.6 ps | | |
| undershoot | 20.31 % | 18.03 % | 16.21 % | 18.93 % | 18.04 % | 11.93 % |
| its time after the step | 0.363 us | 0.319 us | 0.328 us | 0.200 us | 0.199 us | 0.220 us |
| within 5 % | 0.799 us (censored: the run ends 0.8 us after the step) | 0.803 us | 0.796 us | 0.628 us | 0.603 us | 0.612 us |
| model_err against the long run | | 12.3 % | **20.21 %** | | 4.7 % | **36.97 %** |

(The settling run's own window is 1.2 us; its figures are settle_cmp_'s. The settling run against the long run
is the worst of the same three relative differences: at tt the undershoot's time, at ss its depth.)

REF - FB less each trace's balance before the step (ps), nearest REF edge:

| tt, after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 6.72) | 0.24 | -199.38 | -154.02 | -87.61 | -28.19 | 7.15 | 37.42 | 39.81 | 33.68 | 26.72 | 20.59 | 15.34 |
| settling run (5.48) | 0.00 | -200.01 | -152.25 | -80.58 | -18.84 | 14.46 | 35.69 | 33.12 | 26.29 | 19.55 | 14.04 | 10.39 |
| model (-2.86) | -0.37 | -200.71 | -145.08 | -63.31 | -13.56 | 15.06 | 31.94 | 30.38 | 24.85 | 19.48 | 15.19 | 12.31 |

| ss, after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run (balance 14.79) | 0.23 | -198.11 | -133.64 | -35.88 | 21.46 | 37.86 | 19.40 | 14.26 | 13.52 | 10.73 | 8.71 | 7.43 |
| settling run (15.02) | 0.00 | -199.90 | -132.66 | -41.16 | 21.28 | 36.09 | 18.66 | 14.37 | 13.31 | 10.18 | 8.24 | 6.76 |
| model (-1.24) | -0.18 | -200.33 | -126.02 | -29.17 | 11.69 | 23.35 | 20.27 | 15.74 | 12.67 | 10.27 | 8.34 | 6.97 |

(Read from long_traj.csv, settle_traj.csv and model_long_traj.txt of the two folders by a scratch script; the
balance is the mean of the 16 cycles before each trace's step.)

- **At ss the settling run is the long run** within 5 % (4.7 %: 18.04 against 18.93 % at 0.199 against 0.200
  us; the traces within 1 to 5 ps at every time above). So model_match at ss measures what the loop with every
  block on transistors does, and the model misses it by the overshoot's height: 23 ps at 0.2 us against 36 to
  38 ps. The vb pump's plateau (section 7) is gone on this pump: after the overshoot the error falls smoothly.
- **At tt** the long run undershoots deeper and later than the settling run (20.3 % at 0.363 against 18.0 % at
  0.319 us: 12.3 %, over the 5 % that design review T-1 asks; pending settle_long_match), and the model is at
  20.21 % from the long run (just over 20; pending model_long_tt). The tt long run's last cycles still sit 15
  ps above its balance at 0.79 us (its 5 % time is censored).
- The long runs' own lock before the step: 7.18 ps at tt and 15.20 ps at ss (the loop bench's lock rows read
  the same start: 4.40 and 14.66 ps in CI run L).
- A lead for the model's missing overshoot at ss, from h-lag's scratch (runs/pump-vctrl-lag.md): keelo_model
  with c2 x 1.5 (about 0.28 pF more on VCTRL than the idle AC deck gives) is within 9.85 % of this ss long run;
  a pump law with UP's lag behind VCTRL (the same record) took it only from 37.0 to 33.8 % (and tt from 20.2
  to 27.7 %), and was not landed. The running pump's charge on VCTRL (the switches pulsing, not idle as in the
  AC deck) is not measured by a block deck yet.

Not run: bench/loop_long.py after commit e94ad6b (its pre runs now call the loop bench's preset_runs and
presets, and the loop bench's port at the preset from kvco_lock in place of the extract's at VDD/2). The loop
bench itself ran that code at tt, ss and ff in CI run M; the long bench's own start with it has not been run.
