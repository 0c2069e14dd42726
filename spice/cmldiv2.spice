* cmldiv2: CML divide-by-two, master-slave latches with rppd loads, AC-coupled clock input.
* Instance A divides the 8 GHz tank (7.0 to 9.5 GHz) to 4 GHz; instance B divides A's 4 GHz to 2 GHz.
* Bias: 50 uA sourced into IBIAS flows into the diode MB. The clock transistors are the latches' current
* sources (no separate tail: a tail would leave the 0.5 V-threshold devices no headroom at 1.14 V); their
* gates sit at MB's gate voltage through rppd, so at a balanced clock each carries 12.5 x 50 uA and the
* cell 2.5 mA (instance A; B, below, 0.83 mA). The clock swings them about that point and steers the
* current between track and hold.
* Loads: rppd, so the swing I x R follows VDD once IBIAS is VDD/2 over an rppd (DR-9).
* Layout intent: each latch drawn common-centroid, master and slave mirrored about the cell's axis.
.subckt cmldiv2 CKP CKN QP QN IBIAS VDD VSS rl=3.5u wref=0.4u
* Two instance settings of the same cell (instance parameters, defaults = A):
*   A, 8 GHz tank in, 4 GHz out:  rl=3.5u wref=0.4u   (488 ohm loads, 2.5 mA from 50 uA)
*   B, 4 GHz in, 2 GHz out:       rl=10.5u wref=1.2u  (1.39 kohm loads, 0.83 mA from 50 uA)
* The cell is an injection-locked (dynamic) divider: the AC-coupled clock only part-steers the current,
* so it divides in a band about twice its free-running frequency. A's band covers 6.5 to 10.0 GHz at ss
* with its full load (runs/cml-corners.md); with A's settings B's 4 GHz lies below its band at ss.
* B: a third of A's current with 2.85x the load. Its clock devices (A's size) run at 4.2 x 50 uA each, a
* lower overdrive than A's 12.5 x, which likely lets A's small swing at ss (about 0.44 Vppd on the real
* bias) steer more of B's current. B's loads set its latches' loop gain, and its capture from a
* free-running start rests on that gain: with 1.12 kohm (rl=8.4u) B stayed free-running at ss with
* best-case passives (the V/R bias gives more current into smaller loads there) for every tank below
* 8.1 GHz (the tank's stand-in) or 8.2 GHz (the real oscillator); at 7.0 GHz there 8.8u captured and 8.6u
* did not (runs/cml-start.md). rl=10.5u (1.39 kohm) puts the loads 19 to 21 % above that edge.
* B's input range, driven by A on the real bias (make cml-start, runs/cml-start.md): from a free-running
* start, the tank's swing ramped from zero over 30 ns, B divides the tank's 7.2 to 9.0 GHz (B's input 3.6
* to 4.5 GHz, the list's ends) at tt, ss and ff and at the crossings ss with best-case passives, ff with
* worst-case passives, ss at -40 C and ff at 125 C and 1.14 V, and on the real oscillator at ss with
* best-case passives in bands 8 to 12 at VMID and band 11 at VDD; from a start latched at the operating
* point (cml bench) it holds 3.30 to 5.00 GHz at tt, ss and ff (the list's ends).
* --- bias and clock coupling ---
* mirror reference: 1/12.5 of one clock device at equal L, so 50 uA -> 625 uA per clock device at
* balance (A); wref=1.2u gives 4.2 x 50 uA per clock device for B
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w={wref} l=0.13u ng=1
* holds the clock-bias node against the clock's second-harmonic common-mode ripple
XCB IBIAS VSS cap_cmim w=10u l=10u
* 5.2 kohm input bias: corner with the 64 fF coupling cap at 0.5 GHz, far below 4 GHz
XRBP CIP IBIAS VSS rppd w=0.5u l=10u
XRBN CIN IBIAS VSS rppd w=0.5u l=10u
* 64 fF coupling: passes 0.75 of the tank swing into 2 clock gates while loading the tank by 14.5 fF a side
XCCP CKP CIP cap_cmim w=6.5u l=6.5u
XCCN CKN CIN cap_cmim w=6.5u l=6.5u
* --- master latch: tracks while CIP is high, output MP/MN = inverse of slave output ---
* clock devices: 5 um is the most the tank's 20 fF budget allows (two of them per side)
XMC1 SMT CIP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMC2 SMH CIN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
* data pair: 8 um, gain enough to overturn the held state within a half cycle at 9.5 GHz (ss)
XMD1 MP QP SMT VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMD2 MN QN SMT VSS sg13_lv_nmos w=8u l=0.13u ng=2
* latch pair: 11 um, loop gain gm x R about 1.4 in hold; 12 um stops A near 9.7 GHz at ss, 10 um leaves
* A's output too small to drive B at ss
XML1 MP MN SMH VSS sg13_lv_nmos w=11u l=0.13u ng=2
XML2 MN MP SMH VSS sg13_lv_nmos w=11u l=0.13u ng=2
* 488 ohm loads (A): about 0.35 V a side at 1.25 mA, the swing the next latch and the driver need;
* B's 1.39 kohm (rl=10.5u): its latches' loop gain (above), and cml2cmos gets 0.68 to 1.32 Vppd
XRM1 VDD MP VSS rppd w=2u l={rl}
XRM2 VDD MN VSS rppd w=2u l={rl}
* --- slave latch: tracks while CIN is high, output QP/QN; same sizes as the master (symmetry, duty) ---
XSC1 SST CIN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XSC2 SSH CIP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XSD1 QN MP SST VSS sg13_lv_nmos w=8u l=0.13u ng=2
XSD2 QP MN SST VSS sg13_lv_nmos w=8u l=0.13u ng=2
XSL1 QP QN SSH VSS sg13_lv_nmos w=11u l=0.13u ng=2
XSL2 QN QP SSH VSS sg13_lv_nmos w=11u l=0.13u ng=2
XRS1 VDD QP VSS rppd w=2u l={rl}
XRS2 VDD QN VSS rppd w=2u l={rl}
.ends cmldiv2
