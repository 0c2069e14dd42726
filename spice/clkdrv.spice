* clkdrv: CML driver of the 4 GHz forwarded clock into the link load (250 fF a side, 100 ohm across).
* Output stage: 100 ohm rppd loads to VDD, 8 mA tail mirrored x80 from IBIAS = 100 uA: 8 mA x (100 || 50)
* = +-0.27 V, about 530 mVppd when fully steered. Its pair needs about 1 Vppd at its gates to steer 8 mA,
* and its gates load 150 fF a side, which cmldiv2 A (0.7 Vppd behind 488 ohm) cannot drive at 4 GHz; two
* CML pre-driver stages (1.2 mA, then 3 mA, tails from the same IBIAS) give the gain and the bandwidth.
* Duty: stage 1 is AC-coupled from A and its gates take their DC from stage 2's opposite outputs through
* 21 kohm, a slow negative feedback (corner near 50 MHz) that holds the mean of stage 2's differential
* output at zero. It cancels the offsets of stages 1 and 2 and A's own duty error, which under mismatch
* were each about 0.6 % of duty (measured by the bench on fixed-seed samples); the 96 um output pair
* adds little. Stage 2 and the output stage are DC-coupled, their gates one load drop below VDD.
* Layout intent: each pair interdigitated common-centroid, P and N halves mirrored.
.subckt clkdrv INP INN OUTP OUTN IBIAS VDD VSS
* --- bias: every tail is a whole number of the same 24/0.5 um unit as the reference diode ---
* 24/0.5 um: 4 uA/um keeps the tails' saturation voltage near 0.15 V (their drains sit at 0.2 to 0.35 V);
* L = 0.5 um for output resistance, so the mirror holds its ratio across those drain voltages
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4
* keeps the mirror gate quiet against the tails' 8 GHz drain ripple
XCB IBIAS VSS cap_cmim w=10u l=10u
* --- stage 1: 1.2 mA (x12), 592 ohm loads, AC-coupled input ---
* 150 fF coupling: passes 0.87 of A's swing onto the 22 fF gates; loads A by about 19 fF a side
XCCP INP GP cap_cmim w=10u l=10u
XCCN INN GN cap_cmim w=10u l=10u
* 21 kohm DC feedback from stage 2's opposite output (inverting through two stages: negative feedback)
XRFP BN GP VSS rppd w=0.5u l=40u
XRFN BP GN VSS rppd w=0.5u l=40u
XT1 T1 IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 m=12
* 16 um: 38 uA/um at balance, low Vgs; the gates sit at stage 2's common mode (0.94 V), tail 0.3 V
XA1 AN GP T1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XA2 AP GN T1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
* 592 ohm: 0.7 V a side at full steering; drives only stage 2's gates (45 fF), pole near 6 GHz
XRA1 VDD AP VSS rppd w=2u l=4.3u
XRA2 VDD AN VSS rppd w=2u l=4.3u
* --- stage 2: 3 mA (x30), 172 ohm loads: about 1 Vppd into the output pair's 150 fF a side ---
XT2 T2 IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 m=30
* 32 um: steers 3 mA with stage 1's swing; wider loads stage 1 more than it gains
XB1 BN AP T2 VSS sg13_lv_nmos w=32u l=0.13u ng=4
XB2 BP AN T2 VSS sg13_lv_nmos w=32u l=0.13u ng=4
* 172 ohm: 0.5 V a side at full steering, pole near 5 GHz with the output pair's gates
XRB1 VDD BP VSS rppd w=4u l=2.4u
XRB2 VDD BN VSS rppd w=4u l=2.4u
* --- output stage: 8 mA (x80) ---
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 m=80
* 96 um: 42 uA/um when steered, so the on side's Vgs leaves the tail 0.25 V at ss;
* large area also keeps the pair's offset (and so the duty error) small
XM1 OUTN BP TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=16
XM2 OUTP BN TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=16
* 100 ohm loads (10/3.6 um rppd, wide for current density and matching)
XR1 VDD OUTP VSS rppd w=10u l=3.6u
XR2 VDD OUTN VSS rppd w=10u l=3.6u
.ends clkdrv
