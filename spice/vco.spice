* vco: 8 GHz complementary cross-coupled LC oscillator core (the coil is its own block, wired to OUTP/OUTN
* at the top level). PMOS tail 2.5 mA = 50 x IBIAS; 4-bit binary cap_cmim bank (higher code = more C =
* lower f); split, AC-coupled NMOS varactor, Kvco > 0, C-V step centred in VCTRL 0.30 .. VDD-0.30 V.
* Tank: 0.6 nH (coil) with 0.56 to 0.78 pF differential: 7.39 to 8.75 GHz at tt (settled), cmldiv2 A as load.
* EN = 1 enables; EN = 0 turns the tail and the varactor bias divider off.
.subckt vco OUTP OUTN VCTRL B0 B1 B2 B3 IBIAS EN VDD VSS

* --- bias: IBIAS (50 uA sourced in) -> NMOS diode -> 1:1 -> PMOS diode (pg) with 2 pF -> 50x PMOS tail ---
* l=1u: mirror accuracy and low flicker; 2 fingers of 2u; IBIAS sits at 0.50 V (tt) to 0.56 V (ss)
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
* 1:1 copy of MN0, 50 uA into the PMOS diode
XMN1 nm IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
* EN switch in series with the copy: EN = 0 stops the PMOS diode current; minimum l, only a switch
XMN2 pg EN nm VSS sg13_lv_nmos w=2u l=0.13u
* PMOS diode, unit of the tail: wide (16u/0.5u) so that 50 unit copies carry 2.5 mA with a low
* saturation voltage: the tail keeps 0.19 V of Vds or more at ss with the swing on
XMP0 pg pg VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
* tail-gate capacitor, 2.0 pF to VDD straight on the diode (no series resistor). With the tail's own gate
* capacitance (about 5 pF with its Miller part: the runs give 7.3 pF in all) and the diode's 1/gm (about
* 1.4 kohm) the gate's time constant is about 10 ns (corner about 16 MHz); it still holds the gate against
* the second harmonic on the tail node. A 40 kohm series filter (2 MHz on paper, 300 ns measured) held the
* gate 7 mV low 150 ns after start-up (it dips as the tail node falls by 0.15 V with the swing) and the
* frequency 20 MHz off its settled value (about 3 MHz per mV of gate); with 2.6 kohm it still took 120 ns
* (runs/vco-settle.md).
* Noise cost (a hand estimate; no noise run yet): the gate's noise is now the diode's, the NMOS mirror's
* and the bias output's current noise on 1/gm, about 9 nV/rtHz up to 16 MHz, where the 40 kohm gave
* 26 nV/rtHz rolled off from 0.5 MHz. At 3 MHz per mV that is about 0.35 ps rms of the oscillator's
* jitter above the loop's 2 MHz bandwidth, against about 0.17 ps before: a real cost against the plan's
* 0.4 ps for the oscillator, to be measured by the noise runs; a 2 x 50 uA diode and mirror (tail ratio
* 25, 60 uW more) would take up to 3 dB off the diode and mirror part and settles about as fast (x2_tt)
XCF pg VDD cap_cmim w=36.5u l=36.5u
* tail: 50 units of MP0 = 2.5 mA; l=0.5u keeps its flicker and its channel-length modulation low
XMP1 t pg VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=50
* EN = 0 pulls the tail gate to VDD: tail off; small, it only holds a gate
XMP2 pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* --- cross-coupled pair ---
* NMOS: 80u/0.26u (2x minimum l for flicker); wide so that the pair sinks the tail current with
* Vgs(n) + Vsg(p) below VDD - Vds(tail) at ss 1.14 V; starts from a 0.5 fC kick at ss, band 15,
* VCTRL 0.30 V with IBIAS 15 % low (envelope grows e-fold in 0.9 ns)
XMN3 OUTP OUTN VSS VSS sg13_lv_nmos w=80u l=0.26u ng=40
XMN4 OUTN OUTP VSS VSS sg13_lv_nmos w=80u l=0.26u ng=40
* PMOS: minimum l, since at l=0.26u its Vsg is 70 to 90 mV higher and the core failed to start at ss;
* body tied to the tail node (own n-well) so no body effect eats the headroom; 120u for gm
XMP3 OUTP OUTN t t sg13_lv_pmos w=120u l=0.13u ng=60
XMP4 OUTN OUTP t t sg13_lv_pmos w=120u l=0.13u ng=60

* --- varactor: NMOS (rfmode=1) gate AC-coupled to the tank, source/drain on VCTRL, so higher VCTRL
* lowers Vgs, lowers C and raises f (Kvco > 0). Split in two halves biased 0.27 VDD apart (gates at
* 0.97 VDD and 0.74 VDD) to spread the C-V step over the window and centre it at every corner;
* 2 x 20u/0.26u per side gives about 27 fF differential over the window (band range 149 to 202 MHz,
* 2 band steps: overlap 45 % or more at every corner, settled bench, runs/vco-bands.md).
* coupling caps 300 fF (14.14u square): 4 to 5 times the varactor's largest C, so most of its swing
* of C reaches the tank
XCCPH OUTP gph cap_cmim w=14.14u l=14.14u
XCCNH OUTN gnh cap_cmim w=14.14u l=14.14u
XCCPL OUTP gpl cap_cmim w=14.14u l=14.14u
XCCNL OUTN gnl cap_cmim w=14.14u l=14.14u
* varactor halves: 20 fingers of 1u, l = 2x minimum (Q of the channel stays high at 8 GHz)
XMVPH VCTRL gph VCTRL VSS sg13_lv_nmos w=20u l=0.26u ng=20 rfmode=1
XMVNH VCTRL gnh VCTRL VSS sg13_lv_nmos w=20u l=0.26u ng=20 rfmode=1
XMVPL VCTRL gpl VCTRL VSS sg13_lv_nmos w=20u l=0.26u ng=20 rfmode=1
XMVNL VCTRL gnl VCTRL VSS sg13_lv_nmos w=20u l=0.26u ng=20 rfmode=1
* gate bias resistors 21 kohm (80 squares): 30x the gate's impedance at 8 GHz, under 2 % of tank loss
XRVPH gph vbhf VSS rppd w=0.5u l=40u
XRVNH gnh vbhf VSS rppd w=0.5u l=40u
XRVPL gpl vbl VSS rppd w=0.5u l=40u
XRVNL gnl vbl VSS rppd w=0.5u l=40u
* gate bias divider, 49 kohm in all (24.5 uA, 29 uW at 1.2 V): vbh = 0.97 VDD, vbl = 0.74 VDD. Low
* impedance on purpose: as the swing builds the tank's common mode falls from its DC value (0.485 V at
* tt) to its running one (0.425 V), and the 300 fF couplings carry that step onto the gates, whose charge
* (about 12 fC a gate) comes from the taps' 2 pF; at 245 kohm (57 and 47 kohm taps, 100 ns) the taps sat
* 6 mV low at 150 ns (runs/vco-settle.md); at 9.4 kohm the taps' slow mode (with the gates' 0.7 pF) is
* about 35 ns and leaves under 0.7 MHz by 50 ns after a cold start; a band switch (7 to 3) moves them by
* 0.9 mV and the frequency is within 0.5 MHz 6 ns after it
XRDA VDD vbh VSS rppd w=0.5u l=2.8u
XRDB vbh vbl VSS rppd w=0.5u l=21.8u
XRDC vbl vr VSS rppd w=0.5u l=69.8u
* EN switch at the divider's foot: no divider current when off; 4u, under 1 % of the foot's 18 kohm
XMN5 vr EN VSS VSS sg13_lv_nmos w=4u l=0.13u
* tap filters: the low tap's own 9.4 kohm with 2.0 pF; the high tap (1.4 kohm) through a further 8 kohm
* (31 squares, no DC current) to 2.0 pF: both about 19 ns, corner 8.5 MHz. Noise cost: each tap's
* 9.4 kohm gives 12.5 nV/rtHz up to 8.5 MHz (kT/C, 45 uV rms, as before, spread over a wider band),
* less than each gate's own 21 kohm resistor (18.6 nV/rtHz up to 21 MHz); supply noise between the
* loop's 2 to 5 MHz bandwidth and 8.5 MHz now reaches the varactor gates unfiltered (before, it was
* filtered from 1.6 MHz up): about 0.3 MHz of frequency for 1 mV on VDD in that band (an estimate from
* the local Kvco, 340 MHz/V at VDD/2, times the taps' 0.74 to 0.97 of VDD)
XCDL vbl VSS cap_cmim w=36.5u l=36.5u
XRFH vbh vbhf VSS rppd w=0.5u l=15.4u
XCDH vbhf VSS cap_cmim w=36.5u l=36.5u

* --- fixed tank capacitor: 135 fF differential (9.5u square), puts band 0's top at 8.61 to 8.79 GHz and
* band 15's bottom at 7.28 to 7.41 GHz (settled, real bias): 0.39 GHz or more of margin at both ends at
* every corner; trim it once the block is drawn and extracted
XCX OUTP OUTN cap_cmim w=9.5u l=9.5u

* --- switched bank, binary: bit k = cap_cmim per side to a bottom-plate node, one differential NMOS
* switch between the two bottom plates (it sees half the series R of two single-ended switches), and
* 10.5 kohm (40 squares) from each bottom plate to the bit's inverse, so an on bit sits at 0 V and an
* off bit at VDD (junctions reverse-biased under the swing).
* LSB: 33 fF per side (4.65u square) = 16.6 fF differential when on, about 13.5 fF net step after
* the off-state switch capacitance; switch 12u/0.13u: 60 ohm differential, bank Q about 20 at 8 GHz
XC0P OUTP a0p cap_cmim w=4.65u l=4.65u
XC0N OUTN a0n cap_cmim w=4.65u l=4.65u
XS0 a0p B0 a0n VSS sg13_lv_nmos w=12u l=0.13u ng=6
XR0P a0p bb0 VSS rppd w=0.5u l=20u
XR0N a0n bb0 VSS rppd w=0.5u l=20u
* bit inverse for the bottom-plate bias; the smallest inverter (a static level)
XI0 bb0 B0 VDD VSS sg13g2_inv_1
* bit 1: 2 x LSB (66 fF per side, 6.57u square), switch 2 x 12u
XC1P OUTP a1p cap_cmim w=6.57u l=6.57u
XC1N OUTN a1n cap_cmim w=6.57u l=6.57u
XS1 a1p B1 a1n VSS sg13_lv_nmos w=24u l=0.13u ng=12
XR1P a1p bb1 VSS rppd w=0.5u l=20u
XR1N a1n bb1 VSS rppd w=0.5u l=20u
XI1 bb1 B1 VDD VSS sg13g2_inv_1
* bit 2: 4 x LSB (131 fF per side, 9.3u square), switch 4 x 12u
XC2P OUTP a2p cap_cmim w=9.3u l=9.3u
XC2N OUTN a2n cap_cmim w=9.3u l=9.3u
XS2 a2p B2 a2n VSS sg13_lv_nmos w=48u l=0.13u ng=24
XR2P a2p bb2 VSS rppd w=0.5u l=20u
XR2N a2n bb2 VSS rppd w=0.5u l=20u
XI2 bb2 B2 VDD VSS sg13g2_inv_1
* bit 3: 8 x LSB (262 fF per side, 13.15u square), switch 8 x 12u
XC3P OUTP a3p cap_cmim w=13.15u l=13.15u
XC3N OUTN a3n cap_cmim w=13.15u l=13.15u
XS3 a3p B3 a3n VSS sg13_lv_nmos w=96u l=0.13u ng=48
XR3P a3p bb3 VSS rppd w=0.5u l=20u
XR3N a3n bb3 VSS rppd w=0.5u l=20u
XI3 bb3 B3 VDD VSS sg13g2_inv_1

* --- wire loads until the block is drawn (kit cparasitic, follows the cap corner) ---
* tank nodes: the pair's, varactor's and bank's feeds, 5 fF each
XWP OUTP VSS cparasitic c=5f
XWN OUTN VSS cparasitic c=5f
* tail node
XWT t VSS cparasitic c=3f
* varactor gates
XWGPH gph VSS cparasitic c=1f
XWGNH gnh VSS cparasitic c=1f
XWGPL gpl VSS cparasitic c=1f
XWGNL gnl VSS cparasitic c=1f
* bank bottom plates, growing with the bit's switch
XW0P a0p VSS cparasitic c=1f
XW0N a0n VSS cparasitic c=1f
XW1P a1p VSS cparasitic c=1.5f
XW1N a1n VSS cparasitic c=1.5f
XW2P a2p VSS cparasitic c=2f
XW2N a2n VSS cparasitic c=2f
XW3P a3p VSS cparasitic c=3f
XW3N a3n VSS cparasitic c=3f
.ends vco
