* divider: Larsson programmable divide-by-P, P = P3..P0 = 5..15, on the 2 GHz rail-to-rail clock.
*
* Clock preprocessing (Larsson section IV): a swallow gate cancels one CLK pulse in each output cycle
* when P0 = 1; it is merged into the clocked devices of a TSPC /2 (node S). S clocks a 3-bit ripple
* chain of TSPC divide-by-two cells (a forward counter: bit i+1 toggles when Q(i) falls). The chain is
* reloaded with the ones' complement of W = floor(P/2) - 1 = P3P2P1 - 1, so it runs W + 1 states of two
* CLK periods each, and the period is 2(W + 1) + P0 = P (review DR-1).
*   P      P3..P0  W (bit 2..0)  loaded  bits loaded with a one    bits detected
*   5      0101    001           0       none                      Q0
*   6, 7   011x    010           01      bit 0 (LE0 = P1)          Q1 Q0
*   8, 9   100x    011           00      none                      Q1 Q0
*   10, 11 101x    100           011     bit 0, bit 1 (LE1)        Q2 Q1 Q0
*   12, 13 110x    101           010     bit 1                     Q2 Q1 Q0
*   14, 15 111x    110           001     bit 0                     Q2 Q1 Q0
* Ripple-inhibited load: the chain counts up to all ones (detector D), steps to all zeros, and each bit
* that loads a one sets itself again after it has fallen, only while its own clock is low and only after
* Q(i+1) has fallen (handshake on the inverse of Q(i+1)). A load memory LM(i), set by D, says that the
* load is due; it is cleared once Q0 is high outside the all-ones state (bit 0), or Q1 is high with Q2
* low (bit 1). No global load net. Bit 2 is a plain /2: if W2 = 1 it must hold a zero after the wrap,
* which it does. The detector ignores chain bits above W's highest one: E = (Q1 | ~M1)(Q2 | ~M2),
* M1 = W1 | W2 = P3 | P1, M2 = W2 = P3 (P2 | P1). E feeds only D (the load memories).
* Retiming: flop L1 samples ~Q0 & (Q1 | ~M1) & (Q2 | ~M2) & ~S & ~SW & ~L1 on each CLK rising edge.
* The all-ones state starts when S rises with Q0 low and the upper bits all ones, so L1 goes high on the
* very edge that enters it and low one CLK period later. OUT = L1: rising once every P CLK periods, one
* CLK period wide. ~L1 (L1B, a fifth input of the flop's first stage) changes nothing at logic level (S
* is high on the edge after a detection); it keeps the pulse one period wide however late the detection's
* inputs clear, so a second CLK pulse is never swallowed.
* Larsson (section II) takes the detection of the critical bit inside the flop; here the critical bit is
* bit 1, whose term must clear within two CLK periods after the wrap (S rises, Q0 falls, Q1 falls; two
* periods later L1 samples ~Q0 & ~S again). The flop reads Q1 from bit 1's stage-2 node BY, in series
* with Z0 (= ~Q0): while Z0 is high, BY has evaluated to Q1 (BY falls when bit 1 toggles 1 -> 0 and stays
* high when it toggles 0 -> 1), one stage before Z1 and two before E. While Z0 is low BY is precharged
* high, but Z0 in the same stack then blocks. Q2 and SW enter through one static gate, E2 = ~(Z2 M2 | SW)
* (Q2 settles four periods before a detection; SW only matters after a swallowed edge from a power-up
* state), and ~S through SB, the inverter on S.
* Swallow: SWB = ~(L1 & P0) falls once L1 has risen (after the /2 has evaluated on the detection edge)
* and rises again only while CLK is low, so the gated clock CLK & SWB never glitches and one CLK pulse is
* cancelled. ~SW in L1's input keeps a swallowed edge (which leaves S low) from being read as a detection
* (a power-up lock-up found at logic level). No reset: every state flows into the cycle within one chain
* cycle (checked at logic level from all 256 states of S, Q0..Q2, LM0, LM1, L1, SW, with and without the
* ~L1 term, and in transistors from two power-up states).
*
* Devices: TSPC stages are own transistors (L = 0.13u), static decode and load memories are kit cells.
* Each dynamic output node has a weak keeper (W/L = 0.15u/0.40u); the slow chain bits also keep their
* stage-2 nodes high while their outputs are low. Sizes are set for 2.8 GHz at ss (1.14 V) at 125 C and
* at -40 C with every wire load doubled (the design target, design review L-5; at 1.14 V the clocked
* precharge of flop L1 is slowest cold, design review S-8). Wire loads (cparasitic) stand for
* the routing until the block is drawn: 1.5 fF for a net inside a cell, 3 fF for a net that runs between
* cells, each times wlf (wire-load factor, 1 by default; the margin check runs wlf = 2).
.subckt divider CLK P0 P1 P2 P3 OUT VDD VSS wlf=1

*--- the swallow latch --------------------------------------------------------------------------------
* SWB = ~(L1 & P0); SW = ~SWB, the swallow of the next CLK pulse. SWB falls as soon as L1 rises (no
* clock in the pull-down): L1 rises on the detection edge after the /2 has evaluated on it (DY falls
* about 45 ps after CLK at tt, L1 rises about 60 ps later), and a falling SWB only stops an evaluation
* that is already over; at ss, 2.8 GHz, wlf 2 L1 rises about 120 ps after CLK and SWB has to be low by
* the next edge (a clocked pull-down left SWB at 0.6 to 0.7 V there). SWB rises only while CLK is low
* (the clocked PMOS), once L1 has fallen: a swallowed edge is never released halfway through CLK high.
XMlp1 la CLK VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=1 m=1   $ opens with CLK low; SWB rising ends
XMlp2 SWB L1 la VDD sg13_lv_pmos w=3.00u l=0.13u ng=1 m=1    $ the swallow: series pair
XMlp3 SWB P0 la VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1    $ static input: small
XMln2 SWB L1 lb VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1    $ L1 rising starts a swallow: on top
XMln3 lb P0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1    $ series pair; SWB: 4.4u of gate + 6 fF
XMswn SW SWB VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1   $ SW: E2's gate and the keeper, slow
XMswp SW SWB VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1   $ ~1.6x NMOS
XMswkn SWB SW VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1  $ weak keeper: holds SWB low after L1 falls
XMswkp SWB SW VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1  $ weak keeper
XCsw SW VSS cparasitic c={3f*wlf}      $ wire: latch to E2's gate
XCswb SWB VSS cparasitic c={3f*wlf}    $ wire: latch to the /2 cell

*--- TSPC /2 clocked by CLK & SWB (the swallow gate is merged into its clocked devices) -------------------
* S toggles on each rising CLK edge while SWB is high; with SWB low the evaluating NMOS stay off, DX and
* DY hold their values and S holds: one CLK pulse is cancelled. SWB moves only while CLK is low.
XMd1p1 da S VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1     $ stage 1: DX rises within CLK low after
XMd1p2 DX CLK da VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1    $ a late S fall (late SWB); clocked PMOS
XMd1n DX S VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1      $ stage 1 pull-down
XMd2p1 DY CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1   $ stage 2 precharge within CLK low
XMd2n1 DY CLK db1 VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1   $ 3-high stack; CLK is last: at the output
XMd2n2 db1 DX db2 VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1   $ stage 2 evaluate (wider: DX then
XMd2n3 db2 SWB VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1  $ misses CLK low at ss); SWB at the rail
XMd3p S DY VDD VDD sg13_lv_pmos w=3.20u l=0.13u ng=1 m=1      $ stage 3: S rising starts every chain
XMd3n1 S CLK dc1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1    $ path; ~20 fF at wlf 2; 3-high stack,
XMd3n2 dc1 DY dc2 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1   $ S falling; CLK last
XMd3n3 dc2 SWB VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1  $ 3-high stack
XMsbn SB S VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1      $ SB = ~S: flop L1's phase input (its
XMsbp SB S VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 m=1      $ stack top), bit 0's load gate, keeper
XMskn S SB VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1      $ weak keeper on S
XMskp S SB VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1      $ weak keeper on S
XCdx DX VSS cparasitic c={1.5f*wlf}    $ wire inside the /2 cell
XCdy DY VSS cparasitic c={1.5f*wlf}    $ wire inside the /2 cell
XCs S VSS cparasitic c={3f*wlf}        $ wire: /2 to bit 0 and the SB inverter
XCsb SB VSS cparasitic c={3f*wlf}      $ wire: to bit 0's load stack and flop L1

*--- bit 0: loadable TSPC /2 on S; Z0 = ~Q0 ------------------------------------------------------------
XMa1p1 aa Z0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1    $ stage 1: after bit 0's load AX must
XMa1p2 AX S aa VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1      $ rise before S does (W = 4 at ss)
XMa1n AX Z0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1     $ stage 1 pull-down
XMa2p AY S VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1      $ stage 2 precharge
XMa2n1 AY AX ab VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1     $ stage 2 evaluate: S -> Z0 starts the
XMa2n2 ab S VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1     $ wrap ripple; series pair
XMa3p Z0 AY VDD VDD sg13_lv_pmos w=3.60u l=0.13u ng=1 m=1     $ stage 3: Z0 clocks bit 1, ~20 fF
XMa3n1 Z0 S ac VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1      $ series pair; Z0 rising (Q0 falling)
XMa3n2 ac AY VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1    $ starts the wrap ripple: critical
XMq0n Q0 Z0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1     $ Q0: 3 static gates, bit 1's load stack;
XMq0p Q0 Z0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1     $ Q0 rising lets bit 1 load (W = 4)
XMa0kn Z0 Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper on Z0
XMa0kp Z0 Q0 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper; the load stack beats it
* load a one: pull Z0 low while LM0 and S low (SB) and Q1 low (Z1 high: the handshake)
XMa0l1 Z0 Z1 al1 VSS sg13_lv_nmos w=2.20u l=0.13u ng=1 m=1     $ handshake (inverse of Q1), last: on top
XMa0l2 al1 SB al2 VSS sg13_lv_nmos w=2.60u l=0.13u ng=1 m=1    $ only while bit 0's clock is low
XMa0l3 al2 LM0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1   $ settled early: wide, low series R
XCax AX VSS cparasitic c={1.5f*wlf}      $ wire inside bit 0
XCay AY VSS cparasitic c={1.5f*wlf}      $ wire inside bit 0
XCz0 Z0 VSS cparasitic c={3f*wlf}      $ wire: bit 0 to bit 1 and flop L1
XCq0 Q0 VSS cparasitic c={3f*wlf}      $ wire: bit 0 to the load logic

*--- bit 1: loadable TSPC /2 on Z0 (toggles when Q0 falls); Z1 = ~Q1 ----------------------------------
XMb1p1 ba Z1 VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1 m=1    $ after bit 1's load BX must rise before
XMb1p2 BX Z0 ba VDD sg13_lv_pmos w=1.40u l=0.13u ng=1 m=1     $ Z0 does (W = 4 at ss): series pair
XMb1n BX Z1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1     $ stage 1 pull-down
XMb2p BY Z0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1     $ precharge: BY rising turns b3p off, so
XMb2n1 BY BX bb VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1     $ bit 1's load can pull Z1; evaluate:
XMb2n2 bb Z0 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1    $ BY falling clears flop L1's Q1 term
XMb2k BY Z1 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1     $ weak keeper: BY high while Z1 low
XMb3p Z1 BY VDD VDD sg13_lv_pmos w=2.80u l=0.13u ng=1 m=1     $ Z1 rising (Q1 falling) opens bit 0's
XMb3n1 Z1 Z0 bc VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1     $ handshake; not larger: it fights bit
XMb3n2 bc BY VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1    $ 1's load until BY rises; series pair
XMq1n Q1 Z1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1     $ Q1: load logic only, slow
XMq1p Q1 Z1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1     $ ~1.5x NMOS
XMb0kn Z1 Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper on Z1
XMb0kp Z1 Q1 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper; the load stack beats it
* load a one: pull Z1 low while LM1 and Z0 low (Q0 high) and Q2 low (Z2 high: the handshake)
XMb0l1 Z1 Z2 bl1 VSS sg13_lv_nmos w=2.40u l=0.13u ng=1 m=1     $ handshake (inverse of Q2), last: on top
XMb0l2 bl1 Q0 bl2 VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1    $ only while bit 1's clock is low
XMb0l3 bl2 LM1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1   $ W = 4 loads bits 0 and 1 in one S low
XCbx BX VSS cparasitic c={1.5f*wlf}      $ wire inside bit 1
XCby BY VSS cparasitic c={3f*wlf}      $ wire: bit 1 to flop L1
XCz1 Z1 VSS cparasitic c={3f*wlf}      $ wire: bit 1 to bit 2 and the detector
XCq1 Q1 VSS cparasitic c={1.5f*wlf}      $ wire to the load logic

*--- bit 2: plain TSPC /2 on Z1 (toggles when Q1 falls); Z2 = ~Q2 --------------------------------------
XMc1p1 ca Z2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1    $ clock at CLK/8: stage 1 has 4 periods
XMc1p2 CX Z1 ca VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1     $ series pair
XMc1n CX Z2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1     $ stage 1 pull-down
XMc2p CY Z1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1     $ stage 2 precharge
XMc2n1 CY CX cb VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1     $ stage 2 evaluate: Z2 rising is bit 1's
XMc2n2 cb Z1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1    $ handshake (W = 4); Z1 gate kept small
XMc2k CY Z2 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1     $ weak keeper: CY high while Z2 low
XMc3p Z2 CY VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 m=1     $ Z2 rising opens bit 1's handshake
XMc3n1 Z2 Z1 cc VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1     $ series pair
XMc3n2 cc CY VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1    $ series pair
XMq2n Q2 Z2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1     $ Q2: keeper and load memory 1
XMq2p Q2 Z2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1     $ ~1.5x NMOS
XMc0kn Z2 Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper on Z2
XMc0kp Z2 Q2 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1    $ weak keeper on Z2
XCcx CX VSS cparasitic c={1.5f*wlf}      $ wire inside bit 2
XCcy CY VSS cparasitic c={1.5f*wlf}      $ wire inside bit 2
XCz2 Z2 VSS cparasitic c={3f*wlf}      $ wire: bit 2 to the detector and bit 1's handshake

*--- word decode (static; P changes only between runs): kit cells -------------------------------------
* LE0 = P1 (bit 0 loads a one for even W). LE1 = P3 (P1 ^ P2) (W = 4, 5).
* M1 = P3 | P1 (bit 1 counts for W >= 2); M2 = P3 (P2 | P1) (bit 2 counts for W >= 4).
Xux12 X12 P1 P2 VDD VSS sg13g2_xor2_1          $ kit cell: static, no speed needed
Xule1 LE1 P3 X12 VDD VSS sg13g2_and2_1         $ kit cell
Xum1 M1 P3 P1 VDD VSS sg13g2_or2_1             $ kit cell
Xum1n M1B M1 VDD VSS sg13g2_inv_1              $ kit cell: ~M1 bypasses flop L1's Q1 term (P = 5)
Xum2b M2B P2 P1 P3 VDD VSS sg13g2_o21ai_1      $ kit cell: ~((P2 | P1) & P3)
Xum2 M2 M2B VDD VSS sg13g2_inv_1               $ kit cell

*--- one-detector: E = (Q1 | ~M1)(Q2 | ~M2); D = Q0 & E (all ones) sets the load memories -------------
Xue E Z1 M1 Z2 M2 VDD VSS sg13g2_a22oi_1       $ kit cell: ~(Z1 M1 | Z2 M2)
Xudb DB Q0 E VDD VSS sg13g2_nand2_1             $ kit cell: all-ones, active low
Xud D DB VDD VSS sg13g2_inv_1                   $ kit cell: D sets the load memories
* E2 = (Q2 | ~M2) & ~SW: flop L1's slow terms in one gate (Q2 settles four CLK periods early)
Xue2 E2 Z2 M2 SW VDD VSS sg13g2_a21oi_1        $ kit cell: ~(Z2 M2 | SW)
XCe E VSS cparasitic c={3f*wlf}        $ wire: detector to the NAND
XCe2 E2 VSS cparasitic c={3f*wlf}      $ wire: E2 to flop L1
XCd D VSS cparasitic c={3f*wlf}        $ wire: detector to the load memories

*--- load memories: LM(i) set by D when LE(i), cleared once bit i holds its loaded one ------------------
Xus0 SET0B P1 D VDD VSS sg13g2_nand2_1         $ kit cell: set bit 0's memory
* R0B = NAND(Q0, DB): bit 0 loaded (Q0 high outside the all-ones state). Not Q1 low: for W = 4 bit 1
* reloads right after bit 0, and a memory still set in state 100 loaded bit 0 a second time (ss).
XMr0p1 R0B Q0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1   $ slow reset: minimum-ish
XMr0p2 R0B DB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1   $ slow reset
XMr0n1 R0B Q0 r0n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1   $ series pair
XMr0n2 r0n DB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1   $ series pair
Xum0b LM0B P1 R0B LM0 VDD VSS sg13g2_nand3_1   $ kit cell: SR latch, cleared when LE0 = 0
Xum0 LM0 SET0B LM0B VDD VSS sg13g2_nand2_1     $ kit cell: SR latch
Xus1 SET1B LE1 D VDD VSS sg13g2_nand2_1        $ kit cell: set bit 1's memory
* R1B = NAND(Q1, Z2): bit 1 loaded (Q1 high, Q2 low); own small gate
XMr1p1 R1B Q1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1   $ slow reset: minimum-ish
XMr1p2 R1B Z2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1   $ slow reset
XMr1n1 R1B Q1 r1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1   $ series pair
XMr1n2 r1n Z2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1   $ series pair
Xum1b LM1B LE1 R1B LM1 VDD VSS sg13g2_nand3_1  $ kit cell: SR latch, cleared when LE1 = 0
Xum1l LM1 SET1B LM1B VDD VSS sg13g2_nand2_1    $ kit cell: SR latch
XClm0 LM0 VSS cparasitic c={3f*wlf}    $ wire: memory to bit 0's load stack
XClm1 LM1 VSS cparasitic c={3f*wlf}    $ wire: memory to bit 1's load stack

*--- flop L1 (TSPC, CLK rising): L1B = ~(SB & Z0 & (BY | ~M1) & E2 & L1B) sampled ------------------------
* Stage 1 is a 5-high NAND with a clocked PMOS. Detection: S falls about 85 ps after CLK, SB rises about
* 95 ps later and FX must fall (about 90 ps) before the next CLK edge (ss, 2.8 GHz, wlf 2). After a
* detection SB falls about 230 ps after CLK, too late to raise FX by the next edge at ss; L1B (low after
* a detection) cuts the stack and raises FX in the CLK low that follows, so L1 falls on the next edge.
* Only stage 1, transparent while CLK is low, sees L1B: at tt and ff L1 rises before CLK falls and a
* self-reset in stage 2 ended the pulse within the same CLK high (P = 5 counted 4).
* Stage 2 precharges FY within CLK low, and FY must be near VDD by the next edge at ss and -40 C: with a
* 0.6u precharge FY reached 0.75 V there, a detecting edge took L1B only to 0.58 V and OUT never rose at
* 2.8 GHz with wlf 2 (design review S-8). Its evaluate pair is wide so that FY falls before stage 3,
* clocked by the same edge, pulls L1B far: with 1.0u, L1B dipped through VDD/2 on every edge at tt and ff.
XMf1p1 fa Z0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1    $ Z0 falling (Q0 rising) restores FX
XMf1p2 fa E2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1    $ static-ish input: small
XMf1p3 fa SB VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1    $ SB falling restores FX: wide
XMf1p5 fm BY VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1    $ BY falling after the wrap restores FX
XMf1p6 fa M1B fm VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1    $ series with BY: off for P = 5
XMf1p7 fa L1B VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1   $ L1 high: FX rises in the next CLK low
XMf1p4 FX CLK fa VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 m=1    $ clocked PMOS: FX rises within CLK low
XMf1n1 FX SB fn1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1    $ 5-high stack, wide: SB settles last (one
XMf1n2 fn1 Z0 fn2 VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1   $ CLK period), so it sits at the output;
XMf1n3 fn2 BY fn3 VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 m=1   $ Z0 and BY settle two periods early;
XMf1n5 fn2 M1B fn3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1  $ BY is dynamic: low in the stack, away
XMf1n4 fn3 E2 fn4 VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1   $ from FX's swing; E2 at the rail
XMf1n6 fn4 L1B VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1  $ 5th in the stack: L1B settled early
XMf2p FY CLK VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1    $ precharge of stage 3's 6u of gate: at 0.6u
XMf2n1 FY FX fb VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1     $ FY was 0.75 V at the edge (ss, -40 C, S-8)
XMf2n2 fb CLK VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1   $ evaluate x2: FY falls before stage 3's race
XMf3p L1B FY VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=1 m=1    $ stage 3: L1B settles within CLK high;
XMf3n1 L1B CLK fc VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1   $ series pair: L1B falling starts the
XMf3n2 fc FY VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1    $ swallow, within half a period
XMon OUTI L1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1   $ OUTI: L1B's keeper inverter and the
XMop OUTI L1B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1   $ output buffer's first stage, small on L1B
* Output buffer, tapered x3 a stage: FB reaches the PFD with a REF-like edge (design review of the first
* landing, L-2: with OUTI alone FB rose in 122 / 172 / 89 ps at tt / ss / ff into the PFD's input, and the
* PFD's balance moves with the input edge); two stages keep OUT's polarity; they add about 40 ps, a fixed
* delay inside the loop
XMobn OUTJ OUTI VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1  $ x2 of OUTI's inverter
XMobp OUTJ OUTI VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 m=1
XMocn OUT OUTJ VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1 m=1   $ x3 again: about 10 fF (PFD input stage
XMocp OUT OUTJ VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=1 m=1   $ and wire) in tens of ps at ss
XMl1n L1 L1B VSS VSS sg13_lv_nmos w=2.20u l=0.13u ng=1 m=1    $ L1 drives the latch: 6.0u of gate; SWB
XMl1p L1 L1B VDD VDD sg13_lv_pmos w=3.60u l=0.13u ng=1 m=1    $ low before the next edge at ss; ~1.6x
XCl1 L1 VSS cparasitic c={1.5f*wlf}    $ wire: flop L1 to the latch
XMf0kn L1B OUTI VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1 $ weak keeper on L1B
XMf0kp L1B OUTI VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1 $ weak keeper on L1B
XCfx FX VSS cparasitic c={1.5f*wlf}      $ wire inside flop L1
XCfy FY VSS cparasitic c={1.5f*wlf}      $ wire inside flop L1
XCl1b L1B VSS cparasitic c={3f*wlf}    $ wire: flop L1 to the latch and OUT
XCouti OUTI VSS cparasitic c={1f*wlf}  $ wire inside the output buffer
XCoutj OUTJ VSS cparasitic c={1f*wlf}  $ wire inside the output buffer
XCout OUT VSS cparasitic c={3f*wlf}    $ wire to the port
.ends divider
