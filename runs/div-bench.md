# div bench: divider count, words 5..15, two power-up states, 2.3 GHz

Command (from /work/main): `signoff sim signoff/keelo.toml div --corner C --out /tmp/keelo-div/so_C`
Divider: spice/divider.spice (schematic, with its cparasitic wire loads). Bench: bench/div.sp.
Post: meas/build/keelo_meas div. One ngspice thread; wall time on the shared 8-core machine.

| date | corner | fin | wrong_words | periods off (all 22 files) | power, mW (P = 5..15) | wall time |
|---|---|---|---|---|---|---|
| 2026-12-21 | tt (1.20 V, 27 C) | 2.3 GHz | 0 | 0 | 0.27 .. 0.34 (P = 8: 0.285) | 948 s |
| 2026-12-21 | ss (1.14 V, 125 C) | 2.3 GHz | 0 | 0 | 0.24 .. 0.30 | 883 s |
| 2026-12-21 | ff (1.26 V, -40 C) | 2.3 GHz | 0 | 0 | 0.31 .. 0.38 | 755 s |

Power is the bench's pwr_pPP_sS_mw: supply power of the divider and its 5 fF load over the 8 judged
output periods. Both power-up states gave the same figures after settling, from different first OUT
edges (e.g. tt P = 15: first OUT edge at 5.88 ns from s0, 5.01 ns from s1).

Earlier runs of the same command on earlier netlists (failures, kept for the record):
- 2026-12-21 ss, first TSPC netlist: P = 5..9 counted 6/4/alternating 6,4 (detection sampled one edge
  too late; flop input missed its setup at ss). Stopped after 8 files.
- 2026-12-21 ss: P = 10, 11 counted 14, 15 (W = 4: bit 1's load came after bit 0's within one CLK
  period, too late at ss); P = 5..9 and 12..15 correct. The run ended in failed measures.
