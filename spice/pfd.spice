* pfd: tri-state phase-frequency detector (Keelo), hand-drawn flip-flops of larger devices.
* UP = REF's flop, DN = FB's; UPB/DNB their complements for the pump's steering switches, each pair
* crossing at the same instant (weak cross-coupled pair at the outputs). The kit flip-flop
* (sg13g2_dfrbp_1) was tried first: its minimum devices gave 14 ps rms UP/DN width mismatch at ss
* (43 ps at 3 sigma against the 10 ps budget, DR-4), so the plan's fallback is used: each flop is
* an edge-set, level-reset latch: one stage from REF (or from RSTB) to the latch node Y, two from Y to UP.
* Per side: arm node X (high while REF is low and RST is low; pulled low by RST; held while REF is
* high, so a REF still high after reset cannot set again), set stack REF x X pulling Y low, reset
* PMOS pulling Y high, weak keeper on Y, outputs UP = inv(TG(Y)) and UPB = inv(inv(Y)).
* Reset: NAND of both latch outputs, a kit delay cell (reset delay), RST then RSTB (RST first, so X
* drops and the set stack lets go before the reset PMOS pulls Y up: no ratioed fight).
* Timing-critical devices are wide and, for the reset PMOS, 2x long: the kit's length mismatch
* (2 nm, not scaled with area) sets the timing spread of short devices.
* Every device on the UP side has a twin on the DN side with the same load.
* Input buffers (design review, L-2): REF and FB each pass through the same four-inverter taper before the
* latches, so that REF's receiver and FB's divider inverter (0.6u/1.0u) drive about 5 fF, not the latches'
* 25 to 30 fF, and both latches see sharp edges of the same shape. A CMOS stage fed by a slow edge trips
* late (its current grows only as the input climbs past threshold), so the first stage is skewed to a low
* threshold (NMOS 4u against PMOS 0.3u) and loaded by a minimum second stage. Measured by the pfd bench,
* the balance still moves with the input edge (bal_shift_ps): the lag grows with the stage's time constant,
* which moves over corners, and a threshold skew cannot follow it at every corner.
.subckt pfd REF FB UP UPB DN DNB VDD VSS
* --- input buffers, REF and FB alike (REFI, FBI drive the latches)
XIR1 RB1 REF VSS VSS sg13_lv_nmos w=4u l=0.13u $ first stage: low threshold, so a slow rising edge trips it near its 50 % point
XIR2 RB1 REF VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak pull-up: RB1 only has to rise before the next edge
XIR3 RB2 RB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum load on RB1: the first stage's lag is its load over its current
XIR4 RB2 RB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 4:1, its falling input is the fast edge of RB1
XIR5 RB3 RB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ taper, about x4 a stage
XIR6 RB3 RB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2:1
XIR7 REFI RB3 VSS VSS sg13_lv_nmos w=2u l=0.13u $ drives the latch's REF gates (about 20 fF)
XIR8 REFI RB3 VDD VDD sg13_lv_pmos w=4u l=0.13u $ 2:1
XIF1 FB1 FB VSS VSS sg13_lv_nmos w=4u l=0.13u $ FB's buffer: a copy of REF's
XIF2 FB1 FB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIF3 FB2 FB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XIF4 FB2 FB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIF5 FB3 FB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XIF6 FB3 FB2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XIF7 FBI FB3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XIF8 FBI FB3 VDD VDD sg13_lv_pmos w=4u l=0.13u
* --- UP side (REF)
XUA1 XMU REFI VDD VDD sg13_lv_pmos w=2u l=0.13u $ arm pull-up while REF is low
XUA2 XU RST XMU VDD sg13_lv_pmos w=2u l=0.13u $ arm pull-up only out of reset
XUA3 XU RST VSS VSS sg13_lv_nmos w=4u l=0.13u $ disarm on RST; wide so X falls before RSTB acts
XUY1 YU REFI YMU VSS sg13_lv_nmos w=8u l=0.13u $ set: REF rising, on top of the stack (the late input)
XUY2 YMU XU VSS VSS sg13_lv_nmos w=8u l=0.13u $ set: armed; 8u for timing match
XUY3 YU RSTB VDD VDD sg13_lv_pmos w=24u l=0.26u $ reset pull-up; 2x length halves the length-mismatch spread
XUL1 UI YU VSS VSS sg13_lv_nmos w=2u l=0.13u $ latch forward inverter: UI for the reset NAND and keeper
XUL2 UI YU VDD VDD sg13_lv_pmos w=4u l=0.13u $ 2:1
XUL3 YU UI VSS VSS sg13_lv_nmos w=0.2u l=0.5u $ weak keeper, overridden by the set stack
XUL4 YU UI VDD VDD sg13_lv_pmos w=0.2u l=0.5u $ weak keeper, overridden by the reset PMOS
XUT1 YU VDD YTU VSS sg13_lv_nmos w=4u l=0.13u $ always-on pass gate: an inverter's delay, no inversion
XUT2 YU VSS YTU VDD sg13_lv_pmos w=8u l=0.13u $ pass gate, PMOS half; width aligns the crossings
XUO1 UP YTU VSS VSS sg13_lv_nmos w=8u l=0.13u $ UP driver; wide for timing match, 10 fF load
XUO2 UP YTU VDD VDD sg13_lv_pmos w=16u l=0.13u $ 2:1
XUB1 YAU YU VSS VSS sg13_lv_nmos w=6u l=0.13u $ UPB path first inverter; width aligns the crossings
XUB2 YAU YU VDD VDD sg13_lv_pmos w=12u l=0.13u $ 2:1
XUO3 UPB YAU VSS VSS sg13_lv_nmos w=8u l=0.13u $ UPB driver, as UP's
XUO4 UPB YAU VDD VDD sg13_lv_pmos w=16u l=0.13u $ 2:1
XUK1 UPB UP VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ weak cross-coupled pair pulls the crossings together
XUK2 UPB UP VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ weak, a fortieth of the driver
XUK3 UP UPB VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ weak, other half of the pair
XUK4 UP UPB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ weak, other half of the pair
* --- DN side (FB)
XDA1 XMD FBI VDD VDD sg13_lv_pmos w=2u l=0.13u $ arm pull-up while FB is low
XDA2 XD RST XMD VDD sg13_lv_pmos w=2u l=0.13u $ arm pull-up only out of reset
XDA3 XD RST VSS VSS sg13_lv_nmos w=4u l=0.13u $ disarm on RST; wide so X falls before RSTB acts
XDY1 YD FBI YMD VSS sg13_lv_nmos w=8u l=0.13u $ set: FB rising, on top of the stack (the late input)
XDY2 YMD XD VSS VSS sg13_lv_nmos w=8u l=0.13u $ set: armed; 8u for timing match
XDY3 YD RSTB VDD VDD sg13_lv_pmos w=24u l=0.26u $ reset pull-up; 2x length halves the length-mismatch spread
XDL1 DI YD VSS VSS sg13_lv_nmos w=2u l=0.13u $ latch forward inverter: DI for the reset NAND and keeper
XDL2 DI YD VDD VDD sg13_lv_pmos w=4u l=0.13u $ 2:1
XDL3 YD DI VSS VSS sg13_lv_nmos w=0.2u l=0.5u $ weak keeper, overridden by the set stack
XDL4 YD DI VDD VDD sg13_lv_pmos w=0.2u l=0.5u $ weak keeper, overridden by the reset PMOS
XDT1 YD VDD YTD VSS sg13_lv_nmos w=4u l=0.13u $ always-on pass gate: an inverter's delay, no inversion
XDT2 YD VSS YTD VDD sg13_lv_pmos w=8u l=0.13u $ pass gate, PMOS half; width aligns the crossings
XDO1 DN YTD VSS VSS sg13_lv_nmos w=8u l=0.13u $ DN driver; wide for timing match, 10 fF load
XDO2 DN YTD VDD VDD sg13_lv_pmos w=16u l=0.13u $ 2:1
XDB1 YAD YD VSS VSS sg13_lv_nmos w=6u l=0.13u $ DNB path first inverter; width aligns the crossings
XDB2 YAD YD VDD VDD sg13_lv_pmos w=12u l=0.13u $ 2:1
XDO3 DNB YAD VSS VSS sg13_lv_nmos w=8u l=0.13u $ DNB driver, as DN's
XDO4 DNB YAD VDD VDD sg13_lv_pmos w=16u l=0.13u $ 2:1
XDK1 DNB DN VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ weak cross-coupled pair pulls the crossings together
XDK2 DNB DN VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ weak, a fortieth of the driver
XDK3 DN DNB VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ weak, other half of the pair
XDK4 DN DNB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ weak, other half of the pair
* --- reset, common to both sides (its timing does not enter the UP/DN mismatch)
XN1 RN UI DI VDD VSS sg13g2_nand2_1 $ both set -> RN low
XN2 RND DI UI VDD VSS sg13g2_nand2_1 $ dummy, pins swapped: UI and DI see the same pin loads
XDL RNL RN VDD VSS sg13g2_dlygate4sd1_1 $ reset delay: both pump switches turn fully on (no dead zone)
XR1 RST RNL VDD VSS sg13g2_inv_4 $ RST disarms X on both sides
XR2 RSTB RST VDD VSS sg13g2_inv_8 $ RSTB one stage later drives the two 24u reset PMOS
.ends pfd
