# meas: unit tests of keelo_meas

- Command: `make -C meas meas-clean && make -C meas && make -C meas test` (from /work/main; g++ 12.4, -std=c++17 -O2)
- Corner: none (C++ on synthetic signals with known answers; no simulation)
- Result: 14 passed, 0 failed (exit 0); the test program runs in about 1.6 s
- Later the same day, after `edges` and `--lock-at-end` were added with two tests: 16 passed, 0 failed (`make test`)
- Date: 2026-12-21

Also run the same day: ngspice's own `wrdata` output (wr_singlescale, wr_vecnames; a header of
names, 8-digit %e rows with trailing spaces) read by `keelo_meas vco`: 8.0 GHz and 8.2 GHz sources
measured 8 and 8.2000031 GHz (0.4 ppm). A 1.2 M-row, 7-column loop file reads and measures in 2.5 s.
