`timescale 1ns / 1ps
// keelo_ctrl: the loop's logic (the architecture, section "Logic"; the rules of rtl/README.md).
//
// clk = ref_clk / 2 (125 MHz) from one flop; clk_out is that clock, and the register bus is synchronous
// to it. Everything but the fb counter runs on clk. fb is counted in its own domain (keelo_fb_count) in
// Gray code, read in clk through a two-flop synchroniser and converted to binary; a window's count is the
// difference, modulo 2^14, of two reads. Reset is asserted asynchronously and released synchronously in
// each domain (ref_clk's divider flop, clk, fb) by its own keelo_rst_sync.
//
// Sequencer: OFF -> BIAS -> VCO -> band search (4 trials of 256 reference cycles, MSB first) ->
// neighbours (the decided code and its neighbours over 2048) -> trim (the clamp at VMID - 0.15 V and
// VMID + 0.15 V, 4096 each, reach check, T by stepping 16 codes) -> RELEASE -> TRACK (lock and loss of
// lock on windows of 256), or FAIL (parked, clamped) when the reach check fails. rtl/README.md holds the
// register map, the state table and the source of each timing constant.
//
// Every window and wait is given below in reference cycles (ref_clk, 4 ns) as in the architecture; the
// core counts clk cycles, two reference cycles each, so each wait lasts exactly N / 2 clk cycles.
module keelo_ctrl #(
    // The pump trim's constant: T minimises |K_TRIM - (8 + T) x diff|, i.e. T = round(K / diff) - 8
    // (the architecture, "Pump trim"). 702 = 13 x 54: the pump's 52 uA target (13 units of the measured
    // 3.99 uA) at the measured count difference at 8.0 GHz, 54 over the 4096-cycle trim window (27 over
    // 2048 at tt and ss, 26 at ff); the plan's 351 = 13 x 27 scaled with the window (rtl/README.md).
    parameter int unsigned K_TRIM = 702
) (
    input  logic       ref_clk,    // 250 MHz reference
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       fb,         // divided oscillator clock, asynchronous to ref_clk, up to 400 MHz
    input  logic [2:0] reg_addr,   // register bus, synchronous to clk_out (rtl/README.md, rule 2)
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,     // a write: one clk_out cycle with reg_we high, sampled on its rising edge
    output logic [7:0] reg_rdata,  // the register at reg_addr (combinational from clk-domain registers)
    output logic       pd,         // bias power-down (1 = off)
    output logic       vco_en,     // oscillator enable
    output logic       pump_en,    // charge pump enable
    output logic       clamp,      // VCTRL clamp on
    output logic [1:0] csel,       // clamp level: 00 VMID, 01 VMID - 0.15 V, 10 VMID + 0.15 V (11 never written)
    output logic [3:0] band,       // oscillator bank code (higher = more C = lower f)
    output logic [3:0] trim,       // pump trim T: Icp = 4 uA x (8 + T)
    output logic [3:0] p,          // divider word P (5..15)
    output logic       locked,
    output logic       lol,        // loss of lock, sticky
    output logic       clk_out     // clk = ref_clk / 2, the register bus's clock
);

  // ---------------------------------------------------------------------------------------------------
  // Timing constants, in reference cycles (4 ns), each with its source.
  // Bias settle before the oscillator is enabled: 2 us (the architecture, "Logic", sequencer).
  localparam int unsigned T_BIAS_REF = 500;
  // Oscillator settle before each band count: 128 ns. From EN = 0 the oscillator gives its first cycle
  // 46 ns after the enable and is within 0.5 MHz at 169 ns (tt; 65 and 180 ns at ss), and within 0.5 MHz
  // 19 ns after a band switch (runs/model-settle.md); the first trial follows the oscillator's enable, so
  // the wait covers the cold start (the architecture's 16 cycles, 64 ns, cover only the band switch).
  // The count's reads trail by four clk cycles, so the first window opens 104 ns after the enable
  // (rtl/README.md, "T_SETTLE_REF").
  localparam int unsigned T_SETTLE_REF = 32;
  // Band search window: 256 (the architecture, "Band search"; at lock the count is 256).
  localparam int unsigned W_SEARCH_REF = 256;
  // Neighbour window: 2048 (24 counts a band step, the design review, finding DR-5).
  localparam int unsigned W_NB_REF = 2048;
  // Clamp settle after a clamp level change: 2.048 us (the pump's clamp_settle row allows 2 us to within
  // 2 mV from 0.1 V or 1.1 V; the cpclamp bench measures 0.34 to 1.06 us over corners; rtl/README.md,
  // "T_CLAMP_REF").
  localparam int unsigned T_CLAMP_REF = 512;
  // Trim windows at VMID -+ 0.15 V: 4096 each, twice the architecture's 2048 ("Pump trim": about 27
  // counts of difference, +-1): 54 counts, so that the reach check resolves the 30 mV between VDD - 0.33 V
  // and VDD - 0.30 V at the top of band 0 (7 MHz, 3.3 counts at 4096; at 2048 its +-1 counts blurred
  // the limit by more than that; design review, S-4, and rtl/README.md, "The reach factor").
  localparam int unsigned W_TRIM_REF = 4096;
  // Back to VMID before the release: the clamp's settle, as T_CLAMP_REF.
  localparam int unsigned T_REL_REF = 512;
  // Lock detector window: 256, four windows together within +-1 of 1024 (the design review, DR-6).
  localparam int unsigned W_LOCK_REF = 256;
  localparam int unsigned LOCK_SUM = 4 * W_LOCK_REF;  // 1024
  localparam int unsigned LOCK_TOL = 1;               // +-1 count over the four windows
  localparam int unsigned LOL_ERR = 2;                // running error since lock that is lost lock (DR-6)
  // The reach check's factors in 64ths (design review, S-4): how far the band reaches beyond the centre
  // of the two trim counts, in halves of their difference, to the control window's edge at VDD - 0.30 V
  // (k_hi) and at 0.30 V (k_lo); the smallest measured over bands 0, 7 and 15 at tt, ss and ff, rounded
  // down (rtl/README.md, "The reach factor", has the figures and their source): k_hi = 95 / 64 = 1.484,
  // k_lo = 111 / 64 = 1.734, built as shifts and adds at reach_rhs below.

  // The same in clk cycles (two reference cycles each), minus one: the timer counts down to 0 (TW bits
  // hold the longest, the trim's 2047).
  localparam int TW = 11;
  localparam logic [TW-1:0] C_BIAS = TW'(T_BIAS_REF / 2 - 1);
  localparam logic [TW-1:0] C_SETTLE = TW'(T_SETTLE_REF / 2 - 1);
  localparam logic [TW-1:0] C_SEARCH = TW'(W_SEARCH_REF / 2 - 1);
  localparam logic [TW-1:0] C_NB = TW'(W_NB_REF / 2 - 1);
  localparam logic [TW-1:0] C_CLAMP = TW'(T_CLAMP_REF / 2 - 1);
  localparam logic [TW-1:0] C_TRIM = TW'(W_TRIM_REF / 2 - 1);
  localparam logic [TW-1:0] C_REL = TW'(T_REL_REF / 2 - 1);
  localparam logic [TW-1:0] C_LOCK = TW'(W_LOCK_REF / 2 - 1);

  // Guard of the timer's constants (design review, S-5): a wait of N reference cycles is loaded as
  // N / 2 - 1 into TW bits, so N = 0 would wrap to the longest wait (2^TW clk cycles, 16.4 us), an odd N
  // would lose a reference cycle, and N over 2^(TW+1) would be cut to its low bits. Each constant must be
  // an even count from 2 (one clk cycle, the shortest wait) to 4096; any other value stops elaboration
  // ($error in a generate block: an error in Yosys (read_slang) and Icarus, and in Verilator a USERERROR
  // that fails the project's runs, which keep warnings fatal). There is no zero wait.
  function automatic bit wait_ok(input int unsigned n);
    return (n >= 2) && (n % 2 == 0) && (n <= (2 ** (TW + 1)));
  endfunction
  if (!wait_ok(T_BIAS_REF)) begin : gen_bad_t_bias
    $error("keelo_ctrl: T_BIAS_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(T_SETTLE_REF)) begin : gen_bad_t_settle
    $error("keelo_ctrl: T_SETTLE_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(W_SEARCH_REF)) begin : gen_bad_w_search
    $error("keelo_ctrl: W_SEARCH_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(W_NB_REF)) begin : gen_bad_w_nb
    $error("keelo_ctrl: W_NB_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(T_CLAMP_REF)) begin : gen_bad_t_clamp
    $error("keelo_ctrl: T_CLAMP_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(W_TRIM_REF)) begin : gen_bad_w_trim
    $error("keelo_ctrl: W_TRIM_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(T_REL_REF)) begin : gen_bad_t_rel
    $error("keelo_ctrl: T_REL_REF must be an even count of reference cycles from 2 to 4096");
  end
  if (!wait_ok(W_LOCK_REF)) begin : gen_bad_w_lock
    $error("keelo_ctrl: W_LOCK_REF must be an even count of reference cycles from 2 to 4096");
  end

  localparam int CW = 14;  // fb count width (wraps)

  // The reference's watchdog: fb edges with no sign of clk before the reference counts as lost (16: three
  // times the most that pass between two signs while REF runs; keelo_ref_watch.sv has the reckoning).
  localparam int unsigned N_QUIET = 16;

  // ---------------------------------------------------------------------------------------------------
  // Clocks and resets.
  logic rst_ref_n;  // ref_clk domain (the divider flop)
  logic rst_clk_n;  // clk domain
  logic rst_fb_n;   // fb domain
  logic clk;

  keelo_rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_q_n(rst_ref_n));

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) clk <= 1'b0;
    else clk <= ~clk;
  end
  assign clk_out = clk;

  keelo_rst_sync u_rst_clk (.clk(clk), .rst_n(rst_n), .rst_q_n(rst_clk_n));
  keelo_rst_sync u_rst_fb (.clk(fb), .rst_n(rst_n), .rst_q_n(rst_fb_n));

  // ---------------------------------------------------------------------------------------------------
  // fb count: Gray counter in the fb domain, two-flop synchroniser into clk, then binary (registered).
  logic [CW-1:0] fb_gray, fb_g1, fb_g2, fb_bin, fb_bin_d, fb_bin2;

  keelo_fb_count u_fb (.fb(fb), .rst_fb_n(rst_fb_n), .gray(fb_gray));

  // ---------------------------------------------------------------------------------------------------
  // The reference's watchdog (design review, S-3). clk stops with REF, so the loss is seen in the fb
  // domain (keelo_ref_watch): clk toggles `alive` at every edge; fb counts its own edges between
  // changes and sets ref_lost after N_QUIET of them. ref_lost clears `locked` and `pump_en` and sets
  // `lol` at the outputs at once (REF, and with it clk, may still be stopped). When REF is back the core
  // sees it through two flops (lost_c2), acts on its rising edge (ref_event: lol, locked, recalibration)
  // and acknowledges it with lost_ack, the flop that follows, in the same edge that sets lol_q.
  logic alive;                    // clk domain: toggles at every clk edge
  logic ref_lost;                 // fb domain (keelo_ref_watch's flop)
  logic lost_c1, lost_c2, lost_ack;  // ref_lost in clk: two synchroniser flops, then the acknowledgement
  logic ref_event;                // clk domain: the rising edge of lost_c2

  keelo_ref_watch #(.N_QUIET(N_QUIET)) u_watch (
      .fb(fb), .rst_fb_n(rst_fb_n), .alive(alive), .ack(lost_ack), .lost(ref_lost));

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      alive     <= 1'b0;
      lost_c1   <= 1'b0;
      lost_c2   <= 1'b0;
      lost_ack  <= 1'b0;
    end else begin
      alive     <= ~alive;
      lost_c1   <= ref_lost;
      lost_c2   <= lost_c1;
      lost_ack  <= lost_c2;
    end
  end

  assign ref_event = lost_c2 && !lost_ack;

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  assign fb_bin_d = gray2bin(fb_g2);

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      fb_g1  <= '0;
      fb_g2  <= '0;
      fb_bin <= '0;
      fb_bin2 <= '0;
    end else begin
      fb_g1  <= fb_gray;
      fb_g2  <= fb_g1;
      fb_bin <= fb_bin_d;
      fb_bin2 <= fb_bin;  // one clk cycle later: a window's start read (below)
    end
  end

  // ---------------------------------------------------------------------------------------------------
  // Registers (the bus).
  localparam logic [2:0] A_CTRL = 3'd0, A_PDIV = 3'd1, A_BAND_OVR = 3'd2, A_TRIM_OVR = 3'd3;
  localparam logic [2:0] A_STATUS = 3'd4, A_BAND = 3'd5, A_TRIM = 3'd6, A_KCOUNT = 3'd7;

  logic       en, auto_recal, recal_req;
  logic [3:0] pdiv;
  logic       bovr_en, tovr_en;
  logic [3:0] bovr_code, tovr_code;
  logic       lol_clr;

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      en         <= 1'b1;
      auto_recal <= 1'b0;
      recal_req  <= 1'b0;
      pdiv       <= 4'd8;
      bovr_en    <= 1'b0;
      bovr_code  <= 4'd0;
      tovr_en    <= 1'b0;
      tovr_code  <= 4'd0;
    end else begin
      recal_req <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: begin
            // A write with recal = 1 and enable = 0 is ignored as a whole: a recalibration asked of a loop
            // that is to be off asks nothing, and it must not power the loop down (the review of the
            // second landing, items noted for the designers). Any other write sets enable and auto_recal, and recal asks a recalibration.
            if (!(reg_wdata[2] && !reg_wdata[0])) begin
              en         <= reg_wdata[0];
              auto_recal <= reg_wdata[1];
              recal_req  <= reg_wdata[2];
            end
          end
          A_PDIV: if (reg_wdata[3:0] >= 4'd5) pdiv <= reg_wdata[3:0];
          A_BAND_OVR: begin
            bovr_en   <= reg_wdata[4];
            bovr_code <= reg_wdata[3:0];
          end
          A_TRIM_OVR: begin
            tovr_en   <= reg_wdata[4];
            tovr_code <= reg_wdata[3:0];
          end
          default: ;  // STATUS (lol clear, below), BAND, TRIM, KCOUNT: read only
        endcase
      end
    end
  end

  assign lol_clr = reg_we && (reg_addr == A_STATUS) && reg_wdata[4];

  // reg_wdata[7:5] carry no register bit.
  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:5]};

  // ---------------------------------------------------------------------------------------------------
  // Sequencer.
  typedef enum logic [3:0] {
    S_OFF      = 4'd0,   // pd = 1, everything off, clamp on
    S_BIAS     = 4'd1,   // pd = 0, bias settle
    S_VCO      = 4'd2,   // vco_en = 1 (one clk cycle)
    S_SRCH_SET = 4'd3,   // band = trial, oscillator settle
    S_SRCH_CNT = 4'd4,   // count 256
    S_NB_SET   = 4'd5,   // band = neighbour, oscillator settle
    S_NB_CNT   = 4'd6,   // count 2048
    S_TLO_SET  = 4'd7,   // csel = 01, clamp settle
    S_TLO_CNT  = 4'd8,   // count 4096 -> c_lo
    S_THI_SET  = 4'd9,   // csel = 10, clamp settle
    S_THI_CNT  = 4'd10,  // count 4096 -> c_hi
    S_TCHK     = 4'd11,  // reach check, KCOUNT (two clk cycles)
    S_TSTEP    = 4'd12,  // T = 0..15, one a clk cycle
    S_REL      = 4'd13,  // csel = 00, clamp settle, then release
    S_TRACK    = 4'd14,  // clamp off, pump on, lock detector
    S_FAIL     = 4'd15   // cal_fail: parked, clamped at VMID, pump off
  } state_t;

  state_t state, state_d;
  logic [TW-1:0] tmr, tmr_d;                    // wait timer, counts down to 0
  logic [CW-1:0] mark, mark_d;                  // fb count at the window's start
  logic [CW-1:0] cnt;                           // the window's count so far (registered; at its end: the count)
  logic [3:0] band_cal, band_cal_d;             // calibrated band (the trial during the search)
  logic [1:0] bitn, bitn_d;                     // search bit
  logic [3:0] dec, dec_d;                       // the search's decided code
  logic [3:0] best_code, best_code_d;           // neighbours: best code so far
  logic [CW-1:0] best_err, best_err_d;          // neighbours: its |count - 2048|
  logic [CW-1:0] c_lo, c_lo_d, c_hi, c_hi_d;    // trim counts
  logic [7:0] kcount, kcount_d;                 // c_hi - c_lo, saturated to 0..255
  logic [3:0] t_idx, t_idx_d, t_best, t_best_d; // trim step and best code so far
  logic [18:0] prod, prod_d;                    // (8 + t_idx) x diff
  logic [18:0] best_terr, best_terr_d;          // its |K_TRIM - prod|
  logic [3:0] trim_cal, trim_cal_d;             // calibrated trim
  logic [CW-1:0] h0, h0_d, h1, h1_d, h2, h2_d;  // the last three windows' counts (lock detector)
  logic [1:0] nval, nval_d;                     // how many of h0..h2 are valid
  logic signed [CW+1:0] acc, acc_d;             // running count error since lock
  logic locked_q, locked_d, lol_q, lol_d, cal_done, cal_done_d, cal_fail, cal_fail_d;
  logic pd_q, vco_en_q, pump_en_q, clamp_q, busy_q;
  logic [1:0] csel_q;

  // Combinational helpers.
  logic win_end;
  logic too_fast;
  logic keep_bit;                    // the search's decision for the bit on trial
  logic [CW-1:0] nb_err;
  logic nb_better;
  logic signed [CW:0] diff_s, diff_r;  // c_hi - c_lo, and registered
  logic [CW-1:0] diff_u;             // diff when positive
  logic diff_pos;
  logic [CW:0] sum_lh;               // c_lo + c_hi
  logic [CW:0] dev, dev_r;           // |2 W_TRIM - (c_lo + c_hi)| (2W = 8192), and registered
  logic above, above_r;              // c_lo + c_hi < 8192: the target lies above the counts' centre
  logic [CW+7:0] reach_lhs, reach_rhs;  // 64 x dev, K x diff (K = 95 above the centre, 111 below)
  logic [CW+7:0] reach_hi;              // 95 x diff
  logic reach_fail;
  logic [18:0] terr;
  logic t_better;
  logic [CW+1:0] sum4;               // the last four windows' counts
  logic signed [CW+1:0] acc_n;
  logic do_search, keep_lol, lol_set;
  logic [3:0] dec_new;               // the search's decided code at its last trial
  logic [7:0] kc_sat;                // KCOUNT: diff saturated to 0..255

  assign win_end = (tmr == '0);
  // The count is registered: cnt <= fb_bin - mark at every edge, and a window's start read is
  // mark <= fb_bin2 (fb_bin one cycle older), so at the window's end edge cnt holds the difference of two
  // reads exactly W / 2 clk cycles apart (mark does not move inside a window). The reads trail the
  // window's edges by the synchroniser's latency, the same at both ends.

  assign too_fast = (cnt > CW'(W_SEARCH_REF));
  // "Too fast" (count > 256) keeps the bit (more C, lower f); otherwise the bit is cleared.
  assign keep_bit = too_fast;
  assign dec_new = {band_cal[3:1], keep_bit};
  assign nb_err = (cnt >= CW'(W_NB_REF)) ? (cnt - CW'(W_NB_REF)) : (CW'(W_NB_REF) - cnt);
  assign nb_better = (nb_err < best_err);

  assign diff_s = $signed({1'b0, c_hi}) - $signed({1'b0, c_lo});
  // diff_r and dev_r follow c_lo and c_hi one clk cycle late (the reach check waits for them).
  assign diff_pos = !diff_r[CW] && (diff_r != '0);
  assign diff_u = diff_r[CW-1:0];
  assign sum_lh = {1'b0, c_lo} + {1'b0, c_hi};
  assign dev = (sum_lh >= (CW+1)'(2 * W_TRIM_REF)) ? (sum_lh - (CW+1)'(2 * W_TRIM_REF))
                                                   : ((CW+1)'(2 * W_TRIM_REF) - sum_lh);
  assign above = (sum_lh < (CW+1)'(2 * W_TRIM_REF));
  // Reach (DR-5, S-4): the target W = 4096 must lie within what the band reaches over the control
  // window, taken from the two counts as |W - (c_lo + c_hi) / 2| <= k x diff / 2, i.e. 64 x |2W - (c_lo
  // + c_hi)| <= K x diff with K = 64 k: k_hi above the counts' centre, k_lo below it (the curve flattens
  // more at the top). K = 95 and 111, from the measured curves at the worst corner (above).
  assign reach_lhs = (CW+8)'(dev_r) << 6;
  // K x diff by shifts and adds: 95 = 64 + 32 - 1 above the centre, 111 = 95 + 16 below it.
  assign reach_hi = ((CW+8)'(diff_u) << 6) + ((CW+8)'(diff_u) << 5) - (CW+8)'(diff_u);
  assign reach_rhs = above_r ? reach_hi : reach_hi + ((CW+8)'(diff_u) << 4);
  assign reach_fail = !diff_pos || (reach_lhs > reach_rhs);
  assign kc_sat = !diff_pos ? 8'd0 : ((diff_u > CW'(255)) ? 8'd255 : diff_u[7:0]);

  assign terr = (prod >= 19'(K_TRIM)) ? (prod - 19'(K_TRIM)) : (19'(K_TRIM) - prod);
  assign t_better = (terr < best_terr);

  assign sum4 = (CW+2)'(cnt) + (CW+2)'(h0) + (CW+2)'(h1) + (CW+2)'(h2);
  assign acc_n = acc + $signed({2'b00, cnt}) - $signed((CW+2)'(W_LOCK_REF));

  always_comb begin
    state_d     = state;
    tmr_d       = win_end ? tmr : tmr - 1'b1;
    mark_d      = mark;
    band_cal_d  = band_cal;
    bitn_d      = bitn;
    dec_d       = dec;
    best_code_d = best_code;
    best_err_d  = best_err;
    c_lo_d      = c_lo;
    c_hi_d      = c_hi;
    kcount_d    = kcount;
    t_idx_d     = t_idx;
    t_best_d    = t_best;
    prod_d      = prod;
    best_terr_d = best_terr;
    trim_cal_d  = trim_cal;
    h0_d        = h0;
    h1_d        = h1;
    h2_d        = h2;
    nval_d      = nval;
    acc_d       = acc;
    locked_d    = locked_q;
    lol_d       = lol_q && !lol_clr;
    cal_done_d  = cal_done;
    cal_fail_d  = cal_fail;
    do_search   = 1'b0;
    keep_lol    = 1'b0;
    lol_set     = 1'b0;

    case (state)
      S_OFF: begin
        if (en) begin
          state_d = S_BIAS;
          tmr_d   = C_BIAS;
        end
      end
      S_BIAS: if (win_end) state_d = S_VCO;
      S_VCO: do_search = 1'b1;
      S_SRCH_SET: begin
        if (win_end) begin
          mark_d  = fb_bin2;
          tmr_d   = C_SEARCH;
          state_d = S_SRCH_CNT;
        end
      end
      S_SRCH_CNT: begin
        if (win_end) begin
          band_cal_d[bitn] = keep_bit;
          tmr_d = C_SETTLE;
          if (bitn == 2'd0) begin
            // Neighbours: decided - 1, decided, decided + 1, those in 0..15, in rising order.
            dec_d      = dec_new;
            band_cal_d = (dec_new == 4'd0) ? 4'd0 : dec_new - 4'd1;
            best_err_d = '1;
            state_d    = S_NB_SET;
          end else begin
            bitn_d = bitn - 2'd1;
            band_cal_d[bitn_d] = 1'b1;  // trial = decided | (1 << bit)
            state_d = S_SRCH_SET;
          end
        end
      end
      S_NB_SET: begin
        if (win_end) begin
          mark_d  = fb_bin2;
          tmr_d   = C_NB;
          state_d = S_NB_CNT;
        end
      end
      S_NB_CNT: begin
        if (win_end) begin
          // Keep the least |count - 2048|; ties keep the lower code (the earlier one).
          if (nb_better) begin
            best_err_d  = nb_err;
            best_code_d = band_cal;
          end
          if ((band_cal == 4'd15) || (band_cal == dec + 4'd1)) begin
            band_cal_d = nb_better ? band_cal : best_code;
            tmr_d      = C_CLAMP;
            state_d    = S_TLO_SET;
          end else begin
            band_cal_d = band_cal + 4'd1;
            tmr_d      = C_SETTLE;
            state_d    = S_NB_SET;
          end
        end
      end
      S_TLO_SET: begin
        if (win_end) begin
          mark_d  = fb_bin2;
          tmr_d   = C_TRIM;
          state_d = S_TLO_CNT;
        end
      end
      S_TLO_CNT: begin
        if (win_end) begin
          c_lo_d  = cnt;
          tmr_d   = C_CLAMP;
          state_d = S_THI_SET;
        end
      end
      S_THI_SET: begin
        if (win_end) begin
          mark_d  = fb_bin2;
          tmr_d   = C_TRIM;
          state_d = S_THI_CNT;
        end
      end
      S_THI_CNT: begin
        if (win_end) begin
          c_hi_d  = cnt;
          tmr_d   = TW'(1);  // two clk cycles in TRIM check: diff and dev are registered first
          state_d = S_TCHK;
        end
      end
      S_TCHK: begin
        if (win_end) begin
          kcount_d = kc_sat;
          if (reach_fail) begin
            cal_fail_d = 1'b1;
            state_d    = S_FAIL;
          end else begin
            t_idx_d     = 4'd0;
            prod_d      = 19'(diff_u) << 3;  // (8 + 0) x diff
            best_terr_d = '1;
            state_d     = S_TSTEP;
          end
        end
      end
      S_TSTEP: begin
        // T minimising |K_TRIM - (8 + T) x diff|, ties the lower T; one code a clk cycle.
        if (t_better) begin
          best_terr_d = terr;
          t_best_d    = t_idx;
        end
        prod_d  = prod + 19'(diff_u);
        t_idx_d = t_idx + 4'd1;
        if (t_idx == 4'd15) begin
          trim_cal_d = t_better ? t_idx : t_best;
          tmr_d      = C_REL;
          state_d    = S_REL;
        end
      end
      S_REL: begin
        if (win_end) begin
          // clamp = 0 and pump_en = 1 together (the output registers follow state_d).
          cal_done_d = 1'b1;
          mark_d     = fb_bin2;
          tmr_d      = C_LOCK;
          nval_d     = 2'd0;
          acc_d      = '0;
          locked_d   = 1'b0;
          state_d    = S_TRACK;
        end
      end
      S_TRACK: begin
        if (win_end) begin
          // Back-to-back windows of 256: this window's end is the next one's start.
          mark_d = fb_bin2;
          tmr_d  = C_LOCK;
          h0_d   = cnt;
          h1_d   = h0;
          h2_d   = h1;
          nval_d = (nval == 2'd3) ? 2'd3 : nval + 2'd1;
          if (locked_q) begin
            // Loss of lock: the running error since lock reaches +-2.
            if ((acc_n >= $signed((CW+2)'(LOL_ERR))) || (acc_n <= -$signed((CW+2)'(LOL_ERR)))) begin
              lol_set  = 1'b1;
              locked_d = 1'b0;
              acc_d    = '0;
              nval_d   = 2'd0;
              if (auto_recal) begin
                do_search = 1'b1;
                keep_lol  = 1'b1;
              end
            end else begin
              acc_d = acc_n;
            end
          end else if ((nval == 2'd3) && (sum4 >= (CW+2)'(LOCK_SUM - LOCK_TOL))
                       && (sum4 <= (CW+2)'(LOCK_SUM + LOCK_TOL))) begin
            locked_d = 1'b1;
            acc_d    = '0;
          end
        end
      end
      S_FAIL: ;  // parked until recal or enable toggles
      default: state_d = S_OFF;
    endcase

    // A recal (CTRL.recal) from any state past BIAS restarts from the band search.
    if (recal_req && (state != S_OFF) && (state != S_BIAS)) do_search = 1'b1;

    // The reference was lost and is back (ref_event, S-3). Past BIAS (the oscillator on): lol sets and
    // locked clears. A calibration in progress counted over the gap, so it restarts from the band search;
    // in TRACK the lock detector restarts its history and its window, and with auto_recal a calibration
    // starts; FAIL stays parked. A calibration started here keeps lol, which holds the reason for it.
    if (ref_event && (state != S_OFF) && (state != S_BIAS)) begin
      lol_set  = 1'b1;
      locked_d = 1'b0;
      if (state == S_TRACK) begin
        mark_d = fb_bin2;
        tmr_d  = C_LOCK;
        acc_d  = '0;
        nval_d = 2'd0;
        if (auto_recal) begin
          do_search = 1'b1;
          keep_lol  = 1'b1;
        end
      end else if (state != S_FAIL) begin
        do_search = 1'b1;
        keep_lol  = 1'b1;
      end
    end

    if (do_search) begin
      state_d    = S_SRCH_SET;
      band_cal_d = 4'b1000;  // first trial: bit 3
      bitn_d     = 2'd3;
      // From the oscillator's enable VCTRL already sits at VMID (the clamp held it through the bias
      // wait): the oscillator's settle. A recalibration engages the clamp wherever the loop left VCTRL,
      // so the first trial waits the clamp's settle as well.
      tmr_d      = (state == S_VCO) ? C_SETTLE : C_CLAMP;
      locked_d   = 1'b0;
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;
      acc_d      = '0;
      nval_d     = 2'd0;
      if (!keep_lol) lol_d = 1'b0;
    end

    if (lol_set) lol_d = 1'b1;

    // CTRL.enable = 0 at any time returns to OFF; nothing is calibrated there, so cal_done and cal_fail
    // clear with locked (lol is sticky and stays until written or a calibration starts).
    if (!en) begin
      state_d    = S_OFF;
      locked_d   = 1'b0;
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      state     <= S_OFF;
      tmr       <= '0;
      mark      <= '0;
      cnt       <= '0;
      diff_r    <= '0;
      dev_r     <= '0;
      above_r   <= 1'b0;
      band_cal  <= 4'd0;
      bitn      <= 2'd3;
      dec       <= 4'd0;
      best_code <= 4'd0;
      best_err  <= '1;
      c_lo      <= '0;
      c_hi      <= '0;
      kcount    <= 8'd0;
      t_idx     <= 4'd0;
      t_best    <= 4'd0;
      prod      <= '0;
      best_terr <= '1;
      trim_cal  <= 4'd4;  // a mid code until the trim is measured
      h0        <= '0;
      h1        <= '0;
      h2        <= '0;
      nval      <= 2'd0;
      acc       <= '0;
      locked_q  <= 1'b0;
      lol_q     <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
      pd_q      <= 1'b1;
      vco_en_q  <= 1'b0;
      pump_en_q <= 1'b0;
      clamp_q   <= 1'b1;
      csel_q    <= 2'b00;
      busy_q    <= 1'b0;
    end else begin
      state     <= state_d;
      tmr       <= tmr_d;
      mark      <= mark_d;
      cnt       <= fb_bin - mark;
      diff_r    <= diff_s;
      dev_r     <= dev;
      above_r   <= above;
      band_cal  <= band_cal_d;
      bitn      <= bitn_d;
      dec       <= dec_d;
      best_code <= best_code_d;
      best_err  <= best_err_d;
      c_lo      <= c_lo_d;
      c_hi      <= c_hi_d;
      kcount    <= kcount_d;
      t_idx     <= t_idx_d;
      t_best    <= t_best_d;
      prod      <= prod_d;
      best_terr <= best_terr_d;
      trim_cal  <= trim_cal_d;
      h0        <= h0_d;
      h1        <= h1_d;
      h2        <= h2_d;
      nval      <= nval_d;
      acc       <= acc_d;
      locked_q  <= locked_d;
      lol_q     <= lol_d;
      cal_done  <= cal_done_d;
      cal_fail  <= cal_fail_d;
      // Outputs registered from the next state, so they change with it and never glitch.
      pd_q      <= (state_d == S_OFF);
      vco_en_q  <= (state_d != S_OFF) && (state_d != S_BIAS);
      pump_en_q <= (state_d == S_TRACK);
      clamp_q   <= (state_d != S_TRACK);
      csel_q    <= ((state_d == S_TLO_SET) || (state_d == S_TLO_CNT)) ? 2'b01 :
                   ((state_d == S_THI_SET) || (state_d == S_THI_CNT) ||
                    (state_d == S_TCHK) || (state_d == S_TSTEP)) ? 2'b10 : 2'b00;
      busy_q    <= (state_d != S_OFF) && (state_d != S_BIAS) && (state_d != S_VCO) &&
                   (state_d != S_TRACK) && (state_d != S_FAIL);
    end
  end

  // ---------------------------------------------------------------------------------------------------
  // Outputs and read-back.
  assign pd      = pd_q;
  assign vco_en  = vco_en_q;
  // With the reference lost the pump is off (tri-state): no REF edge would end a DN pulse, so the PFD
  // would hold DN on and rail VCTRL; off, the filter holds VCTRL and the oscillator stays near its
  // frequency until the reference is back (an AND of two flops, like locked below).
  assign pump_en = pump_en_q && !ref_lost;
  assign clamp   = clamp_q;
  assign csel    = csel_q;
  assign band    = bovr_en ? bovr_code : band_cal;
  assign trim    = tovr_en ? tovr_code : trim_cal;
  assign p       = pdiv;
  // The watchdog acts on the outputs at once, whether or not clk runs: locked falls and lol rises with
  // ref_lost (an AND and an OR of two flops). The core's own lol_q is set before ref_lost clears.
  assign locked  = locked_q && !ref_lost;
  assign lol     = lol_q || ref_lost;

  // STATUS reads the outputs' lock bits from clk-domain flops only (the bus is synchronous to clk_out;
  // with REF stopped there is no bus): ref_lost through its synchroniser.
  logic locked_rd, lol_rd;
  assign locked_rd = locked_q && !lost_c2;
  assign lol_rd    = lol_q || lost_c2;

  always_comb begin
    case (reg_addr)
      A_CTRL:     reg_rdata = {6'd0, auto_recal, en};  // recal reads 0
      A_PDIV:     reg_rdata = {4'd0, pdiv};
      A_BAND_OVR: reg_rdata = {3'd0, bovr_en, bovr_code};
      A_TRIM_OVR: reg_rdata = {3'd0, tovr_en, tovr_code};
      A_STATUS:   reg_rdata = {3'd0, lol_rd, locked_rd, cal_fail, cal_done, busy_q};
      A_BAND:     reg_rdata = {4'd0, band};
      A_TRIM:     reg_rdata = {4'd0, trim};
      A_KCOUNT:   reg_rdata = kcount;
      default:    reg_rdata = 8'd0;
    endcase
  end
endmodule
