# vco: band sweep, 16 codes x VCTRL 0.30 / VDD - 0.30 V, three corners

The first section is the bench as it was (each point 8 ns after a kick from the DC operating point, ideal
50 uA bias): those frequencies came from an oscillator still settling (design review, finding L-4), about
23 to 42 MHz below the settled ones at tt. The last section ("Settled bench") replaces it.

Date: 2026-12-21. Files as of this run: spice/vco.spice, spice/coil.spice, bench/vco.sp; the tank's load is
the cmldiv2 in spice/cmldiv2.spice at that date (the other helper's cell, not a placeholder any more).

Commands (from /work/main, one thread each, at most two at once):

    signoff sim signoff/keelo.toml vco --corner tt --out /tmp/keelo-vco/fin_tt
    signoff sim signoff/keelo.toml vco --corner ss --out /tmp/keelo-vco/fin_ss
    signoff sim signoff/keelo.toml vco --corner ff --out /tmp/keelo-vco/fin_ff

Figures from the bench's post command `meas/build/keelo_meas vco` (second half of each 8 ns run):

| corner | fmin_ghz (max 7.80) | fmax_ghz (min 8.20) | overlap_pct (min 30) | worst pair | vpk mV (diff. peak) | VCO supply mA | wall time |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 7.3652 | 8.7055 | 50.87 | 3/4 | 739 .. 896 | 2.60 .. 2.69 | 196 s |
| ss (1.14 V, 125 C) | 7.2591 | 8.7160 | 42.97 | 3/4 | 617 .. 854 | 2.36 .. 2.44 | 187 s |
| ff (1.26 V, -40 C) | 7.4330 | 8.6516 | 58.14 | 0/1 | 771 .. 887 | 2.74 .. 2.82 | 166 s |

Every row met at every corner; smallest margins: fmin 0.37 GHz (ff), fmax 0.45 GHz (ff), overlap 13 points
(ss). tt and ss ran side by side, ff alone. VCO supply current is the block's own (IBIAS's 50 uA comes
from a separate source), tail about 2.5 mA. The deck's quick check fq_b<NN>_<lo|hi>_ghz (20 cycles after
rise 30) agrees with keelo_meas within 0.004 %.

Per band (f at VCTRL = 0.30 V and VDD - 0.30 V, Kvco = their difference over the window, vpk = peak of
v(outp) - v(outn)):

tt:

| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo / hi mV |
|---|---|---|---|---|
| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo/hi mV |
| 0 | 8.5088 | 8.7055 | 328 | 851 / 896 |
| 1 | 8.4177 | 8.6097 | 320 | 846 / 889 |
| 2 | 8.3283 | 8.5163 | 313 | 837 / 879 |
| 3 | 8.2425 | 8.4262 | 306 | 831 / 873 |
| 4 | 8.1558 | 8.3359 | 300 | 820 / 860 |
| 5 | 8.0748 | 8.2510 | 294 | 814 / 854 |
| 6 | 7.9952 | 8.1678 | 288 | 806 / 844 |
| 7 | 7.9187 | 8.0875 | 281 | 800 / 839 |
| 8 | 7.8402 | 8.0064 | 277 | 786 / 823 |
| 9 | 7.7678 | 7.9304 | 271 | 781 / 818 |
| 10 | 7.6963 | 7.8558 | 266 | 773 / 809 |
| 11 | 7.6276 | 7.7838 | 260 | 768 / 804 |
| 12 | 7.5574 | 7.7109 | 256 | 757 / 792 |
| 13 | 7.4921 | 7.6425 | 251 | 752 / 787 |
| 14 | 7.4274 | 7.5751 | 246 | 744 / 779 |
| 15 | 7.3652 | 7.5100 | 241 | 739 / 773 |

ss:

| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo / hi mV |
|---|---|---|---|---|
| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo/hi mV |
| 0 | 8.5235 | 8.7160 | 356 | 808 / 854 |
| 1 | 8.4222 | 8.6098 | 347 | 797 / 842 |
| 2 | 8.3221 | 8.5052 | 339 | 782 / 827 |
| 3 | 8.2273 | 8.4058 | 331 | 772 / 816 |
| 4 | 8.1294 | 8.3040 | 323 | 755 / 798 |
| 5 | 8.0404 | 8.2109 | 316 | 744 / 787 |
| 6 | 7.9521 | 8.1188 | 309 | 731 / 774 |
| 7 | 7.8683 | 8.0312 | 302 | 721 / 763 |
| 8 | 7.7793 | 7.9391 | 296 | 700 / 743 |
| 9 | 7.7002 | 7.8566 | 290 | 690 / 733 |
| 10 | 7.6214 | 7.7747 | 284 | 677 / 719 |
| 11 | 7.5466 | 7.6967 | 278 | 667 / 709 |
| 12 | 7.4684 | 7.6160 | 273 | 650 / 692 |
| 13 | 7.3976 | 7.5422 | 268 | 640 / 682 |
| 14 | 7.3265 | 7.4686 | 263 | 627 / 669 |
| 15 | 7.2591 | 7.3986 | 258 | 617 / 659 |

ff:

| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo / hi mV |
|---|---|---|---|---|
| band | f lo GHz | f hi GHz | Kvco MHz/V | vpk lo/hi mV |
| 0 | 8.4494 | 8.6516 | 306 | 847 / 887 |
| 1 | 8.3691 | 8.5670 | 300 | 843 / 883 |
| 2 | 8.2910 | 8.4852 | 294 | 837 / 876 |
| 3 | 8.2149 | 8.4051 | 288 | 834 / 872 |
| 4 | 8.1396 | 8.3269 | 284 | 825 / 862 |
| 5 | 8.0675 | 8.2509 | 278 | 822 / 859 |
| 6 | 7.9971 | 8.1773 | 273 | 816 / 852 |
| 7 | 7.9285 | 8.1051 | 268 | 814 / 849 |
| 8 | 7.8608 | 8.0353 | 264 | 802 / 836 |
| 9 | 7.7956 | 7.9666 | 259 | 799 / 833 |
| 10 | 7.7317 | 7.8998 | 255 | 793 / 827 |
| 11 | 7.6695 | 7.8344 | 250 | 791 / 823 |
| 12 | 7.6074 | 7.7698 | 246 | 782 / 815 |
| 13 | 7.5480 | 7.7074 | 241 | 779 / 812 |
| 14 | 7.4897 | 7.6465 | 237 | 774 / 806 |
| 15 | 7.4330 | 7.5868 | 233 | 771 / 803 |

## Earlier full sweeps (scratch decks, cmldiv2 replaced by 20 fF a side), same date

- Single varactor (gates at 0.85 VDD), fixed cap 150 fF: tt 7.30 .. 8.60 GHz, overlap 44.9 %; ss 7.18 ..
  8.59, 40.6 %; ff 7.38 .. 8.56, 50.1 %. Met, but Kvco peaked left of the window's centre (0.50 V at tt).
- Split varactor (0.97 / 0.74 VDD), fixed cap 150 fF: tt 7.28 .. 8.57, 51.0 %; ss 7.17 .. 8.57, 43.1 %;
  ff 7.35 .. 8.53, 58.3 %. Fixed cap then cut to 135 fF for more margin at the top (layout will add C).

## Settled bench (design review, L-4 and L-6), 2026-12-22

Files as of this run: spice/vco.spice (tail gate on the diode with 2 pF, no series resistor; 49 kohm tap
divider with 2 pF taps; runs/vco-settle.md), spice/coil.spice, spice/bias.spice, spice/cmldiv2.spice of
that date (A's settings unchanged), bench/vco.sp: the real `bias` block feeds the oscillator (IBVCO) and
cmldiv2 A (IBDA); each point starts from the running common mode and tail node (.ic, taken from the point
before it; a warm-up point opens each VCTRL) with a 4 mA x 100 ps kick, waits 20 ns and keeps two 6 ns
windows; keelo_meas vco measures the second window and refuses a file whose halves differ by more than
0.5 MHz or whose differential peak is under 300 mV; the deck fails a measure on the same conditions.

Commands (from /work/main, one thread each, at most two of this task's ngspice runs at once, on a machine
shared with other helpers' runs, about 10 ngspice processes on 8 cores):

    signoff sim signoff/keelo.toml vco --corner tt --out build/vco/tt
    signoff sim signoff/keelo.toml vco --corner ss --out build/vco/ss
    signoff sim signoff/keelo.toml vco --corner ff --out build/vco/ff

| corner | fmin_ghz (max 7.80) | fmax_ghz (min 8.20) | overlap_pct (min 30) | worst pair | max abs dfw MHz (0.5) | vpk mV | running common mode mV | VCO supply mA | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 7.3880 | 8.7477 | 52.10 | 0/1 | 0.077 | 682 .. 854 | 414 .. 439 | 2.41 .. 2.44 | 1156 s |
| ss (1.14 V, 125 C) | 7.2801 | 8.7937 | 45.91 | 3/4 | 0.279 (band 15, 0.30 V) | 487 .. 758 | 423 .. 433 | 1.94 .. 1.99 | 1379 s |
| ff (1.26 V, -40 C) | 7.4132 | 8.6055 | 56.87 | 0/1 | 0.065 | 793 .. 917 | 419 .. 447 | 2.96 .. 2.99 | 1277 s |

Every row met at every corner; smallest margins: fmin 0.39 GHz (ff), fmax 0.41 GHz (ff), overlap 15.9
points (ss); Kvco over the window 254 .. 336 MHz/V (tt), 293 .. 375 (ss), 226 .. 291 (ff), positive in
every band; band range (f hi - f lo) 149 .. 202 MHz. No run printed an ngspice error, a "Transient op
started" or the bench's "not settled" line.
Against the 8 ns bench the settled frequencies sit 23 to 42 MHz higher at tt (band 7: 7.9494 / 8.1250
against 7.9187 / 8.0875 GHz), the swing is lower (the tail gate has recovered) and, on the real bias, the
oscillator draws 1.94 .. 1.99 mA at ss against 2.36 .. 2.44 mA on the ideal 50 uA (the bias block gives
less than its nominal at ss: design review, L-6; IBVCO itself was not printed): ss's
smallest differential peak is 487 mV (band 15, VCTRL 0.30 V), against the 300 mV floor. Run time: 34
points (32 and two warm-ups) of 32 ns each, against 32 of 8 ns before (196 s at tt then, on a quieter
machine): about 1,090 ns of transient a corner, 19 to 23 minutes here under load.

dfw = frequency of the second window minus the first's (39 periods each); vpk = peak of |v(outp) - v(outn)|
in the second window; vcm = the tank's running common mode; Idd = the oscillator's own supply (IBVCO comes
from the bias block's supply).

tt:

| band | f lo GHz | f hi GHz | Kvco MHz/V | dfw lo / hi MHz | vpk lo / hi mV | vcm lo / hi mV | Idd lo / hi mA |
|---|---|---|---|---|---|---|---|
| 0 | 8.5464 | 8.7477 | 336 | -0.007 / -0.006 | 805 / 854 | 429.5 / 439.3 | 2.426 / 2.412 |
| 1 | 8.4542 | 8.6513 | 328 | +0.013 / +0.050 | 798 / 847 | 428.4 / 437.7 | 2.425 / 2.415 |
| 2 | 8.3639 | 8.5573 | 322 | +0.022 / +0.062 | 788 / 836 | 426.7 / 435.4 | 2.426 / 2.418 |
| 3 | 8.2771 | 8.4665 | 316 | +0.014 / +0.055 | 782 / 828 | 425.6 / 433.9 | 2.430 / 2.421 |
| 4 | 8.1894 | 8.3758 | 311 | +0.026 / +0.077 | 769 / 814 | 423.6 / 431.2 | 2.430 / 2.423 |
| 5 | 8.1075 | 8.2901 | 304 | +0.017 / +0.048 | 763 / 807 | 422.6 / 429.9 | 2.432 / 2.422 |
| 6 | 8.0269 | 8.2061 | 299 | +0.017 / +0.057 | 754 / 797 | 421.3 / 428.1 | 2.432 / 2.425 |
| 7 | 7.9494 | 8.1250 | 293 | +0.018 / +0.042 | 748 / 790 | 420.5 / 426.9 | 2.432 / 2.428 |
| 8 | 7.8699 | 8.0433 | 289 | +0.025 / +0.068 | 732 / 773 | 418.5 / 424.2 | 2.431 / 2.429 |
| 9 | 7.7965 | 7.9665 | 283 | +0.017 / +0.044 | 726 / 767 | 417.8 / 423.1 | 2.435 / 2.430 |
| 10 | 7.7239 | 7.8909 | 278 | +0.018 / +0.048 | 717 / 758 | 416.8 / 421.8 | 2.435 / 2.432 |
| 11 | 7.6543 | 7.8180 | 273 | +0.017 / +0.044 | 712 / 751 | 416.3 / 420.9 | 2.433 / 2.432 |
| 12 | 7.5829 | 7.7442 | 269 | +0.019 / +0.049 | 700 / 739 | 415.2 / 419.3 | 2.434 / 2.431 |
| 13 | 7.5167 | 7.6749 | 264 | +0.016 / +0.039 | 695 / 733 | 414.8 / 418.5 | 2.435 / 2.433 |
| 14 | 7.4510 | 7.6065 | 259 | +0.016 / +0.042 | 687 / 724 | 414.1 / 417.5 | 2.436 / 2.436 |
| 15 | 7.3880 | 7.5405 | 254 | +0.017 / +0.039 | 682 / 719 | 413.8 / 416.9 | 2.433 / 2.430 |

ss:

| band | f lo GHz | f hi GHz | Kvco MHz/V | dfw lo / hi MHz | vpk lo / hi mV | vcm lo / hi mV | Idd lo / hi mA |
|---|---|---|---|---|---|---|---|
| 0 | 8.5913 | 8.7937 | 375 | +0.025 / +0.063 | 700 / 758 | 426.6 / 432.6 | 1.985 / 1.981 |
| 1 | 8.4878 | 8.6864 | 368 | +0.017 / +0.081 | 687 / 743 | 425.5 / 430.7 | 1.985 / 1.981 |
| 2 | 8.3852 | 8.5805 | 362 | +0.013 / +0.083 | 670 / 726 | 424.6 / 428.7 | 1.982 / 1.983 |
| 3 | 8.2878 | 8.4794 | 355 | +0.018 / +0.074 | 658 / 712 | 424.0 / 427.4 | 1.984 / 1.982 |
| 4 | 8.1867 | 8.3758 | 350 | -0.002 / +0.070 | 638 / 691 | 423.4 / 425.6 | 1.983 / 1.987 |
| 5 | 8.0949 | 8.2804 | 344 | +0.005 / +0.058 | 626 / 678 | 423.2 / 424.7 | 1.981 / 1.987 |
| 6 | 8.0034 | 8.1859 | 338 | -0.002 / +0.053 | 610 / 662 | 423.3 / 423.9 | 1.978 / 1.986 |
| 7 | 7.9167 | 8.0959 | 332 | -0.002 / +0.047 | 599 / 650 | 423.5 / 423.4 | 1.977 / 1.984 |
| 8 | 7.8232 | 8.0006 | 329 | -0.016 / +0.033 | 576 / 626 | 424.3 / 423.0 | 1.971 / 1.981 |
| 9 | 7.7411 | 7.9154 | 323 | -0.005 / +0.040 | 565 / 614 | 424.9 / 423.0 | 1.970 / 1.980 |
| 10 | 7.6588 | 7.8303 | 318 | -0.009 / +0.031 | 550 / 599 | 425.8 / 423.2 | 1.964 / 1.977 |
| 11 | 7.5811 | 7.7495 | 312 | -0.009 / +0.031 | 539 / 588 | 426.6 / 423.6 | 1.961 / 1.974 |
| 12 | 7.4985 | 7.6648 | 308 | -0.014 / +0.015 | 521 / 569 | 428.3 / 424.4 | 1.954 / 1.970 |
| 13 | 7.4248 | 7.5881 | 302 | -0.011 / +0.022 | 510 / 558 | 429.3 / 425.1 | 1.951 / 1.967 |
| 14 | 7.3503 | 7.5110 | 298 | -0.014 / +0.013 | 496 / 544 | 430.8 / 426.1 | 1.944 / 1.962 |
| 15 | 7.2801 | 7.4381 | 293 | +0.279 / +0.016 | 487 / 533 | 432.0 / 427.0 | 1.940 / 1.961 |

ff:

| band | f lo GHz | f hi GHz | Kvco MHz/V | dfw lo / hi MHz | vpk lo / hi mV | vcm lo / hi mV | Idd lo / hi mA |
|---|---|---|---|---|---|---|---|
| 0 | 8.4133 | 8.6055 | 291 | -0.044 / -0.065 | 874 / 917 | 435.9 / 446.7 | 2.972 / 2.958 |
| 1 | 8.3343 | 8.5226 | 285 | -0.007 / -0.020 | 871 / 913 | 435.0 / 445.5 | 2.973 / 2.962 |
| 2 | 8.2577 | 8.4429 | 281 | +0.012 / +0.064 | 864 / 905 | 433.5 / 443.6 | 2.976 / 2.965 |
| 3 | 8.1828 | 8.3644 | 275 | +0.012 / -0.013 | 861 / 901 | 432.7 / 442.6 | 2.974 / 2.965 |
| 4 | 8.1092 | 8.2885 | 272 | +0.030 / +0.037 | 851 / 890 | 430.6 / 440.0 | 2.979 / 2.969 |
| 5 | 8.0381 | 8.2139 | 266 | -0.002 / -0.005 | 848 / 886 | 429.8 / 439.0 | 2.978 / 2.969 |
| 6 | 7.9690 | 8.1419 | 262 | +0.026 / +0.012 | 842 / 879 | 428.4 / 437.3 | 2.982 / 2.969 |
| 7 | 7.9013 | 8.0710 | 257 | +0.018 / +0.002 | 838 / 875 | 427.7 / 436.4 | 2.982 / 2.973 |
| 8 | 7.8353 | 8.0034 | 255 | +0.039 / +0.048 | 826 / 862 | 425.1 / 433.3 | 2.985 / 2.976 |
| 9 | 7.7709 | 7.9358 | 250 | +0.017 / -0.002 | 823 / 858 | 424.4 / 432.5 | 2.983 / 2.976 |
| 10 | 7.7080 | 7.8703 | 246 | +0.020 / +0.019 | 817 / 852 | 423.2 / 430.9 | 2.985 / 2.980 |
| 11 | 7.6465 | 7.8058 | 241 | +0.013 / +0.012 | 814 / 848 | 422.6 / 430.2 | 2.984 / 2.980 |
| 12 | 7.5855 | 7.7427 | 238 | +0.027 / +0.020 | 805 / 838 | 420.8 / 428.1 | 2.989 / 2.981 |
| 13 | 7.5268 | 7.6812 | 234 | +0.022 / +0.006 | 802 / 835 | 420.2 / 427.3 | 2.992 / 2.984 |
| 14 | 7.4693 | 7.6213 | 230 | +0.020 / +0.013 | 796 / 829 | 419.1 / 426.0 | 2.993 / 2.986 |
| 15 | 7.4132 | 7.5625 | 226 | +0.014 / +0.006 | 793 / 825 | 418.6 / 425.3 | 2.990 / 2.986 |
