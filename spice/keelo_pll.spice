* keelo_pll: the whole PLL, wiring only (architecture, "Block diagram" and "Blocks and ports").
* Not a cell of the sign-off configuration: decks .include it, and the leaf blocks are the cells.
* REF 250 MHz -> pfd -> cp (trim, clamp) -> lpf -> vco + coil (8 GHz tank)
*   tank -> cmldiv2 A (4 GHz) -> clkdrv -> CK4P/CK4N (link load outside)
*                             -> cmldiv2 B (2 GHz) -> cml2cmos -> divider /P -> FB -> pfd
* FB is a port so that benches can watch the divided clock at the PFD. Inner nets never share a port's
* name in another case (SPICE names are case-blind): a4p/a4n are A's 4 GHz outputs, b2p/b2n B's 2 GHz.
* cmldiv2 B takes its instance settings (a third of A's current, larger loads): it is an injection-locked
* divider whose band sits near twice its free-running frequency; its loads give its latches the loop gain
* to capture the oscillator's whole range from a free-running start (spice/cmldiv2.spice).
.subckt keelo_pll REF FB PD VCOEN PUMPEN CLAMP CSEL0 CSEL1 B0 B1 B2 B3 T0 T1 T2 T3 P0 P1 P2 P3 CK4P CK4N VDD VSS
xbias VDD VSS PD ibcp ibvco ibda ibdb ibdrv bias
xpfd REF FB up upb dn dnb VDD VSS pfd
xcp up upb dn dnb vctrl ibcp T0 T1 T2 T3 PUMPEN CLAMP CSEL0 CSEL1 VDD VSS cp
xlpf vctrl VSS lpf
xvco vcop vcon vctrl B0 B1 B2 B3 ibvco VCOEN VDD VSS vco
xcoil vcop vcon VSS coil
xdiva vcop vcon a4p a4n ibda VDD VSS cmldiv2
xdrv a4p a4n CK4P CK4N ibdrv VDD VSS clkdrv
xdivb a4p a4n b2p b2n ibdb VDD VSS cmldiv2 rl=10.5u wref=1.2u
xc2c b2p b2n ck2 VDD VSS cml2cmos
xdiv ck2 P0 P1 P2 P3 FB VDD VSS divider
.ends keelo_pll
