* cml2cmos: 2 GHz CML (cmldiv2 B) to a rail-to-rail clock for the divider, no bias port.
* Each input is AC-coupled into an inverter biased at its own switching point by a feedback rppd, so the
* decision level is the input's own mean and the duty follows the CML crossing, at any corner and with
* any offset of the inverter itself. A second inverter a side restores the edges; a weak cross-coupled
* pair ties the two sides into complementary phases (cancels what remains of rise/fall skew); one output
* inverter drives the divider's clock input (about 10 fF). Static current of the biased inverters plus
* switching: about 0.26 mA at tt.
.subckt cml2cmos INP INN OUT VDD VSS
* 38 fF coupling: passes 0.85 of B's swing onto the 2 um inverter's 6 fF gate; loads B lightly
XCP INP A1 cap_cmim w=5u l=5u
XCN INN A2 cap_cmim w=5u l=5u
* 21 kohm feedback: bias at the switching point, corner with 38 fF at 0.2 GHz; loads the inverter lightly
XRFP A1 B1 VSS rppd w=0.5u l=40u
XRFN A2 B2 VSS rppd w=0.5u l=40u
* first inverters: 2/4 um, gain about 3 at 2 GHz from a 0.3 V swing at ss, about 60 uA each when biased
XN1P B1 A1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XP1P B1 A1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XN1N B2 A2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XP1N B2 A2 VDD VDD sg13_lv_pmos w=4u l=0.13u
* second inverters: same ratio as the first, so they switch at the level the first is biased at
XN2P C1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2P C1 B1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2N C2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2N C2 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u
* weak cross-coupled pair, a quarter of the second inverters: aligns the sides without holding them
XNX1 C2 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPX1 C2 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNX2 C1 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPX2 C1 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u
* output inverter: 2/4 um drives 10 fF in about 15 ps; OUT is in phase with INP
XN3 OUT C2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XP3 OUT C2 VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends cml2cmos
