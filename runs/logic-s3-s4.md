# logic: loss of the reference (S-3), the reach factor (S-4), recalibration and the lesser items

Date: 2026-12-23, 22:38 to 23:15 UTC (the runs below), branch h-logic. Files: rtl/keelo_ctrl.sv,
rtl/keelo_ref_watch.sv (new), rtl/keelo_fb_count.sv (comment), tb/logic_bench.cpp,
tests/faults/band_search_wrong_way.patch, as committed on this branch; the model (model/*) and
tests/cases/model_params_tt.txt as on main at b14e6b5 (not changed here). Machine: 8 cores shared with the
other helpers' runs; this task ran one ngspice process at a time.

## 1. The logic bench (measured by the bench)

Command, from the worktree's root, after `make model-build`:

    bash bench/logic.sh                                                      (22:53 UTC; 159 checks then, two added since)
    signoff sim signoff/keelo.toml logic --corner tt --out build/logic_sim   (22:54 UTC, 9.2 s)

Final run on the committed logic (9a39a97), 23:12 UTC:

    signoff sim signoff/keelo.toml logic --corner tt --out build/logic_final
    -> logic tt: checks=161, failures=0, unknown_outputs=0; rows logic_bench and logic_reset met

Planted fault 3 on the same files (a copy in /tmp, tests/faults/band_search_wrong_way.patch applied with
`patch -p1`, regenerated on the moved line and checked with `git apply --check`): checks = 161,
**failures = 89**, so the row logic_bench fails as it must.

Result: **checks = 161, failures = 0**; unknown_outputs = 0 (the reset test); signoff sim: rows
logic_bench and logic_reset met. Before this work the bench had 96 checks (0 failures). `make test` (the
model's unit tests and make model's P = 5 / P = 15 / unreachable cases) passes on the new logic.
`make rtl-lint`: Verilator -Wall clean, Yosys synthesis with no latch.

New and changed cases (every target and limit read from the parameter file at run time):

| Case | Checks | What it shows |
|---|---|---|
| lol clear before the event (override, P = 5 and 15, slip, auto_recal slip) | 5 | the "lol within two windows" checks start from lol = 0 and locked = 1 |
| P = 5 and P = 15 written while locked | 2 | the pump stays on for 10 us: the watchdog takes fb at 1.6 and 0.5 times REF for no loss |
| recalibration: KCOUNT after auto_recal and after a CTRL.recal write | 2 | the same band and KCOUNT within +-1 of the cold start (53, 53, 53) |
| enable 0 | 1 | cal_done, cal_fail, busy and locked read 0 in OFF |
| recal without enable (CTRL = 0x04 and 0x06 from lock) | 7 | the loop stays powered, pump on, clamp off, locked, no recalibration, CTRL still 0x01, for 1024 cycles |
| REF lost for 20 us while locked, without auto_recal | 10 | see section 2 |
| REF lost for 20 us while locked, with auto_recal | 10 | see section 2 |
| REF lost for 2 us in the neighbours' counts | 2 | lol set; the calibration restarts and ends on the cold start's band and KCOUNT (8, 53) |
| reach: band 0 at f(0, VDD - 0.33 V), band 15 at f(15, 0.33 V) | 2 x 9 | locks, the band expected, VCTRL in the window, lock held 20 us |
| reach: f(0, VDD - 0.30 V) x (1 + 1/2048), f(15, 0.30 V) x (1 - 1/2048) | 2 x 4 | cal_fail, never locked, parked clamped |

## 2. Loss of the reference (S-3): the watchdog's measured figures

The model drops 5000 REF cycles (`ref_skip`) 10 us after lock at 8.0 GHz (band 8, P = 8, tt file);
the oscillator keeps running. The watchdog (N_QUIET = 16 fb edges) as committed (c161fc0):

| figure (measured by the bench) | without auto_recal | with auto_recal |
|---|---|---|
| locked falls after REF's last rising edge | 81.5 ns (limit N_QUIET + 5 fb periods at f(band 8, 0 V): 86 ns) | 81.5 ns |
| lol while REF is stopped, locked while stopped | set throughout, low throughout | same |
| pump while REF is stopped | off from the flag on; the oscillator -39.49 MHz over the gap (VCTRL about 0.1 V low, all of it from DN held on before the flag) | same |
| after REF returns | no recalibration; lol set for 50 us (output at once, STATUS from 8 cycles); locked again 5.14 us after the return (the loop pulls itself back from the held VCTRL) | a recalibration starts within 16 cycles; locked again on band 8, KCOUNT 53 (cold start 8, 53); lol kept |

Earlier form, not kept (failures while designing):
- `alive` toggled every two clk cycles with N_QUIET = 32: locked fell 142.8 ns after REF's last edge, and
  the oscillator ended -64.88 MHz low: for those 143 ns the PFD holds DN on (no REF edge ends it), the
  filter's C1 loses about 1.4 mV a ns, and the pump was off only from the flag on. Toggling every clk edge
  with N_QUIET = 16 halves the wait (77.5 ns, then 81.5 ns once `lost` reads the registered count, for
  timing at fb's 440 MHz) and the drift (-37.67 then -39.49 MHz).
- Before the pump was gated by the flag (first draft), DN stayed on for the whole gap and VCTRL railed.
- STATUS read lol_q | lost_c2 (the synchronised flag): for the first three clk cycles after REF returns
  it still shows locked = 1, lol = 0 (cycle 0: STATUS 0x0a; cycle 3: 0x12). The outputs follow the flag
  directly. Kept, and documented (the bus is synchronous to clk_out; with REF stopped there is no bus);
  the bench checks STATUS from 8 reference cycles after the return.

Margin of N_QUIET (scratch copies in /tmp with only N_QUIET changed, the whole logic bench each, 23:00
UTC): N = 3 fails 14 of 161 checks (the watchdog trips while REF runs: "still locked 20 us on" in every
target case, "no false loss of the reference" at P = 5, ...); N = 5 and 6 pass every check; N = 8 passes
but for "REF lost (auto_recal): the same band and KCOUNT +-1" (51 against 53: the recalibration's two
trim counts, each within +-1 of the true count, can differ from the cold start's by 2, which the +-1 of
the check does not cover; with N = 16 it reads 53 against 53). N = 16 is three times the largest quiet
run that the reckoning allows (5) and more than three times what the bench shows (under 5).

## 3. The reach factor (S-4)

The logic's counts measure f at the clamp's CSEL 01 and 10 levels, so the factor was taken from settled
oscillator points at each corner's measured clamp levels, by bench/blockfit.py's own decks (`clamp`,
`bias_pg`, `osc_point`), through a scratch script and a copy of the configuration pointing the model
bench's command at it (neither committed; build/reach/osc_reach.py, build/reach/keelo_reach.toml):

    signoff sim build/reach/keelo_reach.toml model --corner ss --out build/reach/ss   (22:39, 3:45 wall, 198 CPU-s)
    signoff sim build/reach/keelo_reach.toml model --corner ff --out build/reach/ff   (4:05, 213 CPU-s)
    signoff sim build/reach/keelo_reach.toml model --corner tt --out build/reach/tt   (3:56, 204 CPU-s)

Bands 7, 0 and 15: VDD/2 from bench/vco.sp's corner state (36 ns), then chains VDD/2 -> CSEL 01 level ->
0.33 V -> 0.30 V and VDD/2 -> CSEL 10 level -> VDD - 0.33 V -> VDD - 0.30 V, each point from its
neighbour's state (20 ns, two 6 ns windows). No point failed (blockfit's checks: no transient-op
fallback, swing over 300 mVppd, windows within 0.5 MHz: at most 0.323 MHz, ss band 15 at 0.30 V). The
window's edges agree with runs/vco-bands.md's settled bench within 0.1 MHz at every corner (e.g. ss band 0:
8.591311 / 8.793756 against 8.5913 / 8.7937 GHz); tt band 0 at VDD/2 reads 8.657922 against the committed
parameter file's 8.658245 (another starting state).

Frequencies (GHz) and the ratios (r = how far the band reaches beyond the counts' centre, in halves of
their difference; rtl/README.md, "The reach factor", has the definition):

| corner, clamp 01 / 10 (V) | band | 0.30 | 0.33 | clamp 01 | VDD/2 | clamp 10 | VDD - 0.33 | VDD - 0.30 | r_hi | r_lo |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.4505 / 0.7510 | 0 | 8.546375 | 8.554858 | 8.594981 | 8.657922 | 8.713474 | 8.742470 | 8.747711 | 1.578 | 1.820 |
| | 7 | 7.949446 | 7.956667 | 7.990822 | 8.045726 | 8.095292 | 8.120488 | 8.125074 | 1.570 | 1.792 |
| | 15 | 7.388006 | 7.394095 | 7.423403 | 7.470980 | 7.514782 | 7.536538 | 7.540552 | 1.564 | 1.775 |
| ss, 0.4294 / 0.7149 | 0 | 8.591311 | 8.601492 | 8.640545 | 8.705400 | 8.762854 | 8.787829 | 8.793756 | 1.505 | 1.805 |
| | 7 | 7.916665 | 7.925388 | 7.959109 | 8.016835 | 8.068797 | 8.090674 | 8.095847 | 1.493 | 1.774 |
| | 15 | 7.280255 | 7.287452 | 7.317193 | 7.367437 | 7.414337 | 7.433701 | 7.438109 | **1.489** | 1.761 |
| ff, 0.4719 / 0.7873 | 0 | 8.413301 | 8.419987 | 8.456815 | 8.513525 | 8.567448 | 8.600667 | 8.605497 | 1.688 | 1.787 |
| | 7 | 7.901346 | 7.906945 | 7.938965 | 7.988408 | 8.037114 | 8.066746 | 8.071053 | 1.692 | 1.767 |
| | 15 | 7.413220 | 7.417842 | 7.445682 | 7.488692 | 7.532465 | 7.558651 | 7.562495 | 1.692 | **1.748** |

k_hi = 1.4894 (ss, band 15) -> REACH_HI_64 = 95 (1.484); k_lo = 1.7481 (ff, band 15) -> REACH_LO_64 =
111 (1.734), both rounded down. The ratio at VDD - 0.33 V: tt 1.476 to 1.489, ss 1.399 to 1.408, ff 1.601
to 1.604; at 0.33 V: 1.612 to 1.677 at every corner.

### The trim window: 2048 against 4096 (scratch scans, keelo_model's Pll around the logic, tt file)

Targets at f(0, VDD - d) x (1 + n/2048) and f(15, d) x (1 - n/2048), each a cold start to lock or cal_fail
(build/dbg/reach.cpp, not committed):

| target (band 0, top) | 2048 cycles, K 95 | 4096 cycles, K 95 |
|---|---|---|
| VDD - 0.35 V, n = -1 / -0.5 / 0 / +1 | lock / lock / lock / lock | lock / lock / lock / lock |
| VDD - 0.34 V, n = -1 / -0.5 / 0 / +1 | lock / lock / lock / cal_fail | lock / lock / lock / cal_fail |
| VDD - 0.335 V, n = -1 / -0.5 / 0 / +1 | lock / lock / lock / cal_fail | lock / lock / lock / cal_fail |
| VDD - 0.33 V, n = -1 / -0.5 / 0 / +1 | lock / lock / **cal_fail** / cal_fail | lock / lock / lock / cal_fail |
| VDD - 0.30 V, n = -1 / -0.5 / 0 / +1 | cal_fail / **lock** / cal_fail / cal_fail | cal_fail / cal_fail / cal_fail / cal_fail |
| band 15, 0.33 V, n = -1 / 0 / +1 | lock / lock / lock | lock / lock / lock |
| band 15, 0.30 V, n = -1 / 0 / +1 | lock / cal_fail / cal_fail | lock / cal_fail / cal_fail |

(n = -1 at 0.30 V is a target inside the window.) Over 2048 cycles the bench's case f(0, VDD - 0.33 V)
failed (4 checks: locks from reset, cal_done set and cal_fail clear, the PFD error and the lock held 20 us on) with the new factor: the
counts' +-1 blur the limit by up to 2.5 counts, 11 MHz, against 7 MHz between VDD - 0.33 V and VDD -
0.30 V there, and f(0, VDD - 0.30 V) - 0.5 count was accepted. Over 4096 cycles the scan brackets as the
design review asks. The trim windows are therefore 4096 cycles (16.4 us more calibration) and K_TRIM
702 (section 4).

The old factor (1.8 on both sides, 2048 cycles) accepted f(0, VDD - 0.30 V) x (1 + 1/2048) at tt (the
bench's case failed 3 checks: no cal_fail, locked, not parked), as the design review's S-4 says.

## 4. K_TRIM and the trim over 4096 cycles (keelo_model, P = 8)

    build/reach/cmp.sh tests/cases/model_params_tt.txt     (keelo_model from b14e6b5's rtl in /tmp against this branch's)

| tt, target | before (2048, K 351): band / trim / kcount / bw MHz / peaking dB / lock us / relock us | after (4096, K 702) |
|---|---|---|
| 7.8 GHz | 10 / 5 / 27 / 3.36593 / 1.14041 / 59.9 / 1.86196 | 10 / 6 / 51 / 3.64525 / 1.08623 / 76.7 / 1.84966 |
| 8.0 GHz | 8 / 5 / 27 / 3.17477 / 1.18119 / 58.4 / 1.73943 | 8 / 5 / 53 / 3.17477 / 1.18119 / 74.8 / 1.73943 |
| 8.2 GHz | 5 / 5 / 26 / 3.74782 / 1.06546 / 57.0 / 1.60726 | 5 / 5 / 54 / 3.74782 / 1.06546 / 73.0 / 1.60726 |

At 7.8 GHz the count over 2048 read 27 where the finer count reads 51 (25.5 over 2048): T = round(702 /
51) - 8 = 6. VCTRL in lock is unchanged. Bandwidth and peaking stay inside 2 to 5 MHz and 1.5 dB.

The same at ff, on a parameter file written for this comparison by bench/blockfit.py's extract() alone,
one ngspice run at a time (scratch build/reach/params1.py through a copy of the configuration,
build/reach/keelo_params1.toml; 22:50 to 22:59 UTC, 549 s, 429 CPU-s; signoff exits 1 because that
script prints no row's figure, the file itself is complete):

    signoff sim build/reach/keelo_params1.toml model --corner ff --out build/params1/ff
    build/reach/cmp.sh build/params1/ff/spec/model/ff/model_params.txt

| ff, target | before (2048, K 351) | after (4096, K 702) |
|---|---|---|
| 7.8 GHz | 10 / 7 / 24 / 3.64604 / 1.33400 / 59.9 / 1.50491 | 10 / 6 / 49 / 3.39243 / 1.39374 / 76.7 / 1.50901 |
| 8.0 GHz | 7 / 5 / 26 / 3.28367 / 1.42029 / 58.4 / 1.23930 | 7 / 6 / 50 / 3.54694 / 1.35462 / 74.8 / 1.23930 |
| 8.2 GHz | 4 / 6 / 25 / 3.83759 / 1.29037 / 57.0 / 1.38469 | 4 / 6 / 51 / 3.83759 / 1.29037 / 73.0 / 1.38469 |

The same at ss (parameter file 23:00 to 23:06 UTC, 373 s, 365 CPU-s; `signoff sim
build/reach/keelo_params1.toml model --corner ss --out build/params1/ss`):

| ss, target | before (2048, K 351) | after (4096, K 702) |
|---|---|---|
| 7.8 GHz | 9 / 5 / 28 / 3.55590 / 0.958228 / 59.9 / 2.16166 | 9 / 5 / 56 / 3.55590 / 0.958228 / 76.7 / 2.16166 |
| 8.0 GHz | 7 / 5 / 27 / 3.76066 / 0.926489 / 58.4 / 2.07961 | 7 / 5 / 56 / 3.76066 / 0.926489 / 74.8 / 2.07961 |
| 8.2 GHz | 5 / 5 / 28 / 3.31104 / 0.997250 / 57.0 / 2.08744 | 5 / 5 / 56 / 3.31104 / 0.997250 / 73.0 / 2.08744 |

The worst peaking at ff goes from 1.420 to 1.394 dB, the bandwidth stays within 3.28 to 3.84 MHz (the
before column agrees with CI's model bench at ff, 1.41 dB and 3.24 to 3.80 MHz, within this file's own
re-measurement).

## 5. Follow-up (2026-12-23, 23:37 to 23:52 UTC): cold starts below band 8, the timer's guard

The logic bench gained 80 checks (161 -> 241): cold starts with targets between bands 8 and 9, three
quarters of the way to band 9 and mid-band 9 to 15, where the band search's first trial (band 8) is far from
the answer, so that a T_SETTLE shorter than the oscillator's start fails by a clear margin (design review,
S-5). keelo_ctrl's timer constants are guarded at elaboration (an even count from 2 to 4096, else
`$error`). The runs, the margins and the waits' scratch copies are in runs/model-settle.md, section 6:
`bash bench/logic.sh` on the committed files: checks = 241, failures = 0, unknown_outputs = 0; fault 3
(the patch regenerated for its moved line): failures = 151.

A note on section 2's margin of N_QUIET: the "KCOUNT +-1" miss at N = 8 (51 against 53) is the counts'
resolution and not the watchdog: the committed logic shows the same 51 against 53 when only the
oscillator's start in the parameter file moves (runs/model-settle.md, section 6).
