# The loop bench on the oscillator's own slope at the lock point (kvco_lock), and its first whole run (issue 19, T-1)

## 1. kvco_at in scratch (2026-12-24, 06:26 to 06:35 UTC, commit c8cb4f7's bench/loop.py)

bench/loop.py kvco_at (one oscillator deck, bench/oscdeck.py, started from the settled state at the preset
less 10 mV, VCTRL stepped by 20 mV at 50 ns, run to 130 ns; blockfit's port_fit), driven by a scratch
harness that first runs the bench's own osc and cal_kvco runs (h.py in the folder; SPICE_USERINIT_DIR set
to a signoff run's spice/ folder):

| corner | folder, header | band, preset VZ | kvco_lock (MHz/V) | fit rms (MHz/V) | the settled parabola's slope there | the whole PLL's (pre runs) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | /tmp/kv, the header of h-osc's loop bench at tt | 8, 0.75881 V | 259.24 | 2.03 | 305.7 | 256.2 | 74.8 |
| ss | /tmp/kvss, the header of the ss long run (runs/loop-long.md section 7) | 7, 0.56921 V | 412.17 | 1.67 | 383.0 | 412.8, 420.3 | 74.3 |

The deck agrees with the whole PLL's own slope between pre runs within 1 to 2 %; the parabola through
points 0.15 V apart is 18 % high at tt and 7 % low at ss.

## 2. The loop bench at ff (2026-12-24 06:59 to 07:40 UTC, a fresh clone of commit b4cfadb, /tmp/lff)

    signoff sim signoff/keelo.toml loop --corner ff --out build/lff

The merged bench: the oscillator's port in the settling run and the comparison (h-osc), the settled start
(h-settle), kvco_lock (section 1), the pump of issue 19 (h-bal). The machine ran one helper's two ngspice
processes beside it. Every row at ff met:

| figure | this run | CI run K (ff) |
|---|---|---|
| model band, trim, KCOUNT | 7, 6, 50 | 7, 6 |
| preset VZ, the whole PLL's offset | 0.70927 V, -13.06 MHz | |
| kvco_lock against the parabola's slope at VZ (MHz/V) | 306.55 (fit rms 1.97) against 310.33 | (not measured) |
| settling run: settle_start_ps, settle_drift_ps, settle_bal_ps | -0.005, 0.0005, 0.434 | (not measured) |
| settling run's step: undershoot, its time, 5 % | 15.47 %, 0.247 us, 0.591 us | |
| model (port 0.2516 pF, lag share 0.121, 10.0 ns; C2 0.5443 pF; Kvco 303.5 MHz/V, Icp 68.30 uA) | 15.71 %, 0.240 us, 0.600 us | |
| model_match (model_err_pct) | **2.70 %** | 10.78 % |
| lock_ff (ps), spe_ps, ratio, power (mW), sign | 0.31, 0.18, 31.9997, 29.52, 1 | 2.49, , 31.9989, 29.51, 1 |
| settle_scatter (ps) | 0.000 | 0.041 |
| CPU (the bench's children) | 2767 CPU-s: extract 795, osc 77, cal_kvco 86 + 88, pre runs 57 + 51, kvco_lock 63, settle 893, pre_main 64, main 588 | |

Not run before CI: the merged bench at tt and ss (h-osc ran the port at tt, h-settle the settled start at ss,
each on its own branch; CI run L runs all three).
