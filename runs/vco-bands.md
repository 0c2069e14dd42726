# vco: band sweep, 16 codes x VCTRL 0.30 / VDD - 0.30 V, three corners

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
