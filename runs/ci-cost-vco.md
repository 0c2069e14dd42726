# vco bench: its CPU cost (design review, finding S-6)

Date: 2026-12-22, 22:29 to 23:45 UTC. Files: bench/vco.sp (this change), spice/vco.spice, spice/coil.spice,
spice/bias.spice, spice/cmldiv2.spice and meas/build/keelo_meas as committed before it (the post-processor
is unchanged). Machine: 8 cores shared with the other helpers' runs, load average 7 to 10.5 during every
run below (one ngspice thread each; this task ran one run at a time). CPU = the user time of
`/usr/bin/time -v signoff sim ...` (ngspice and the post command together).

## What changed

The old bench ran one transient a point: 34 transients (32 points and two warm-ups) of 32 ns, each from
its own operating point and presets, each throwing away its first 20 ns, 1088 ns of transient a corner.
The new bench runs two transients a corner, one for each VCTRL (0.30 V and VDD - 0.30 V), each from a true
operating point. In each, the oscillator keeps running while PWL sources step the band code 0, 1, .., 15,
so that every point starts from the running state of the one before; band 0 starts from presets (tank
common mode and tail node, per corner and side, band 0's own values from the runs before_tt/ss/ff below)
and waits 24 ns; each later code waits a settle set by the largest bit that turns on at its switch (4, 8,
20 and 26 ns for bits 0, 1, 2 and 3), then two windows of 2.5 ns (20 periods at 8 GHz; 6 ns and 48
periods before). 468 ns of transient a corner, 43 % of the old. No point is simulated twice, and the
warm-up points are gone. The checks stand as they were: keelo_meas refuses a point whose two windows
differ by more than 0.5 MHz or whose differential peak is under 300 mV, and the deck fails a measure on
the same conditions (the run is void). The step stays 2.5 ps (50 a cycle at 8 GHz).

Commands (from /work/main; "before" ran the deck of commit 50e953c, copied to build/vco/vco_before.sp,
through a copy of signoff/keelo.toml that points at it, because bench/vco.sp was already being edited):

    signoff sim build/vco/keelo_before.toml vco --corner C --out build/vco/before_C    (C = tt, ss, ff)
    signoff sim signoff/keelo.toml vco --corner C --out build/vco/final_C

## Cost and figures, before and after (measured by the bench)

| corner | CPU before (before_C) | CPU after (final_C) | after / before | fmin_ghz before / after | fmax_ghz before / after | overlap_pct before / after | largest change of a band's frequency | largest abs dfw after (before) |
|---|---|---|---|---|---|---|---|---|
| tt | 583.0 s (9.7 min) | 225.4 s (3.8 min) | 38.7 % | 7.38801 / 7.38802 | 8.74770 / 8.74770 | 52.096 / 52.002 | 0.247 MHz (band 3, hi) | 0.065 (0.077) MHz |
| ss | 574.2 s (9.6 min) | 223.0 s (3.7 min) | 38.8 % | 7.28015 / 7.28007 | 8.79372 / 8.79373 | 45.908 / 45.906 | 0.253 MHz (band 8, lo) | 0.128 (0.279) MHz |
| ff | 560.3 s (9.3 min) | 225.0 s (3.8 min) | 40.2 % | 7.41322 / 7.41318 | 8.60548 / 8.60548 | 56.874 / 56.753 | 0.327 MHz (band 3, hi) | 0.209 (0.065) MHz |

Every row met at every corner, before and after; no run's log holds "Transient op started", an ngspice
error or the bench's "not settled" line. Every band frequency moved by 0.33 MHz or less, inside the
bench's own 0.5 MHz; fmin and fmax by 0.08 MHz or less; overlap by 0.12 points or less.
The 26 to 28 minutes a corner of CI run C (runs/ci-cost.md) were wall minutes with 8 jobs at once; the
same ratio (39 to 40 %) would give about 10 to 11 minutes there, not the 8 that the issue aimed at. What is
left: 2 x 24 ns of start, 32 x 5 ns of windows, and the settles, of which bit 3's (26 ns) and bit 2's
(2 x 20 ns) are set by the plates (below); bit 2 alone would need about 14 ns, the planted fault 20.

Where the new figures differ: the first bands at VDD - 0.30 V read 0.1 to 0.33 MHz low at tt and ff
(bands 1 to 3, and 5 to 7 at ff); bands 4 and 12, after their 20 ns, are within 0.06 MHz, and band 8
reads 0.17 to 0.18 MHz high there (bit 3's tail). Each
switch steps the tank's common mode by 1 to 3 mV (vcm in runs/vco-bands.md), which the 300 fF couplings
carry onto the varactor gates and taps, whose slow mode is about 35 ns (runs/vco-settle.md); the old bench
restarted every point with the taps at their operating-point values, which are their settled values. Not
isolated further (the taps were not saved).

## Settling after a one-code switch (scratch runs of the new deck with the whole output saved)

probe_tt: tt, VCTRL 0.30 V only, a uniform 10 ns settle and two 3 ns windows (build/vco/vco_probe.sp of
that time, `signoff sim build/vco/keelo.toml vco --corner tt --out build/vco/probe_tt`, 301.8 s CPU).
probe_ss: ss, both sides, the final schedule but 5 and 8 ns for bits 0 and 1 (`signoff sim
build/vco/keelo_probe.toml vco --corner ss --out build/vco/probe_ss`, 243.0 s; its rows met: 7.28007,
8.79373 GHz, 45.905 %). Frequency of 2 ns windows starting t after the switch, in MHz from the old bench's
value for that band (the same method as keelo_meas: rising zero crossings, 20 mV hysteresis):

| switch (largest bit turning on) | run | t = 2 ns | 4 ns | 6 ns | 8 ns | 12 ns |
|---|---|---|---|---|---|---|
| 0 -> 1 (bit 0) | probe_tt lo | +0.20 | -0.10 | -0.10 | -0.08 | |
| 0 -> 1 (bit 0) | probe_ss lo / hi | +0.85 / +0.96 | +0.06 / -0.05 | +0.02 / -0.09 | +0.02 / -0.06 | |
| 1 -> 2 (bit 1) | probe_tt lo | +3.16 | +0.33 | -0.05 | -0.10 | |
| 1 -> 2 (bit 1) | probe_ss lo / hi | +7.65 / +11.35 | +1.36 / +1.67 | +0.37 / +0.30 | +0.12 / +0.02 | |
| 3 -> 4 (bit 2) | probe_tt lo | +33.3 | +5.58 | +1.87 | +0.69 | (13 to 16 ns: +0.03) |
| 3 -> 4 (bit 2) | probe_ss lo / hi | +108 / +141 | +12.9 / +20.0 | +4.58 / +6.73 | +1.96 / +2.90 | +0.39 / +0.61 |
| 7 -> 8 (bit 3) | probe_tt lo | +441 | +58.6 | +17.5 | +8.35 | (10 to 13 ns: +4.07; 13 to 16: +1.78) |
| 7 -> 8 (bit 3) | probe_ss lo / hi | +716 / +760 | +269 / +328 | +6.7 / +52.3 | +11.8 / +25.2 | +4.27 / +7.75 |

The slow switches are the ones where a bit turns on: its plates sit at VDD while it is off and fall to
0 V through the two 10.5 kohm bias resistors, and its switch only conducts as they fall (time constant
about 3.6 ns for bit 3 from the tail, about 2 to 2.5 ns for bit 2). runs/vco-settle.md measured a switch
where bit 2 turns off (7 -> 3) and found 6 to 12 ns; a bit turning on takes longer: at ss bit 3 is still
4 to 8 MHz off 12 to 14 ns after its switch, within 0.25 MHz at 28 to 31 ns. The band search waits 16
reference cycles (64 ns) after each switch, so it is not touched, but "within 6 to 12 ns" does not hold
for every switch.

## Attempts that failed (each voided its run, as the bench's check is meant to)

- probe_tt (uniform 10 ns settle): band 8 at 0.30 V read +4.07 and +1.78 MHz in its two windows (1.8
  MHz apart): the deck's "not settled" line, the run void (at 0.30 V only; VDD - 0.30 V not reached).
  Cause: bit 3 turning on (above). Fix: a settle for each code set by the largest bit that turns on.
- after_ss (settles 2.5, 5, 14, 26 ns, chosen from tt): void at ss, the windows of bands 2 (0.30 V and
  VDD - 0.30 V) and 6 (VDD - 0.30 V) 0.51 to 0.72 MHz apart; its second windows were within 0.25 MHz of
  the old bench. Cause: at ss the swing settles more slowly after a switch. Fix: 4 and 8 ns for bits 0
  and 1 from probe_ss. The same settles at tt (run after_tt, 195.1 s) had met every row, within 0.33 MHz.
- after2_tt (bit 2 raised to 20 ns for the planted fault, tt, 212.4 s): met, within 0.33 MHz; replaced by
  final_tt with the ss settles.

## Planted fault 1 (bank bits 2 and 3 swapped) at tt

Scratch tree: `git archive HEAD` (d3fadcf; no commit after 50e953c touches spice/, meas/, signoff/ or the
patch) into /tmp/vcofault, the new bench/vco.sp and keelo_meas copied in, `patch -p1 <
tests/faults/bank_bits_swapped.patch`, then from there `signoff sim signoff/keelo.toml vco --corner tt
--out build/vco/fault_tt`.

Result (238.4 s CPU): band_overlap missed, -198.80 % (at least 30; worst pair 7 and 8: band 4 reads
7.86997 GHz below band 3's 8.27701, band 8 8.18929 above band 7's 7.65435 at 0.30 V); vco_low 7.38803 GHz
and vco_high 8.74770 GHz met. Every point was read settled (largest |dfw| 0.190 MHz, no "not settled"
line, no "Transient op started"), so the fault fails band_overlap by its figure, not by a void run
(CI run C, old bench: -169 to -231 % over the corners, runs/ci-cost.md).

## Per band, before (before_C) and after (final_C)

f in GHz from keelo_meas; diff = after - before in MHz; dfw = the deck's second window minus its first
(15 periods each); vpk = the differential peak in the second window.

tt:

| band | f lo before | f lo after | diff MHz | f hi before | f hi after | diff MHz | dfw lo / hi after MHz | vpk lo / hi after mV |
|---|---|---|---|---|---|---|---|---|
| 0 | 8.54637 | 8.54637 | +0.002 | 8.74770 | 8.74770 | -0.005 | +0.000 / +0.000 | 805 / 854 |
| 1 | 8.45423 | 8.45414 | -0.087 | 8.65126 | 8.65107 | -0.190 | +0.005 / +0.025 | 798 / 847 |
| 2 | 8.36390 | 8.36381 | -0.088 | 8.55732 | 8.55714 | -0.178 | +0.009 / +0.034 | 788 / 836 |
| 3 | 8.27711 | 8.27701 | -0.103 | 8.46649 | 8.46625 | -0.247 | +0.009 / +0.038 | 782 / 828 |
| 4 | 8.18939 | 8.18937 | -0.014 | 8.37579 | 8.37585 | +0.061 | +0.004 / -0.037 | 769 / 814 |
| 5 | 8.10751 | 8.10746 | -0.053 | 8.29007 | 8.28998 | -0.083 | -0.004 / +0.023 | 763 / 807 |
| 6 | 8.02688 | 8.02683 | -0.053 | 8.20614 | 8.20607 | -0.074 | -0.004 / +0.022 | 753 / 797 |
| 7 | 7.94945 | 7.94940 | -0.048 | 8.12505 | 8.12495 | -0.104 | -0.004 / +0.031 | 748 / 790 |
| 8 | 7.86986 | 7.86985 | -0.012 | 8.04330 | 8.04348 | +0.177 | -0.041 / -0.065 | 731 / 773 |
| 9 | 7.79650 | 7.79646 | -0.040 | 7.96648 | 7.96649 | +0.013 | -0.008 / -0.008 | 726 / 767 |
| 10 | 7.72393 | 7.72390 | -0.031 | 7.89093 | 7.89092 | -0.005 | -0.004 / +0.000 | 717 / 757 |
| 11 | 7.65432 | 7.65430 | -0.017 | 7.81802 | 7.81800 | -0.019 | -0.004 / +0.000 | 712 / 751 |
| 12 | 7.58290 | 7.58288 | -0.027 | 7.74416 | 7.74421 | +0.046 | +0.000 / +0.000 | 700 / 739 |
| 13 | 7.51674 | 7.51674 | -0.006 | 7.67489 | 7.67492 | +0.024 | -0.008 / -0.008 | 695 / 733 |
| 14 | 7.45100 | 7.45099 | -0.005 | 7.60649 | 7.60651 | +0.026 | -0.007 / -0.004 | 686 / 724 |
| 15 | 7.38801 | 7.38802 | +0.009 | 7.54055 | 7.54058 | +0.033 | -0.007 / -0.004 | 681 / 718 |

ss:

| band | f lo before | f lo after | diff MHz | f hi before | f hi after | diff MHz | dfw lo / hi after MHz | vpk lo / hi after mV |
|---|---|---|---|---|---|---|---|---|
| 0 | 8.59130 | 8.59129 | -0.004 | 8.79372 | 8.79373 | +0.017 | +0.015 / +0.021 | 700 / 758 |
| 1 | 8.48781 | 8.48782 | +0.012 | 8.68637 | 8.68629 | -0.079 | -0.053 / -0.025 | 686 / 743 |
| 2 | 8.38518 | 8.38524 | +0.052 | 8.58051 | 8.58048 | -0.030 | -0.061 / -0.054 | 670 / 726 |
| 3 | 8.28778 | 8.28788 | +0.102 | 8.47944 | 8.47943 | -0.009 | -0.060 / -0.024 | 657 / 712 |
| 4 | 8.18672 | 8.18666 | -0.056 | 8.37577 | 8.37581 | +0.048 | -0.009 / -0.005 | 637 / 691 |
| 5 | 8.09492 | 8.09497 | +0.051 | 8.28045 | 8.28056 | +0.117 | -0.039 / -0.055 | 625 / 678 |
| 6 | 8.00337 | 8.00343 | +0.065 | 8.18594 | 8.18610 | +0.155 | -0.051 / -0.071 | 610 / 661 |
| 7 | 7.91669 | 7.91678 | +0.092 | 8.09588 | 8.09609 | +0.210 | -0.050 / -0.061 | 598 / 649 |
| 8 | 7.82316 | 7.82290 | -0.253 | 8.00064 | 8.00047 | -0.170 | -0.073 / -0.128 | 576 / 626 |
| 9 | 7.74114 | 7.74098 | -0.160 | 7.91536 | 7.91530 | -0.064 | -0.012 / -0.038 | 565 / 614 |
| 10 | 7.65875 | 7.65869 | -0.065 | 7.83029 | 7.83037 | +0.077 | -0.016 / -0.049 | 550 / 599 |
| 11 | 7.58106 | 7.58102 | -0.038 | 7.74947 | 7.74967 | +0.197 | -0.015 / -0.052 | 538 / 587 |
| 12 | 7.49849 | 7.49837 | -0.121 | 7.66479 | 7.66480 | +0.002 | -0.004 / -0.008 | 520 / 569 |
| 13 | 7.42480 | 7.42467 | -0.124 | 7.58808 | 7.58822 | +0.139 | +0.011 / -0.038 | 509 / 557 |
| 14 | 7.35025 | 7.35012 | -0.129 | 7.51105 | 7.51119 | +0.143 | -0.004 / -0.045 | 494 / 543 |
| 15 | 7.28015 | 7.28007 | -0.081 | 7.43814 | 7.43832 | +0.173 | +0.028 / -0.041 | 484 / 532 |

ff:

| band | f lo before | f lo after | diff MHz | f hi before | f hi after | diff MHz | dfw lo / hi after MHz | vpk lo / hi after mV |
|---|---|---|---|---|---|---|---|---|
| 0 | 8.41329 | 8.41330 | +0.010 | 8.60548 | 8.60548 | +0.004 | -0.005 / +0.015 | 874 / 917 |
| 1 | 8.33426 | 8.33415 | -0.108 | 8.52259 | 8.52237 | -0.225 | +0.019 / +0.044 | 871 / 913 |
| 2 | 8.25766 | 8.25755 | -0.108 | 8.44292 | 8.44266 | -0.265 | +0.045 / +0.057 | 864 / 905 |
| 3 | 8.18276 | 8.18262 | -0.141 | 8.36441 | 8.36408 | -0.327 | +0.000 / +0.033 | 861 / 901 |
| 4 | 8.10921 | 8.10921 | -0.001 | 8.28849 | 8.28849 | -0.001 | +0.009 / +0.005 | 851 / 890 |
| 5 | 8.03812 | 8.03805 | -0.063 | 8.21394 | 8.21377 | -0.168 | +0.009 / +0.076 | 848 / 886 |
| 6 | 7.96895 | 7.96886 | -0.094 | 8.14193 | 8.14173 | -0.201 | +0.017 / +0.040 | 842 / 879 |
| 7 | 7.90133 | 7.90124 | -0.096 | 8.07102 | 8.07079 | -0.228 | +0.029 / +0.026 | 838 / 876 |
| 8 | 7.83531 | 7.83543 | +0.118 | 8.00339 | 8.00356 | +0.174 | -0.037 / -0.209 | 825 / 862 |
| 9 | 7.77090 | 7.77089 | -0.014 | 7.93582 | 7.93576 | -0.057 | -0.004 / +0.004 | 823 / 858 |
| 10 | 7.70799 | 7.70794 | -0.056 | 7.87029 | 7.87016 | -0.133 | +0.012 / +0.017 | 817 / 852 |
| 11 | 7.64654 | 7.64649 | -0.054 | 7.80584 | 7.80569 | -0.146 | +0.012 / +0.041 | 814 / 848 |
| 12 | 7.58551 | 7.58552 | +0.011 | 7.74274 | 7.74273 | -0.009 | +0.004 / +0.008 | 805 / 838 |
| 13 | 7.52683 | 7.52680 | -0.036 | 7.68120 | 7.68110 | -0.101 | +0.011 / +0.008 | 802 / 835 |
| 14 | 7.46934 | 7.46930 | -0.037 | 7.62133 | 7.62121 | -0.114 | +0.011 / +0.015 | 796 / 829 |
| 15 | 7.41322 | 7.41318 | -0.032 | 7.56248 | 7.56237 | -0.113 | +0.004 / +0.023 | 793 / 825 |

Not run: the fault at ss and ff; the old bench's figures against 600 ns runs (only band 7 at tt,
runs/vco-settle.md); a sweep downward or in another order; windows shorter than 2.5 ns.
