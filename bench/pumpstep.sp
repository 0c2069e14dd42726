* pumpstep: the pump's memory (design review, finding S-1). PFD (with its input buffers) + pump + loop filter
* on the real bias block, EN = 1, CLAMP = 0, VCTRL held by an ideal source through 1 mohm, at VCTRL = 0.30 V,
* VDD/2 and VDD - 0.30 V, each at T = 0 and T = 15 (six points, one operating point and one transient each).
* REF is a 250 MHz clock with 40 ps linear edges (0 to 100 %); FB is the same clock, in phase for the first
* NPRE cycles and 20 ps later from then on (a 20 ps lead step of REF, taken in FB's low phase, where both
* copies of FB are low). Q(k): the net charge of cycle k, the integral of the holding source's current from
* 1 ns before REF's edge k to 1 ns before edge k + 1 (bounds where the pump is idle).
*   drift: max over 5 <= k < NPRE of |Q(k) - Q(NPRE - 1)|, in fC: what the pulses' start leaves after 5 cycles
*   lag:   dQ(j) = Q(NPRE + j) - Q(NPRE - 1); max over 2 <= j < NPOST of |dQ(j) - dQ(end)| / |dQ(end)| x 100,
*          in %: the part of the step's charge change that arrives later than the second cycle after the step
*          (j = 0 is the step's first cycle, so the window starts at its third, as the row's text and the plan
*          say; it started at j = 3 up to issue 19: design review, third landing, note on pump_lag)
* Printed per point (lo, mid, hi = 0.30 V, VDD/2, VDD - 0.30 V; t0, t15) and the worst of the points run as
* drift_fc, lag_pct; icp_*_ua = dQ(end) / 20 ps; zq_*_ps = Q(NPRE - 1) / Icp, the zero-lead charge in ps of
* lead (static phase error is about minus that). PT = 0..5 runs one point (lo_t0, lo_t15, mid_t0, mid_t15,
* hi_t0, hi_t15), so that the sign-off runs the six points side by side (rows with at = {pt = [0..5]});
* PT = -1 runs all six in one session. NPRE = 40 cycles (160 ns) before the step, NPOST = 16 after it.
* Accuracy: trap damped toward backward Euler (xmu = 0.4), reltol 5e-4, chgtol 1e-17, 100 ps step limit, and a
* time point on every window bound (below): the pfdcp bench's integration (the record "pfdcp: the PFD-and-pump
* mismatch bench", sections 6 and 7: default tolerances err by more than the answer; plain trap throws single
* cycles off their neighbours, the damped trap does not), at reltol 5e-4 where pfdcp keeps 3e-4: this bench's
* rows are differences of charges within one run, and 5e-4 moved lag by at most 0.06 points and drift by at
* most 0.0035 fC against 3e-4 over the six points at tt and ss (0.84 of its CPU). The default reltol (1e-3)
* agreed at tt (0.30 V, T = 15) but read lag 4.94 % against 3.93 % at ss there (runs/pump-step.md). Plain trap at reltol 3e-4 read 3.97 % and
* 0.0294 fC there at about 0.7 of the time, but over all six points at ss it put single cycles 0.01 to 0.04 fC
* off their neighbours, and the drift row read 0.038 fC against 1e-4's 0.0296 on the same circuit
* (runs/cp-spe2.md). The damped trap at 3e-4 and 5e-4 against plain trap at 1e-4, point by point, with the
* cost of each: the record "CI cost: the big benches cut", section "pumpstep".
* Signoff supplies models, temperature and .param vdd.
.param tp=4n t0=2n edge=40p lead=20p npre=40 npost=16 pt=-1
.csparam pt_cs={pt}
.param tsw={t0 + (npre - 1)*tp + 3n}
.param tstop={t0 + (npre + npost)*tp - 1n}
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib ibv iba ibb ibd bias
* the bias block's other outputs each into its block's own input diode, as in cprecover and cpclamp
xdv ibv ibv 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ vco input diode
xda iba iba 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 $ cmldiv2 A input diode
xdb ibb ibb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 $ cmldiv2 B input diode
xdd ibd ibd 0 0 sg13_lv_nmos w=24u l=0.5u ng=4 $ clkdrv input diode
* REF rises through mid-supply at t0 + k tp; FB0 in phase, FB1 lead later; FB is FB0 before tsw, FB1 after
vref ref 0 pulse(0 {vdd} {t0 - edge/2} {edge} {edge} {tp/2 - edge} {tp})
vfb0 fb0 0 pulse(0 {vdd} {t0 - edge/2} {edge} {edge} {tp/2 - edge} {tp})
vfb1 fb1 0 pulse(0 {vdd} {t0 + lead - edge/2} {edge} {edge} {tp/2 - edge} {tp})
bfb fb 0 v = time < {tsw} ? v(fb0) : v(fb1)
* time points on every window bound (1 ns before each REF edge), so that no bound falls inside a step: a
* piecewise-linear source with each corner's time written out (t0 - 1n + k tp, k = 0 .. npre + npost; it must
* follow t0 = 2n, tp = 4n, npre + npost = 56), rising 10 ps at the bound and falling 2 ns later. With the
* periodic pulse that stood here, cycles 19 and 27 read 0.0005 to 0.005 fC off their neighbours in every run
* and at every tolerance, and the drift row took them; with the corners written out they read in line (the
* record "CI cost: the big benches cut", section "pumpstep")
vbp bp 0 pwl(
+ 1.00n 0 1.01n 1 3.01n 1 3.02n 0
+ 5.00n 0 5.01n 1 7.01n 1 7.02n 0
+ 9.00n 0 9.01n 1 11.01n 1 11.02n 0
+ 13.00n 0 13.01n 1 15.01n 1 15.02n 0
+ 17.00n 0 17.01n 1 19.01n 1 19.02n 0
+ 21.00n 0 21.01n 1 23.01n 1 23.02n 0
+ 25.00n 0 25.01n 1 27.01n 1 27.02n 0
+ 29.00n 0 29.01n 1 31.01n 1 31.02n 0
+ 33.00n 0 33.01n 1 35.01n 1 35.02n 0
+ 37.00n 0 37.01n 1 39.01n 1 39.02n 0
+ 41.00n 0 41.01n 1 43.01n 1 43.02n 0
+ 45.00n 0 45.01n 1 47.01n 1 47.02n 0
+ 49.00n 0 49.01n 1 51.01n 1 51.02n 0
+ 53.00n 0 53.01n 1 55.01n 1 55.02n 0
+ 57.00n 0 57.01n 1 59.01n 1 59.02n 0
+ 61.00n 0 61.01n 1 63.01n 1 63.02n 0
+ 65.00n 0 65.01n 1 67.01n 1 67.02n 0
+ 69.00n 0 69.01n 1 71.01n 1 71.02n 0
+ 73.00n 0 73.01n 1 75.01n 1 75.02n 0
+ 77.00n 0 77.01n 1 79.01n 1 79.02n 0
+ 81.00n 0 81.01n 1 83.01n 1 83.02n 0
+ 85.00n 0 85.01n 1 87.01n 1 87.02n 0
+ 89.00n 0 89.01n 1 91.01n 1 91.02n 0
+ 93.00n 0 93.01n 1 95.01n 1 95.02n 0
+ 97.00n 0 97.01n 1 99.01n 1 99.02n 0
+ 101.00n 0 101.01n 1 103.01n 1 103.02n 0
+ 105.00n 0 105.01n 1 107.01n 1 107.02n 0
+ 109.00n 0 109.01n 1 111.01n 1 111.02n 0
+ 113.00n 0 113.01n 1 115.01n 1 115.02n 0
+ 117.00n 0 117.01n 1 119.01n 1 119.02n 0
+ 121.00n 0 121.01n 1 123.01n 1 123.02n 0
+ 125.00n 0 125.01n 1 127.01n 1 127.02n 0
+ 129.00n 0 129.01n 1 131.01n 1 131.02n 0
+ 133.00n 0 133.01n 1 135.01n 1 135.02n 0
+ 137.00n 0 137.01n 1 139.01n 1 139.02n 0
+ 141.00n 0 141.01n 1 143.01n 1 143.02n 0
+ 145.00n 0 145.01n 1 147.01n 1 147.02n 0
+ 149.00n 0 149.01n 1 151.01n 1 151.02n 0
+ 153.00n 0 153.01n 1 155.01n 1 155.02n 0
+ 157.00n 0 157.01n 1 159.01n 1 159.02n 0
+ 161.00n 0 161.01n 1 163.01n 1 163.02n 0
+ 165.00n 0 165.01n 1 167.01n 1 167.02n 0
+ 169.00n 0 169.01n 1 171.01n 1 171.02n 0
+ 173.00n 0 173.01n 1 175.01n 1 175.02n 0
+ 177.00n 0 177.01n 1 179.01n 1 179.02n 0
+ 181.00n 0 181.01n 1 183.01n 1 183.02n 0
+ 185.00n 0 185.01n 1 187.01n 1 187.02n 0
+ 189.00n 0 189.01n 1 191.01n 1 191.02n 0
+ 193.00n 0 193.01n 1 195.01n 1 195.02n 0
+ 197.00n 0 197.01n 1 199.01n 1 199.02n 0
+ 201.00n 0 201.01n 1 203.01n 1 203.02n 0
+ 205.00n 0 205.01n 1 207.01n 1 207.02n 0
+ 209.00n 0 209.01n 1 211.01n 1 211.02n 0
+ 213.00n 0 213.01n 1 215.01n 1 215.02n 0
+ 217.00n 0 217.01n 1 219.01n 1 219.02n 0
+ 221.00n 0 221.01n 1 223.01n 1 223.02n 0
+ 225.00n 0 225.01n 1 227.01n 1 227.02n 0
+ )
rbp bp 0 1k
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ib t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp
xf vctrl 0 lpf
rhold vctrl vh 1e-3
vhold vh 0 0.6
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
ven en 0 {vdd}
vcl clamp 0 0
vcs0 cs0 0 0
vcs1 cs1 0 0
.options method=trap xmu=0.4 reltol=5e-4 chgtol=1e-17
.control
set noaskquit
op
setplot const
let vd = op1.v(vdd)
* the .params above, again for the control section (keep them equal)
let tp = 4e-9
let t0 = 2e-9
let lead = 20e-12
let npre = 40
let npost = 16
let ncyc = npre + npost
let tstop = t0 + ncyc*tp - 1e-9
let vset = vector(3)
let vset[0] = 0.30
let vset[1] = vd/2
let vset[2] = vd - 0.30
let drift = 0*vector(6)
let lag = 0*vector(6)
let icp = 0*vector(6)
let zq = 0*vector(6)
let q = 0*vector(ncyc)
let p = 0
let plast = 5
if pt_cs >= 0
  let p = pt_cs
  let plast = pt_cs
end
while p <= plast
  let j = floor(p/2)
  let tb = p - 2*j
  let vv = vset[j]
  let tv = tb*vd
  alter vhold dc = $&vv
  alter vt0 dc = $&tv
  alter vt1 dc = $&tv
  alter vt2 dc = $&tv
  alter vt3 dc = $&tv
  tran 1p $&tstop 0 100p
  let k = 0
  while k < const.ncyc
    let ta = const.t0 + k*const.tp - 1e-9
    let tz = ta + const.tp
    * one measure name a cycle and point, so that a failed measure cannot carry another's value
    meas tran q$&const.p$&k integ i(vhold) from=$&ta to=$&tz > /dev/null
    let const.q[k] = q$&const.p$&k
    let k = k + 1
  end
  setplot const
  * the pump's current into VCTRL flows on through rhold into vhold's + terminal: i(vhold) > 0 is charge in
  let qe = q[npre - 1]
  let dr = 0
  let k = 5
  while k < npre
    if abs(q[k] - qe) > dr
      let dr = abs(q[k] - qe)
    end
    let k = k + 1
  end
  let dqe = q[ncyc - 1] - qe
  let lg = 0
  let k = npre + 2
  while k < ncyc
    if abs(q[k] - qe - dqe) > lg
      let lg = abs(q[k] - qe - dqe)
    end
    let k = k + 1
  end
  let drift[p] = 1e15*dr
  let lag[p] = 100*lg/abs(dqe)
  let icp[p] = 1e6*dqe/lead
  let zq[p] = 1e12*qe*lead/dqe
  * per-cycle charges of this point, fC, for the record
  let qf = 1e15*q
  echo "QC $&p $&qf"
  * this point's own figures (only the points run are printed)
  let dfc = drift[p]
  let lpc = lag[p]
  let iua = icp[p]
  let zps = zq[p]
  if p eq 0
    echo "drift_lo_t0_fc = $&dfc"
    echo "lag_lo_t0_pct = $&lpc"
    echo "icp_lo_t0_ua = $&iua"
    echo "zq_lo_t0_ps = $&zps"
  end
  if p eq 1
    echo "drift_lo_t15_fc = $&dfc"
    echo "lag_lo_t15_pct = $&lpc"
    echo "icp_lo_t15_ua = $&iua"
    echo "zq_lo_t15_ps = $&zps"
  end
  if p eq 2
    echo "drift_mid_t0_fc = $&dfc"
    echo "lag_mid_t0_pct = $&lpc"
    echo "icp_mid_t0_ua = $&iua"
    echo "zq_mid_t0_ps = $&zps"
  end
  if p eq 3
    echo "drift_mid_t15_fc = $&dfc"
    echo "lag_mid_t15_pct = $&lpc"
    echo "icp_mid_t15_ua = $&iua"
    echo "zq_mid_t15_ps = $&zps"
  end
  if p eq 4
    echo "drift_hi_t0_fc = $&dfc"
    echo "lag_hi_t0_pct = $&lpc"
    echo "icp_hi_t0_ua = $&iua"
    echo "zq_hi_t0_ps = $&zps"
  end
  if p eq 5
    echo "drift_hi_t15_fc = $&dfc"
    echo "lag_hi_t15_pct = $&lpc"
    echo "icp_hi_t15_ua = $&iua"
    echo "zq_hi_t15_ps = $&zps"
  end
  let p = p + 1
end
let drift_fc = vecmax(drift)
let lag_pct = vecmax(lag)
echo "drift_fc = $&drift_fc"
echo "lag_pct = $&lag_pct"
.endc
.end
