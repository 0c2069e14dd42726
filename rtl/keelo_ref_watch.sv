`timescale 1ns / 1ps
// keelo_ref_watch: the reference's watchdog (design review, finding S-3), in the fb domain of keelo_ctrl.
//
// keelo_ctrl's core runs on clk = ref_clk / 2, so it stops with the reference and cannot see the loss
// itself. fb (the divided oscillator) keeps running while the oscillator does, so the watch lives here:
// the core toggles `alive` at every clk edge (a level lasts two reference cycles, 8 ns); two flops bring it
// into the fb domain and a third finds its changes. `quiet` counts fb rising edges since the last change;
// when it reaches N_QUIET the reference is lost and `lost` sets.
//
// Why N_QUIET = 16: fb runs at most about 1.25 times the reference wherever a calibration can take the
// bank (its 7.3 to 8.8 GHz against a target inside it; at lock fb = REF), so a level of two reference
// cycles holds at most 3 fb edges, and one more for a synchroniser that resolves late. The one faster
// case is a target below the bank (P = 5 at REF = 250 MHz, fb up to 440 MHz, before cal_fail): 8 ns /
// 2.27 ns, at most 5. fb's period (at most 8.2 ns: P = 15 at the bank's bottom) stays well short of a
// whole toggle period (two levels), so fb cannot alias `alive` into a constant. 16 is three times 5.
//
// A loss is seen at most N_QUIET + 5 fb periods after REF's last rising edge: the last change reaches
// the third flop by fb's fourth edge after it, the count restarts there, is full 16 edges later and
// `lost` follows at the next; 84 ns at lock (fb = REF = 250 MHz). Until then the pump still runs with DN
// held on (no REF edge ends it): about 0.1 V off VCTRL at tt, measured by the logic bench.
//
// `lost` is held until the core has seen it: the core brings `lost` into clk through two flops, acts on
// its rising edge (lol, locked, recalibration), and answers with `ack` from the flop that follows, i.e. in
// the same clk edge that sets lol. `lost` clears once `ack` has arrived here (through two flops) and the
// reference is back (quiet below N_QUIET); a new loss sets it again at once, before any clear. So the core
// cannot miss a loss however short, and keelo_ctrl's `lol` output (lol_q | lost) never dips on the way.
// With the oscillator off (no fb) nothing moves here: the domain holds its state, or its reset.
module keelo_ref_watch #(
    parameter int unsigned N_QUIET = 16   // fb edges with no change of `alive`: the reference is lost
) (
    input  logic fb,        // divided oscillator clock
    input  logic rst_fb_n,  // the fb domain's reset (keelo_rst_sync on fb)
    input  logic alive,     // from clk: toggles at every clk edge while the reference runs (asynchronous here)
    input  logic ack,       // from clk: the core has seen `lost` (asynchronous here)
    output logic lost       // the reference is lost, or its loss is not yet acknowledged
);
  localparam int QW = $clog2(N_QUIET + 1);
  // fb runs at up to 440 MHz (2.27 ns): the count saturates at N_QUIET and `lost` reads the registered
  // count's compare, so no path holds more than the count's own increment.

  logic a1, a2, a3;       // alive through two synchroniser flops, and one more for the change
  logic k1, k2;           // ack through two synchroniser flops
  logic [QW-1:0] quiet;   // fb edges since alive last changed, saturating at N_QUIET
  logic change, full;

  assign change = a2 ^ a3;
  assign full = (quiet == QW'(N_QUIET));

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      a1    <= 1'b0;
      a2    <= 1'b0;
      a3    <= 1'b0;
      k1    <= 1'b0;
      k2    <= 1'b0;
      quiet <= '0;
      lost  <= 1'b0;
    end else begin
      a1    <= alive;
      a2    <= a1;
      a3    <= a2;
      k1    <= ack;
      k2    <= k1;
      quiet <= change ? '0 : (full ? quiet : quiet + 1'b1);
      // Set wins over clear: a loss while an earlier one is being acknowledged is never dropped.
      lost  <= full || (lost && !k2);
    end
  end
endmodule
