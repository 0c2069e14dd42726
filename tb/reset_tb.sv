// reset_tb: keelo_ctrl's reset test in Icarus (iverilog -g2012). Row logic_reset: outputs unknown after
// reset.
//
// Two instances run side by side from one 250 MHz ref_clk (4 ns, edges at 2 ns steps):
//   dut_run:  fb a free 250 MHz clock from a second source, started 1.5 us after reset release at a phase
//             unrelated to ref_clk (offset 0.77 ns) and a period of 4.0004 ns (+100 ppm), so its edges
//             slide across the core clock's;
//   dut_held: fb held low for the whole run (the oscillator off): its fb domain stays in reset.
// rst_n is unknown at time 0, low from 1 ns (its falling edge asserts the reset) and released at 41.3 ns,
// after ten reference cycles, between ref_clk edges. The register bus is idle (reg_we = 0, reg_wdata = 0)
// and reg_addr steps through all eight registers on clk_out's rising edges, so reg_rdata shows each.
//
// Every output of both instances is checked at every ref_clk falling edge (mid-cycle) from 2 ns, i.e.
// from the reset's assertion, through the release and 4000 reference cycles beyond it (16 us: OFF, BIAS
// of 500 cycles, VCO, the four band-search trials and into the neighbours, in both instances). An
// output that is X or Z at any check of either instance counts once (a vector counts once): the test
// prints exactly one line "unknown_outputs = N" and ends with $finish.
//
// The test must have run what it claims: each instance must have shown pd = 1 then pd = 0, vco_en = 1,
// busy (STATUS bit 0) = 1 (the band search) and band = 8 (its first trial); dut_run's fb count, as read
// in clk, must have moved during the band search, and dut_held's must have stayed 0. The check does not
// depend on the search's decisions (planted fault 3 changes those, not this test). If any of that is
// missing the test prints "reset_tb: ERROR: ..." and no unknown_outputs line, so the figure is missing
// and the row fails.
`timescale 1ns / 1ps

module reset_tb;
  localparam int NOUT = 12;
  localparam real T_REF = 4.0;            // ref_clk period, ns
  localparam real T_FB = 4.0004;          // fb period, ns (+100 ppm)
  localparam real T_REL = 41.3;           // reset release, ns
  localparam real T_FB_START = 1541.3 + 0.77;  // fb starts 1.5 us after release, off ref_clk's phase
  localparam int N_AFTER = 4000;          // reference cycles checked after the release

  logic ref_clk = 1'b0;
  logic rst_n;                            // x until 1 ns
  logic fb_run = 1'b0;
  logic fb_held = 1'b0;

  always #(T_REF / 2) ref_clk = ~ref_clk;

  initial begin
    #1.0 rst_n = 1'b0;
    #(T_REL - 1.0) rst_n = 1'b1;
  end

  initial begin
    #(T_FB_START);
    forever #(T_FB / 2) fb_run = ~fb_run;
  end

  // Bus: idle, reg_addr stepping on each instance's clk_out.
  logic [2:0] addr_run = 3'd0, addr_held = 3'd0;
  wire  [7:0] wdata = 8'd0;
  wire        we = 1'b0;

  // Outputs.
  logic [7:0] rd_r, rd_h;
  logic pd_r, pd_h, ven_r, ven_h, pen_r, pen_h, cl_r, cl_h, lk_r, lk_h, lol_r, lol_h, ck_r, ck_h;
  logic [1:0] cs_r, cs_h;
  logic [3:0] b_r, b_h, t_r, t_h, p_r, p_h;

  keelo_ctrl dut_run (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb_run),
      .reg_addr(addr_run), .reg_wdata(wdata), .reg_we(we), .reg_rdata(rd_r),
      .pd(pd_r), .vco_en(ven_r), .pump_en(pen_r), .clamp(cl_r), .csel(cs_r), .band(b_r), .trim(t_r),
      .p(p_r), .locked(lk_r), .lol(lol_r), .clk_out(ck_r));

  keelo_ctrl dut_held (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb_held),
      .reg_addr(addr_held), .reg_wdata(wdata), .reg_we(we), .reg_rdata(rd_h),
      .pd(pd_h), .vco_en(ven_h), .pump_en(pen_h), .clamp(cl_h), .csel(cs_h), .band(b_h), .trim(t_h),
      .p(p_h), .locked(lk_h), .lol(lol_h), .clk_out(ck_h));

  always @(posedge ck_r) addr_run <= addr_run + 3'd1;
  always @(posedge ck_h) addr_held <= addr_held + 3'd1;

  // Unknown flags, one an output (both instances together).
  logic [NOUT-1:0] unk = '0;
  string names [NOUT] = '{"reg_rdata", "pd", "vco_en", "pump_en", "clamp", "csel", "band", "trim", "p",
                          "locked", "lol", "clk_out"};

  function automatic logic x1(input logic [7:0] v);  // 1 when any bit is X or Z
    return (^v) === 1'bx;
  endfunction

  // Coverage of the sequence, per instance: [0] pd was 1, [1] pd was 0 after, [2] vco_en 1, [3] busy 1,
  // [4] band 8 while busy, [5] (dut_run only) its fb count read in clk nonzero while busy.
  logic [5:0] seen_r = '0, seen_h = '0;
  logic held_counted = 1'b0;  // dut_held's fb count (fb held low) ever other than 0

  int ncheck = 0;
  int nref_after = 0;

  always @(negedge ref_clk) begin
    if ($realtime >= 2.0) begin
      ncheck <= ncheck + 1;
      if (x1(rd_r) || x1(rd_h)) unk[0] <= 1'b1;
      if (x1({7'd0, pd_r}) || x1({7'd0, pd_h})) unk[1] <= 1'b1;
      if (x1({7'd0, ven_r}) || x1({7'd0, ven_h})) unk[2] <= 1'b1;
      if (x1({7'd0, pen_r}) || x1({7'd0, pen_h})) unk[3] <= 1'b1;
      if (x1({7'd0, cl_r}) || x1({7'd0, cl_h})) unk[4] <= 1'b1;
      if (x1({6'd0, cs_r}) || x1({6'd0, cs_h})) unk[5] <= 1'b1;
      if (x1({4'd0, b_r}) || x1({4'd0, b_h})) unk[6] <= 1'b1;
      if (x1({4'd0, t_r}) || x1({4'd0, t_h})) unk[7] <= 1'b1;
      if (x1({4'd0, p_r}) || x1({4'd0, p_h})) unk[8] <= 1'b1;
      if (x1({7'd0, lk_r}) || x1({7'd0, lk_h})) unk[9] <= 1'b1;
      if (x1({7'd0, lol_r}) || x1({7'd0, lol_h})) unk[10] <= 1'b1;
      if (x1({7'd0, ck_r}) || x1({7'd0, ck_h})) unk[11] <= 1'b1;

      if (pd_r === 1'b1) seen_r[0] <= 1'b1;
      if (pd_r === 1'b0 && seen_r[0]) seen_r[1] <= 1'b1;
      if (ven_r === 1'b1) seen_r[2] <= 1'b1;
      if (dut_run.busy_q === 1'b1) seen_r[3] <= 1'b1;
      if (dut_run.busy_q === 1'b1 && b_r === 4'd8) seen_r[4] <= 1'b1;
      if (dut_run.busy_q === 1'b1 && dut_run.fb_bin !== 14'd0 && !$isunknown(dut_run.fb_bin))
        seen_r[5] <= 1'b1;
      if (dut_held.fb_bin !== 14'd0) held_counted <= 1'b1;
      if (pd_h === 1'b1) seen_h[0] <= 1'b1;
      if (pd_h === 1'b0 && seen_h[0]) seen_h[1] <= 1'b1;
      if (ven_h === 1'b1) seen_h[2] <= 1'b1;
      if (dut_held.busy_q === 1'b1) seen_h[3] <= 1'b1;
      if (dut_held.busy_q === 1'b1 && b_h === 4'd8) seen_h[4] <= 1'b1;
    end
    if ($realtime > T_REL) nref_after <= nref_after + 1;
  end

  initial begin
    int n;
    bit ok;
    wait (nref_after == N_AFTER);
    @(negedge ref_clk);
    #0.1;
    ok = 1'b1;
    if (seen_r != 6'b111111) begin
      $display("reset_tb: ERROR: dut_run did not pass through OFF, BIAS, VCO and into the band search with fb counted (seen %b)", seen_r);
      ok = 1'b0;
    end
    if (seen_h[4:0] != 5'b11111) begin
      $display("reset_tb: ERROR: dut_held did not pass through OFF, BIAS, VCO and into the band search (seen %b)", seen_h[4:0]);
      ok = 1'b0;
    end
    if (held_counted) begin
      $display("reset_tb: ERROR: dut_held's fb count moved with fb held low");
      ok = 1'b0;
    end
    if (ncheck < N_AFTER) begin
      $display("reset_tb: ERROR: only %0d checks ran", ncheck);
      ok = 1'b0;
    end
    if (ok) begin
      n = 0;
      for (int i = 0; i < NOUT; i++) begin
        if (unk[i]) begin
          n++;
          $display("reset_tb: unknown: %s", names[i]);
        end
      end
      $display("unknown_outputs = %0d", n);
    end
    $finish;
  end
endmodule
