* vco bench: band codes 0..15 at VCTRL = 0.30 V and VDD - 0.30 V, oscillator with its coil and cmldiv2 A as load
* signoff supplies models, temperature, .param vdd and the cells. Each point: a 4 mA x 100 ps current kick
* across the tank, then 8 ns of trap transient at 2.5 ps steps (50 a cycle at 8 GHz); the differential
* output goes to vco_b<NN>_<lo|hi>.dat for `meas/build/keelo_meas vco` (zero crossings of the second half),
* and a quick frequency over 20 cycles from the 30th rising crossing is printed as fq_b<NN>_<lo|hi>_ghz,
* with the differential peak vpk_..._mv and the oscillator's own supply current idd_..._ma.

* supplies: oscillator, divider and bias currents apart, so that the oscillator's own current is printed
Vvco vddo 0 dc {vdd}
Vdiv vddd 0 dc {vdd}
Vbias vddb 0 dc {vdd}
* control voltage and band bits (set by the loop below)
Vctl vctrl 0 dc 0.3
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
* bias: 50 uA sourced into each IBIAS, as the bias block does
Ibv vddb ibv dc 50u
Ibd vddb ibd dc 50u
* 10 Mohm: a DC path for Ibd should cmldiv2 be an empty placeholder again; it takes 0.1 % of the bias
Rbd ibd 0 10meg

xvco outp outn vctrl b0 b1 b2 b3 ibv vddo vddo 0 vco
xcoil outp outn 0 coil
* the tank's only load: the first CML divide-by-two (AC-coupled inside the cell)
xdiv outp outn qp qn ibd vddd 0 cmldiv2

* start kick: 0.4 pC across the tank, close to the final amplitude
Ik outp outn pulse(0 4m 0 10p 10p 100p 1)

.options method=trap

.control
set wr_singlescale
set wr_vecnames
set sides = ( lo hi )
let vlo = 0.3
let vhi = @vvco[dc] - 0.3
foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $nn
  alter vb0 dc = (code - 2*floor(code/2)) * @vvco[dc]
  alter vb1 dc = (floor(code/2) - 2*floor(code/4)) * @vvco[dc]
  alter vb2 dc = (floor(code/4) - 2*floor(code/8)) * @vvco[dc]
  alter vb3 dc = floor(code/8) * @vvco[dc]
  foreach k 1 2
    set side = $sides[$k]
    let vc = vlo + ($k - 1) * (vhi - vlo)
    alter vctl dc = vc
    tran 2.5p 8n 0 2.5p
    wrdata vco_b{$nn}_{$side}.dat v(outp)-v(outn)
    let vd = v(outp) - v(outn)
    meas tran tp_b{$nn}_{$side}_s trig vd val=0 rise=30 targ vd val=0 rise=50
    meas tran pk_b{$nn}_{$side}_v max vd from=4n
    meas tran id_b{$nn}_{$side}_a avg i(vvco) from=4n
    let fq_b{$nn}_{$side}_ghz = 20 / tp_b{$nn}_{$side}_s / 1e9
    let vpk_b{$nn}_{$side}_mv = pk_b{$nn}_{$side}_v * 1e3
    let idd_b{$nn}_{$side}_ma = -id_b{$nn}_{$side}_a * 1e3
    print fq_b{$nn}_{$side}_ghz vpk_b{$nn}_{$side}_mv idd_b{$nn}_{$side}_ma
    destroy all
  end
end
.endc
.end
