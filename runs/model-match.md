# model_match: the settling run's numerics, the bisection of the comparison, and the loop bench's cost

Helper "loop", 2026-12-22 22:30 to 2026-12-23 00:45 UTC, tt only, on the 8-core machine shared with seven
other helpers (load average 7 to 11 the whole time, so wall times are for a loaded machine; CPU seconds
are given where they were measured). Blocks as committed at 50e953c to d3fadcf, with spice/cp.spice as
before the pump helper's fix of the design review's S-1, except the runs a3_tt, pf_new and h_new, which
are on that fix (823ad35).

How the runs were made:
- **base_tt**: `signoff sim signoff/keelo.toml loop --corner tt --out build/loop/base_tt` on the committed
  bench (22:30 to 23:01, 30.8 minutes wall).
- **Scratch reruns of the settling run** (build/loop/harness.py, not committed): bench/loop.py's own
  settle() and model_compare(), imported, with base_tt's band (7), trim (5), preset VCTRL (0.52181 V),
  whole-PLL offset (-17.616 MHz), FB rise (44.0 ps) and oscillator fit (recomputed from base_tt's osc and
  cal_kvco waveforms exactly as the bench does); base_tt's header, netlist and .spiceinit. Changes were
  made to the deck text before it ran (options, swaps). Where a run was "short", it stopped at 300 ns,
  before the step: 75 cycles in lock, the scatter's window.
- The model side of every comparison uses base_tt's block figures (build/loop/base_tt/.../
  model_loop_params.txt: R1 26.009 kohm, C1 16.03 pF, C2 0.484 pF, pfd_ton 476 ps, PFD gain 1.0025, the
  pump's Iup/Idn over VCTRL at T = 5), through model/build/keelo_model --locked.

## 1. The trajectory's scatter (design review, S-7)

Cause, seen in base_tt's settle.dat: the settling deck (`.tran 10p 1.5u 0 50p`, default tolerances) took
34,520 time points, a median step of 50.0 ps, and stepped **across REF's and FB's edges in one 50 ps step**
(REF from 0.001 V to 0.63 V in one step). With chgtol at its default 1e-14 C, larger than the charge of
any PFD node, the truncation-error control never cut the step at an edge; REF (a tanh of a sine) and FB
(a tanh of the behavioural phase) have no breakpoints. So each PFD decision fell wherever the 50 ps grid
put it.

`settle_scatter_ps` (defined in bench/loop.py's docstring): of the last 18 REF edges before the step,
the 16 inner ones, the largest deviation of a cycle's REF - FB from the mean of its two neighbours.

Short runs side by side (300 ns in lock, base_tt's start; CPU from /usr/bin/time):

| run | deck change | time points | settle_scatter_ps | balance REF - FB (ps, last 16) | CPU s |
|---|---|---|---|---|---|
| s_def | none (the committed deck) | 6,826 | 4.501 | 0.96 | 83 |
| (h_chg16, full run) | chgtol 1e-16 | 63,408 / 1.5 us | 2.533 | -0.28 | (1,106 s wall) |
| s_c17 | chgtol 1e-17 | 16,721 | 2.245 | -1.32 | 213 |
| s_pwl | REF as the main run's PWL (breakpoints at its corners) | 8,262 | 0.106 | -5.10 | 114 |
| s_pwlcomb | PWL REF + breakpoint comb at +-50..250 ps of each REF edge | 10,715 | 0.012 | -2.24 | 118 |
| s_c16pwl | PWL REF, chgtol 1e-16 | 16,745 | 0.076 | 1.00 | 188 |
| s_c17pwl | PWL REF, chgtol 1e-17 | 21,386 | 0.028 | 0.68 | 239 |
| s_c16pwl20 | PWL REF, chgtol 1e-16, step limit 20 ps | 22,262 | 0.052 | 1.04 | 240 |
| **s_c16pwlcomb** | **PWL REF, comb, chgtol 1e-16 (chosen)** | 19,322 | **0.013** | 1.38 | 190 |
| s_c16pwlcomb200 | as chosen, comb to +600 ps, step limit 200 ps | 19,061 | 0.013 | 1.11 | 190 |

Reading:
- The edges, not the charge tolerance, make the scatter: chgtol alone (1e-16, 1e-17) leaves 2.2 to 2.5 ps;
  breakpoints at REF's corners take it to 0.1 ps.
- chgtol sets the balance: at the default it reads -5.1 / -2.2 ps, with 1e-16 or 1e-17 0.7 to 1.4 ps
  whatever the step limit (a systematic charge error of 0.1 to 0.3 fC a cycle, the pfdcp study's figure).
- The comb covers FB's edge where it is not next to REF's (after the step it is up to 200 ps away; in
  the tail it leads REF by 10 to 45 ps, before REF's own breakpoint): it costs nothing measurable here.
- A 200 ps step limit saves nothing: the truncation-error control, not the limit, sets the steps.
- Cost: 190 CPU-s against 83 a 300 ns: the full settling run goes from about 7 to about 16 CPU-minutes.

Chosen and committed (bench/loop.py, SETTLE_OPTS / SETTLE_COMB / SETTLE_TMAX): REF as the main run's PWL,
the comb at -250..-50 and +50..+250 ps, `.options chgtol=1e-16`, step limit 50 ps.

The comparison's final value (model/scenario.cpp, step_metrics): the balance REF - FB is the mean of the 16
cycles before the step, and it is also the final value (a type-2 loop returns to its balance after a phase
step); before, the balance was the mean of 64 cycles before the step and the final value the mean of the
last 20 cycles, a tail still moving (base_tt's settling run: 0.96 ps before the step, 6.4 ps at its end).
Unit tests added (make test): a tail 3 % off the balance moves no figure; an earlier start transient
outside the 16 cycles moves nothing; fewer than 16 cycles before the step is an error.

## 2. Bisection of the comparison (design review, S-1's fix column)

Full settling runs (1.5 us, the 200 ps step at 0.3 us), base_tt's start, compared with the model through
the committed comparison (balance before the step = final value) and, for reference, the old one (final
value = mean of the last 20 cycles). "ideal pump": the real pump works into a copy of VCTRL (a VCVS), so
its amplifiers and slow nodes run as in the loop, and VCTRL is driven by a current pulse source at the
pump's measured DC currents at T = 5 (51.40 uA UP, 51.40 uA DN at 0.5218 V, linear in VCTRL about it),
switched by the real PFD's UP and DN (tanh over +-30 mV about VDD/2), with the model's C2 less the
filter's own 0.05 pF as a capacitor. PFD, filter and bias stay on transistors.

| run | numerics | pump | undershoot % / at us | within 5 % from us | scatter ps (pre / post step) | model_err_pct (old definition) |
|---|---|---|---|---|---|---|
| base_tt | committed (50 ps across edges) | transistors | 22.65 / 0.227 | 1.155 | 4.50 / 15.2 | 46.84 (47.47) |
| h_chg16 | chgtol 1e-16 only | transistors | 22.47 / 0.239 | 0.899 | 2.53 / 13.8 | 46.40 (46.16) |
| h_pump16 | chgtol 1e-16 only | ideal | 14.66 / 0.251 | 0.975 | 2.43 / 11.1 | 28.98 (32.71) |
| a1_tt (section 3) | chosen | transistors | 19.69 / 0.223 | 0.531 | 0.013 / 0.036 | 38.84 |
| h_new (section 3) | chosen | transistors, fixed (823ad35) | 12.69 / 0.275 | 0.683 | 0.109 / 0.013 | 2.51 (its own block figures) |
| **h_pumpN** | **chosen (PWL REF, comb, chgtol 1e-16)** | **ideal** | **11.58 / 0.263** | **0.727** | **0.039 / 0.039** | **5.13 (26.10)** |
| model (keelo_model --locked, base_tt's block figures) | | current source | 12.04 / 0.276 | 0.692 | | |

Wall times (loaded machine): h_chg16 1,106 s, h_pump16 910 s, h_pumpN 1,094 s.

Reading:
- **The pump is the block the model misses.** With the pump's switches replaced by a current pulse
  source, and the real PFD, filter and bias kept, the settling run matches the model within 5.1 %
  (undershoot 11.58 against 12.04 %, its time 0.263 against 0.276 us, settling 0.727 against 0.692 us).
  The PFD and filter swaps were therefore not run: with them on transistors the comparison already
  closes; the remainder (0.5 points of undershoot) is within the model's own approximations.
- **The numerics hid part of it.** With 50 ps steps across the edges the ideal-pump run still read 14.7 %
  and its 5 % time was lost in 11 ps of scatter; only with the edges resolved does the comparison close.
- The old comparison's final value (the mean of the last 20 cycles) reads 26.1 % on the same trajectory:
  the loop's slow closed-loop pole near the filter's zero (383 kHz, about 0.4 us) leaves a tail of a few
  per cent of the step at 1.5 us (the ideal-pump run ends 6.1 ps above its balance of -0.5 ps), which
  moved the 5 % time. The balance before the step is the right final value for both trajectories.
- What the pump adds (transistors against ideal, chosen numerics: 19.69 against 11.58 % undershoot) is the design review's S-1: the pump's charge a cycle follows a change of the pulses with
  a memory of 110 to 180 ns. That is a defect of the pump (the pump helper is fixing it in spice/cp.spice),
  not physics the model should carry; section 3 measures it.

## 3. model_match: the recorded attempts (tt)

**Attempt 1: the trajectory's numerics and the final value (section 1), pump as committed at d3fadcf.**
`signoff sim signoff/keelo.toml loop --corner tt --out build/loop/a1_tt` on the working tree with
bench/loop.py's new settling deck and band search and model/scenario.cpp's balance (23:30 to 00:05, 35.6
minutes wall on the loaded machine). Figures measured by the bench:

| figure | base_tt (before) | a1_tt |
|---|---|---|
| settle_scatter_ps | (4.50, computed from its trajectory) | 0.013 |
| settle_step_undershoot_pct / at us | 22.65 / 0.227 | 19.69 / 0.223 |
| settle_step_t_settle_us | 1.155 (0.647 old final value) | 0.531 |
| model undershoot / at / settle | 12.04 % / 0.276 / 0.692 us | same |
| **model_err_pct** | 46.84 (47.47 old) | **38.84** |
| settle_spe_ps (last 16 cycles) | 6.43 | 1.93 |
| lock_err_ps / spe_ps (transistor run) | 5.49 / 3.71 | 2.15 / 1.64 |
| ratio / power_mw / sign | 31.9979 / 22.573 / 1 | 31.9992 / 22.573 / 1 |

The transistor run's lock figures improved because REF was laid at the settling run's balance, now read
without the numerical error (1.93 ps against 6.43). Row model_match still missed: the pump (section 2).

**Attempt 2: the pump's measured step response in the model (the current pump).** bench/pumpfit.py
(new): the bias, pfd and cp at T = 5, VCTRL held at 0.52181 V, REF and FB PWL clocks (40 ps and 55 ps
edges), the settling run's numerics; lead 0 and lead 20 ps every cycle from the same start, 100 cycles
each (run pf_base on base_tt's netlist, 242 and 294 s CPU). The difference of the charge a cycle:
0.966 fC in the first cycle (48.3 uA x 20 ps), a dip to 0.975 fC at cycles 4 and 5, then a rise to 1.101
fC by cycle 33 (55.1 uA x 20 ps) and flat after: 13 % of the final change arrives over about 100 ns.
First-order fit over the 100 cycles: final gain 55.31 uA (the model's DC pump current is 51.40 uA), late
share 0.148, time constant 56.2 ns, rms residual 0.012 fC. (Fitted on the first 60 cycles: 0.154, 68.8
ns; on 40: 0.209, 145 ns: the shape is not first order.) The lead-0 run's own charge drifts from -0.144
to -0.206 fC over 130 ns from the start: S-1's drift. A 200 ps lead step (run pf200, 333 s CPU) gives the
same shape: 48.1 uA in the first cycle, 46.2 uA at cycles 5 and 6, 52.5 uA from cycle 30; fit 0.143,
59.6 ns.

The model (model/loop.hpp: `pump_lag SHARE TAU`, (1 - a) of the switched current at once, the rest
through a first-order lag; the linear loop's Icp times (1 - a + a / (1 + s tau)); unit tests in make
test) run against a1_tt's trajectory with a1_tt's block figures (keelo_model --locked, no new
simulation):

| model's pump | undershoot % / at us | within 5 % from us | model_err_pct |
|---|---|---|---|
| current source (attempt 1) | 12.04 / 0.276 | 0.692 | 38.84 |
| lag 0.148, 56.2 ns (20 ps step) | 14.14 / 0.256 | 0.676 | 28.19 |
| lag 0.143, 59.6 ns (200 ps step) | 14.17 / 0.256 | 0.676 | 28.03 |
| final gain 55.31 uA only (currents x 1.076) | 11.45 / 0.256 | 0.648 | 41.83 |
| lag 0.148, 56.2 ns and gain x 1.076 | 13.67 / 0.240 | 0.632 | 30.56 |

A first-order lag measured at held VCTRL moves the model 2.1 points of the 7.6 toward the settling run;
the higher final gain moves it away. The pump's memory is more than a lag at held VCTRL (its settling-run
share is 8.1 points, section 2): part of it depends on VCTRL moving, which a held-VCTRL deck cannot show.
It is the design review's S-1 defect, fixed in the circuit by the pump helper (823ad35: the dummy
follower A1 made faster and stiffer, "the pump's 100 to 300 ns memory was VDUM").

**Attempt 3: the pump helper's fix (823ad35: A1 faster and stiffer, A2's Cc 1 pF).**
- Its step response (run pf_new: bench/pumpfit.py on a3_tt's netlist, T = 5, 0.52181 V, 254 and 272 s
  CPU): the charge change of a 20 ps lead step is 1.073 fC in the first cycle and 1.085 fC from cycle 18
  on: late share 0.0105 (fit), 63 ns, rms 0.003 fC; 1.1 % after the second cycle (against 9.5 % before
  the fix). Final gain 54.26 uA against the model's DC current of 51.40 uA (+5.6 %). The lead-0 run's
  charge is -0.435 fC from its first cycle on, with no drift (S-1's drift gone).
- The bench on it (`signoff sim ... loop --corner tt --out build/loop/a3_tt`, 00:05 to 00:14) **failed
  before its settling run**: "the whole PLL did not start settled within 0.3 MHz of 8.0 GHz in 5 runs
  (last: 0.13 MHz off, VCTRL 0.62 mV off VZ)". The pre runs with the pump off read VCTRL - VZ = 10.48 /
  9.02 mV (early / late window), 1.09 / 1.49, -0.11 / 0.53, 0.01 / 0.63 and -0.00 / 0.62 mV: after the
  dvc correction the early window is 0 and the late one holds 0.6 mV, a rise with R1's C2 time constant
  rather than the start-up jump the correction removes. That is consistent with a DC current of about 24
  nA into VCTRL (0.62 mV / 26 kohm) with PUMPEN low, which the old pump did not have (its pre2: -0.10 / 0.24 mV). The
  bench's start check (0.5 mV) was not changed.
- So the comparison on the fixed pump was run as a scratch rerun of the settling run (h_new, 00:14 to
  00:43): bench/loop.py's settle() and model_compare() on a3_tt's netlist (the fixed pump), base_tt's
  start (band 7, T = 5, 0.52181 V, -17.616 MHz, FB 44.0 ps; the oscillator is unchanged by the pump),
  the VBPA check against a3_tt's pre4 (0.56827 V; the settling run read 0.56936 V), the model's block
  figures measured on the fixed pump by blockfit (C2 0.559 pF, Icp 51.40 uA) and, in this run only, the
  pump's step response by bench/pumpfit.py inside model_compare (not committed: see below). Settling run
  1,039 CPU-s.

| figure (tt, fixed pump) | settling run | model, current-source pump | model with the measured lag (0.0105, 63.1 ns) |
|---|---|---|---|
| undershoot % / at us | 12.69 / 0.275 | 12.37 / 0.268 | 12.53 / 0.268 |
| within 5 % from us | 0.683 | 0.692 | 0.688 |
| **model_err_pct** | | **2.51** | **2.37** |

  settle_scatter_ps 0.109, post-step scatter 0.013 ps; balance before the step -7.47 ps (the lead-0
  charge of -0.435 fC a cycle in pf_new against 1.085 fC a 20 ps: -8.0 ps), settle_spe_ps at the run's
  end -3.68 ps (the loop's slow tail, section 2).
- **With the pump's fix the model matches the settling run within 2.5 % at tt** (the row's limit is 20
  %). The measured lag moves it by 0.1 point, so model_compare does not run bench/pumpfit.py (it would
  add about 9 CPU-minutes a corner beside the main run); the model's pump_lag stays available for a
  corner or a later pump whose step response needs it. ss and ff were not run.
- The bench itself still cannot give this figure: it stops in its pre runs on the fixed pump (above).

## 4. The loop bench's cost before the settling run (design review, S-6)

| step | base_tt (committed bench) | a1_tt (this bench) | change |
|---|---|---|---|
| cal_bands | 16 bands, 73.8 s | binary search, 4 bands, 15.9 s (a3_tt: 17.4 s) | -58 s, same band (7, 8.0333 GHz) |
| osc (150 ns) | 74.4 s | 97.5 s (a3_tt: 85.8 s) | unchanged deck; the machine's load |
| cal_kvco0 / 1 (150 ns each, side by side) | 110.0 / 111.0 s | 165.7 / 166.5 s | unchanged decks; three of this helper's runs at once then |
| pre0..pre2 | 53.7 + 60.7 + 62.6 s | 66.7 + 55.2 + 48.9 s | unchanged, 3 runs in both |
| until the settling run starts | 7.3 min wall | 7.5 min wall | |
| settle | 608 s | 1,031 s | numerics (section 1): 2.3 times the CPU of the old deck a ns |
| pre_main, main | 86 + 717 s | 59 + 594 s | |
| whole bench | 30.8 min wall | 35.6 min wall | |

How far the oscillator runs could be cut (decks osc.sp and cal_kvco0.sp of a1_tt rerun from 0 with every
slow node written, build/loop/kx, tt; frequency of each 10 ns window against the 140 to 150 ns window, and
the largest difference of a slow node's 10 ns mean from its 140 to 150 ns mean):

| window from | cal_kvco0 (VMID - 0.15 V, from VMID's state): f off, node off | osc (VMID, cold from the common mode): f off, node off |
|---|---|---|
| 10 ns | +0.410 MHz, 4.19 mV | -6.564 MHz, 6.00 mV |
| 30 ns | +0.267 MHz, 1.63 mV | -1.113 MHz, 2.37 mV |
| 50 ns | +0.161 MHz, 0.99 mV | -0.035 MHz, 1.75 mV |
| 70 ns | +0.085 MHz, 0.49 mV | +0.102 MHz, 1.82 mV |
| 80 ns | +0.060 MHz, 0.36 mV | +0.094 MHz, 1.40 mV |
| 100 ns | +0.027 MHz, 0.55 mV | +0.053 MHz, 0.54 mV |
| 120 ns | +0.009 MHz, 0.41 mV | +0.018 MHz, 0.08 mV |

A Kvco run of 90 ns would read its frequency within 0.06 MHz of the 150 ns value (0.1 % of the 104 MHz
span that gives Kvco) and its presets within 0.4 mV: about 1.5 CPU-minutes saved a corner. The cold osc
run's slow-node means alternate by up to 2.7 mV from one 10 ns window to the next even at 110 to 130 ns
(a beat in one of the bank or tail nodes, not looked into), so its presets carry that at any length.
Neither change was made: with the pump of 823ad35 the bench stops in its pre runs (section 3), so no whole
run could check a shorter calibration before the session's end.

Wall times are under a load average of 7 to 11 on 8 cores; run_NAME_cpu_s (each run's own CPU time) is
printed from this commit on. The one CPU figure measured side by side: the settling deck costs 190
CPU-s a 300 ns against 83 (section 1), so the settling run grows from about 7 to about 16 CPU-minutes,
on the bench's critical path (h_new's settling run: 1,039 CPU-s measured). The band search saves about
1 CPU-minute. Not done: shorter oscillator runs (the table above), and a better first guess for the pre
runs (pre1 missed by 0.9 MHz and 1.1 mV because the whole PLL's Kvco is 358.5 against the calibration's
348.2 MHz/V, and VCTRL's start-up jump grows by about 1.3 mV over the 47 mV move of the preset).

## 5. What was not run

- ss and ff: no run of this session at those corners (base, attempts or bisection).
- The PFD and filter swaps of the bisection: the ideal-pump run closed the comparison with both on
  transistors (section 2).
- A whole bench run on the fixed pump: it stops in its pre runs (section 3).
- Mismatch samples.

## 6. The loop bench on the fixed pump at tt, ss and ff (lead, 2026-12-23 00:42 to 01:30 UTC)

The pre runs' stop (section 3) had this cause: the pre run's operating point holds VCTRL at dvc below
where it lands after the varactors' start-up jump (about -12.6 mV at tt), and the S-1 pump's follower A1
(384 uA out) chased the jump over 20 to 30 ns; scratch probes of pre4's deck at tt (30 ns, 2 ns window
means): VDUM - VCTRL -13 to -15 mV early, decaying by about 20 ns, while VCTRL - VZ rose to 1.75 mV at
26 ns; with VDUM, A1X and A1Z preset from the pump's own operating point at the preset VCTRL it stayed at
-0.12 to -0.21 mV; forcing VDUM alone railed A1X (0.95 V) and threw VCTRL 49 mV. A pump-only .op (bias,
pump, VCTRL on a source, 3 s) gives the whole PLL's operating-point values to 1 uV. bench/loop.py's pre runs
now preset them (commit de432f4).

`signoff sim signoff/keelo.toml loop --corner C --out build/lf_C` on a scratch copy of commit de432f4 (the
committed tree), the three corners side by side, plus two helpers' runs and the long run on the machine:

| corner | pre runs (last VCTRL - VZ, early / late) | settle_scatter_ps | settling run undershoot / at / within 5 % | model | model_err_pct |
|---|---|---|---|---|---|
| tt | 3 (0.03 / 0.09 mV) | 0.004 | 12.62 % / 0.275 us / 0.675 us | 12.35 % / 0.268 / 0.688 | 2.37 |
| ss | 3 (-0.06 / 0.24 mV) | 0.021 | 10.61 % / 0.351 us / 0.751 us | 11.11 % / 0.296 / 0.732 | 15.49 |
| ff | 2 (-0.03 / -0.25 mV) | 0.002 | 13.57 % / 0.255 us / 0.623 us | 13.30 % / 0.244 / 0.576 | 7.49 |

model_match (<= 20 %) is met at every corner through the bench: attempt 3 of section 4, now a bench
figure. At ss the undershoot's time (0.351 against 0.296 us, 18.5 %) sets the figure. The transistor main
runs' figures are in the README (CI run G repeats them).

## 7. CI run H on the f1 pump (commit f66a35c): model_match unmet at ss

CI run H (runs/ci-cost.md): model_err_pct 6.859 / 22.1 / 5.662 % at tt / ss / ff (run G on the S-1 pump:
2.37 / 15.49 / 7.49). The loop bench's own figures at ss (run H's run folder, not kept):

| | undershoot | its time | within 5 % | zero crossing after the step |
|---|---|---|---|---|
| settling run | 10.70 % | 0.243 us | 0.691 us | about 0.118 us |
| model | 11.06 % | 0.296 us | 0.728 us | about 0.154 us |
| (run G, S-1 pump: settling run) | 10.61 % | 0.351 us | 0.751 us | |

The settling run's trajectory at ss (REF - FB a cycle, from settle_traj.csv): balance 21.3 ps before the
step, -178.7 ps after it, top 42.11 ps at 0.244 us, within 0.6 ps (0.3 % of the step) of that from 0.22 to
0.29 us. The model's top is 20.94 ps above its balance at 0.29 to 0.30 us. So the peak's time carries the
figure, on a flat top; but the whole response at ss runs ahead of the model's (the zero crossing 23 % earlier),
which the top's flatness does not explain. lock_err_ps at ss rose from 12.91 (run G) to 22.47 ps (limit 25):
the balance of the f1 pump at ss sits at +21 ps.

Tested so far: the pump's answer to a 178 ps lead step at ss, VDD/2, T = 0 is linear and prompt on both
pumps (runs/pump-step.md section 7), so a large-signal gain of the pump's charge is not the cause.

Which part of the f1 change moves it (lead, 2026-12-23 07:53 to 08:15 UTC): the loop bench at ss, `signoff sim
signoff/keelo.toml loop --corner ss --out build/V_ss` in scratch worktrees of main (/work/wtv, /work/wtv2, not
committed) with spice/cp.spice varied from f1 (f66a35c), side by side, nothing else on the machine:

| variant | settling run: undershoot / its time / within 5 % | model | model_err_pct | settle_lock_err_ps |
|---|---|---|---|---|
| f1 (CI run H) | 10.70 % / 0.243 us / 0.691 us | 11.06 % / 0.296 / 0.728 | 22.1 | 23.5 |
| va1: f1 with A1's first stage as on the S-1 pump (diodes, mirrors and output sources 8u/2u, output sink 16u) | 11.17 % / 0.235 / 0.679 | 11.09 % / 0.296 / 0.728 | 26.26 | 16.1 |
| vb: f1 with the PMOS current devices as on the S-1 pump (UP units, VBPF diodes, replica, tails, A1's and A3's output sources back at l = 4u, W/L 0.8 and 1) | 10.79 % / 0.339 / 0.731 | 11.08 % / 0.300 / 0.732 | **11.32** | 22.1 |

So the settling run's faster response at ss comes with the PMOS current devices at l = 2u (f1's "p2" step,
which the helper took for the UP sources' triode at VDD - 0.30 V, a fifth of the sinks' effect at 0.30 V:
runs/cp-spe2.md section 1), not with A1. Why a shorter PMOS source speeds the loop's step response at ss
was not looked at (its drain capacitance on PU doubles with W; the charge it shares at each turn-on is a
suspect). vb was not run through the pump benches (pump_lag, pump_drift, cprecover, cpclamp) or pfdcp: the
next step is to run them on vb and, if the late charge holds, to take vb.

vb through the pump's benches at ss (`signoff sim signoff/keelo.toml pumpstep --corner ss --at
pt=0,1,2,3,4,5 -j 6`, cprecover, cpclamp, in /work/wtv2; 08:17 to 08:24 UTC, beside the two variant loop
runs' last minutes):

| figure | f1 at ss (CI run H) | vb at ss |
|---|---|---|
| lag_pct by point: 0.30 V T = 0 / T = 15, VDD/2 T = 0 / T = 15, VDD - 0.30 V T = 0 / T = 15 | worst 1.18 (0.30 V, T = 15) | 0.32 / 0.96 / 0.12 / 0.45 / 0.73 / **1.74** |
| pump_drift (fC), worst | 0.0089 | 0.0085 |
| pump_rail_up / pump_rail_dn (%) | 83.1 / 110.0 | 79.7 / 110.0 |
| pump_recover_lo / hi (us) | 1.84 / 1.82 | 1.84 / 1.81 |
| clamp_mid / lo / hi (mV), clamp_settle (us) | 2.05 / 2.09 / 2.31, 0.90 | 1.99 / 1.94 / 2.40, 1.06 |

Every one of these rows holds on vb at ss; the late charge at VDD - 0.30 V, T = 15 (the UP sources' side) is
back up to 1.74 % against 2. The ss loop runs' transistor main runs: va1 lock_err 15.04 ps, ratio
31.99915, power 17.74 mW, sign 1; vb lock_err 20.85 ps, ratio 31.99931, power 17.72 mW, sign 1 (f1 in run H:
22.47 ps, 31.99895, 17.75 mW). Not run on vb: tt and ff, pfdcp, the loop at tt and ff.

## 8. Variant vb at every corner (2026-12-23, 11:16 to 12:10 UTC): model_match met, vb taken

vb (the f1 pump with its PMOS current devices back at l = 4u: UP units 3.2u/4u + 0.8u/4u, VBPF diodes,
replica, the amplifiers' PMOS tails and A1's and A3's output sources) in a worktree of main f38c97b with
vb's spice/cp.spice, nothing else changed. Commands, one corner each (`signoff sim signoff/keelo.toml BENCH
--corner C`, `--out build/vb-BENCH-C`): loop at tt and ff (-j 2 each), pumpstep at tt and ff (`--at
pt=0,1,2,3,4,5 -j 2`), cprecover and cpclamp at tt and ff, pfdcp at tt, ss and ff (`--samples 16`). The ss
runs of loop, pumpstep, cprecover and cpclamp are section 7's.

| figure | tt | ss | ff |
|---|---|---|---|
| model_err_pct (row model_match, at most 20) | 5.723 | 11.32 (section 7) | 5.751 |
| settling run: undershoot / its time / within 5 % | 12.39 % / 0.283 us / 0.655 us | 10.79 % / 0.339 / 0.731 | 13.06 % / 0.255 / 0.579 |
| model: undershoot / its time / within 5 % | 12.35 % / 0.272 / 0.692 | 11.08 % / 0.300 / 0.732 | 13.20 % / 0.240 / 0.572 |
| (f1 in CI run H: model_err_pct) | 6.859 | 22.1 | 5.662 |
| lock_err_ps (rows lock_*, at most 25) | 5.66 | 20.85 | 2.68 |
| ratio / power_mw | 31.99915 / 23.02 | 31.99931 / 17.72 | 31.99907 / 29.54 |
| settle_scatter_ps (at most 1) | 0.001 | not read (section 7 kept no run folder) | 0.007 |
| pump_lag, worst of six points (at most 2 %) | 0.96 (VDD - 0.30 V, T = 15) | 1.74 (VDD - 0.30 V, T = 15) | 0.38 |
| pump_drift, worst (at most 0.03 fC) | 0.0021 | 0.0085 | 0.0026 |
| clamp_mid / lo / hi (mV), clamp_settle (us) | 0.53 / 0.48 / 1.01, 0.58 | 1.99 / 1.94 / 2.40, 1.06 | -0.57 / -0.59 / -0.14, 0.34 |
| pump_rail_up / dn (%), pump_recover_lo / hi (us) | 78.8 / 110.7, 1.41 / 1.37 | 79.7 / 110.0, 1.84 / 1.81 | 78.1 / 111.1, 1.08 / 1.06 |
| spe, 96 values (at most +-25) | -25.4 to +32.1, 6 outside | -48.1 to +49.0, 21 outside | -18.5 to +12.3, met |
| spe_mid mean / sigma; mean +- 3 sigma | 7.97 / 10.21; -22.7 to +38.6 | 16.37 / 15.19; -29.2 to +61.9 | -1.72 / 5.93; -19.5 to +16.1 |
| spur (at most -45 dBc) | -66.9 | -65.3 | -69.4 |
| model bench (after the fix below; `--out build/vb-model2-C`, 12:07 to 12:13): bandwidth MHz / peaking dB / relock us | 3.233 / 1.201 / 1.862 | 3.761 / 0.997 / 2.162 | 3.838 / 1.420 / 1.505 |
| pfdcp CPU-s a sample (tt and ff alone on the machine, ss beside the two loop runs) | 174 to 232 | 166 to 209 | 174 to 185 |

Every row that the pump feeds holds at every corner except spe and spe_3sigma, which stay where f1 had them
(their spread is the steering switches': runs/spe-split.md). vb is taken into main.

**The model bench on vb failed at ss and ff before any figure** (`signoff sim ... model --corner C -j 2 --out
build/vb-model-C`, 12:01 to 12:07): "blockfit: vctrl_ac: the filter's admittance does not fit R1 + C1 || C2
(C1 1.772e-11 F, Re Y(1 MHz) 3.127e+00 S)". The deck's log holds `a_fr1 = 3.12702912Note: Starting dynamic gmin
stepping` (ss; ff likewise, 3.51680945Note: ...): blockfit ran ngspice with stderr into the same file as
stdout, and the unbuffered note of the next AC run's operating point landed inside the buffered printed value,
which the value pattern read as 3.127 S (the same value at tt: 3.356e-05 S). Where the buffer's boundary falls depends on
the log's length, so a change of the netlist can bring it or take it away; at tt on vb, and in CI run H, no
value was cut. Fix (bench/blockfit.py, and bench/loop.py's runner likewise): stdout and stderr in files of
their own, both searched for errors, values read from stdout only, and a value read only where it ends its
line or comes before the measure's own "from=", "at=" or "targ=" (a cut line is then a failed measure, not a
wrong number). Every value of the tt run's 60 logs reads the same under the new pattern.
