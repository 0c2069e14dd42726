# The settling run starts settled (issue 19, Part A item 4; design review of the third landing, T-3)

Helper h-settle, 2026-12-24 04:39 to 07:00 UTC, worktree /work/wt/settle (branch h-settle from 335d8d8;
spice/ as at CI run K's commit 1990151). The machine was shared with the other helpers of issue 19 and the
coordinator's long run (load average 6 to 8 on 8 cores), so wall times are a loaded machine's and CPU
seconds are compared only side by side. At most two of this helper's ngspice processes ran at once.

How the runs were made:
- **Run K** (the "before"): CI run K's loop bench folders, read only (/tmp/ciK.hpMH/keelo/build/signoff/
  keelo/spec/loop/{tt,ss,ff}: settle.sp, settle.dat, settle_traj.csv, command.log, model_compare.log).
- **Scratch settling runs** (build/settle/harness.py, not committed): bench/loop.py's own settle() and, with
  `--compare`, model_compare(), imported, on run K's start at the corner: its band, trim, preset VCTRL, FB
  rise, the settling deck's fitted curve with its shift (read from run K's settle.sp), VBPA of its last pre
  run, its block figures (model/model_params.txt), its header and netlist. Scratch-only overrides (hold
  and step times, the phase loop's gain, extra vectors written) are named in the table. Each run folder is
  build/settle/NAME (not kept in git). `KEELO_SETTLE_US=0.01` or `0.02` stops a run shortly after the step.
- **The whole loop bench at ss** (section 6): `signoff sim signoff/keelo.toml loop --corner ss --out
  build/settle/loop_ss` on this branch's working tree.

The balance named everywhere below: **REF - FB at which the transistor PFD and pump put no net charge a
cycle into VCTRL, at the behavioural oscillator's lock voltage, with the pump's slow nodes settled in the
switching** (the pump's zero-lead balance that the run holds), measured in the settling deck itself, with
its edges and numerics (section 3). It is printed as settle_bal_ps.

## 1. The fault: how run K's settling runs started

At t = 0 the settling deck's FB (the tanh of a sine, phase 0.25 cycle) is high and REF (a PWL from 0 V)
is low. The PFD's operating point came out with its DN latch set; the pump turned on at 21 ps and DN ran
until REF's first edge reset it. VCTRL fell from its preset by 56 mV at tt (0.7588 to 0.7027 V by 1.0 ns),
57 mV at ss (0.5692 to 0.5121 V by 1.0 ns) and 329 mV at ff (0.7093 to 0.3808 V by 3.2 ns), and C1 took
part of that charge, so REF - FB then dipped and crept back over the filter zero's time (run K's
settle.dat and settle_traj.csv):

| run K | dip of REF - FB | 16 cycles before the step (0.3 us): mean, drift a cycle | against the balance (section 4) | last 16 cycles of the run (1.2 us after the step) |
|---|---|---|---|---|
| tt | -24.6 ps at 47 ns | 7.283 ps, +0.111 ps | -0.90 ps (balance 8.186) | 10.591 ps, still falling 0.043 ps a cycle |
| ss | -29.6 ps at 39 ns | 19.327 ps, -0.056 ps | +0.82 ps (balance 18.507) | 21.825 ps, falling 0.033 ps a cycle |
| ff | -136.7 ps at 39 ns | 1.265 ps, +0.369 ps | -1.00 ps (balance 2.265, scratch run d1_ff) | 3.233 ps, falling 0.022 ps a cycle |

(Drift: the slope of a straight line through the 16 values; mean and drift as the bench now prints them.)
The issue's own figures (-121 ps at 51 ns; 18.2 against 21.9 ps at ss) came from the review's run of
the landing (commit 7c38669, before the logic's band and trim); run K is on today's circuits.

Two more things the records took for balances:
- The run's last 16 cycles (settle_spe_ps, 21.86 ps at ss in run K) are the step's tail, 2.4 to 3.3 ps
  above the balance and still moving. The bench laid the transistor run's REF there, and read the pump's
  slow nodes for the transistor run's presets there.
- The run started at the preset VCTRL, where the behavioural curve gives the whole PLL's measured
  frequency (within 0.3 MHz of 8.0 GHz), not 8.0 GHz: the curve's 8.0 GHz lies 0.515 / 0.334 / 0.406 mV
  above it at tt / ss / ff, so the run also began with a frequency error of 0.13 to 0.18 MHz.

## 2. Scratch attempts (2026-12-24 04:44 to 05:21 UTC)

Every one starts with REF and FB high and the PFD's latches preset reset and disarmed (no DN pulse), VCTRL
and C1 at the curve's 8.0 GHz voltage, FB's phase from 0, and a hold that lets go 1 ns before a REF edge.
"bal": mean REF - FB over the hold's last 8 cycles, its drift; "pre": the 16 cycles of the free loop
before the step, their drift; start = pre - bal. CPU: the settling run's own (run_settle_cpu_s), loaded
machine.

| run | hold | FB's phase moved by | hold until / step at (ns) | bal (ps), drift | pre (ps), drift | start (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| a0_tt | VCTRL held (100 ohm to a source) | the hold's current as it flows, gain 0.5 a cycle | 110 / 200 | 1.915, +0.0008 | 4.347, **+0.206** | **+2.432** | 175 |
| a1_tt | C1 held (100 ohm), VCTRL on R1 and C2 | C1's hold current as it flows, 0.5 | 110 / 200 | 7.045, -0.142 | 7.381, +0.043 | +0.335 | 169 |
| a2_tt | C1 held | the pump's output current as it flows, 0.5 | 110 / 200 | 7.569, -0.073 | 7.701, +0.020 | +0.132 | 166 |
| d1_tt | C1 held | as a2 | 302 / 392 | 8.004, +0.0002 | 7.970, +0.006 | -0.035 | 311 |
| d1_ss | C1 held | as a2 | 302 / 392 | 18.485, +0.0008 | 18.458, +0.001 | -0.026 | 312 |
| d1_ff | C1 held | as a2 | 302 / 392 | 2.265, -0.0001 | 2.274, +0.005 | +0.009 | 339 |
| g1_tt | C1 held | as a2, gain 1.0 | 302 / 392 | 8.148, 0.0000 | 8.008, +0.001 | -0.140 | 368 |
| g1_ss | C1 held | as a2, gain 1.0 | 302 / 392 | 18.461, -0.0001 | 18.421, +0.005 | -0.041 | 356 |
| s1_tt | C1 held | **the pump's net charge of each cycle, once a cycle 1 ns before REF's edge**, gain 1.0 | 302 / 392 | 8.152, +0.0003 | 8.046, -0.008 | -0.106 | 323 |
| s1_ss | C1 held | as s1_tt | 302 / 392 | 18.462, +0.0001 | 18.462, +0.0002 | 0.000 | 315 |

What each showed:
- **a0: VCTRL held reads a false balance.** The free loop then left it at 0.2 ps a cycle. With VCTRL on a
  100 ohm hold, the pump's switching charge flows into the hold within the cycle, and moving FB's phase by
  that current as it flowed shifted FB's own edges; the free loop's balance is about 8.0 ps at tt.
- **a1: C1's hold current arrives through R1 and C2** (13 ns), three cycles late: the phase loop rang
  (11.0 ps at 51 ns, 6.7 at 99 ns).
- **a2, d1: the pump's output current (an ammeter in series with the pump's output) has no such lag**, but
  the hold still took 180 ns (tt) to 250 ns (ss) to settle: the phase loop took ten cycles to reach the
  balance from 0, the net charge of those cycles moved VCTRL's mean by up to 2.5 mV (ss) through R1, and
  the pump's replica loop (VBPA) and follower (VDUM) rang once on it with a period of about 100 to 130 ns
  (VBPA 494.0 to 496.3 mV at ss, read 1 ns before REF's edges).
- **g1: gain 1.0** reaches the balance in about three cycles; the ring is smaller and the hold settled by
  140 ns (ss) and 110 ns (tt). But when the hold let go, REF - FB stepped by -0.18 ps at tt (0.09 at
  gain 0.5): FB's phase had been moving within each cycle with the pump's current, so its edges carried a
  share of their own cycle's charge, which the free loop does not have.
- **s1: the phase moved once a cycle**, by the charge of the whole cycle, in a 300 ps window 1 ns before
  REF's edge (the PFD idle). No step when the hold lets go at ss (-0.006 ps); at tt the free loop moves
  off the balance by -0.008 ps a cycle: within 30 ns of the release VCTRL's cycle mean fell 50 uV below
  C1's (about 8 aC a cycle through R1, 0.15 ps of offset) and VBPA and VDUM moved by 0.04 mV; the cause
  was not found (C1's ripple, free after the hold, is a suspect). Chosen.

## 3. The chosen start (bench/loop.py: constants S_HOLD ... S_DRIFT_MAX; settle_vlock, settle_ref, settle_start_lines, settle_start_check)

- t = 0 mid-way through the clock's high half: REF is high from 0 to its fall at 1 ns (settle_ref), FB is
  high, the PFD's latches preset as they sit there (Y high: reset; X low: disarmed).
- VCTRL and C1 preset at the behavioural curve's 8.0 GHz voltage (settle_vlock), not at the preset vset.
- 0 to 150 ns (S_HOLD): C1 held there through 100 ohm (S_HOLD_G), VCTRL on R1 and C2 as in the loop. The
  pump's output current (vam, a 0 V source in series with the pump's output) is integrated; once a cycle,
  in a 300 ps window 1 ns before REF's edge, FB's phase moves by fref / Icp (the trim's nominal) a coulomb
  of that cycle's charge (gain S_BAL_GAIN = 1.0). The balance settle_bal_ps is the mean REF - FB of the
  hold's last 8 cycles (S_BAL_CYC).
- 150 ns: the hold lets go over 100 ps, 1 ns before REF's edge; the free behavioural loop runs on from that
  state; the step comes 22 cycles later, at 240 ns (S_STEP, was 300 ns); 1.2 us after it, as before.
- Figures: settle_vlock_v, settle_vlock_off_mv, settle_bal_ps, settle_bal_drift_ps, settle_pre_ps,
  settle_drift_ps (ps a cycle over the 16 cycles before the step), settle_start_ps (settle_pre_ps less
  settle_bal_ps; new project row settle_start, -0.5 to 0.5 ps). The bench fails when |settle_start_ps| >
  0.5 ps or either drift > 0.1 ps a cycle.
- settle() returns the pre-step mean as the balance for the transistor run's REF, and the pump's slow
  nodes (VDUM, A1X, A1Z), its VBPA check and C1's check are read over the same 16 cycles (before: the
  run's last 16, the step's tail).
- The figures settle_lock_err_ps and settle_spe_ps are still keelo_meas's of the run's last 16 cycles.
- Lines added to the deck, each its own line: the pump's output through `vam vcp vctrl 0` (the xcp line's
  output node is now vcp), vshold, bhold, bq/cq, vsamp, bqs/cqs, bbal, and the .ic lines. The behavioural
  oscillator's lines (bph, cph, bfb) are unchanged. Any new state node that another change gives the
  behavioural oscillator (a lag of f behind VCTRL) needs no preset: it follows VCTRL at the operating
  point and through the hold.

## 4. The settling run at ss and tt with the chosen start, and the model (runs f1_ss, f1_tt)

`python3 harness.py C f1_C --compare` (05:21:47 to 05:41:13 UTC, side by side; model_compare rerun with
`--compare-only` at 05:42 after the first try stopped in blockfit's vctrl_ac: the scratch folder
model_novco lacked signoff's .spiceinit). Figures measured by the bench's functions:

| figure | tt, run K | tt, f1 | ss, run K | ss, f1 |
|---|---|---|---|---|
| REF - FB's dip after the start | -24.6 ps at 47 ns | none (0 to 9.4 ps in the hold, section 2) | -29.6 ps at 39 ns | none (0 to 22.6 ps in the hold) |
| settle_bal_ps (its drift a cycle) | | 8.186 (-0.010) | | 18.507 (-0.010) |
| settle_pre_ps: 16 cycles before the step | 7.283 | 8.046 | 19.327 | 18.465 |
| settle_drift_ps (a cycle) | +0.111 | -0.007 | -0.056 | -0.000 |
| settle_start_ps (row, +-0.5) | (-0.90 against f1's balance) | **-0.140** | (+0.82) | **-0.043** |
| settle_scatter_ps | 0.009 | 0.024 | 0.006 | 0.000 |
| settle_vlock_off_mv | | 0.515 | | 0.334 |
| settle_vbpa_v / pre_vbpa_v | 0.54316 / 0.54413 | 0.54307 / 0.54413 | 0.49545 / 0.49547 | 0.49537 / 0.49547 |
| settling run: undershoot / its time / within 5 % from | 15.27 % / 0.2948 us / 0.7628 us | 14.41 % / 0.2988 / 0.7268 | 9.71 % / 0.1948 / 0.6468 | 9.48 % / 0.1948 / 0.6588 |
| the second dip at ss | | | 9.05 % at 0.3548 us | 8.99 % at 0.3588 us |
| model (keelo_model --locked): undershoot / its time / within 5 % | 13.72 % / 0.3003 / 0.7963 | 13.81 % / 0.3003 / 0.8163 | 10.56 % / 0.2765 / 0.6805 | 10.57 % / 0.2765 / 0.6805 |
| **model_err_pct** (row model_match, at most 20) | 10.16 | **12.31** | 41.92 | **41.92** |
| settle_spe_ps (last 16 cycles, the tail) | 10.634 | 10.534 | 21.858 | 21.660 |
| run_settle_cpu_s | 926.9 (CI, quiet machine) | 1129.8 (loaded) | 926.6 (CI) | 1163.4 (loaded) |

REF - FB (ps) over the first 0.3 us, at the REF edges nearest each time (run K's step at 0.3 us, f1's at
0.24 us; f1 holds C1 until 0.15 us):

| ns | 3 | 23 | 43 | 63 | 83 | 103 | 123 | 143 | 163 | 183 | 203 | 223 | 239 | 243 | 263 | 283 | 299 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run K tt | -5.28 | -20.62 | -24.45 | -23.42 | -19.28 | -13.90 | -8.64 | -4.17 | -0.58 | 2.22 | 4.18 | 5.54 | 6.32 | 6.49 | 7.18 | 7.69 | 8.02 |
| f1 tt | -0.04 | 9.22 | 9.35 | 7.62 | 7.81 | 8.12 | 8.21 | 8.16 | 8.12 | 8.09 | 8.05 | 8.02 | 8.00 | -192.05 | -173.12 | -142.74 | -115.42 |
| run K ss | -6.44 | -27.45 | -29.35 | -24.72 | -16.02 | -5.89 | 3.47 | 10.81 | 15.84 | 18.68 | 19.87 | 20.05 | 19.83 | 19.75 | 19.36 | 19.09 | 19.04 |
| f1 ss | -0.15 | 21.37 | 22.57 | 17.83 | 17.37 | 18.21 | 18.54 | 18.48 | 18.46 | 18.46 | 18.47 | 18.46 | 18.46 | -181.50 | -158.00 | -119.73 | -86.81 |
| run K ff | -17.30 | -120.27 | -136.37 | -116.92 | -86.08 | -59.01 | -40.06 | -27.66 | -19.25 | -13.03 | -8.25 | -4.38 | -1.88 | -1.34 | 0.90 | 2.65 | 3.70 |
| d1 ff (scratch form d1, hold to 302 ns) | -0.04 | 2.15 | 2.60 | 2.03 | 2.29 | 2.42 | 2.24 | 2.26 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.25 | 2.26 |

Reading:
- The start is settled at both corners: 0.14 and 0.04 ps from the balance, 0.007 and 0.000 ps a cycle,
  against run K's 0.90 and 0.82 ps, 0.111 and 0.056 ps a cycle.
- **model_match at ss does not move with the start: 41.92 % before and after.** The settling run at ss
  still dips twice, 9.48 % at 0.195 us and 8.99 % at 0.359 us (run K: 9.71 and 9.05 %), where the model
  dips once (10.57 % at 0.277 us); the deepest point stays the first, so the time figure (0.195 against
  0.277 us, 41.9 %) sets model_err_pct. The start took 0.23 points off the first dip and 0.06 off the
  second. The double dip is the settling run's own dynamics, not its start (h-osc's part: the oscillator's
  port and lag).
- At tt model_err_pct rose from 10.16 to 12.31 %: the settling run's undershoot fell from 15.27 to 14.41 %
  and its 5 % time from 0.763 to 0.727 us (run K's pre-step mean sat 0.9 ps under the balance and still
  climbed 0.11 ps a cycle, a trend that adds to the step's undershoot), while the model's 5 % time moved from
  0.796 to 0.816 us (its own start: the model runs 60 cycles from its preset before the step now, 75
  before; its lock_err before the step 3.01 against 2.64 ps). The worst figure is the 5 % time (12.3 %).
- The run's last 16 cycles (settle_spe_ps) are still 2.5 ps (tt) and 3.2 ps (ss) above the balance.
- **The model does not start settled either** (model_traj.txt of each run, keelo_model --locked): from its
  preset at REF - FB = 0 it swings to -3.1 ps at 150 ns and back, and over the 16 cycles before the step
  it still drifts +0.025 ps a cycle at tt (step at 0.24 us; +0.031 with the step at 0.3 us in run K) and
  +0.005 at ss; its mean there is -2.84 ps against -2.41 ps at 0.3 us. Moving the step earlier therefore
  moved the model's own figures (its 5 % time at tt, 0.796 to 0.816 us). model/ is not this part's; the
  model's start is left to the model's owners (noted in the report).

### ff, the chosen start to just after the step (runs f1_ff and g07_ff, 05:59 to 06:08 UTC)

`KEELO_SETTLE_US=0.02 python3 harness.py ff f1_ff` (the chosen form), and the same with the phase loop's
gain at 0.7 (`H_GAIN=0.7`, run g07_ff), each beside the whole bench's settling run of section 6:

| run | bal (ps), drift | pre (ps), drift | settle_start_ps | CPU s (260 ns) |
|---|---|---|---|---|
| f1_ff (gain 1.0) | 2.345, +0.008 | 2.256, +0.004 | -0.089 | 197 |
| g07_ff (gain 0.7) | 2.354, +0.032 | 2.413, -0.000 | +0.059 | 234 |

At ff the pump's current at T = 6 is 68 uA (model_cal_icp_ua in run K) against the trim's nominal 56 uA,
so the hold's phase loop takes 1.2 of a cycle's error a cycle at gain 1.0 (0.83 at ss, 1.03 at tt). In the
hold REF - FB still wobbles by about 0.1 ps (a period of 40 to 60 ns, both gains) at 150 ns, and the free
loop keeps whatever the hold left within that: the balance is read to about 0.1 ps at ff (d1_ff, held to
302 ns: 2.265 ps). The start passes at ff with either gain; the gain stays at 1.0.

## 5. Cost

The settling run simulates 1.44 us in place of 1.5 us. Side by side at ss (05:42:31 to 05:47:07 UTC,
build/settle/cpu_old_ss and cpu_new_ss: run K's settle.sp and f1_ss's settle.sp, each cut to its pre-step
part, `ngspice -b`, /usr/bin/time):

| deck | simulated | CPU s (user + sys) | CPU s a ns |
|---|---|---|---|
| run K's start (0 to 0.30 us) | 300 ns | 274.0 | 0.913 |
| the settled start (0 to 0.24 us: hold, free loop) | 240 ns | 216.9 | 0.904 |

The hold costs what the free loop costs a nanosecond; the step is taken 60 ns earlier, and the part after
it is the same deck (no breakpoint of the hold's windows after 154 ns), so the settling run costs about
57 CPU-s less at ss on this loaded machine: about 4 % of its CPU, about 39 CPU-s a corner at run K's
0.62 CPU-s a ns. The bench's other runs are unchanged. A CI run was not made.

## 6. The whole loop bench at ss (this branch)

`signoff sim signoff/keelo.toml loop --corner ss --out build/settle/loop_ss` on this branch (commit 65f0970's
bench/loop.py and keelo.toml), 2026-12-24 05:47:21 to 06:30:11 UTC (42.8 minutes wall), beside this
helper's scratch ff runs (section 4) and the other helpers' runs (load 7 to 8). signoff exited 1: row
model_match missed. Figures measured by the bench, against CI run K's ss corner (same band 7, trim 5,
preset 0.56921 V, FB rise 61.2 ps):

| figure | run K (CI, quiet machine) | this run |
|---|---|---|
| settle_bal_ps / settle_bal_drift_ps | | 18.507 / -0.0099 |
| settle_pre_ps / settle_drift_ps | (19.327 / -0.056, section 1) | 18.465 / -0.0000 |
| **settle_start_ps (row settle_start, -0.5 to 0.5)** | | **-0.043, met** |
| settle_scatter_ps (row, at most 1) | 0.006 | 0.000 |
| settle_vlock_off_mv | | 0.338 |
| settle_vbpa_v / pre_vbpa_v | 0.49545 / 0.49547 | 0.49537 / 0.49547 |
| settling run: undershoot / its time / within 5 % | 9.71 % / 0.1948 / 0.6468 us | 9.48 % / 0.1948 / 0.6588 us |
| model: undershoot / its time / within 5 % | 10.56 % / 0.2765 / 0.6805 us | 10.57 % / 0.2765 / 0.6805 us |
| **model_err_pct (row model_match, at most 20)** | 41.92 | **41.92, missed** |
| settle_spe_ps (the run's last 16 cycles) | 21.858 | 21.660 |
| the transistor run's REF laid at | 21.86 ps (the tail) | 18.47 ps (the 16 cycles before the step) |
| lock_err_ps (rows lock_*, at most 25) / spe_ps | 20.85 / 20.13 | **18.74 / 18.26** |
| ratio / power_mw / sign / first_corr_ps | 31.99926 / 17.757 / 1 / 186.5 | 32.00043 / 17.757 / 1 / 187.0 |
| run_settle_cpu_s | 926.6 | 1155.0 (loaded) |
| run_main_cpu_s / run_blocks_cpu_s | 550.8 / 549.0 | 616.0 / 748.0 (loaded) |
| run_total_cpu_s | 2404.6 | 3023.0 (loaded) |

- The settled start holds in the bench: -0.043 ps from the balance, no drift; the settling figures equal
  the scratch run f1_ss's to the last digit (same start), and model_match at ss stays at 41.92 %.
- The transistor run, now laid at the balance that the settling run holds before its step (18.47 ps in
  place of the tail's 21.86), reads lock_err 18.74 ps against 20.85 in run K: 2.1 ps less, 6.3 ps under
  the limit of 25. Its own spe_ps (18.26) sits 0.2 ps from the lay; in run K it sat 1.7 ps under it, the
  transistor run's 16 cycles moving off a lay 3.4 ps above the balance.
- CPU: every run of this bench took 1.1 to 1.6 times its run K figure on the loaded machine, settle
  included (1.25); section 5's side-by-side pair is the cost figure for the change.

## 7. Not run

- The chosen start at ff with the step and model_compare (only to 20 ns after the step, section 4); the
  whole loop bench at tt and ff; a CI run; mismatch samples.
- loop_long.py takes settle()'s return as the balance, now the pre-step mean: not rerun.
- The cost after the step: the new deck's idle B-sources after the hold were not timed on their own; the
  whole settling run at ss took 1155.0 CPU-s here against f1_ss's 1163.4 (both loaded), run K's 926.6 (CI).
- README's sentence on the settling run ("the pump's follower state and the REF - FB balance from the
  last 16 cycles of the settling run") is now out of date; README was left to the coordinator.
