# Loop bench: run times and the choice of the two-run form

Date: 2026-12-21. Scratch runs of bench/loop.py at tt, outside signoff (SIGNOFF_HEADER with the tt
models, SIGNOFF_NETLIST the concatenated spice/ blocks), on the 8-core machine while other benches ran.

## Cost of the whole transistor deck

- keelo_pll with every block (about 600 transistors with the kit cells' own), 3 ns from the operating
  point: 1521 time points at a 2 ps step limit, 4938 Newton iterations, 39 s of transient time
  (8 ms an iteration, matrix load 85 % of it): 13 s a nanosecond.
- The same with a 6 ps step limit: 942 points (3.2 ps average, the truncation-error control's own step),
  23 s: 7.7 s a nanosecond.
- A 200 ps step settles in about 1 us (behavioural loop, make loop-behav), so the one-run form would need
  2 to 4 hours a corner. The two-run form of the architecture (DR-7) is used; see bench/loop.py.

## Two-run form, tt (trial 5, blocks as committed at 19:25)

| step | what | run time |
|---|---|---|
| cal_bands | bias + vco + coil + cmldiv2 A, 16 bands at VMID, 7 ns each | 105 s |
| cal_kvco | the chosen band at VMID -+ 0.15 V | 13 s |
| probe0, probe1 | whole PLL, pump off, 8 ns at two presets | 77 s, 82 s |
| settle | transistor bias, PFD, pump, filter; fitted behavioural oscillator and dividers; 1.5 us | 311 s |
| pre | whole PLL, pump off, 10 ns | 80 s |
| main | whole PLL, 92 ns (pump on at 10 ns, 16 cycles, the step) | see below |

Calibration: band 7 (8.0018 GHz at VMID), Kvco 291.7 MHz/V, trim T = 8; the whole PLL ran 21.8 MHz
slower than the calibration deck at the same VCTRL, Kvco there 304 MHz/V, preset VCTRL 0.6655 V.
Settling run: the step's undershoot reached +56 ps (28 % of the step; the plan's loop gives 12 %) and the
error settled to +22 ps (settle_spe_ps 22.3, settle_lock_err_ps 23.8 over the last 16 cycles): the
pump's charge in lock at VCTRL = 0.67 V (docs/failures.md, cp).

Earlier trials that failed: trial 2 ran twice at once in one folder (a shell slip) and its figures are
void; trial 3 lost the second probe's operating point after alterparam (one run a point since); trial 4
stopped on the top's case-blind short (docs/failures.md, keelo_pll).

## Later trials (blocks as committed at 19:40)

| trial | corner | change | lock_err_ps | spe_ps | ratio | power_mw | sign | total |
|---|---|---|---|---|---|---|---|---|
| 5 | tt | REF laid on FB | 29.6 | 8.9 | 32.0171 | 23.59 | 1 | 20 min (main 535 s) |
| 6 | tt | REF at the settled phase (+17.7 ps), third probe | 42.4 | 24.6 | 32.0143 | 23.59 | 1 | 23 min (main 557 s) |
| 7 | ss | as 6, rshunt | 32.6 | 25.4 | 32.0049 | 18.12 | 1 | 18 min (main 353 s) |
| 7 | ff | as 6, rshunt | no figure: the second probe's operating point failed | | | | | 15 min |

Settling runs: tt settle_spe_ps 17.7 (trial 6), ss 23.5 (trial 7). In trials 5 and 6 the transistor run's
frequency rose from 7.998 to 8.009 GHz over the 16 cycles: the pump's net charge at the laid phase
(docs/failures.md). The figures of record are CI's.

## Run of record: make loop CORNER=tt, ss, ff on commit 16ac3b6 (2026-12-21, 21:08, three in parallel)

Settling run REF and FB with the divider's own edge (10 to 90 %: 201 ps tt, 262 ps ss, 145 ps ff),
rshunt 1 Gohm, bounded transient operating point, window from 8 cycles after the pump comes on.

| corner | band / trim | preset VCTRL | settle_spe_ps | lock_err_ps | spe_ps | ratio | power_mw | sign | main run | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 / 8 | 0.6679 V | 17.8 | 35.0 | 18.1 | 32.0144 | 23.53 | 1 | 369 s | 12.9 min |
| ss | 7 / 6 | 0.6428 V | 24.2 | 15.9 | 12.4 | 32.0005 | 18.10 | 1 | 330 s | 12.0 min |
| ff | 6 / 8 | 0.7088 V | 8.1 | 68.2 | 34.6 | 32.0323 | 30.18 | 1 | 404 s | 14.4 min |

At ff the second probe gave a Kvco of 37,867 MHz/V (a failed probe read as a frequency), so the preset
was 19.9 MHz off and the phase ramped from 9 to 74 ps over the run. At tt the phase dipped from 20 to
10 ps and ramped to 38 ps: the transistor run had not settled from its laid start. Both are on
signoff/pending.

## Second landing: the loop bench from settled presets (2026-12-22)

Trials of the reworked bench/loop.py (design review of the first landing, L-3 and L-4), outside signoff
(scratch header and netlist of the committed blocks, `python3 bench/loop.py` with SIGNOFF_* set) unless
named `signoff sim`. The figures of record are CI's (README).

| trial | blocks | what | result |
|---|---|---|---|
| lt_tt | as landed (old vco, pump, pfd) | the new flow; pump balance stubbed at 18 ps (no balance run yet) | osc at VMID 8.03207 GHz, 0.445 MHz between its last two 10 ns windows at 150 ns; the Kvco point at VMID - 0.15 V failed the 0.5 MHz settle test (0.93 MHz from VMID's presets, 0.68 MHz after its own 150 ns): the landed oscillator does not settle in 150 ns. A scratch copy with the test loosened to 3 MHz went on: whole PLL 31 MHz below the oscillator deck, lock_err 65.7 ps, ratio 32.0219, the frequency rising 8.000 to 8.007 GHz over 100 ns (REF's 40 ps edge against FB's 200 ps one with no PFD input buffer, L-2). Void as figures |
| osc scratch | as landed | bias + vco + coil + A, VCTRL 0.668 V, 300 ns: tank .ic at VDD/2 -+ 0.1 V against 0.4 -+ 0.1 V | 8.010 GHz at 10 ns rising to 8.044 GHz at 290 ns against 8.049 to 8.062 GHz over 150 ns: the differential .ic (current through the coil) and the wrong common mode threw the slow nodes off (docs/failures.md) |
| op scratch | as landed, ff | the whole PLL's operating point, VCTRL 0.779 V, no shunt resistors | tank .ic at VDD/2 -+ 0.1 V: gmin and source stepping failed, transient fallback failed; tank .ic at 0.45 V both sides: dynamic gmin stepping converged |
| lt2_tt | new vco, old pump and pfd | the new flow, balance stubbed | osc 8.04553 GHz at VMID, -0.008 MHz between windows; Kvco 348.15 MHz/V, vlock 0.4751 V, trim 5; pre runs 7.98653, then 7.99989 GHz at VZ 0.51118 V (the whole PLL 13.7 MHz below the oscillator deck); stopped before the main run |
| diag | as lt2_tt | the whole PLL 20 ns from lt2's presets, VCTRL and C1 recorded | VCTRL 10 to 11 mV above C1 at 2 to 4 ns, relaxing through R1: the varactors' charge on VCTRL as the swing builds (the pre runs now correct it) |
| signoff sim loop, tt / ss / ff | commit a77b780 with the bench as then (every rppd and cap_cmim node of the pump preset) | the whole flow | tt and ss: pre_main's operating point fell back to the transient and the bench failed, as it must; forcing the matching amplifier's nodes (VBPA, its Miller node and the replica) made gmin and source stepping fail (op scratch runs, one node group at a time); the follower's nodes alone converged. The bench now presets the follower's state only and checks that VBPA's operating point is its settled value (0.5708 V at the operating point, 0.5701 V in lock at tt). Times at ff: calibration and pre runs 14 min, settling run 15 min, pre_main 2.6 min |

### Run E: signoff sim loop on commit 5b14e85 (2026-12-22, 02:43 to 03:51, three corners in parallel with other benches)

| corner | band / trim | preset VZ | whole PLL against the oscillator deck | FB rise | settle_spe_ps | lock_err_ps | spe_ps | ratio | power_mw | sign | main run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 / 5 | 0.52181 V | -17.6 MHz | 44.0 ps | 6.43 | 5.49 | 3.71 | 31.99790 | 22.57 | 1 | 1101 s |
| ss | 7 / 4 | 0.56920 V | -16.5 MHz | 61.2 ps | 21.18 | 20.78 | 20.34 | 31.99938 | 17.37 | 1 | 1138 s |
| ff | 7 / 7 | 0.71000 V | -13.3 MHz | 32.8 ps | 0.59 | 1.51 | -0.74 | 31.99915 | 29.00 | 1 | 1284 s |

Each corner took 60 to 70 minutes on the shared machine (calibration and pre runs about 25, settling run
14 to 17, pre_main 2, main 18 to 21). At ss the balance itself is about 20 ps (the pump's systematic
static phase error there, L-1, open), so lock_ss holds with 4 ps to spare.
