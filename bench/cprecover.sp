* cprecover: charge pump + loop filter. Currents at VDD/2 for T = 0 and 15, UP/DN mismatch at VCTRL = 0.30,
* VDD/2 and VDD - 0.30 (VCTRL forced by a source, .op), UP current at VCTRL = 0 and DN current at VCTRL = VDD
* against their values at VDD/2, and the time to recover VCTRL from a rail to VDD/2 with 1 ns UP (DN) pulses
* every 4 ns, the PFD's duty far from lock (VCTRL between pulses, i.e. C1, back at VDD/2). Signoff supplies models, temperature and .param vdd.
.param pup=1 vini=0 tb=1
xcp up upb dn dnb vctrl ib t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp
xf vctrl 0 lpf
vdd vdd 0 {vdd}
* IBIAS from the bias block's IBCP (design review, L-6), as in the loop; the block's other outputs each into
* its block's own input diode (the oscillator's 4u/1u x2, divider A's 0.4u/0.13u, divider B's 1u/0.13u, the
* driver's 24u/0.5u x4), so that the bias block sits at the loop's operating point
xbias vdd 0 0 ib ibv iba ibb ibd bias
xdv ibv ibv 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ vco input diode
xda iba iba 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 $ cmldiv2 A input diode
xdb ibb ibb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 $ cmldiv2 B input diode
xdd ibd ibd 0 0 sg13_lv_nmos w=24u l=0.5u ng=4 $ clkdrv input diode
* UP (DN) pulses: 1 ns wide at half height (50 ps edges) every 4 ns from 2 ns; pup = 1 pulses UP, pup = 0 DN
vup up 0 dc 0 pulse(0 {vdd*pup} 2n 50p 50p 0.95n 4n)
vupb upb 0 dc {vdd} pulse({vdd} {vdd*(1-pup)} 2n 50p 50p 0.95n 4n)
vdn dn 0 dc 0 pulse(0 {vdd*(1-pup)} 2n 50p 50p 0.95n 4n)
vdnb dnb 0 dc {vdd} pulse({vdd} {vdd*pup} 2n 50p 50p 0.95n 4n)
vt0 t0 0 {vdd*tb}
vt1 t1 0 {vdd*tb}
vt2 t2 0 {vdd*tb}
vt3 t3 0 {vdd*tb}
ven en 0 {vdd}
vcl clamp 0 0
vcs0 cs0 0 0
vcs1 cs1 0 0
* forcing source for the DC figures: 1 Tohm (1 pA/V) in the transient, 1 mohm for .op
vf vfo 0 {vdd/2}
rf vfo vctrl 1e12
.ic v(vctrl)={vini} v(xf.vz)={vini}
.control
set noaskquit
op
setplot const
let vd = op1.v(vdd)
let vh = vd/2
let vlo = 0.30
let vhi = vd - 0.30
* ---- DC figures, T = 0 (k = 0) and T = 15 (k = 1) --------------------------------------------------
let iupm = vector(6)
let idnm = vector(6)
let netm = vector(6)
let iupr = vector(2)
let idnr = vector(2)
let iuph = vector(2)
let idnh = vector(2)
let vset = vector(3)
let vset[0] = vlo
let vset[1] = vh
let vset[2] = vhi
alter rf = 1e-3
let k = 0
while k < 2
  let tv = k*vd
  alter vt0 dc = $&tv
  alter vt1 dc = $&tv
  alter vt2 dc = $&tv
  alter vt3 dc = $&tv
  let j = 0
  while j < 3
    let vv = vset[j]
    alter vf dc = $&vv
    alter vup dc = $&vd
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vd
    op
    let const.iupm[3*k+j] = i(vf)
    alter vup dc = 0
    alter vupb dc = $&vd
    alter vdn dc = $&vd
    alter vdnb dc = 0
    op
    let const.idnm[3*k+j] = -i(vf)
    alter vup dc = $&vd
    alter vupb dc = 0
    op
    let const.netm[3*k+j] = i(vf)
    setplot const
    let j = j + 1
  end
  * UP alone at VCTRL = 0, DN alone at VCTRL = VDD (the rails)
  alter vf dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vd
  op
  let const.iupr[k] = i(vf)
  alter vf dc = $&vd
  alter vup dc = 0
  alter vupb dc = $&vd
  alter vdn dc = $&vd
  alter vdnb dc = 0
  op
  let const.idnr[k] = -i(vf)
  setplot const
  let iuph[k] = iupm[3*k+1]
  let idnh[k] = idnm[3*k+1]
  let k = k + 1
end
let mm = 100*netm/(0.5*(iupm+idnm))
let iup_t0_ua = 1e6*iuph[0]
let idn_t0_ua = 1e6*idnh[0]
let iup_t15_ua = 1e6*iuph[1]
let idn_t15_ua = 1e6*idnh[1]
echo "iup_t0_ua = $&iup_t0_ua"
echo "idn_t0_ua = $&idn_t0_ua"
echo "iup_t15_ua = $&iup_t15_ua"
echo "idn_t15_ua = $&idn_t15_ua"
* mismatch (Iup - Idn) / mean, in %: the larger of T = 0 and T = 15 at each point, and each one
let mlo = mm[0]
let mmid = mm[1]
let mhi = mm[2]
if abs(mm[3]) > abs(mlo)
  let mlo = mm[3]
end
if abs(mm[4]) > abs(mmid)
  let mmid = mm[4]
end
if abs(mm[5]) > abs(mhi)
  let mhi = mm[5]
end
echo "mm_lo_pct = $&mlo"
echo "mm_mid_pct = $&mmid"
echo "mm_hi_pct = $&mhi"
let m0 = mm[0]
let m1 = mm[1]
let m2 = mm[2]
let m3 = mm[3]
let m4 = mm[4]
let m5 = mm[5]
echo "mm_lo_t0_pct = $&m0"
echo "mm_mid_t0_pct = $&m1"
echo "mm_hi_t0_pct = $&m2"
echo "mm_lo_t15_pct = $&m3"
echo "mm_mid_t15_pct = $&m4"
echo "mm_hi_t15_pct = $&m5"
* rail currents against VDD/2, the worse of the two trim ends
let ru = 100*iupr/iuph
let rd = 100*idnr/idnh
let iup_rail_pct = ru[0]
let idn_rail_pct = rd[0]
if ru[1] < iup_rail_pct
  let iup_rail_pct = ru[1]
end
if rd[1] < idn_rail_pct
  let idn_rail_pct = rd[1]
end
echo "iup_rail_pct = $&iup_rail_pct"
echo "idn_rail_pct = $&idn_rail_pct"
* ---- recovery from the rails at T = 0, the slowest trim (T = 15 recovers in 0.4 to 0.8 us: runs/cp-spe2.md;
* no longer run in CI, for its time, runs/ci-cost.md) ------------------------------------------------------
* VCTRL rides I x R1 above C1 during each pulse and returns to C1's voltage between pulses, so the time at which
* VCTRL is back at VDD/2 with the pump idle is the time at which C1 (xf.vz) crosses VDD/2.
let rec = vector(2)
let r = 0
while r < 2
  if r = 0
    alterparam pup = 1
    alterparam vini = 0
    alterparam tb = 0
  end
  if r = 1
    alterparam pup = 0
    alterparam vini = $&vd
    alterparam tb = 0
  end
  reset
  * each run stops where C1 crosses VDD/2; the time limit only bounds a pump that does not recover
  if r = 0
    stop when v(xf.vz) > $&const.vh
  else
    stop when v(xf.vz) < $&const.vh
  end
  tran 100p 5u 0 400p
  delete all
  * one measure name a run (trec0, trec1), so that a failed measure cannot carry an earlier run's value
  if r = 0
    meas tran trec$&const.r when v(xf.vz)=$&const.vh rise=1
  else
    meas tran trec$&const.r when v(xf.vz)=$&const.vh fall=1
  end
  let const.rec[const.r] = trec$&const.r
  setplot const
  let r = r + 1
end
let recover_lo_us = 1e6*rec[0]
let recover_hi_us = 1e6*rec[1]
echo "recover_lo_us = $&recover_lo_us"
echo "recover_hi_us = $&recover_hi_us"
.endc
.end
