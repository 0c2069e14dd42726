# pfd: UP/DN path mismatch (scratch Monte Carlo)

Date: 2026-12-21. The quantity is the UP width minus the DN width with REF and FB in phase (250 MHz,
40 ps edges, 10 fF on every output, 2nd cycle after a 0.5 ns supply ramp): at zero net pump charge the loop
offsets the phase by this amount, so it is the PFD's share of the static phase error (budget 10 ps at
3 sigma at ss, DR-4). Decks /tmp/keelo-pfd/w/mm_<corner>.sp (not in the repository): the kit's
`mos_<corner>_mismatch` section, 16 PFD instances a run (each instance draws its own mismatch),
`.option seed=N`; run `ngspice -b` one seed at a time.

| version | corner | seeds | samples | mean ps | sigma ps | 3 sigma + mean ps |
|---|---|---|---|---|---|---|
| kit flip-flops (first version) | ss | 1 | 16 | -1.91 | 14.29 | 44.8 (fails 10) |
| hand-drawn latches (final) | ss | 1, 2, 3 | 48 | 0.26 | 2.01 | 6.3 |
| hand-drawn latches (final) | tt | 1, 2 | 32 | 0.23 | 1.57 | 4.9 |
| hand-drawn latches (final) | ff | 1 | 16 | 0.18 | 1.46 | 4.6 |

Final version, rise-edge skew sigma (UP rise - DN rise): ss 1.64, tt 1.30, ff 1.07 ps; UP/UPB crossing
spread sigma 1.4 ps at ss.

Steps on the way (ss, 16 or 32 samples, same deck): first hand-drawn draft, minimum-ish devices: sigma
3.66 ps; wider devices: 3.02 and 2.80 ps; decomposition by switching the kit's mismatch off per device group
(instance parameter mm_ok = 0) showed the reset PMOS alone gave 2.8 ps: the kit's length mismatch (2 nm,
not scaled with area) sets the spread of 0.13 um devices, so width did not help; the reset PMOS at 24u/0.26u
brought it to 2.03 ps (32 samples), then 2.01 ps (48).
