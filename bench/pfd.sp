* pfd bench: on-time, UP/DN skew and gain at +-200 ps and +10 ps, crossing alignment, power (Keelo)
* REF and FB are ideal 250 MHz pulses with 40 ps edges; each output carries 10 fF (a pump switch gate).
* Four copies of the PFD run side by side: (a) in phase, (b) REF 200 ps ahead, (c) FB 200 ps ahead,
* (d) REF 10 ps ahead (gain near zero phase: a dead zone shows as a large error here).
* Figures from the 4th cycle (after three to settle), all at VDD/2.
* clk_up_ps: REF to UP; reset_dly_ps: latch output to RST (NAND + delay + inverter); pfd_pwr_mw: case (a).
.param tper=4n tedge=40p tthi={tper/2-tedge}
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
.tran 2p 17n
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
meas tran ia_avg avg i(vdda) from=12.996n to=16.996n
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
.endc
.end
