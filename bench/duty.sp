* duty bench: the 4 GHz forwarded clock's duty cycle and swing at the link load, one mismatch sample a run (Keelo)
* The top's forwarded-clock path as spice/keelo_pll.spice wires it: cmldiv2 A driven by the tank, A loaded
* by clkdrv (into the link load, bench/link_load.spice) and by cmldiv2 B with the top's instance settings
* rl=10.5u wref=1.2u (this deck must follow them), B loaded by cml2cmos, whose output drives the divider's
* clock-input stand-in cdiv = 35 fF, as the cml bench's range chains do (that bench's row cml_cdiv holds
* 35 fF at or above the real divider's clock input; B's own load is cml2cmos's AC-coupled first
* inverters, so B, and A behind it, barely see cdiv). One `bias` block feeds A (IBDA), B (IBDB) and the
* driver (IBDRV); IBCP and IBVCO feed receiver-like diode-connected NMOS (10 uA a 2u/1u unit), as the
* pump's and the oscillator's inputs load them in the top. signoff supplies models, temperature, the
* sample's mismatch seed, .param vdd and the cells.
*
* The tank: an ideal differential 8.0 GHz sine with the settled oscillator's swing and running common mode
* at the corner, band 7 at VCTRL = VDD/2 (near 8 GHz at every corner), chosen by vdd as bench/vco.sp does
* (ss 1.14 V, tt 1.2 V, ff 1.26 V). Source: the settled 600 ns oscillator runs of runs/vco-settle.md
* ("Settled runs, 600 ns": band 7, VCTRL = VDD/2, differential peak and running common mode):
*   tt: 8.0455 GHz, differential peak 766 mV, common mode 0.4242 V
*   ss: 8.0167 GHz, differential peak 623 mV, common mode 0.4236 V
*   ff: 7.9882 GHz, differential peak 850 mV, common mode 0.4319 V
* The settled vco bench (runs/vco-bands.md, "Settled bench", band 7 at VCTRL 0.30 and VDD - 0.30 V) agrees:
* the mean of its two edges is 769 / 624.5 / 856.5 mV of differential peak and 423.7 / 423.5 / 432.1 mV of
* common mode at tt / ss / ff. Each side's amplitude is half the differential peak.
*
* Settling (preset, and checked; runs/duty-cost.md). A run starts from the DC operating point (no
* transient fallback: optran below), with a 300 uA current drawn from each divider's QP, on at the
* operating point and off after 200 ps, which latches the dividers at the operating point (well-conditioned
* for Newton, as in the cml bench) and is gone long before the windows. cmldiv2's clock coupling settles in
* about 0.3 ns. The slowest node is clkdrv's mirror gate (IBIAS, the gate of 120 tail units of 48/0.5 um,
* about 33 pF with its cap, fed by one diode unit: 16 ns at tt and ff, 21 ns at ss). Left free, it is
* kicked 4 to 5 mV above its operating-point value within the clock's first ns (the tails' drains go from
* their static values to their running means, through the tails' gate-drain capacitance) and relaxes back
* with that time constant: the swing starts 26 to 38 mV high, which the deck used to wait out for 76 ns
* (and still read 0.26 to 0.47 mV above the settled swing). Its running value is its operating-point value
* within about 10 uV (tt sample 1: 306.192 mV running, in a 159 ns run, against 306.202 mV at the operating
* point; ss sample 1: 283.0385 against 283.038 mV): the kick, not a shift of the mean, took the time. The
* next slowest is the driver's stage-1 gate common mode (its 21 kohm feedback with the 150 fF couplings:
* about 7.5 ns at ss), which pulls the mirror gate through the stage-1 tails while it settles.
* So the run holds the mirror gate at its own operating-point value through both: CHOLD (100 nF, charged
* by the operating point itself, so the preset is this sample's and corner's own value, not a number in
* the deck; the kick's charge moves it by about 1.5 uV) through BHOLD, a 50 mS (20 ohm) conductance from
* the operating point to 18 ns, ramped to zero from 18 to 20 ns (16 cycles of the 8 GHz ripple, so the
* release does not depend on the ripple's phase: an abrupt switch moved the node by up to 74 uV). 20 ohm
* pulls the kick back within about 0.6 ns. What the hold does not preset (the stage-1 common mode's
* remainder, a running value that is not the operating point's) still relaxes with the mirror gate's 16
* to 21 ns after the release, and the run checks it: window 1 (8 cycles from 26 ns) and window 2 (8
* cycles from 42 ns, the figures) keep the 16 ns spacing of the waited-out deck and must agree within
* 0.02 % of duty and 1 mV of swing, or the run fails a measure on purpose and is void. For one relaxation
* with a time constant up to 25 ns (a wrong hold value), what remains after window 2 is at most about 1.1
* times the change from window 1 to window 2, as before. The ss remainder below is not of that kind (a dip
* after the release, then the recovery: the swing passes a minimum between the windows, dswing 0.00 mV),
* so the check does not bound it; the 159 ns runs measured it. Measured by the bench (tt, ss, ff,
* samples 1 to 4, against 159 ns runs of the waited-out deck): the swing within 0.04 mV of settled at tt
* and ff and 0.06 to 0.27 mV below it at ss; the duty within 0.004 % of the waited-out deck's. A hold
* 1 mV off (either sign) and no hold both void the run (dswing 2.0 to 4.7 mV); a hold 0.3 mV off passes
* with the swing 0.53 and 0.63 mV off (dswing 0.66 and 0.95 mV), within the bound the check gave the
* waited-out deck.
*
* Figures, over window 2 (8 cycles of 4 GHz, from the first rising crossing of CK4P - CK4N after 42 ns):
*   duty_pct     mean duty of the differential crossings of CK4P - CK4N: the sum of the 8 high times
*                (rise to next fall) over the 8 periods (9th rise - 1st rise), x 100
*   swing_mvppd  peak-to-peak of CK4P - CK4N over the same 8 periods
* Printed for diagnosis (the same window): a4_duty_pct (A's output), s1_duty_pct and s2_duty_pct (the
* driver's first and second stages' outputs), dduty_pct, dswing_mvppd and dvbias_uv (window 2 minus
* window 1; dvbias_uv is the mirror gate's mean), period_ps (window 2's mean period), ibdrv_ua (the bias
* current into the driver).
* A window whose mean period is not 250 ps within 0.1 % (A not dividing the 8 GHz tank by 2) fails a
* measure on purpose; any crossing that cannot be read fails its measure: the run is void, never a default.
.include link_load.spice
.options method=trap
* 1 Gohm from every node to ground, for the operating point (as in the cml bench and the loop decks)
.options rshunt=1e9
* tank: each side's amplitude (half the differential peak) and the common mode, by corner (see above)
.param amp = {vdd < 1.17 ? 0.3115 : (vdd > 1.23 ? 0.425 : 0.383)}
.param vcm = {vdd < 1.17 ? 0.4236 : (vdd > 1.23 ? 0.4319 : 0.4242)}
* the divider's clock input stand-in (as the cml bench's range chains)
.param cdiv = 35f
*
VDD vdd 0 {vdd}
VP ckp 0 sin({vcm} {amp} 8g 0 0 0)
VN ckn 0 sin({vcm} {amp} 8g 0 0 180)
* bias block (PD = 0); IBCP and IBVCO into receiver-like diodes; 0 V ammeter on the driver's bias current
xbias vdd 0 0 ibcp ibvco iba ibb ibr bias
XNCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XNVC ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u m=5
VIR ibr ibrd 0
* the forwarded-clock path
XA ckp ckn a4p a4n iba vdd 0 cmldiv2
XD a4p a4n ck4p ck4n ibrd vdd 0 clkdrv
XL ck4p ck4n link_load
XB a4p a4n b2p b2n ibb vdd 0 cmldiv2 rl=10.5u wref=1.2u
XC b2p b2n ck2 vdd 0 cml2cmos
CDV ck2 0 {cdiv}
* hold of clkdrv's mirror gate through the start-up kick (see "Settling"): 100 nF charged by the operating
* point to the node's own value, through 50 mS (20 ohm) until 18 ns, ramped to zero from 18 to 20 ns (so
* that the release averages over the 8 GHz ripple's phase)
CHOLD ibhold 0 100n
VHG hg 0 pwl(0 50m 18n 50m 20n 0)
BHOLD ibhold ibrd I = v(hg)*(v(ibhold) - v(ibrd))
* symmetry breakers, on at the operating point and off after 200 ps (as in the cml bench)
IKA a4p 0 pwl(0 300u 200p 300u 210p 0)
IKB b2p 0 pwl(0 300u 200p 300u 210p 0)
* 4 ps steps (31 a cycle of the 8 GHz tank); only the last 21 ns are kept (24 to 45 ns). Against 2 ps
* steps (the waited-out deck), ss with no mismatch: duty 49.998 % both, swing 500.82 against 501.16 mVppd,
* 40 s against 73 s a run (runs/duty-mismatch.md)
.tran 4p 45n 24n 4p
.control
* no transient operating point: if Newton, gmin and source stepping all fail, the run fails
optran 1 1 1 0 1n 0
run
let drvd = v(ck4p) - v(ck4n)
let a4d = v(a4p) - v(a4n)
let s1d = v(xd.ap) - v(xd.an)
let s2d = v(xd.bp) - v(xd.bn)
* --- window 2 (the figures): 8 cycles from the first rising crossing after 42 ns ---
meas tran w2_r1 when drvd=0 rise=1 td=42n
meas tran w2_r2 when drvd=0 rise=2 td=42n
meas tran w2_r3 when drvd=0 rise=3 td=42n
meas tran w2_r4 when drvd=0 rise=4 td=42n
meas tran w2_r5 when drvd=0 rise=5 td=42n
meas tran w2_r6 when drvd=0 rise=6 td=42n
meas tran w2_r7 when drvd=0 rise=7 td=42n
meas tran w2_r8 when drvd=0 rise=8 td=42n
meas tran w2_r9 when drvd=0 rise=9 td=42n
meas tran w2_f1 when drvd=0 fall=1 td=$&w2_r1
meas tran w2_f2 when drvd=0 fall=2 td=$&w2_r1
meas tran w2_f3 when drvd=0 fall=3 td=$&w2_r1
meas tran w2_f4 when drvd=0 fall=4 td=$&w2_r1
meas tran w2_f5 when drvd=0 fall=5 td=$&w2_r1
meas tran w2_f6 when drvd=0 fall=6 td=$&w2_r1
meas tran w2_f7 when drvd=0 fall=7 td=$&w2_r1
meas tran w2_f8 when drvd=0 fall=8 td=$&w2_r1
let w2_hi = ((w2_f1 - w2_r1) + (w2_f2 - w2_r2) + (w2_f3 - w2_r3) + (w2_f4 - w2_r4) + (w2_f5 - w2_r5) + (w2_f6 - w2_r6) + (w2_f7 - w2_r7) + (w2_f8 - w2_r8))/(w2_r9 - w2_r1)
meas tran w2_pp pp drvd from=$&w2_r1 to=$&w2_r9
* --- window 1 (settling check): 8 cycles from the first rising crossing after 26 ns ---
meas tran w1_r1 when drvd=0 rise=1 td=26n
meas tran w1_r2 when drvd=0 rise=2 td=26n
meas tran w1_r3 when drvd=0 rise=3 td=26n
meas tran w1_r4 when drvd=0 rise=4 td=26n
meas tran w1_r5 when drvd=0 rise=5 td=26n
meas tran w1_r6 when drvd=0 rise=6 td=26n
meas tran w1_r7 when drvd=0 rise=7 td=26n
meas tran w1_r8 when drvd=0 rise=8 td=26n
meas tran w1_r9 when drvd=0 rise=9 td=26n
meas tran w1_f1 when drvd=0 fall=1 td=$&w1_r1
meas tran w1_f2 when drvd=0 fall=2 td=$&w1_r1
meas tran w1_f3 when drvd=0 fall=3 td=$&w1_r1
meas tran w1_f4 when drvd=0 fall=4 td=$&w1_r1
meas tran w1_f5 when drvd=0 fall=5 td=$&w1_r1
meas tran w1_f6 when drvd=0 fall=6 td=$&w1_r1
meas tran w1_f7 when drvd=0 fall=7 td=$&w1_r1
meas tran w1_f8 when drvd=0 fall=8 td=$&w1_r1
let w1_hi = ((w1_f1 - w1_r1) + (w1_f2 - w1_r2) + (w1_f3 - w1_r3) + (w1_f4 - w1_r4) + (w1_f5 - w1_r5) + (w1_f6 - w1_r6) + (w1_f7 - w1_r7) + (w1_f8 - w1_r8))/(w1_r9 - w1_r1)
meas tran w1_pp pp drvd from=$&w1_r1 to=$&w1_r9
* --- diagnosis, window 2's span: A's output and the driver's two pre-driver stages, 8 cycles each ---
meas tran a_r1 when a4d=0 rise=1 td=42n
meas tran a_r9 when a4d=0 rise=9 td=42n
meas tran a_f1 when a4d=0 fall=1 td=$&a_r1
meas tran a_f2 when a4d=0 fall=2 td=$&a_r1
meas tran a_f3 when a4d=0 fall=3 td=$&a_r1
meas tran a_f4 when a4d=0 fall=4 td=$&a_r1
meas tran a_f5 when a4d=0 fall=5 td=$&a_r1
meas tran a_f6 when a4d=0 fall=6 td=$&a_r1
meas tran a_f7 when a4d=0 fall=7 td=$&a_r1
meas tran a_f8 when a4d=0 fall=8 td=$&a_r1
meas tran a_r2 when a4d=0 rise=2 td=42n
meas tran a_r3 when a4d=0 rise=3 td=42n
meas tran a_r4 when a4d=0 rise=4 td=42n
meas tran a_r5 when a4d=0 rise=5 td=42n
meas tran a_r6 when a4d=0 rise=6 td=42n
meas tran a_r7 when a4d=0 rise=7 td=42n
meas tran a_r8 when a4d=0 rise=8 td=42n
let a_hi = ((a_f1 - a_r1) + (a_f2 - a_r2) + (a_f3 - a_r3) + (a_f4 - a_r4) + (a_f5 - a_r5) + (a_f6 - a_r6) + (a_f7 - a_r7) + (a_f8 - a_r8))/(a_r9 - a_r1)
meas tran s1_r1 when s1d=0 rise=1 td=42n
meas tran s1_r2 when s1d=0 rise=2 td=42n
meas tran s1_r3 when s1d=0 rise=3 td=42n
meas tran s1_r4 when s1d=0 rise=4 td=42n
meas tran s1_r5 when s1d=0 rise=5 td=42n
meas tran s1_r6 when s1d=0 rise=6 td=42n
meas tran s1_r7 when s1d=0 rise=7 td=42n
meas tran s1_r8 when s1d=0 rise=8 td=42n
meas tran s1_r9 when s1d=0 rise=9 td=42n
meas tran s1_f1 when s1d=0 fall=1 td=$&s1_r1
meas tran s1_f2 when s1d=0 fall=2 td=$&s1_r1
meas tran s1_f3 when s1d=0 fall=3 td=$&s1_r1
meas tran s1_f4 when s1d=0 fall=4 td=$&s1_r1
meas tran s1_f5 when s1d=0 fall=5 td=$&s1_r1
meas tran s1_f6 when s1d=0 fall=6 td=$&s1_r1
meas tran s1_f7 when s1d=0 fall=7 td=$&s1_r1
meas tran s1_f8 when s1d=0 fall=8 td=$&s1_r1
let s1_hi = ((s1_f1 - s1_r1) + (s1_f2 - s1_r2) + (s1_f3 - s1_r3) + (s1_f4 - s1_r4) + (s1_f5 - s1_r5) + (s1_f6 - s1_r6) + (s1_f7 - s1_r7) + (s1_f8 - s1_r8))/(s1_r9 - s1_r1)
meas tran s2_r1 when s2d=0 rise=1 td=42n
meas tran s2_r2 when s2d=0 rise=2 td=42n
meas tran s2_r3 when s2d=0 rise=3 td=42n
meas tran s2_r4 when s2d=0 rise=4 td=42n
meas tran s2_r5 when s2d=0 rise=5 td=42n
meas tran s2_r6 when s2d=0 rise=6 td=42n
meas tran s2_r7 when s2d=0 rise=7 td=42n
meas tran s2_r8 when s2d=0 rise=8 td=42n
meas tran s2_r9 when s2d=0 rise=9 td=42n
meas tran s2_f1 when s2d=0 fall=1 td=$&s2_r1
meas tran s2_f2 when s2d=0 fall=2 td=$&s2_r1
meas tran s2_f3 when s2d=0 fall=3 td=$&s2_r1
meas tran s2_f4 when s2d=0 fall=4 td=$&s2_r1
meas tran s2_f5 when s2d=0 fall=5 td=$&s2_r1
meas tran s2_f6 when s2d=0 fall=6 td=$&s2_r1
meas tran s2_f7 when s2d=0 fall=7 td=$&s2_r1
meas tran s2_f8 when s2d=0 fall=8 td=$&s2_r1
let s2_hi = ((s2_f1 - s2_r1) + (s2_f2 - s2_r2) + (s2_f3 - s2_r3) + (s2_f4 - s2_r4) + (s2_f5 - s2_r5) + (s2_f6 - s2_r6) + (s2_f7 - s2_r7) + (s2_f8 - s2_r8))/(s2_r9 - s2_r1)
meas tran ir avg i(vir) from=$&w2_r1 to=$&w2_r9
meas tran vb2 avg v(ibrd) from=$&w2_r1 to=$&w2_r9
meas tran vb1 avg v(ibrd) from=$&w1_r1 to=$&w1_r9
*
* --- figures ---
let duty_pct = w2_hi*100
let swing_mvppd = w2_pp*1e3
let a4_duty_pct = a_hi*100
let s1_duty_pct = s1_hi*100
let s2_duty_pct = s2_hi*100
let dduty_pct = (w2_hi - w1_hi)*100
let dswing_mvppd = (w2_pp - w1_pp)*1e3
let period_ps = (w2_r9 - w2_r1)/8*1e12
let ibdrv_ua = ir*1e6
let dvbias_uv = (vb2 - vb1)*1e6
print period_ps dduty_pct dswing_mvppd dvbias_uv ibdrv_ua
print a4_duty_pct s1_duty_pct s2_duty_pct
* a window not at 250 ps (A not dividing) or not settled fails a measure on purpose: the run is void
* (gt/lt/or: ngspice reads < and > in a let as redirections)
let badrun = (abs(period_ps/250 - 1) gt 1e-3) or (abs(dduty_pct) gt 0.02) or (abs(dswing_mvppd) gt 1)
if badrun
  echo "duty bench: window 2 not at 250 ps, or windows 1 and 2 differ by more than 0.02 % or 1 mV: run void"
  meas tran duty_unsettled find drvd at=1
  let void = duty_unsettled * 1
else
  print duty_pct swing_mvppd
end
.endc
.end
