* Keelo loop, behavioural: ideal oscillator and dividers (excess phase), XSPICE PFD, ideal pump, plan's filter
* The loop's stand-in, with the plan's numbers (architecture, "Loop design"), or with figures fitted to
* a corner's block benches given as .param on the command line of bench/loop.py. Phase step of 200 ps on
* REF (REF advanced) at tstep. Writes loop_behav.dat: time, ref, fb, up, dn, vctrl, phex.
.param vdd=1.2
.param fref=250e6 nfb=32 f0=8.0e9 kvco=350e6 v0=0.6
.param icp=52e-6 r1=26e3 c1=16e-12 c2=0.5e-12
.param ton=0.30e-9 tstep=200e-9 adv=200e-12 tstop=3e-6 vinit=0.6

* reference: REF advanced by adv from tstep on (a phase step), edges about 30 ps
bref ref 0 v = {vdd}*0.5*(1+tanh(sin(2*pi*{fref}*(time+{adv}*(time>{tstep})))/0.1))
* oscillator and divider by N: excess phase of FB in reference cycles, d(phex)/dt = f(VCTRL)/N - fref
bph 0 phex i = ({f0}+{kvco}*(v(vctrl)-{v0}))/{nfb} - {fref}
cph phex 0 1
bfb fb 0 v = {vdd}*0.5*(1+tanh(sin(2*pi*({fref}*time+v(phex)))/0.1))
* tri-state PFD: two flops clocked by REF and FB, reset by UP and DN after the on-time
aadc [ref fb] [refd fbd] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
ahi hi pullup1
.model pullup1 d_pullup(load=0)
aup hi refd nul rstd upd nul1 dff1
adn hi fbd nul rstd dnd nul2 dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
arst [upd dnd] rstd and1
.model and1 d_and(rise_delay={ton} fall_delay=1e-12)
adac [upd dnd] [up dn] dacb
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
* pump: ideal, UP sources Icp into VCTRL, DN sinks it
bcp 0 vctrl i = {icp}*(v(up)-v(dn))
* second-order passive filter
r1 vctrl vz {r1}
c1 vz 0 {c1} ic={vinit}
c2 vctrl 0 {c2} ic={vinit}
.ic v(vctrl)={vinit} v(vz)={vinit} v(phex)=0
.tran 5p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option trtol=1
run
wrdata loop_behav.dat v(ref) v(fb) v(up) v(dn) v(vctrl) v(phex)
.endc
.end
