* bias bench: output currents, own power, start-up from a VDD ramp, power-down leakage, compliance (Keelo)
* Each output feeds a receiver-like diode-connected kit NMOS (10 uA per 2u/1u unit, gate 0.42 V at tt)
* through a 0 V ammeter. Instances: XN normal (PD = 0, DC); XO PD = 1 (leakage); XS start-up
* (VDD ramps from 0 over 20 ns at t = 0, PD follows VDD, falls at 100 ns); XL/XH outputs held at
* 0.4 V and 0.7 V (the receivers' gate range) for compliance. A lone rppd of RR's size with VDD/2
* across it checks that the outputs follow (VDD/2)/R and nothing else (vr_err_pct).
.param tramp=20n
* --- XN: normal operation
VDDN vddn 0 {vdd}
XN vddn 0 0 n1 n2 n3 n4 n5 bias
VNM1 n1 nd1 0
VNM2 n2 nd2 0
VNM3 n3 nd3 0
VNM4 n4 nd4 0
VNM5 n5 nd5 0
XND1 nd1 nd1 0 0 sg13_lv_nmos w=2u l=1u m=2 $ pump's input diode, 20 uA
XND2 nd2 nd2 0 0 sg13_lv_nmos w=2u l=1u m=5 $ oscillator tail's diode, 50 uA
XND3 nd3 nd3 0 0 sg13_lv_nmos w=2u l=1u m=5 $ divider A's diode, 50 uA
XND4 nd4 nd4 0 0 sg13_lv_nmos w=2u l=1u m=5 $ divider B's diode, 50 uA
XND5 nd5 nd5 0 0 sg13_lv_nmos w=2u l=1u m=10 $ driver's diode, 100 uA
* --- XO: powered down (PD = VDD)
VDDO vddo 0 {vdd}
XO vddo 0 vddo o1 o2 o3 o4 o5 bias
VOM1 o1 od1 0
VOM2 o2 od2 0
VOM3 o3 od3 0
VOM4 o4 od4 0
VOM5 o5 od5 0
XOD1 od1 od1 0 0 sg13_lv_nmos w=2u l=1u m=2
XOD2 od2 od2 0 0 sg13_lv_nmos w=2u l=1u m=5
XOD3 od3 od3 0 0 sg13_lv_nmos w=2u l=1u m=5
XOD4 od4 od4 0 0 sg13_lv_nmos w=2u l=1u m=5
XOD5 od5 od5 0 0 sg13_lv_nmos w=2u l=1u m=10
* --- XS: start-up transient
VDDS vdds 0 pwl(0 0 {tramp} {vdd})
VPDS pds 0 pwl(0 0 {tramp} {vdd} 100n {vdd} 100.1n 0)
XS vdds 0 pds s1 s2 s3 s4 s5 bias
VSM1 s1 sd1 0
VSM2 s2 sd2 0
VSM3 s3 sd3 0
VSM4 s4 sd4 0
VSM5 s5 sd5 0
XSD1 sd1 sd1 0 0 sg13_lv_nmos w=2u l=1u m=2
XSD2 sd2 sd2 0 0 sg13_lv_nmos w=2u l=1u m=5
XSD3 sd3 sd3 0 0 sg13_lv_nmos w=2u l=1u m=5
XSD4 sd4 sd4 0 0 sg13_lv_nmos w=2u l=1u m=5
XSD5 sd5 sd5 0 0 sg13_lv_nmos w=2u l=1u m=10
* --- XL, XH: outputs held at 0.4 V and 0.7 V
VDDL vddl 0 {vdd}
XL vddl 0 0 l1 l2 l3 l4 l5 bias
VL1 l1 0 0.4
VL2 l2 0 0.4
VL3 l3 0 0.4
VL4 l4 0 0.4
VL5 l5 0 0.4
VDDH vddh 0 {vdd}
XH vddh 0 0 h1 h2 h3 h4 h5 bias
VH1 h1 0 0.7
VH2 h2 0 0.7
VH3 h3 0 0.7
VH4 h4 0 0.7
VH5 h5 0 0.7
* --- the V/R law: a lone rppd of RR's size with VDD/2 across it; IBCP (RR's own current) should equal it
VRT rt 0 {vdd/2}
XRT rt 0 0 rppd w=1u l=117.6u b=0
.tran 1n 2.1u
.control
op
let ibcp_ua = i(vnm1)*1e6
let ibvco_ua = i(vnm2)*1e6
let ibda_ua = i(vnm3)*1e6
let ibdb_ua = i(vnm4)*1e6
let ibdrv_ua = i(vnm5)*1e6
let iout_n = i(vnm1)+i(vnm2)+i(vnm3)+i(vnm4)+i(vnm5)
let ibias_pwr_mw = (-i(vddn) - iout_n)*v(vddn)*1e3
print ibcp_ua ibvco_ua ibda_ua ibdb_ua ibdrv_ua ibias_pwr_mw
* vr_err_pct: IBCP against (VDD/2)/R of the lone rppd at this corner, %
let vr_err_pct = (i(vnm1)/(-i(vrt)) - 1)*100
print vr_err_pct
* leakage with PD = 1: the largest output current, nA
let lk = abs(vector(5))
let lk[0] = abs(i(vom1))
let lk[1] = abs(i(vom2))
let lk[2] = abs(i(vom3))
let lk[3] = abs(i(vom4))
let lk[4] = abs(i(vom5))
let off_leak_na = vecmax(lk)*1e9
let off_pwr_uw = -i(vddo)*v(vddo)*1e6
print off_leak_na off_pwr_uw
* compliance: largest change of an output between 0.4 V and 0.7 V, % of its normal value
let cp = vector(5)
let cp[0] = abs(i(vl1)-i(vh1))/i(vnm1)*100
let cp[1] = abs(i(vl2)-i(vh2))/i(vnm2)*100
let cp[2] = abs(i(vl3)-i(vh3))/i(vnm3)*100
let cp[3] = abs(i(vl4)-i(vh4))/i(vnm4)*100
let cp[4] = abs(i(vl5)-i(vh5))/i(vnm5)*100
let comply_pct = vecmax(cp)
print comply_pct
* keep the DC values as variables: the transient makes a new plot
let dc1 = i(vnm1)
let dc2 = i(vnm2)
let dc3 = i(vnm3)
let dc4 = i(vnm4)
let dc5 = i(vnm5)
set dc1 = $&dc1
set dc2 = $&dc2
set dc3 = $&dc3
set dc4 = $&dc4
set dc5 = $&dc5
* start-up: every output within 10 % of its DC value at 2 us
run
meas tran su1 find i(vsm1) at=2u
meas tran su2 find i(vsm2) at=2u
meas tran su3 find i(vsm3) at=2u
meas tran su4 find i(vsm4) at=2u
meas tran su5 find i(vsm5) at=2u
let se = vector(5)
let se[0] = abs(su1/$dc1 - 1)
let se[1] = abs(su2/$dc2 - 1)
let se[2] = abs(su3/$dc3 - 1)
let se[3] = abs(su4/$dc4 - 1)
let se[4] = abs(su5/$dc5 - 1)
let start_err_pct = vecmax(se)*100
let start_ok = start_err_pct lt 10
print start_err_pct
print start_ok
* settling time: IBDRV last outside 1 % of its DC value, after PD falls
meas tran su_t when i(vsm5)=$dc5*0.99 cross=last
let start_us = (su_t - 100n)*1e6
print start_us
.endc
.end
