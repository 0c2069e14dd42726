* vco bench: band codes 0..15 at VCTRL = 0.30 V and VDD - 0.30 V, read from a settled oscillator
* signoff supplies models, temperature, .param vdd and the cells. The oscillator (vco + coil, cmldiv2 A as
* the tank's load) runs on the real `bias` block (design review, L-6). Each point starts close to the
* running state (the tank at its running common mode and the tail node at its running value, by .ic, so
* that the couplings throw no charge onto the varactor taps and the tail gate; a 4 mA x 100 ps kick
* across the tank brings the swing near its final value), waits 20 ns and keeps two windows of 6 ns
* (from this start the windows agree within 0.08 MHz at tt and ff and 0.28 MHz at ss; band 7 reads within
* 0.03 MHz of a 600 ns run from the operating point at tt: runs/vco-bands.md, runs/vco-settle.md; from a
* cold start the oscillator needs 38 to 92 ns). The differential output over both windows
* goes to vco_b<NN>_<lo|hi>.dat for `meas/build/keelo_meas vco`, which measures the second window and
* refuses a point whose windows differ by more than 0.5 MHz or whose differential peak is under 300 mV.
* Printed for each point: fq_..._ghz (39 periods from the second window's start), dfw_..._mhz (that
* frequency minus the first window's, 39 periods each), vpk_..._mv (differential peak in the second
* window), vcm_..._mv (the tank's running common mode), idd_..._ma (the oscillator's own supply). A point
* with no oscillation fails its measures; one not settled (|dfw| > 0.5 MHz) or under 300 mV of peak fails
* a measure on purpose, so the run is void as well.

* running state for the first point's .ic (the warm-up's; every later point takes the one before it):
* tank common mode and tail node per corner (ss 1.14 V, tt 1.2 V, ff 1.26 V) from the settled runs of
* runs/vco-settle.md, band 7 at VCTRL = VDD/2 (ss, ff) and at 0.668 V (tt)
.param vcm0 = {vdd < 1.17 ? 0.4236 : (vdd > 1.23 ? 0.4319 : 0.4245)}
.param vt0 = {vdd < 1.17 ? 0.9002 : (vdd > 1.23 ? 0.9003 : 0.8950)}

* supplies: oscillator, divider and bias apart, so that the oscillator's own current is printed
Vvco vddo 0 dc {vdd}
Vdiv vddd 0 dc {vdd}
Vbias vddb 0 dc {vdd}
* control voltage and band bits (set by the loop below)
Vctl vctrl 0 dc 0.3
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0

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
* each point: wait tw = 20 ns, then two windows of 6 ns (first from 20 ns, second from 26 ns, run to
* 32 ns; only the windows are kept); the deck's own frequencies count 39 periods (40 rising crossings) from
* each window's start, which fits a window down to 6.6 GHz.
* Presets: each point starts from the common mode and tail node that the point before it (the next lower
* band code at the same VCTRL) measured in its second window (alterparam vcm0, vt0 and reset); the sweep
* runs the codes at one VCTRL, then at the other, and a warm-up point (code 99: band 0, nothing written or
* printed) opens each VCTRL, so that band 0 too starts from measured values.
foreach k 1 2
  set side = $sides[$k]
  let vc = vlo + ($k - 1) * (vhi - vlo)
  foreach nn 99 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    if $nn eq 99
      let code = 0
    else
      let code = $nn
    end
    if $k eq 2 | $nn ne 99
      alterparam vcm0 = $cmp
      alterparam vt0 = $vtp
      reset
    end
    alter vctl dc = vc
    alter vb0 dc = (code - 2*floor(code/2)) * @vvco[dc]
    alter vb1 dc = (floor(code/2) - 2*floor(code/4)) * @vvco[dc]
    alter vb2 dc = (floor(code/4) - 2*floor(code/8)) * @vvco[dc]
    alter vb3 dc = floor(code/8) * @vvco[dc]
    tran 2.5p 32n 20n 2.5p
    let vd = v(outp) - v(outn)
    let vcm = (v(outp) + v(outn)) / 2
    meas tran cm_b{$nn}_{$side}_v avg vcm from=26n
    meas tran vt_b{$nn}_{$side}_v avg v(xvco.t) from=26n
    let cmnow = cm_b{$nn}_{$side}_v
    let vtnow = vt_b{$nn}_{$side}_v
    set cmp = "$&cmnow"
    set vtp = "$&vtnow"
    if $nn ne 99
      wrdata vco_b{$nn}_{$side}.dat v(outp)-v(outn)
      meas tran ta_b{$nn}_{$side}_s trig vd val=0 rise=1 td=20n targ vd val=0 rise=40 td=20n
      meas tran tb_b{$nn}_{$side}_s trig vd val=0 rise=1 td=26n targ vd val=0 rise=40 td=26n
      meas tran pk_b{$nn}_{$side}_v max vd from=26n
      meas tran mn_b{$nn}_{$side}_v min vd from=26n
      meas tran id_b{$nn}_{$side}_a avg i(vvco) from=26n
      let fq_b{$nn}_{$side}_ghz = 39 / tb_b{$nn}_{$side}_s / 1e9
      let dfw_b{$nn}_{$side}_mhz = (39 / tb_b{$nn}_{$side}_s - 39 / ta_b{$nn}_{$side}_s) / 1e6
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
end
.endc
.end
