# The oscillator's VCTRL port: its charge, the lag of its frequency, and what the loop sees (issue 19, part A, items 2 and 3; design review T-1)

Helper h-osc, branch h-osc, 2026-12-24 04:39 to 07:05 UTC. The machine was shared with the other helpers
of issue 19 (load 6 to 12 on 8 cores); at most two of this helper's ngspice processes ran at once. Every
run folder below is under /work/wt/osc/build/h-osc/ (not committed: waveforms). CPU figures are each
ngspice run's own (wait4, or /usr/bin/time), so the load moves them by up to about 30 % (the same
osc_port deck took 79 CPU-s at 04:56 and 58 CPU-s at 05:07 with identical figures).

The question (runs/loop-long.md section 6): the loop with every block on transistors (tt, vb pump, band 8,
T = 5) turned more slowly than the model (REF - FB 0.1 us after the step: -81.7 against -43.7 ps),
undershot deeper and later (17.43 % at 0.363 us against 13.30 % at 0.304 us) and kept 5.4 % of the step
at 0.8 us, while the settling run (behavioural oscillator with no load on VCTRL) sat between (15.27 % at
0.295 us). Suspects named there: the oscillator's charge on VCTRL and a lag or frequency-dependent gain of
the frequency behind VCTRL.

## 1. Scratch: the port at tt, long enough to see every slow part (04:46 to 04:53 UTC)

Deck (scratch, build/h-osc/scratch/mk.py; header and cells from the model bench's tt folder of section 6, before):
blockfit's oscillator deck (bias with its mirror gate PG held at the core's operating point 0.683739 V,
vco + coil + cmldiv2 A, the tank's only load), band 8 (the band nearest 8.0 GHz at VDD/2: 7.96489 GHz),
from the tank's running common mode 0.4245 V and tail node 0.895 V (.ic) and the 0.4 pC kick; VCTRL from
an ideal source, 0.600 V stepped to 0.605 V at 250 ns (100 ps edge), run to 850 ns, 2.5 ps steps, trap;
a twin without the step (`tt_flat`) run beside it, so that the start's own drift and the numerics cancel
in the difference. Two ngspice processes, 5:58 and 5:39 wall, 358 and 339 CPU-s.

The twin alone settles with a time constant of about 35 ns: 7.964896 GHz at 26 ns, 7.964599 at 98 ns,
7.964549 at 171 ns, then 7.964542 +- 0.000002 GHz from 219 ns to 850 ns (32-cycle windows).

The frequency change, stepped less twin, 2 ns windows (REF - FB is not involved: the oscillator alone):

| after the step (ns) | 1 | 3 | 5 | 9 | 13 | 21 | 29 | 41 | 61 | 81 | 101 | 141 | 221 | 301 | 421 | 501 | 581 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| df / dV (MHz/V) | 320.6 | 338.9 | 345.0 | 352.3 | 358.3 | 362.4 | 364.7 | 365.5 | 371.0 | 369.3 | 372.5 | 371.7 | 371.4 | 371.6 | 372.4 | 373.4 | 372.0 |

- Most of the change follows VCTRL at once (the first 2 ns window, which holds the 100 ps edge, gives
  0.86 of the final), the rest within about 60 ns: one exponential fitted over 100 ns gives 369.4 MHz/V
  with a lagged share of 0.123 and 10.3 ns (rms misfit 2.1 MHz/V); over 500 ns 371.8 MHz/V, 0.115 and
  14.5 ns (1.4 MHz/V). The shape has two parts (a few ns: the varactor gates' 21 kohm with their 300 fF
  couplings; then some 20 to 40 ns: the taps' 19 ns filters and their slow mode).
- **No slower part**: from 100 ns to 600 ns after the step df/dV stays at 371.5 +- 1.0 MHz/V (0.3 %). The
  frequency behind VCTRL has nothing with a time constant of 0.1 to 0.5 us; the long run's 0.3 us tail does
  not come from the oscillator (section 9: it is the filter zero's tail, which the model has).
- Kvco at the loop's frequencies (1 MHz, 160 ns) is the settled local slope (371.7 MHz/V at 0.6025 V here);
  it differs from the settled curves the loop bench and the model use: the loop bench's parabola through
  the settled points at VDD/2 and VDD/2 +- 0.15 V gives 344.66 MHz/V at VDD/2 (the same band, runs/loop-long.md
  section 6) and the model's LC law 341.8 MHz/V (keelo_model --locked 8,5,0.6 on the model bench's tt
  figures): the real curve is steeper at VDD/2 than either (sections 2 and 8).

The charge through VCTRL's source, stepped less twin, its mean over whole cycles in 2 ns windows, a volt:

| after the step (ns) | 0.5 | 2 | 5 | 12 | 20 | 40 | 60 | 100 | 200 | 300 | 400 | 580 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C (pF) | 0.217 | 0.221 | 0.227 | 0.230 | 0.231 | 0.231 | 0.224 | 0.216 | 0.190 | 0.167 | 0.140 | 0.097 |

- 0.217 pF at once, 0.231 pF once the gates have settled (20 ns): the running port's charge a volt. The
  AC deck's difference of C2 with and without the oscillator was 0.771 - 0.551 = 0.220 pF at tt (band 7,
  the oscillator at its DC operating point, not running): within 5 % of the running port's, by chance of
  the operating point.
- After 40 ns the charge falls off linearly: the port leaks (5.9 nA from VCTRL before the step, its change
  0.27 uS here); a conductance of that size on VCTRL has a time constant with C1 of about 60 us and no share
  in the loop's dynamics (a static 0.5 ps of REF - FB at most). The model leaves it out (stated in the
  parameter file).

## 2. Scratch: the port at the lock voltage, tt (04:53 to 04:56 and 05:12 to 05:14 UTC)

The same deck at VCTRL 0.709 V (the model's lock voltage at tt, band 8) stepped to 0.714 V at 150 ns, run
to 260 ns, with its twin (110 and 105 CPU-s), and blockfit's osc_port deck (section 3) moved to 0.749 V ->
0.769 V about the loop bench's real preset, 0.75881 V (05:12 to 05:14 UTC, 59 CPU-s; build/h-osc/scratch/port_tt_0759):

| VCTRL (tt, band 8) | local Kvco, settled (MHz/V) | share at once | lag (ns) | port C (pF) | the loop bench's parabola there | the model's LC law there |
|---|---|---|---|---|---|---|
| 0.6025 (twin) | 371.8 | 0.885 | 14.5 | 0.231 | 344.7 (at 0.600 V) | 341.8 (at 0.600 V) |
| 0.600 (osc_port deck) | 375.0 | 0.894 | 18.4 | 0.234 | 344.7 | 341.8 |
| 0.7115 (twin) | 300.3 | 0.899 | 10.9 | 0.200 | 317.3 | 324.5 (324.4 at the model's lock voltage, 0.709 V) |
| 0.759 (osc_port deck) | **256.1** | 0.932 | 16.7 | 0.187 | 305.7 (the comparison model's 0.1 V grid of it: 308.2) | 195.5 |

(The parabola's slopes from the loop bench's settle.sp of section 5, whose parabola is the same band's
settled points; the model's from keelo_model --locked 8,5,V on the model bench's tt figures, section 6,
before: its LC law is piecewise linear in S between points at 0.45, 0.60, 0.75 and 0.90 V, so its slope is
324 MHz/V all through 0.60 to 0.75 V and 196 MHz/V above 0.75 V.)

The tuning curve bends more steeply than the three settled points' parabola: at the real lock point of
the tt loop (0.759 V) the oscillator's own slope is 256 MHz/V.

## 3. The block deck: bench/blockfit.py, Corner.osc_port and port_fit (the model bench's and the loop bench's extract)

`osc_port_b<BB>`: the oscillator points' deck (bias with PG held, vco + coil + cmldiv2 A) on the band
nearest 8.0 GHz at VDD/2, started from that point's running common mode and tail node (the task waits for
every VDD/2 point: Pool now takes a list of parents); VCTRL from a source at VDD/2 - 10 mV, stepped to
VDD/2 + 10 mV at 60 ns (100 ps edge), run to 160 ns, 2.5 ps steps. A step symmetric about VDD/2, so that its
frequency change is the curve's slope at VDD/2 to second order (the curve bends by about 12 % of its slope
in 0.1 V: section 2), and 20 mV so that the start's remaining drift (about 0.2 MHz over the 100 ns after the
step) is small against the step's 7.5 MHz. port_fit: 16-cycle windows (2 ns); the start's drift fitted
before the step (f_inf + A exp(-t / tau_d) over 20 to 60 ns) and taken off after it; df = dV kvco (1 - a
exp(-t / tau)) by least squares over every window after the step; the charge into VCTRL (the source's
current integrated) as its mean over the same windows, a line through the last 20 ns before the step (the
port's leakage) and one from 10 ns after it to the end: c is the step between the lines at the step,
divided by dV. Written to the parameter file as `osc_port <c> <a> <tau>` with the fit's figures as comments,
and printed by the model bench (osc_port_c_pf, osc_port_fast_share = 1 - a, osc_port_lag_ns, c2_pf,
c_vctrl_pf).

Checked against the twin of section 1 at tt: kvco 375.0 against 371.8 MHz/V (+0.9 %, partly the twin's
slope at 0.6025 V), share at once 0.894 against 0.885, lag 18.4 against 14.5 ns (the two-part shape fitted
by one exponential over 100 against 500 ns), c 0.234 against 0.231 pF.

The deck at the three corners (scratch runs of the deck's own code, build/h-osc/scratch/port_{tt,ss,ff},
04:56 to 05:00 UTC; ss and ff headers written by hand as signoff composes them: mos_ss, res/cap/hbt wcs,
dio_ss, 1.14 V, 125 C; mos_ff, bcs, dio_ff, 1.26 V, -40 C; their oscillator point and bias .op run first;
at tt the deck's figures are the loop bench's extract's to the last digit, section 6):

| corner | band (f at VDD/2, GHz) | osc_port_c_pf (first 2 ns) | osc_port_fast_share | osc_port_lag_ns | kvco, MHz/V (first 2 ns, last 20 ns) | fit rms, worst (MHz/V) | conductance (uS), leakage (nA) | CPU-s |
|---|---|---|---|---|---|---|---|---|
| tt | 8 (7.96094) | 0.234 (0.218) | 0.894 | 18.4 | 375.0 (331.9, 376.2) | 1.7, 6.4 | 0.075, 5.9 | 79 (58 in the loop bench's extract) |
| ss | 7 (8.01259) | 0.222 (0.203) | 0.886 | 11.1 | 415.8 (362.4, 417.9) | 2.4, 10.0 | 0.196, 2.2 | 71 |
| ff | 8 (7.91778) | 0.253 (0.233) | 0.893 | 12.7 | 337.8 (301.4, 338.8) | 1.4, 4.7 | 0.292, 3.2 | 78 |

(ss and ff: band 7 and band 8 taken by hand for the scratch runs; in the bench the deck takes the band
nearest 8.0 GHz, which at ff may be band 7.) At every corner about 89 % of the frequency change follows
VCTRL at once and 11 % within 11 to 18 ns; the port takes 0.22 to 0.25 pF.

## 4. The law in the model and in the settling run

Model (model/params.*, model/loop.*, model/linear.*, model/pll.cpp; model/README.md): item `osc_port c a
tau`. The port's charge sits on VCTRL beside C2 (the filter's law and the linear loop take C2 + c,
Params::c_vctrl), and the frequency follows w = vc - a (vc - x), dx/dt = (vc - x) / tau: the share 1 - a at
once, a with tau. Within a step the loop's VCTRL is A + B t + D exp(-t / tau_f) (the filter's closed form,
or the clamp's), so x, the integral of w and the phase stay closed form (Loop::after); the linear loop's
Kvco becomes Kvco (1 - a + a / (1 + s tau)), the same form as the pump's lag. Settled (x = vc) the
frequency is the settled curve's, so the calibration, band search and lock voltage do not move. c2 in the
parameter file is now the filter and the pump alone (vctrl_ac without the oscillator: at its DC operating
point the oscillator does not run, so the AC deck's oscillator share was not the running port's). A file
without the item (tests/cases/model_params_tt.txt, the logic bench's) reads as no port, with its c2 as
before. Unit tests (model/model_test.cpp, `make test`: 0 failed): VCTRL, C1 and x after a 3 ns UP pulse
and 47 ns against a fine explicit integration of the same equations (1e-15 s steps); the pulse's charge
shared by C1, C2 and the port; the phase the lag costs against the integration (0.2 %); f settled on the
curve; right after a VCTRL step the frequency moved by the share 1 - a; the linear loop's gain unchanged
far below 1 / tau, the immediate share's far above, and less phase margin; the reader refuses osc_port
with two numbers and reads a file without it as no port.

Settling run (bench/loop.py, new function osc_port(), and three lines in settle()): the behavioural
oscillator gets a capacitor c on VCTRL, and its B-source takes w in place of VCTRL: x is a B-source copy of
VCTRL into 1 kohm and tau / 1 kohm (it loads nothing), w = v(vctrl) - a (v(vctrl) - v(oxlag)). model_compare
carries the extract's c2 and osc_port through (the filter with the oscillator on VCTRL, as the bandwidth and
peaking rows), so its own AC deck without the oscillator no longer runs.

**The committed deck: 50 ns and 130 ns** (the cost, section 7). The loop bench's run of section 6 and
the table above used a step at 60 ns and a run to 160 ns. The deck as committed steps at 50 ns and ends at
130 ns; scratch runs of it (build/h-osc/scratch/port_tt_short, port_ff7, port_ss7; 05:20 to 05:26 UTC):

| corner | band (f at VDD/2, GHz) | osc_port_c_pf | osc_port_fast_share | osc_port_lag_ns | kvco (MHz/V) | fit rms, worst (MHz/V) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | 8 (7.96094) | 0.2326 (60/160 ns: 0.2340) | 0.890 (0.894) | 17.9 (18.4) | 376.1 (375.0) | 1.8, 5.8 | 51 (58 to 59 for 60/160 at the same time) |
| ss | 7 (8.01262) | 0.2210 (0.2217) | 0.889 (0.886) | 7.6 (11.1) | 410.3 (415.8) | 1.6, 5.1 | 50 (71) |
| ff | 7 (7.98495, the band nearest 8.0 GHz) | 0.2516 | 0.879 | 10.0 | 339.2 | 1.7, 4.9 | 57 |

The lag's time constant moves most with the window (a two-part shape fitted by one exponential: ss 7.6
against 11.1 ns); its share and the charge within 0.01 and 0.6 %.

## 5. The loop bench at tt with the port (2026-12-24 05:00:17 to 05:49 UTC, commit a530a07)

    signoff sim signoff/keelo.toml loop --corner tt --out build/h-osc/loop_tt

(the deck of section 3 at 60 / 160 ns; the committed 50 / 130 ns came after this run.) Folder
build/h-osc/loop_tt/spec/loop/tt. The extract (model_cal): 822 CPU-s in 42 ngspice runs, 419 s wall at
2 at once, osc_port_b08 58 CPU-s, vctrl_ac (now without the oscillator) 6 CPU-s; c2 0.5513 pF (filter and
pump), osc_port 0.2340 pF, 0.1057, 18.37 ns. The model's calibration and the start are those of run K and
of runs/loop-long.md section 6 (band 8, T = 5, KCOUNT 53, model lock voltage 0.7089 V; the settled
oscillator 7.96457 GHz, -0.010 MHz between its last windows; cal_kvco 344.66 MHz/V; pre runs to VZ
0.75881 V, the whole PLL 16.37 MHz below the oscillator deck; pre_main 7.99973 GHz, VCTRL -0.56 / -0.33 mV
off VZ). The settling run (its behavioural oscillator now with the port: 0.234 pF on VCTRL and the lag,
bench/loop.py osc_port()): 1208 CPU-s (section 7), 95,895 time points; settle_lock_err_ps 8.48,
settle_spe_ps 8.23, settle_scatter_ps 0.010, VZ 0.75992 V (preset 0.75881), VBPA 0.54311 V (pre 0.54413).

| figure (tt, band 8, T = 5, the 200 ps step) | before: run K / runs/loop-one-script.md (no port on either side, C2 0.551 pF in the model) | after (this run) |
|---|---|---|
| settling run: undershoot, its time, within 5 % | 15.27 %, 0.295 us, 0.763 us | **17.47 %, 0.263 us, 0.723 us** |
| model (keelo_model --locked, model_loop_params.txt): undershoot, its time, within 5 % | 13.72 %, 0.300 us, 0.796 us | **15.43 %, 0.272 us, 0.792 us** |
| model's Kvco at VZ (the settling run's parabola), Icp | 308.2 MHz/V, 53.50 uA | 308.18 MHz/V, 53.50 uA |
| C on VCTRL beside C1 in the model | 0.551 pF | 0.5513 + 0.2340 = 0.7853 pF |
| model_err_pct (row model_match: model against the settling run) | 10.17 (K: 10.16) | **11.67** (the undershoot; times within 3.5 % and 9.6 %) |
| settle_lock_err_ps, settle_spe_ps | 10.96, 10.58 | 8.48, 8.23 |
| transistor run: lock_err_ps, spe_ps, ratio, power_mw, sign (first correction) | 8.97, 7.74, 31.99875, 23.00, 1 (197.2 ps) | 6.92, 6.25, 31.99937, 23.00, 1 (197.9 ps) |
| rows at tt as signoff judged them | lock 8.97, model_match 10.16, power 23.00, settle_scatter 0.030 (run K) | lock 6.92, model_match 11.67, power 23.00, settle_scatter 0.010: all met |
| CPU (ngspice runs, the bench's children) | run K: 41.6 CPU-minutes at tt | 3381.6 CPU-s, 56.4 CPU-minutes (settle 1208, main 736, extract 822, osc 111, cal_kvco 100 + 105, pre runs 4 x 54 to 65, pre_main 58) on a machine loaded 6 to 12 (section 7) |

The transistor run is the same netlist and start as run K's (nothing of it changed): its lock error and
balance moved with the settling run's balance, which lays REF (8.23 against 10.58 ps: the settling run's
VCTRL ripple now charges the port's 0.234 pF too, and T-3's drift before its step is not yet taken out).
The settling run now undershoots as deeply as the long run (17.47 % against 17.43 %) but turns at 0.263 us,
where the long run turns at 0.363 us.

## 6. The model bench at tt: bandwidth and peaking with the port's law

    signoff sim signoff/keelo.toml model --corner tt --out build/h-osc/model_before_tt   # 04:39:42 to 04:46:04, commit 335d8d8 (before)
    signoff sim signoff/keelo.toml model --corner tt --out build/h-osc/model_after_tt    # 06:00:53 to 06:07:48, a530a07 + the 50 / 130 ns deck, committed as e957d92 (after)

Measured by the bench, tt (the model's calibration at each target as before: band 10 / 8 / 5, T = 5):

| figure | before (no port; c2 0.7706 pF from the AC deck with the oscillator at its DC point) | after (c2 0.5513 + osc_port 0.2326 = 0.7839 pF; lag 0.1104, 17.88 ns) |
|---|---|---|
| bandwidth 7.8 / 8.0 / 8.2 GHz (MHz) | 3.375 / 3.233 / 3.760 | 3.431 / 3.288 / 3.814 |
| bw_mhz (row bandwidth: the target nearest a limit) | 3.233 (8.0 GHz) | **3.814** (8.2 GHz, now nearer the 5 MHz limit than 8.0 GHz's is to 2) |
| peaking 7.8 / 8.0 / 8.2 GHz (dB) | 1.171 / 1.201 / 1.096 | 1.209 / 1.238 / 1.136 |
| peaking_db (row peaking: the largest) | 1.201 | **1.238** (limit 1.5) |
| 8.0 GHz: fc, phase margin, Kvco | 2.091 MHz, 64.05 deg, 324.44 MHz/V | 2.077 MHz, 62.45 deg, 324.44 MHz/V |
| 8.0 GHz: the 50 ps step's undershoot, its time | 13.45 %, 0.267 us | 14.08 %, 0.259 us |
| relock_us | 1.862 | 1.858 |
| the extract's CPU | 755 s in 41 runs (vctrl_ac 7 s) | 807 s in 42 runs (osc_port_b08 54 s, vctrl_ac 5 s) |

The port's law moves every target's bandwidth up by about 0.055 MHz (1.6 %) and its peaking up by about
0.04 dB: the lag takes 1.6 degrees of phase margin, and the charge on VCTRL is within 2 % of the AC deck's
at tt, so the filter barely moves. Both rows stay met at tt. Not in this: the oscillator's Kvco at the
lock point (section 9), which the bandwidth row takes from the model's LC law (324 MHz/V at tt, 8.0 GHz,
where the oscillator gives about 300).

### 6b. The model bench at ss and ff (06:09:44 to 06:22:51 UTC, commit e957d92)

    signoff sim signoff/keelo.toml model --corner ss --out build/h-osc/model_after_ss   # real 6:22, user 12:33
    signoff sim signoff/keelo.toml model --corner ff --out build/h-osc/model_after_ff   # real 6:52, user 13:31

Measured by the bench, against CI run K (commit 1990151, no port; the model bench's own noise-started
oscillator start can move a trim count between runs: signoff/pending, model_noise_repeat):

| corner | osc_port: c (pF), fast share, lag (ns), kvco (MHz/V), its CPU | c2 + port (pF) | bandwidth 7.8 / 8.0 / 8.2 GHz (MHz) | bw_mhz row: run K, now | peaking row (dB): run K, now | relock (us) | extract CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.2326, 0.890, 17.9, 376.1, 54 s | 0.5513 + 0.2326 | 3.431 / 3.288 / 3.814 | 3.23, **3.81** | 1.20, **1.24** | 1.86 | 807 s |
| ss | 0.2210, 0.889, 7.6, 410.3, 42 s | 0.5543 + 0.2210 | 3.598 / 3.805 / 3.351 | 3.76, **3.80** | 1.00, **1.01** | 2.16 | 757 s |
| ff | 0.2516, 0.879, 10.0, 339.2, 49 s | 0.5363 + 0.2516 | 3.706 / 3.605 / 3.900 | 3.84, **3.90** | 1.35, **1.39** | 1.50 | 816 s |

(The deck's figures at ss and ff are those of its scratch runs in section 3 to the last digit.) Every row
of the model bench stays met; the port's law raises bandwidth by about 1.5 % and peaking by 0.01 to 0.04
dB; at ff the peaking row keeps 0.11 dB to its limit of 1.5 dB.

## 7. Cost

- The deck, as committed (50 / 130 ns): 51, 50 and 57 CPU-s at tt, ss and ff in scratch (section 3), 54, 42
  and 49 CPU-s in the model benches of section 6; 58 to 79 CPU-s for the 60 / 160 ns form, the load's
  spread. vctrl_ac without the oscillator: 4 to 6 CPU-s against 7 with it at tt (section 6's before).
- The loop bench: model_compare's own AC deck without the oscillator no longer runs (the same deck as the
  extract's vctrl_ac now: about 6 CPU-s). The settling run's port (a capacitor, a B source and an RC):
  32,362 time points over its first 0.5 us against 32,320 for the same deck without the port
  (build/h-osc/scratch/settle_noport, 05:49 to 05:56 UTC, 416 CPU-s for 0.5 us; the with-port deck's
  rows from the loop bench's own settle.dat): 0.13 % more, nothing measurable in CPU.
- In CI extract() runs nine times (the model bench and the loop bench at three corners, and fault 2's
  model bench at three corners): about +53 CPU-s each for the deck, -1 for vctrl_ac, -6 in each loop
  corner for the AC deck that went: about +7 CPU-minutes on run K's 502.5 (about 510 of 520). Taken back
  inside the deck: its step at 50 ns and end at 130 ns in place of 60 and 160 (13 % of its CPU, figures
  within 0.3 % of kvco and 0.6 % of the charge at tt, section 3). Not measured: a whole CI run.

## 8. Against the long run (runs/loop-long.md section 6: tt, band 8, T = 5, the same netlist), and a bisect in scratch

model_err against the long run as bench/loop_long.py and keelo_model compute it: the worst of the relative
differences of the undershoot, its time and the time to stay within 5 % of the step about the balance
before the step, the long run as the reference. The long run was not within 5 % by its end (0.80 us after
the step); its judge prints the last point, 0.7995 us, so that column is a lower bound and its
differences are not a fit figure.

| run (tt) | undershoot | its time (us) | within 5 % (us) | model_err against the long run (undershoot, time, 5 %) |
|---|---|---|---|---|
| long run, every block on transistors (reference) | 17.43 % | 0.363 | > 0.7995 | |
| before: the model (loop_long's, no port, C2 0.551 pF) | 13.30 % | 0.304 | 0.792 | 23.7 % (23.7, 16.3, 0.9) |
| before: the settling run (no port) | 15.27 % | 0.295 | 0.763 | 18.7 % (12.4, 18.7, 4.6) |
| after: the model (port: C 0.785 pF, lag 0.106 / 18.4 ns) | 15.43 % | 0.272 | 0.792 | 25.0 % (11.5, 25.0, 0.9) |
| after: the settling run (port) | 17.47 % | 0.263 | 0.723 | 27.6 % (0.2, 27.6, 9.6) |
| scratch: the model, port and Kvco 256 MHz/V at VZ | 17.00 % | 0.328 | 0.912 | 14.1 % (2.5, 9.6, 14.1) |
| scratch: the settling run, port and Kvco 256 MHz/V at VZ | 19.15 % | 0.327 | 0.891 | 11.4 % (9.9, 10.0, 11.4) |

REF - FB less each run's own balance before the step (ps), nearest REF edge; the long run's from its
record's table less its balance 10.32 ps:

| after the step (us) | -0.020 | 0.004 | 0.050 | 0.100 | 0.150 | 0.200 | 0.300 | 0.364 | 0.400 | 0.500 | 0.600 | 0.700 | 0.790 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long run | -0.14 | -200.47 | -156.64 | -91.97 | -33.68 | 1.22 | 31.48 | 34.86 | 34.33 | 28.84 | 22.13 | 15.99 | 10.75 |
| model, no port (scratch: the before case again, 13.73 % at 0.300 us) | 0.11 | -199.70 | -122.31 | -39.87 | -0.68 | 18.67 | 27.45 | 26.05 | 24.54 | 19.83 | 15.67 | 12.43 | 10.26 |
| model, port (the loop bench's) | 0.12 | -199.67 | -133.89 | -43.99 | 2.82 | 24.26 | 30.44 | 27.43 | 25.34 | 19.83 | 15.49 | 12.26 | 10.13 |
| settling run, port (the loop bench's; balance 5.76) | 0.35 | -199.31 | -143.47 | -63.92 | -1.67 | 26.04 | 33.66 | 29.06 | 26.48 | 19.85 | 14.55 | 10.75 | 8.19 |
| model, port, Kvco 256 (scratch) | 0.12 | -199.65 | -143.80 | -62.47 | -12.78 | 16.09 | 33.45 | 33.42 | 31.98 | 26.28 | 20.67 | 16.14 | 13.10 |
| settling run, port, Kvco 256 (scratch; balance 3.69) | 0.54 | -198.66 | -150.76 | -80.25 | -18.97 | 14.70 | 37.55 | 37.43 | 35.72 | 29.06 | 22.27 | 16.67 | 12.89 |

The scratch runs (build/h-osc/scratch): `settle_k256/settle.sp` is the loop bench's settle.sp with the
behavioural oscillator's parabola turned about VZ = 0.75881 V (its frequency there kept) so that its slope
there is 256.06 MHz/V, the osc_port deck's at 0.759 V (section 2), in place of the parabola's 305.71
(one ngspice process, 05:36 to 05:57 UTC, 1237 CPU-s; keelo_meas phase for its trajectory);
`model_k256_params.txt` is the loop bench's model_loop_params.txt with its osc lines from the same turned
parabola (keelo_model --locked 8,5,0.758814, the bench's step, 258.4 MHz/V at VZ on the model's 0.1 V grid);
`model_noport_params.txt` the same file without the osc_port line.

What this shows:
- The port alone (0.234 pF beside C2, 11 % of the frequency 18 ns late) deepens the model's undershoot
  from 13.7 to 15.4 % and the settling run's from 15.3 to 17.5 %, but both turn earlier (0.27 and 0.26 us):
  with the port the depth agrees with the long run and the time does not (model_err 25.0 and 27.6 %).
- The long run turns later because its oscillator's gain at the lock point is lower: at 0.759 V the real
  slope is 256 MHz/V, the parabola's 306 (the settling run's and the comparison model's). With that slope
  both turn at 0.33 us and follow the long run within about 3 ps from 0.3 us on (settling run) and within
  11 ps everywhere (model); the model is then within 20 % of the long run (14.1 %, set by the censored 5 %
  time; 9.6 % on the undershoot's time). The settling run still differs from the long run by more than 5 %
  (11.4 %; 10 % on the undershoot's time, 9.9 % on its depth).
- Part of the settling run's depth is T-3's drift: its balance over the 16 cycles before the step is
  5.76 ps (3.69 ps with Kvco 256) against 8.23 (8.74) ps at its end, 1.2 to 2.5 % of the step on the
  undershoot figure (helper h-settle's part).

## 9. What stays, and the next suspects

- **The oscillator's local Kvco at the lock point** (first): not in the bench yet. The settling run's
  parabola through VDD/2 and VDD/2 +- 0.15 V and the model's LC law between its 0.15 V points miss the
  curve's bend (tt: 256 MHz/V real at 0.759 V against the parabola's 306 (308 on the comparison's 0.1 V grid); 300
  real at 0.71 V against the parabola's 317 and the LC law's 324; 375 real at VDD/2 against 345 and 342).
  A fix: the loop bench's calibration settles the oscillator 10 to 20 mV about the preset (or runs the
  osc_port deck there) and fits the behavioural curve and the comparison's osc lines through it; the model
  bench's LC law needs points closer than 0.15 V about the lock voltages (its bandwidth and peaking rows
  take Kvco from it: at tt band 8 it gives 324 MHz/V at 0.709 V where the oscillator gives 300, and its
  slope steps from 324 to 196 MHz/V at its 0.75 V point, so a lock voltage either side of a point moves
  the rows' Kvco by a third).
  signoff/pending: osc_kvco_lock.
- The whole PLL agrees with the deck's slope: the loop bench's own pre runs (every block on transistors,
  pump off) measured the whole PLL's Kvco as 286.88 MHz/V between VZ 0.70890 and 0.75013 V and 256.20
  MHz/V between 0.75013 and 0.75704 V (pre1_kvco_mhzv, pre2_kvco_mhzv of section 5's run), against the
  osc_port deck's 256.1 MHz/V about 0.759 V: the figure to give the behavioural oscillator and the
  comparison model was already measured by the bench, and not used.
- Then, where the settling run with the local Kvco still differs from the long run (0.327 against 0.363
  us, 10 %; the depth 19.15 against 17.43 %): first T-3's drift before the step in both runs (the settling
  run's balance creeps 5 ps over its run, 2.5 % of the step; helper h-settle's part), then the dividers'
  delay (a fixed 0.2 ns, unlikely to move a 0.3 us time), then the tank's amplitude and tail under VCTRL's
  ripple. The 0.3 us
  tail of the long run is the filter zero's, which the model has (the long run 10.75 ps off at 0.79 us,
  the model 10.1 to 13.1 ps), not a slow node: the oscillator's frequency has no part slower than about
  40 ns (section 1).
- Not run here: the loop bench at ss and ff (so model_match at ss and ff with the port is not measured),
  the long run (the coordinator's), a whole CI run.

## Every run of this record (folders under /work/wt/osc/build/h-osc/, not committed)

| UTC | what | folder | CPU | result |
|---|---|---|---|---|
| 04:39:42 to 04:46:04 | `signoff sim signoff/keelo.toml model --corner tt --out build/h-osc/model_before_tt` (commit 335d8d8) | model_before_tt | 12.5 CPU-min (user), extract 755 s | bandwidth 3.233 MHz, peaking 1.201 dB at tt (section 6) |
| 04:46:32 to 04:52:30 | scratch twin at VDD/2, +5 mV at 250 ns, 850 ns (mk.py; tt_step, tt_flat) | scratch | 358 + 339 s | section 1 |
| 04:53:42 to 04:55:33 | scratch twin at 0.709 V, +5 mV at 150 ns, 260 ns (tl_step, tl_flat) | scratch | 110 + 105 s | section 2 |
| 04:55:30 to 04:56:53 | blockfit's osc_port (60 / 160 ns), tt, band 8 (run_port.py) | scratch/port_tt | 79 s | section 3 |
| 04:57 | the same at ss: **failed** at once (bias_op: "Could not find include file header_ss.spice", a relative path, ngspice runs in the output folder); run again with the full path | scratch/port_ss | 0 s | a scratch mistake, no figure |
| 04:58:02 to 04:59:51 | osc_port (60 / 160 ns) at ss (band 7) and ff (band 8), each after its bias .op and VDD/2 point (run_port_full.py) | scratch/port_ss, port_ff | 16 + 71 s, 25 + 78 s | section 3 |
| 05:00:17 to 05:49 | `signoff sim signoff/keelo.toml loop --corner tt --out build/h-osc/loop_tt` (commit a530a07) | loop_tt | 3381.6 s (run_total_cpu_s) | section 5: every row at tt met, model_match 11.67 % |
| 05:12 to 05:14 | osc_port about 0.759 V, tt (run_port_at.py) | scratch/port_tt_0759 | 59 s | section 2 |
| 05:20 to 05:26 | osc_port at 50 / 130 ns: tt band 8, ff band 7, ss band 7 | scratch/port_tt_short, port_ff7, port_ss7 | 51, 20 + 57, 16 + 50 s | section 3 |
| 05:36:01 to 05:56:43 | the loop bench's settle.sp with Kvco 256 MHz/V at VZ | scratch/settle_k256 | 1237 s | section 8 |
| 05:49 to 05:56 | the same deck without the port, 0.5 us (time points) | scratch/settle_noport | 416 s | section 7 |
| 06:00:53 to 06:07:48 | `signoff sim signoff/keelo.toml model --corner tt --out build/h-osc/model_after_tt` (a530a07 + the 50 / 130 ns deck) | model_after_tt | 13.4 CPU-min (user), extract 807 s | section 6 |
| 06:09:44 to 06:22:51 | the same at ss, then ff (commit e957d92) | model_after_ss, model_after_ff | 12.5 and 13.5 CPU-min (user); extract 757 and 816 s | section 6b: every row met |
