* cmlstart_osc bench: cmldiv2 B's start on the real oscillator, with the feedback clock counted (Keelo)
* The run with no stand-in that confirms bench/cmlstart.sp: the chain of spice/keelo_pll.spice from the
* bias block to FB, wired as there: bias (PD low, on from the operating point), vco with its coil, cmldiv2 A
* into clkdrv (the link load) and into cmldiv2 B with the top's instance settings (this deck must follow
* them), B into cml2cmos into the divider at P = 8, FB loaded by 5 fF as at the PFD. The band code (band)
* and VCTRL (vc, a fraction of VDD: 0.5 is VMID, where the calibration clamps it; 1 is VDD, where the pump
* drives it when no FB comes) are held by sources, as with BAND_OVR set.
* Start, as the sequencer's BIAS state leaves the part: the bias is on from the operating point with the
* oscillator off (EN low), so B runs free at its own frequency (a 0.8 fC pulse into B's QP at 1 ns leaves
* its balanced operating point, as noise does; no latching kick). EN rises at 20 ns with a 100 uA, 40 ps
* pulse across the tank; the swing builds about 60 ns later, once the tail's gate has charged, and rises
* from 10 to 90 % in about 2.5 ns (ss with bcs passives, runs/cml-start.md).
* Figures, read from 150 ns on, about 70 ns after the swing has built:
*   b_free_mv    B's differential swing before EN, 10 to 20 ns (a free-running B swings, a still one not)
*   f_tank_ghz   the tank's frequency over 384 of its periods from 150 ns (about 48 ns, FB's window)
*   b_n          tank periods per period of B's output over 16 of its periods from 150 ns (4 when B divides),
*                against the tank's frequency over 64 of its periods from 150 ns (the same 8 ns)
*   b_div        1 when b_n is within 0.1 % of 4, else 0
*   fb_n         tank periods per FB period over 12 FB periods from 150 ns (32 when the chain divides by
*                32); 0 when FB has no 13 rising edges there (its measures then fail; may_fail lists them)
* Integration: trap, 2.5 ps steps (50 a cycle at 8 GHz).
.include link_load.spice
.options method=trap
.options rshunt=1e9
.param band=11 vc=0.5
.param ton=20n
*
VDD vdd 0 {vdd}
VPD pd 0 0
VEN en 0 pwl(0 0 {ton} 0 {ton+1e-10} {vdd})
VCT vctrl 0 {vc*vdd}
VB0 b0 0 {vdd*(band - 2*floor(band/2))}
VB1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VB2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VB3 b3 0 {vdd*floor(band/8)}
xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias
* IBCP into a receiver-like NMOS diode, as the pump's input loads it
XNCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
xvco vcop vcon vctrl b0 b1 b2 b3 ibvco en vdd 0 vco
xcoil vcop vcon 0 coil
IKT vcop vcon pulse(0 100u {ton} 10p 10p 40p 1)
XA vcop vcon a4p a4n ibda vdd 0 cmldiv2
XD a4p a4n ck4p ck4n ibdrv vdd 0 clkdrv
XL ck4p ck4n link_load
XB a4p a4n b2p b2n ibdb vdd 0 cmldiv2 rl=10.5u wref=1.2u
XC b2p b2n ck2 vdd 0 cml2cmos
XDV ck2 0 0 0 vdd fb vdd 0 divider
CFB fb 0 5f
.ic v(xdv.s)=0 v(xdv.z0)=0 v(xdv.z1)=0 v(xdv.z2)=0 v(xdv.l1b)=0 v(xdv.swb)=0 v(xdv.lm0)=0 v(xdv.lm1)=0
IKB b2p 0 pwl(0 0 1n 0 1.01n 20u 1.05n 20u 1.06n 0)
VH vh 0 {vdd/2}
.tran 2.5p 220n 0 2.5p
.control
optran 1 1 1 0 1n 0
run
let vd = v(vcop) - v(vcon)
let bd = v(b2p) - v(b2n)
let fbx = v(fb) - v(vh)
meas tran b_free_mv_v pp bd from=10n to=20n
let b_free_mv = b_free_mv_v * 1000
print b_free_mv
meas tran t_r1 when vd=0 rise=1 td=150n
meas tran t_r65 when vd=0 rise=65 td=150n
meas tran t_r385 when vd=0 rise=385 td=150n
let f_tank = 384 / (t_r385 - t_r1)
let f_tank_ghz = f_tank / 1e9
print f_tank_ghz
meas tran b_r1 when bd=0 rise=1 td=150n
meas tran b_r17 when bd=0 rise=17 td=150n
let b_n = 64 / (t_r65 - t_r1) * (b_r17 - b_r1) / 16
let b_div = 0
if abs(b_n - 4) < 0.004
  let b_div = 1
end
print b_n b_div
let fb_n = 0
let fb_r1 = 0
let fb_r13 = 0
meas tran fb_r1 when fbx=0 rise=1 td=150n
meas tran fb_r13 when fbx=0 rise=13 td=150n
if fb_r13 > fb_r1
  let fb_n = f_tank * (fb_r13 - fb_r1) / 12
end
print fb_n
.endc
.end
