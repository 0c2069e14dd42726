# keelo_ctrl: the loop's logic

`keelo_ctrl` is the synthesisable SystemVerilog logic of the architecture's "Logic" section: it powers the
loop up in order, calibrates the oscillator's band by counting the divided clock against the reference,
measures the oscillator's gain to set the pump trim, releases the loop, and reports lock and loss of lock
through eight 8-bit registers. One module a file; no initial blocks, no delays (each file carries a
`timescale` line only, for Icarus and ngspice's d_cosim).

| File | Module | What it is |
|---|---|---|
| `keelo_ctrl.sv` | `keelo_ctrl` (top) | clock divider (clk = ref_clk / 2), resets, the fb count's synchroniser, registers, sequencer, lock detector |
| `keelo_fb_count.sv` | `keelo_fb_count` | the fb domain: a 14-bit counter of fb's rising edges (three groups of 4, 5 and 5 bits with carries registered one edge ahead, for 400 MHz) and its Gray image in flops |
| `keelo_ref_watch.sv` | `keelo_ref_watch` | the fb domain: the reference's watchdog (design review, S-3): counts fb edges between changes of a clk-domain toggle and flags the reference lost after N_QUIET = 16 |
| `keelo_rst_sync.sv` | `keelo_rst_sync` | one domain's reset: asserted asynchronously, released on the domain's second clock edge |

Checks (from the project's root, `mk/rtl.mk`): `make rtl-lint` (Verilator `--lint-only -Wall` with no
waiver, then Yosys `read_slang` and `synth` of keelo_ctrl, failing on any latch) and `make reset-test`
(the reset test `tb/reset_tb.sv` in Icarus; it prints `unknown_outputs = N`, the row logic_reset). The
self-checking bench around the loop model (row logic_bench) and the flow script are not part of this
directory.

## Clocks and resets

- **ref_clk** (250 MHz) clocks one flop, the divider: clk = ref_clk / 2 = 125 MHz. **clk_out** is that
  flop's output. Everything but the fb counter runs on clk.
- **fb** (the divider's output, asynchronous to ref_clk, up to 400 MHz at P = 5) clocks only
  `keelo_fb_count` and `keelo_ref_watch` (below). Its Gray word is read in clk through two flops and converted to binary in a third; a
  window's count is the difference, modulo 2^14, of two reads taken W / 2 clk cycles apart (W in
  reference cycles), so the synchroniser's latency cancels. The difference itself is registered (the
  window's start read comes from a copy of the binary count one cycle older), which keeps the Gray
  decode and the subtraction in separate clk cycles.
- **rst_n** (active low) resets the three domains (ref_clk's divider flop, clk, fb) at once and
  asynchronously; each leaves reset on its own second clock edge after rst_n rises (`keelo_rst_sync`).
  With the oscillator off fb does not toggle and the fb domain stays in reset at a count of 0: every
  output is still known, and nothing in clk depends on fb but the counts and the watchdog's flag, each
  through its two-flop synchroniser.
- Every output is a flop with an asynchronous reset, or a multiplexer of such flops (band, trim and
  reg_rdata; reg_rdata also follows reg_addr), or, for locked, lol and pump_en, an AND or OR of a
  clk-domain flop with the watchdog's fb-domain flop `ref_lost` (a two-input gate of two flops).

## Loss of the reference (design review, finding S-3)

The core runs on clk = ref_clk / 2, so it stops with the reference, and a detector on clk cannot see the
loss. The watchdog (`keelo_ref_watch`) runs on fb, which runs as long as the oscillator does:

- clk toggles `alive` at every edge (a level lasts two reference cycles). In the fb domain two flops
  synchronise it and a third finds its changes; a counter counts fb's rising edges since the last change
  and, when it reaches **N_QUIET = 16**, sets `ref_lost`. While REF runs at most 5 fb edges pass between
  two changes (3 at lock, where fb = REF, and one for a synchroniser that resolves late; 5 in the fastest
  case, P = 5 at REF = 250 MHz with fb up to 440 MHz before cal_fail), so 16 is three times the largest.
- `ref_lost` sets at most N_QUIET + 5 fb periods after REF's last rising edge: **84 ns at lock** (fb =
  REF = 250 MHz). At once and with clk stopped it takes `locked` low, `lol` high and `pump_en` low at the
  outputs (`locked = locked_q & !ref_lost`, `lol = lol_q | ref_lost`, `pump_en = pump_en_q & !ref_lost`).
  The pump is turned off because without REF edges the PFD holds DN on and would rail VCTRL; off, the
  filter holds VCTRL and the oscillator stays near its frequency. Until the flag sets, DN does run: at
  tt about 0.1 V off VCTRL, -39 MHz at 8 GHz (the logic bench; runs/logic-s3-s4.md).
- When REF is back, the core brings `ref_lost` into clk through two flops and acts on its rising edge
  (ref_event), in any state past BIAS: lol_q sets and locked_q clears; a calibration in progress (VCO to
  RELEASE) restarts from the band search, because its windows counted over the gap; in TRACK the lock
  detector restarts its history and its window, and with CTRL.auto_recal = 1 a calibration starts; FAIL
  stays parked. A calibration started by the loss keeps lol (the reason), as one started by a loss of
  lock does. The next clk flop acknowledges the flag back to the fb domain in the same edge that sets
  lol_q; `ref_lost` clears once the acknowledgement has arrived (two flops) and the reference is back.
  A new loss sets it again before any clear, so no loss is missed and the `lol` output never dips.
- STATUS reads `locked_q & !lost_c2` and `lol_q | lost_c2` (lost_c2: ref_lost synchronised into clk), so
  the register bus stays synchronous to clk_out; for the first three clk cycles after REF returns STATUS
  still shows the state before the loss, while the outputs follow `ref_lost` directly.
- Without auto_recal, the loop pulls itself back once REF returns (VCTRL was held), and locked rises
  again under the detector's four-window rule; lol stays set until written.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divided oscillator clock (asynchronous) |
| reg_addr | in | 3 | register address (synchronous to clk_out) |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write: one clk_out cycle high, sampled at clk_out's rising edge |
| reg_rdata | out | 8 | the register at reg_addr (combinational from clk-domain registers) |
| pd | out | 1 | bias power-down, 1 = off (the bias block's PD) |
| vco_en | out | 1 | oscillator enable (VCOEN) |
| pump_en | out | 1 | pump enable (PUMPEN); low while the reference is lost (the watchdog) |
| clamp | out | 1 | VCTRL clamp on (CLAMP) |
| csel | out | 2 | clamp level (CSEL1, CSEL0): 00 VMID, 01 VMID - 0.15 V, 10 VMID + 0.15 V |
| band | out | 4 | oscillator bank B3..B0: BAND_OVR's code when its enable is set, else the calibrated band |
| trim | out | 4 | pump trim T3..T0 (Icp = 4 uA x (8 + T)): TRIM_OVR's code when set, else the calibrated trim |
| p | out | 4 | divider word P3..P0 = PDIV |
| locked | out | 1 | lock (STATUS bit 3); low while the reference is lost (the watchdog) |
| lol | out | 1 | loss of lock, sticky (STATUS bit 4); high while the reference is lost, and set by its loss |
| clk_out | out | 1 | clk = ref_clk / 2, the register bus's clock |

Reset values of the outputs: pd = 1, vco_en = 0, pump_en = 0, clamp = 1, csel = 00, band = 0 (the
calibrated band's reset value), trim = 4 (a mid code), p = 8, locked = 0, lol = 0, clk_out = 0.

Parameter: `K_TRIM` (default 702), the pump trim's constant below; "K_TRIM" below gives its source.

## Register map (8 x 8 bit; bits not listed read 0 and ignore writes)

| Addr | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_recal, 2 recal | enable 1, auto_recal 0 | enable and auto_recal read/write; recal: a write of 1 restarts the calibration from the band search (from any state past BIAS; ignored in OFF and BIAS), reads 0. A write with recal = 1 and enable = 0 is ignored as a whole (enable, auto_recal and recal keep their values): a recalibration asked of a loop that is to be off asks nothing, and it does not power the loop down |
| 1 | PDIV | 3:0 P | 8 | read/write; a write of P < 5 is ignored. A write while tracking changes p at once and nothing else |
| 2 | BAND_OVR | 4 enable, 3:0 code | 0 | read/write |
| 3 | TRIM_OVR | 4 enable, 3:0 code | 0 | read/write |
| 4 | STATUS | 0 busy, 1 cal_done, 2 cal_fail, 3 locked, 4 lol | 0 | read; a write with bit 4 = 1 clears lol (a loss of lock in the same cycle wins). cal_done and cal_fail read 0 in OFF. locked and lol follow the watchdog through clk's synchroniser (above) |
| 5 | BAND | 3:0 | 0 | read: the band output |
| 6 | TRIM | 3:0 | 4 | read: the trim output |
| 7 | KCOUNT | 7:0 | 0 | read: the trim's count difference c_hi - c_lo over 4096 cycles (53 at 8.0 GHz in the model at tt), saturated to 0..255; 0 until the first trim check |

A write is one clk_out cycle with reg_we high; a CTRL write acts on the sequencer one clk cycle later
(enable and recal are registered first).

## Sequencer (as built)

Every output below is a flop loaded from the next state, so it changes at the clk edge that enters the
state. Waits and windows are in reference cycles (4 ns); the core counts clk cycles, each wait lasting
exactly N / 2 of them.

| State | pd | vco_en | clamp | csel | pump_en | busy | What happens |
|---|---|---|---|---|---|---|---|
| OFF | 1 | 0 | 1 | 00 | 0 | 0 | after reset, or whenever CTRL.enable = 0 (from any state); locked, cal_done and cal_fail = 0 (nothing is calibrated; lol is sticky and stays). enable = 1 -> BIAS |
| BIAS | 0 | 0 | 1 | 00 | 0 | 0 | wait 500 (2 us bias settle) -> VCO |
| VCO | 0 | 1 | 1 | 00 | 0 | 0 | one clk cycle -> band search |
| SEARCH (settle, count) | 0 | 1 | 1 | 00 | 0 | 1 | for bit 3..0: band = decided \| (1 << bit), wait 32, count fb over 256; count > 256 ("too fast") keeps the bit (more C, lower f), else it is cleared |
| NEIGHBOURS (settle, count) | 0 | 1 | 1 | 00 | 0 | 1 | for decided - 1, decided, decided + 1 within 0..15, rising: band = it, wait 32, count over 2048; keep the least \|count - 2048\|, ties the lower code |
| TRIM low (settle, count) | 0 | 1 | 1 | 01 | 0 | 1 | band = the chosen code; wait 512, count 4096 -> c_lo |
| TRIM high (settle, count) | 0 | 1 | 1 | 10 | 0 | 1 | wait 512, count 4096 -> c_hi |
| TRIM check | 0 | 1 | 1 | 10 | 0 | 1 | two clk cycles (the difference, the deviation and its side are registered first): KCOUNT = diff = c_hi - c_lo (saturated 0..255); cal_fail if diff <= 0 or 64 x \|8192 - (c_lo + c_hi)\| > K x diff, K = 95 when c_lo + c_hi < 8192 (the target lies above the counts' centre), else 111 -> FAIL, else -> TRIM step |
| TRIM step | 0 | 1 | 1 | 10 | 0 | 1 | 16 clk cycles: T = 0..15, (8 + T) x diff by addition (no divider, no multiplier); the calibrated trim = the T of least \|K_TRIM - (8 + T) x diff\|, ties the lower T -> RELEASE |
| RELEASE | 0 | 1 | 1 | 00 | 0 | 1 | wait 512, then clamp = 0 and pump_en = 1 at the same edge, cal_done = 1 -> TRACK |
| TRACK | 0 | 1 | 0 | 00 | 1 | 0 | lock detector (below) |
| FAIL | 0 | 1 | 1 | 00 | 0 | 0 | cal_fail = 1; parked, no lock claimed, until recal or enable toggles (cal_fail clears in OFF) |

- The reach check (the design review, findings DR-5 and S-4): the target W = 4096 must lie within what
  the band reaches over the control window, 0.30 V to VDD - 0.30 V, as the two counts (at the clamp's
  CSEL 01 and 10 levels) extrapolate it: W - (c_lo + c_hi) / 2 <= k_hi x diff / 2 above the counts'
  centre and (c_lo + c_hi) / 2 - W <= k_lo x diff / 2 below it, written without division as
  64 x |2W - (c_lo + c_hi)| <= 64k x diff with 64 k_hi = 95 and 64 k_lo = 111 (shifts and adds:
  95 = 64 + 32 - 1, 111 = 95 + 16). The factors are the measured tuning curves' own, at the worst corner ("The reach
  factor", below); the plan's 1.8 on both sides (the window's edges less 10 %) reached beyond the
  window at the top, where the curves flatten.
- The trim: T = round(K / diff) - 8 clamped to 0..15 (the architecture, "Pump trim"), found by stepping.
- A calibration (from VCO, from a CTRL.recal write, or from a loss of lock with auto_recal) starts at the
  first band-search trial (band = 8) with clamp = 1, csel = 00, pump_en = 0, and clears locked,
  cal_done, cal_fail and lol; a calibration started by a loss of lock (auto_recal) leaves lol set, so
  that the status keeps the reason for it. The calibrated trim changes only at the end of TRIM step; on
  cal_fail it keeps its last value. The first trial's wait is T_SETTLE_REF after the oscillator's enable
  (VCTRL is already at VMID: the clamp held it through the bias wait), and T_CLAMP_REF (2.048 us) for a
  recalibration, which engages the clamp wherever the loop left VCTRL (up to 0.3 V from VMID; the
  clamp's settle is 0.34 to 1.06 us to the pump bench's 2 mV from 0.1 V or 1.1 V, "T_CLAMP_REF" below).
- **Lock detector** (the design review, finding DR-6), in TRACK on back-to-back windows of 256 from the
  release (each window's end is the next one's start):
  - locked = 1 when the sum of the last four windows' counts lies in 1024 +- 1 (four windows since the
    release or the last restart);
  - while locked, acc += count - 256 each window (acc = 0 at the window that set locked); |acc| >= 2
    sets lol = 1 and locked = 0, and restarts acc and the four-window history; the same four-window rule
    may set locked again (the loop can pull itself back, e.g. after a band override that railed VCTRL
    is written back). With CTRL.auto_recal = 1 the loss of lock starts a calibration.
  - lol is sticky: cleared by writing STATUS bit 4 = 1, or when a calibration starts (but for the one
    that the loss of lock itself started).
- A write to PDIV, BAND_OVR or TRIM_OVR changes p, band or trim at once in every state and starts
  nothing; the lock detector then shows its effect.

## Timing constants and their sources (localparams in keelo_ctrl.sv)

| Constant | Reference cycles | Time | Source |
|---|---|---|---|
| T_BIAS_REF | 500 | 2.0 us | the architecture, "Logic": 2 us bias settle |
| T_SETTLE_REF | 32 | 128 ns | the oscillator's start from EN = 0 (runs/model-settle.md, sections 1 and 5): first cycle 46 ns after the enable, within 0.5 MHz at 169 ns at tt (65 / 180 ns at ss, 32 / 147 ns at ff); 19 ns to 0.5 MHz after a band switch. The first trial follows vco_en; "T_SETTLE_REF" below has why 128 ns stands and what the bench shows with less. The architecture's 16 cycles (64 ns) cover only the switch |
| W_SEARCH_REF | 256 | 1.024 us | the architecture, "Band search"; 256 counts at lock |
| W_NB_REF | 2048 | 8.192 us | the design review, DR-5: 24 counts a band step over 2048 |
| T_CLAMP_REF | 512 | 2.048 us | the pump's clamp_settle row (<= 2 us, to within 2 mV from 0.1 V or 1.1 V; the cpclamp bench measures 0.34 to 1.06 us over corners and runs) and the clamp deck of the model's parameters (a 0.15 V step: VCTRL within 2 mV of the level after 156 / 272 / 191 ns at tt / ss / ff, C1 within 1.3 mV after about 2 us); "T_CLAMP_REF" below |
| W_TRIM_REF | 4096 | 16.384 us | twice the architecture's 2048 ("Pump trim": about 27 counts of difference, +-1): 53 counts at 8.0 GHz (tt), so that the reach check resolves the 30 mV between VDD - 0.33 V and VDD - 0.30 V at the top of band 0 (7 MHz: 3.3 counts over 4096, 1.6 over 2048, where the counts' +-1 blurred the check's limit by up to 2.5); the trim's own resolution halves as well |
| T_REL_REF | 512 | 2.048 us | as T_CLAMP_REF (VCTRL back from VMID + 0.15 V to VMID) |
| W_LOCK_REF, LOCK_SUM, LOCK_TOL, LOL_ERR | 256; 1024; 1; 2 | 1.024 us a window | the design review, DR-6 |
| N_QUIET (fb edges, not reference cycles) | 16 fb edges | 64 ns at fb = 250 MHz | "Loss of the reference" above: three times the most fb edges that pass between two changes of `alive` while REF runs |
| the reach factors k_hi, k_lo | 95, 111 (64ths) | - | "The reach factor" below |

A calibration from power-up therefore takes 2.0 us (BIAS) + 4 x 1.152 us (search) + 3 x 8.32 us
(neighbours; two at band 0 or 15) + 2 x 18.43 us (trim) + 0.14 us (check and step) + 2.05 us (release),
about 71 us, then at least four lock windows (4.1 us) before locked can rise (the model: lock 73 to 77 us
after reset at 7.8 to 8.2 GHz, tt).

### The timer's guard

Each wait and window of N reference cycles is loaded into the 11-bit timer as N / 2 - 1 clk cycles. A
constant of 0 would wrap to the longest wait (2048 clk cycles, 16.4 us: a "wait of zero" that waits
longest), an odd N would lose a reference cycle, and an N over 4096 would be cut to its low bits. So every
timer constant (T_BIAS_REF, T_SETTLE_REF, W_SEARCH_REF, W_NB_REF, T_CLAMP_REF, W_TRIM_REF, T_REL_REF,
W_LOCK_REF) must be an even count from 2 (one clk cycle, 8 ns, the shortest wait) to 4096, or elaboration
stops: a named generate block per constant holds an `$error` (an elaboration task, not an initial block).
There is no zero wait; a wait of 0 is an error, not a state that is skipped. Tried on scratch copies with
T_SETTLE_REF = 0, 3 and 8192 (runs/model-settle.md, section 6): Yosys (`read_slang`) and Icarus stop with
the message, and Verilator reports it as USERERROR, which fails `make rtl-lint`, the model's build and so
the logic bench, since the project's Verilator runs keep warnings fatal (a run with `-Wno-fatal` would
only warn).

### T_SETTLE_REF: the oscillator's start

The first band-search trial follows the oscillator's enable. From EN = 0 the oscillator's tail gate ramps
down from VDD before the tank grows: the first cycle comes 46 ns after the enable and the frequency is
within 0.5 MHz of its settled value 169 ns after it at tt (65 and 180 ns at ss, 32 and 147 ns at ff);
after a band switch, with the oscillator running, 19 ns (runs/model-settle.md, sections 1 and 5). The
count's reads trail the window's edges by four clk cycles (the synchroniser and the Gray decode), the same
at both ends, so with 128 ns the first window opens 104 ns after the enable, 58 ns after tt's first cycle
and 39 ns after ss's, where the frequency is within 4 MHz (0.05 %, under 0.15 of the 256 counts). The fb
domain leaves its reset on fb's second edge, so about 3 to 4 fb edges more are lost at the first start
after reset; a window that opens before the start therefore counts band 8 slow by the missing time.

The logic bench's cold starts with targets below band 8 (three quarters of the way to band 9, mid-band 9 to
15, the bottom edge) catch a first window that opens too early, by what the missing time costs: a target x
below band 8 fails when more than x of the 1.024 us window is lost (0.7 % to 7 %, 7 to 72 ns). Measured by
the logic bench (241 checks) on scratch copies of the logic, on the committed tt file, on copies of it with
only osc_start stepped, and on the model bench's ss and ff files, 2026-12-23 23:40 to 23:52 UTC
(runs/model-settle.md, section 6):

| T_SETTLE_REF | wait | first window after EN | tt file (start 46 ns) | start stepped in the tt file: first case fails from | ss file (65 ns) | ff file (32 ns) |
|---|---|---|---|---|---|---|
| 32 (committed) | 128 ns | 104 ns | 0 failures of 241 | 100 ns (80 ns passes) | 0 | 4 (the reach cases, below) |
| 16 (half) | 64 ns | 40 ns | 5 (three quarters to band 9, mid-band 9; one KCOUNT +-1) | 35 ns (30 ns passes) | 18 | 4 (the reach cases) |
| 2 (shortest) | 8 ns | 16 ns before EN | 52 (mid-band 9 to 15 and the rest) | 0 ns (20 checks fail with no start at all) | 59 | 50 |

So the committed wait stands with about 50 ns of margin over tt's start and 30 ns over ss's; half of it
fails the bench at tt and ss, and passes at ff, whose start (32 ns) is shorter than its first window's 40
ns. On the ff file the reach bracket's "f(0, VDD - 0.33 V) locks" case gives cal_fail with the committed
logic too: the reach factor is the worst corner's, and at ff the check stops near VDD - 0.36 V ("The reach
factor" below); the bench is defined on the tt file.

### T_CLAMP_REF and T_REL_REF: the clamp's settle

The source is the pump's clamp_settle row (at most 2 us for VCTRL to come within 2 mV of the level from
0.1 V or 1.1 V, a step of 0.5 V), which the cpclamp bench measures at 0.34 to 1.06 us over corners and
runs (runs/cp-benches.md, runs/cp-spe2.md), and the clamp deck of the model's parameters: after CSEL 01 ->
00 (a 0.15 V step) VCTRL is within 2 mV of the level after 156 / 272 / 191 ns at tt / ss / ff, while C1
follows through R1 with about 0.41 us and is within 1.3 mV after about 2 us (runs/model-settle.md, section
2). 2.048 us covers the row's limit, the recalibration's start from wherever the loop left VCTRL (up to 0.3
V from VMID), and C1, which carries the last step into the release.

The logic bench cannot tell a shorter clamp wait, and that is not for want of a case: in the 16.4 us trim
windows VCTRL is within 2 mV of its level after 0.16 to 0.27 us, and one count of a 4096-cycle window
stands for about 5.7 mV of VCTRL held over the whole window (0.3 V for KCOUNT 53 at tt). The clamp law's
error after a 0.15 V step integrates to about 7 mV us (an effective 48 ns), 0.44 mV over the window: 0.08
of a count for c_lo's 0.15 V step and 0.16 for c_hi's 0.3 V step, so a wait of one clk cycle lowers KCOUNT
by about a quarter of a count at tt (more at ss, whose clamp is slower), under the counts' own +-1. Measured by
the bench (runs/model-settle.md, section 6): T_CLAMP_REF = 16 (64 ns) and 2 (8 ns), and 2 with T_REL_REF =
2, fail nothing on the tt file; on the ss file T_CLAMP_REF = 2 reads the cold start's KCOUNT 54 against 56
and fails the three "KCOUNT +-1" checks, which the committed logic also fails on the tt file with its
oscillator's start set to 40, 60 or 80 ns (KCOUNT 51 against 53: c_lo and c_hi are each within +-1 of
their true value, so two calibrations can differ by 2 or 3), so that is not a clear catch. The committed
wait stands on its source, not on the bench.

## The reach factor (design review, finding S-4)

What the logic's counts measure: c_lo and c_hi are the band's frequency at the clamp's CSEL 01 and 10
levels, counted against the target over W = 4096 reference cycles (c = W x f / f_target). The target is
reachable when f(band, 0.30 V) <= f_target <= f(band, VDD - 0.30 V). In the counts' own terms the band
reaches, above the centre (c_lo + c_hi) / 2, r_hi x diff / 2 and, below it, r_lo x diff / 2, with

    r_hi = 2 (f(VDD - 0.30) - (f(CSEL 01) + f(CSEL 10)) / 2) / (f(CSEL 10) - f(CSEL 01))
    r_lo = 2 ((f(CSEL 01) + f(CSEL 10)) / 2 - f(0.30)) / (f(CSEL 10) - f(CSEL 01))

(the count's scale W / f_target cancels). The logic takes k_hi and k_lo as the smallest r_hi and r_lo
measured, so that no target beyond the window's edge passes at any corner; at the others the check gives
up part of the window's last tens of mV.

Settled oscillator points by bench/blockfit.py's own decks (`osc_point`: bias, vco, coil and cmldiv2 A,
.ic at the running state, kick, 20 ns, two 6 ns windows) at the clamp levels measured by its `clamp` deck
at each corner (2026-12-23; runs/logic-s3-s4.md has the commands, every frequency and the cross-checks:
the window's edges agree with runs/vco-bands.md's settled bench within 0.1 MHz):

| corner | clamp CSEL 01 / 10 (V) | band | f(01) / f(10) (GHz) | f(0.30) / f(VDD - 0.30) (GHz) | r_hi | r_lo | r at VDD - 0.33 / 0.33 V |
|---|---|---|---|---|---|---|---|
| tt (1.20 V) | 0.4505 / 0.7510 | 0 | 8.594981 / 8.713474 | 8.546375 / 8.747711 | 1.578 | 1.820 | 1.489 / 1.677 |
| | | 7 | 7.990822 / 8.095292 | 7.949446 / 8.125074 | 1.570 | 1.792 | 1.482 / 1.654 |
| | | 15 | 7.423403 / 7.514782 | 7.388006 / 7.540552 | 1.564 | 1.775 | 1.476 / 1.642 |
| ss (1.14 V) | 0.4294 / 0.7149 | 0 | 8.640545 / 8.762854 | 8.591311 / 8.793756 | 1.505 | 1.805 | 1.408 / 1.639 |
| | | 7 | 7.959109 / 8.068797 | 7.916665 / 8.095847 | 1.493 | 1.774 | 1.399 / 1.615 |
| | | 15 | 7.317193 / 7.414337 | 7.280255 / 7.438109 | **1.489** | 1.761 | 1.399 / 1.612 |
| ff (1.26 V) | 0.4719 / 0.7873 | 0 | 8.456815 / 8.567448 | 8.413301 / 8.605497 | 1.688 | 1.787 | 1.601 / 1.666 |
| | | 7 | 7.938965 / 8.037114 | 7.901346 / 8.071053 | 1.692 | 1.767 | 1.604 / 1.653 |
| | | 15 | 7.445682 / 7.532465 | 7.413220 / 7.562495 | 1.692 | **1.748** | 1.604 / 1.642 |

- k_hi = 1.4894 (ss, band 15), taken down to 95 / 64 = 1.484; k_lo = 1.7481 (ff, band 15), taken down
  to 111 / 64 = 1.734. The top is the tighter side because the curves flatten more there, and ss is
  its worst corner because the clamp's step follows VDD (0.1426 V at ss, 0.1575 V at ff) while the
  window's edge stays 0.30 V from the rail, so at ss the edge is the fewest clamp steps away.
- What passes inside the window: at the bottom every corner passes VCTRL 0.33 V (r 1.61 to 1.68 against
  1.734). At the top ss passes VDD - 0.33 V (1.40 to 1.41); at tt bands 7 and 15 pass it (1.482,
  1.476 against 1.484) and band 0 stops about 2 mV short of it (1.489); ff stops near VDD - 0.36 V
  (1.60 at VDD - 0.33 V). The specification's 7.80 to 8.20 GHz lie far inside the bands' reach, so
  no product target comes near these limits.
- The plan's 1.8 on both sides accepted, at tt, band 0 up to 8.761 GHz against its 8.748 GHz at VDD -
  0.30 V (the design review, S-4): the loop then locked with VCTRL outside the pump's window.
- The counts' resolution: c_lo and c_hi are each within +-1 of W f / f_target, which moves the check's
  limit by up to (2 + 2k) / 2 = 2.5 counts of W in the worst case (both counts off by nearly one in
  opposite directions): 5 MHz at 8.7 GHz over 4096 cycles, 11 MHz over the architecture's 2048. Over
  2048 the logic bench's bracket at tt failed: f(0, VDD - 0.33 V) gave cal_fail (KCOUNT 27; a target half
  a count lower locked, and one at f(0, VDD - 0.30 V) - 0.5 count locked too). Over 4096 a scan of
  targets from f(0, VDD - 0.35 V) to f(0, VDD - 0.30 V) + 1 count locked everywhere up to f(0, VDD -
  0.33 V) and failed everywhere from f(0, VDD - 0.30 V) - 1 count up (runs/logic-s3-s4.md). The
  bracket (7 MHz) is still narrower than the worst-case blur, so with other block figures a bracket case
  can flip by a count; that is the counts' resolution, which a longer window would cut further.
- The logic bench brackets the reach on the model's curves (the committed tt parameter file, which
  interpolates 1/f^2 between its points): f(0, VDD - 0.33 V) and f(15, 0.33 V) lock, f(0, VDD - 0.30 V)
  + 1/2048 and f(15, 0.30 V) - 1/2048 give cal_fail.

## K_TRIM

The trim sets T = round(K_TRIM / diff) - 8, so Icp = 4 uA x (8 + T) ~ 4 uA x K_TRIM / diff: the pump
current falls as the oscillator's gain (diff, the count difference) rises, and Icp x Kvco, the loop's
gain, stays at the product the loop was designed for. K_TRIM is that product in units and counts:

- the plan's loop (the architecture, "Loop design" and "Pump trim"): Icp = 52 uA, 13 units, with Kvco
  = 350 MHz/V at 8.0 GHz, i.e. 27 counts of difference over 2048 cycles, 54 over 4096: 13 x 54 = 702
  (the plan's 13 x 27 = 351, scaled with the window);
- the measured unit: 51.87 uA at T = 5 and VDD/2 at tt, 3.99 uA a unit (31.92 uA at T = 0, 8 units;
  runs/model-params.md), so 13 units are the plan's 52 uA;
- the measured count difference at 8.0 GHz, by the logic in the model on each corner's block figures:
  27 / 27 / 26 over 2048 at tt / ss / ff (runs/ci-cost-model.md), 53 / 56 / 50 over 4096 (this landing;
  ss and ff on parameter files measured for it, runs/logic-s3-s4.md): the plan's Kvco within 2 % at tt;
- with K_TRIM = 702 the trim codes at 7.8 / 8.0 / 8.2 GHz are 6 / 5 / 5 (tt), 5 / 5 / 5 (ss), 6 / 6 / 6
  (ff); keelo_model measures bandwidth 3.17 to 3.84 MHz and peaking at most 1.39 dB over the nine
  (against 3.17 to 3.84 MHz and 1.42 dB with 351 over 2048; limits 2 to 5 MHz and 1.5 dB);
  runs/logic-s3-s4.md, section 4;
- 13 x 53 = 689 (tt's own count) gives the same codes at tt and ff and T = 4 at ss, where Icp x diff
  would sit 4 % under the design's product instead of 4 % over it; 702 stays.

## Rules fixed before the logic existed (the logic now follows them)

1. **Clamp codes** (second review, case 1). CSEL[1:0] = 00 clamps VCTRL at VMID = VDD/2, 01 at
   VMID - 0.15 V, 10 at VMID + 0.15 V; 11 is VMID too and is never written by the logic. The pump's
   decode (spice/cp.spice) and the logic's encode agree: keelo_ctrl drives 01 for the low trim count
   (c_lo), 10 for the high one (c_hi) and 00 everywhere else, and never 11. The pump bench `cpclamp`
   measures the three levels at each corner, and the model takes the measured levels, not the ideal ones.
2. **The register bus's clock** (second review, case 3). The core runs on clk = ref_clk / 2 (125 MHz).
   That clock is an output port of keelo_ctrl (`clk_out`), and the register bus (reg_addr, reg_wdata,
   reg_we, reg_rdata) is synchronous to it: a write is one `clk_out` cycle with reg_we high, sampled on
   clk_out's rising edge. A writer that holds reg_we for one ref_clk cycle is outside the interface. The
   logic bench drives the bus from `clk_out` at both phases of the internal divider (a write placed on
   each of the two ref_clk cycles of a clk cycle), and the flow's input and output constraints for the bus
   refer to the generated clock at `clk_out`.
3. **Recovery from a rail** (second review, case 2). After a band override that rails VCTRL, writing the
   right band must relock: the logic's bench case "override to an unreachable band, then back" expects
   lock again within the relock budget, and the model carries the pump's measured current at the rails
   (bench `cprecover`). keelo_ctrl leaves the pump on and the clamp off through an override in TRACK;
   the loss of lock that the rail causes restarts the four-window history, and locked rises again when
   the loop is back.
