# duty: the bench's CPU time cut by holding clkdrv's mirror gate through the start-up kick

Date: 2026-12-24, 00:04 to 00:28 UTC. Worktree /work/wt/duty (branch h-duty, from main at d7f1aba); cells
unmodified. Deck before: bench/duty.sp at d7f1aba (79 ns from the operating point, figures from 76 ns).
Deck after: bench/duty.sp of this commit (45 ns, figures from 42 ns, the mirror gate held to 18 ns).
At most three ngspice processes of this task at once, on a machine shared with other helpers' runs (load
6 to 10 on 8 cores during the timed runs).

## What was done

The slow node the old deck waited out is clkdrv's mirror gate (IBIAS, about 33 pF, 16 ns at tt and ff,
21 ns at ss). Measured here (tt sample 1, 79 ns runs with the node written out, scratch decks under
build/scr, not kept): left free, the node is kicked about 4.4 mV above its operating-point value within
the first ns of the clock (cycle means: 310.63 mV over 0 to 2 ns against 306.202 mV at the operating
point) and then relaxes back with 16 ns; its running value is its operating-point value within 10 uV
(306.192 mV in a 159 ns run at tt sample 1; 283.0385 against 283.038 mV at ss sample 1). So no shift
needed sizing: the kick did, and a hold that is charged by the operating point itself absorbs it whatever
its size, at each corner and sample:

    CHOLD ibhold 0 100n                                  (charged to the operating point by the operating point)
    VHG hg 0 pwl(0 50m 18n 50m 20n 0)                    (50 mS = 20 ohm to 18 ns, ramped to 0 at 20 ns)
    BHOLD ibhold ibrd I = v(hg)*(v(ibhold) - v(ibrd))

Windows: window 1 from 26 ns, window 2 (the figures) from 42 ns, the same 16 ns spacing as before
(the slowest remaining time constant is still the mirror gate's, for whatever the hold leaves), the same
0.02 % / 1 mV check. .tran 4p 45n 24n 4p. A new diagnostic, dvbias_uv, prints window 2 minus window 1 of
the mirror gate's mean.

## Commands

    # before (deck of d7f1aba) and after (this deck), run in pairs one corner after the other, 00:24 to 00:28
    /usr/bin/time -v signoff sim signoff/keelo.toml duty --corner C --samples 4 -j 3 --out build/pair-before/C
    /usr/bin/time -v signoff sim signoff/keelo.toml duty --corner C --samples 4 -j 3 --out build/pair-v3/C
    # settled reference: the old deck with .tran 4p 159n 138n 4p and its windows moved to 140 and 156 ns,
    # run with ngspice -b on the run.sp that signoff wrote for each sample (same models, seed, cells)

Every run: no "Transient op started", no ngspice error, period 250.000 ps, the settledness check passed.

## CPU a sample (user + system of the signoff sim command, /usr/bin/time -v, 4 samples a corner)

| run | tt | ss | ff | a sample (mean of 12) |
|---|---|---|---|---|
| before, paired run (00:24 to 00:27) | 85.66 s | 84.45 s | 85.44 s | 21.30 s |
| after, paired run (00:24 to 00:28) | 53.17 s | 50.14 s | 49.49 s | 12.73 s |
| before, first run (00:04 to 00:06) | 82.82 s | 82.74 s | 83.68 s | 20.77 s |
| after, first run of the same deck (00:21 to 00:23) | 50.22 s | 48.41 s | 49.64 s | 12.36 s |

Saving: 8.6 s a sample, 40 % (paired runs; 40 % in the first pair too). For CI's 48 samples: 17.0 ->
10.2 CPU-minutes here, 6.8 CPU-minutes saved; scaled to the 20.2 CPU-minutes of the last CI run, about
12.1, 8.1 saved. The times include signoff's own Python (under 1 s a corner) and were taken on a loaded
machine; the ratio, not the seconds, is the figure to carry.

## Figures before and after, and against the settled value

Accuracy used: the deck's own stated accuracy, to its settled value (the old header: "within about
0.5 mV (0.1 %) of its settled value"; duty "within 0.01 % of its final value from 8 ns on"), with the
settled value measured by 159 ns runs of the old deck (their windows at 140 and 156 ns agree within 0.014
mV, so the reference is settled to about 0.01 mV). Duty: the before/after change itself (duty settles in
8 ns; the 159 ns runs read duty only to about 0.04 %, the meas time resolution at 156 ns, so they are not
a duty reference). Duty resolution of either deck: about 0.002 % (runs/duty-mismatch.md, "Resolution").

| corner | sample | duty_pct before | after | change | swing_mvppd before | after | change | settled swing (159 ns) | before - settled | after - settled |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 50.1662 | 50.1660 | -0.0002 | 657.65 | 657.22 | -0.43 | 657.20 | +0.45 | +0.02 |
| tt | 2 | 50.1820 | 50.1840 | +0.0020 | 659.93 | 659.51 | -0.42 | 659.50 | +0.43 | +0.01 |
| tt | 3 | 49.9700 | 49.9680 | -0.0020 | 655.65 | 655.20 | -0.45 | 655.21 | +0.44 | -0.02 |
| tt | 4 | 49.9140 | 49.9120 | -0.0020 | 662.64 | 662.19 | -0.45 | 662.19 | +0.45 | -0.01 |
| ss | 1 | 50.2400 | 50.2380 | -0.0020 | 500.29 | 499.75 | -0.54 | 499.84 | +0.45 | -0.09 |
| ss | 2 | 50.3280 | 50.3280 | +0.0000 | 485.67 | 485.19 | -0.48 | 485.29 | +0.38 | -0.09 |
| ss | 3 | 49.9880 | 49.9860 | -0.0020 | 484.95 | 484.50 | -0.45 | 484.55 | +0.39 | -0.06 |
| ss | 4 | 49.8940 | 49.8920 | -0.0020 | 506.60 | 505.86 | -0.74 | 506.13 | +0.47 | -0.27 |
| ff | 1 | 50.1275 | 50.1280 | +0.0005 | 754.69 | 754.46 | -0.23 | 754.42 | +0.27 | +0.04 |
| ff | 2 | 50.1435 | 50.1420 | -0.0015 | 758.72 | 758.50 | -0.22 | 758.46 | +0.26 | +0.04 |
| ff | 3 | 49.9820 | 49.9800 | -0.0020 | 753.97 | 753.74 | -0.23 | 753.71 | +0.26 | +0.03 |
| ff | 4 | 49.9200 | 49.9160 | -0.0040 | 760.20 | 759.97 | -0.23 | 759.94 | +0.27 | +0.03 |

Largest changes: duty -0.004 % (ff sample 4), within the 0.01 % accuracy and two steps of the 0.002 %
resolution. Swing: -0.74 mV (ss sample 4); the change is the old deck's own remainder (+0.26 to +0.47 mV
above settled: it read at 76 ns, 3.6 to 4.8 time constants) plus the new one's (-0.27 to +0.04 mV). Against
the settled value every new figure is within 0.27 mV and every old one within 0.47 mV: both within the
stated 0.5 mV, the new closer at every sample. Read as a plain before/after change, the swing moves by
more than 0.5 mV at ss samples 1 (-0.54) and 4 (-0.74): that reading is not met, and the lead decides
which reading holds. The limits rows (clk_swing >= 400 mVppd, duty 48 to 52 %) are far from either.

Diagnostics, before / after:

|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | +0.0005 / -0.0000 | -0.68 / -0.04 | -4.9 | 49.468 / 49.466 | 49.946 / 49.944 | 49.998 / 49.998 | 250.001 / 250.000 | 99.98 / 99.99 | -0.007 |
| tt | 2 | +0.0000 / +0.0020 | -0.65 / -0.04 | -5.1 | 49.926 / 49.926 | 49.748 / 49.748 | 50.066 / 50.070 | 250.000 / 250.000 | 99.83 / 99.83 | -0.007 |
| tt | 3 | +0.0000 / +0.0000 | -0.66 / -0.04 | -4.7 | 49.904 / 49.902 | 49.804 / 49.806 | 49.964 / 49.962 | 250.000 / 250.000 | 100.00 / 100.00 | -0.007 |
| tt | 4 | -0.0000 / -0.0000 | -0.68 / -0.04 | -5.2 | 49.912 / 49.914 | 49.886 / 49.884 | 49.946 / 49.946 | 250.000 / 250.000 | 99.84 / 99.85 | -0.007 |
| ss | 1 | +0.0020 / -0.0020 | -0.49 / -0.00 | +1.6 | 49.524 / 49.524 | 49.900 / 49.900 | 50.010 / 50.010 | 250.000 / 250.000 | 84.85 / 84.85 | -0.013 |
| ss | 2 | +0.0020 / +0.0010 | -0.41 / -0.00 | +1.7 | 49.580 / 49.580 | 49.627 / 49.628 | 50.160 / 50.160 | 250.000 / 250.000 | 84.55 / 84.55 | -0.012 |
| ss | 3 | +0.0000 / -0.0000 | -0.42 / -0.00 | +1.6 | 49.860 / 49.860 | 49.729 / 49.722 | 49.974 / 49.972 | 250.000 / 250.000 | 84.70 / 84.70 | -0.012 |
| ss | 4 | +0.0040 / -0.0000 | -0.51 / -0.00 | +1.4 | 50.022 / 50.022 | 49.864 / 49.864 | 49.952 / 49.950 | 250.000 / 250.000 | 84.59 / 84.59 | -0.014 |
| ff | 1 | +0.0010 / +0.0020 | -0.49 / -0.07 | -8.0 | 49.688 / 49.690 | 49.950 / 49.950 | 49.982 / 49.984 | 250.000 / 250.000 | 117.95 / 117.95 | -0.003 |
| ff | 2 | -0.0000 / +0.0000 | -0.48 / -0.07 | -8.1 | 50.016 / 50.016 | 49.784 / 49.786 | 50.050 / 50.050 | 250.000 / 250.000 | 117.95 / 117.95 | -0.003 |
| ff | 3 | +0.0000 / -0.0000 | -0.48 / -0.07 | -7.9 | 49.934 / 49.936 | 49.860 / 49.864 | 49.970 / 49.970 | 250.000 / 250.000 | 118.16 / 118.16 | -0.003 |
| ff | 4 | +0.0000 / -0.0000 | -0.49 / -0.07 | -8.0 | 49.948 / 49.946 | 49.894 / 49.894 | 49.944 / 49.944 | 250.000 / 250.000 | 117.92 / 117.92 | -0.003 |

dswing fell from -0.41..-0.68 mV to -0.00..-0.07 mV. At ss the after runs' remainder (-0.06 to -0.27 mV
from settled) is not seen by the check: after the release the mirror gate dips (the driver's stage-1
gate common mode is still settling, about 7.5 ns at ss, and pulls it through the stage-1 tails) and
recovers, so the swing passes a minimum between the windows (ss sample 1 trace, hold to 14 ns: 499.66
mVppd at 24 to 28 ns, 499.74 at 58 ns, 499.84 settled). The 159 ns runs, not the check, measured it.

## The check still fails a wrong preset (ss and tt sample 1, scratch copies of the after deck)

The hold's value can't be set wrong through CHOLD (the operating point recharges it to whatever offset
is added), so an offset source stepping in after the operating point was added to BHOLD's expression:
`BHOLD ibhold ibrd I = v(hg)*(v(ibhold) + v(hoff) - v(ibrd))`, `VOFF hoff 0 pwl(0 0 10p OFFSET)`.

| case | dswing_mvppd | dvbias_uv | run | swing error to settled |
|---|---|---|---|---|
| tt1, hold +1 mV | -3.05 | -367.7 | void | - |
| ss1, hold +1 mV | -2.18 | -347.1 | void | - |
| ss1, hold -1 mV | +2.04 | +350.5 | void | - |
| tt1, no hold (VHG 0) | -4.73 | -581.3 | void | - |
| ss1, no hold (VHG 0) | -2.25 | -360.7 | void | - |
| tt1, hold +0.3 mV | -0.95 | -113.8 | passes | +0.63 mV (657.83) |
| ss1, hold +0.3 mV | -0.66 | -103.1 | passes | +0.53 mV (500.37) |
| ss1, hold +0.1 mV | -0.22 | -33.3 | passes | +0.12 mV (499.96) |

A hold off by 1 mV or none voids the run; one off by 0.3 mV passes with the swing 0.5 to 0.6 mV off,
0.66 to 0.8 times the window change (the old deck's free relaxation passed with 0.26 to 0.47 mV left).

## What was tried, in order (scratch runs, build/scr, not kept)

1. A hold through 200 ohm at the operating point (tt1): too soft, the kick decayed with 4.3 ns.
2. 1 nF via 20 ohm and a switch, released at 6 and 8 ns, windows 14/30 ns, 33 ns runs (9.3 CPU-s a sample): swing -0.19 to +0.18 mV from settled, but by luck: the kick's charge moved the 1 nF by 0.15 mV,
   and the abrupt release moved the node by up to 74 uV depending on the ripple's phase (ff1).
3. 100 nF with the ramped release at 6 to 8 ns, windows 14/30 ns: tt -0.12 to -0.15, ff -0.02, ss -0.34
   to -0.56 mV from settled with dswing near 0 (the dip above): rejected.
4. Release at 12 to 14 ns, windows 22/38 ns, 41 ns runs (11.2 CPU-s a sample): tt and ff within 0.04 mV,
   ss -0.11 to -0.33 mV.
5. Softer holds (10 and 5 mS) to 14 ns, ss1: the kick decays over several ns instead of 0.6 ns; 10 mS
   -0.16 mV from settled at 38 ns (no better), 5 mS still falling 0.17 mV from 22 to 38 ns.
6. A 10 nH series coil in the hold (transparent to the 8 GHz ripple): no change; the ripple is not what
   sets the held node's offset.
7. A temporary 2.1 kohm across the stage-1 feedback resistors (to speed up its common mode): it cut the
   stage-1 swing while on (ss 463 against 500 mVppd), and its release kicked the mirror gate by 0.19 mV:
   rejected.
8. Kept: release at 18 to 20 ns, windows 26/42 ns, 45 ns runs.

## Not run, and open

- Samples 5 to 16 and the no-mismatch runs: not run with the new deck; CI's run re-measures all 48.
- The ss remainder (-0.06 to -0.27 mV) is below the check's reach; a longer hold (to 18 ns instead of 14)
  only took it from -0.33 to -0.27 at ss sample 4.
- The duty reference is the old deck, not a 159 ns run (too coarse there, see above).
