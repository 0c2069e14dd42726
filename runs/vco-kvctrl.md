# vco: frequency against VCTRL, band 7, three corners (scratch deck)

Date: 2026-12-21. Final spice/vco.spice and spice/coil.spice, the tank loaded by spice/cmldiv2.spice of
that date, IBIAS 50 uA, EN = VDD. Deck /tmp/keelo-vco/kvf_<corner>/b.sp (not in the repository: plain
ngspice, the corner's model sections as signoff loads them, 13 points of 6 ns each, frequency from the
rising zero crossings of the second half). Run: `ngspice -b b.sp` at tt, ss and ff.

| VCTRL V | tt GHz | local K MHz/V | ss GHz | local K | ff GHz | local K |
|---|---|---|---|---|---|---|
| 0.0 | 7.8825 | - | 7.8251 | - | 7.9066 | - |
| 0.1 | 7.8878 | 53 | 7.8323 | 72 | 7.9096 | 30 |
| 0.2 | 7.8986 | 108 | 7.8456 | 133 | 7.9151 | 54 |
| 0.3 | 7.9190 | 205 | 7.8685 | 229 | 7.9287 | 136 |
| 0.4 | 7.9455 | 265 | 7.8986 | 300 | 7.9511 | 224 |
| 0.5 | 7.9789 | 334 | 7.9349 | 363 | 7.9777 | 266 |
| 0.6 | 8.0149 | 360 | 7.9718 | 369 | 8.0118 | 341 |
| 0.7 | 8.0469 | 320 | 8.0027 | 310 | 8.0463 | 346 |
| 0.8 | 8.0712 | 244 | 8.0247 | 220 | 8.0755 | 292 |
| 0.9 | 8.0875 | 163 | 8.0390 | 143 | 8.0962 | 206 |
| 1.0 | 8.0985 | 110 | 8.0472 | 82 | 8.1102 | 140 |
| 1.1 | 8.1043 | 57 | 8.0505 | 33 | 8.1200 | 97 |
| 1.2 | 8.1066 | 24 | 8.0523 | 18 | 8.1244 | 45 |

Local K is the slope from the previous row. The control window is 0.30 .. 0.90 V (tt), 0.30 .. 0.84 V (ss),
0.30 .. 0.96 V (ff); the steepest part sits at 0.55 to 0.65 V at tt and ss and at 0.6 to 0.7 V at ff, i.e.
near each window's centre. Over VMID +- 0.15 V the local gain varies by about +-15 % (tt 265 .. 360
MHz/V); at the window's edges it falls to about 135 .. 265 MHz/V. The model should use these curves,
not one Kvco.
