* pfd bench: on-time, UP/DN skew and gain at +-200 ps and +10 ps, crossing alignment, power (Keelo)
* REF and FB are ideal 250 MHz pulses with 40 ps edges; each output carries 10 fF (a pump switch gate).
* Four copies of the PFD run side by side: (a) in phase, (b) REF 200 ps ahead, (c) FB 200 ps ahead,
* (d) REF 10 ps ahead (gain near zero phase: a dead zone shows as a large error here).
* Figures from the 4th cycle (after three to settle), all at VDD/2.
* Balance against the input edge (design review, L-2): copies (e) to (h) take REF with a 40 ps edge and FB
* with a 40 ps edge (e, f) or a 250 ps edge (g, h), REF's 50 % point 10 ps before (e, g) and 10 ps after (f, h)
* FB's; the UP width minus the DN width, zero by the secant, gives the REF - FB offset (at the 50 % points)
* where the pump's pulses balance: bal_4040_ps, bal_40250_ps, and bal_shift_ps, their difference.
* clk_up_ps: REF to UP; reset_dly_ps: latch output to RST (NAND + delay + inverter); pfd_pwr_mw: case (a).
.param tper=4n tedge=40p tthi={tper/2-tedge} tslow=250p
* supplies ramp up over 0.5 ns: the latches start from a defined state (no DC solve of bistable nodes)
VDD vdd 0 pwl(0 0 0.5n {vdd})
VDDA vdda 0 pwl(0 0 0.5n {vdd})
* (a) in phase; its own supply gives the PFD's power
VRA refa 0 pulse(0 {vdd} 1n {tedge} {tedge} {tthi} {tper})
VFA fba 0 pulse(0 {vdd} 1n {tedge} {tedge} {tthi} {tper})
XA refa fba upa upba dna dnba vdda 0 pfd
* (b) REF 200 ps ahead
VRB refb 0 pulse(0 {vdd} 1n {tedge} {tedge} {tthi} {tper})
VFB fbb 0 pulse(0 {vdd} 1.2n {tedge} {tedge} {tthi} {tper})
XB refb fbb upb upbb dnb dnbb vdd 0 pfd
* (c) FB 200 ps ahead
VRC refc 0 pulse(0 {vdd} 1.2n {tedge} {tedge} {tthi} {tper})
VFC fbc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tthi} {tper})
XC refc fbc upc upbc dnc dnbc vdd 0 pfd
* (d) REF 10 ps ahead
VRD refd 0 pulse(0 {vdd} 1n {tedge} {tedge} {tthi} {tper})
VFD fbd 0 pulse(0 {vdd} 1.01n {tedge} {tedge} {tthi} {tper})
XD refd fbd upd upbd dnd dnbd vdd 0 pfd
* (e) to (h): edges 40/40 and 40/250, REF 10 ps ahead of FB's 50 % point and 10 ps behind
VRE refe 0 pulse(0 {vdd} {1n-10p-tedge/2} {tedge} {tedge} {tthi} {tper})
VFE fbe 0 pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {tthi} {tper})
XE refe fbe upe upbe dne dnbe vdd 0 pfd
VRF reff 0 pulse(0 {vdd} {1n+10p-tedge/2} {tedge} {tedge} {tthi} {tper})
VFF fbf 0 pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {tthi} {tper})
XF reff fbf upf upbf dnf dnbf vdd 0 pfd
VRG refg 0 pulse(0 {vdd} {1n-10p-tedge/2} {tedge} {tedge} {tthi} {tper})
VFG fbg 0 pulse(0 {vdd} {1n-tslow/2} {tslow} {tslow} {tper/2-tslow} {tper})
XG refg fbg upg upbg dng dnbg vdd 0 pfd
VRH refh 0 pulse(0 {vdd} {1n+10p-tedge/2} {tedge} {tedge} {tthi} {tper})
VFH fbh 0 pulse(0 {vdd} {1n-tslow/2} {tslow} {tslow} {tper/2-tslow} {tper})
XH refh fbh uph upbh dnh dnbh vdd 0 pfd
* 10 fF on every output
CA1 upa 0 10f
CA2 upba 0 10f
CA3 dna 0 10f
CA4 dnba 0 10f
CB1 upb 0 10f
CB2 upbb 0 10f
CB3 dnb 0 10f
CB4 dnbb 0 10f
CC1 upc 0 10f
CC2 upbc 0 10f
CC3 dnc 0 10f
CC4 dnbc 0 10f
CD1 upd 0 10f
CD2 upbd 0 10f
CD3 dnd 0 10f
CD4 dnbd 0 10f
CE1 upe 0 10f
CE2 upbe 0 10f
CE3 dne 0 10f
CE4 dnbe 0 10f
CF1 upf 0 10f
CF2 upbf 0 10f
CF3 dnf 0 10f
CF4 dnbf 0 10f
CG1 upg 0 10f
CG2 upbg 0 10f
CG3 dng 0 10f
CG4 dnbg 0 10f
CH1 uph 0 10f
CH2 upbh 0 10f
CH3 dnh 0 10f
CH4 dnbh 0 10f
* the run ends before 16.875 ns, where ngspice failed on the 250 ps source's fifth edge (time step too small)
.tran 2p 16.8n
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
* (a) in phase
meas tran ta_ur when v(upa)=vh rise=1 td=12.9n
meas tran ta_uf when v(upa)=vh fall=1 td=12.9n
meas tran ta_dr when v(dna)=vh rise=1 td=12.9n
meas tran ta_df when v(dna)=vh fall=1 td=12.9n
meas tran ta_ubf when v(upba)=vh fall=1 td=12.9n
meas tran ta_ubr when v(upba)=vh rise=1 td=12.9n
meas tran ta_dbf when v(dnba)=vh fall=1 td=12.9n
meas tran ta_dbr when v(dnba)=vh rise=1 td=12.9n
meas tran ta_ref when v(refa)=vh rise=1 td=12.9n
meas tran ta_rst when v(xa.rst)=vh rise=1 td=12.9n
meas tran ta_ui when v(xa.ui)=vh rise=1 td=12.9n
meas tran ia_avg avg i(vdda) from=12.796n to=16.796n
let on_up_ps = (ta_uf - ta_ur)*1e12
let on_dn_ps = (ta_df - ta_dr)*1e12
let updn_skew_ps = (ta_ur - ta_dr)*1e12
let updn_fall_skew_ps = (ta_uf - ta_df)*1e12
let up_xrise_ps = (ta_ubf - ta_ur)*1e12
let up_xfall_ps = (ta_ubr - ta_uf)*1e12
let dn_xrise_ps = (ta_dbf - ta_dr)*1e12
let dn_xfall_ps = (ta_dbr - ta_df)*1e12
let clk_up_ps = (ta_ur - ta_ref)*1e12
* reset delay: latch output up to RST up (NAND, delay cell, inverter)
let reset_dly_ps = (ta_rst - ta_ui)*1e12
let pfd_pwr_mw = -ia_avg*v(vdda)[length(v(vdda))-1]*1e3
print on_up_ps on_dn_ps updn_skew_ps updn_fall_skew_ps
print up_xrise_ps up_xfall_ps dn_xrise_ps dn_xfall_ps
print clk_up_ps reset_dly_ps pfd_pwr_mw
* (b) REF 200 ps ahead
meas tran tb_ur when v(upb)=vh rise=1 td=12.9n
meas tran tb_uf when v(upb)=vh fall=1 td=12.9n
meas tran tb_dr when v(dnb)=vh rise=1 td=12.9n
meas tran tb_df when v(dnb)=vh fall=1 td=12.9n
let gain_err_ps = ((tb_uf - tb_ur) - (tb_df - tb_dr))*1e12 - 200
* (c) FB 200 ps ahead
meas tran tc_ur when v(upc)=vh rise=1 td=12.9n
meas tran tc_uf when v(upc)=vh fall=1 td=12.9n
meas tran tc_dr when v(dnc)=vh rise=1 td=12.9n
meas tran tc_df when v(dnc)=vh fall=1 td=12.9n
let gain_err_fb_ps = ((tc_df - tc_dr) - (tc_uf - tc_ur))*1e12 - 200
* (d) REF 10 ps ahead
meas tran td_ur when v(upd)=vh rise=1 td=12.9n
meas tran td_uf when v(upd)=vh fall=1 td=12.9n
meas tran td_dr when v(dnd)=vh rise=1 td=12.9n
meas tran td_df when v(dnd)=vh fall=1 td=12.9n
let gain_err_10_ps = ((td_uf - td_ur) - (td_df - td_dr))*1e12 - 10
print gain_err_ps gain_err_fb_ps gain_err_10_ps
* (e) to (h): UP width minus DN width at REF - FB = -10 ps and +10 ps, balance by the secant
meas tran te_ur when v(upe)=vh rise=1 td=12.9n
meas tran te_uf when v(upe)=vh fall=1 td=12.9n
meas tran te_dr when v(dne)=vh rise=1 td=12.9n
meas tran te_df when v(dne)=vh fall=1 td=12.9n
meas tran tf_ur when v(upf)=vh rise=1 td=12.9n
meas tran tf_uf when v(upf)=vh fall=1 td=12.9n
meas tran tf_dr when v(dnf)=vh rise=1 td=12.9n
meas tran tf_df when v(dnf)=vh fall=1 td=12.9n
meas tran tg_ur when v(upg)=vh rise=1 td=12.9n
meas tran tg_uf when v(upg)=vh fall=1 td=12.9n
meas tran tg_dr when v(dng)=vh rise=1 td=12.9n
meas tran tg_df when v(dng)=vh fall=1 td=12.9n
meas tran th_ur when v(uph)=vh rise=1 td=12.9n
meas tran th_uf when v(uph)=vh fall=1 td=12.9n
meas tran th_dr when v(dnh)=vh rise=1 td=12.9n
meas tran th_df when v(dnh)=vh fall=1 td=12.9n
let we_ps = ((te_uf - te_ur) - (te_df - te_dr))*1e12
let wf_ps = ((tf_uf - tf_ur) - (tf_df - tf_dr))*1e12
let wg_ps = ((tg_uf - tg_ur) - (tg_df - tg_dr))*1e12
let wh_ps = ((th_uf - th_ur) - (th_df - th_dr))*1e12
let bal_4040_ps = -10 - we_ps*20/(wf_ps - we_ps)
let bal_40250_ps = -10 - wg_ps*20/(wh_ps - wg_ps)
let bal_shift_ps = bal_40250_ps - bal_4040_ps
print bal_4040_ps bal_40250_ps bal_shift_ps
.endc
.end
