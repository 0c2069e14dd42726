* cml bench: the top's CML path on its real bias, and cmldiv2 B's division range (Keelo)
* One chain = bias -> cmldiv2 A -> clkdrv -> link load, and A -> cmldiv2 B -> cml2cmos -> divider's clock
* input, wired as in spice/keelo_pll.spice (B with the top's instance settings rl=10.5u wref=1.2u, which
* this deck must follow). Each chain has its own `bias` block: IBDA, IBDB and IBDRV feed A, B and the
* driver (design review, finding L-6: no ideal currents); IBCP and IBVCO feed
* receiver-like diode-connected NMOS (2u/1u units, 10 uA each, as in the bias bench), as the pump's and
* the oscillator's inputs load them in the top. The tank is an ideal differential sine, 0.8 Vppd about
* VDD - 0.3 V. A 300 uA current into each divider's QP, on at the operating point and off after 200 ps,
* breaks the deck's perfect symmetry as any real asymmetry does, and gives the operating point latched
* dividers rather than balanced ones (well-conditioned for Newton; source stepping failed at ss under
* mismatch with the kick starting at zero).
* Chain 1, 8 GHz, one supply a block: the figures (A's swing, the driver's swing and duty at the link load,
* cml2cmos duty and levels into the real divider (P = 8, its OUT loaded by 5 fF as in the div bench),
* the chain's supply power, the divider's clock-input capacitance as cml2cmos sees it).
* Range chains: the same chain with the divider's clock input replaced by cdiv, at tank frequencies
* 6.6 to 10.0 GHz, i.e. B's input 3.30 to 5.00 GHz from A's real outputs (the band search sweeps the
* oscillator 7.26 to 8.72 GHz, B 3.63 to 4.36 GHz; 3.45 and 4.58 GHz are that range with 5 % margin).
* cdiv (35 fF) is at least the divider's clock-input capacitance that chain 1 prints (c_divclk_ff:
* charge drawn on the clock's rising edges over VDD, a cycle; cdiv_margin_ff); B's own load is cml2cmos's
* AC-coupled first inverters, two inverters away from the divider, so B's speed barely depends on cdiv.
* Chains at 7.0 and 9.5 GHz are A's range checks with its full load (a4_ok_7g0, a4_ok_9g5).
* Division is read at every point: A's output over 16 periods from 4 ns, B's over 8 periods from 4.5 ns
* (two halves of 4). A point divides when A's output is within 0.1 % of the tank frequency / 2 and each
* half of B's is within 0.1 % of the tank frequency / 4. A point whose crossings cannot be read fails the
* run (its failed measure voids it). b_fin_min_ghz / b_fin_max_ghz: the lowest / highest B input frequency
* of the list reached from 4.00 GHz through points that all divide; 99 / 0 if 4.00 GHz itself fails. A
* figure at the list's end (3.30 or 5.00) means B divides at least that far; the list stays inside A's
* own range so that B is always driven by a dividing A.
* Windows after 5 ns of settling for the figures, duty as the mean over 8 cycles of differential crossings.
.include link_load.spice
.options method=trap
* 1 Gohm from every node to ground, for the operating point (as in the loop decks); a nA at 1 V, nothing
* against the circuit's currents
.options rshunt=1e9
.param amp=0.2 vcm={vdd-0.3}
* divider's clock input for the range chains: chain 1 measures the real one (c_divclk_ff, 22 to 28 fF at
* tt, ss and ff with the divider of this date); cdiv_margin_ff = cdiv - c_divclk_ff must stay >= 0
.param cdiv=35f
*
* --- one chain of the top's CML path, with its own bias block (bench-local, not a cell) ---
* Supplies split so that chain 1 can read each block's power: VDDBI bias, VDDA A, VDDB B, VDDR driver,
* VDDC cml2cmos. IA, IB, IR are 0 V ammeters on the bias currents into A, B and the driver.
.subckt cmlrig CKP CKN A4P A4N B2P B2N CK2 CK4P CK4N VDDBI VDDA VDDB VDDR VDDC
xbias VDDBI 0 0 ibcp ibvco ibda ibdb ibdrv bias
XNCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XNVC ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u m=5
VIA ibda iba 0
VIB ibdb ibb 0
VIR ibdrv ibr 0
XA CKP CKN A4P A4N iba VDDA 0 cmldiv2
XD A4P A4N CK4P CK4N ibr VDDR 0 clkdrv
XL CK4P CK4N link_load
XB A4P A4N B2P B2N ibb VDDB 0 cmldiv2 rl=10.5u wref=1.2u
XC B2P B2N CK2 VDDC 0 cml2cmos
IKA A4P 0 pwl(0 300u 200p 300u 210p 0)
IKB B2P 0 pwl(0 300u 200p 300u 210p 0)
.ends cmlrig
*
* --- chain 1: 8 GHz, one supply a block, the real divider on cml2cmos ---
VBI vdbi 0 {vdd}
VDA vdda 0 {vdd}
VDB vddb 0 {vdd}
VDR vddr 0 {vdd}
VDC vddc 0 {vdd}
VDV vddv 0 {vdd}
VP1 ckp1 0 sin({vcm} {amp} 8g 0 0 0)
VN1 ckn1 0 sin({vcm} {amp} 8g 0 0 180)
X1 ckp1 ckn1 q4p1 q4n1 q2p1 q2n1 ck2 ck4p1 ck4n1 vdbi vdda vddb vddr vddc cmlrig
* 0 V ammeter into the divider's clock input; P = 8 (P3..P0 = 1000), the loop's word
VCK ck2 ckd 0
XDV ckd 0 0 0 vddv dvout vddv 0 divider
CDO dvout 0 5f
* the divider's power-up state, as the div bench's s0: every state node low, held through the operating
* point and released at t = 0 (a dynamic divider has no DC state of its own; without this the operating
* point failed at ss under mismatch: gmin and source stepping could not settle its swallow latch)
.ic v(xdv.s)=0 v(xdv.z0)=0 v(xdv.z1)=0 v(xdv.z2)=0 v(xdv.l1b)=0 v(xdv.swb)=0 v(xdv.lm0)=0 v(xdv.lm1)=0
*
* --- range chains: tank frequency 2 x B's input; names by B's input frequency (GHz) ---
VDX vddx 0 {vdd}
.param f330=3.30g f345=3.45g f350=3.50g f363=3.63g f380=3.80g f418=4.18g f436=4.36g f458=4.58g f475=4.75g f500=5.00g
VP330 ckp330 0 sin({vcm} {amp} {2*f330} 0 0 0)
VN330 ckn330 0 sin({vcm} {amp} {2*f330} 0 0 180)
X330 ckp330 ckn330 q4p330 q4n330 q2p330 q2n330 ck330 d4p330 d4n330 vddx vddx vddx vddx vddx cmlrig
C330 ck330 0 {cdiv}
VP345 ckp345 0 sin({vcm} {amp} {2*f345} 0 0 0)
VN345 ckn345 0 sin({vcm} {amp} {2*f345} 0 0 180)
X345 ckp345 ckn345 q4p345 q4n345 q2p345 q2n345 ck345 d4p345 d4n345 vddx vddx vddx vddx vddx cmlrig
C345 ck345 0 {cdiv}
VP350 ckp350 0 sin({vcm} {amp} {2*f350} 0 0 0)
VN350 ckn350 0 sin({vcm} {amp} {2*f350} 0 0 180)
X350 ckp350 ckn350 q4p350 q4n350 q2p350 q2n350 ck350 d4p350 d4n350 vddx vddx vddx vddx vddx cmlrig
C350 ck350 0 {cdiv}
VP363 ckp363 0 sin({vcm} {amp} {2*f363} 0 0 0)
VN363 ckn363 0 sin({vcm} {amp} {2*f363} 0 0 180)
X363 ckp363 ckn363 q4p363 q4n363 q2p363 q2n363 ck363 d4p363 d4n363 vddx vddx vddx vddx vddx cmlrig
C363 ck363 0 {cdiv}
VP380 ckp380 0 sin({vcm} {amp} {2*f380} 0 0 0)
VN380 ckn380 0 sin({vcm} {amp} {2*f380} 0 0 180)
X380 ckp380 ckn380 q4p380 q4n380 q2p380 q2n380 ck380 d4p380 d4n380 vddx vddx vddx vddx vddx cmlrig
C380 ck380 0 {cdiv}
VP418 ckp418 0 sin({vcm} {amp} {2*f418} 0 0 0)
VN418 ckn418 0 sin({vcm} {amp} {2*f418} 0 0 180)
X418 ckp418 ckn418 q4p418 q4n418 q2p418 q2n418 ck418 d4p418 d4n418 vddx vddx vddx vddx vddx cmlrig
C418 ck418 0 {cdiv}
VP436 ckp436 0 sin({vcm} {amp} {2*f436} 0 0 0)
VN436 ckn436 0 sin({vcm} {amp} {2*f436} 0 0 180)
X436 ckp436 ckn436 q4p436 q4n436 q2p436 q2n436 ck436 d4p436 d4n436 vddx vddx vddx vddx vddx cmlrig
C436 ck436 0 {cdiv}
VP458 ckp458 0 sin({vcm} {amp} {2*f458} 0 0 0)
VN458 ckn458 0 sin({vcm} {amp} {2*f458} 0 0 180)
X458 ckp458 ckn458 q4p458 q4n458 q2p458 q2n458 ck458 d4p458 d4n458 vddx vddx vddx vddx vddx cmlrig
C458 ck458 0 {cdiv}
VP475 ckp475 0 sin({vcm} {amp} {2*f475} 0 0 0)
VN475 ckn475 0 sin({vcm} {amp} {2*f475} 0 0 180)
X475 ckp475 ckn475 q4p475 q4n475 q2p475 q2n475 ck475 d4p475 d4n475 vddx vddx vddx vddx vddx cmlrig
C475 ck475 0 {cdiv}
VP500 ckp500 0 sin({vcm} {amp} {2*f500} 0 0 0)
VN500 ckn500 0 sin({vcm} {amp} {2*f500} 0 0 180)
X500 ckp500 ckn500 q4p500 q4n500 q2p500 q2n500 ck500 d4p500 d4n500 vddx vddx vddx vddx vddx cmlrig
C500 ck500 0 {cdiv}
* VDD/2 for the CMOS threshold, VDD for the power figures
VH vh 0 {vdd/2}
VSUP vsup 0 {vdd}
.csparam f330c={f330}
.csparam cdivc={cdiv}
.csparam f345c={f345}
.csparam f350c={f350}
.csparam f363c={f363}
.csparam f380c={f380}
.csparam f418c={f418}
.csparam f436c={f436}
.csparam f458c={f458}
.csparam f475c={f475}
.csparam f500c={f500}
* 2 ps steps: 62 a cycle at 8 GHz, 50 at 10 GHz
.tran 2p 11n 0 2p
.control
* no transient operating point: if Newton, gmin and source stepping all fail, the run fails (a transient
* "operating point" is not one)
optran 1 1 1 0 1n 0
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
* cml2cmos: levels and duty over 8 cycles of 2 GHz after 5.5 ns, into the real divider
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
* cml2cmos edges into the divider, 10 to 90 % of VDD, the first rise and fall after 6 ns
meas tran c2_t10r when v(ck2)=0.12 rise=1 td=6n
meas tran c2_t90r when v(ck2)=1.08 rise=1 td=$&c2_t10r
meas tran c2_t90f when v(ck2)=1.08 fall=1 td=6n
meas tran c2_t10f when v(ck2)=0.12 fall=1 td=$&c2_t90f
* the divider's clock input: charge drawn from cml2cmos on its rising edges over 8 cycles (6 to 10 ns),
* over VDD: the capacitance that cml2cmos charges each cycle
let ickp = (i(vck) + abs(i(vck)))/2
meas tran qck integ ickp from=6n to=10n
* supply currents of chain 1, over 4 whole cycles of 2 GHz; bias currents into A, B, the driver
meas tran ida avg i(vda) from=6n to=8n
meas tran idb avg i(vdb) from=6n to=8n
meas tran idr avg i(vdr) from=6n to=8n
meas tran idc avg i(vdc) from=6n to=8n
meas tran ibi avg i(vbi) from=6n to=8n
meas tran iba1 avg i(v.x1.via) from=6n to=8n
meas tran ibb1 avg i(v.x1.vib) from=6n to=8n
meas tran ibr1 avg i(v.x1.vir) from=6n to=8n
meas tran vsupv avg v(vsup) from=6n to=8n
*
* --- division at each point: A over 16 periods from 4 ns, B over 8 periods (2 x 4) from 4.5 ns ---
* chain 1 (B at 4.00 GHz)
let ad400 = v(q4p1) - v(q4n1)
let bd400 = v(q2p1) - v(q2n1)
meas tran a400_r1 when ad400=0 rise=1 td=4n
meas tran a400_r17 when ad400=0 rise=17 td=4n
meas tran b400_r1 when bd400=0 rise=1 td=4.5n
meas tran b400_r5 when bd400=0 rise=5 td=4.5n
meas tran b400_r9 when bd400=0 rise=9 td=4.5n
let ad330 = v(q4p330) - v(q4n330)
let bd330 = v(q2p330) - v(q2n330)
meas tran a330_r1 when ad330=0 rise=1 td=4n
meas tran a330_r17 when ad330=0 rise=17 td=4n
meas tran b330_r1 when bd330=0 rise=1 td=4.5n
meas tran b330_r5 when bd330=0 rise=5 td=4.5n
meas tran b330_r9 when bd330=0 rise=9 td=4.5n
let ad345 = v(q4p345) - v(q4n345)
let bd345 = v(q2p345) - v(q2n345)
meas tran a345_r1 when ad345=0 rise=1 td=4n
meas tran a345_r17 when ad345=0 rise=17 td=4n
meas tran b345_r1 when bd345=0 rise=1 td=4.5n
meas tran b345_r5 when bd345=0 rise=5 td=4.5n
meas tran b345_r9 when bd345=0 rise=9 td=4.5n
let ad350 = v(q4p350) - v(q4n350)
let bd350 = v(q2p350) - v(q2n350)
meas tran a350_r1 when ad350=0 rise=1 td=4n
meas tran a350_r17 when ad350=0 rise=17 td=4n
meas tran b350_r1 when bd350=0 rise=1 td=4.5n
meas tran b350_r5 when bd350=0 rise=5 td=4.5n
meas tran b350_r9 when bd350=0 rise=9 td=4.5n
let ad363 = v(q4p363) - v(q4n363)
let bd363 = v(q2p363) - v(q2n363)
meas tran a363_r1 when ad363=0 rise=1 td=4n
meas tran a363_r17 when ad363=0 rise=17 td=4n
meas tran b363_r1 when bd363=0 rise=1 td=4.5n
meas tran b363_r5 when bd363=0 rise=5 td=4.5n
meas tran b363_r9 when bd363=0 rise=9 td=4.5n
let ad380 = v(q4p380) - v(q4n380)
let bd380 = v(q2p380) - v(q2n380)
meas tran a380_r1 when ad380=0 rise=1 td=4n
meas tran a380_r17 when ad380=0 rise=17 td=4n
meas tran b380_r1 when bd380=0 rise=1 td=4.5n
meas tran b380_r5 when bd380=0 rise=5 td=4.5n
meas tran b380_r9 when bd380=0 rise=9 td=4.5n
let ad418 = v(q4p418) - v(q4n418)
let bd418 = v(q2p418) - v(q2n418)
meas tran a418_r1 when ad418=0 rise=1 td=4n
meas tran a418_r17 when ad418=0 rise=17 td=4n
meas tran b418_r1 when bd418=0 rise=1 td=4.5n
meas tran b418_r5 when bd418=0 rise=5 td=4.5n
meas tran b418_r9 when bd418=0 rise=9 td=4.5n
let ad436 = v(q4p436) - v(q4n436)
let bd436 = v(q2p436) - v(q2n436)
meas tran a436_r1 when ad436=0 rise=1 td=4n
meas tran a436_r17 when ad436=0 rise=17 td=4n
meas tran b436_r1 when bd436=0 rise=1 td=4.5n
meas tran b436_r5 when bd436=0 rise=5 td=4.5n
meas tran b436_r9 when bd436=0 rise=9 td=4.5n
let ad458 = v(q4p458) - v(q4n458)
let bd458 = v(q2p458) - v(q2n458)
meas tran a458_r1 when ad458=0 rise=1 td=4n
meas tran a458_r17 when ad458=0 rise=17 td=4n
meas tran b458_r1 when bd458=0 rise=1 td=4.5n
meas tran b458_r5 when bd458=0 rise=5 td=4.5n
meas tran b458_r9 when bd458=0 rise=9 td=4.5n
let ad475 = v(q4p475) - v(q4n475)
let bd475 = v(q2p475) - v(q2n475)
meas tran a475_r1 when ad475=0 rise=1 td=4n
meas tran a475_r17 when ad475=0 rise=17 td=4n
meas tran b475_r1 when bd475=0 rise=1 td=4.5n
meas tran b475_r5 when bd475=0 rise=5 td=4.5n
meas tran b475_r9 when bd475=0 rise=9 td=4.5n
let ad500 = v(q4p500) - v(q4n500)
let bd500 = v(q2p500) - v(q2n500)
meas tran a500_r1 when ad500=0 rise=1 td=4n
meas tran a500_r17 when ad500=0 rise=17 td=4n
meas tran b500_r1 when bd500=0 rise=1 td=4.5n
meas tran b500_r5 when bd500=0 rise=5 td=4.5n
meas tran b500_r9 when bd500=0 rise=9 td=4.5n
*
* --- figures ---
let a4_swing_mvppd = a4pp*1e3
let drv_swing_mvppd = drvpp*1e3
let drv_duty_pct = dr_hi*100
let cmos_duty_pct = c2_hi*100
let cmos_high_v = c2_max
let cmos_low_v = c2_min
let cmos_rise_ps = (c2_t90r - c2_t10r)*1e12
let cmos_fall_ps = (c2_t10f - c2_t90f)*1e12
let c_divclk_ff = qck/8/vsupv*1e15
let cdiv_margin_ff = cdivc*1e15 - c_divclk_ff
let pwr_diva_mw = -ida*vsupv*1e3
let pwr_divb_mw = -idb*vsupv*1e3
let pwr_drv_mw = -idr*vsupv*1e3
let pwr_c2c_mw = -idc*vsupv*1e3
let pwr_cml_mw = pwr_diva_mw + pwr_divb_mw + pwr_drv_mw + pwr_c2c_mw
* the bias block's own supply: its core plus all five outputs (IBCP and IBVCO included)
let pwr_bias_mw = -ibi*vsupv*1e3
let ibda_ua = iba1*1e6
let ibdb_ua = ibb1*1e6
let ibdrv_ua = ibr1*1e6
* A's output (16 periods) and B's (two halves of 4 periods) against the tank frequency / 2 and / 4
let fa400 = 16/(a400_r17 - a400_r1)
let fb400a = 4/(b400_r5 - b400_r1)
let fb400b = 4/(b400_r9 - b400_r5)
let ok400 = (abs(fa400/4.0e9 - 1) lt 1e-3) * (abs(fb400a/2.0e9 - 1) lt 1e-3) * (abs(fb400b/2.0e9 - 1) lt 1e-3)
let fa330 = 16/(a330_r17 - a330_r1)
let fb330a = 4/(b330_r5 - b330_r1)
let fb330b = 4/(b330_r9 - b330_r5)
let ok330 = (abs(fa330/f330c - 1) lt 1e-3) * (abs(fb330a/(f330c/2) - 1) lt 1e-3) * (abs(fb330b/(f330c/2) - 1) lt 1e-3)
let fa345 = 16/(a345_r17 - a345_r1)
let fb345a = 4/(b345_r5 - b345_r1)
let fb345b = 4/(b345_r9 - b345_r5)
let ok345 = (abs(fa345/f345c - 1) lt 1e-3) * (abs(fb345a/(f345c/2) - 1) lt 1e-3) * (abs(fb345b/(f345c/2) - 1) lt 1e-3)
let fa350 = 16/(a350_r17 - a350_r1)
let fb350a = 4/(b350_r5 - b350_r1)
let fb350b = 4/(b350_r9 - b350_r5)
let ok350 = (abs(fa350/f350c - 1) lt 1e-3) * (abs(fb350a/(f350c/2) - 1) lt 1e-3) * (abs(fb350b/(f350c/2) - 1) lt 1e-3)
let fa363 = 16/(a363_r17 - a363_r1)
let fb363a = 4/(b363_r5 - b363_r1)
let fb363b = 4/(b363_r9 - b363_r5)
let ok363 = (abs(fa363/f363c - 1) lt 1e-3) * (abs(fb363a/(f363c/2) - 1) lt 1e-3) * (abs(fb363b/(f363c/2) - 1) lt 1e-3)
let fa380 = 16/(a380_r17 - a380_r1)
let fb380a = 4/(b380_r5 - b380_r1)
let fb380b = 4/(b380_r9 - b380_r5)
let ok380 = (abs(fa380/f380c - 1) lt 1e-3) * (abs(fb380a/(f380c/2) - 1) lt 1e-3) * (abs(fb380b/(f380c/2) - 1) lt 1e-3)
let fa418 = 16/(a418_r17 - a418_r1)
let fb418a = 4/(b418_r5 - b418_r1)
let fb418b = 4/(b418_r9 - b418_r5)
let ok418 = (abs(fa418/f418c - 1) lt 1e-3) * (abs(fb418a/(f418c/2) - 1) lt 1e-3) * (abs(fb418b/(f418c/2) - 1) lt 1e-3)
let fa436 = 16/(a436_r17 - a436_r1)
let fb436a = 4/(b436_r5 - b436_r1)
let fb436b = 4/(b436_r9 - b436_r5)
let ok436 = (abs(fa436/f436c - 1) lt 1e-3) * (abs(fb436a/(f436c/2) - 1) lt 1e-3) * (abs(fb436b/(f436c/2) - 1) lt 1e-3)
let fa458 = 16/(a458_r17 - a458_r1)
let fb458a = 4/(b458_r5 - b458_r1)
let fb458b = 4/(b458_r9 - b458_r5)
let ok458 = (abs(fa458/f458c - 1) lt 1e-3) * (abs(fb458a/(f458c/2) - 1) lt 1e-3) * (abs(fb458b/(f458c/2) - 1) lt 1e-3)
let fa475 = 16/(a475_r17 - a475_r1)
let fb475a = 4/(b475_r5 - b475_r1)
let fb475b = 4/(b475_r9 - b475_r5)
let ok475 = (abs(fa475/f475c - 1) lt 1e-3) * (abs(fb475a/(f475c/2) - 1) lt 1e-3) * (abs(fb475b/(f475c/2) - 1) lt 1e-3)
let fa500 = 16/(a500_r17 - a500_r1)
let fb500a = 4/(b500_r5 - b500_r1)
let fb500b = 4/(b500_r9 - b500_r5)
let ok500 = (abs(fa500/f500c - 1) lt 1e-3) * (abs(fb500a/(f500c/2) - 1) lt 1e-3) * (abs(fb500b/(f500c/2) - 1) lt 1e-3)
* A's range checks with its full load: tank at 7.0 GHz (chain 350) and 9.5 GHz (chain 475)
let a4_fout_7g0_ghz = fa350/1e9
let a4_fout_9g5_ghz = fa475/1e9
let a4_ok_7g0 = abs(fa350/3.5e9 - 1) lt 1e-3
let a4_ok_9g5 = abs(fa475/4.75e9 - 1) lt 1e-3
* B's range: walk out from 4.00 GHz while every point on the way divides
let dn380 = ok400*ok380
let dn363 = dn380*ok363
let dn350 = dn363*ok350
let dn345 = dn350*ok345
let dn330 = dn345*ok330
let up418 = ok400*ok418
let up436 = up418*ok436
let up458 = up436*ok458
let up475 = up458*ok475
let up500 = up475*ok500
let b_fin_min_ghz = 99
let b_fin_max_ghz = 0
if ok400 > 0
  let b_fin_min_ghz = 4.00
  let b_fin_max_ghz = 4.00
end
if dn380 > 0
  let b_fin_min_ghz = 3.80
end
if dn363 > 0
  let b_fin_min_ghz = 3.63
end
if dn350 > 0
  let b_fin_min_ghz = 3.50
end
if dn345 > 0
  let b_fin_min_ghz = 3.45
end
if dn330 > 0
  let b_fin_min_ghz = 3.30
end
if up418 > 0
  let b_fin_max_ghz = 4.18
end
if up436 > 0
  let b_fin_max_ghz = 4.36
end
if up458 > 0
  let b_fin_max_ghz = 4.58
end
if up475 > 0
  let b_fin_max_ghz = 4.75
end
if up500 > 0
  let b_fin_max_ghz = 5.00
end
* B's output frequency at each point, GHz (first half of its window)
let b_fout_3g30_ghz = fb330a/1e9
let b_fout_3g45_ghz = fb345a/1e9
let b_fout_3g50_ghz = fb350a/1e9
let b_fout_3g63_ghz = fb363a/1e9
let b_fout_3g80_ghz = fb380a/1e9
let b_fout_4g00_ghz = fb400a/1e9
let b_fout_4g18_ghz = fb418a/1e9
let b_fout_4g36_ghz = fb436a/1e9
let b_fout_4g58_ghz = fb458a/1e9
let b_fout_4g75_ghz = fb475a/1e9
let b_fout_5g00_ghz = fb500a/1e9
print a4_swing_mvppd drv_swing_mvppd drv_duty_pct
print cmos_duty_pct cmos_high_v cmos_low_v cmos_rise_ps cmos_fall_ps c_divclk_ff cdiv_margin_ff
print pwr_diva_mw pwr_divb_mw pwr_drv_mw pwr_c2c_mw pwr_cml_mw pwr_bias_mw
print ibda_ua ibdb_ua ibdrv_ua
print a4_fout_9g5_ghz a4_fout_7g0_ghz a4_ok_9g5 a4_ok_7g0
print ok330 ok345 ok350 ok363 ok380 ok400 ok418 ok436 ok458 ok475 ok500
print b_fout_3g30_ghz b_fout_3g45_ghz b_fout_3g50_ghz b_fout_3g63_ghz b_fout_3g80_ghz
print b_fout_4g00_ghz
print b_fout_4g18_ghz b_fout_4g36_ghz b_fout_4g58_ghz b_fout_4g75_ghz b_fout_5g00_ghz
print b_fin_min_ghz b_fin_max_ghz
.endc
.end
