# The loop bench on the model's calibration: one script for the model and the loop

Date: 2026-12-23, 22:37 to 00:50 UTC. Helper "loop", branch h-loop. This record covers the first ngspice
runs of the loop bench after it took band, trim and the VCTRL preset from the model's run of the logic
(architecture, "Model": one script, two benches; the issue "Calibration that fails safe, faults 1 and 2
back, one script for model and loop, and CI within budget", section 4), the pfdcp bench on the shared
oscillator deck, and the read-only partial judge of the long run. Figures are measured by the benches;
the machine was shared throughout (load average 6 to 10 on 8 cores: two long runs, four other helpers),
so wall times are loaded times; CPU times are each run's own.

## What changed in the bench (commits 3071064, 35569f3, a66fe93, 0858ab6)

- The loop bench no longer chooses its band. `model_cal` runs bench/blockfit.py's extract() at the corner
  (the model bench's block decks, 40 ngspice runs, two at once) and keelo_model's cold start at 8.0 GHz
  (REF 250 MHz, P = 8) on those figures: the logic's band search, trim and lock. Its band, trim and lock
  voltage are the transistor runs' band, trim and first VCTRL preset. cal_fail, a model that does not
  lock, or a lock voltage outside 0.30 V to VDD - 0.30 V fails the bench. The bench's own settled
  oscillator (osc, cal_kvco) then checks that the model's band reaches 8.0 GHz inside the window.
- model_compare takes the pump, PFD, divider, R1 and C1 of that same extract (measured once). From
  35569f3 it carries the extract's parameter file through line by line and replaces only the osc lines
  (the settling run's fitted curve on its one band) and c2 (VCTRL with the pump and no oscillator), so
  any item the model helper adds to the extract (clamp_couple, osc_settle_en, osc_settle_sw) reaches
  keelo_model unfiltered. On the tt run's own files the new file gives model_err_pct 10.1679, the same
  as the bench's (the new file adds only the clamp items, which a run from lock does not use).
- One oscillator deck, bench/oscdeck.py, for the loop and pfdcp benches.
- bench/loop_long.py: ngspice's stderr in a file of its own; the balance before the step printed
  (cmp_final_balance_ps, keelo_model's final value); `--partial DIR [OUTDIR]` reads DIR only.

## 1. The loop bench at tt

Command (worktree /work/wt/loop, commit d436cad: 3071064 merged with main 2b4c4dd):

    signoff sim signoff/keelo.toml loop --corner tt --out build/loop_tt

The first start (22:37:17) failed at once, as it must: "keelo_meas is missing; run make meas first" (a
new worktree has no build). After `make meas model-build` the run went from 22:37:56 to 23:15:12 UTC:
37.3 minutes wall, run_total_cpu_s 2211 (36.9 CPU-minutes: every ngspice run, the model and keelo_meas).
Every row of the bench was met.

### Where the band and trim came from

| step | figure |
|---|---|
| extract (40 runs, 2 at once) | 275 s wall, 406 CPU-s; band 7 at VMID 8.04573 GHz, band 8 7.96489 GHz |
| keelo_model cold start (model_cal.log) | band 8, trim 5, KCOUNT 27, lock voltage 0.708896 V, Kvco 324.44 MHz/V, Icp 52.96 uA, f_lock 7.99999 GHz, lock in 58.39 us |
| the bench's settled oscillator, band 8 (osc, 150 ns) | 7.96457 GHz at VMID (0.32 MHz from the extract's point), -0.010 MHz between its last two windows, 1498 mVppd, common mode 0.4218 V |
| cal_kvco (VMID -+ 0.15 V, 150 ns each) | Kvco 344.66 MHz/V; the settled curve gives 8.00065 GHz at the model's lock voltage (+0.65 MHz); band 8 spans 7.850 to 8.057 GHz over 0.30 to 0.90 V; its own lock voltage 0.7069 V (2.0 mV from the model's); the plan's trim would also be 5 |
| pre runs (whole PLL, pump off) | 4 runs: 7.98896, 7.99757, 7.99929, 7.99974 GHz at VZ 0.70890, 0.75013, 0.75704, 0.75882 V; whole-PLL Kvco 286.9 and 255.9 MHz/V (inside x0.5 to x2 of 344.7); the whole PLL runs 16.37 MHz below the oscillator deck |

The model chose band 8, not band 7 as the old bench did. The logic keeps the neighbour with the least
|count - 2048| ("keelo_ctrl: the loop's logic", "Sequencer (as built)"), and on settled figures band 8 is the nearer: 35.1 MHz below 8.0 GHz
against band 7's 45.7 MHz above. The old bench's band search read 7 ns runs from the kick, before the
oscillator settles (record "model_match: the settling run's numerics, the bisection of the comparison,
and the loop bench's cost", section 4: -6.6 MHz in the first 10 ns), and chose band 7 at
8.0333 GHz. So the transistor loop now locks on band 8 at VZ 0.760 V instead of band 7 at about 0.52 V.

The model's lock voltage (0.709 V) is 50 mV under the whole PLL's (0.759 V): the extract's and the
bench's oscillator decks load the tank with cmldiv2 A alone, and the whole PLL runs 16.4 MHz slower
(run E had -17.6 MHz on band 7). The pre runs absorb it; it is within the window.

### A true operating point

No log of the run holds "Transient op started" (11 operating points needed dynamic gmin stepping, and
each completed); every probe oscillated (swing 1498 mVppd in osc; the pre runs' swing check passed);
every frequency is inside 7 to 9 GHz; the oscillator's last two windows agree within 0.01 MHz; VCTRL sat
-0.33 mV off VZ in pre_main (limit 0.5 mV) at 7.99973 GHz (limit 0.3 MHz off); the settling run's VZ
settled at 0.75993 V against the preset 0.75882 V (limit 5 mV) and its VBPA at 0.54316 V against
0.54413 V in the pre run (limit 5 mV).

### Figures against CI run J at tt

| figure | CI run J, tt (band 7, T = 5, VZ about 0.52 V) | this run (band 8, T = 5, VZ 0.75882 V) | row limit |
|---|---|---|---|
| lock_err_ps (lock_tt) | 5.66 | **8.97** | <= 25 |
| spe_ps (transistor run) | | 7.74 | |
| ratio (loop_ratio) | 31.9992 | **31.99875** | 31.99 to 32.01 |
| sign (loop_sign) | 1 | 1 | 1 |
| power_mw (power) | 23.02 | **23.00** | <= 36 |
| model_err_pct (model_match) | 5.72 | **10.17** | <= 20 |
| settle_scatter_ps | 0.001 (model_match record, section 8) | 0.030 | <= 1 |
| settling run: undershoot / its time / within 5 % | 12.39 % / 0.283 us / 0.655 us | 15.27 % / 0.295 us / 0.763 us | |
| model: undershoot / its time / within 5 % | 12.35 % / 0.272 us / 0.692 us | 13.72 % / 0.300 us / 0.796 us | |
| settling run's balance (settle_spe_ps) | about 6.7 (the long tt run's start on the same netlist: 6.73) | 10.58 | |
| first_corr_ps | | 197.2 | |
| run times: settle / main (wall s) | | 994 / 580 | |

Run J's settling-run figures are those of the model_match record, section 8 (the vb pump at tt), whose
lock, ratio, power and model_err figures runs I and J repeat. Why each figure moved:

- lock_err_ps 5.66 to 8.97 ps: the operating point. The PFD and pump's balance moves with VCTRL: at VZ
  0.76 V it is 10.6 ps in the settling run (7.7 ps in the transistor run's 16 cycles) against about
  6.7 ps at 0.52 V (the long tt run's settling run on the same netlist).
- ratio 31.9992 to 31.99875: the transistor run started 0.27 MHz under 8.0 GHz (pre_main, inside the
  0.3 MHz start tolerance) and had not pulled in fully within the 16 cycles; -39 ppm, inside the row.
- power: unchanged within 0.1 % (the band changes only the bank's switches).
- model_err_pct 5.72 to 10.17 %: the settling run's undershoot grew more (12.39 to 15.27 %) than the
  model's (12.35 to 13.72 %) at the new operating point; the undershoot sets the figure (10.2 %), the
  times agree within 1.9 % and 4.4 %. Of the bench's own changes, the pump's curves are now the
  extract's (codes 0, 4 and 15 over VCTRL, T = 5 interpolated by the model) instead of T = 5 measured
  over VCTRL: with T = 5 measured at 0, 0.15, 0.30, 0.60, 0.7588, 0.90, 1.05 and 1.20 V (one pump .op
  deck, build/cmp_tt; Icp at 0.7588 V 53.28 against the model's interpolated 53.50 uA) keelo_model gives
  9.77 % on the same trajectory. So 0.4 point comes from the interpolation and the rest from the
  operating point. Why the transistor settling run undershoots more at 0.76 V than the model was not
  looked into (the pump's late charge is largest towards VDD - 0.30 V, the pumpstep bench's worst point;
  a pumpfit run at 0.76 V would tell).

## 1b. The loop bench at ss: model_match missed

Because the bench's band and trim now follow the logic at every corner, the same bench was also run at
ss (commit a66fe93, which only splits one printed figure in two):

    signoff sim signoff/keelo.toml loop --corner ss --out build/loop_ss

23:21:27 to 23:52:14 UTC, 30.8 minutes wall, run_total_cpu_s 2047 (34.1 CPU-minutes). True operating
point as at tt (no transient fallback; osc 0.004 MHz between its last two windows, 1245 mVppd; pre_main 7.99995 GHz,
VCTRL 0.21 mV off VZ; the settling run's VZ 0.57040 V against 0.56921 V, VBPA 0.49546 against 0.49547 V).

| figure | CI run J, ss (band 7, T = 4, the old bench's trim) | this run (band 7, T = 5, the logic's trim) | row limit |
|---|---|---|---|
| model_cal | | band 7, T = 5, KCOUNT 27, lock voltage 0.52908 V, Kvco 410.19 MHz/V, Icp 43.04 uA, f_lock 8.00000 GHz |
| the bench's own view | | settled Kvco 382.66 MHz/V, the plan's trim 4 (osc_trim), the settled curve 8.00071 GHz at the model's lock voltage |
| preset VZ / whole PLL against the oscillator deck | 0.5692 V (run E) / -16.5 MHz | 0.56921 V / -16.48 MHz (3 pre runs) | |
| lock_err_ps (lock_ss) | 20.85 | 20.85 | <= 25 |
| ratio / sign / power_mw | 31.9993 / 1 / 17.72 | 31.99957 / 1 / 17.74 | |
| settle_scatter_ps | | 0.005 | <= 1 |
| settling run: undershoot / its time / within 5 % | 10.79 % / 0.339 us / 0.731 us | 9.74 % / 0.195 us / 0.647 us | |
| model: undershoot / its time / within 5 % | 11.08 % / 0.300 us / 0.732 us | 10.56 % / 0.276 us / 0.680 us | |
| **model_err_pct (model_match)** | 11.32 | **41.92: missed** | <= 20 |

The old bench's start on the same netlist is on record in the long ss run's long_state.json (old
bench, started 23:02): band 7, T = 4, VZ 0.56919 V, balance 21.9 ps. The band is the same; the trim is not: the logic trims by the measured count (T = 5, Icp 43.3
uA at 0.57 V), the old bench by the plan's Icp x Kvco with a nominal 4 uA unit (T = 4, 40.0 uA). With
T = 5 the settling run's step response at ss has two dips of nearly equal depth (REF - FB about the
balance before the step, as a share of the step, from settle_traj.csv): -9.72 % at 0.199 us, back to
-8.49 % at 0.279 us, a second dip of -9.06 % at 0.359 us. The model has one top, -10.55 % at 0.28 us.
The deepest point is the first dip here; in run J (T = 4) it was the second (0.339 us). Its time carries
the figure: 0.195 against 0.276 us is 41.9 %; the undershoot (8.4 %) and the 5 % time (5.2 %) are within the limit. The
settling run also runs ahead of the model early on (-3.2 % at 0.139 us against the model's +0.8 %), as
the model_match record found for the f1 pump at ss (section 7). Nothing was changed for it: no limit or
gate is eased, and the bench's trim is the logic's by design. It is a finding for the model and the pump
(the transistor loop's second dip at ss, which the model does not show; not looked into), and for
signoff/pending.

## 2. pfdcp on the shared oscillator deck

`--samples 1` is refused by signoff ("--samples 0, or 2 or more"; 0 leaves the row out), so two
samples were run on each side, one ngspice process at a time:

    signoff sim signoff/keelo.toml pfdcp --corner tt --samples 2 -j 1 --out build/pfdcp_tt2

in /work/wt/loop (22:48:59 to 22:57:39, 6.6 CPU-minutes) and in a detached worktree of main 2b4c4dd at
/tmp/loop-main (23:05:38 to 23:12:39, 5.8 CPU-minutes; removed after).

| | branch h-loop | main 2b4c4dd |
|---|---|---|
| spec/values.csv (spur, spe at six points, spe_3sigma) | identical | identical |
| command.log figures, sample 1 and sample 2 (103 lines each, run_* times left out) | identical | identical |
| spur, two samples (dBc) | -69.24, -67.26 | -69.24, -67.26 |
| spe, 12 values (ps) | -16.026 to 10.206 | -16.026 to 10.206 |
| spe_3sigma (ps) | -12.168 to 23.661 | -12.168 to 23.661 |

The decks differ only in text: the kick source's name (ik against ikick), the .ic presets on three lines
instead of one, 0.600000 against 0.6, two comments. The oscillator waveforms agree at every time point
(the same steps) within 8e-11 V in sample 1 and 4.4e-9 V in sample 2 (rounding in ngspice's sums), the
ripple run's bit for bit. bench/pfdcp.py is unchanged by this helper beyond commit 3071064.

## 3. loop_long.py --partial on the running long run (read-only)

    python3 bench/loop_long.py --partial /tmp/keelo-long-tt/build/loop_long/tt/spec/loop_long/tt build/partial_tt3

That run (started 23:03:02 UTC) is the old loop_long.py with the old band search: band 7, T = 5, VZ
0.52167 V, the settling run's balance 6.73 ps. The folder's listing (names, sizes, times) was taken before
and after: unchanged but for the running long.raw. At 23:23, 0.2284 us on disk (0.1204 us after the step):

| figure | value |
|---|---|
| lock_err_ps / spe_ps / ratio / power_mw / sign (16 cycles before the step) | 6.555 / 6.129 / 31.9993 / 23.015 / 1 |
| cmp_final_balance_ps (the balance before the step: the comparison's final value) | 6.072 |
| final_spe_ps (the last 16 cycles on disk, for the record) | -49.69 |
| model comparison | not yet: keelo_model needs 40 cycles after the step (0.16 us); one figure missing, said so |

Again at 23:27 (build/partial_tt4; listing again unchanged), 0.2945 us on disk (0.1865 us after the
step): the same lock figures and cmp_final_balance_ps 6.072 ps; the comparison now runs on what is on
disk: long_undershoot_pct 14.50 at 0.1835 us, model_undershoot_pct 8.31 at 0.1843 us, model_err_pct 42.7.
These are not figures: the run's top is at the last point on disk (the undershoot is still growing,
and the model's trace ends there too), so they only show that the judge runs. The final value is the
balance before the step: from the judge's long_traj.csv, the mean of REF - FB over the 17 REF edges in
the 16.5 cycles before the step is 6.07244 ps, and the undershoot computed about it by hand, 14.4961 %
at 0.183491 us, is keelo_model's long_undershoot_pct to the last digit.

Without OUTDIR the judge's files go to a new folder under /tmp; with OUTDIR equal to the run's folder it
refuses; a folder without long_state.json fails before any folder is made (0858ab6).

## What was not run

- The loop bench at ff; the model bench; make loop-long with the new bench (the long runs in
  /tmp/keelo-long-* are the old bench's); a pumpfit run at the new operating points.
- No CI run. CI's next run will read model_match at ss as missed (41.92 % here), unless the model or the
  pump changes first.

## Cost

The bench now runs the extract (406 CPU-s at tt, 376 at ss, 40 ngspice runs, two at once) in place of
the 4-run band search (about 16 s) and model_compare's own pump, PFD and divider decks: 36.9 CPU-minutes
at tt and 34.1 at ss on the loaded machine (run J: 94.4 CPU-minutes for the three corners, about 31.5 a
corner). The model bench runs the same extract at the same corners; benches share no files.
