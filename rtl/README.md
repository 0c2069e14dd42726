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
  `keelo_fb_count`. Its Gray word is read in clk through two flops and converted to binary in a third; a
  window's count is the difference, modulo 2^14, of two reads taken W / 2 clk cycles apart (W in
  reference cycles), so the synchroniser's latency cancels. The difference itself is registered (the
  window's start read comes from a copy of the binary count one cycle older), which keeps the Gray
  decode and the subtraction in separate clk cycles.
- **rst_n** (active low) resets the three domains (ref_clk's divider flop, clk, fb) at once and
  asynchronously; each leaves reset on its own second clock edge after rst_n rises (`keelo_rst_sync`).
  With the oscillator off fb does not toggle and the fb domain stays in reset at a count of 0: every
  output is still known, and nothing in clk depends on fb but the counts.
- Every output is a flop with an asynchronous reset, or a multiplexer of such flops (band, trim and
  reg_rdata; reg_rdata also follows reg_addr).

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
| pump_en | out | 1 | pump enable (PUMPEN) |
| clamp | out | 1 | VCTRL clamp on (CLAMP) |
| csel | out | 2 | clamp level (CSEL1, CSEL0): 00 VMID, 01 VMID - 0.15 V, 10 VMID + 0.15 V |
| band | out | 4 | oscillator bank B3..B0: BAND_OVR's code when its enable is set, else the calibrated band |
| trim | out | 4 | pump trim T3..T0 (Icp = 4 uA x (8 + T)): TRIM_OVR's code when set, else the calibrated trim |
| p | out | 4 | divider word P3..P0 = PDIV |
| locked | out | 1 | lock (STATUS bit 3) |
| lol | out | 1 | loss of lock, sticky (STATUS bit 4) |
| clk_out | out | 1 | clk = ref_clk / 2, the register bus's clock |

Reset values of the outputs: pd = 1, vco_en = 0, pump_en = 0, clamp = 1, csel = 00, band = 0 (the
calibrated band's reset value), trim = 4 (a mid code), p = 8, locked = 0, lol = 0, clk_out = 0.

Parameter: `K_TRIM` (default 351, the plan's 13 x 27), the pump trim's constant below; the measured
value replaces it.

## Register map (8 x 8 bit; bits not listed read 0 and ignore writes)

| Addr | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_recal, 2 recal | enable 1, auto_recal 0 | enable and auto_recal read/write; recal: a write of 1 restarts the calibration from the band search (from any state past BIAS; ignored in OFF and BIAS), reads 0 |
| 1 | PDIV | 3:0 P | 8 | read/write; a write of P < 5 is ignored. A write while tracking changes p at once and nothing else |
| 2 | BAND_OVR | 4 enable, 3:0 code | 0 | read/write |
| 3 | TRIM_OVR | 4 enable, 3:0 code | 0 | read/write |
| 4 | STATUS | 0 busy, 1 cal_done, 2 cal_fail, 3 locked, 4 lol | 0 | read; a write with bit 4 = 1 clears lol (a loss of lock in the same cycle wins) |
| 5 | BAND | 3:0 | 0 | read: the band output |
| 6 | TRIM | 3:0 | 4 | read: the trim output |
| 7 | KCOUNT | 7:0 | 0 | read: the trim's count difference c_hi - c_lo, saturated to 0..255 |

A write is one clk_out cycle with reg_we high; a CTRL write acts on the sequencer one clk cycle later
(enable and recal are registered first).

## Sequencer (as built)

Every output below is a flop loaded from the next state, so it changes at the clk edge that enters the
state. Waits and windows are in reference cycles (4 ns); the core counts clk cycles, each wait lasting
exactly N / 2 of them.

| State | pd | vco_en | clamp | csel | pump_en | busy | What happens |
|---|---|---|---|---|---|---|---|
| OFF | 1 | 0 | 1 | 00 | 0 | 0 | after reset, or whenever CTRL.enable = 0 (from any state); locked = 0. enable = 1 -> BIAS |
| BIAS | 0 | 0 | 1 | 00 | 0 | 0 | wait 500 (2 us bias settle) -> VCO |
| VCO | 0 | 1 | 1 | 00 | 0 | 0 | one clk cycle -> band search |
| SEARCH (settle, count) | 0 | 1 | 1 | 00 | 0 | 1 | for bit 3..0: band = decided \| (1 << bit), wait 32, count fb over 256; count > 256 ("too fast") keeps the bit (more C, lower f), else it is cleared |
| NEIGHBOURS (settle, count) | 0 | 1 | 1 | 00 | 0 | 1 | for decided - 1, decided, decided + 1 within 0..15, rising: band = it, wait 32, count over 2048; keep the least \|count - 2048\|, ties the lower code |
| TRIM low (settle, count) | 0 | 1 | 1 | 01 | 0 | 1 | band = the chosen code; wait 512, count 2048 -> c_lo |
| TRIM high (settle, count) | 0 | 1 | 1 | 10 | 0 | 1 | wait 512, count 2048 -> c_hi |
| TRIM check | 0 | 1 | 1 | 10 | 0 | 1 | two clk cycles (the difference and the deviation are registered first): KCOUNT = diff = c_hi - c_lo (saturated 0..255); cal_fail if diff <= 0 or 10 x \|4096 - (c_lo + c_hi)\| > 18 x diff -> FAIL, else -> TRIM step |
| TRIM step | 0 | 1 | 1 | 10 | 0 | 1 | 16 clk cycles: T = 0..15, (8 + T) x diff by addition (no divider, no multiplier); the calibrated trim = the T of least \|K_TRIM - (8 + T) x diff\|, ties the lower T -> RELEASE |
| RELEASE | 0 | 1 | 1 | 00 | 0 | 1 | wait 512, then clamp = 0 and pump_en = 1 at the same edge, cal_done = 1 -> TRACK |
| TRACK | 0 | 1 | 0 | 00 | 1 | 0 | lock detector (below) |
| FAIL | 0 | 1 | 1 | 00 | 0 | 0 | cal_fail = 1; parked, no lock claimed, until recal or enable toggles |

- The reach check (the design review, finding DR-5): the two counts, at VMID -+ 0.15 V, extrapolated
  linearly to the control window's edges less 10 % (VMID -+ 0.27 V, 1.8 times the clamp step) must
  bracket the target 2048: |2048 - (c_lo + c_hi) / 2| <= 1.8 x diff / 2, written without division as
  10 x |4096 - (c_lo + c_hi)| <= 18 x diff.
- The trim: T = round(K / diff) - 8 clamped to 0..15 (the architecture, "Pump trim"), found by stepping.
- A calibration (from VCO, from a CTRL.recal write, or from a loss of lock with auto_recal) starts at the
  first band-search trial (band = 8) with clamp = 1, csel = 00, pump_en = 0, and clears locked,
  cal_done, cal_fail and lol; a calibration started by a loss of lock (auto_recal) leaves lol set, so
  that the status keeps the reason for it. The calibrated trim changes only at the end of TRIM step; on
  cal_fail it keeps its last value. The first trial's wait is T_SETTLE_REF after the oscillator's enable
  (VCTRL is already at VMID: the clamp held it through the bias wait), and T_CLAMP_REF (2.048 us) for a
  recalibration, which engages the clamp wherever the loop left VCTRL (up to 0.3 V from VMID; the
  clamp's settle is 0.34 to 0.96 us, runs/cp-benches.md).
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
| T_SETTLE_REF | 32 | 128 ns | runs/vco-settle.md: the oscillator settles within 38 to 92 ns from a cold start (the first trial follows vco_en) and 6 to 12 ns after a band switch; the architecture's 16 cycles (64 ns) cover only the switch |
| W_SEARCH_REF | 256 | 1.024 us | the architecture, "Band search"; 256 counts at lock |
| W_NB_REF | 2048 | 8.192 us | the design review, DR-5: 24 counts a band step over 2048 |
| T_CLAMP_REF | 512 | 2.048 us | the pump's clamp_settle row (<= 2 us; runs/cp-benches.md measures 0.34 to 0.96 us) |
| W_TRIM_REF | 2048 | 8.192 us | the architecture, "Pump trim": about 27 counts of difference, +-1 |
| T_REL_REF | 512 | 2.048 us | as T_CLAMP_REF (VCTRL back from VMID + 0.15 V to VMID) |
| W_LOCK_REF, LOCK_SUM, LOCK_TOL, LOL_ERR | 256; 1024; 1; 2 | 1.024 us a window | the design review, DR-6 |

A calibration from power-up therefore takes 2.0 us (BIAS) + 4 x 1.152 us (search) + 3 x 8.32 us
(neighbours; two at band 0 or 15) + 2 x 10.24 us (trim) + 0.14 us (check and step) + 2.05 us (release),
about 54 us, then at least four lock windows (4.1 us) before locked can rise.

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
