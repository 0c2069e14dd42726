* cp: Keelo charge pump. Current-steering UP/DN pump with a 4-bit trim, enable, a bootstrapped dummy
* branch (follower A1), a current-matching replica loop (amplifier A2, DR-3) and a clamp to VMID or
* VMID -+ 0.15 V (buffer A3 from an rppd ladder). Icp = 4 uA x (8 + T), T = T3..T0.
* Unit current 4 uA, from IBIAS = 20 uA (sourced into the port by the bias block, V/R, DR-2).
* UP source = 80 % fixed (gate VBPF, a mirror) + 20 % adjusted by A2 (gate VBPA): with VCTRL at a rail
* and A2 railed, UP still gives >= 80 % of Icp (second review, case 2). DN sinks are plain mirrors.
* Sizes for matching: an 8-unit NMOS sink is 512 um2 and an 8-unit PMOS source 128 um2, so main against
* replica is <= 1 % (UP and DN together) at 3 sigma with the kit's Pelgrom figures (3.9 / 2.2 mV um).
* Unit shapes: the DN sink unit is 8u/8u (W/L 1; the same area as the earlier 4u/16u, W/L four times), so the
* sinks stay saturated at VCTRL = 0.30 V at ss. In triode (the earlier shape, ss: sink VDS 0.27 V against Vdsat
* 0.34 V) the sink's gate-drain capacitance joined ND (0.96 pF for 8 units against 18 fF now), so each switching
* moved 0.8 fC a mV of VDUM - VCTRL at T = 15, against 0.21 fC now (runs/cp-spe2.md). The UP unit stays
* 3.2u/4u + 0.8u/4u (W/L 0.8), and every PMOS mirror, tail and output source is back at l = 4u with it: at
* four times W/L (6.4u/2u + 1.6u/2u) the loop's step response at ss ran about 20 % ahead of the model's
* (model_match 22.1 %, against 11.3 % at l = 4u; runs/model-match.md section 7). At l = 4u the sources at VDD - 0.30 V, ss, T = 15 leave 1.74 % of a step's
* charge late (row pump_lag, at most 2 %; at l = 2u the worst point was 1.18 %, at 0.30 V).
.subckt cp UP UPB DN DNB VCTRL IBIAS T0 T1 T2 T3 EN CLAMP CSEL0 CSEL1 VDD VSS

*** Bias: VBN (NMOS unit gate), VBPF (PMOS unit gate) -------------------------------------------------
* IBIAS diode: 5 units of the DN sink device, so each unit sink carries 20 uA / 5 = 4 uA
xmb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8.34u l=8u ng=2 m=5 $ the DN sink unit, 4 % wider: at l = 8u the sinks at VDD/2 (VDS 0.5 V against the diode's 0.34 V) carry 4 % more, so Icp stays 4 uA a unit at tt
* 8 uA into a PMOS diode made of two units of the UP source (fixed + adjust parts in parallel)
xmb1 VBPF IBIAS VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=2 $ 2 sink units = 8 uA
xmb2 VBPF VBPF VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=2 $ fixed part of 2 UP units
xmb3 VBPF VBPF VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=2 $ adjust part of 2 UP units: VBPA = VBPF is nominal
xcbpf VBPF VDD cap_cmim w=12u l=12u $ 0.2 pF: holds VBPF against gate kick from the switching drains

*** Logic: enable gating of the steering switches, trim and clamp decoding ------------------------------
* Each leg k (8: the always-on leg, 0..3: the trim legs) has its own steering drive (design review, L-1).
* XUk = NAND3(UP, EN, Tk); AUPk = XUk through an always-on pass gate and an inverter, NAUPk = XUk through two
* inverters: a pass gate is about an inverter's delay with no inversion, so AUPk and NAUPk cross close together
* (the PFD's own output scheme); the pass gate's width places the crossing (below). ADNk and NADNk likewise
* from DN. An off leg's gates sit still (its source and sink to
* the dummy, the VCTRL switches off): before, every leg's gates toggled every cycle whether its current was
* on or off, and the off legs' channel charge landed on VCTRL with no current behind it (worst at T = 0).
* A first version took NAUPk from UPB through a NOR3: its PMOS stack made NAUPk 50 ps late against AUPk, so
* at turn-on both of a leg's paths conducted together, VCTRL and VDUM were tied through PU and ND, and the
* nodes' recovery after it took charge from VCTRL (-1.3 fC a cycle at 0.3 V, T = 0, tt).
* The pass gate's width sets the crossing: with the crossings aligned (pass gate at half the final inverter),
* the sink node ND dipped at turn-on at VCTRL = 0.30 V (only the NMOS halves conduct there) and took
* -0.39 fC a cycle from VCTRL (tt, T = 0); at a quarter of the final inverter, +0.61 fC; at three eighths
* (so NAUP leads AUP by a few ps), -0.03 fC. Measured in scratch (runs/cp-spe.md).
* The always-on leg takes its third input from the rail, so its path is the same gate. Driver widths scale
* with the leg (factor s: 1 for 8 units, 0.5 for 4, 0.3 for 2 and 1), so each leg's gates see similar edges.
* UPB and DNB now only load the PFD (a NAND3 input a leg each), so that its UP/UPB outputs keep equal loads.
xgu8 XU8 UP EN VDD VDD VSS sg13g2_nand3_1 $ leg 8: X = !(UP & EN & VDD)
xtu8n XU8 VDD XU8T VSS sg13_lv_nmos w=0.375u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtu8p XU8 VSS XU8T VDD sg13_lv_pmos w=0.75u l=0.13u
xou8n AUP8 XU8T VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ AUP8 = !X, drives the leg's gates
xou8p AUP8 XU8T VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xiu8n XU8A XU8 VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ first inverter of the complement; width aligns the crossings
xiu8p XU8A XU8 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xcu8n NAUP8 XU8A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ NAUP8 = X
xcu8p NAUP8 XU8A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xlu8 XU8L UPB EN VDD VDD VSS sg13g2_nand3_1 $ load on UPB only, as on UP
xgd8 XD8 DN EN VDD VDD VSS sg13g2_nand3_1 $ leg 8: X = !(DN & EN & VDD)
xtd8n XD8 VDD XD8T VSS sg13_lv_nmos w=0.375u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtd8p XD8 VSS XD8T VDD sg13_lv_pmos w=0.75u l=0.13u
xod8n ADN8 XD8T VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ ADN8 = !X, drives the leg's gates
xod8p ADN8 XD8T VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xid8n XD8A XD8 VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ first inverter of the complement; width aligns the crossings
xid8p XD8A XD8 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xcd8n NADN8 XD8A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ NADN8 = X
xcd8p NADN8 XD8A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xld8 XD8L DNB EN VDD VDD VSS sg13g2_nand3_1 $ load on DNB only, as on DN
xgu0 XU0 UP EN T0 VDD VSS sg13g2_nand3_1 $ leg 0: X = !(UP & EN & T0)
xtu0n XU0 VDD XU0T VSS sg13_lv_nmos w=0.15u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtu0p XU0 VSS XU0T VDD sg13_lv_pmos w=0.225u l=0.13u
xou0n AUP0 XU0T VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ AUP0 = !X, drives the leg's gates
xou0p AUP0 XU0T VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xiu0n XU0A XU0 VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ first inverter of the complement; width aligns the crossings
xiu0p XU0A XU0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xcu0n NAUP0 XU0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NAUP0 = X
xcu0p NAUP0 XU0A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlu0 XU0L UPB EN T0 VDD VSS sg13g2_nand3_1 $ load on UPB only, as on UP
xgd0 XD0 DN EN T0 VDD VSS sg13g2_nand3_1 $ leg 0: X = !(DN & EN & T0)
xtd0n XD0 VDD XD0T VSS sg13_lv_nmos w=0.15u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtd0p XD0 VSS XD0T VDD sg13_lv_pmos w=0.225u l=0.13u
xod0n ADN0 XD0T VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ ADN0 = !X, drives the leg's gates
xod0p ADN0 XD0T VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xid0n XD0A XD0 VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ first inverter of the complement; width aligns the crossings
xid0p XD0A XD0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xcd0n NADN0 XD0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NADN0 = X
xcd0p NADN0 XD0A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xld0 XD0L DNB EN T0 VDD VSS sg13g2_nand3_1 $ load on DNB only, as on DN
xgu1 XU1 UP EN T1 VDD VSS sg13g2_nand3_1 $ leg 1: X = !(UP & EN & T1)
xtu1n XU1 VDD XU1T VSS sg13_lv_nmos w=0.15u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtu1p XU1 VSS XU1T VDD sg13_lv_pmos w=0.225u l=0.13u
xou1n AUP1 XU1T VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ AUP1 = !X, drives the leg's gates
xou1p AUP1 XU1T VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xiu1n XU1A XU1 VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ first inverter of the complement; width aligns the crossings
xiu1p XU1A XU1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xcu1n NAUP1 XU1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NAUP1 = X
xcu1p NAUP1 XU1A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlu1 XU1L UPB EN T1 VDD VSS sg13g2_nand3_1 $ load on UPB only, as on UP
xgd1 XD1 DN EN T1 VDD VSS sg13g2_nand3_1 $ leg 1: X = !(DN & EN & T1)
xtd1n XD1 VDD XD1T VSS sg13_lv_nmos w=0.15u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtd1p XD1 VSS XD1T VDD sg13_lv_pmos w=0.225u l=0.13u
xod1n ADN1 XD1T VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ ADN1 = !X, drives the leg's gates
xod1p ADN1 XD1T VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xid1n XD1A XD1 VSS VSS sg13_lv_nmos w=0.22u l=0.13u $ first inverter of the complement; width aligns the crossings
xid1p XD1A XD1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xcd1n NADN1 XD1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NADN1 = X
xcd1p NADN1 XD1A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xld1 XD1L DNB EN T1 VDD VSS sg13g2_nand3_1 $ load on DNB only, as on DN
xgu2 XU2 UP EN T2 VDD VSS sg13g2_nand3_1 $ leg 2: X = !(UP & EN & T2)
xtu2n XU2 VDD XU2T VSS sg13_lv_nmos w=0.19u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtu2p XU2 VSS XU2T VDD sg13_lv_pmos w=0.375u l=0.13u
xou2n AUP2 XU2T VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ AUP2 = !X, drives the leg's gates
xou2p AUP2 XU2T VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xiu2n XU2A XU2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u $ first inverter of the complement; width aligns the crossings
xiu2p XU2A XU2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xcu2n NAUP2 XU2A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NAUP2 = X
xcu2p NAUP2 XU2A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xlu2 XU2L UPB EN T2 VDD VSS sg13g2_nand3_1 $ load on UPB only, as on UP
xgd2 XD2 DN EN T2 VDD VSS sg13g2_nand3_1 $ leg 2: X = !(DN & EN & T2)
xtd2n XD2 VDD XD2T VSS sg13_lv_nmos w=0.19u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtd2p XD2 VSS XD2T VDD sg13_lv_pmos w=0.375u l=0.13u
xod2n ADN2 XD2T VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ ADN2 = !X, drives the leg's gates
xod2p ADN2 XD2T VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xid2n XD2A XD2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u $ first inverter of the complement; width aligns the crossings
xid2p XD2A XD2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xcd2n NADN2 XD2A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NADN2 = X
xcd2p NADN2 XD2A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xld2 XD2L DNB EN T2 VDD VSS sg13g2_nand3_1 $ load on DNB only, as on DN
xgu3 XU3 UP EN T3 VDD VSS sg13g2_nand3_1 $ leg 3: X = !(UP & EN & T3)
xtu3n XU3 VDD XU3T VSS sg13_lv_nmos w=0.375u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtu3p XU3 VSS XU3T VDD sg13_lv_pmos w=0.75u l=0.13u
xou3n AUP3 XU3T VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ AUP3 = !X, drives the leg's gates
xou3p AUP3 XU3T VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xiu3n XU3A XU3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ first inverter of the complement; width aligns the crossings
xiu3p XU3A XU3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xcu3n NAUP3 XU3A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ NAUP3 = X
xcu3p NAUP3 XU3A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xlu3 XU3L UPB EN T3 VDD VSS sg13g2_nand3_1 $ load on UPB only, as on UP
xgd3 XD3 DN EN T3 VDD VSS sg13g2_nand3_1 $ leg 3: X = !(DN & EN & T3)
xtd3n XD3 VDD XD3T VSS sg13_lv_nmos w=0.375u l=0.13u $ always-on pass gate, 3/8 of the final inverter: NAUP leads AUP by a few ps (see the logic note)
xtd3p XD3 VSS XD3T VDD sg13_lv_pmos w=0.75u l=0.13u
xod3n ADN3 XD3T VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ ADN3 = !X, drives the leg's gates
xod3p ADN3 XD3T VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xid3n XD3A XD3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ first inverter of the complement; width aligns the crossings
xid3p XD3A XD3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xcd3n NADN3 XD3A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ NADN3 = X
xcd3p NADN3 XD3A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xld3 XD3L DNB EN T3 VDD VSS sg13g2_nand3_1 $ load on DNB only, as on DN
xit0 T0B T0 VDD VSS sg13g2_inv_1
xit1 T1B T1 VDD VSS sg13g2_inv_1
xit2 T2B T2 VDD VSS sg13g2_inv_1
xit3 T3B T3 VDD VSS sg13g2_inv_1
xicl CLB CLAMP VDD VSS sg13g2_inv_1
* level select: LO = CSEL0 & !CSEL1, HI = CSEL1 & !CSEL0, MID otherwise (00 and 11)
xslo SLO CSEL1 CSEL0 VDD VSS sg13g2_nor2b_1
xshi SHI CSEL0 CSEL1 VDD VSS sg13g2_nor2b_1
xsmid SMID CSEL0 CSEL1 VDD VSS sg13g2_xnor2_1
xislo SLOB SLO VDD VSS sg13g2_inv_1
xishi SHIB SHI VDD VSS sg13g2_inv_1
xismid SMIDB SMID VDD VSS sg13g2_inv_1

*** Pump legs. Each leg: UP source = fixed part (VBPF, 3.2 uA a unit) + adjust part (VBPA, 0.8 uA a unit),
* DN sink (4 uA a unit), and its own pair of steering gates to VCTRL and to the dummy VDUM, sized in
* proportion to the leg (NMOS/PMOS halves 0.3u/0.3u a unit on UP, 0.15u/0.6u on DN: see below; 0.15u is the
* kit's minimum width), so every leg and the replica have the same switch drop at any trim code. Narrow, for
* little channel charge on VCTRL (0.4u/0.8u a unit gave -6.3 fC a cycle in lock at VCTRL = 0.3 V, 0.15u/0.3u
* -1.9 fC, both with every leg's gates toggling, before the halves were sized per side; the charge a cycle in
* lock was not measured again on these halves, while the ripple's Vm rose 1.5 to 1.9 times). Trim legs are switched at their gates
* (static): on, the gates take VBPF, VBPA and the IBIAS
* diode; off, they are pulled to the rails. Steering gates are transmission gates: either device conducts
* at either end of the window; minimum length for the least channel charge.
* Halves sized for the side's own drop (issue 19, T-2; runs/pump-balance.md): the current flows PU -> VCTRL and
* VCTRL -> ND, so an UP switch's PMOS half has its source at PU, 0.15 V above VCTRL (ss, VDD/2, T = 0), and a DN
* switch's NMOS half its source at ND, 0.13 V below: with equal halves the UP switch conducted mostly through its
* PMOS half (gate NAUP) and the DN switch through its NMOS half (gate ADN), and at mid-window, where each half has
* about 0.1 V of overdrive at ss, the two sides turned on and off at different points of the same slow gate edges.
* The gate drives of UP and DN were equal to 0.3 ps (and Iup = Idn within 0.1 %), yet leg 8 passed 15.80 fC a
* cycle to VCTRL on UP against 15.39 fC on DN at zero offset: the balance with no mismatch at ss was +12.1 ps at
* VDD/2, and grew with the edges' time (tt +7.0, ff -1.3). So each switch's weak half is twice as wide as it was:
* the UP switches' NMOS halves 0.3u a unit, the DN switches' PMOS halves 0.6u, so that each side leans less on
* one half (the halves' split was not read again on this pump; the balance was). The pfdcp points with no
* mismatch: -7.0 to +7.1 ps over tt, ss and ff, against -9.5 to +12.4 ps before (row spe_nominal). At 2.5 and 3
* times the window's ends moved out again at ss; the UP side's halves alone gave +9.1 ps mid-window and -12.9 ps
* at VDD - 0.30 V. The leg drivers' pass gate (their crossing) moved the window's low end, not its middle.
* Under mismatch the DN switches' NMOS halves (left at 0.15u a unit) set most of the spread of spe at
* mid-window (about 0.1 V of overdrive there), then the PFD's input buffers (runs/pump-balance.md, section 10):
* spe and spe_3sigma are not met yet.
* always-on 8-unit leg
xpf8 PU8 VBPF VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=8 $ fixed part, 25.6 uA: 8 units are 128 um2 with the adjust part; W/L 0.8 (header)
xpa8 PU8 VBPA VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=8 $ adjust part, 6.4 uA (20 %)
xnd8 ND8 IBIAS VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=8 $ DN sink, 32 uA: 8 units are 512 um2 (sigma(Vt) 0.17 mV); W/L 1 keeps it saturated at 0.30 V (ss: Vdsat 0.22 V)
xuo8n PU8 AUP8 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ UP to VCTRL when UP & EN; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xuo8p PU8 NAUP8 VCTRL VDD sg13_lv_pmos w=0.3u l=0.13u m=8
xud8n PU8 NAUP8 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ UP to the dummy otherwise; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xud8p PU8 AUP8 VDUM VDD sg13_lv_pmos w=0.3u l=0.13u m=8
xdo8n ND8 ADN8 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=8 $ DN from VCTRL when DN & EN
xdo8p ND8 NADN8 VCTRL VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xdd8n ND8 NADN8 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=8 $ DN from the dummy otherwise
xdd8p ND8 ADN8 VDUM VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
* T0 leg, 1 unit
xpf0 PU0 GF0 VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=1 $ fixed part, 3.2 uA
xpa0 PU0 GA0 VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=1 $ adjust part, 0.8 uA (20 %)
xnd0 ND0 GN0 VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=1 $ DN sink, 4 uA
xuo0n PU0 AUP0 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=1 $ UP to VCTRL when UP & EN; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xuo0p PU0 NAUP0 VCTRL VDD sg13_lv_pmos w=0.3u l=0.13u m=1
xud0n PU0 NAUP0 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=1 $ UP to the dummy otherwise; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xud0p PU0 AUP0 VDUM VDD sg13_lv_pmos w=0.3u l=0.13u m=1
xdo0n ND0 ADN0 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=1 $ DN from VCTRL when DN & EN
xdo0p ND0 NADN0 VCTRL VDD sg13_lv_pmos w=0.6u l=0.13u m=1 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xdd0n ND0 NADN0 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=1 $ DN from the dummy otherwise
xdd0p ND0 ADN0 VDUM VDD sg13_lv_pmos w=0.6u l=0.13u m=1 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xgf0n VBPF T0 GF0 VSS sg13_lv_nmos w=0.5u l=0.13u $ gate switches, static: minimum size
xgf0p VBPF T0B GF0 VDD sg13_lv_pmos w=0.5u l=0.13u
xgf0o GF0 T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xga0n VBPA T0 GA0 VSS sg13_lv_nmos w=0.5u l=0.13u
xga0p VBPA T0B GA0 VDD sg13_lv_pmos w=0.5u l=0.13u
xga0o GA0 T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xgn0n IBIAS T0 GN0 VSS sg13_lv_nmos w=0.5u l=0.13u
xgn0p IBIAS T0B GN0 VDD sg13_lv_pmos w=0.5u l=0.13u
xgn0o GN0 T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off: to VSS
* T1 leg, 2 units
xpf1 PU1 GF1 VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=2 $ fixed part, 6.4 uA
xpa1 PU1 GA1 VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=2 $ adjust part, 1.6 uA (20 %)
xnd1 ND1 GN1 VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=2 $ DN sink, 8 uA
xuo1n PU1 AUP1 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ UP to VCTRL when UP & EN; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xuo1p PU1 NAUP1 VCTRL VDD sg13_lv_pmos w=0.3u l=0.13u m=2
xud1n PU1 NAUP1 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=2 $ UP to the dummy otherwise; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xud1p PU1 AUP1 VDUM VDD sg13_lv_pmos w=0.3u l=0.13u m=2
xdo1n ND1 ADN1 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=2 $ DN from VCTRL when DN & EN
xdo1p ND1 NADN1 VCTRL VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xdd1n ND1 NADN1 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=2 $ DN from the dummy otherwise
xdd1p ND1 ADN1 VDUM VDD sg13_lv_pmos w=0.6u l=0.13u m=2 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xgf1n VBPF T1 GF1 VSS sg13_lv_nmos w=0.5u l=0.13u $ gate switches, static: minimum size
xgf1p VBPF T1B GF1 VDD sg13_lv_pmos w=0.5u l=0.13u
xgf1o GF1 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xga1n VBPA T1 GA1 VSS sg13_lv_nmos w=0.5u l=0.13u
xga1p VBPA T1B GA1 VDD sg13_lv_pmos w=0.5u l=0.13u
xga1o GA1 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xgn1n IBIAS T1 GN1 VSS sg13_lv_nmos w=0.5u l=0.13u
xgn1p IBIAS T1B GN1 VDD sg13_lv_pmos w=0.5u l=0.13u
xgn1o GN1 T1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off: to VSS
* T2 leg, 4 units
xpf2 PU2 GF2 VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=4 $ fixed part, 12.8 uA
xpa2 PU2 GA2 VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=4 $ adjust part, 3.2 uA (20 %)
xnd2 ND2 GN2 VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=4 $ DN sink, 16 uA
xuo2n PU2 AUP2 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ UP to VCTRL when UP & EN; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xuo2p PU2 NAUP2 VCTRL VDD sg13_lv_pmos w=0.3u l=0.13u m=4
xud2n PU2 NAUP2 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=4 $ UP to the dummy otherwise; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xud2p PU2 AUP2 VDUM VDD sg13_lv_pmos w=0.3u l=0.13u m=4
xdo2n ND2 ADN2 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=4 $ DN from VCTRL when DN & EN
xdo2p ND2 NADN2 VCTRL VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xdd2n ND2 NADN2 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=4 $ DN from the dummy otherwise
xdd2p ND2 ADN2 VDUM VDD sg13_lv_pmos w=0.6u l=0.13u m=4 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xgf2n VBPF T2 GF2 VSS sg13_lv_nmos w=0.5u l=0.13u $ gate switches, static: minimum size
xgf2p VBPF T2B GF2 VDD sg13_lv_pmos w=0.5u l=0.13u
xgf2o GF2 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xga2n VBPA T2 GA2 VSS sg13_lv_nmos w=0.5u l=0.13u
xga2p VBPA T2B GA2 VDD sg13_lv_pmos w=0.5u l=0.13u
xga2o GA2 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xgn2n IBIAS T2 GN2 VSS sg13_lv_nmos w=0.5u l=0.13u
xgn2p IBIAS T2B GN2 VDD sg13_lv_pmos w=0.5u l=0.13u
xgn2o GN2 T2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off: to VSS
* T3 leg, 8 units
xpf3 PU3 GF3 VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=8 $ fixed part, 25.6 uA
xpa3 PU3 GA3 VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=8 $ adjust part, 6.4 uA (20 %)
xnd3 ND3 GN3 VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=8 $ DN sink, 32 uA
xuo3n PU3 AUP3 VCTRL VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ UP to VCTRL when UP & EN; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xuo3p PU3 NAUP3 VCTRL VDD sg13_lv_pmos w=0.3u l=0.13u m=8
xud3n PU3 NAUP3 VDUM VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ UP to the dummy otherwise; NMOS half 0.3u a unit (was 0.15u): the PMOS half's source sits at PU, above VCTRL (header of the legs)
xud3p PU3 AUP3 VDUM VDD sg13_lv_pmos w=0.3u l=0.13u m=8
xdo3n ND3 ADN3 VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u m=8 $ DN from VCTRL when DN & EN
xdo3p ND3 NADN3 VCTRL VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xdd3n ND3 NADN3 VDUM VSS sg13_lv_nmos w=0.15u l=0.13u m=8 $ DN from the dummy otherwise
xdd3p ND3 ADN3 VDUM VDD sg13_lv_pmos w=0.6u l=0.13u m=8 $ PMOS half 0.6u a unit (was 0.3u): the NMOS half's source sits at ND, below VCTRL (header of the legs)
xgf3n VBPF T3 GF3 VSS sg13_lv_nmos w=0.5u l=0.13u $ gate switches, static: minimum size
xgf3p VBPF T3B GF3 VDD sg13_lv_pmos w=0.5u l=0.13u
xgf3o GF3 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xga3n VBPA T3 GA3 VSS sg13_lv_nmos w=0.5u l=0.13u
xga3p VBPA T3B GA3 VDD sg13_lv_pmos w=0.5u l=0.13u
xga3o GA3 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off: to VDD
xgn3n IBIAS T3 GN3 VSS sg13_lv_nmos w=0.5u l=0.13u
xgn3p IBIAS T3B GN3 VDD sg13_lv_pmos w=0.5u l=0.13u
xgn3o GN3 T3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off: to VSS
xcdum VDUM VSS cap_cmim w=25.8u l=25.8u $ 1 pF: holds VDUM through a 1 ns pulse of unbalanced current

*** Replica branch: a copy of the always-on leg, UP into DN through always-on gates of the same size, so it
* sees the same switch drops; A2 holds its node VREP at VCTRL by VBPA, and the main legs share VBPA.
xrpf RP VBPF VDD VDD sg13_lv_pmos w=3.2u l=4u ng=2 m=8 $ copy of the always-on UP leg
xrpa RP VBPA VDD VDD sg13_lv_pmos w=0.8u l=4u ng=2 m=8
xrsp_n RP VDD VREP VSS sg13_lv_nmos w=0.3u l=0.13u m=8 $ same gates as the leg's steering gates, halves as the UP and DN switches
xrsp_p RP VSS VREP VDD sg13_lv_pmos w=0.3u l=0.13u m=8
xrsn_n RN VDD VREP VSS sg13_lv_nmos w=0.15u l=0.13u m=8
xrsn_p RN VSS VREP VDD sg13_lv_pmos w=0.6u l=0.13u m=8
xrnd RN IBIAS VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=8 $ copy of the always-on DN leg

*** Amplifiers. Each input stage is a symmetric rail-to-rail OTA: an NMOS and a PMOS pair, each pair's drain
* currents into diodes and mirrored onto one output branch (i(+) and j(-) source it, j(+) and i(-) sink it), so
* the input works from 0.3 V to VDD - 0.3 V (either pair) and the output swings to within 0.2 V of either rail.
* A2: current-matching amplifier, VREP (+) against VCTRL (-), drives VBPA; single stage, Miller-compensated across
* the adjust devices (VBPA to VREP): the replica is the second stage
xa2tn A2TN IBIAS VSS VSS sg13_lv_nmos w=4u l=8u m=1 $ NMOS tail, 2 uA (half a sink unit): low gm keeps Cc small
xa2tp A2TP VBPF VDD VDD sg13_lv_pmos w=2u l=4u m=1 $ PMOS tail, 2 uA
xa2na A2PA VCTRL A2TN VSS sg13_lv_nmos w=4u l=1u $ NMOS pair, - input (small: its gate is on VCTRL; 2 mV of offset moves the match by < 0.1 %)
xa2nb A2PB VREP A2TN VSS sg13_lv_nmos w=4u l=1u $ NMOS pair, + input
xa2pa A2NA VCTRL A2TP VDD sg13_lv_pmos w=4u l=1u $ PMOS pair, - input
xa2pb A2NB VREP A2TP VDD sg13_lv_pmos w=4u l=1u $ PMOS pair, + input
xa2da A2PA A2PA VDD VDD sg13_lv_pmos w=4u l=1u $ PMOS diode: i(-)
xa2db A2PB A2PB VDD VDD sg13_lv_pmos w=4u l=1u $ PMOS diode: i(+)
xa2ma A2NC A2PA VDD VDD sg13_lv_pmos w=4u l=1u $ i(-) over to an NMOS diode
xa2ec A2NC A2NC VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS diode: i(-)
xa2ea A2NA A2NA VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS diode: j(-)
xa2eb A2NB A2NB VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS diode: j(+); every diode carries half a tail, so each pair's drains sit at equal voltages (no systematic offset)
xa2mb A2PC A2NA VSS VSS sg13_lv_nmos w=2u l=2u $ j(-) over to a PMOS diode
xa2dc A2PC A2PC VDD VDD sg13_lv_pmos w=4u l=1u $ PMOS diode: j(-)
xa2op VBPA A2PB VDD VDD sg13_lv_pmos w=4u l=1u $ output sources: i(+) and j(-)
xa2oq VBPA A2PC VDD VDD sg13_lv_pmos w=4u l=1u
xa2on VBPA A2NB VSS VSS sg13_lv_nmos w=2u l=2u $ output sinks: j(+) and i(-)
xa2oo VBPA A2NC VSS VSS sg13_lv_nmos w=2u l=2u
xa2cc VBPA A2Z cap_cmim w=25.8u l=25.8u $ Cc = 1 pF: VREP follows VCTRL to 2.6 to 6.6 MHz at ss, 6.6 to 11 MHz at tt (0.6 dB peaking at most); 0.5 pF peaks by 5 dB on the replica node's pole (was 4 pF: 0.4 to 1.0 MHz at ss)
xa2rz A2Z VREP VSS rppd w=1u l=115u b=0 $ 30 kohm nulls the right-half-plane zero (1/gm of the adjust devices)

* A1: dummy follower, VCTRL to VDUM. Its offset is charge shared onto VCTRL at each switching, (C(PU) + C(ND))
* x Vos, about 3 to 3.7 ps of phase error a mV at the window's ends and 1.75 to 2 ps a mV mid-window (ss and tt, runs/cp-spe2.md).
* Two stages: the OTA (VDUM +, VCTRL -) into an NMOS common source with a 384 uA PMOS source load: it sinks or
* sources the dummy's current (1/4 of Icp on average far from lock, nearly nothing in lock).
* A1 is in the charge path (design review, S-1): the dummy takes the opposite of every change of the charge
* that VCTRL gets (a 20 ps lead step moves Icp x 20 ps / 4 ns, 0.1 to 0.4 uA, into VDUM), and each switching
* shares the legs' PU and ND nodes between VDUM and VCTRL, so the charge a cycle moves 0.21 fC a mV of
* VDUM - VCTRL at T = 15 (ss, 0.30 V; 0.8 fC a mV while the sinks were in triode there). With 32 uA out and Cc 4 pF
* (crossover 1.4 to 2.7 MHz at ss) VDUM's error decayed over 100 to 300 ns: the charge a cycle drifted 0.17 fC
* after the pulses started, and 8 % of a lead step's charge came after its second cycle (runs/pump-step.md).
* What is left after two cycles is the step's current times A1's output impedance, about 1/gm of the output
* sink times exp(-t x crossover): so the output sink is 12 times the current at a higher gm/Id, and the tails
* 4 times (closed-loop -3 dB 10.0 / 10.8 / 5.8 MHz at ss at 0.30 V / VDD/2 / VDD - 0.30 V, 16.0 / 18.4 / 10.3 MHz
* at tt, 0.2 dB peaking at most; output impedance 40 / 118 ohm at 1 / 3 MHz at ss, 0.30 V, against 4.6 / 9.0 kohm
* in the first version; runs/cp-spe2.md).
* The first stage's PMOS diodes and mirrors are 16u/1u (were 8u/2u, the same area): their lower VSG lifts the
* NMOS pair's drains, which at VDD - 0.30 V (ss) sat 52 mV above the pair's source, in triode, so that the
* mirrors' mismatch came through nearly undivided (A1's own mismatch at ss, six samples: rms 3.7 mV there
* against 1.2 mV at 0.30 V; 2.0 mV with 16u/1u). The j(+) output sink xa1on at 18u against its 16u diode puts
* A1's systematic offset at +0.4 to +3.4 mV at 0.30 V, -0.1 to +1.9 mV mid-window and +0.8 to +1.0 mV at
* VDD - 0.30 V (ff to ss), where the zero-lead charge at VDUM = VCTRL is most negative (runs/cp-spe2.md).
xa1tn A1TN IBIAS VSS VSS sg13_lv_nmos w=8u l=8u m=4 $ NMOS tail, 16 uA (4 sink units): 4 times the input pairs' gm, for the crossover
xa1tp A1TP VBPF VDD VDD sg13_lv_pmos w=4u l=4u m=4 $ PMOS tail, 16 uA
xa1na A1PA VCTRL A1TN VSS sg13_lv_nmos w=16u l=2u $ NMOS pair, - input (32 um2: sigma(Vos) 0.7 mV; larger would load VCTRL, where its gates sit)
xa1nb A1PB VDUM A1TN VSS sg13_lv_nmos w=16u l=2u $ NMOS pair, + input
xa1pa A1NA VCTRL A1TP VDD sg13_lv_pmos w=16u l=2u $ PMOS pair, - input
xa1pb A1NB VDUM A1TP VDD sg13_lv_pmos w=16u l=2u $ PMOS pair, + input
xa1da A1PA A1PA VDD VDD sg13_lv_pmos w=16u l=1u $ PMOS diode: i(-); 16u/1u for a low VSG (see above)
xa1db A1PB A1PB VDD VDD sg13_lv_pmos w=16u l=1u $ PMOS diode: i(+)
xa1ma A1NC A1PA VDD VDD sg13_lv_pmos w=16u l=1u $ i(-) over to an NMOS diode
xa1ec A1NC A1NC VSS VSS sg13_lv_nmos w=16u l=4u $ NMOS diode: i(-); the first stage's NMOS devices 16u wide (were 4u), so their gate level sits near the wide output sink's
xa1ea A1NA A1NA VSS VSS sg13_lv_nmos w=16u l=4u $ NMOS diode: j(-)
xa1eb A1NB A1NB VSS VSS sg13_lv_nmos w=16u l=4u $ NMOS diode: j(+); every diode carries half a tail, so each pair's drains sit at equal voltages (no systematic offset)
xa1mb A1PC A1NA VSS VSS sg13_lv_nmos w=16u l=4u $ j(-) over to a PMOS diode
xa1dc A1PC A1PC VDD VDD sg13_lv_pmos w=16u l=1u $ PMOS diode: j(-)
xa1op A1X A1PB VDD VDD sg13_lv_pmos w=16u l=1u $ output sources: i(+) and j(-)
xa1oq A1X A1PC VDD VDD sg13_lv_pmos w=16u l=1u
xa1on A1X A1NB VSS VSS sg13_lv_nmos w=18u l=4u $ output sinks: j(+) and i(-); j(+) 18u against its 16u diode re-centres the offset (see above)
xa1oo A1X A1NC VSS VSS sg13_lv_nmos w=16u l=4u
xa1cs VDUM A1X VSS VSS sg13_lv_nmos w=4u l=0.5u m=32 $ output sink, 384 uA at 12 uA a 4u/0.5u finger: gm about 3 mS (1/gm 350 ohm), the output impedance that the dummy's current steps see
xa1ld VDUM VBPF VDD VDD sg13_lv_pmos w=4u l=4u m=96 $ output source, 384 uA: 96 units of 4 uA on VBPF, the UP units' own length, so the level of A1X holds over corners
xa1cc A1X A1Z cap_cmim w=44.7u l=44.7u $ Cc = 3 pF Miller: no peaking at any corner (2 pF peaks by 2.8 dB at ff)
xa1rz A1Z VDUM VSS rppd w=1u l=1u b=0 $ about 300 ohm, 1/gm of the output sink (nulls the right-half-plane zero)

*** Clamp: rppd ladder VDD..VSS in 8 equal steps, taps 3/8, 4/8, 5/8 (VMID -+ 0.15 V at 1.2 V) -----------------
xl1 VSS L1 VSS rppd w=1u l=77u b=0 $ 20 kohm a step, 160 kohm, 7.5 uA; 77 um2 each for matching
xl2 L1 L2 VSS rppd w=1u l=77u b=0
xl3 L2 L3 VSS rppd w=1u l=77u b=0
xl4 L3 L4 VSS rppd w=1u l=77u b=0
xl5 L4 L5 VSS rppd w=1u l=77u b=0
xl6 L5 L6 VSS rppd w=1u l=77u b=0
xl7 L6 L7 VSS rppd w=1u l=77u b=0
xl8 L7 VDD VSS rppd w=1u l=77u b=0
xtlo_n L3 SLO VREF VSS sg13_lv_nmos w=1u l=0.13u $ tap select; no DC current, so any size passes the level
xtlo_p L3 SLOB VREF VDD sg13_lv_pmos w=1u l=0.13u
xtmi_n L4 SMID VREF VSS sg13_lv_nmos w=1u l=0.13u
xtmi_p L4 SMIDB VREF VDD sg13_lv_pmos w=1u l=0.13u
xthi_n L5 SHI VREF VSS sg13_lv_nmos w=1u l=0.13u
xthi_p L5 SHIB VREF VDD sg13_lv_pmos w=1u l=0.13u
xcref VREF VSS cap_cmim w=8u l=8u $ 0.1 pF against kick-back from the buffer input

* A3: clamp buffer, VREF to VCTRL; two stages as A1, the OTA (VCTRL +, VREF -) into an NMOS common source with a
* 40 uA PMOS source: 40 uA either way into R1/C1 (0.65 V over 26 kohm is 25 uA). Miller Cc through a gate that
* closes with the clamp, so that Cc is not on VCTRL in lock. Off (CLAMP = 0): tails cut, output gate to VSS,
* source cut; what is left on VCTRL is the off devices' leakage.
xa3tn A3TNS IBIAS VSS VSS sg13_lv_nmos w=8u l=8u m=1 $ NMOS tail, 4 uA (a sink unit)
xa3tp A3TPS VBPF VDD VDD sg13_lv_pmos w=4u l=4u m=1 $ PMOS tail, 4 uA
xa3na A3PA VREF A3TN VSS sg13_lv_nmos w=16u l=2u $ NMOS pair, - input (32 um2: sigma(Vos) < 0.7 mV, for the +-5 mV level)
xa3nb A3PB VCTRL A3TN VSS sg13_lv_nmos w=16u l=2u $ NMOS pair, + input
xa3pa A3NA VREF A3TP VDD sg13_lv_pmos w=16u l=2u $ PMOS pair, - input
xa3pb A3NB VCTRL A3TP VDD sg13_lv_pmos w=16u l=2u $ PMOS pair, + input
xa3da A3PA A3PA VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS diode: i(-)
xa3db A3PB A3PB VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS diode: i(+)
xa3ma A3NC A3PA VDD VDD sg13_lv_pmos w=8u l=2u $ i(-) over to an NMOS diode
xa3ec A3NC A3NC VSS VSS sg13_lv_nmos w=4u l=4u $ NMOS diode: i(-)
xa3ea A3NA A3NA VSS VSS sg13_lv_nmos w=4u l=4u $ NMOS diode: j(-)
xa3eb A3NB A3NB VSS VSS sg13_lv_nmos w=4u l=4u $ NMOS diode: j(+); every diode carries half a tail, so each pair's drains sit at equal voltages (no systematic offset)
xa3mb A3PC A3NA VSS VSS sg13_lv_nmos w=4u l=4u $ j(-) over to a PMOS diode
xa3dc A3PC A3PC VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS diode: j(-)
xa3op A3X A3PB VDD VDD sg13_lv_pmos w=8u l=2u $ output sources: i(+) and j(-)
xa3oq A3X A3PC VDD VDD sg13_lv_pmos w=8u l=2u
xa3on A3X A3NB VSS VSS sg13_lv_nmos w=4u l=4u $ output sinks: j(+) and i(-)
xa3oo A3X A3NC VSS VSS sg13_lv_nmos w=4u l=4u
xa3sn A3TN CLAMP A3TNS VSS sg13_lv_nmos w=2u l=0.13u $ tail switch
xa3sp A3TP CLB A3TPS VDD sg13_lv_pmos w=4u l=0.13u $ tail switch
xa3cs VCTRL A3X VSS VSS sg13_lv_nmos w=4u l=4u m=2 $ output sink: its gate 0.1 V above the OTA's NMOS diodes, so that the first stage's PMOS and NMOS output devices err equally and oppositely (as A1)
xa3ld A3K VBPF VDD VDD sg13_lv_pmos w=4u l=4u m=10 $ output source, 40 uA
xa3ss VCTRL CLB A3K VDD sg13_lv_pmos w=4u l=0.13u $ source switch
xa3off A3X CLB VSS VSS sg13_lv_nmos w=1u l=0.13u $ off: output gate to VSS
xa3cc A3X A3Z cap_cmim w=36.5u l=36.5u $ Cc = 2 pF Miller: crossover about 3 MHz, a fifth of the mirror poles
xa3gn A3Z CLAMP VCTRL VSS sg13_lv_nmos w=1u l=0.13u $ Cc gate, also its zero-nulling resistance
xa3gp A3Z CLB VCTRL VDD sg13_lv_pmos w=2u l=0.13u
.ends cp
