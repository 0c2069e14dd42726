# CI cost of the loop bench at ss: the settling run's halt (issue 24, design review U-6), and U-1's row

Branch h-loop. Both runs on this machine (8 cores shared with four other helpers, load average 4 to 7), one
after the other at ss, `signoff sim signoff/keelo.toml loop --corner ss` under `/usr/bin/time -v`:

- **before**: a clean copy of 74f84d5 (`git archive`, built with `make meas model-build`) in /tmp/loop-base,
  2026-12-24 19:53:32 to 20:34:30 UTC.
- **after**: the worktree at ea27b67 (the bench as committed on h-loop, figures measured by the bench),
  2026-12-24 20:45:35 to 21:17:47 UTC.

signoff's verdict of both is exit 1: model_match fails at ss (33.2 %, on signoff/pending as
keelo:spec:model_match), as in CI runs M and N.

## What changed

1. **The settling run halts after its pre-step cycles** (bench/loop.py, SETTLE_HALT; settle(), settle_finish()).
   The transistor runs (pre_main and main) need only the 16 cycles before the settling run's step: the balance
   REF - FB and the pump's settled nodes. Those sit 0.24 us into a 1.44 us run. The settling deck now halts
   there (ngspice `stop when time > t`), writes those figures (settle_pre.txt, settle_pre.dat) and resumes. The
   halt is at REF's first PWL corner after the step time, which is already a breakpoint of the deck. pre_main
   and main then run beside the step's rest, two ngspice processes at once, as the bench already used.
   The model's comparison runs once the settling run ends. At the end the whole run's pre-step figures must
   equal the halt's (settle_halt_pre_diff_ps), or the bench fails. No figure's definition, window, tolerance
   or cycle count moved.
2. **model_kvco_err_pct and the row model_kvco** (design review of the fourth landing, U-1): the Kvco of
   model_cal's keelo_model cold start at 8.0 GHz against kvco_lock_mhzv, 100 (model - kvco_lock) / kvco_lock;
   signoff/keelo.toml `[[spec]] model_kvco`, -3 to +3 %.
3. bench/loop_long.py: settle() now returns at the halt, so the long bench calls settle_finish() right after
   it (its order and figures as before; not run).

## Is the halted run the same run? (scratch, ss)

Two copies of the before run's settling deck (74f84d5, ss), each cut to 0.3 us: one with the halt and
resume as the bench now writes it, one without. Each took 235 and 241 CPU-s. Up to the halt (240.98 ns), the
waveforms (REF, FB, VCTRL) are the same to the last digit, and the five pre-step measures (VZ, VDUM, A1X, A1Z,
VBPA) are equal. After the halt, the time points differ from the tenth digit on (ngspice's resumed step), so
the two runs take different steps. REF - FB at each REF edge (keelo_meas phase) differs by at most 0.005 ps
over the 60 ns after the halt, against the step's own -140 to -102 ps there. On an RC deck, a halt placed on
an existing breakpoint gave waveforms identical to the last digit.

At the halt, this deck (not the RC deck) writes "doAnalyses: Too many iterations without convergence" and then
"run simulation interrupted" on stderr. This is how ngspice reports the halt: the run goes on after it, and
ngspice exits 0. A 6 ns copy halted at 2.98 ns also exits 0. The bench's error patterns do not match the
line.

## CPU and time, before and after (ss, this machine)

CPU-s of each ngspice run (run_NAME_cpu_s, printed by the bench) and the chain's wall:

| part | before CPU-s | after CPU-s | what runs |
|---|---|---|---|
| block decks (model_cal's extract, 41 runs, 2 at once) | 656.0 (328.6 s wall) | 750.0 (380.2 s wall) | unchanged |
| osc | 84.9 | 73.0 | unchanged |
| cal_kvco0, cal_kvco1 (side by side) | 83.9, 93.7 | 85.4, 83.7 | unchanged |
| pump_op (3) | 2.5, 2.8, 2.8 | 2.8, 1.9, 1.8 | unchanged |
| pre0, pre1, pre2 | 68.1, 64.3, 61.9 | 54.4, 50.6, 51.0 | unchanged (three runs) |
| kvco_lock | 65.7 | 75.9 | unchanged |
| settle | 1089.2 (89,461 time points) | 1151.6 (89,551 time points) | the same deck with the halt |
| pre_main | 49.8 | 57.9 | now beside the settling run's step |
| main | 540.8 | 583.9 | now beside the settling run's step; loop.dat identical byte for byte |
| **run_total_cpu_s** (the bench's children) | **2867.0** | **3025.4** | |
| /usr/bin/time of signoff sim: user + sys | 2857.7 + 15.6 | 3014.5 + 15.6 | |
| **wall (signoff sim)** | **40:57.8** | **32:12.0** | **-8.8 minutes (-21 %)** |

The bench's work is unchanged: the same ngspice runs, and the settling run has 90 more time points than
89,461. The main run's waveform is the same byte for byte. The after run's CPU is 5.5 % higher, the
machine's load and not more work: the two runs are back to back, load average 4 to 5 before and 6 to 7 after
(the pump and model helpers' runs). The block decks, which are the same 41 runs, rose 14 %, and pre0 to pre2
fell 16 to 20 %. The halt saves wall time and no CPU. The wall saved is pre_main + main (49.8 + 540.9 s
before) less the settling run's slowdown. On the machine 1.4 times slower (run N's), the chain goes from
about 54 to about 44 minutes.

## Every figure, before and after (ss)

Every figure the bench prints, in the order it prints them, apart from the run_* timings above (* marks a
figure that differs). Repeated names (run_pump_op) are shown once each time they are printed.

| figure | before | after |
|---|---|---|
| model_cal_band | 7 | 7 |
| model_cal_trim | 5 | 5 |
| model_cal_kcount | 56 | 56 |
| model_cal_vctrl_lock_v | 0.529084 | 0.529084 |
| model_cal_kvco_mhz_per_v | 410.186 | 410.186 |
| model_cal_icp_ua | 43.1552 | 43.1552 |
| model_cal_f_lock_ghz | 8 | 8 |
| model_cal_lock_time_us | 74.776 | 74.776 |
| osc_f_ghz | 8.01665 | 8.01665 |
| osc_drift_mhz | 0.004 | 0.004 |
| osc_swing_mvppd | 1245 | 1245 |
| osc_cm_v | 0.4236 | 0.4236 |
| cal_band | 7 | 7 |
| cal_trim | 5 | 5 |
| cal_vlock_v | 0.5291 | 0.5291 |
| cal_kvco_mhzv | 382.66 | 382.66 |
| cal_model_kvco_mhzv | 410.19 | 410.19 |
| osc_f_at_model_vlock_ghz | 8.00071 | 8.00071 |
| osc_f_at_model_vlock_err_mhz | 0.709 | 0.709 |
| osc_f_lo_ghz | 7.90083 | 7.90083 |
| osc_f_hi_ghz | 8.10747 | 8.10747 |
| osc_vlock_v | 0.5273 | 0.5273 |
| osc_vlock_off_model_mv | -1.79 | -1.79 |
| osc_trim | 4 | 4 |
| pre0_vz_v | 0.52908 | 0.52908 |
| pre0_dvc_mv | 0.00 | 0.00 |
| pre0_f_ghz | 7.98578 | 7.98578 |
| pre0_vctrl_off_mv | 7.28 6.41 | 7.28 6.41 |
| pre1_vz_v | 0.57265 | 0.57265 |
| pre1_dvc_mv | -7.82 | -7.82 |
| pre1_f_ghz | 8.00152 | 8.00152 |
| pre1_vctrl_off_mv | 0.34 0.54 | 0.34 0.54 |
| pre1_kvco_mhzv | 412.91 | 412.91 |
| pre2_vz_v | 0.56946 | 0.56946 |
| pre2_dvc_mv | -8.23 | -8.23 |
| pre2_f_ghz | 8.00006 | 8.00006 |
| pre2_vctrl_off_mv | -0.04 0.22 | -0.04 0.22 |
| pre2_kvco_mhzv | 422.66 | 422.66 |
| preset_vctrl_v | 0.56946 | 0.56946 |
| pll_offset_mhz | -16.476 | -16.476 |
| kvco_parabola_at_preset_mhzv | 382.85 | 382.85 |
| kvco_lock_mhzv | 411.62 | 411.62 |
| kvco_lock_fit_rms_mhzv | 1.63 | 1.63 |
| kvco_lock_port_c_pf | 0.2212 | 0.2212 |
| kvco_lock_port_c_fast_pf | 0.2046 | 0.2046 |
| kvco_lock_lag_share | 0.1105 | 0.1105 |
| kvco_lock_lag_ns | 8.198 | 8.198 |
| fb_rise_ps | 61.2 | 61.2 |
| settle_osc_port_c_pf | 0.2212 | 0.2212 |
| settle_osc_lag_share | 0.1105 | 0.1105 |
| settle_osc_lag_ns | 8.198 | 8.198 |
| settle_lock_err_ps | 18.0783527 | 18.0880932 * |
| settle_spe_ps | 17.8968817 | 17.9022801 * |
| settle_scatter_ps | 0.001 | 0.001 |
| settle_vlock_v | 0.569531 | 0.569531 |
| settle_vlock_off_mv | 0.076 | 0.076 |
| settle_bal_ps | 14.848 | 14.848 |
| settle_bal_drift_ps | 0.0281 | 0.0281 |
| settle_pre_ps | 15.017 | 15.017 |
| settle_drift_ps | -0.0002 | -0.0002 |
| settle_start_ps | 0.169 | 0.169 |
| settle_vz_v | 0.56953 | 0.56953 |
| settle_vbpa_v | 0.49306 | 0.49306 |
| pre_vbpa_v | 0.49352 | 0.49352 |
| model_step_undershoot_pct | 12.0657 | 12.0657 |
| model_step_t_under_us | 0.220461 | 0.220461 |
| model_step_t_settle_us | 0.608461 | 0.608461 |
| settle_step_undershoot_pct | 18.065 | 18.0826 * |
| settle_step_t_under_us | 0.1988 | 0.1988 |
| settle_step_t_settle_us | 0.6028 | 0.6028 |
| model_icp_ua | 43.4297 | 43.4297 |
| model_kvco_mhz_per_v | 418.319 | 418.319 |
| model_c2_pf | 0.5627 | 0.5627 |
| model_osc_port_c_pf | 0.2212 | 0.2212 |
| model_c_vctrl_pf | 0.7839 | 0.7839 |
| model_osc_lag_share | 0.1105 | 0.1105 |
| model_osc_lag_ns | 8.198 | 8.198 |
| model_err_pct | 33.21 | 33.27 * |
| pre_main_f_ghz | 8.00006 | 8.00006 |
| pre_main_vctrl_off_mv | -0.04 0.22 | -0.04 0.22 |
| lock_err_ps | 15.4667231 | 15.4667231 |
| spe_ps | 14.9144396 | 14.9144396 |
| ratio | 32.0004954 | 32.0004954 |
| power_mw | 17.7620727 | 17.7620727 |
| sign | 1 | 1 |
| first_corr_ps | 190.185011 | 190.185011 |
| model_kvco_err_pct | (not printed) | -0.347 * |
| pre_vbpa_v | (not printed) | 0.49352 * |
| settle_halt_pre_diff_ps | (not printed) | 0.0000 * |

What moved, and why: every figure up to and including the transistor runs' (lock_err_ps 15.4667, ratio
32.0005, power_mw 17.762, sign 1, first_corr_ps, settle_scatter_ps 0.001, settle_start_ps 0.169, the
balance and drifts, kvco_lock 411.62 MHz/V) is the same to the last printed digit. The only figures that
moved are those of the settling run's step, whose time points after the halt differ from the tenth digit
(section above):
- settle_step_undershoot_pct moved from 18.065 to 18.0826 %, 0.035 ps of the 200 ps step.
- model_err_pct moved from 33.21 to 33.27 %. It is the undershoot's relative difference,
  (18.0826 - 12.0657) / 18.0826, and the model's side did not change. The row fails at ss before and after
  (limit 20; on signoff/pending).
- settle_lock_err_ps and settle_spe_ps, the tail's last 16 cycles, moved by 0.010 and 0.005 ps.
- The 5 % times and the undershoot's time did not move.
These moves are the size of the settling deck's numerical noise, not a change of the loop: the numerics'
study (runs/model-match.md) measured a post-step scatter of 0.013 to 0.039 ps. New figures:
model_kvco_err_pct -0.347 % (row model_kvco, met at ss), settle_halt_pre_diff_ps 0.0000, and
pre_vbpa_v, which is now printed twice (at the halt and at the end).

## Levers measured and not taken

- **The settling run's window** (1.2 us after the step). Using the before run's own files (settle.dat,
  settle_traj.csv, model_loop_params.txt), the trajectory was cut at 0.9 us and 0.8 us after the step, and
  keelo_model --locked was rerun with that end. model_err_pct and the six step figures stay the same
  (33.2093 %; the settling run's 18.065 % at 0.1988 us, within 5 % from 0.6028 us; the model's 12.0657 % at
  0.2205 us, 0.6085 us). settle_lock_err_ps and settle_spe_ps are figures of the last 16 cycles, so they move
  (18.08 / 17.90 ps, then 21.14 / 20.72 ps at 0.9 us and 22.71 / 22.22 ps at 0.8 us). A 0.9 us window would save
  about a fifth of the settling run, which is now the chain's longest part. It was not taken, for this reason:
  at tt, the 5 % times are 0.73 us for the settling run and 0.80 to 0.82 us for the model
  (runs/settle-start.md), close to such a window's end, and this could not be checked at tt or ff in the
  time available.
- **The pre runs.** There were three at ss: 7.98578 GHz at the model's lock voltage (0.52908 V; the whole PLL
  is 16.5 MHz below the oscillator deck), then 8.00152 GHz, with VCTRL 0.54 mV off VZ against the 0.5 mV
  allowed, then 8.00006 GHz. Both the frequency and VCTRL's jump need a second correction. One run would need
  the model to lock where the loop does (U-1, branch h-mdl) and a better model of VCTRL's jump than
  vctrl_jump's exponential: the first correction (-7.82 mV) left +0.54 mV. Not changed.
- **The chain that is left** at ss on this machine: blocks 329 to 380 s, osc and cal_kvco about 160 s,
  pump_op and the pre runs about 160 to 200 s, kvco_lock 66 to 76 s, and then the whole settling run (about
  1,100 s). On the machine 1.4 times slower, that is still about 40 minutes, not the issue's 30. What is left
  to cut: the settling run itself (its window, above), the block decks (the model helper's), and the pre
  runs.

## The row model_kvco (design review U-1)

At ss, measured by the bench in the after run: model_cal_kvco_mhz_per_v 410.186 against kvco_lock_mhzv 411.62,
so model_kvco_err_pct is -0.347 % and the row is met. tt and ff were not run here. From the figures of run N
as the design review quotes them, tt would read 100 (324.4 - 260.9) / 260.9 = +24.3 %: missed until the
model locks where the loop does (branch h-mdl). Proposed pending row (for the lead):

    keelo:spec:model_kvco        design review U-1: the model's Kvco at 8.0 GHz (the loop bench's model_cal) against the oscillator's own slope where the transistor loop locks (kvco_lock): -0.35 % at ss (runs/ci-cost-loop.md); at tt some +24 % by run N's figures (324.4 against 260.9 MHz/V), ff not run; waits for the model bench's oscillator decks with the tank's real loads (branch h-mdl)
