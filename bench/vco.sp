* vco bench: band codes 0..15 at VCTRL = 0.30 V and VDD - 0.30 V, read from a settled oscillator
* signoff supplies models, temperature, .param vdd and the cells. The oscillator (vco + coil, cmldiv2 A as
* the tank's load) runs on the real `bias` block (design review, L-6).
* Two transients a corner, one for each VCTRL, each from a true operating point (design review, S-6: one
* transient a point cost 34 x 32 ns, each discarding 20 ns). In each, the oscillator keeps running while
* the band code steps up 0, 1, .., 15 (bits from PWL sources, 100 ps edges), so that every point after
* the first starts from the point before it, running and settled, and no point is simulated twice.
* Band 0 starts from the running state (the tank at its running common mode and the tail node at its
* running value, by .ic, taken from band 0's own settled points, so that the couplings throw little
* charge onto the varactor taps and the tail gate; a 4 mA x 100 ps kick across the tank brings the swing
* near its final value) and waits tw0; each later code waits tsJ after its switch (below). Then two
* windows of tw each (20 periods at 8 GHz). runs/ci-cost-vco.md gives the settling after each switch and
* the figures against the bench of 32 ns points at tt, ss and ff (every band within 0.33 MHz, inside the
* bench's own 0.5 MHz); 468 ns of transient a corner against 1088, 39 to 40 % of that bench's CPU time.
* Each point's differential output over both windows goes to vco_b<NN>_<lo|hi>.dat for
* `meas/build/keelo_meas vco`, which measures the second window and refuses a point whose windows differ
* by more than 0.5 MHz or whose differential peak is under 300 mV.
* Printed for each point: fq_..._ghz (np periods from the second window's start; np fits the window down
* to 6.4 GHz), dfw_..._mhz (that frequency minus the first window's, np periods each), vpk_..._mv
* (differential peak in the second window), vcm_..._mv (the tank's running common mode), idd_..._ma (the
* oscillator's own supply). A point with no oscillation fails its measures; one not settled (|dfw| >
* 0.5 MHz) or under 300 mV of peak fails a measure on purpose, so the run is void as well.

* schedule: the settle of each code is set by the largest bit that turns on at its switch (an on bit's
* plates fall from VDD to 0 V through their 10.5 kohm, and its switch conducts only as they fall; the
* runs probe_tt and probe_ss of runs/ci-cost-vco.md give the frequency 1 to 16 ns after each switch).
* Band 0 waits tw0 from the kick, code k waits tsJ after its switch (J = the lowest set bit of k), then
* two windows of tw each
.param tw0 = 24n
.param tw = 2.5n
* bit 0 alone turns on (odd codes): within 0.1 MHz of its final value 4 ns after the switch at ss
* (3 ns at tt)
.param ts0 = 4n
* bit 1 turns on (codes 2, 6, 10, 14): at ss 0.7 MHz off at 5 to 7 ns, 0.1 MHz at 8 to 10 ns
.param ts1 = 8n
* bit 2 turns on (codes 4, 12): at ss 0.4 to 0.6 MHz off at 12 to 14 ns, time constant about 2.5 ns;
* bit 3's settle (26 ns) so that a bank with bits 2 and 3 swapped (the architecture's planted fault 1: the
* 8-LSB bit turns on here) still reads settled and its band_overlap is measured, not voided: at 20 ns the
* swapped bank's code 4 read 0.58 MHz between its windows at ss, VDD - 0.30 V, and voided the run
* (2026-12-24, signoff's fault check on commit c6b8d54's files)
.param ts2 = 26n
* bit 3 turns on (code 8): at ss 4 to 8 MHz off at 12 to 14 ns, time constant about 3.6 ns
.param ts3 = 26n
* code k runs from Tk to T(k+1) (T0 = 0): its windows are the last 2 tw of that span
.param p0 = {ts0 + 2*tw}
.param p1 = {ts1 + 2*tw}
.param p2 = {ts2 + 2*tw}
.param p3 = {ts3 + 2*tw}
.param T1 = {tw0 + 2*tw}
.param T2 = {T1 + p0}
.param T3 = {T2 + p1}
.param T4 = {T3 + p0}
.param T5 = {T4 + p2}
.param T6 = {T5 + p0}
.param T7 = {T6 + p1}
.param T8 = {T7 + p0}
.param T9 = {T8 + p3}
.param T10 = {T9 + p0}
.param T11 = {T10 + p1}
.param T12 = {T11 + p0}
.param T13 = {T12 + p2}
.param T14 = {T13 + p0}
.param T15 = {T14 + p1}
.param T16 = {T15 + p0}
* each code's end for the windows in .control
.csparam twc = {tw}
.csparam tw0c = {tw0}
.csparam te00 = {T1}
.csparam te01 = {T2}
.csparam te02 = {T3}
.csparam te03 = {T4}
.csparam te04 = {T5}
.csparam te05 = {T6}
.csparam te06 = {T7}
.csparam te07 = {T8}
.csparam te08 = {T9}
.csparam te09 = {T10}
.csparam te10 = {T11}
.csparam te11 = {T12}
.csparam te12 = {T13}
.csparam te13 = {T14}
.csparam te14 = {T15}
.csparam te15 = {T16}

* running state of band 0 for the .ic, per corner (ss 1.14 V, tt 1.2 V, ff 1.26 V) and per side (hi = 0
* at VCTRL 0.30 V, 1 at VDD - 0.30 V): tank common mode and tail node averaged over the second window of
* band 0 in the bench of 32 ns points (runs/ci-cost-vco.md, runs before_tt, before_ss, before_ff)
.param hi = 0
.param vcml = {vdd < 1.17 ? 0.42655 : (vdd > 1.23 ? 0.43586 : 0.42954)}
.param vcmh = {vdd < 1.17 ? 0.43259 : (vdd > 1.23 ? 0.44666 : 0.43932)}
.param vtl = {vdd < 1.17 ? 0.89728 : (vdd > 1.23 ? 0.90831 : 0.90257)}
.param vth = {vdd < 1.17 ? 0.90277 : (vdd > 1.23 ? 0.92610 : 0.91713)}
.param vcm0 = {hi > 0.5 ? vcmh : vcml}
.param vt0 = {hi > 0.5 ? vth : vtl}

* supplies: oscillator, divider and bias apart, so that the oscillator's own current is printed
Vvco vddo 0 dc {vdd}
Vdiv vddd 0 dc {vdd}
Vbias vddb 0 dc {vdd}
* control voltage (set by the loop below)
Vctl vctrl 0 dc 0.3
* band bits: code k from Tk; 100 ps edges
Vb0 b0 0 pwl(0 0 {T1} 0 {T1 + 100p} {vdd} {T2} {vdd} {T2 + 100p} 0 {T3} 0 {T3 + 100p} {vdd}
+ {T4} {vdd} {T4 + 100p} 0 {T5} 0 {T5 + 100p} {vdd} {T6} {vdd} {T6 + 100p} 0 {T7} 0 {T7 + 100p} {vdd}
+ {T8} {vdd} {T8 + 100p} 0 {T9} 0 {T9 + 100p} {vdd} {T10} {vdd} {T10 + 100p} 0
+ {T11} 0 {T11 + 100p} {vdd} {T12} {vdd} {T12 + 100p} 0 {T13} 0 {T13 + 100p} {vdd}
+ {T14} {vdd} {T14 + 100p} 0 {T15} 0 {T15 + 100p} {vdd})
Vb1 b1 0 pwl(0 0 {T2} 0 {T2 + 100p} {vdd} {T4} {vdd} {T4 + 100p} 0 {T6} 0 {T6 + 100p} {vdd}
+ {T8} {vdd} {T8 + 100p} 0 {T10} 0 {T10 + 100p} {vdd} {T12} {vdd} {T12 + 100p} 0
+ {T14} 0 {T14 + 100p} {vdd})
Vb2 b2 0 pwl(0 0 {T4} 0 {T4 + 100p} {vdd} {T8} {vdd} {T8 + 100p} 0 {T12} 0 {T12 + 100p} {vdd})
Vb3 b3 0 pwl(0 0 {T8} 0 {T8 + 100p} {vdd})

* bias block: IBVCO to the oscillator, IBDA to the divider; its other outputs into receiver-like diodes
* (as in the bias bench: 10 uA per 2u/1u unit)
xbias vddb 0 0 ibcp ibv ibd ibdb ibdrv bias
XLCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u m=2
XLDB ibdb ibdb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLDR ibdrv ibdrv 0 0 sg13_lv_nmos w=2u l=1u m=10

xvco outp outn vctrl b0 b1 b2 b3 ibv vddo vddo 0 vco
xcoil outp outn 0 coil
* the tank's only load: the first CML divide-by-two (AC-coupled inside the cell)
xdiv outp outn qp qn ibd vddd 0 cmldiv2

* start kick: 0.4 pC across the tank, close to the final amplitude
Ik outp outn pulse(0 4m 0 10p 10p 100p 1)
* running state: the tank's common mode and the tail node (the kick is the only differential start)
.ic v(outp)={vcm0} v(outn)={vcm0} v(xvco.t)={vt0}

.options method=trap

.control
set wr_singlescale
set wr_vecnames
set sides = ( lo hi )
let vlo = 0.3
let vhi = @vvco[dc] - 0.3
* periods counted in each window: np + 1 rising crossings fit a window down to 6.4 GHz
let nr = floor(twc * 6.4e9)
let np = nr - 1
let tstop = te15
save v(outp) v(outn) v(xvco.t) i(vvco)
foreach k 1 2
  set side = $sides[$k]
  if $k eq 2
    alterparam hi = 1
    reset
    save v(outp) v(outn) v(xvco.t) i(vvco)
  end
  alter vctl dc = vlo + ($k - 1) * (vhi - vlo)
  * 2.5 ps steps (50 a cycle at 8 GHz); nothing kept before band 0's first window
  tran 2.5p $&tstop $&tw0c 2.5p
  set tplot = $curplot
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    * point nn's windows: [te - 2 tw, te - tw] and [te - tw, te], te = the end of code nn
    let te = te{$nn}
    let wa = te - 2 * twc
    let wb = te - twc
    * the file: both windows (keelo_meas splits it at its middle)
    let na = floor(mean(time lt wa) * length(time) + 0.5)
    let ne = floor(mean(time le te) * length(time) + 0.5) - 1
    let tcut = time[na,ne]
    let vcut = vd[na,ne]
    setplot new
    set nplot = $curplot
    let time = {$tplot}.tcut
    let vd = {$tplot}.vcut
    setscale time
    wrdata vco_b{$nn}_{$side}.dat vd
    setplot $tplot
    destroy $nplot
    meas tran ta_b{$nn}_{$side}_s trig vd val=0 rise=1 td=$&wa targ vd val=0 rise=$&nr td=$&wa
    meas tran tb_b{$nn}_{$side}_s trig vd val=0 rise=1 td=$&wb targ vd val=0 rise=$&nr td=$&wb
    meas tran pk_b{$nn}_{$side}_v max vd from=$&wb to=$&te
    meas tran mn_b{$nn}_{$side}_v min vd from=$&wb to=$&te
    meas tran cm_b{$nn}_{$side}_v avg vcm from=$&wb to=$&te
    meas tran vt_b{$nn}_{$side}_v avg v(xvco.t) from=$&wb to=$&te
    meas tran id_b{$nn}_{$side}_a avg i(vvco) from=$&wb to=$&te
    let fq_b{$nn}_{$side}_ghz = np / tb_b{$nn}_{$side}_s / 1e9
    let dfw_b{$nn}_{$side}_mhz = (np / tb_b{$nn}_{$side}_s - np / ta_b{$nn}_{$side}_s) / 1e6
    let vpk_b{$nn}_{$side}_mv = max(pk_b{$nn}_{$side}_v, -mn_b{$nn}_{$side}_v) * 1e3
    let vcm_b{$nn}_{$side}_mv = cm_b{$nn}_{$side}_v * 1e3
    let idd_b{$nn}_{$side}_ma = -id_b{$nn}_{$side}_a * 1e3
    print fq_b{$nn}_{$side}_ghz dfw_b{$nn}_{$side}_mhz vpk_b{$nn}_{$side}_mv vcm_b{$nn}_{$side}_mv idd_b{$nn}_{$side}_ma
    * a point not settled or with too little swing fails a measure on purpose (the run is void)
    * (gt/lt/or: ngspice reads < and > in a let as redirections; braces are not expanded in an if)
    let badpt = (abs(dfw_b{$nn}_{$side}_mhz) gt 0.5) or (vpk_b{$nn}_{$side}_mv lt 300)
    if badpt
      echo "vco bench: point b$nn $side not settled or under 300 mV of differential peak"
      meas tran unsettled find vd at=1
      let void = unsettled * 1
    end
  end
  destroy all
end
.endc
.end
