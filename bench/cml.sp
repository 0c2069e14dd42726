* cml bench: cmldiv2 A -> clkdrv -> link load, and A -> cmldiv2 B -> cml2cmos (10 fF) (Keelo)
* The tank is an ideal differential sine, 0.8 Vppd about VDD - 0.3 V. Chain 1 at 8 GHz gives the figures;
* chains 2 and 3 repeat A with its full load (clkdrv into the link load, and B) at 9.5 and 7.0 GHz and
* check that A divides by two there. IBIAS pins get ideal currents (50, 50 and 100 uA). A short current
* kick into each divider's QP at t = 0 breaks the deck's perfect symmetry, as any real asymmetry does.
* Figures: A's swing, the driver's swing and duty at the link load, cml2cmos duty and levels, the chain's
* supply power; windows after 5 ns of settling, duty as the mean over 8 cycles of differential crossings.
.include link_load.spice
.options method=trap
.param amp=0.2 vcm={vdd-0.3}
* --- chain 1: 8 GHz, one supply a block for the power figures ---
VDA vdda 0 {vdd}
VDB vddb 0 {vdd}
VDR vddr 0 {vdd}
VDC vddc 0 {vdd}
VP1 ckp1 0 sin({vcm} {amp} 8g 0 0 0)
VN1 ckn1 0 sin({vcm} {amp} 8g 0 0 180)
IA1 0 iba1 50u
IB1 0 ibb1 50u
ID1 0 ibd1 100u
XA1 ckp1 ckn1 q4p1 q4n1 iba1 vdda 0 cmldiv2
XD1 q4p1 q4n1 ck4p1 ck4n1 ibd1 vddr 0 clkdrv
XL1 ck4p1 ck4n1 link_load
XB1 q4p1 q4n1 q2p1 q2n1 ibb1 vddb 0 cmldiv2 rl=7u wref=1u
XC1 q2p1 q2n1 ck2 vddc 0 cml2cmos
CC1 ck2 0 10f
IKA1 q4p1 0 pwl(0 0 10p 300u 200p 300u 210p 0)
IKB1 q2p1 0 pwl(0 0 10p 300u 200p 300u 210p 0)
* --- chain 2: A at 9.5 GHz with its full load ---
VDD2 vdd2 0 {vdd}
VP2 ckp2 0 sin({vcm} {amp} 9.5g 0 0 0)
VN2 ckn2 0 sin({vcm} {amp} 9.5g 0 0 180)
IA2 0 iba2 50u
IB2 0 ibb2 50u
ID2 0 ibd2 100u
XA2 ckp2 ckn2 q4p2 q4n2 iba2 vdd2 0 cmldiv2
XD2 q4p2 q4n2 ck4p2 ck4n2 ibd2 vdd2 0 clkdrv
XL2 ck4p2 ck4n2 link_load
XB2 q4p2 q4n2 q2p2 q2n2 ibb2 vdd2 0 cmldiv2 rl=7u wref=1u
IKA2 q4p2 0 pwl(0 0 10p 300u 200p 300u 210p 0)
IKB2 q2p2 0 pwl(0 0 10p 300u 200p 300u 210p 0)
* --- chain 3: A at 7.0 GHz with its full load ---
VDD3 vdd3 0 {vdd}
VP3 ckp3 0 sin({vcm} {amp} 7g 0 0 0)
VN3 ckn3 0 sin({vcm} {amp} 7g 0 0 180)
IA3 0 iba3 50u
IB3 0 ibb3 50u
ID3 0 ibd3 100u
XA3 ckp3 ckn3 q4p3 q4n3 iba3 vdd3 0 cmldiv2
XD3 q4p3 q4n3 ck4p3 ck4n3 ibd3 vdd3 0 clkdrv
XL3 ck4p3 ck4n3 link_load
XB3 q4p3 q4n3 q2p3 q2n3 ibb3 vdd3 0 cmldiv2 rl=7u wref=1u
IKA3 q4p3 0 pwl(0 0 10p 300u 200p 300u 210p 0)
IKB3 q2p3 0 pwl(0 0 10p 300u 200p 300u 210p 0)
* VDD/2 for the CMOS threshold, VDD for the power figures
VH vh 0 {vdd/2}
VSUP vsup 0 {vdd}
* 2 ps steps: 62 a cycle at 8 GHz, 52 at 9.5 GHz
.tran 2p 11n 0 2p
.control
run
let a4d = v(q4p1) - v(q4n1)
let drvd = v(ck4p1) - v(ck4n1)
let c2x = v(ck2) - v(vh)
* A's swing and the driver's swing, 6 to 8 ns (8 cycles of 4 GHz)
meas tran a4pp pp a4d from=6n to=8n
meas tran drvpp pp drvd from=6n to=8n
* driver duty: mean over 8 cycles of (fall - rise) / period, from the 1st rising crossing after 6 ns
meas tran dr_r1 when drvd=0 rise=1 td=6n
meas tran dr_r2 when drvd=0 rise=2 td=6n
meas tran dr_r3 when drvd=0 rise=3 td=6n
meas tran dr_r4 when drvd=0 rise=4 td=6n
meas tran dr_r5 when drvd=0 rise=5 td=6n
meas tran dr_r6 when drvd=0 rise=6 td=6n
meas tran dr_r7 when drvd=0 rise=7 td=6n
meas tran dr_r8 when drvd=0 rise=8 td=6n
meas tran dr_r9 when drvd=0 rise=9 td=6n
meas tran dr_f1 when drvd=0 fall=1 td=$&dr_r1
meas tran dr_f2 when drvd=0 fall=2 td=$&dr_r1
meas tran dr_f3 when drvd=0 fall=3 td=$&dr_r1
meas tran dr_f4 when drvd=0 fall=4 td=$&dr_r1
meas tran dr_f5 when drvd=0 fall=5 td=$&dr_r1
meas tran dr_f6 when drvd=0 fall=6 td=$&dr_r1
meas tran dr_f7 when drvd=0 fall=7 td=$&dr_r1
meas tran dr_f8 when drvd=0 fall=8 td=$&dr_r1
let dr_hi = ((dr_f1 - dr_r1) + (dr_f2 - dr_r2) + (dr_f3 - dr_r3) + (dr_f4 - dr_r4) + (dr_f5 - dr_r5) + (dr_f6 - dr_r6) + (dr_f7 - dr_r7) + (dr_f8 - dr_r8))/(dr_r9 - dr_r1)
* cml2cmos: levels and duty over 8 cycles of 2 GHz after 5.5 ns
meas tran c2_r1 when c2x=0 rise=1 td=5.5n
meas tran c2_r2 when c2x=0 rise=2 td=5.5n
meas tran c2_r3 when c2x=0 rise=3 td=5.5n
meas tran c2_r4 when c2x=0 rise=4 td=5.5n
meas tran c2_r5 when c2x=0 rise=5 td=5.5n
meas tran c2_r6 when c2x=0 rise=6 td=5.5n
meas tran c2_r7 when c2x=0 rise=7 td=5.5n
meas tran c2_r8 when c2x=0 rise=8 td=5.5n
meas tran c2_r9 when c2x=0 rise=9 td=5.5n
meas tran c2_f1 when c2x=0 fall=1 td=$&c2_r1
meas tran c2_f2 when c2x=0 fall=2 td=$&c2_r1
meas tran c2_f3 when c2x=0 fall=3 td=$&c2_r1
meas tran c2_f4 when c2x=0 fall=4 td=$&c2_r1
meas tran c2_f5 when c2x=0 fall=5 td=$&c2_r1
meas tran c2_f6 when c2x=0 fall=6 td=$&c2_r1
meas tran c2_f7 when c2x=0 fall=7 td=$&c2_r1
meas tran c2_f8 when c2x=0 fall=8 td=$&c2_r1
let c2_hi = ((c2_f1 - c2_r1) + (c2_f2 - c2_r2) + (c2_f3 - c2_r3) + (c2_f4 - c2_r4) + (c2_f5 - c2_r5) + (c2_f6 - c2_r6) + (c2_f7 - c2_r7) + (c2_f8 - c2_r8))/(c2_r9 - c2_r1)
meas tran c2_max max v(ck2) from=5.5n to=9.5n
meas tran c2_min min v(ck2) from=5.5n to=9.5n
* supply currents of chain 1, over 4 whole cycles of 2 GHz
meas tran ida avg i(vda) from=6n to=8n
meas tran idb avg i(vdb) from=6n to=8n
meas tran idr avg i(vdr) from=6n to=8n
meas tran idc avg i(vdc) from=6n to=8n
* A's output frequency over 20 cycles at 9.5 GHz and at 7.0 GHz in
let a9d = v(q4p2) - v(q4n2)
let a7d = v(q4p3) - v(q4n3)
meas tran a9_r0 when a9d=0 rise=1 td=3n
meas tran a9_r20 when a9d=0 rise=21 td=3n
meas tran a7_r0 when a7d=0 rise=1 td=3n
meas tran a7_r20 when a7d=0 rise=21 td=3n
meas tran vsupv avg v(vsup) from=6n to=8n
let a4_swing_mvppd = a4pp*1e3
let drv_swing_mvppd = drvpp*1e3
let drv_duty_pct = dr_hi*100
let cmos_duty_pct = c2_hi*100
let cmos_high_v = c2_max
let cmos_low_v = c2_min
let pwr_diva_mw = -ida*vsupv*1e3
let pwr_divb_mw = -idb*vsupv*1e3
let pwr_drv_mw = -idr*vsupv*1e3
let pwr_c2c_mw = -idc*vsupv*1e3
let pwr_cml_mw = pwr_diva_mw + pwr_divb_mw + pwr_drv_mw + pwr_c2c_mw
let a4_fout_9g5_ghz = 20/(a9_r20 - a9_r0)/1e9
let a4_fout_7g0_ghz = 20/(a7_r20 - a7_r0)/1e9
let a4_ok_9g5 = abs(a4_fout_9g5_ghz/4.75 - 1) lt 0.001
let a4_ok_7g0 = abs(a4_fout_7g0_ghz/3.5 - 1) lt 0.001
print a4_swing_mvppd drv_swing_mvppd drv_duty_pct
print cmos_duty_pct cmos_high_v cmos_low_v
print pwr_diva_mw pwr_divb_mw pwr_drv_mw pwr_c2c_mw pwr_cml_mw
print a4_fout_9g5_ghz a4_fout_7g0_ghz a4_ok_9g5 a4_ok_7g0
.endc
.end
