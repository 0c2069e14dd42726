* cpclamp: charge pump clamp into the loop filter. EN = 0, CLAMP = 1; for CSEL = 00 (VMID), 01 (VMID - 0.15 V)
* and 10 (VMID + 0.15 V), VCTRL and C1 start at 0.1 V and at 1.1 V; prints each settled level, its error against
* VDD/2 + {-0.15, 0, +0.15} V and against the ladder's own ratio (3/8, 1/2, 5/8 of VDD), and the worst time to
* stay within 2 mV of the settled level. Signoff supplies models, temperature and .param vdd.
.param c0=0 c1=0 vini=0.1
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
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
ven en 0 0
vcl clamp 0 {vdd}
vcs0 cs0 0 {vdd*c0}
vcs1 cs1 0 {vdd*c1}
.ic v(vctrl)={vini} v(xf.vz)={vini}
.control
set noaskquit
op
setplot const
let vd = op1.v(vdd)
let lev = vector(6)
let tset = vector(6)
let r = 0
while r < 6
  if r = 0
    alterparam c0 = 0
    alterparam c1 = 0
    alterparam vini = 0.1
  end
  if r = 1
    alterparam vini = 1.1
  end
  if r = 2
    alterparam c0 = 1
    alterparam c1 = 0
    alterparam vini = 0.1
  end
  if r = 3
    alterparam vini = 1.1
  end
  if r = 4
    alterparam c0 = 0
    alterparam c1 = 1
    alterparam vini = 0.1
  end
  if r = 5
    alterparam vini = 1.1
  end
  reset
  tran 2n 6u 0 5n
  let vc = v(vctrl)
  let n = length(vc)
  let vfin = vc[n-1]
  let err = abs(vc - vfin)
  let i = n - 1
  while err[i] < 2e-3
    let i = i - 1
    if i < 1
      break
    end
  end
  let const.lev[const.r] = vfin
  let const.tset[const.r] = time[i]
  setplot const
  let r = r + 1
end
let clamp_mid_v = 0.5*(lev[0] + lev[1])
let clamp_lo_v = 0.5*(lev[2] + lev[3])
let clamp_hi_v = 0.5*(lev[4] + lev[5])
echo "clamp_mid_v = $&clamp_mid_v"
echo "clamp_lo_v = $&clamp_lo_v"
echo "clamp_hi_v = $&clamp_hi_v"
* level against VDD/2 + {-0.15, 0, +0.15} V (the worse of the two starts)
let e = vector(6)
let e[0] = 1e3*(lev[0] - vd/2)
let e[1] = 1e3*(lev[1] - vd/2)
let e[2] = 1e3*(lev[2] - vd/2 + 0.15)
let e[3] = 1e3*(lev[3] - vd/2 + 0.15)
let e[4] = 1e3*(lev[4] - vd/2 - 0.15)
let e[5] = 1e3*(lev[5] - vd/2 - 0.15)
let clamp_mid_err_mv = e[0]
if abs(e[1]) > abs(e[0])
  let clamp_mid_err_mv = e[1]
end
let clamp_lo_err_mv = e[2]
if abs(e[3]) > abs(e[2])
  let clamp_lo_err_mv = e[3]
end
let clamp_hi_err_mv = e[4]
if abs(e[5]) > abs(e[4])
  let clamp_hi_err_mv = e[5]
end
echo "clamp_mid_err_mv = $&clamp_mid_err_mv"
echo "clamp_lo_err_mv = $&clamp_lo_err_mv"
echo "clamp_hi_err_mv = $&clamp_hi_err_mv"
* level against the ladder's ideal ratio: 4/8, 3/8, 5/8 of VDD
let g = vector(6)
let g[0] = 1e3*(lev[0] - vd*4/8)
let g[1] = 1e3*(lev[1] - vd*4/8)
let g[2] = 1e3*(lev[2] - vd*3/8)
let g[3] = 1e3*(lev[3] - vd*3/8)
let g[4] = 1e3*(lev[4] - vd*5/8)
let g[5] = 1e3*(lev[5] - vd*5/8)
let clamp_mid_lad_mv = g[0]
if abs(g[1]) > abs(g[0])
  let clamp_mid_lad_mv = g[1]
end
let clamp_lo_lad_mv = g[2]
if abs(g[3]) > abs(g[2])
  let clamp_lo_lad_mv = g[3]
end
let clamp_hi_lad_mv = g[4]
if abs(g[5]) > abs(g[4])
  let clamp_hi_lad_mv = g[5]
end
echo "clamp_mid_lad_mv = $&clamp_mid_lad_mv"
echo "clamp_lo_lad_mv = $&clamp_lo_lad_mv"
echo "clamp_hi_lad_mv = $&clamp_hi_lad_mv"
let clamp_settle_us = 1e6*vecmax(tset)
echo "clamp_settle_us = $&clamp_settle_us"
.endc
.end
