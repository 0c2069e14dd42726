# div bench at ss above 2.3 GHz: highest clock at which every word counts

Command (from /work/main): `signoff sim signoff/keelo.toml div --corner ss --at fin=F --out /tmp/keelo-div/so_ssF`
Corner ss: mos_ss, res/cap/hbt wcs, dio_ss, 1.14 V, 125 C. Divider: spice/divider.spice as of the 2.3 GHz
runs in div-bench.md (schematic with wire loads). Both power-up states, words 5..15. Date 2026-12-21.

| fin | wrong_words | counts found (files that failed) | wall time |
|---|---|---|---|
| 2.30 GHz | 0 | all P | 883 s |
| 2.45 GHz | 0 | all P | 762 s |
| 2.55 GHz | 1 | P = 8 only: periods of 8 and 4 mixed (5 and 6 of 8 judged periods off); all other words right | 729 s |
| 2.60 GHz | 5 (keelo_meas div on the run's folder; the run itself ended in failed measures, so signoff gave no value) | P = 5: 6; 7: 8; 8: 4; 9: 5; 13: 9 and 5; P = 6, 10, 11, 12, 14, 15 right | 702 s |
| 2.80 GHz | 10 (keelo_meas div; run stopped by hand after P = 14 s0, so 14 and 15 lack files) | P = 5: 7; 6: 2..4; 7: 4, 7; 8: 2, 4; 9: 2..7; 10 (s1); 11: 8, 3; 13: 14; P = 10 (s0), 12, 14 (s0) right | stopped |

Counts at 2.6 and 2.8 GHz are from the files (CLK rising edges between OUT rising edges, periods after the
4th), read in scratch; wrong_words there is `meas/build/keelo_meas div <run folder>`.
Result: every word counts at ss at 2.45 GHz; P = 8 (the loop's word) fails first at 2.55 GHz. 2.3 GHz is
the binding row (6 % margin at ss). The design target of 2.8 GHz at ss is not met.
Likely cause (not yet confirmed by probing): P = 8 loads no bit, so after the wrap Q0 stays low and only
E (Q1 falling through bit 0 and bit 1, then the a22oi) keeps flop L1 from a second detection two CLK
periods later; its periods of 8, 5, 3 fit that. The short words and 13 then fail on the same path or on
the one-period swallow loop (flop L1 -> latch SWB).
