# keelo_ctrl: the loop's logic (not built yet)

The SystemVerilog logic of the architecture's "Logic" section is not written yet; it comes in a later
issue, with its self-checking bench around the loop model, its reset test in Icarus and its flow script.
Until then its rows (logic_bench, logic_reset, flow_slack_slow, flow_slack_fast, flow_violations) are on
signoff/pending. This page holds the rules that the logic must follow when it is written, beyond the
architecture's text.

## Rules fixed before the logic exists

1. **Clamp codes** (second review, case 1). CSEL[1:0] = 00 clamps VCTRL at VMID = VDD/2, 01 at
   VMID - 0.15 V, 10 at VMID + 0.15 V; 11 is VMID too and is never written by the logic. The pump's
   decode (spice/cp.spice) and the logic's encode must agree; the pump bench `cpclamp` measures the three
   levels at each corner, and the model takes the measured levels, not the ideal ones.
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
   (bench `cprecover`).
