# Design failures

Each failure met while designing a block or closing the loop, with its cause and its fix. Figures name
the run that showed them; runs/ holds the sweeps.

## vco (oscillator)

- **No oscillation at ss.** The first core (NMOS 20u, PMOS 40u at l = 0.26u) did not start at ss.
  Cause: Vgs(n) + Vsg(p) was about 1.2 V at 1.25 mA, so at 1.14 V the tail sat in triode and only about
  1 mA flowed. Fix: a wider pair (NMOS 80u, PMOS 120u), the PMOS at l = 0.13u (70 to 90 mV less Vsg),
  the PMOS body on the tail node.
- **The tail was a switch, not a current source.** Scaling the tail up (200 x 4u) carried the current
  only as a resistor in triode. Fix: a wide unit (16u/0.5u) at the true 50:1 ratio, so the tail gives
  2.5 mA and is saturated once the core swings.
- **Varactor off-centre.** With its gate DC-coupled to the tank the C-V step fell at VCTRL of about 0.1 V;
  with one gate bias (0.85 VDD) it peaked at 0.5 V, left of the window's centre. Fix: AC coupling and two
  gate taps (0.97 and 0.74 VDD), which centre the step at each corner and flatten Kvco somewhat.
- **Bench slips, found in scratch runs:** the deck gave cmldiv2 one port too many; ngspice's
  `if $side eq lo` is always false (the VCTRL list is now indexed); per-point check names clashed with
  keelo_meas's (now `fq_`).
- **Frequencies read from an unsettled oscillator** (design review of the first landing, L-4). The 8 ns
  vco bench and the loop bench's presets read the oscillator 23 to 42 MHz below its settled frequency at
  tt. Cause, found by holding each node with an ideal source in turn (runs/vco-settle.md): mainly the tail
  gate, whose 40 kohm filter (about 300 ns with the tail's own gate capacitance) recovered slowly from the
  charge that the tail's gate-drain capacitance throws onto it as the tail node falls by 0.15 V while the
  swing builds, at about 3 MHz per mV; secondly the varactor taps (245 kohm divider, about 100 ns), fed by
  the tank's common-mode step (0.485 V at the operating point, 0.425 V running) through the 300 fF
  couplings. No DC gate current was involved. Fix: the 2 pF sits on the tail diode with no series
  resistor, and the tap divider is 49 kohm (9.4 kohm taps); the oscillator settles within 38 to 92 ns
  from a cold start and within 6 to 12 ns after a band switch; the bench starts each point from the
  running state and refuses an unsettled or low-swing point. Cost, estimated by hand and not simulated:
  the tail gate's noise reaches the tail unfiltered up to about 10 MHz (about 0.35 ps rms against
  0.17 ps before), and supply noise up to 8.5 MHz reaches the varactor gates.
- **A 2.6 kohm tail-gate resistor was tried first**: t_settle still 122 ns, since the tail's own gate
  capacitance (about 7 pF) dominates the 2 pF. Dropped for no series resistor.
- **Bench slips.** `<` and `>` inside an ngspice `let` are file redirections (use gt, lt); `{$nn}` is not
  expanded inside an `if` condition; a single fixed common-mode .ic left band 0 unsettled (each point is
  now preset from the point before).

## pfd (phase-frequency detector)

- **Gain error from the reset NAND (kit-flop PFD).** With the NAND on Q, the gain error at +-200 ps was
  10 ps. Cause: the NAND's Miller kick slowed Q only when both flops switched together. Fix (then): the
  reset from Q_N through a NOR, 0.3 ps.
- **Kit flip-flop mismatch.** UP/DN width sigma 14.3 ps at ss (43 ps at 3 sigma against the 10 ps of
  DR-4), in a 16-sample scratch run with the kit's mismatch models. Cause: minimum devices over about
  11 stages. Fix: the plan's fallback, hand-drawn edge-set latches of larger devices, one stage from REF
  to the latch node and two more to UP; 2.0 ps sigma at ss in 48 scratch samples.
- **Mismatch that wider devices did not fix.** The hand-drawn PFD stayed at 2.8 ps sigma however wide.
  Cause: the reset PMOS alone, since the kit's 2 nm length mismatch does not scale with area. Fix: reset
  PMOS at 24u/0.26u.
- **Bench slips.** The power line failed silently (`vdd` is not a vector inside .control: read v(vdda));
  16 latch PFDs in one deck did not converge at DC (too many bistable nodes: the supply ramps over
  0.5 ns and the measures start after it).
- **The balance point moved with the input edge** (design review of the first landing, L-2): 47 ps between
  40/40 ps and 40 ps REF / 250 ps FB edges with no input buffer (scratch deck, tt). Cause: a CMOS gate
  fed by a slow edge switches late, by an amount that grows with the edge time and changes with the
  corner. Fix, partial: identical low-threshold tapered buffers on REF and FB inside `pfd` (the divider's
  output inverter now drives about 5 fF): 8.7 / 14.5 / 1.4 ps at tt / ss / ff against the +-2 ps of the
  pfd_bal_shift row (runs/pfd-buffers.md). No threshold held all three corners; an input stage whose
  delay does not depend on the edge is not built yet (pending). The buffers add about 140 ps to REF ->
  UP at tt.
- **Bench slip.** The pfd bench failed with "time step too small" at 16.875 ns on the 250 ps source's
  fifth edge; the transient ends at 16.8 ns.

## bias

- **Amplifier offset.** X sat 10 to 15 mV off VDD/2. Cause: the amplifier's load PMOS ran at another
  current density than the mirror units. Fix: the load sized to the unit's density, under 2 mV.
- **Start-up device half on at ff.** SU sat at 0.32 V. Cause: the sense NMOS was too weak against its
  pull-up. Fix: a 4u sense device and a 0.15u/20u pull-up; SU at 0.019 V at ff, -40 C.
- **Gate filter tried and dropped.** A 50 kohm / 2 pF filter on the output gates halved the IBVCO noise at
  10 MHz but raised it at 100 kHz from 15 to 21 pA/rtHz (its resistor's noise), so it was left out.

## CML chain (cmldiv2, clkdrv, cml2cmos)

- **No division.** A perfectly symmetric deck left cmldiv2 balanced with zero swing. Cause: a symmetric
  circuit under a symmetric drive stays at its metastable point. Fix: the benches kick each divider at
  t = 0 (a short current pulse in the `cml` bench, unbalanced initial outputs in the loop decks).
- **No latch gain.** The first latch (267 ohm loads, 8 um devices) had a loop gain of about 0.8. Cause:
  weak 0.13 um devices at that current. Fix: 488 ohm loads and an 11 to 12 um latch pair.
- **Driver swing of 226 to 260 mVppd** when A drove the output stage directly. Cause: a crushed tail, and A
  cannot drive about 150 fF a side at 4 GHz. Fix: two DC-coupled pre-driver stages with wide tail units.
- **B did not divide 4 GHz to 2 GHz at ss with A's settings** (it ran free at 3 to 4.7 GHz). Cause: the
  injection-locked cell's band sits near twice its free-running frequency, about 9 GHz. Fix: B's own
  instance settings (rl=7u wref=1u: 1.0 mA, 943 ohm loads), set in spice/keelo_pll.spice.
- **Driver duty of 48.1 to 51.5 % under mismatch** (sigma about 1.2 %, 16 samples a corner). Cause: A's
  own duty error and the first stage's offset, up to 0.8 % and 0.6 %. Fix: stage 1 AC-coupled, its DC fed
  back from stage 2's outputs; sigma 0.35 to 0.43 %.
- **A CMOS pre-driver for clkdrv** did not switch at ss: self-biased inverters at 1.14 V and 125 C have
  too little gain at 4 GHz. Dropped for the CML pre-drivers.
- **B divided only 3.80 to 4.55 GHz at ss on the real bias** (L-6), short of the band search's 3.63 GHz;
  below that it ran free near 2.45 GHz. Cause: IBDB is 41.6 uA at ss against the ideal 50 uA, and A's
  swing (0.42 Vppd there) steered too little of B's current at 5 x IBDB a clock device (the likely
  mechanism, not proven). Fix: B at rl=8.4u wref=1.2u (4.2 x IBDB a clock device, 1.13 kohm, 0.83 mA):
  3.30 to 5.00 GHz at every corner with no mismatch. Ideal-current benches had hidden it.
- **Driver swing of 379 mVppd at ss on the real bias**, under DR-9's 400: IBDRV is 85 uA at ss against a
  fixed 100 ohm termination, and the tails went partly into triode. Fix: larger loads in stage 2 and the
  output stage, 1.4 mA in stage 1, 48 um tail units: 466 mVppd at ss.
- **The cml bench's operating point fell back to the transient at ss**, and a mismatch sample found
  none: the divider's dynamic swallow latch with the balanced latches. Fix: the divider's power-up state
  held by .ic (as the div bench does), kicks on at t = 0, 1 Gohm shunts, and the fallback switched off so
  that such a run fails.
- **Open: B under mismatch.** In one of four ss samples B did not divide at 3.50 GHz (it still covered
  3.63 GHz); near its band edges B has more than one steady state, chosen by how it starts.
- **B never started dividing at ss with best-case passives** when the oscillator started below 8.1 GHz
  (the tank's stand-in) or 8.2 GHz (the real oscillator): from a free-running start it stayed at 2.3 to
  2.5 GHz with about 0.2 Vppd, so no FB came and the loop could not lock; a part started with BAND_OVR on
  band 11 never locked. Cause: with bcs rppd the V/R bias gives more current into smaller loads, and B's
  latches' loop gain fell a few per cent short of what capture needs (8.6u failed and 8.8u captured at
  7.0 GHz there); the cml bench kicked B latched, which measures its hold range, and no bench ran that
  crossing. Fix: B's loads rl=8.4u -> 10.5u (1.12 -> 1.39 kohm, 19 to 21 % above the edge, the same current);
  make cml-start shows the capture at 7.2 to 9.0 GHz at seven corners and on the real oscillator
  (runs/cml-start.md).

## keelo_pll (top) and the loop bench

- **The driver's outputs shorted to its inputs.** The top named cmldiv2 A's outputs ck4p/ck4n and the
  forwarded clock's ports CK4P/CK4N; SPICE names are case-blind, so both were one net. Found when the loop
  deck's .ic on xpll.ck4p was refused (no such inner node). Fix: inner nets a4p/a4n and b2p/b2n, and a
  rule in the top's header.
- **The whole transistor loop is too slow to settle a step in one run.** About 600 transistors at 3 to
  4 ps a step cost about 8 to 13 s of simulation a nanosecond on one core (runs at tt, recorded in
  runs/loop-timing.md), so settling a 200 ps step (about 1 us) would take 2 to 4 hours a corner. Fix:
  the architecture's two-run form (DR-7), and the bench says so beside each figure.
- **loop_ratio read 31.90 at ss with the loop locked** (CI run Q, commit bd22956: 32 tank cycles in every
  reference cycle, REF - FB -13 ps). Cause: the step time was fixed at 108 ns while REF's phase follows
  the balance after the divider's edges; an edge within 200 ps (the step) after 108 ns was advanced to
  before it, and keelo_meas closed the judged window on that advanced edge (30.4 tank cycles in its last
  cycle). B's new loads moved FB's phase at ss into that slice. Fix: loop.ref_schedule lays the step half
  a period after the 16 judged cycles, which start at the first REF edge from T_LOCK0, at any phase of
  REF; the long run takes the same schedule. Run Q's waveform read with its window closed before the
  advanced edge: ratio 31.99986.
- **Operating point lost after alterparam.** Two probe points run in one ngspice session with
  alterparam and reset: the second operating point failed (timestep too small at a pump node). Fix: one
  ngspice run a probe point, each from its own operating point.

## cp (charge pump) and lpf

- **Trim mismatch from one shared steering gate.** One steering gate for all legs dropped 0.13 V at
  92 uA against the replica's drop at 32 uA: -2.0 % / +1.1 % mismatch at T = 15. Fix: each leg its own
  steering gates sized per unit; trim legs switched at their gates.
- **The matching amplifier could not reach its range.** Outputs tied to the input pair's drains could not
  pull VBPA below VCTRL - VGS: -4.2 % mismatch at 0.9 V. Fix: an amplifier whose pairs are mirrored onto
  one output branch.
- **Clamp buffer oscillated.** The one-stage buffer swung VCTRL from 0.28 to 0.72 V; the two-stage one
  rang at 500 kHz against C1. Fix: two stages, a 2 pF Miller capacitor switched in with the clamp, a
  short-channel output device.
- **Icp 30.1 uA in place of 32.** Two-finger pump devices against one-finger mirror diodes. Fix: the same
  finger count on the diodes.
- **Amplifier phase margins of 0 to 26 degrees** with bulky mirrors. Fix: smaller mirrors, larger Miller
  capacitors.
- **1.2 pF on VCTRL from the follower's input pair.** Fix: 16u/2u inputs (A2 4u/1u), and C2 of the filter
  cut to 0.05 pF, so that the pump's own 0.4 to 0.45 pF makes up the plan's 0.5 pF.
- **Follower offset of 48 mV at ss near the top of the window** (input pair in triode). Fix: wider mirror
  diodes.
- **1x gates cut the 0.45 ns pulses** (+2.2 fC a cycle). Fix: inv_4 drivers on the steering gates.
- **Bench slip.** Recovery timed on VCTRL read early (the I x R1 jump). Fix: timed on C1, each run with its
  own measure name.
- **Off trim legs' steering gates toggled with no current behind them** (L-1): their channel charge landed
  on VCTRL every cycle, worst at T = 0 (-1.9 fC, -59 ps at 0.30 V, tt). Fix: each leg its own steering
  drive, NAND3(UP, EN, Tk), so an off leg's gates stay still.
- **The complement came 50 ps late.** NAUP taken from UPB through a NOR3 lagged AUP by 50 ps and tied
  VCTRL to the dummy node at turn-on (-47.8 ps at 0.30 V, tt). Fix: a pass-gate and inverter phase
  splitter from one NAND3 output (the pass gate 3/8 of the final inverter, so NAUP leads by a few ps).
- **Open: charge in lock at the window's low end** (L-1; runs/cp-spe.md, scratch decks with the real PFD
  and bias, VCTRL held). Static phase error with no mismatch now: tt -6.2 to +3.4 ps over the window and
  both trim ends (met: under a third of the limit); ss +44 / +31 ps at 0.30 V (T = 0 / 15) and +8 / +9 ps
  mid-window; ff -10.5 / -14.7 ps at 0.30 V. Cause: at 0.30 V only the NMOS halves of the steering gates
  conduct; the sink node dips at the turn-on crossover and draws charge from VCTRL as it recovers, and a
  few ps of crossing skew move about 1 fC a cycle, by corner. Wider sinks and stronger drivers made it
  worse. Next: the replica switched by the same UP/DN pulses, so that the matching amplifier nulls the
  charge a cycle (its loop needs its own compensation).
- **The pump is slow to settle and slow to simulate.** After a change of VCTRL or of the phase offset its
  charge a cycle settles with about 110 ns after a turn at 50 ns (ss, 0.30 V, T = 0: the follower's and
  the matching amplifier's 1 to 1.5 MHz crossovers), and the pump with its per-leg drive (about 500
  devices) costs 3 to 4.4 s of simulation a nanosecond at the tolerances that the charge a cycle needs.
  The pfdcp bench therefore needs 5 to 7 hours a sample (runs/pfdcp-bench.md) and is not in the sign-off
  configuration; the spe, spe_3sigma and spur rows are pending on it. Faster amplifiers or fewer devices
  would make it affordable.

- **The pump's charge a cycle had a 100 to 300 ns memory** (design review of the second landing, S-1;
  runs/pump-step.md, the pump step bench). At ss, 0.30 V, T = 0 it drifted 0.17 fC after the pulses
  started, and 8 % of a 20 ps lead step's charge change came after the step's second cycle. Cause, found by
  holding each candidate at its settled value in the pump step deck: the dummy node VDUM (holding it took
  the drift to 0.0043 fC and the late part to 0.1 %; every other candidate together leaves at most that).
  VDUM takes the opposite of every change of VCTRL's charge, and each switching shares the legs' PU and ND
  nodes between VDUM and VCTRL (about 0.28 fC a mV at T = 0, 0.8 fC a mV at T = 15); A1's output impedance
  of 4.6 to 11.6 kohm below 10 MHz and its 1.4 to 3.7 MHz crossover let VDUM's error decay slowly. The first
  try, A1's tails and output x4 with Cc 3 pF (runs/pump-amp-lag.md), shortened the memory but left its size
  (0.12 fC, 9.8 %). Fix: A1's output sink 4u/0.5u x32 at 384 uA, tails x4, first-stage NMOS 16u, Cc 3 pF; A2's
  Cc 4 to 1 pF. A1's output impedance is now 51 / 150 / 353 ohm at 1 / 3 / 10 MHz (ss, 0.30 V). Cost: +0.43 mW
  at tt; clamp_settle 0.49 to 0.61 us at tt. Open: 3.93 % at ss, 0.30 V, T = 15 (pending): the late charge
  grows with the number of switching legs; cascoded sources and sinks (less capacitance on the switching
  nodes) or a still lower-impedance VDUM are the next steps.
- **The wide, short output sink moved A1's offset to -3 to -10 mV.** Fix: the first stage's NMOS devices 16u
  wide, which re-centres it to -2.4 to +2.0 mV over the window. The remaining offset costs about 3.5 ps a mV
  of static phase error at T = 0: the zero-lead charge at tt, 0.30 V reads -17.8 ps (T = 0) and -19.8 ps
  (T = 15) in the pump step bench, where the scratch decks of the earlier pump gave -6.2 to +3.4 ps over the
  window at tt (runs/cp-spe.md). A further re-centring (the j(+) output sink at 17u, scratch) raised the
  zero-lead charge at ss, 0.30 V from about 6 to about 50 ps and was not taken. Open.
- **Pump step bench: single-cycle outliers of 0.01 to 0.03 fC**, because the window bounds fell inside time
  steps. Fix: a pulse source that puts a time point on every bound. Its first tt run stopped at signoff's
  30 minutes (6 to 7 CPU-minutes a point at reltol 1e-4); the default reltol with chgtol 1e-17 and the bound
  time points agrees within 0.0002 fC and 0.003 points of lag (tt, 0.30 V, T = 15) at a third of the cost,
  and the sign-off runs each of the six points as a run of its own.
- **The late charge at ss, 0.30 V, T = 15 (3.93 %, limit 2) came from sinks in triode** (runs/cp-spe2.md).
  The 4u/16u DN sinks sat at VDS 0.27 V against Vdsat 0.34 V at ss, 0.30 V, and their gate-drain
  capacitance (0.96 pF for 8 units) joined ND, so each switching turned VDUM's error into 0.8 fC a mV at
  T = 15; the UP sources likewise at VDD - 0.30 V (a fifth as large). Fix: the same areas at four times W/L
  (sinks 8u/8u, UP units 6.4u/2u + 1.6u/2u, every mirror and tail with them; the IBIAS diode 4 % wider for
  the shorter sinks' DIBL): 0.21 fC a mV, lag 1.18 % there and at most 1.51 % over the 18 points, Icp
  31.89 / 91.67 uA at tt. Cost: A2's systematic offset 5 to 9 mV (was 0.3 to 4.7), the charge a cycle at
  ss, VDD/2, T = 15 drifting 0.016 fC (was 0.003), and single-cycle integration outliers of up to 0.02 fC
  in the ff runs at VDD - 0.30 V, which the drift figure counts (0.022 fC against 0.03). The outliers come
  with the bench's reltol 3e-4 (commit c7ba6b3): the base circuit at 3e-4 reads 0.038 fC at ss, VDD - 0.30 V.
  The UP units and PMOS mirrors went back to l = 4u later (model_match at ss; the entry on model_match below):
  the sinks' change is the one that holds.
- **A1's offset spread was three times larger at the window's top** (rms 3.7 mV at ss, VDD - 0.30 V, A1's
  own mismatch, six samples, against 1.2 mV at 0.30 V): its NMOS input pair worked at VDS 52 mV (triode)
  under the PMOS diodes. Fix: the first stage's PMOS diodes and mirrors 16u/1u (the same area), 2.0 mV rms (measured before the
  re-centring below, not after);
  A1's j(+) output sink 18u re-centres its systematic offset to +0.4 to +3.4 mV at 0.30 V, where the
  zero-lead charge is most negative at VDUM = VCTRL. Three scratch samples at ss, VDD - 0.30 V now span
  18.5 ps (were 34.4). Open: zq at VDUM = VCTRL is -8.6 ps at ss at the window's ends and +9.3 ps
  mid-window (the steering crossings, not isolated), so the pump step bench's zq reaches 13.6 ps at ss,
  VDD/2, T = 15 (11 of 18 points within 5 ps); the spe rows were not run on this pump.

- **The pump's balance with no mismatch grew with the gates' delay** (review of the third landing, T-2; issue
  19): the vb pump's pfdcp points without mismatch read +12.1 ps at ss, VDD/2, T = 0 (+12.4 at T = 15), +7.0 at
  tt, -1.3 at ff, and -9.5 at ss, VDD - 0.30 V, against the plan's systematic budget of +-8.5 ps. Cause: the
  steering switches, not the PFD or the legs' drivers (their UP and DN edges agree to 0.3 ps at zero offset,
  Iup = Idn within 0.1 %, yet leg 8 passed 15.80 fC a cycle on UP against 15.39 fC on DN at ss). The leg's
  current drops 0.15 V over a minimum transmission gate, so the UP switch's PMOS half (source at PU, above
  VCTRL) and the DN switch's NMOS half (source at ND, below) carried each side's current at mid-window, where
  each half has about 0.1 V of overdrive at ss: the two sides switched at different points of the same slow
  gate edges. The drivers' crossing (the pass gate's width) moved the window's low end and not the middle.
  Fix: the UP switches' NMOS halves and the DN switches' PMOS halves twice as wide (and the replica's copies),
  each switch's weak half at twice its share (the split between the halves was not read again on the new
  pump; the balance was): -7.0 to +7.1 ps over the seven points at tt, ss and ff
  (row spe_nominal; runs/pump-balance.md). Cost: the ripple's Vm at the lock point 1.5 to 1.9 times larger
  (spur -63.6 dBc at worst, nominal, limit -45).

## pfdcp bench (static phase error and spur)

- **Charge a cycle wrong by up to 0.7 fC (20 ps)** at ngspice's default tolerances: the default chgtol
  (1e-14 C) is larger than the answer. Fix: reltol = 1e-4, chgtol = 1e-17 and a 100 ps step limit, which
  agree within 0.0003 fC with a 10 ps-step reference.
- **Ripple run with REF misplaced (VCTRL fell to 0.1 V)**: `destroy all` deleted the measured values
  before the balance was computed. Fix: compute first; the bench checks that REF was laid at the measured
  balance and that VCTRL stayed within 5 mV of the lock voltage.
- **A two-window settle check passed falsely**: the pump's settling is not monotonic, and two windows six
  cycles apart agreed while 7.6 ps from the end. Fix: three windows over the second half of a 560 ns
  settle, with a shrinking drift required.
- **Linearity failed after each offset step**: the dummy branch and its follower move for many cycles
  after a step. Fix: 10 re-settle cycles (not yet measured whole).

- **The bench for CI, first version (design review of the second landing, S-2; runs/pfdcp-bench.md,
  section 6).** Each point now runs three transients (offset 0, +30 and -60 ps) from their own operating
  points, so the pump's step memory cannot enter the figures; 4.1 to 5.3 CPU-minutes a sample against 4.
  Every sample run so far (two at each corner) failed the bench's own checks: the linearity check (the
  -60 ps window 1.1 to 6.7 ps off the line through 0 and +30 ps, because the UP and DN slopes differ by
  2 to 11 % at the window's edges and at T = 15: the charge curve bends at zero offset, so one line through
  both sides is the wrong test), and the settle checks on drifts of 0.11 to 0.23 ps at the integration's
  noise. Not fixed; next: read spe on the side where the zero lies, with the linearity test on that side.
  The bench is therefore not yet in the sign-off configuration.
- **Plain trap put single cycles 0.2 to 0.35 fC off** (reltol 1e-3) and 0.01 to 0.07 fC (1e-4); a tighter step
  limit did not cure it. Cause not isolated (trap's ringing suspected, since damped settings are clean).
  Fix: trap with xmu = 0.4 (gear at 1e-4 is smoother still, at 2.3 times the cost); tested at one point only.
- **One cycle per offset was not settled** (up to 16.7 ps off the line at -60 ps, the earlier pump). Fix: two
  cycles at +30 and at -60 ps, with their own settle check.
- **The ss ripple run sat 20 mV below the lock voltage**: about 20 nA of the pump's leakage through the 1 Mohm
  hold. Fix: the hold source is offset by the DC current measured at the lock point's operating point.
- **The lock point's charges were lost** ("q7p not available"): `destroy all` removed their plot before use.
  Fix: the values are kept in control variables.
- **Static phase error beyond the row under mismatch** (printed by the bench, not sign-off figures, since
  the samples failed the checks above): -27.8 ps at tt (one sample of two, 0.30 V, T = 0), -31.3 to -45.6 ps
  at ss (VDD - 0.30 V), ff within -18.2 ps. Open (with A1's offset above).
- **The bench's checks judged the integration, not the pump** (runs/pfdcp-bench.md, section 7.1). At
  reltol 1e-3 the charge a cycle scattered by 0.4 to 0.6 ps from cycle to cycle at ss, T = 0, and sat 1.5
  to 1.9 ps off reltol 1e-4's; the window bounds fell between time points. Fix: a pulse source that puts a
  time point on every window bound (as in the pumpstep bench) and reltol 3e-4, which reads within 0.13 ps
  of 1e-4, smooth over 20 cycles, at 0.63 of its cost.
- **One line through both sides of zero offset** (the first CI version's linearity failures). Fix: the
  secant's two points (0 and e0 = Qm / Icp) lie on the side where the balance is, and the answer is
  checked where it stands: two cycles at the secant's zero must agree within 0.5 ps (settled) and the
  Newton step from the charge there must be under 1 ps; spe includes that step. One transient a point,
  paused at window bounds to move FB (`stop when time`, `alter`, `resume`): one operating point a point in
  place of three. 3.6 to 3.7 CPU-minutes a sample (was 4.1 to 5.3); every check passes in the 10 samples
  run so far at tt, ss and ff (section 7.2).
- **ngspice has no `sgn()`, and a failed `let` keeps the vector's old value silently** (found in a scratch
  deck): the deck's estimate would have stayed unclipped. Fix: a sign from `(x ge 0)`, and Python redoes
  the deck's arithmetic (e0, s1) from the echoed charges and fails the bench where they differ.
- **Static phase error under mismatch, on the f1 pump** (runs/pfdcp-bench.md, section 8; 14 samples a corner).
  spe reaches -26.9 to +34.1 ps at tt and -39.7 to +51.2 ps at ss (limit +-25), within 20.1 ps at ff; the
  spread at VDD/2, T = 5 is 11.4 ps (tt) and 16.6 ps (ss) one sigma, against 7.4 ps at tt on the S-1 pump,
  so spe_3sigma, within the row at tt on the S-1 pump, is beyond it on f1. f1 was kept for the late charge
  (pump_lag 3.93 to 1.51 % at ss) and the window's ends. Cause of the spread: one common term a sample
  (the six points move together); not split by device yet. Open.
- **The spread of spe is the steering switches' NMOS halves** (runs/spe-split.md; scratch runs with the kit's
  mismatch left on in one device group at a time, 16 tt samples, VDD/2). Of 17.6 ps one sigma at T = 0, the
  switches' NMOS halves alone give 14.9 (the DN side's most), the PFD 3.7, the legs' NAND3 gates 4.9, every
  amplifier, current device and the bias under 2. At VDD/2 the NMOS half of a minimum transmission gate has
  about 0.1 V of overdrive, and the kit draws w and l mismatch (4 and 2 nm) once an instance, not divided by
  its fingers. The PMOS current devices back at l = 4u (vb) leave spe where f1 had it (tt: -25.4 to +32.1
  ps). Switches four times wider halve the spread but move the no-mismatch balance at the window's ends by
  +20 to +200 ps with the legs' crossing; twice wider with drivers 1.4 times (balance within 9.3 ps at every
  corner) still gave 16 ps one sigma at ss. Not fixed: the steering needs a switch whose drop does not hang
  on its threshold at mid-window. Open (signoff/pending).

- **pfdcp could not see a charge that moves after its answer** (design review of the third landing, T-4):
  it read spe from the two cycles after FB's last move and compared only those two, while an earlier pump
  had stepped its charge a cycle three to six cycles after a lead step (runs/cp-spe2.md, sample 4). Fix:
  each point runs on four more cycles at the answer's offset and fails when any reads more than 0.5 ps of
  offset from the answer's cycle (runs/pump-memory.md, section 3). The four cycles doubled the pump
  session's work (about 2.0 times on ss sample 1), and the confirmation was taken out of the bench again
  before CI for its cost: pfdcp still sees only its two answer cycles, so T-4 is not fixed (pending
  pfdcp_confirm; noted by the design review of the fourth landing).
- **pumpstep's lag window started at the step's fourth cycle** (`npre + 3`) while its text and the plan
  judge from the third: off by one. Fix: `npre + 2`; from run K's charges pump_lag at ss goes from 1.74 to
  1.93 % (VDD - 0.30 V, T = 15), at tt from 0.96 to 1.17 %: still met (runs/pump-memory.md, section 1).

## divider (Larsson divide-by-P)

- **Bit 1 stuck.** Keepers on the first-stage node of bits 1 and 2 fought the series PMOS and left the node
  at 0.5 V. Fix: keepers removed there.
- **Detection one edge late.** L1 first sampled Q0 & E & S one edge after the all-ones state began; the
  clock-to-Q0 path took 390 ps at tt and missed setup. Fix: it samples ~Q0 & E & ~S on the entering edge,
  with inputs settled one to two periods earlier.
- **Endless detection from some power-up states (logic level, odd P).** A swallowed edge left S unchanged
  and the same detection repeated. Fix: ~SW added to L1's input (NOR(S, SW)); every word counts from all
  256 starting states at logic level.
- **Late swallow at ss.** The clock -> NAND+INV -> /2 -> S path made L1's input late; the swallow gate is
  now merged into the /2's clocked devices. The swallow path then left SW at mid-rail at ss: replaced by
  one clocked-NAND latch giving SWB directly, and L1's last stage upsized.
- **Bit-0 load too slow at ss.** The load stack (3 x 0.5 um) did not finish while S was low. Fix: 3 x 1.6 um.
- **P = 10 and 11 counted 14 and 15 at ss** (W = 4: bit 0 then bit 1 load in one period; bit 2, which
  gates bit 1's handshake, was too slow). Fix: bit 2 and the stacks sped up, load taken off Z1.
- **Bit 0 loaded twice for W = 4.** Load memory 0 cleared on "Q0 high, Q1 low", and bit 1 reloads at once.
  Fix: it clears on Q0 high and D low.
- **A second load path for bit 1 tried and dropped:** it raced bit 0's handshake.
- **Margin at ss, cause confirmed by probing** (L-5; runs/div-fmax-ss.md). At 2.55 GHz, P = 8: E fell
  98 ps before the sampling edge, but the phase input SBP had risen 117 ps before E fell, so the detection
  flop's first stage discharged and the flop gave a false pulse one edge later (periods 8, 5, 3). Fix:
  flop L1 reads Q1 from bit 1's inner node BY in series with Z0 (Q1 taken inside the flop for the
  critical bit, as the divider's source article, section II, does), ~S from SB, Q2 and SW through one
  gate E2; every word counts at 2.8 GHz at ss with doubled wire loads.
- **L1 two or three periods wide at 2.8 GHz** (odd words swallowed twice): the NOR's weak pull-down left
  SBP falling 150 ps after S. Fix: SB in place of SBP, a wider first-stage pull-up, L1B as a fifth input.
- **A self-reset in the flop's second stage cut L1 within the same clock-high phase at tt and ff**
  (P = 5 counted 4 at 2.3 GHz while ss passed). Fix: the reset moved to the first stage, open only while
  CLK is low.
- **Swallow started late at ss, 2.8 GHz** (SWB still at 0.6 to 0.7 V on the swallowed edge): the latch's
  pull-down waited for CLK low. Fix: no clock in the pull-down; wider L1 inverter and output stage.
- **Loads after the wrap too slow at 2.8 GHz** (P = 7 counted 9; P = 10 and 11 counted 14 and 15): wider
  bit 0, 1 and 2 stages, load stacks and bit 1's precharge. A wider Q0 inverter slowed bit 0's load and
  was cut back; a wider /2 second stage and a wider L1 output PMOS were tried and dropped.
- **No operating point at ss and ff.** The whole PLL's operating point with its preset (.ic on VCTRL, C1,
  the tank and the CML outputs) failed at ss (bias mirror gate) and ff (IBDB) after gmin and source
  stepping. Fix: `.options rshunt=1e12` in the loop decks (1 pA a volt from each node to ground, far
  below any current in the loop); the same operating point then converged at ss.
- **The transistor run drifted off lock in its 16 cycles** (trial at tt: lock_err 29.6 ps, ratio 32.017).
  Cause: REF was laid exactly on FB, but in lock REF - FB is the pump's static phase error (about +22 ps at
  tt); from 0 ps the pump's net charge moved VCTRL and the loop began to slew. A 2 MHz error of the
  two-point preset added to it. Fix: REF laid at the settling run's static phase error, and a third probe
  so that the preset is the secant of the two probes nearest 8.0 GHz.
- **REF laid at the settled phase still drifted** (trial at tt: lock_err 42.4 ps, UP wider than DN by about
  30 ps each cycle while REF - FB was +17 to +20 ps). Cause: the divider's output rises in 160 to 200 ps
  (10 to 90 %) and REF's source in 32 ps; the PFD's inputs cross their switching point at different
  shares of the edge, so the phase at VDD/2 that balances the pump differs from the settling run's (whose
  REF and FB have the same edges). Fix: REF takes FB's own edge time, measured in the pre-run. A trial of
  the fix was void (a scratch driver that never applied it), so CI's run is its first.
- **Operating point at ff still fails at some presets.** With rshunt the probe at the calibration's lock
  voltage converged at ff, the one 70 mV above did not (10 minutes, then timestep too small); a kick on a
  varactor gate in place of the tank's .ic did not help. Open; the loop rows at ff are on
  signoff/pending.
- **The loop bench hung in CI at tt.** The second probe's operating point (VCTRL preset 0.664 V) failed
  gmin and source stepping, and ngspice's fallback, a transient operating point of 10 us in 100 ns steps
  by default, ran for more than 19 CPU minutes until the run was stopped (CI run of 2026-12-21, 20:39).
  Fix: `optran 1 1 1 1n 20n 0` in the loop decks' control sections, a bound in simulated time; the same
  deck then found its operating point in about 2 minutes (8.016 GHz). At ff the bounded fallback fails
  too, quickly: open, the ff rows stay pending.
- **ff's operating point, again.** With the bounded fallback the ff probe still failed; with 1 Gohm from
  each node to ground (1 nA a volt, `rshunt=1e9`) source stepping completed at ff (probe at the
  calibration's lock voltage: 7.980 GHz). Skipping gmin and source stepping for the transient fallback
  alone gave no oscillation, and dropping the tank's .ic did not help the operating point.
- **The laid phase was the settling run's, not the transistor run's.** In CI's run at ss REF was laid at
  +28 ps (the settling run, REF and FB with 140 ps tanh edges) and the transistor loop moved to about
  +17.5 ps within ten cycles; the largest error in the window was its first sample (28.7 ps). Fix: the
  settling run's REF and FB take the divider's own 10 to 90 % time (measured in the pre-run, now run
  first), and the 16-cycle window starts eight cycles after the pump comes on.

## Loop bench, second landing (design review of the first landing, L-3 and L-4)

- **The operating point at ff failed because of the tank's .ic.** The decks preset the tank at VDD/2 +-
  0.1 V; in the operating point the coil is a 3 ohm short, so the 0.2 V difference forced about 66 mA
  through it against the core, and gmin and source stepping failed at ff (the transient fallback then
  "finished" from a wrong state). With the tank preset at its running common mode and no difference, the
  same ff deck found its operating point by dynamic gmin stepping with no shunt resistors (scratch deck,
  VCTRL 0.779 V, band 6). Fix: the tank starts at its measured running common mode and a 0.4 pC current
  kick starts the swing; `rshunt` is gone from the loop decks; a log with "Transient op started" fails
  the bench.
- **The same .ic threw the slow nodes off.** The forced common mode (0.6 V against a running 0.43 V) and
  the coil's current kicked the taps and the tail gate by tens of mV at the start (scratch runs at tt:
  8.010 GHz at 10 ns rising to 8.044 GHz at 290 ns with the landed oscillator). Fix: as above, and the
  oscillator's fix (vco section).
- **VCTRL jumps off C1 as the swing builds.** In the whole PLL with the pump off, VCTRL sat 10 to 11 mV
  above C1's voltage 2 ns after the start and relaxed through R1 with about 13 ns (scratch run at tt,
  band 7): the varactors' channels take or give charge on VCTRL's own 0.5 pF as the swing builds. Fix: the
  pre runs measure the jump and start VCTRL by its opposite until VCTRL stays within 0.5 mV of C1.
- **The whole PLL runs about 14 MHz below the oscillator deck** (bias, vco, coil, cmldiv2 A) at the same
  VCTRL and settled presets (tt). A's further load (clkdrv, B) accounts for 0.5 MHz of it and VCTRL's
  filter for none; the rest is not explained yet. The pre runs measure it and move the preset, and the
  settling run's fitted oscillator takes it as an offset.
- **The pump's balance for laying REF.** The pfdcp bench's balance (a held VCTRL, 560 ns of settling a
  point) would cost about half an hour a corner. Fix: the settling run, which locks the transistor PFD
  and pump at the preset for 1.2 us, gives the balance from its last 16 cycles and the pump's settled slow
  nodes, with REF's stated edge and FB's own rise as in the transistor run.

- **The settling run stepped over REF's and FB's edges** (design review of the second landing, S-7;
  runs/model-match.md). With `.tran 10p 1.5u 0 50p` at default tolerances it took 50 ps steps across
  32 to 44 ps edges: REF and FB were behavioural with no breakpoints, and the default chgtol (1e-14 C) is
  above any PFD node's charge. REF - FB scattered 4.5 ps in lock and 15 ps after the step, and the balance
  read 3 to 6 ps off. Fix: REF as the main run's PWL, a breakpoint comb at -+50 to 250 ps about each REF
  edge, chgtol 1e-16: 0.013 ps, at 2.3 times the settling run's CPU (about 17 CPU-minutes a corner).
- **The comparison's final value was a moving tail.** The loop's slow pole near the filter's 383 kHz zero
  leaves a few per cent of the step at 1.5 us. Fix: the balance before the step is the final value, for
  both trajectories.
- **model_match missed because of the pump's memory (S-1), not the model.** With the pump's switches
  replaced by current pulses at the measured DC currents (the real PFD, filter and bias kept), the settling
  run matched the model within 5.1 % at tt; on the S-1 pump fix (scratch settling run) 2.5 %. The long run
  with every block on transistors, on the earlier pump, undershot as the settling run did (22.8 % against
  23.1 %; runs/loop-long.md), so the two-run form was not the cause either.
- **model_match unmet at ss again after the f1 pump (CI run H: 22.1 %, 6.9 / 5.7 % at tt / ff).** The
  settling run's undershoot keeps its size (10.70 % against the model's 11.06) but peaks at 0.243 us against
  0.296 us, and the whole response runs about 20 % ahead of the model's (zero crossing 0.118 against 0.154
  us); on the S-1 pump it peaked later than the model (0.351 us, run G 15.5 %). Not the pump's large-step
  charge: a 178 ps lead step at ss, VDD/2, T = 0 is linear and prompt on both pumps (runs/pump-step.md
  section 7). Scratch loop runs at ss (runs/model-match.md section 7): with f1's PMOS current devices back
  at l = 4u the figure is 11.3 %; with A1's first stage back, 26.3 %. So the PMOS sources' shorter length
  moves the settling run; why is not known yet. The settling run's flat top (within 0.3 % of the step from
  0.22 to 0.29 us) also makes the peak's time ill-conditioned. Fix: the PMOS current devices back at l = 4u
  (vb), after the pump's benches held on it at every corner (runs/model-match.md section 8).
- **With the S-1 pump the bench stopped in its pre runs** ("did not start settled ... VCTRL 0.62 mV off VZ",
  tt). Cause (scratch probes of the pre run's deck at tt): the deck's operating point has VCTRL dvc below
  where it lands after the varactors' start-up jump, and the pump's follower A1 (now 384 uA out) chased that
  jump over 20 to 30 ns, moving VCTRL 0.6 to 1.8 mV off C1; the earlier, weaker A1 moved it 0.24 mV.
  Forcing VDUM alone railed A1's output (its gate A1X then recovered for tens of ns). Fix: each pre run
  presets VDUM, A1X and A1Z from the pump's own operating point at the preset VCTRL (a 3 s .op deck; the
  whole PLL's operating point gives the same values to 1 uV); VCTRL then stays within 0.2 mV of C1.

## duty bench

- **A swing read early reads high.** clkdrv's mirror gate (the common gate of its 120 tail units) moves 2 to
  4 mV as the clock's ripple starts and recovers with 16 ns (tt, ff) to 21 ns (ss); a swing read a few ns
  after the start is 3 to 4 % above its settled value (scratch runs of bench/duty.sp, 40 and 80 ns). Fix
  in the duty bench: figures from 76 ns, and two windows (60 and 76 ns) that must agree within 0.02 % of
  duty and 1 mV of swing, else the run is void. The cml bench still reads at 6 to 8 ns (pending,
  cml_swing_settle).
- **The wait cost 21 CPU-s a sample, and its figure was still 0.26 to 0.47 mV high.** The mirror gate's
  move is a kick (4.4 mV in the clock's first ns, through the tails' gate-drain capacitance), not a shift:
  its running value is its operating-point value within 10 uV. Fix: a hold charged by the operating point
  (100 nF through 50 mS, ramped off from 18 to 20 ns), windows at 26 and 42 ns with the same check:
  12.7 CPU-s a sample, swing within 0.27 mV of a 159 ns run's (runs/duty-cost.md). First tries failed:
  an abrupt switch moved the node by up to 74 uV with the ripple's phase at release, and a release at 8 ns
  left ss 0.34 to 0.56 mV low unseen by the check (the stage-1 gate common mode, about 7.5 ns at ss,
  pulls the gate down after the release and the swing passes a minimum between the windows).

## keelo_ctrl (the logic) and its bench

- **The fb counter missed 400 MHz.** A plain 14-bit incrementer with its Gray encode in the same cycle
  missed the 2.5 ns of fb at P = 5 by 0.03 ns (OpenSTA at the kit's slow corner, 1.08 V and 125 C, ideal
  clocks and no wires: a scratch check, not the flow). Fix: the counter in three groups (4, 5 and 5 bits)
  whose carries are registered one edge ahead, and the Gray word taken from the registered count.
- **The clk domain missed 125 MHz.** Gray decode, subtract, compare, next state and output flop in one
  cycle took 9.03 ns against 8 ns (same scratch check). Fix: the window's count is a register, its start
  read from a copy of the count one cycle older (the window's length is unchanged); the trim's difference
  and deviation are registered too, so the trim check takes two cycles.
- **A recalibration counted its first trial while the clamp still moved VCTRL.** From lock, a recal (or
  auto_recal after a loss of lock) engaged the clamp wherever the loop had left VCTRL (up to 0.3 V from
  VMID) and counted the first band trial 128 ns later; the clamp needs 0.34 to 0.96 us (runs/cp-benches.md).
  At power-up the 2 us bias wait hid it. Fix: a recalibration's first trial waits the clamp's settle,
  2.048 us (rtl/keelo_ctrl.sv, rtl/README.md).
- **The lock detector is slow on a railed loop that misses by little.** With the loop railed on a band
  that misses the target by 0.04 % (the model's band 9 at VDD with the development figures), the count runs
  0.1 a window off, so the running error reaches the detector's +-2 (DR-6) only after about 20 windows, not
  within two. That is the count-based detector's resolution (2 counts in 512 cycles is 0.4 %), kept by
  design; the logic bench's override case takes the nearest band that misses by more than 1 % even at the
  rails (2.6 counts a window), and the bench says so.
- **The bench's register reads moved a write's address.** The bench's per-cycle STATUS read set reg_addr
  while a write was on the bus, so the write landed on STATUS (14 bench checks failed on writes). Fix in
  the bench (model/pll.cpp): a read puts the address back at once.

## Loop model (model/, bench/model.py, bench/blockfit.py)

- **Scratch decks loaded no PSP model.** Plain `ngspice -b` outside signoff loaded none of the kit's
  compiled models. Cause: signoff gives ngspice its start-up file through SPICE_USERINIT_DIR. Fix: run
  under signoff, or point that variable at a signoff run's spice/ folder.
- **A warning failed the pump's operating point.** The first error filter failed the pump's .op on
  ngspice's "singular matrix" warnings although the operating point converged with no fallback. Fix: the
  filter fails only on errors, aborted runs and the transient fallback.
- **Planted fault 2 as the architecture wrote it moves no bandwidth row.** With the always-on leg at half
  width, Icp falls 31 % and the trim (which measures Kvco alone) cannot see it; the model keeps the
  bandwidth at 2.17 to 2.54 MHz at tt and ss (runs/model-faults.md). Fix: fault 2 is the leg's output
  switches left on the dummy node (Icp = 4 uA x T, bandwidth 1.3 to 1.5 MHz), a slip that does move it.
- **The model and the transistor settling run differ on the 200 ps step.** The functional check of the
  loop bench's comparison, on run E's tt settling trajectory (bench/loop.py's model_compare run by hand on
  those files, with this session's block decks at tt): model undershoot 11.9 % at 0.276 us, settling run
  23.1 % at 0.227 us, settling within 5 % 0.55 against 0.65 us: model_err_pct 48 %. The transistor
  trajectory holds 20 to 30 ps of extra error from 0.3 to 0.6 us after the step and a cycle-to-cycle
  scatter of up to 12 ps; neither is in the model, whose pump is a current source. Not fixed: the
  cause (the pump's matching loop after a 200 ps pulse, or the settling run's numerics) is not isolated;
  model_match stays pending.
  Tested and ruled out: the pump's amplifiers A2 (current matching, crossover about 1.5 MHz) and A1 (dummy
  follower, about 1 MHz), slower than the loop (3.2 to 3.8 MHz), were the suspect. With both replaced by
  ideal behavioural parts in a scratch copy (tt), the settling run still undershoots 21.9 % against the
  model's 12.2 % and model_err_pct moves only from 47.5 to 44.3 % (runs/pump-amp-lag.md; the lag itself is
  real, 16 and 24 mV on a 40 mV ramp, but it does not move the step response much). Next suspects: the
  pump's charge a cycle against phase and VCTRL (not a current source at 200 ps pulses), and the settling
  run's numerics. Found since (runs/model-match.md): both, the pump's memory (design review,
  S-1) and the settling run's steps over the edges (S-7); the notes in the loop bench's section above.
- **A printed value cut by ngspice's own note** (the model bench on the vb pump at ss and ff): blockfit sent
  ngspice's stderr into the same file as its stdout, and "Note: Starting dynamic gmin stepping" landed inside
  the buffered line `a_fr1 = 3.12702912` before its exponent, which the value pattern read as 3.127 S (tt: 3.356e-05 S); the fit then
  failed on an admittance no filter has. Fix: stdout and stderr apart (bench/blockfit.py, bench/loop.py),
  and a value read only where nothing but a measure's own fields follows it (runs/model-match.md section 8).
- **VCTRL's C2 "with the oscillator" was a non-running oscillator's** (design review T-1; runs/osc-port.md):
  blockfit's vctrl_ac took the oscillator's share of VCTRL's capacitance from an AC analysis, which
  linearises at the DC operating point, where the tank does not swing; the settling run's behavioural
  oscillator had no charge on VCTRL at all, and the loop bench's comparison took C2 without it. Fix: a
  transient deck of the running oscillator with VCTRL stepped by a source (osc_port: 0.233 pF at tt, 0.221
  at ss, 0.252 at ff; the AC's difference 0.220 pF at tt agreed by chance of the operating point), written
  beside C2 with the frequency's lag behind VCTRL (about 11 % of the change within 8 to 18 ns), and taken
  by the model, the settling run and the comparison alike.
- **The loop's Kvco at the lock point is read off curves that miss the tuning curve's bend** (issue 19,
  found by the osc_port deck in scratch at tt; runs/osc-port.md sections 2 and 8): the settling run's
  behavioural oscillator is the parabola through settled points at VDD/2 and VDD/2 +- 0.15 V, and the
  model's LC law interpolates S(band, V) between points 0.15 V apart; the curve bends by about 12 % of its
  slope in 0.1 V, so at the tt loop's preset (band 8, 0.759 V) the parabola gives 305.7 MHz/V and the real
  oscillator 256.1 MHz/V (at VDD/2 the real slope, 375 MHz/V, is above both curves' 342 to 345). With the
  local 256 MHz/V the model's step goes from 15.4 % at 0.272 us to 17.0 % at 0.328 us, near the long run's
  17.4 % at 0.363 us. Not fixed yet (signoff/pending, osc_kvco_lock): the behavioural oscillator and the
  model need the slope at the lock point (e.g. settled points or the port deck 10 to 20 mV about it; the
  loop bench's own pre runs measure the whole PLL's, 256.2 MHz/V between 0.750 and 0.757 V, unused).

## Bench costs (design review of the second landing, S-6)

- **vco bench, continuous band sweep:** a uniform 10 ns settle after each one-code switch voided the run at
  code 8 (+4.07 and +1.78 MHz in the two windows). Cause: a bit that turns on has its plates at VDD, falling
  through the 10.5 kohm bias resistors, and its switch conducts only as they fall (about 3.6 ns for bit 3).
  Fix: each code waits for the largest bit turning on (26 ns for bit 3, 20 for bit 2). Settles of 2.5 and
  5 ns for bits 0 and 1, taken from tt, voided ss (windows 0.51 to 0.72 MHz apart), because the swing settles
  more slowly there; fix: 4 and 8 ns (runs/ci-cost-vco.md). A bit that turns on settles more slowly than
  runs/vco-settle.md's 6 to 12 ns (measured where a bit turns off): at ss bit 3 is still 4 to 8 MHz off
  12 to 14 ns after its switch; the band search's 64 ns wait covers it.
- **div bench at 2.8 GHz, ss, wire loads x2 (divider_margin):** the count rests on a race in the swallow
  latch (SWB glitches after a swallow) that the time step moves. Against a 1/200-period reference, a
  1/50 step is 2.7 ps off on OUT's rise and 43 ps on its fall; 1/20 is 11 and 83 ps off, with the same
  counts. Fix: the bench keeps 1/50 above 2.5 GHz and takes 1/20 only for the 2.3 GHz row
  (runs/ci-cost-div.md). The race itself is left to the divider's cold- and slow-corner work (S-8).
- **The divider stopped at -40 C** (S-8; runs/div-cold.md): at ss, 1.14 V, -40 C, 2.8 GHz with wire loads x2 every
  word failed: flop L1's second-stage node FY reached only 0.75 V by the next edge, L1B stopped at 0.58 V
  and OUT never rose (the hot ss corner, the only one a row looked at, divided 2.8 GHz). Fix: L1's stage-2
  precharge 0.6u -> 1.2u and its evaluate pair 1.0u -> 2.0u; rows divider_margin at -40 and 125 C and
  divider_count_cold (2.3 GHz, -40 C). The same fix removed the swallow latch's race that kept the 1/50
  step above 2.5 GHz: the margin rows now run at 1/20 with the same counts.
- **A flat OUT counted as right** (keelo_meas div): its threshold sat halfway between OUT's own minimum and
  maximum, so millivolts of ripple on a dead output made periods (ten dead files judged 0 periods off in a
  scratch run; the deck's own measures failed the run). Fix: edges at VDD/2 with a VDD/2 swing needed
  (hysteresis); unit tests on flat, stuck and low-swing files.
- **Planted fault 1 voided the vco bench at ss** (2026-12-24, signoff's fault check; runs/model-faults.md):
  codes 4 and 12 waited 20 ns after their switch, sized so that the swapped bank would still read settled,
  but at ss, VDD - 0.30 V the swapped code 4 read 0.58 MHz between its windows (limit 0.5 MHz) and the run
  gave no value: a void run is no catch. Fix: those codes wait bit 3's 26 ns; fault 1 then reads -230.6 %
  at ss, and the clean figures are unchanged.
- **The model bench does not repeat itself** (2026-12-24; runs/ci-cost.md, run K): the oscillator settle deck
  starts the tank from noise through trnoise, which ngspice does not repeat from run to run, so two runs of
  the same patched model bench (fault 2) read the trim's count at ss 55 and 56 and bandwidth 1.05 against
  1.27 MHz at worst. Not fixed yet (signoff/pending, model_noise_repeat): a repeatable, seeded source.
- **model_match missed at ss once the loop took the logic's trim** (runs/loop-one-script.md, section 1b):
  with T = 5 (the logic's measured count) in place of the old bench's T = 4, the transistor loop's step at ss
  dips twice to nearly equal depth, the model once, and the deepest point's time differs by 41.9 %. Not
  fixed: no limit or trim eased; on signoff/pending for the model.
- **Model bench, the pump deck by DC continuation:** the first sweeps fell back to gmin stepping 42 to 47
  times and cost more than separate .op runs. Cause: a trim bit ramped through mid-rail, or UP and DN
  swapped, at VCTRL = VDD/2 fails the continuation whatever the step. Fix: change bits only at VCTRL = 0 V
  with UP on, and swap UP and DN only at the rails (runs/ci-cost-model.md).

## The logic that fails safe (design review of the second landing, S-3 and S-4; runs/logic-s3-s4.md)

- **The first REF watchdog was too slow:** with 32 fb edges of silence before REF was declared lost,
  `locked` fell 143 ns after REF's last edge and the oscillator had drifted 65 MHz by then. Fix: 16 edges
  (81.5 ns measured by the logic bench, bound 21 fb periods); 3 edges was too few (14 failed checks: the
  handshake's own latency counted as a loss), 5 and 6 pass.
- **The reach bracket could not be resolved over 2048 cycles:** each count is good to +-1, which blurs the
  reach limit by up to about 11 MHz against 7 MHz between f(band, VDD - 0.33 V) and f(band, VDD - 0.30 V)
  at band 0's top; a target at VDD - 0.33 V gave cal_fail and one inside VDD - 0.30 V locked. Fix: the trim
  windows count over 4096 cycles (K_TRIM 702, calibration 54 to 71 us), and the factor is set from the
  measured curves per side (95/64 at the top, from ss band 15; 111/64 at the bottom, from ff band 15). The
  architecture's "Pump trim" still names 2048 cycles: rtl/README.md gives the reason for the change.
- **STATUS lags the pins after REF returns:** the register copy of locked/lol crosses a synchroniser and
  shows the old state for 3 core-clock cycles; the `lol` and `locked` pins do not lag. Left as it is and
  written in rtl/README.md.
- **The oscillator's settle deck kicked a tank that could not yet oscillate** (blockfit's osc_settle, the
  model's measured settling for S-5; runs/model-settle.md): the deck's current kick came 0.5 ns after EN,
  while the tail's gate was still at VDD; the kick rang down and the oscillator then grew from the
  simulator's numerical leftovers at 56 ns, a start time no chip has. Fix: the deck starts the oscillator
  from the tank's thermal noise (4kT/Rp of the coil) and reads the start delay from it (first cycle 45.7 ns
  after EN at tt, 64.7 ns at ss, 32.4 ns at ff).
- **A short clamp wait cannot fail the logic bench** (S-5): with the clamp's measured settling in the model
  (VCTRL within 2 mV 160 to 190 ns after a 0.15 V step) and a count needing about 12 mV over a trim window,
  T_CLAMP at 256 ns or even 8 ns gives the same band, trim and KCOUNT. Not a design failure, but the
  review's expectation does not hold; the record stands in runs/model-settle.md.
- **The logic bench caught a short oscillator wait only by 0.3 ns** (S-5): its one cold-start target far
  below band 8 (the search's first trial) was the bottom edge, so T_SETTLE at one clock cycle failed only
  when the oscillator's measured start exceeded 45.5 ns (tt: 45.7). Fix: cold-start targets between bands
  8 and 9 and mid-band 9 to 15, computed from the parameter file; T_SETTLE at 8 ns now fails 52 of 241
  checks and at 64 ns 5, the committed 128 ns none (runs/model-settle.md, section 6).
- **A wait parameter of 0 wrapped to the longest wait** (16.4 us): the logic's timers count down from the
  parameter less one. Fix: an elaboration-time guard (each timer constant an even count from 2 to 4096),
  which Yosys, Icarus and Verilator stop on.

## Loop bench, third landing (design review of the third landing, T-3; runs/settle-start.md)

- **The settling run started with a DN pulse of 1 to 3 ns.** At t = 0 its FB (a tanh of a sine) was high
  and REF (a PWL from 0 V) low, and the PFD's operating point came out with the DN latch set; with the
  pump on at 21 ps, DN ran until REF's first edge: VCTRL fell 56 mV (tt), 57 mV (ss) and 329 mV (ff) from
  its preset in the first cycle, and REF - FB dipped 25 to 137 ps and still crept 0.06 to 0.37 ps a cycle
  at the step, 0.3 us later, 0.8 to 1.0 ps off the balance (CI run K). Fix: the run starts in the clock's
  high half with REF and FB both high and the PFD's latches preset reset and disarmed, C1 held at the
  behavioural curve's 8.0 GHz voltage while an ideal phase loop finds the pump's zero-lead balance (0.15
  us), then the free loop; the bench fails when the 16 cycles before the step sit more than 0.5 ps off
  that balance or drift more than 0.1 ps a cycle (row settle_start). At ss and tt: 0.04 and 0.14 ps,
  0.000 and 0.007 ps a cycle.
- **The run's end was read as the balance.** settle() gave the transistor run its REF lay and the pump's
  presets from the run's last 16 cycles, the step's tail 1.2 us later: 2.4 to 3.3 ps above the balance
  and still moving. Fix: both from the 16 cycles before the step.
- **Holding VCTRL gave a false balance** (scratch, tt): with VCTRL on a 100 ohm hold and FB's phase moved
  by the hold's current as it flowed, the hold read 1.9 ps and the free loop then moved toward 8.0 ps at
  0.2 ps a cycle. Holding C1 and moving the phase by the pump's own output current as it flowed left
  FB's edges carrying a share of their own cycle's charge: a 0.09 to 0.18 ps step when the hold let go;
  the phase now moves once a cycle, between pulses. The hold's first form (gain 0.5) took 250 ns at ss:
  the charge of its first cycles moved VCTRL's mean by 2.5 mV through R1 and the pump's replica loop rang
  on it; gain 1.0 settles it in 140 ns.

## The pump's balance under VCTRL's swing (issue 19, T-1; runs/pump-large-lead.md)

- **The all-transistor loop at ss holds its overshoot for 0.1 us where the model has one smooth overshoot,
  and the pump's balance was first suspected of a memory of wide pulses.** Fed the ss long run's own lead
  sequence with VCTRL held (pumpstep's circuit), the pump's zero-charge lead moves by at most 1.5 ps (ss) and
  2.1 ps (tt): no such memory. Fed the same leads with VCTRL moving as in the long run (a 40 mV swing after
  the 200 ps step), it moves by +13 ps at 0.064 us and -9 ps at 0.19 us after the step and is back by 0.29
  us, as the long run's own charge a cycle (C1 dVZ + C dVCTRL) shows (+12 and -8 ps at the same times). Cause,
  as measured: A2 and the replica follow VCTRL with some 50 ns at ss, so VBPA lags the value that matches UP
  to DN (-0.44 ps of balance a mV of VBPA; VREP up to 18 mV behind VCTRL); an ideal A1 leaves it, VBPA held
  removes the dip (another, earlier excursion of -22 ps then appears, not resolved). The plateau is the
  balance's recovery from its dip, not a zero-charge state (the pump gives -0.56 fC a cycle on it). Fix: not
  built; either a faster replica loop (spice/cp.spice) or the law in the model with the balance following
  VCTRL through the replica's lag, measured by a block deck (pending pump_balance_swing).
- **The law in the model, and what it did not fix** (runs/pump-vctrl-lag.md). blockfit's pump_vlag deck (UP
  alone held on, VCTRL stepped 20 mV; 5 CPU-s) shows UP's current overshooting its settled value by a share of
  0.79 a volt of the step at ss, 44 ns after the step (0.97/V at tt, 28 ns), and the model takes it as two
  equal lags (8 % misfit of the peak; the deck rings, the law does not). From the record's VCTRL it gives the
  record's +13 and -10 ps of balance. In the loop it moved the model's undershoot 50 ns earlier and only 0.5
  points deeper: model_match at ss 29.56 % (from 32.47), the model against the ss long run 33.8 % (from 37.0).
  The depth the model misses (18 to 19 % against 12 to 12.7 %) is elsewhere in the PFD, pump and filter on
  transistors: not found yet (pending model_match, model_long_ss). At tt the same law takes the model further
  from the tt long run (20.2 to 27.7 %): the held-on deck overstates what the loop's pump does there. The law was
  therefore not landed (branch h-lag).

## Planted fault 2 crashed the model bench (CI run L)

With the pump's 8-unit leg open, the pump carries no current at T = 0, and bench/blockfit.py's figures()
divided by it for the printed figure icp_t0_mismatch_pct: the model bench exited with ZeroDivisionError at
every corner, the bandwidth row had no value, and signoff counted the fault as not caught (SIGNOFF FAIL).
Fix: that figure (no row reads it) is left out for a code with no current. Confirmed only by calling
figures() on the run's parameter file; the next CI run confirms the catch.

## Stronger leg drivers moved the pump's balance with no mismatch (issue 19, spread attempt 2)

Every leg driver three times as wide, so that the switch gates' edges end faster and a threshold shift of a
switch's NMOS half moves its turn-on by fewer ps, cut the spread from those halves (sd 16.9 against 27.8 ps
over four ss samples with mismatch in them alone) but moved the balance with no mismatch to +29.0 ps at
VDD/2 and -25.3 ps at VDD - 0.30 V at ss (-21.5 ps at 0.30 V at ff): row spe_nominal missed at every corner.
Cause: the halves' turn-on points against the legs' crossing, which the pass gates were sized for on the old
edges, moved with the edges. Fix: not made; the attempt was dropped before a 16-sample run (runs/pump-balance.md
section 11). Drive strength and the pass gates' crossing must be sized together.

## The model locked 8.0 GHz 50 mV below the transistor loop at tt: the simulator's step, not the tank's loads (U-1)

The design review of the fourth landing read the loop bench's pll_offset_mhz (the whole PLL 13 to 16 MHz
below the oscillator's own deck) as loads on the tank that the model's deck leaves out, and found the model
locking 8.0 GHz at 0.709 V at tt with 324 MHz/V where the transistor loop locks at 0.759 V with 261.
Cause: the trapezoidal rule runs an LC tank slow by about f (2 pi f h)^2 / 12 at a step h: 26.9 MHz at 8 GHz
and 4 ps (the whole-PLL runs' step limit), 10.5 MHz at 2.5 ps (the oscillator decks'). The loads that the
deck leaves out (clkdrv and the link, cmldiv2 B, cml2cmos and the divider, VCTRL on the filter and pump)
move it by 0.3 to 0.5 MHz; the step by 16 (scratch decks at tt, runs/model-lock.md section 2).
Fix: every oscillator deck that the model and the loop bench take their oscillator from (bench/blockfit.py
osc_point, osc_port and the lock decks; bench/loop.py's osc, cal_kvco and kvco_lock decks) runs at the whole
PLL's step (blockfit.OSC_STEP, 4 ps), so that the model's oscillator is the loop's; both run 0.34 % under
the circuit's own frequency at 8 GHz. The vco bench (range rows) keeps 2.5 ps, 0.13 % under it.

## The loop bench's Kvco at ff read 413 MHz/V from a start's drift carried on 80 ns (U-1, row model_kvco)

The first loop run at ff after the oscillator decks took the loop's step (2026-12-24 23:01 UTC, commit
25e4009, scratch clone) printed kvco_lock_mhzv = 413.10 against the model's lock deck's 321.10 at the same
band and voltage (model_kvco_err_pct = -22.3). The two decks' frequencies, window by window, agree within
0.5 MHz, and both rose 6.3 MHz for the 20 mV step, about 315 MHz/V.
Cause: blockfit.port_fit took the deck's start drift off the frequency after the step, fitting that drift on
the 30 ns before the step alone. Over 30 ns a drift that is still bending reads as a line: the fit took its
time constant at the bound (1 us) and carried -1.42 MHz on past the step, which the step's own fit then read
as a lag of 58.5 ns and 27 % of the gain. At tt the same fit took 69 and 125 ns and moved the slope by 3 %.
Fix: the drift's time constant is the one that fits the whole run, before and after the step
(blockfit.drift_fit): the same two files then read 325.0 and 328.5 MHz/V at ff and 362.7 and 357.6 at tt,
and the fit's misfit after the step fell in every deck tried (2.81 to 1.08 MHz/V at ff). port_fit now also fails a
deck whose drift taken off exceeds 10 % of the step's own change (blockfit.DRIFT_STEP_MAX): the old fit's
1.42 MHz was 17 %; CI run O's 24 lock and port decks took at most 3.4 %.
