# bias: start-up sweep (scratch)

Date: 2026-12-21. spice/bias.spice (final of that date). Deck /tmp/keelo-bias/w/su_<c>.sp (not in the
repository), `ngspice -b su_<c>.sp`: two instances, 100 uA output into a diode NMOS; A: VDD ramps 0 to VDD
in tramp, PD follows VDD and falls at 11 us; B: PD held low from the start. Transient 13 us, 5 ns step.

| corner | tramp | A: IBDRV at 12.9 us, uA | A: PD falling to within 1 %, ns | B: IBDRV at 12.9 us, uA | B: ramp end to within 1 % |
|---|---|---|---|---|---|
| tt | 1 ns, 20 ns, 1 us, 10 us | 99.61 (all four) | 80 | 100.05 | within the ramp (settled 68 ns, 88 ns, 0.99 us, 9.90 us) |
| ss | 1 ns, 20 ns, 1 us, 10 us | 84.72 (all four) | 100 | 84.72 | 89 ns, 109 ns, 0.99 us, 9.90 us |
| ff | 1 ns, 20 ns, 1 us, 10 us | 118.77 (all four) | under 100 (see below) | 118.21 | 69 ns, 73 ns, 0.99 us, 9.90 us |

At ff this deck's "last 1 % crossing" landed near the end of the run (a 0.1 % drift crossed the 99 % level),
so a clean run (/tmp/keelo-bias/w/su4_<c>.sp, 20 ns ramp, PD falls at 11 us, 2 ns step, to 30 us) was made:
ff 118.28 uA at 11.1 us and after, drifting to 118.15 uA at 30 us; ss 86.20 uA at 11.1 us (1.7 % overshoot),
84.73 uA from 11.2 us on.

Every case starts. A's 0.4 % difference from B is the coarse 5 ns step of this deck: the same case at a 2 ns
step gives 100.13 uA at 12 us, drifting to 100.00 at 30 us (tt). In PD (before 11 us) every output carries
under 25 nA.
