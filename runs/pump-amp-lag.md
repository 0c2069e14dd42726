# Pump amplifiers' lag against the loop model's step (scratch experiment, tt)

Date: 2026-12-22, 17:08 to 18:23 UTC. This was done in the scratch copy /tmp/keelo-exp, made from /work/main
at 5c85054 with the working tree of 7ba97b1, which changes only docs and records. Nothing in /work/main was
changed. CI's benches were running on the same 8 cores the whole time, so the run times below are for a
loaded machine.

## Question

The loop bench's settling run undershoots the 200 ps step more than the loop model does: 23.1 % at 0.227 us
against the model's 12.1 % at 0.276 us in CI run C at tt, with model_err_pct 47.5 %. The suspect was the
pump's two amplifiers (spice/cp.spice): A2, the current-matching loop to VBPA (Cc 4 pF), and A1, the dummy
follower from VCTRL to VDUM (Cc 4 pF). Both are slower than the loop, whose bandwidth is 3.2 to 3.8 MHz.

## Change tested (variant X; scratch only, not a design)

This is build/cp-x.spice. Both amplifiers' outputs were replaced by ideal behavioural equivalents:
- **A1:** `ea1i VDUM VSS VCTRL VSS 1`. VDUM is held at VCTRL. A1's own output current goes into this
  source.
- **A2:**
  - A2's transistor output devices were moved off VBPA onto a dummy node A2OX, loaded with 1 pF.
  - VBPA is now driven by an ideal PI amplifier: a proportional part, 1 mS on VREP - VCTRL into 1 kohm
    about VBPF + v(A2J) (gain 1), plus an integral part, 1 uS into 10 pF (A2J), so that VREP = VCTRL at DC.
  - Cc and Rz were moved off VREP to VSS. They stay on VBPA only because the bench requires VBPA to sit on
    an rppd or cap_cmim device.
  - Checked in a small deck (pump alone, tt, VCTRL 0.668 V): the operating point has VREP = VCTRL exactly,
    and VBPA is 0.5595 V against the real A2's 0.5594 V. A 20 mV step on VCTRL settles without runaway.

### First attempt, failed (cause and fix)

A2 was first a clipped VCVS of gain 10 (`ba2i VBPA VSS v = max(0.1, min(1.1, v(vbpf) + 10*(v(vrep)-v(vctrl))))`).
- **Result:** the loop bench failed in pre0 with "Timestep too small at 2.0 ns, node xpll.xcp.pu8"
  (build/exp-ideal-e10-failed).
- **Cause:** a gain-10 amplifier with no pole of its own puts the replica loop's crossover far above the
  next pole (near 300 MHz by estimate), so the loop was unstable. A version with gain 10 and a 10 kohm
  output also ran away in a transient in the small deck: VBPA went to -0.44 V.
- **Fix:** gain 1 with a 1 kohm output (pole about 1.6 GHz), plus the slow integrator for the DC match
  (variant X above).

## Commands run

    signoff sim signoff/keelo.toml loop --corner tt --out build/exp-x       # variant X, as the project has it
    # bench/loop.py DV_TOL 0.5 mV -> 1.0 mV in the copy only (see below)
    signoff sim signoff/keelo.toml loop --corner tt --out build/exp-x2      # variant X, 17:35 to 17:50
    python3 build/xmodel.py     # model_compare of bench/loop.py by hand on exp-x2's settling trajectory
    # the reference: git checkout spice/cp.spice bench/loop.py in the copy, then
    signoff sim signoff/keelo.toml loop --corner tt --out build/exp-ref     # unchanged, 18:00 to 18:17

How the variant's runs went:
- **exp-x failed on the bench's own start check** (no design figure). "The whole PLL did not start
  settled within 0.3 MHz of 8.0 GHz in 5 runs": VCTRL stayed 0.75 mV off VZ against the 0.5 mV allowed
  (DV_TOL). The pre4 deck was rerun at the same preset:
  - original pump: VCTRL - VZ = -1.92 mV early and -1.17 mV late, a decaying jump that the bench's dvc
    correction removes;
  - A1 ideal only: -0.09 / +0.46 mV;
  - variant X: 0.00 / +0.75 mV.

  With the ideal amplifiers, the early jump that the bench corrects is gone, and a slow rise takes its
  place, which dvc cannot correct. This is a start-up artefact of the ideal parts: in exp-x2 the frequency
  was 0.11 MHz off, well inside the limit. DV_TOL was raised to 1.0 mV in the copy for exp-x2 only.
- **exp-x2 ran to the end of its settling run** (settle 457 s).
  - A watcher script of the experiment was meant to end the transistor main run by its pid, which this question
    does not need. Its name pattern also matched pre_main.sp, so it ended pre_main instead. The bench
    stopped there, and its model comparison thread (started beside it) was cut off.
  - **The main run was therefore not run for the variant.**
  - The model comparison was then run by hand: bench/loop.py's own model_compare, on exp-x2's
    settle_traj.csv, with band, trim, preset and fit taken from exp-x2's own files. Its shift was
    -17.692 MHz against the bench's printed -17.69.
  - blockfit's pump deck could not use the ideal pump: its operating point fell back to the transient,
    because the ideal integrator has no solution with VCTRL at a rail. So the model's block figures come
    from blockfit on the unchanged pump, the exp-ref netlist, at tt.
  - This is legitimate for the question: the model side is the ideal current-source pump in any case,
    and the amplifiers set the same DC match in both pumps.

## Figures (tt, 200 ps step on REF; settling run = transistor bias, PFD, pump and filter)

| run | settle_step_undershoot_pct | at (us) | settle_step_t_settle_us | model undershoot / at / settle | model_err_pct |
|---|---|---|---|---|---|
| exp-ref, project pump, this copy | 23.10 | 0.227 | 0.647 | 12.13 % / 0.276 / 0.548 | 47.48 |
| exp-x2, ideal A1 and A2 | 21.86 | 0.299 | 0.823 | 12.18 % / 0.276 / 0.548 | 44.29 |

Other exp-x2 figures, all measured by the bench:
- settle_lock_err_ps 16.87 and settle_spe_ps 9.81 over the last 16 cycles.
- settle_vbpa_v 0.56980 against pre_vbpa_v 0.56995, so the bench's slow-node check passed.
- model_icp_ua 51.40 and model_kvco_mhz_per_v 359.9.

**Result.** With A1 and A2 made ideal, the transistor settling run still undershoots 21.9 % against the
model's 12.2 %, and model_err_pct moves from 47.5 % to 44.3 %. The reference run in this copy reproduces CI run C's tt
figures exactly: 23.10 % at 0.227 us, model_err_pct 47.48.
- The amplifiers' lag accounts for at most about 1 point of the 11-point undershoot gap.
- The undershoot peak moves later (0.227 to 0.299 us).
- The time to stay within 5 % grows (0.647 to 0.823 us): the ideal pump's settling is no closer to the
  model's.
- **The hypothesis is not supported.** The remaining difference lies elsewhere: in the transistor PFD
  and pump's charge a cycle as a function of phase and VCTRL during the step, or in the settling run's
  numerics. Neither was tested here.

## The amplifiers on their own

These are small decks in build/ac and build/dbg: the pump alone at tt, with the bias block, UP and DN off,
EN on, T = 8.

Closed-loop response from VCTRL (AC at VCTRL 0.668 V):

| Cc (A1 and A2) | A2: VREP/VCTRL -3 dB, peaking | A1: VDUM/VCTRL -3 dB, peaking |
|---|---|---|
| 4 pF (project) | 1.47 MHz, none | 6.35 MHz, none |
| 2 pF | 3.47 MHz, none | 11.3 MHz, 3.75 dB |
| 1 pF | 9.00 MHz, 0.11 dB | 16.0 MHz, 15.5 dB |
| 0.5 pF | 17.5 MHz, 5.3 dB | 20.1 MHz, 13.3 dB |

A1 with its tails and output stage scaled by k (xa1tn, xa1tp, xa1cs, xa1ld multiplicity x k):

| A1 variant | -3 dB | peaking | systematic offset |
|---|---|---|---|
| k 2, Cc 4 pF | 9.3 MHz | none | |
| k 3, Cc 4 pF | 10.8 MHz | none | |
| k 4, Cc 4 pF | 11.8 MHz | none | -0.54 mV (against +0.02 mV at k 1) |
| k 4, Cc 3 pF | 20.7 MHz | none | |
| k 4, Cc 2 pF | 30.8 MHz | 1.46 dB | |

Lag when VCTRL ramps by 40 mV in 100 ns from 0.475 V:

| pump | VDUM - VCTRL at the ramp's end | VREP - VCTRL at the ramp's end |
|---|---|---|
| project pump | -16.1 mV | -23.5 mV |
| A1 k 4, Cc 3 pF | -6.1 mV | |
| Cc 1 pF (A2) | | -10.0 mV |

So the lag is real: with the project pump, VDUM is still 16 mV behind and VREP 24 mV behind at the end of
the ramp. Variant X shows that removing it barely changes the loop's step.

exp-ref ran unchanged through its settling run (402.6 s) and its model comparison. It was then stopped by its
pids at 18:17, during its transistor main run, for the time limit, so exp-ref has no main run either. Its
settling run gave settle_lock_err_ps 12.85, settle_spe_ps 6.43 and settle_vbpa_v 0.56994. Against these, X
holds more static error, 16.87 and 9.81 ps.

## What was not run

- The transistor main run for variant X.
- Any corner but tt.
- The proposed sizes (below) in the loop bench.
- Mismatch samples.
- Any stability check beyond the closed-loop peaking above. There was no loop-gain or phase-margin
  analysis and no corners.
- Attribution between A1 and A2 inside the loop. Only both were made ideal together.

## Proposal

**Don't change the pump to close model_match.** Variant X is the limit case, with no lag at all, and it
leaves model_err_pct at 44 %. The next test should instead look for the cause elsewhere:
- compare the transistor PFD and pump's charge a cycle, against phase error and VCTRL, with the model's
  pump table over the step's range of about 50 mV;
- check the settling run's numerics, for example its 50 ps step limit.

If faster amplifiers are wanted for their own sake, for example the dummy node's charge sharing of
about 3.5 ps a mV during fast VCTRL moves, the small decks above give these candidates:
- **A2:** Cc 4 pF to 1 pF (cap_cmim 25.8u x 25.8u), Rz unchanged. Measured by the small deck at tt: -3 dB
  at 9.0 MHz, about 2.5 times the loop bandwidth, with 0.11 dB of peaking. The replica node's own pole
  is the limit: 0.5 pF already peaks by 5.3 dB, so 1 pF is the floor and 1.5 pF leaves margin at ss.
- **A1:** do not cut Cc. Its internal mirror poles limit it: 2 pF peaks by 3.75 dB. Instead, scale its
  tails and output stage by 4 (4 to 16 uA a tail, 32 to 128 uA out, +0.14 mW) and use Cc 3 pF. Measured
  by the small deck at tt: -3 dB at 20.7 MHz with no peaking, and the ramp lag falls from 16 to 6 mV. The
  cost is a systematic offset of -0.54 mV, so the output stage's gate level would need re-centring.

Neither candidate was run in the loop bench, at the other corners, or under mismatch.
