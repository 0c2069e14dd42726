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
| 5 | Band choice and cal_fail were decided at the count's resolution | logic bench cases at band edges, mid-band, between bands and beyond reach; model calibration at 7.8 and 8.2 GHz at ss and ff | not built yet: the logic and the model come in a later issue (pending) |
| 6 | The lock detector accepted +-1 count a window and lost lock only at 3 | logic bench: override to an unreachable neighbour while locked | not built yet (pending with the logic) |
| 7 | The fallback ten-cycle run took the step, so its ratio measured the correction | `loop` bench (bench/loop.py): ratio and lock error over 16 reference cycles in lock before the step, sign from the first pump pulse after it | built in this issue in the two-run form, since the whole transistor deck costs about 8 s a nanosecond (runs/loop-timing.md): the transistor run starts in lock with REF at the settled static phase error, gives ratio and lock error over 16 cycles, then takes the step for the sign; the settling run (behavioural oscillator and dividers fitted at the corner) prints settle_* figures |
| 8 | model_err_pct used a 10 % band that the undershoot sits on | row model_match: peak undershoot, its time, and the time to stay within 5 % | not built yet (the model; pending) |
| 9 | The bias could not supply the driver, and CML tails followed the beta multiplier | IBDRV 100 uA x 80 from the V/R reference (spice/bias.spice, spice/clkdrv.spice); `cml` bench prints the driver's swing at each corner; row clk_swing through the `duty` mismatch bench | driver and bias built, swing measured by the `cml` bench without mismatch; the duty bench is pending |
| 10 | Planted fault 2 was on a leg the calibrated codes never turn on | the fault entry on the always-on 8-unit leg must fail bandwidth | not built yet: faults come with the model (pending) |

## Second review of the plan (cases 1 to 3)

Read from the plan and the specification, as filed; each case below held for the plan as written. (The
cases were asked for in a separate review file; they stand here, in the project's one review table.)

| Case | In short | What was done | Test or run | Status |
|---|---|---|---|---|
| 1 | The clamp's CSEL codes were never agreed and the clamp never simulated; a swapped decode makes the trim difference negative and calibration fail on every chip | CSEL fixed as 00 VMID, 01 VMID - 0.15 V, 10 VMID + 0.15 V (11 VMID) in the pump (spice/cp.spice) and in the logic's rules (rtl/README.md); the clamp is a buffered rppd ladder that drives the filter | `cpclamp` bench: cp with lpf, each code from far-off starts, level error and settling at tt, ss, ff (project rows clamp_*) | fixed in the pump: clamp_mid, clamp_lo, clamp_hi and clamp_settle met at tt, ss and ff in CI's signoff run (README, run A); the logic's encode and the model's use of the measured levels come with them (pending) |
| 2 | The current-matching loop can cut the UP current off with VCTRL at ground (or DN at VDD), so the loop never relocks from a rail | most of each controlled source is fixed; the amplifier trims only the share that matching needs | `cprecover` bench: VCTRL and C1 from 0 V and from VDD with the pump pulsing, recovery time and the current at the rail (project rows recover_*) | fixed in the pump: pump_rail_up, pump_rail_dn, pump_recover_lo and pump_recover_hi met at tt, ss and ff in CI's signoff run (README, run A); the model's use of the rail currents comes with the model (pending) |
| 3 | The core clock is not a port, so a one-ref_clk-cycle register write is taken or lost by the internal divider's phase | the rule is written into the logic's description (rtl/README.md): clk_out is a port and the bus is synchronous to it; the logic bench writes at both phases | logic bench (not built yet) | not built yet, on signoff/pending |
