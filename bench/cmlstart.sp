* cmlstart bench: cmldiv2 B's capture from a free-running start, with the feedback clock counted (Keelo)
* The chain of spice/keelo_pll.spice from the tank on, wired as there: bias (PD low, on from the operating
* point), cmldiv2 A into clkdrv (the link load) and into cmldiv2 B with the top's instance settings (this
* deck must follow them), B into cml2cmos into the divider at P = 8, FB loaded by 5 fF as at the PFD.
* The tank is a stand-in: a sine of 0.4 V a side about 0.45 V behind 150 ohm a side, the LC tank's swing,
* common mode and parallel resistance at 8 GHz (Q = 10, 0.6 nH), at ftank. It starts at TON = 10 ns and its
* amplitude ramps from zero over TRAMP = 30 ns, slower than the real tank's (its swing rises from 10 to
* 90 % in about 2.5 ns at ss with bcs passives), so that B passes slowly through the small clock swings
* where it runs free. The real oscillator's own start is bench/cmlstart_osc.sp's: on B's earlier loads at
* ss with bcs passives it left B free-running at 8.145 GHz and below, where this start did at 7.8 GHz and
* below (runs/cml-start.md).
* B's start is free-running, as the sequencer's BIAS state leaves it: A's and B's balanced operating point
* is left by a 0.8 fC current pulse into each QP at 1 ns (thermal noise does it in silicon), so B runs at
* its own frequency before the tank starts (b_free_ghz and b_free_mv, read 4 to 10 ns). No latching kick.
* Figures, read from 64 ns on, 24 ns or more after the ramp has ended:
*   b_n1, b_n2   tank periods per period of B's output over 8 of its periods from 64 ns and from 84 ns (4
*                when B divides)
*   b_div        1 when both are within 0.1 % of 4, else 0
*   fb_n         tank periods per FB period over 6 FB periods from 64 ns (32 when the chain divides by 32);
*                0 when FB has no 7 rising edges there (its measures then fail; may_fail lists them)
*   b_mv         B's differential swing over 84 to 100 ns (mVppd)
* Integration: trap, 2.5 ps steps (50 a cycle at 8 GHz).
.include link_load.spice
.options method=trap
* 1 Gohm from every node to ground, for the operating point (as in the cml bench)
.options rshunt=1e9
.param ftank=8.0e9
.param ton=10n tramp=30n
.csparam ftk={ftank}
*
VDD vdd 0 {vdd}
xbias vdd 0 0 ibcp ibvco ibda ibdb ibdrv bias
* IBCP and IBVCO into receiver-like NMOS diodes, as the pump's and the oscillator's inputs load them
XNCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XNVC ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u m=5
* the tank stand-in: zero swing until ton, then a linear amplitude ramp over tramp
BSP sp 0 V = 0.45 + 0.4*min(max((time-ton)/tramp,0),1)*sin(2*pi*ftank*(time-ton))
BSN sn 0 V = 0.45 - 0.4*min(max((time-ton)/tramp,0),1)*sin(2*pi*ftank*(time-ton))
RSP sp vcop 150
RSN sn vcon 150
XA vcop vcon a4p a4n ibda vdd 0 cmldiv2
XD a4p a4n ck4p ck4n ibdrv vdd 0 clkdrv
XL ck4p ck4n link_load
XB a4p a4n b2p b2n ibdb vdd 0 cmldiv2 rl=10.5u wref=1.2u
XC b2p b2n ck2 vdd 0 cml2cmos
* P = 8 (P3..P0 = 1000), the loop's word
XDV ck2 0 0 0 vdd fb vdd 0 divider
CFB fb 0 5f
* the divider's power-up state, as the div bench's s0 (every state node low), released at t = 0
.ic v(xdv.s)=0 v(xdv.z0)=0 v(xdv.z1)=0 v(xdv.z2)=0 v(xdv.l1b)=0 v(xdv.swb)=0 v(xdv.lm0)=0 v(xdv.lm1)=0
* the start pulses: 20 uA for 40 ps (0.8 fC) into A's and B's QP at 1 ns
IKA a4p 0 pwl(0 0 1n 0 1.01n 20u 1.05n 20u 1.06n 0)
IKB b2p 0 pwl(0 0 1n 0 1.01n 20u 1.05n 20u 1.06n 0)
VH vh 0 {vdd/2}
.tran 2.5p 100n 0 2.5p
.control
* no transient operating point: if Newton, gmin and source stepping fail, the run fails
optran 1 1 1 0 1n 0
run
let bd = v(b2p) - v(b2n)
let fbx = v(fb) - v(vh)
* B before the tank starts: free-running (its own frequency) or still
meas tran b_free_mv_v pp bd from=4n to=10n
let b_free_mv = b_free_mv_v * 1000
print b_free_mv
let bf_r1 = 0
let bf_r5 = 0
meas tran bf_r1 when bd=0 rise=1 td=4n
meas tran bf_r5 when bd=0 rise=5 td=4n
if bf_r5 > bf_r1
  let b_free_ghz = 4 / (bf_r5 - bf_r1) / 1e9
  print b_free_ghz
end
* B over two windows, 8 of its periods each
meas tran b1_r1 when bd=0 rise=1 td=64n
meas tran b1_r9 when bd=0 rise=9 td=64n
meas tran b2_r1 when bd=0 rise=1 td=84n
meas tran b2_r9 when bd=0 rise=9 td=84n
let b_n1 = ftk * (b1_r9 - b1_r1) / 8
let b_n2 = ftk * (b2_r9 - b2_r1) / 8
print b_n1 b_n2
let b_div = 0
if abs(b_n1 - 4) < 0.004
  if abs(b_n2 - 4) < 0.004
    let b_div = 1
  end
end
print b_div
meas tran b_mv_v pp bd from=84n to=100n
let b_mv = b_mv_v * 1000
print b_mv
* FB: 6 periods from 64 ns; fb_n stays 0 when FB has no 7 rising edges there
let fb_n = 0
let fb_r1 = 0
let fb_r7 = 0
meas tran fb_r1 when fbx=0 rise=1 td=64n
meas tran fb_r7 when fbx=0 rise=7 td=64n
if fb_r7 > fb_r1
  let fb_n = ftk * (fb_r7 - fb_r1) / 6
end
print fb_n
.endc
.end
