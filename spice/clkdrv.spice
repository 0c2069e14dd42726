* clkdrv: CML driver of the 4 GHz forwarded clock into the link load (250 fF a side, 100 ohm across).
* Output stage: 128 ohm rppd loads to VDD, 7.6 mA tail mirrored x76 from IBIAS = 100 uA: 7.6 mA x
* (128 || 50) = +-0.27 V, about 550 mVppd when fully steered. Its pair needs about 1 Vppd at its gates to
* steer it, and its gates load 150 fF a side, which cmldiv2 A (0.4 to 0.7 Vppd behind 488 ohm) cannot
* drive at 4 GHz; two CML pre-driver stages (1.4 mA, then 3 mA, tails from the same IBIAS) give the gain
* and the bandwidth.
* The real bias gives IBIAS = 85 uA at ss (the V/R law: (VDD/2)/rppd), and the link's 100 ohm termination
* does not follow rppd, so ss is the weak corner: with 100 ohm loads, x80, 592 / 172 ohm pre-driver loads
* and 24 um tail units the swing was 381 mVppd at ss (cml bench on the real bias). Larger loads in stage 2
* and the output stage (more of the swing per mA; 128 ohm also makes the swing depend less on rppd
* against the fixed termination), 1.4 mA in stage 1 and wider tail units (lower saturation voltage for
* the lower gate levels that the larger loads leave) give about 460 mVppd at ss, at slightly less power at
* tt than before (measured by the cml bench). At ss the tails sit near 0.18 V and give about 92 % of the
* mirrored current (9.4 mA of 10.2 mA; 97 % at tt).
* Duty: stage 1 is AC-coupled from A and its gates take their DC from stage 2's opposite outputs through
* 21 kohm, a slow negative feedback (corner near 50 MHz) that holds the mean of stage 2's differential
* output at zero. It cancels the offsets of stages 1 and 2 and A's own duty error, which under mismatch
* were each about 0.6 % of duty (measured by the bench on fixed-seed samples); the 96 um output pair
* adds little. Stage 2 and the output stage are DC-coupled, their gates one load drop below VDD.
* Layout intent: each pair interdigitated common-centroid, P and N halves mirrored.
.subckt clkdrv INP INN OUTP OUTN IBIAS VDD VSS
* --- bias: every tail is a whole number of the same 48/0.5 um unit as the reference diode ---
* 48/0.5 um: 2 uA/um, a lower saturation voltage than the 24 um unit's 4 uA/um for tails whose drains sit
* at 0.18 V (ss) to 0.3 V (scratch runs at ss: 24 to 36 um units, +2.6 % of swing; 36 to 48 um, +1.9 %);
* L = 0.5 um for output resistance, so the mirror ratio moves less with those drain voltages
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=4
* keeps the mirror gate quiet against the tails' 8 GHz drain ripple
XCB IBIAS VSS cap_cmim w=10u l=10u
* --- stage 1: 1.4 mA (x14), 592 ohm loads, AC-coupled input ---
* 150 fF coupling: passes 0.87 of A's swing onto the 22 fF gates; loads A by about 19 fF a side
XCCP INP GP cap_cmim w=10u l=10u
XCCN INN GN cap_cmim w=10u l=10u
* 21 kohm DC feedback from stage 2's opposite output (inverting through two stages: negative feedback)
XRFP BN GP VSS rppd w=0.5u l=40u
XRFN BP GN VSS rppd w=0.5u l=40u
XT1 T1 IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=4 m=14
* 16 um: 44 uA/um at balance, low Vgs; the gates sit at stage 2's common mode (0.8 V at tt)
XA1 AN GP T1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XA2 AP GN T1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
* 592 ohm: about 0.8 V a side at full steering (it never steers fully at 4 GHz); drives only stage 2's
* gates (55 fF), pole near 5 GHz; its common mode (VDD - 0.41 V) sets stage 2's tail: 683 ohm gave a few
* mVppd more but left that tail at 0.11 V at ss
XRA1 VDD AP VSS rppd w=2u l=4.3u
XRA2 VDD AN VSS rppd w=2u l=4.3u
* --- stage 2: 3 mA (x30), 263 ohm loads: about 1 Vppd into the output pair's 150 fF a side ---
XT2 T2 IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=4 m=30
* 40 um: steers 3 mA with stage 1's swing at a low Vgs, so that its tail keeps about 0.18 V at ss
XB1 BN AP T2 VSS sg13_lv_nmos w=40u l=0.13u ng=4
XB2 BP AN T2 VSS sg13_lv_nmos w=40u l=0.13u ng=4
* 263 ohm: 0.8 V a side at full steering, pole near 4 GHz with the output pair's gates; at 4 GHz the
* larger load gives more swing than the lost bandwidth costs (172 ohm gave the output pair too little to
* steer at ss); common mode 0.8 V at tt, which leaves the output tail 0.24 V (0.18 V at ss)
XRB1 VDD BP VSS rppd w=4u l=3.8u
XRB2 VDD BN VSS rppd w=4u l=3.8u
* --- output stage: 7.6 mA (x76) ---
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=4 m=76
* 96 um: 40 uA/um when steered, so the on side's Vgs leaves the tail about 0.18 V at ss; 72 um gave less
* swing (more drive needed than stage 2 gains from the lighter load);
* large area also keeps the pair's offset (and so the duty error) small
XM1 OUTN BP TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=16
XM2 OUTP BN TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=16
* 128 ohm loads (10/4.7 um rppd, wide for current density and matching); output common mode 0.7 V
XR1 VDD OUTP VSS rppd w=10u l=4.7u
XR2 VDD OUTN VSS rppd w=10u l=4.7u
.ends clkdrv
