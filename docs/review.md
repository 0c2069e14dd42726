# Review table

Each finding of the design review of the plan (design review, table of findings DR-1 to DR-10) and each
case of the second review of the plan, with the test or run that covers it and its status now. "Status"
says what was run; a test that is not built yet says so.

## Design review (DR-1 to DR-10)

| DR | Finding, in short | Test or run that covers it | Status now |
|---|---|---|---|
| 1 | The divider divided by P + 2 and read the wrong bits of P | `div` bench, words 5..15 at 2.3 GHz from two power-up states (row divider_count); `loop` bench's ratio (row loop_ratio, 32 in lock) | built in this issue; figures in the README's table name their run |
| 2 | Icp x R1 followed the beta multiplier over corners | bias block's V/R reference (spice/bias.spice) with its `bias` bench printing each output current at tt, ss, ff; the rows bandwidth and peaking at ss and ff through the model | V/R reference built and measured by the `bias` bench; the model rows wait for the model (pending) |
| 3 | Nothing made Iup equal Idn at the window's edges | current-matching replica loop in spice/cp.spice; `cprecover` bench prints the mismatch at VCTRL 0.30, VDD/2, VDD - 0.30; rows spe and spe_3sigma through the `pfdcp` mismatch bench | pump built and its mismatch measured without mismatch samples; the pfdcp bench is not built yet (pending) |
| 4 | The static-phase-error budget took a 300 ps on-time | `pfd` bench prints the on-time of UP and DN and their skew at each corner; row spe_3sigma at ss through `pfdcp` | on-time measured by the `pfd` bench; spe_3sigma pending with pfdcp |
| 5 | Band choice and cal_fail were decided at the count's resolution | logic bench cases at band edges, mid-band, between bands and beyond reach; model calibration at 7.8 and 8.2 GHz at ss and ff | built: keelo_ctrl chooses among the band and its neighbours over 2048 cycles and fails on reach (rtl/README.md); the logic bench's target cases (mid-band 7, between 6 and 7, band 0 at VDD/2 + 0.2 V, band 15 at VDD/2 - 0.2 V, 8.0 GHz) lock on the nearest band and its cal_fail cases (2 % beyond band 0's and band 15's reach, every band x 1.12 and x 0.88) claim no lock: 0 failed of 96 checks (`signoff sim signoff/keelo.toml logic`, tt block figures); the model bench calibrates at 7.8, 8.0 and 8.2 GHz at tt, ss and ff (datasheet, run M) |
| 6 | The lock detector accepted +-1 count a window and lost lock only at 3 | logic bench: override to an unreachable neighbour while locked | built: lock on four windows together within +-1 of 1024, loss of lock at a running error of +-2 (rtl/README.md); the logic bench's override, P = 5 and 15, and reference-slip cases each see lol within two windows and relock (0 failed checks, as above). A railed loop that misses the target by under 0.4 % trips lol later than two windows, by the count's resolution (docs/failures.md) |
| 7 | The fallback ten-cycle run took the step, so its ratio measured the correction | `loop` bench (bench/loop.py): ratio and lock error over 16 reference cycles in lock before the step, sign from the first pump pulse after it | built in this issue in the two-run form, since the whole transistor deck costs about 8 s a nanosecond (runs/loop-timing.md): the transistor run starts in lock with REF at the settled static phase error, gives ratio and lock error over 16 cycles, then takes the step for the sign; the settling run (behavioural oscillator and dividers fitted at the corner) prints settle_* figures |
| 8 | model_err_pct used a 10 % band that the undershoot sits on | row model_match: peak undershoot, its time, and the time to stay within 5 % | built: the loop bench runs keelo_model --locked against its settling run and prints model_err_pct; CI run C 47.5 / 52.4 / 31.7 % at tt / ss / ff (runs/ci-cost.md): unmet, pending (docs/failures.md, docs/model_step.png) |
| 9 | The bias could not supply the driver, and CML tails followed the beta multiplier | IBDRV 100 uA x 80 from the V/R reference (spice/bias.spice, spice/clkdrv.spice); `cml` bench prints the driver's swing at each corner; row clk_swing through the `duty` mismatch bench | driver and bias built, swing measured by the `cml` bench without mismatch; the duty bench is pending |
| 10 | Planted fault 2 was on a leg the calibrated codes never turn on | the fault entry on the always-on 8-unit leg must fail bandwidth | built as the leg's output switches on the dummy node (tests/faults/pump_leg_open.patch, fails spec:bandwidth): the half-width leg of the plan leaves the bandwidth at 2.17 to 2.54 MHz at tt and ss in the model (runs/model-faults.md), so it would catch nothing; caught in CI run C (bandwidth 1.27 to 1.35 MHz), then taken out of the configuration for CI's time (pending) |

## Second review of the plan (cases 1 to 3)

Read from the plan and the specification, as filed; each case below held for the plan as written. (The
cases were asked for in a separate review file; they stand here, in the project's one review table.)

| Case | In short | What was done | Test or run | Status |
|---|---|---|---|---|
| 1 | The clamp's CSEL codes were never agreed and the clamp never simulated; a swapped decode makes the trim difference negative and calibration fail on every chip | CSEL fixed as 00 VMID, 01 VMID - 0.15 V, 10 VMID + 0.15 V (11 VMID) in the pump (spice/cp.spice) and in the logic's rules (rtl/README.md); the clamp is a buffered rppd ladder that drives the filter | `cpclamp` bench: cp with lpf, each code from far-off starts, level error and settling at tt, ss, ff (project rows clamp_*) | fixed in the pump: clamp_mid, clamp_lo, clamp_hi and clamp_settle met at tt, ss and ff in CI's signoff run (README, run A); the logic encodes CSEL 01 and 10 for VMID -+ 0.15 V (rtl/keelo_ctrl.sv) and the model takes the three levels that bench/blockfit.py measures at each corner (datasheet, run M) |
| 2 | The current-matching loop can cut the UP current off with VCTRL at ground (or DN at VDD), so the loop never relocks from a rail | most of each controlled source is fixed; the amplifier trims only the share that matching needs | `cprecover` bench: VCTRL and C1 from 0 V and from VDD with the pump pulsing, recovery time and the current at the rail (project rows recover_*) | fixed in the pump: pump_rail_up, pump_rail_dn, pump_recover_lo and pump_recover_hi met at tt, ss and ff in CI's signoff run (README, run A); the model takes the pump's currents at 0 V, 0.15 V, VDD - 0.15 V and VDD at each corner (bench/blockfit.py); the logic bench's override-and-back and P = 5 / 15 cases relock from a rail in the model |
| 3 | The core clock is not a port, so a one-ref_clk-cycle register write is taken or lost by the internal divider's phase | the rule is written into the logic's description (rtl/README.md): clk_out is a port and the bus is synchronous to it; the logic bench writes at both phases | logic bench: writes placed at clk_out's rising and at its falling edge (TRIM_OVR, PDIV, P = 4 refused) | built: clk_out is a port, the bus is sampled on it; the bench's writes at both phases pass (0 failed checks, as above) |

## Review of the first landing (L-1 to L-6)

Held on the landed loop (design review, "Review of the first landing"). Each finding with the test or run
that would fail if it came back, and its status now. Figures name their runs (README, runs/).

| L | Finding, in short | What was done | Test or run that covers it | Status now |
|---|---|---|---|---|
| 1 | The pump's charge in lock used up the static-phase-error limit with no mismatch | each trim leg its own steering drive (off legs' gates still); the complement from one phase splitter (spice/cp.spice) | `pfdcp` mismatch bench (bench/pfdcp.py): spe at VCTRL 0.30, VDD/2, VDD - 0.30 and T = 0 and 15, every sample, every corner; rows spe, spe_3sigma | partly fixed: with no mismatch, -6.2 to +3.4 ps at tt over the window and both trim ends (under a third of the limit), but +44 ps at ss and -15 ps at ff at VCTRL 0.30 V (scratch decks, runs/cp-spe.md). The pfdcp bench is built but needs 5 to 7 hours a sample (the pump settles with about 110 ns and costs 3 to 4.4 s a simulated ns), so it is not in the sign-off configuration: spe, spe_3sigma and spur are pending. Since the S-1 pump (review of the second landing): the pump step bench's zero-lead charge at tt, 0.30 V reads -17.8 / -19.8 ps (T = 0 / 15) through A1's systematic offset, and the rebuilt pfdcp bench prints spe beyond -25 ps under mismatch at tt and ss (runs/pump-step.md, runs/pfdcp-bench.md): open |
| 2 | FB reached the PFD with 200 to 260 ps edges, and the bench copied that edge onto REF | identical tapered input buffers for REF and FB inside `pfd`; every bench gives REF its own stated 40 ps edge (loop, pfdcp); the loop's settling run gives FB the divider's measured rise | `pfd` bench: bal_shift_ps, the balance's shift between 40/40 and 40/250 ps edges, row pfd_bal_shift (+-2 ps) | partly fixed: 47 ps unbuffered, now 8.7 / 14.5 / 1.4 ps at tt / ss / ff (runs/pfd-buffers.md); unmet at tt and ss, pending |
| 3 | The loop bench turned a failed operating point into figures | cause of ff's failing operating point found: the tank's differential .ic forced 66 mA through the coil in the operating point; the tank now starts at its running common mode with a current kick, no shunt resistors; the bench fails on "Transient op started", on under 300 mV of tank swing, on a frequency outside 7 to 9 GHz or still drifting, and on a whole-PLL Kvco outside x0.5 to x2 of the calibration's | `loop` bench at tt, ss and ff: exits non-zero on each of those | fixed; see the loop rows in the README for the runs |
| 4 | The transistor run "started in lock" started off equilibrium | the oscillator settles in tens of ns (tail gate on the diode, low-impedance varactor taps: spice/vco.spice); the loop bench presets every slow node of the oscillator from settled runs, starts the tank at its running common mode, corrects VCTRL's start for its measured jump off C1, presets the pump's slow nodes and lays REF from the settling run's last 16 cycles; the vco bench reads settled points and refuses unsettled ones | oscillator-only runs of 600 ns at tt (three VCTRL), ss and ff: under 0.01 MHz of drift over the last 100 ns, t_settle 38 to 92 ns (runs/vco-settle.md); `loop` bench rows lock_tt, lock_ss, lock_ff, loop_ratio | oscillator fixed and measured; loop rows: see the README |
| 5 | The divider's speed margin before extraction was 6.5 % | cause probed (the detection flop's phase input rose before E fell); Q1 read inside the detection flop, one-period L1, faster swallow latch (spice/divider.spice) | `div` bench at ss with fin 2.8 GHz and every wire load doubled (wlf = 2): row divider_margin | fixed: 0 wrong words (runs/div-fmax-ss.md); divider_count still 0 at tt, ss, ff |
| 6 | cmldiv2 B's range was never measured, and block benches fed ideal bias currents | `cml` bench on the real bias, B driven by A with its real load, prints B's lowest and highest divided input; B's settings and the driver's stages changed for the real bias; cpclamp and cprecover on the bias block's IBCP | rows cml_b_low, cml_b_high, cml_drv_swing, cml_a_9g5, cml_a_7g0; clamp_* and pump_* rows on the real bias | fixed with no mismatch: B divides 3.30 to 5.00 GHz at every corner (the list's ends), driver 466 mVppd at ss (runs/cml-corners.md); under mismatch one of four ss samples missed 3.50 GHz (still covering 3.63 GHz): open |

## Review of the second landing (S-1 to S-8)

Held on the landed logic, model, pump and benches (design review, "Review of the second landing"). S-1,
S-2 and S-7, and S-6's bench costs, are the issue "The pump without memory"; S-3 to S-5, S-8 and S-6's
faults are the next issue's ("Calibration that fails safe"). Figures name their runs (README, runs/).

| S | Finding, in short | What was done | Test or run that covers it | Status now |
|---|---|---|---|---|
| 1 | The pump's charge per cycle had a memory of 110 to 180 ns | the slow node found by holding candidates in a pump step deck: VDUM, through the dummy follower A1 (holding it took the drift 0.170 to 0.0043 fC and the late charge 8.2 to 0.1 % at ss, 0.30 V, T = 0); A1 rebuilt (384 uA output on a 4u/0.5u sink, tails x4, Cc 3 pF) and A2's Cc 4 to 1 pF; then the late charge left at ss, 0.30 V, T = 15 (3.93 %) traced to the sinks in triode there (their gate-drain capacitance on ND turned VDUM's error into charge): sinks, sources and tails at four times W/L in the same area, A1's first-stage diodes 16u/1u, its output sink re-centred (spice/cp.spice; runs/pump-step.md, runs/cp-spe2.md); the comparison bisected: with the pump's switches as ideal current pulses the settling run matched the model within 5.1 % at tt (runs/model-match.md) | `pumpstep` bench (bench/pumpstep.sp), six points a corner: project rows pump_lag (<= 2 %) and pump_drift (<= 0.03 fC); model_match through the loop bench | fixed for the pump: pump_lag and pump_drift met at every point and corner (CI run H: lag 0.68 / 1.18 / 0.29 %, drift 0.0021 / 0.0089 / 0.0049 fC at tt / ss / ff; run G on the S-1 pump 1.50 / 3.93 / 0.46 %); model_match met at every corner in CI run I (5.7 / 11.3 / 5.8 %) with the PMOS current devices back at l = 4u (f1 in run H: 22.1 % at ss; runs/model-match.md sections 7 and 8); pump_lag in run I 0.96 / 1.74 / 0.38 % |
| 2 | The static phase error and spur rows had no figure in CI | the pfdcp bench rebuilt for CI: one ngspice session a sample, one transient a point from its own operating point, paused at window bounds to move FB: the secant's two points on the balance's side of zero offset (the charge curve has a kink there), Newton steps at the answer until the last is under 1 ps, two cycles there agreeing within 0.5 ps; reltol 3e-4 with time points on the window bounds (reltol 1e-3 read the charge 1.5 to 1.9 ps off); 3.2 to 5.2 CPU-minutes a sample (runs/pfdcp-bench.md, sections 7 and 8) | `pfdcp` bench in signoff/keelo.toml, rows spe, spe_3sigma, spur over 16 samples at tt, ss, ff | built and in CI (run I): spur met (-65.3 dBc at worst over 48 samples); spe (-25.4 to +32.1 ps at tt, -48.1 to +49.0 at ss) and spe_3sigma (-22.7 to +38.6 ps at tt, -29.2 to +61.9 at ss) unmet at tt and ss, met at ff: most of the spread is the steering switches' NMOS halves at mid-window (runs/spe-split.md), pending; run H's cost: 214 to 296 CPU-s a sample against 240; CI run K: 162 to 231 CPU-s a sample (means 182 / 187 / 200 at tt / ss / ff), every sample within 240, the pending row closed |
| 3 | Loss of the reference is never detected | a watchdog in the fb domain, which runs as long as the oscillator does (rtl/keelo_ref_watch.sv): it counts fb edges between changes of a toggle from the clk domain and flags REF lost at N_QUIET = 16; locked falls and lol sets and stays set; with auto_recal the loop calibrates again when REF returns (rtl/README.md) | logic bench cases: REF lost for 20 us while locked, with and without auto_recal, and REF lost mid-calibration (10 checks each; runs/logic-s3-s4.md) | fixed: locked falls 81.5 ns after REF's last rising edge (limit 86 ns, N_QUIET + 5 fb periods at band 8, 0 V), lol set and held, relock with auto_recal; logic bench 241 checks, 0 failures (23:50 UTC, runs/model-settle.md section 6) |
| 4 | The reach check accepted targets the window cannot reach | the reach factors set from the measured tuning curves at the worst corner: 95/64 at the top (ss, band 15) and 111/64 at the bottom (ff, band 15), in place of the plan's 1.8 on both sides; the trim window doubled to 4096 cycles (53 counts at tt) so that the counts resolve the 30 mV between VDD - 0.33 V and VDD - 0.30 V (rtl/README.md, "The reach factor") | logic bench cases at the range's two ends, band 0 at the top and band 15 at the bottom (elsewhere a neighbouring band covers the target): f(0, VDD - 0.33 V) and f(15, 0.33 V) lock, f(0, VDD - 0.30 V) x (1 + 1/2048) and f(15, 0.30 V) x (1 - 1/2048) give cal_fail (runs/logic-s3-s4.md, section 1) | fixed on the tt parameter file (the bench's); on the ff file (scratch) the case "band 0, f(VDD - 0.33 V) locks" gives cal_fail: the top factor is ss's, so at ff the check stops near VDD - 0.36 V, on the safe side (runs/model-settle.md section 6) |
| 5 | The logic bench could not fail on the logic's waits | the model given the measured settling (bench/blockfit.py: the clamp through the filter's own law with its measured coupling, the oscillator's dead time and first-order settle after its enable and after a band switch, from a noise-started deck); cold starts whose answer lies below band 8, so that a short T_SETTLE picks the wrong band; recalibration checks (same band, KCOUNT +-1 of the cold start) | scratch copies of the logic with one wait shortened, recorded (runs/model-settle.md sections 4 and 6; not fault entries) | T_SETTLE: fixed, the bench fails a short wait: 8 ns fails 52 of 241 checks, 64 ns 5, the committed 128 ns none (it passes up to an oscillator start of 80 ns). T_CLAMP: **not shown**: 64 ns and 8 ns fail nothing on the tt file, because the clamp holds VCTRL within 2 mV 156 ns after a 0.15 V step while a trim count stands for 5.7 mV over 16.4 us; T_CLAMP stays 2.048 us on the clamp_settle row's source. The KCOUNT +-1 checks pass on the committed files but flip with the counts' phase (the unmodified logic fails them with the oscillator's start moved to 40, 60 or 80 ns): +-1 is tighter than two counts' resolution; left as the review asks, open |
| 6 | CI could not hold the four faults within its time | the benches cut with their figures kept: vco 9.3 to 9.7 to 3.8 CPU-minutes a corner (one sweep of the band code a VCTRL, runs/ci-cost-vco.md), div 9.5 to 10.7 to 5.3 to 5.8 (a step limit of 1/20 of a clock period, runs/ci-cost-div.md, runs/div-cold.md), model 15 to 8 to 9 (runs/ci-cost-model.md), pumpstep 120 to 66 for the 18 points (damped trap at reltol 5e-4, runs/ci-cost-cut.md), duty 20 to 12 (the mirror gate held through the start-up kick, runs/duty-cost.md); faults 1 and 2 back in signoff/keelo.toml; the vco bench's codes 4 and 12 wait 26 ns so that fault 1 reads settled at ss (runs/model-faults.md); each bench's CPU-minutes from CI's own run (.ci/cpu_monitor.py) | whole `.ci/run` at most 75 minutes and 520 CPU-minutes, all faults in; runs/ci-cost.md | met in CI run K: 69.7 minutes, 502.5 CPU-minutes, faults 1, 2 and 3 caught (band_overlap -169.2 to -230.6 %, bandwidth 1.27 to 1.58 MHz, logic_bench 151 failed checks); 17.5 CPU-minutes of margin, within the machine's 5 % spread, so a later run may cross 520; fault 4 waits for the layout; the specification's aim of 30 minutes is not met (signoff/pending, ci_time) |
| 7 | model_match read a noisy trajectory | the settling run's REF as the main run's PWL with a breakpoint comb about each REF edge and chgtol 1e-16 (the scatter came from 50 ps steps across the edges); the comparison's final value is the balance before the step, for both trajectories | project row settle_scatter (loop.settle_scatter_ps <= 1 ps) | fixed: settle_scatter 0.004 / 0.021 / 0.002 ps at tt / ss / ff (CI run G) |
| 8 | The divider's slowest corner is cold, and no row looked there | the path found by probing at ss, -40 C, 2.8 GHz, wire loads x2: flop L1's second-stage node FY reached only 0.75 V by the next edge and L1B stopped at 0.58 V, so OUT never rose; L1's stage-2 precharge 0.6u -> 1.2u and its evaluate pair 1.0u -> 2.0u (spice/divider.spice); keelo_meas div reads OUT's edges at VDD/2 with hysteresis, so a flat OUT counts as wrong (runs/div-cold.md) | divider_margin at ss, -40 and 125 C (2.8 GHz, wlf 2); project row divider_count_cold (ss, -40 C, 2.3 GHz); the before netlist fails both | fixed before layout: 0 wrong words in every run of runs/div-cold.md (ss -40 / 125 C at 2.8 GHz, wlf 2; ss -40 C at 2.3 GHz; tt, ss, ff at 2.3 GHz); the layout issue carries both rows |

## Review of the third landing (T-1 to T-4)

Held on the landed pump (vb), the pfdcp and pumpstep benches, the loop bench and the model comparison
(design review, "Review of the third landing"); worked in the issue "The model against the loop with every
block on transistors, and the pump's balance centred at every corner". Figures name their runs (README,
runs/).

| T | Finding, in short | What was done | Test or run that covers it | Status now |
|---|---|---|---|---|
| 1 | model_match was met only against a settling run that shares the model's oscillator; the long run with every block on transistors disagreed | the long run at tt and ss on the vb pump (runs/loop-long.md sections 6 and 7); the oscillator's VCTRL port measured in its own deck, bench/blockfit.py osc_port (0.22 to 0.25 pF on VCTRL, 11 % of the frequency change 8 to 18 ns late, no slower part over 600 ns; runs/osc-port.md), put into the model (item osc_port: the port's charge beside C2, the frequency following a lagged VCTRL; in the linear loop too) and into the settling run's behavioural oscillator; model_compare takes C2 with the port, as the bandwidth and peaking rows; the oscillator's slope at the lock point measured by one port deck about the preset (bench/loop.py kvco_at: 259 MHz/V at tt against the parabola's 306) and the settling run's and the comparison's curve turned to it | the long runs with the model beside them (runs/loop-long.md section 7); the loop bench's model_match on the new comparison; the model bench's bandwidth and peaking with the port's law (runs/osc-port.md section 6) | partly fixed: the model against the long run 9.7 % at tt (from 23.7) and 22.4 % at ss (from 50.1), in scratch on the long runs' own starts; ss over 20 % after two recorded attempts (pending model_long_ss): the ss loop with every block on transistors holds a plateau after its overshoot that the model lacks; the settling run against the long run not yet within 5 % (pending settle_long_match); the model bench's own Kvco at the lock voltages still from points 0.15 V apart (pending osc_kvco_lock). Then on the pump of T-2 (runs/loop-long.md section 8): the long runs at tt and ss repeated; at ss the settling run is within 4.7 % of the long run and the plateau is gone, but the model is 36.97 % off (its overshoot 23 ps against 36 to 38; third attempt, UP's lag behind VCTRL, 33.8 %, not landed: runs/pump-vctrl-lag.md) and at tt 20.21 % (pending model_long_ss, model_long_tt; settle_long_match at tt 12.3 %); the loop bench now takes the port at the preset from kvco_lock's deck (tt model_match 8.05 %, signoff sim 2026-12-24 12:49 UTC) |
| 2 | The pump's balance with no mismatch grew with the gates' delay (+12.1 ps at ss, VDD/2, on the nominal libraries; +21.1 on the mismatch libraries with no draw) | the asymmetry split: not the PFD, the NAND3 gates or the drivers (the UP and DN paths switch within 0.3 ps at ss), but the steering switches, which pass the leg current mostly through one half each at mid-window (UP through its PMOS, DN through its NMOS), 0.1 V of overdrive at ss; the weak halves twice as wide (UP switches' NMOS, DN switches' PMOS, and the replica's copies; spice/cp.spice; runs/pump-balance.md) | project rows spe_nominal and spe_mid_nominal (pfdcp with no mismatch, +-8.5 ps, tt, ss, ff) | fixed with no mismatch: -2.26 to +4.44 / -4.52 to +7.11 / -6.99 to +3.89 ps at tt / ss / ff (signoff sim, runs/pump-balance.md); the spread not moved: spe at ss over 16 samples -43.7 to +47.4 ps, spe_mid 11.39 +- 15.78 ps (attempt 1 of 3); attempt 2 (leg drivers three times as wide) missed spe_nominal; attempt 3 (the DN switches' NMOS halves 0.3u) at ss over 16 samples -35.5 to +49.8 ps, spe_mid 11.75 +- 12.65 ps, not landed, its pump checks not run (runs/pump-balance.md sections 10 to 13): spe and spe_3sigma pending with three attempts; the split names the PFD's input buffers next (about 12 ps at ss, pending pfd_buffer_spread) |
| 3 | The settling run took its step before it had settled from its own start | the start found: the PFD's operating point came out with its DN latch set, and the first DN pulse pulled VCTRL down 56 to 329 mV; now the PFD's latches start idle, C1 is held at the curve's lock voltage while an ideal phase loop finds the pump's zero-lead balance (150 ns), then the free loop; the step at 0.24 us; the transistor run's REF is laid at the 16 cycles before the step (runs/settle-start.md) | the loop bench prints settle_start_ps and settle_drift_ps and fails beyond 0.5 ps and 0.1 ps a cycle; project row settle_start | fixed: -0.043 ps and 0.000 ps a cycle at ss, -0.140 and -0.007 at tt, -0.089 and +0.004 at ff (scratch on run K's start), the whole loop bench at ss -0.043 ps; the model's own start still drifts 0.025 ps a cycle at tt (pending model_start_drift) |
| 4 | The pump's memory was measured only without mismatch, and pfdcp could not see a late charge | pumpstep at ss, VDD - 0.30 V, T = 0 over 16 samples (lag 0.74 to 1.32 %, no late step); at T = 15 and at 0.30 V with two samples (1.920 to 1.923 %, 0.360 to 0.389 %); pump_lag read from the step's third cycle (runs/pump-memory.md); pfdcp's confirmation over four more cycles built and measured (every figure to the digit on run K's ss samples 1 and 9) but taken out of the bench for CI's budget (+110 CPU-minutes) | rows pump_lag (from the third cycle) and pump_drift; the 16-sample record | partly: no late step on the vb pump at the window's upper edge; pumpstep with 16 samples at the other edge points not run (pending pump_memory_samples); pfdcp does not confirm beyond its two answer cycles (pending pfdcp_confirm); a slow tail at VDD - 0.30 V, ss (0.8 % of a step over 16 cycles) and a sample that starts in the UP state and settles over 150 ns, their nodes not found (pending pump_slow_tail, pump_start_pulse) |

Lesser notes of the review: pump_lag's window now starts at the step's third cycle (bench/pumpstep.sp,
npre + 2); the datasheet's "static phase error with no mismatch" row is the pump of T-2's (runs/pump-balance.md);
docs/model_step.png is redrawn with the long runs, their settling runs and the model; the README says what
each long run showed; the model's nominal Icp against the samples' spread (about 1 dB of loop gain) is not
looked into.

## Review of the fourth landing (U-1 to U-6)

Held on commit 74f84d5 (design review, "Review of the fourth landing"). U-1, U-3 and U-6 are the issue "CI
within an hour on the slowest machine with nothing dropped, and the model locked where the loop locks"; U-2
goes with the issue on the jitter row (its part A), U-4 and U-5 with the issue on the logic through the
stock OpenROAD flow. Figures name their runs (README, runs/ci-cost.md).

| U | Finding, in short | What was done | Test or run that covers it | Status now |
|---|---|---|---|---|
| 1 | The bandwidth and peaking rows used an oscillator gain that the locking loop does not have: the model locked 8.0 GHz at 0.709 V (324.4 MHz/V) at tt where the loop locks at 0.759 V (260.9) | The offset was found to be the simulator's, not the tank's loads: the trapezoidal rule runs an LC tank about f (2 pi f h)^2 / 12 slow, 26.9 MHz at 8 GHz and the loop's 4 ps step against 10.5 MHz at the decks' 2.5 ps; the loads the deck leaves out move it 0.3 to 0.5 MHz (runs/model-lock.md section 2; docs/failures.md). Every oscillator deck of the model and of the loop bench now runs at the loop's step (bench/blockfit.py OSC_STEP, bench/loop.py TSTEP_MAX). Each target's slope and frequency are measured at its own lock point (blockfit.lock_points, the loop bench's kvco_lock method) and the model's curve passes through them (model/params.cpp, with a unit test); the model bench fails when the model then moves more than 10 mV or its Kvco is not the deck's within 1 %; the loop bench's model_cal takes the same lock deck at 8.0 GHz | project row model_kvco (loop bench: model_cal's Kvco at 8.0 GHz within 3 % of kvco_lock, each corner); the model bench's lock-deck checks; two model bench runs at ss printing the same figures (runs/model-lock.md section 5); bandwidth and peaking at each of 7.8, 8.0 and 8.2 GHz | fixed where run: the model's Kvco at 8.0 GHz against the loop bench's kvco_lock at its preset: -1.43 / -0.10 / +0.81 % at tt / ss / ff (357.5 against 362.7, 407.3 against 407.7, 328.6 against 326.0 MHz/V; the whole PLL 2.4 / 0.05 / 0.43 MHz off the deck, against 16.4 at tt before); bandwidth and peaking met at every corner and each target: 3.51 to 3.81 MHz and 1.19 dB at tt, 3.59 to 3.81 MHz and 0.98 dB at ss, 3.51 to 3.84 MHz and 1.39 dB at ff (signoff sim of the model and loop benches, one clone each, 2026-12-24 23:23 to 00:10 UTC; runs/model-lock.md section 4); the drift fit of the oscillator decks was repaired on the way (docs/failures.md); CI run O printed the same figures at every corner (runs/ci-cost.md) |
| 2 | The spe bench does not reproduce the loop's own balance (5.7 to 8.9 ps apart with no mismatch) | not done here: the issue on the jitter row, part A | the project row (loop's settle_bal_ps against pfdcp's zero-charge lead, +-2 ps) is not built | open: signoff/pending spe_bench_balance |
| 3 | The README's pump rows were not the committed pump's (run K's figures beside run M's) | docs/results.py writes the README's results table from one sign-off run's spec/values.csv, every row's least and greatest value at each corner, its status from signoff/pending or the run's own verdict (report.json); the README's table is now CI run O's alone | docs/results.py run on run O's values.csv; the README names the run | fixed with run O (README, "Results") |
| 4 | The logic bench cannot fail the fail-safe constants where they bind (tt file only; no bias start-up) | not done here: the issue on the logic through the stock OpenROAD flow | | open: signoff/pending logic_corner_files |
| 5 | Loss of the reference tested from two states only | not done here: the issue on the logic through the stock OpenROAD flow | | open: signoff/pending logic_ref_loss_states |
| 6 | CI 20 minutes from its hard limit (run N: 99.7 minutes, 720 CPU-minutes) | levers measured bench by bench, each side by side at one corner with its figures (runs/ci-cost-pump.md, ci-cost-loop.md, ci-cost-blocks.md, ci-cost-model.md): pfdcp's band 6 only when bands 7 and 8 do not bracket 8.0 GHz and its ripple after one settling cycle (about 3.5 % of a sample, spe to the digit); the div bench halted at OUT's 13th rise (0.91 to 0.93 of its CPU, counts unchanged); the loop's settling run halted after its pre-step cycles with the transistor runs beside its step (the ss chain 40:58 to 32:12 wall, no CPU saved, every figure to the digit but the step's own within its numerical scatter); the oscillator decks at 4 ps (the model bench's and the loop's block decks cheaper); the model bench's start from trrandom (two ss runs identical). Not taken, with their measured reasons: pumpstep at reltol 1e-3 (lag moved 0.56 points), pfdcp's Newton steps (one step a point already), fewer oscillator points (trim moved), a 0.9 us settling window (not checkable at tt in time) | runs/ci-cost.md, CI run O against run M and the landed commit's run | open: CI run O took 91.0 minutes and 653.1 CPU-minutes on this machine (over the 75-minute budget, under the 120-minute limit), about 0.98 of the landed commit's CPU by the unchanged benches' ratio: the levers were taken back by the lock decks of U-1; the 60 % target is not reached; signoff/pending ci_time |

## Found after the fourth landing

| Finding | What was done | Test or run | Status now |
|---|---|---|---|
| cmldiv2 B stayed free-running at ss with bcs passives below 8.2 GHz: no FB | B's loads 1.12 -> 1.39 kohm (about 20 % above the capture edge) | make cml-start: seven corners, real oscillator (runs/cml-start.md) | fixed: SIGNOFF PASS, outside CI |
