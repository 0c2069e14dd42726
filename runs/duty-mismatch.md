# duty: the forwarded clock's duty cycle and swing at the link load, 16 fixed-seed samples a corner

Date: 2026-12-22, 05:24 to 06:38 UTC. Deck: bench/duty.sp as of this record (new). Cells: spice/cmldiv2.spice,
spice/clkdrv.spice, spice/bias.spice, spice/cml2cmos.spice and bench/link_load.spice as of commit c74f8c7
(unchanged since 94bc1a2), unmodified in the work tree.

Commands (from /work/main, at most two ngspice processes of this task at once, on a machine shared with
other helpers' runs, load 2.5 to 5):

    signoff sim signoff/keelo.toml duty --corner tt --samples 16 -j 2 --out build/duty/tt
    signoff sim signoff/keelo.toml duty --corner ss --samples 16 -j 2 --out build/duty/ss
    signoff sim signoff/keelo.toml duty --corner ff --samples 16 -j 2 --out build/duty/ff

What the bench is (details in the deck's header): cmldiv2 A driven by an ideal differential 8.0 GHz sine
with the settled oscillator's swing and common mode at the corner (band 7 at VCTRL = VDD/2, from the
600 ns settled runs of runs/vco-settle.md: differential peak 766 / 623 / 850 mV and common mode 0.4242 /
0.4236 / 0.4319 V at tt / ss / ff), A loaded by clkdrv into the link load and by cmldiv2 B (rl=8.4u
wref=1.2u), B by cml2cmos into the 35 fF stand-in of the divider's clock input, every block on one real
`bias` block. Figures over 8 cycles of 4 GHz from the first rising crossing of CK4P - CK4N after 76 ns:
duty_pct (sum of the 8 high times over the 8 periods) and swing_mvppd (peak-to-peak of CK4P - CK4N).

Settling: waited out. The slowest node is clkdrv's mirror gate (IBIAS, the common gate of its 120 tail
units): once the clock runs, the tails' ripple moves it 2 to 4 mV from its operating-point value, and it
recovers with a time constant of about 16 ns at tt and ff and 21 ns at ss (40 and 80 ns runs of the deck,
one at each corner with no mismatch and two tt samples; the swing falls 26 to 38 mV from its first ns to its
settled value, about 3 to 4 % of it; the duty is within 0.01 % of its final value from 8 ns on). Reading
after 76 ns leaves about 0.5 mV (0.1 %) of swing at every corner. Each run checks it: window 1 (8 cycles
from 60 ns) and window 2 (from 76 ns, the figures) must agree within 0.02 % of duty and 1 mV of swing, or
the run fails a measure and is void; every run here passed, with at most 0.004 % and 0.69 mV between the
windows (the column dswing: the swing still falling a little, as the time constant predicts). Every run:
a true operating point (dynamic gmin stepping; source stepping for ff samples 4 and 11), no "Transient op
started", no ngspice error, window 2's period 250.000 ps (A divides by 2).

## Results

Statistics over the 16 samples (sigma with n - 1, as signoff computes it; mean -+ 3 sigma is signoff's
duty_3sigma row). Limits: duty 48 to 52 % every sample and mean -+ 3 sigma; clk_swing >= 400 mVppd every
sample.

| corner | duty_pct min / max | mean | sigma | mean - 3 sigma / mean + 3 sigma | swing_mvppd min / max | mean | sigma | mean -+ 3 sigma | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 49.264 / 50.440 | 50.040 | 0.294 | 49.157 / 50.922 | 645.7 / 673.1 | 660.4 | 6.6 | 640.5 / 680.2 | 13 min 04 s (rerun 13 min 12 s) |
| ss (1.14 V, 125 C) | 49.008 / 50.632 | 50.065 | 0.423 | 48.798 / 51.333 | 480.1 / 515.0 | 498.3 | 10.6 | 466.5 / 530.2 | 12 min 47 s (rerun 11 min 43 s) |
| ff (1.26 V, -40 C) | 49.340 / 50.393 | 50.034 | 0.262 | 49.249 / 50.818 | 741.8 / 770.3 | 757.7 | 6.8 | 737.3 / 778.1 | 14 min 29 s |

Every row is met at every corner: duty, duty_3sigma and clk_swing, "met on the schematic" in signoff's
table (build/duty/C/spec/table.md). Smallest margins: duty_3sigma 0.67 % of duty at ss (51.333 against 52;
48.798 against 48: 0.80 %); duty every sample 1.01 % at ss (49.008); clk_swing 80 mV at ss (480.1). Wall
time is signoff's for 16 samples at -j 2 (about 95 to 110 s a run of one core).

Where the duty error comes from (printed by the deck over the same window: A's output, the driver's stage 1
and stage 2 outputs; "output stage" = duty_pct - stage 2's duty):

| corner | sigma of A's duty | stage 1 | stage 2 | output stage's own | duty_pct |
|---|---|---|---|---|---|
| tt | 0.280 | 0.323 | 0.218 | 0.151 | 0.294 |
| ss | 0.610 | 0.473 | 0.298 | 0.218 | 0.423 |
| ff | 0.170 | 0.271 | 0.198 | 0.130 | 0.262 |

A's own duty error (up to 51.40 % at ss, sample 7) does not reach the output: the driver's AC-coupled first
stage with its DC loop from stage 2 removes it (ss sample 7: A 51.40 %, stage 2 49.86 %, output 50.15 %).
What is left is stage 2's (its DC loop nulls the mean of its differential output, not its crossing point)
and the output stage's own, about 3 : 2 in sigma; the worst sample at every corner (sample 15: 49.26 / 49.01
/ 49.34 %) has stage 2 at 49.44 / 49.26 / 49.49 % and the output stage adding -0.17 / -0.25 / -0.15 %.
The same seeds give the same ranking at every corner (samples 15, 8 low; 9, 16 high).

## Per sample

tt (seed = sample number):

| sample | duty_pct | swing_mvppd | A's duty | stage 1 | stage 2 | output stage | dduty_pct | dswing_mvppd |
|---|---|---|---|---|---|---|---|---|
| 1 | 50.164 | 657.8 | 49.470 | 49.944 | 50.000 | +0.164 | +0.0010 | -0.68 |
| 2 | 50.184 | 660.1 | 49.932 | 49.744 | 50.068 | +0.116 | +0.0008 | -0.66 |
| 3 | 49.972 | 655.7 | 49.906 | 49.802 | 49.960 | +0.012 | +0.0005 | -0.66 |
| 4 | 49.912 | 662.8 | 49.912 | 49.884 | 49.948 | -0.036 | +0.0005 | -0.68 |
| 5 | 49.962 | 663.9 | 50.048 | 49.108 | 49.798 | +0.164 | +0.0000 | -0.67 |
| 6 | 49.794 | 655.8 | 49.836 | 50.140 | 49.764 | +0.030 | -0.0010 | -0.65 |
| 7 | 50.142 | 662.7 | 50.630 | 50.360 | 49.932 | +0.210 | +0.0005 | -0.67 |
| 8 | 49.654 | 670.3 | 50.292 | 49.766 | 49.932 | -0.278 | +0.0000 | -0.61 |
| 9 | 50.440 | 661.4 | 50.282 | 49.804 | 50.360 | +0.080 | +0.0010 | -0.69 |
| 10 | 49.998 | 658.9 | 49.934 | 50.060 | 50.100 | -0.102 | +0.0005 | -0.68 |
| 11 | 50.218 | 660.1 | 49.842 | 50.082 | 50.077 | +0.142 | +0.0008 | -0.66 |
| 12 | 50.090 | 645.7 | 49.800 | 50.102 | 49.940 | +0.150 | -0.0000 | -0.67 |
| 13 | 50.120 | 667.4 | 50.170 | 50.268 | 50.118 | +0.002 | +0.0003 | -0.64 |
| 14 | 50.305 | 655.7 | 49.794 | 50.342 | 49.984 | +0.321 | +0.0005 | -0.67 |
| 15 | 49.264 | 673.1 | 49.728 | 49.556 | 49.436 | -0.172 | -0.0000 | -0.67 |
| 16 | 50.414 | 654.6 | 49.678 | 50.200 | 50.343 | +0.071 | -0.0000 | -0.69 |

ss:

| sample | duty_pct | swing_mvppd | A's duty | stage 1 | stage 2 | output stage | dduty_pct | dswing_mvppd |
|---|---|---|---|---|---|---|---|---|
| 1 | 50.240 | 500.6 | 49.522 | 49.904 | 50.010 | +0.230 | +0.0020 | -0.49 |
| 2 | 50.328 | 486.0 | 49.580 | 49.628 | 50.160 | +0.168 | -0.0000 | -0.41 |
| 3 | 49.988 | 485.4 | 49.862 | 49.720 | 49.974 | +0.014 | +0.0020 | -0.42 |
| 4 | 49.892 | 506.9 | 50.020 | 49.864 | 49.950 | -0.058 | +0.0000 | -0.51 |
| 5 | 50.020 | 508.8 | 49.454 | 48.712 | 49.788 | +0.232 | +0.0040 | -0.49 |
| 6 | 49.744 | 482.8 | 50.148 | 50.298 | 49.712 | +0.032 | -0.0000 | -0.41 |
| 7 | 50.148 | 509.5 | 51.398 | 50.556 | 49.864 | +0.284 | +0.0020 | -0.50 |
| 8 | 49.366 | 480.1 | 50.968 | 49.584 | 49.784 | -0.418 | -0.0020 | -0.34 |
| 9 | 50.632 | 502.7 | 50.470 | 49.672 | 50.502 | +0.130 | -0.0020 | -0.49 |
| 10 | 50.002 | 503.6 | 49.304 | 50.106 | 50.146 | -0.144 | +0.0020 | -0.50 |
| 11 | 50.360 | 502.5 | 49.718 | 50.110 | 50.156 | +0.204 | +0.0025 | -0.48 |
| 12 | 50.134 | 489.0 | 49.542 | 50.180 | 49.910 | +0.224 | -0.0020 | -0.46 |
| 13 | 50.188 | 494.4 | 49.874 | 50.456 | 50.186 | +0.002 | -0.0000 | -0.41 |
| 14 | 50.396 | 503.5 | 49.550 | 50.490 | 49.946 | +0.450 | +0.0015 | -0.50 |
| 15 | 49.008 | 515.0 | 49.564 | 49.474 | 49.262 | -0.254 | +0.0000 | -0.49 |
| 16 | 50.596 | 502.6 | 49.126 | 50.248 | 50.472 | +0.124 | +0.0002 | -0.51 |

ff:

| sample | duty_pct | swing_mvppd | A's duty | stage 1 | stage 2 | output stage | dduty_pct | dswing_mvppd |
|---|---|---|---|---|---|---|---|---|
| 1 | 50.128 | 754.8 | 49.688 | 49.952 | 49.980 | +0.148 | +0.0000 | -0.50 |
| 2 | 50.141 | 758.8 | 50.022 | 49.786 | 50.048 | +0.093 | -0.0005 | -0.48 |
| 3 | 49.977 | 754.0 | 49.936 | 49.858 | 49.968 | +0.009 | +0.0000 | -0.48 |
| 4 | 49.918 | 760.3 | 49.950 | 49.890 | 49.946 | -0.028 | -0.0003 | -0.49 |
| 5 | 49.964 | 759.9 | 50.126 | 49.269 | 49.816 | +0.148 | +0.0000 | -0.48 |
| 6 | 49.776 | 755.0 | 49.932 | 50.066 | 49.750 | +0.026 | -0.0000 | -0.48 |
| 7 | 50.158 | 759.1 | 50.340 | 50.310 | 49.972 | +0.186 | +0.0000 | -0.48 |
| 8 | 49.722 | 769.0 | 50.148 | 49.812 | 49.966 | -0.244 | -0.0005 | -0.44 |
| 9 | 50.393 | 758.6 | 50.220 | 49.884 | 50.328 | +0.065 | +0.0005 | -0.50 |
| 10 | 50.014 | 756.6 | 49.964 | 50.060 | 50.094 | -0.080 | -0.0002 | -0.50 |
| 11 | 50.172 | 757.5 | 49.900 | 50.084 | 50.052 | +0.120 | -0.0002 | -0.48 |
| 12 | 50.076 | 741.8 | 49.860 | 50.076 | 49.956 | +0.120 | -0.0000 | -0.49 |
| 13 | 50.122 | 764.1 | 50.132 | 50.232 | 50.116 | +0.006 | +0.0003 | -0.46 |
| 14 | 50.284 | 752.3 | 49.904 | 50.290 | 50.007 | +0.277 | -0.0002 | -0.48 |
| 15 | 49.340 | 770.3 | 49.820 | 49.584 | 49.490 | -0.150 | -0.0008 | -0.47 |
| 16 | 50.355 | 751.7 | 49.814 | 50.196 | 50.302 | +0.053 | +0.0005 | -0.50 |

Resolution: ngspice's meas keeps crossing times to 7 digits (0.01 ps at 76 ns), so duty_pct is resolved to
about 0.002 % of duty; dduty_pct's steps of 0.0005 % are that resolution.

## Runs of this record, in order

1. Design runs (scratch outputs under /tmp/keelo-duty, not kept): the deck with 40 ns (tt, two samples) and
   80 ns (ss, ff, no mismatch) transients and waveforms written out, read for the settling above.
2. tt, ss (05:24 to 05:52): the deck as recorded but for the diagnostic ibdrv_ua (the bias current into the
   driver), printed with its sign inverted (-100 uA); kept as build/duty/tt_first and build/duty/ss_first.
3. ff (05:53 to 06:08) on the recorded deck (ibdrv_ua 116 to 122 uA at ff).
4. tt and ss again on the recorded deck (build/duty/tt, build/duty/ss; 06:11 to 06:38; tt 13 min 12 s, ss 11 min 43 s):
   every figure identical to run 2's, sample by sample, but ibdrv_ua's sign (fixed seeds). ibdrv_ua over
   the samples: 98.7 to 102.8 uA at tt, 83.8 to 87.0 at ss, 116.4 to 121.5 at ff (the V/R law's corners).

## Not run, and open

- The divider's real clock input: the 35 fF stand-in stands for it (the cml bench's row cml_cdiv holds 35 fF
  at or above it); B's own load is cml2cmos's AC-coupled inverters.
- The tank is an ideal sine at one band and control voltage (band 7, VDD/2), with the settled
  oscillator's swing; the oscillator's harmonics, its own asymmetry and other bands are not in this bench.
- No extraction: every figure is on the schematic.
- Observation for the cml bench (not run there): it reads the driver's swing (drv_swing_mvppd, row
  cml_drv_swing) at 6 to 8 ns, before clkdrv's mirror gate has settled; in this deck the swing at 6 to 8 ns
  read about 2.6 to 3.9 % above its settled value (no-mismatch runs and tt sample 1). Its duty reading at 6 ns is
  within 0.02 % of settled here.

## Step size for CI's time (2026-12-22, 06:58 UTC)

The duty rows' 48 runs come before the loop's in the sign-off's row order, so their cost delays the loop
bench's start in CI. The deck's transient step went from 2 ps to 4 ps (maximum and print step). Compared
at ss with no mismatch (`signoff sim signoff/keelo.toml duty --corner ss --samples 0`, one run each, the
machine otherwise idle): duty_pct 49.998 % with either step, swing_mvppd 500.82 (4 ps) against 501.16
(2 ps) mVppd, dduty and dswing the same within 0.002 % and 0.01 mV; 40 s against 73 s of wall time. The
16-sample tables above were made with 2 ps steps; CI's run of the 4 ps deck re-measures every sample.
