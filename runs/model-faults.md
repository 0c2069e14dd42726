# Planted fault 2: which slip on the pump's always-on leg moves a model row

Date: 2026-12-22. Model: model/build/keelo_model (commit 91fd9c6's model and logic). Block figures: the
model bench's parameter files at tt and ss (`signoff sim signoff/keelo.toml model --corner C`, files of
runs/model-params.md), with every pump current (UP and DN, every code and VCTRL) scaled by hand in a
scratch copy: x (4 + T)/(8 + T) for the architecture's half-width 8-unit leg, x T/(8 + T) for the leg
that never reaches VCTRL. This scaling stands for the slips; it is not a transistor run of the patched pump.
Command, for each file and REF = 243.75, 250 and 256.25 MHz (7.8, 8.0, 8.2 GHz):
`model/build/keelo_model --params FILE --ref REF`.

| corner | slip | target GHz | trim | Icp uA | bw_mhz (2 to 5) | peaking_db (<= 1.5) |
|---|---|---|---|---|---|---|
| tt | none (the model bench) | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 51.6 / 52.5 / 51.7 | 3.37 / 3.17 / 3.75 | 1.14 / 1.18 / 1.07 |
| tt | half-width leg | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 35.7 / 36.3 / 35.8 | 2.29 / 2.17 / 2.54 | 1.46 / 1.51 / 1.36 |
| tt | leg off VCTRL | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 19.8 / 20.2 / 19.9 | 1.33 / 1.28 / 1.46 | 2.17 / 2.25 / 2.03 |
| ss | none (the model bench) | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 42.4 / 43.0 / 43.5 | 3.50 / 3.73 / 3.29 | 0.93 / 0.90 / 0.97 |
| ss | half-width leg | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 29.4 / 29.8 / 30.1 | 2.36 / 2.51 / 2.22 | 1.20 / 1.15 / 1.24 |
| ss | leg off VCTRL | 7.8 / 8.0 / 8.2 | 5 / 5 / 5 | 16.3 / 16.5 / 16.7 | 1.33 / 1.40 / 1.27 | 1.80 / 1.73 / 1.87 |

The trim measures Kvco alone (the count difference at VMID -+ 0.15 V), so it cannot see a pump current
slip: it keeps T = 5, and the bandwidth falls with Icp. A half-width leg takes Icp down by 31 % and leaves
the bandwidth inside 2 to 5 MHz at tt and ss (2.17 MHz at worst; it does put tt's peaking at 1.51 dB), so
as the architecture wrote it, the fault moves no bandwidth row (the issue foresaw this). The planted fault 2
is therefore the leg's output switches wired to the dummy node in place of VCTRL
(tests/faults/pump_leg_open.patch): Icp = 4 uA x T, bandwidth 1.3 to 1.5 MHz. ff was not tried here (its
model bench run was still going); CI's fault check runs the patched pump at every corner.

## Fault 2 on the vb pump, by the model bench on the patched pump (2026-12-23, 22:36 to 22:46 UTC)

tests/faults/pump_leg_open.patch was regenerated on the vb pump's lines (commit 2b4c4dd) and applied with
`git apply` to a `git archive` copy of 2b4c4dd in /tmp/fault2; there, `signoff sim signoff/keelo.toml model
--corner tt --out build/f2tt` (the machine shared with five helpers and two long runs). The model bench
extracts the patched pump with blockfit, so this is the transistor pump with the leg off VCTRL, not the
scaling above:

| corner | target GHz | band | trim | Icp uA | bw_mhz (2 to 5) | peaking_db (<= 1.5) | relock_us |
|---|---|---|---|---|---|---|---|
| tt | 7.8 | 10 | 5 | 19.76 | 1.33 | 2.20 | 2.22 |
| tt | 8.0 | 8 | 5 | 20.37 | 1.29 | 2.26 | 2.46 |

The bandwidth row fails at tt (1.29 MHz) as the fault entry expects, and peaking fails with it. ss and ff
were not run here; CI's fault check runs them.

## Faults 1 and 2 through signoff's fault check (2026-12-24, 00:37 to 00:50 UTC)

`signoff run signoff/keelo.toml --only faults` on a scratch copy of commit c6b8d54 (/tmp/fq, `make meas
model-build` first; 8 cores shared with three loop-bench runs and the long loop run). With `--only faults`
signoff also starts a clean run of every row (folder faults/clean-spec), since no spec check ran before it;
that clean run was stopped by hand after 10 minutes (only its loop runs had started), so the check itself
ended in ERROR for all three faults ("signoff exited with 143"), and only the faulted runs are read here:

| fault | rows run on the patched copy | result |
|---|---|---|
| pump_leg_open (fault 2) | bandwidth (model bench, tt, ss, ff) | bandwidth 1.048 to 1.525 MHz, all three corners outside 2 to 5 MHz: caught |
| band_search_wrong_way (fault 3) | logic_bench | failed: caught |
| bank_bits_swapped (fault 1) | band_overlap (vco bench, tt, ss, ff) | tt and ff read (tt -198.8 %); **ss void**: the swapped bank's code 4 at VDD - 0.30 V read 0.58 MHz between its windows (the bench's limit 0.5 MHz) after the bench's 20 ns settle, so the run gave no value. A void run is no catch. |

The cause: bench/vco.sp waited 20 ns after code 4's and code 12's switch (bit 2 on), which it had sized so
that the swapped bank (the 8-LSB bit turning on there) would still read settled; at ss at VDD - 0.30 V it
did not. Fix: those codes wait bit 3's 26 ns (ts2 = 26n; 12 ns more a transient, about 5 % of the bench).
Runs at ss, `signoff sim signoff/keelo.toml vco --corner ss` on scratch copies of c6b8d54 with the fix
(/tmp/v1) and with the fix and fault 1's patch (/tmp/v2), 00:52 to 00:58 UTC:

| copy | vco_low (GHz) | vco_high (GHz) | band_overlap (%) |
|---|---|---|---|
| the fix, no fault | 7.28007 | 8.79373 | 45.919 |
| before the fix (CI runs G to J, README) | 7.280 | 8.794 | 45.9 |
| the fix with fault 1 | 7.28007 | 8.79373 | **-230.63: caught** |

tt and ff were not rerun with the fix; CI's next run reads them (before the fix both corners already read a
value with the fault).
