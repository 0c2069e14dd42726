# meas: Keelo's measurement code

`keelo_meas` reads the benches' ngspice `wrdata` files and prints figures as `name = number`, one a line,
in the row's unit. Build and test from the project's root with `make meas` and `make test` (through
`mk/meas.mk`), or alone with `make -C meas` and `make -C meas test`. C++17, g++, -O2.

| file | what |
|---|---|
| wave.hpp, wave.cpp | the library: wrdata reader, crossings (linear interpolation, optional hysteresis), periods and frequency, duty, edge delays, trapezoidal average, band overlap, divider count, loop lock figures, first correction after a phase step |
| commands.hpp, commands.cpp | the four subcommands' figures, built from the library |
| keelo_meas.cpp | the command line |
| meas_test.cpp | unit tests on signals with known answers; the last line is `N passed, M failed`, exit 1 when any failed |

## Input files

ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`: a header line of names, then rows of
numbers; column 1 is time in seconds (uneven steps). Trailing spaces, blank lines and CRLF are accepted.
A missing or empty file, a line that does not parse (nan included), a short row, time going back or the
wrong number of columns is an error: a message on stderr, no figures on stdout, exit 1 (usage: exit 2).

| subcommand | files | columns (after time) |
|---|---|---|
| `vco [DIR] [--vdd V] [--hyst 0.02]` | DIR/vco_b00_lo.dat .. vco_b15_hi.dat, all 32 (lo: VCTRL = 0.30 V, hi: VDD - 0.30 V) | 1: the differential output (e.g. `wrdata f v(outp)-v(outn)`) |
| `div [DIR] [--vdd V] [--vth V]` | DIR/div_pPP_sS.dat, PP = 05..15, S = 0, 1, ... (two or more states a word) | 2: clk, out |
| `loop FILE [--ncyc 16] [--vdd V] [--tstep T --lead\|--lag] [--traj OUT.csv] [--pdth V] [--hyst 0.02]` | FILE | 6: ref, fb, vco (differential), up, dn, isup (A of the supply source, ngspice's sign) |
| `duty FILE [--ncyc 8] [--hyst 0.02]` | FILE | 2: p, n |

DIR defaults to `$SIGNOFF_DIR`, else `.`; VDD to `$SIGNOFF_VDD` (an error when neither is given; `duty`
needs none). Numbers take SPICE suffixes (`--tstep 200n`).

## Figures

- vco: `f_bNN_lo_ghz`, `f_bNN_hi_ghz`, `kvco_bNN_mhzv` for NN = 00..15, then `fmin_ghz`, `fmax_ghz`,
  `overlap_pct`. Frequency = (count - 1) / (last - first) of the rising zero crossings in the file's second
  half (5 crossings at least; 20 mV differential hysteresis, so a dead oscillator is an error, not a
  frequency). A file is refused (an error, no figures) when its second half's differential peak (max
  |v|) is under 300 mV, or when its first half's frequency differs from its second half's by more than
  0.5 MHz (not settled): the bench writes two consecutive windows of a settled oscillator. Kvco = (hi - lo) / ((VDD - 0.30) - 0.30). Overlap of codes k, k+1: (min of tops - max of
  bottoms) / the wider range x 100, the worst pair (negative when bands do not meet).
- div: `div_pPP_sS_bad` for each file: the clk rising edges in [out_k, out_k+1) for consecutive out
  rising edges, first 4 output periods skipped, the next 8 judged against PP; 8 when fewer than 8 exist.
  Edges at VDD/2 (or --vth, which must lie within VDD/4 .. 3 VDD/4), and an edge counts only when the
  column swings from below VDD/4 to above 3 VDD/4 (hysteresis VDD/2): an OUT that does not swing (flat
  near a rail or near mid-supply with ripple, or pulses under 3 VDD/4) has no edges, and its file is 8
  periods off. (Until 2026-12-23 the threshold was mid-way between each column's own min and max, so a
  flat OUT with millivolts of ripple counted as periods.) Then `wrong_words`: words 5..15 with a bad file,
  or fewer than 2 state files.
- loop: REF and FB rising edges at VDD/2, vco rising zero crossings. The window is the last NCYC
  reference cycles (ending at the last REF edge, or with --tstep the last one at or before T, so that the
  step does not enter the lock figures). `lock_err_ps` = max |t_ref - t_fb| and `spe_ps` = mean
  (t_ref - t_fb) over the NCYC REF edges that start the window's cycles, each paired with the nearest FB
  edge; `ratio` = oscillator cycles (fractions interpolated) between the window's first and last REF edge
  / NCYC; `power_mw` = -VDD x trapezoidal mean of isup over the window x 1000. With --tstep: `sign` = 1
  when the first PFD cycle (one reference period centred on a REF edge after T) with |UP width - DN width|
  > 50 ps has UP wider (--lead) or DN wider (--lag), else -1; `first_corr_ps` = UP width - DN width of
  that cycle (not printed when no cycle exceeds 50 ps). UP/DN thresholds VDD/2 (or --pdth).
  `--traj OUT.csv` writes `t_ref_s,ref_minus_fb_ps` for every REF edge.
- duty: `duty_pct` = mean over the last NCYC cycles of (fall - rise) / period of p - n at zero;
  `swing_mvppd` = mean of each cycle's max - min of p - n, in mV.

Notes (worst band pair, divider counts, the first correction's widths) go to stderr.
