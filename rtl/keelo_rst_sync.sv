`timescale 1ns / 1ps
// keelo_rst_sync: reset for one clock domain of keelo_ctrl.
// Asserted asynchronously by rst_n (active low), released synchronously: two flops clocked by the
// domain's own clock, so the domain leaves reset on its second rising edge after rst_n rises. A domain
// whose clock does not run (fb with the oscillator off) simply stays in reset, with every flop known.
module keelo_rst_sync (
    input  logic clk,     // the domain's clock
    input  logic rst_n,   // asynchronous reset, active low
    output logic rst_q_n  // the domain's reset: asserted at once, released on the second clock edge
);
  logic meta_n;  // first stage; the second stage is rst_q_n

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta_n  <= 1'b0;
      rst_q_n <= 1'b0;
    end else begin
      meta_n  <= 1'b1;
      rst_q_n <= meta_n;
    end
  end
endmodule
