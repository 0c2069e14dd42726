# cml bench under mismatch, 16 fixed-seed samples a corner

Date: 2026-12-21. Same cells as runs/cml-corners.md.
Command: `signoff sim signoff/keelo.toml cml --corner C --samples 16 -j 2 --out /tmp/keelo-cml/mm_C`
(C = tt, ss, ff). Statistics over the 16 samples' printed figures.

| corner | drv_duty_pct min..max | mean +- 3 sigma | drv_swing_mvppd min..max | cmos_duty_pct min..max | A divides 9.5 and 7.0 GHz |
|---|---|---|---|---|---|
| tt | 49.20..50.45 | 48.95..51.06 | 569..599 | 49.42..51.06 | 16 of 16 |
| ss | 49.13..50.57 | 48.74..51.29 | 442..508 | 49.35..52.29 | 16 of 16 |
| ff | 49.23..50.43 | 48.98..51.05 | 597..628 | 49.61..50.91 | 16 of 16 |

Power (pwr_cml_mw) over the samples: tt 18.3..19.4, ss 16.0..16.7, ff 20.6..22.1 mW.

Earlier version, for the record (tt, 8 samples): clkdrv with a DC-coupled first stage gave drv_duty_pct
48.09..51.53 (sigma about 1.2 %, mean +- 3 sigma outside 48..52). Seed by seed, A's own output duty
was off by up to 0.8 % and each pre-driver stage added up to 0.6 %; the AC-coupled first stage with DC
feedback from stage 2's outputs took that to the figures above.
