Keelo div bench: divider count for each word P = 5..15 from two power-up states
* The divider (xdiv) is fed a rail-to-rail clock at fin with 40 ps edges; OUT is loaded like the PFD's
* clock input (5 fF with its wire). For each word and each power-up state the transient runs 4 + 8
* output periods after the first OUT edge, and wrdata writes div_p<PP>_s<S>.dat (time, v(clk), v(out))
* into the run's folder; meas/build/keelo_meas div counts CLK rising edges between OUT rising edges.
* The deck also prints each run's own count as a check of the files: cnt_pPP_sS is the mean period of
* the 8 checked output cycles in CLK periods and cntmin/cntmax its extremes; pwr_pPP_sS_mw is the supply
* power over those cycles (the divider and its 5 fF load).
* Parameters: pword = 0 runs all words 5..15, pword = 5..15 one word; fin is the clock frequency; wlf
* multiplies every wire load (cparasitic) inside the divider (1: the schematic's; 2: the speed-margin check
* of the design review, finding L-5, run as --at fin=2.8G --at wlf=2 at ss, at -40 and 125 C since S-8:
* from an ideal clock with 40 ps edges; through cml2cmos (103 / 71 ps edges at ss) the divider miscounts
* at 2.8 GHz; the row divider_count_cold runs fin 2.3 GHz at ss and -40 C). signoff sim with --corner
* alone runs every row's points at that corner, in parallel unless -j 1; give every key (--at fin=F --at
* wlf=W --at temp=T) for one point.
* Power-up states (.ic, released after the initial operating point): s0 = every state node of the
* divider low (S, the chain bits' outputs Z0..Z2 (Q = 1), flop L1's output node (L1 = 1), the swallow
* latch (a swallow pending), the load memories), s1 = every one of them high.
* Time step: trap with the default tolerances. The step limit tmaxf/fin is 1/20 of a CLK period up to
* 2.5 GHz: for the locked 2.3 GHz row, side by side with the earlier 1/50 at tt, ss and ff, every count
* was the same, the judged OUT edges moved by 1.6 ps at most, and a corner took 1.7 to 1.9 times less
* CPU. Above 2.5 GHz (the 2.8 GHz margin check) it was 1/50 while the swallow latch's SWB glitched
* after a swallow at ss with wlf 2 (a 1/20 step moved OUT's edges by 8 to 83 ps there, the run record of
* the div bench's CPU time). That race came from flop L1's partial stage-2 precharge, fixed for S-8; on
* the fixed divider 1/20 is within 1.3 ps of a 1/200 reference (P = 5 and 7, ss, -40 and 125 C), and the
* whole margin bench at 1/20 gave the same counts in all 22 files as at 1/50, OUT's edges within 0.8 ps,
* for 0.58 of the CPU (the run record of the divider at -40 C). So 1/20 at every frequency; recheck
* against 1/200 at 2.8 GHz when the divider's netlist changes.
* The transient's stop time, 14 P + 4 CLK periods, stays as the bound: at ss, 2.8 GHz, wlf 2 the first OUT
* edge comes up to 16 periods in, and P = 5 from s0 ends 3 periods after its 13th OUT edge. Within it, each
* run is halted (stop when time > T, then resume) at each CLK period from 12 P + 1 periods on, and ends at
* the first halt where OUT, up to half a CLK period before the halt, has risen through VDD/4, VDD/2 and
* 3 VDD/4 13 times each (counted on the time points): by then the 13th rise, the last that the deck's
* measures and keelo_meas div read, is in the files. A run that never gets there runs to the stop time as
* before. Only the halts differ from an uninterrupted run (the step after a resume is chosen afresh: OUT's
* edges moved by 0.05 ps at ss 2.3 GHz and 0.38 ps at ss, -40 C, 2.8 GHz, wlf 2, every count the same,
* in the record "CI cost: the block benches"); each run's own 8 judged periods, power and files are read
* as before. 7 to 9 % less CPU.
.param pword=0 fin=2.3e9 wlf=1
.param tedge=40p
.param pw=15 b0=1 b1=1 b2=1 b3=1 st=0
* step limit in CLK periods (see the header)
.param tmaxf=0.05
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {0.25/fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vp0 p0 0 {vdd*b0}
vp1 p1 0 {vdd*b1}
vp2 p2 0 {vdd*b2}
vp3 p3 0 {vdd*b3}
xdiv clk p0 p1 p2 p3 out vdd 0 divider wlf={wlf}
* PFD clock input (a kit flip-flop's CLK pin, about 3 fF) and its wire
cload out 0 5f
.ic v(xdiv.s)={vdd*st} v(xdiv.z0)={vdd*st} v(xdiv.z1)={vdd*st} v(xdiv.z2)={vdd*st}
+ v(xdiv.l1b)={vdd*st} v(xdiv.swb)={vdd*st} v(xdiv.lm0)={vdd*st} v(xdiv.lm1)={vdd*st}
.save v(clk) v(out) i(vdd)
.csparam pword_cs={pword}
.csparam fin_cs={fin}
.csparam vdd_cs={vdd}
.tran {0.02/fin} {(14*pw+4)/fin} 0 {tmaxf/fin}
.control
set wr_singlescale
set wr_vecnames
let tck = 1/fin_cs
let vh = vdd_cs/2
let p = 5
let plast = 15
if pword_cs > 0
  let p = pword_cs
  let plast = pword_cs
end
while p <= plast
  let pb0 = p - 2*floor(p/2)
  let pb1 = floor(p/2) - 2*floor(p/4)
  let pb2 = floor(p/4) - 2*floor(p/8)
  let pb3 = floor(p/8)
  let s = 0
  while s <= 1
    alterparam pw = $&p
    alterparam b0 = $&pb0
    alterparam b1 = $&pb1
    alterparam b2 = $&pb2
    alterparam b3 = $&pb3
    alterparam st = $&s
    reset
    * Run until the 13th OUT rise is in (see the header): checks each CLK period from 12 P + 1 periods,
    * the transient's own stop (14 P + 4 periods) as the bound.
    delete all
    let tend = (14*p + 4)*tck
    let tk = (12*p + 1)*tck
    stop when time > $&tk
    run
    let more = 1
    while more > 0
      let nt = length(time)
      let tl = time[nt-1]
      if tl > tend - 0.01*tck
        let more = 0
      else
        let inw = time lt (tl - 0.5*tck)
        let a25 = inw * (v(out) gt 0.25*vdd_cs)
        let a50 = inw * (v(out) gt 0.5*vdd_cs)
        let a75 = inw * (v(out) gt 0.75*vdd_cs)
        let d25 = a25[1,nt-1] - a25[0,nt-2]
        let d50 = a50[1,nt-1] - a50[0,nt-2]
        let d75 = a75[1,nt-1] - a75[0,nt-2]
        let r25 = (mean(d25*d25) + mean(d25))*(nt-1)/2
        let r50 = (mean(d50*d50) + mean(d50))*(nt-1)/2
        let r75 = (mean(d75*d75) + mean(d75))*(nt-1)/2
        if r25 > 12.5
          if r50 > 12.5
            if r75 > 12.5
              let more = 0
            end
          end
        end
        if more > 0
          delete all
          let tk = tk + tck
          stop when time > $&tk
          resume
        end
      end
    end
    delete all
    if p < 10
      set pp = "0$&p"
    else
      set pp = $&p
    end
    set ss = $&s
    wrdata div_p{$pp}_s{$ss}.dat v(clk) v(out)
    meas tran tfirst when v(out)=$&vh rise=5
    meas tran tlast when v(out)=$&vh rise=13
    let cnt = (tlast - tfirst)/(8*tck)
    let cntmin = 1e9
    let cntmax = 0
    let k = 5
    while k <= 12
      meas tran ta when v(out)=$&vh rise=$&k
      let k = k + 1
      meas tran tb when v(out)=$&vh rise=$&k
      let c = (tb - ta)/tck
      if c < cntmin
        let cntmin = c
      end
      if c > cntmax
        let cntmax = c
      end
    end
    meas tran iavg avg i(vdd) from=$&tfirst to=$&tlast
    let pwr = -1000*vdd_cs*iavg
    echo "cnt_p{$pp}_s{$ss} = $&cnt"
    echo "cntmin_p{$pp}_s{$ss} = $&cntmin"
    echo "cntmax_p{$pp}_s{$ss} = $&cntmax"
    echo "pwr_p{$pp}_s{$ss}_mw = $&pwr"
    destroy all
    let s = s + 1
  end
  let p = p + 1
end
.endc
.end
