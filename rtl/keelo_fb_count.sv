`timescale 1ns / 1ps
// keelo_fb_count: the fb domain of keelo_ctrl. Counts fb's rising edges in a 14-bit counter that wraps,
// and presents the count in Gray code, so that the core clock can sample it through a two-flop
// synchroniser: between two fb edges only one bit of the Gray word moves, so a sample caught during an
// edge is either the old or the new count, never a third value. The Gray word leaves the domain straight
// from flops (gray = bin ^ (bin >> 1) of the previous edge's count, one fb cycle late, which the window's
// difference of two reads cancels).
// fb runs at up to 400 MHz (the divider's 2 GHz input at P = 5): a 2.5 ns cycle. The counter is cut into
// three groups (4, 5 and 5 bits) whose carries are registered one edge ahead, so no path adds more than
// five bits; a plain 14-bit incrementer with the Gray encode in the same cycle missed 2.5 ns by 0.03 ns in
// a pre-layout timing of the synthesised netlist at the kit's slow corner (1.08 V, 125 C).
// 14 bits hold 7800 counts of the longest window (the trim's 4096 reference cycles at the oscillator's
// 9.5 GHz top, divided by 4 x 5) with room to spare (a window's count is taken modulo 2^14).
module keelo_fb_count (
    input  logic        fb,        // divided oscillator clock, asynchronous to ref_clk
    input  logic        rst_fb_n,  // the fb domain's reset (asserted asynchronously, released on fb)
    output logic [13:0] gray       // the count of fb rising edges, Gray coded
);
  logic [3:0] lo;   // bits 3:0, count every edge
  logic [4:0] mid;  // bits 8:4
  logic [4:0] hi;   // bits 13:9
  logic c_mid;      // 1 while lo = 15: mid counts at the next edge
  logic c_hi;       // 1 while lo = 15 and mid = 31: hi counts at the next edge
  logic [13:0] bin;

  assign bin = {hi, mid, lo};

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      lo    <= 4'd0;
      mid   <= 5'd0;
      hi    <= 5'd0;
      c_mid <= 1'b0;
      c_hi  <= 1'b0;
      gray  <= 14'd0;
    end else begin
      lo    <= lo + 4'd1;
      if (c_mid) mid <= mid + 5'd1;
      if (c_hi) hi <= hi + 5'd1;
      // Registered one edge ahead: lo reaches 15 at this edge when it is 14 now.
      c_mid <= (lo == 4'd14);
      c_hi  <= (lo == 4'd14) && (mid == 5'd31);
      gray  <= bin ^ (bin >> 1);
    end
  end
endmodule
