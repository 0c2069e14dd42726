#!/usr/bin/env python3
"""Keelo pfdcp bench: static phase error and reference spur of the PFD and pump (a command bench of signoff).

signoff runs this once for each corner and mismatch sample, with SIGNOFF_HEADER (models, temperature,
.param vdd, mismatch seed), SIGNOFF_NETLIST (the cells), SIGNOFF_VDD and SIGNOFF_DIR set; it writes its
decks in SIGNOFF_DIR. Figures (architecture, "Figures", row pfdcp):

  spe_ps       REF minus FB at the PFD inputs at which the pump's net charge a reference cycle is zero, at
               VCTRL = 0.30 V, VDD/2, VDD - 0.30 V, each at trim T = 0 and T = 15 (six values; each also
               under its own name, spe_v030_t00_ps ... spe_v090_t15_ps, the voltage in centivolts)
  spe_mid_ps   the same at VCTRL = VDD/2, T = 5 (one value a sample, for the 3-sigma row)
  spur_dbc     20 log10(Kvco Vm / (2 fref)) at the 8 GHz oscillator (no credit for the /2), with kvco_mhzv
               and vm_uv, the values used

Three ngspice sessions a run (design review, S-2: at most 4 CPU-minutes a sample, everything included):

  osc_band  bias + vco + coil + cmldiv2 A (the tank's only load; the deck is bench/oscdeck.py's, shared with
            the loop bench), VCTRL from a source, each run started
            from the running state (the tank at its running common mode and the tail node at its running
            value by .ic, so that the couplings throw no charge onto the varactor taps and the tail gate;
            runs/vco-settle.md) and a 0.4 pC current kick across the tank. Bands 7 and 8 at VMID, one
            short run each (OSC_BAND long, frequency over its last OSC_WIN); the band nearest 8.0 GHz at VMID
            of those that bracket it (frequency falls with the code; if 8.0 GHz is not bracketed, the walk
            goes on one band at a time in further sessions, band 6 first when band 7 is below 8.0 GHz).
            Band 7 sits 14 to 18 MHz above 8.0 GHz at ss and about 46 MHz above at tt (the record "CI
            cost: the pump's benches"), so 7 and 8 bracket it and band 6, which the bench probed too up
            to issue 24, is run only when they do not: with the frequency falling with the code it can
            only be further from 8.0 GHz.
  osc_kvco  that band at VMID - 0.15 V and VMID + 0.15 V, each run started from the running common mode
            and tail node that the band's own VMID run measured (in this sample), OSC_LONG long; each
            frequency is read in two windows half a run apart, and the run fails unless they agree within
            OSC_AGREE_HZ, 3 MHz (the oscillator is read settled: design review, L-4) and the differential
            peak is at least 0.3 V. Kvco = (f+ - f-) / 0.30 V; the lock voltage by the line through the
            two; the trim that the loop would use, T = round(Icp Kvco / (4 uA Kvco)) - 8 with the plan's
            Icp x Kvco = 52 uA x 350 MHz/V (architecture, "Loop design"), as the loop bench.
  pump      the real bias block (IBCP into the pump; IBVCO, IBDA, IBDB, IBDRV loaded), the PFD, the pump (EN = 1,
            CLAMP = 0, CSEL = 00) and the loop filter, VCTRL held by an ideal source through RHOLD_SPE
            (1 mohm). REF and FB are ideal 250 MHz clocks with 40 ps linear edges (0 to 100 %). One ngspice
            session steps through the eight points (`alter` on the sources between transients, no
            alterparam and no reset, so that the sample's mismatch holds for all of them). Each point is
            one transient from its own operating point, with the PFD's latches preset (.ic) to the state
            that they hold between pulses (both sides armed and reset, UP = DN = 0): the pulses' steady
            state, so that the first REF and FB edges make an ordinary cycle. A window is one cycle, from
            1 ns before a REF edge to 1 ns before the next, so its bounds fall where the pump is idle; its
            net charge is the integral of the holding source's current. The transient pauses twice at a
            window bound (REF and FB low, the PFD idle) and FB's delay is moved (`stop`, `alter`, `resume`):
              cycle 0 at offset REF - FB = 0:       window m
              cycle 1 at the estimate e0:           window c; e0 = Qm / Icp(T), Icp(T) = 4 uA (8 + T) the
                                                    trim's nominal current, |e0| in [E_MIN, E_MAX]
              cycles 2, 3 at s1:                    windows r1, r; s1 = the zero of the secant through
                                                    (0, Qm) and (e0, Qc)
            so that the secant's two points lie on the side of zero offset where the balance is: the
            charge curve has a kink at zero offset (the UP and DN currents differ; runs/pfdcp-bench.md
            section 6 found slopes 2 to 11 % apart), and a line through points on both sides is the wrong
            model. spe = s1 - Qr / slope, the Newton step from the charge measured at s1 itself. Where that
            step exceeds LIN_PS (the first cycle after a step of 30 to 45 ps carries 10 to 15 % more or
            less than the steady charge at ss, so the secant's slope is off: runs/pfdcp-bench.md section
            7.3), the transient, paused after cycle 3, moves FB to s2 = s1 + step and runs cycles 4 and 5
            (r2a, r2), and spe = s2 - Qr2 / slope; and so on to MAX_STEPS steps. The bench fails when the slope has the wrong sign,
            when the last two cycles (r1, r or the last step's pair) differ by more than SETTLE_PS of offset (not
            settled at the answer), or when the last Newton step still exceeds LIN_PS. The pump's memory itself is the pumpstep bench's (rows pump_lag and
            pump_drift). The deck's arithmetic (e0, s1) is redone in Python and the bench fails if the
            deck's differs. After the seven spe points, an eighth at the lock voltage and the loop's trim
            gives the balance at which the ripple run lays REF; the
            ripple run (from its own operating point, FB at offset 0, no pause) holds VCTRL through
            RHOLD_RIPPLE (1 Mohm to the lock voltage: 16 us with C1, so the 250 MHz ripple is the
            filter's own) and Vm is the 250 MHz Fourier amplitude of VCTRL over its last RIPPLE_CYC whole
            cycles (after RIPPLE_START, while C2 relaxes through R1 from the operating point), its linear
            drift removed (the hold's source is set so that the pump's DC current at the lock point's
            operating point, its leakage, leaves VCTRL at the lock voltage: 20 nA would move it 20 mV
            through 1 Mohm at ss); the run fails unless the two halves of that window give Vm within
            RIPPLE_AGREE (a settled ripple) and VCTRL stays at the lock voltage. The varactor's own
            capacitance on VCTRL is not in this deck (it would lower Vm).

Transient accuracy (runs/pfdcp-bench.md, section 6): the per-cycle charge is a small difference of large
charges, and ngspice's default charge tolerance (chgtol = 1e-14 C) is larger than the whole answer. Plain
trap at reltol = 1e-3 put isolated cycles 0.2 to 0.35 fC (7 to 12 ps at T = 0) off their neighbours, and
at reltol = 1e-4 still 0.01 to 0.07 fC; the checks then fail on the integration and not on the pump.
The bench runs trap damped toward backward Euler (xmu = 0.4), reltol = 3e-4 (PUMP_RELTOL), chgtol = 1e-17,
a 100 ps step limit, and a pulse source that puts a time point on every window bound. Measured at ss,
mismatch sample 2, 20 cycles from the operating point at fixed offset (runs/pfdcp-bench.md, section 7):
reltol 1e-3 read the charge a cycle 0.04 to 0.05 fC (1.5 to 1.9 ps at T = 0) off reltol 1e-4's, with a
0.02 fC outlier every 11 cycles; the window-bound time points removed most of the scatter but not the
offset; reltol 3e-4 read within 0.004 fC (0.13 ps) of 1e-4, with no outlier, at 0.63 of its cost. The
ripple run measures a voltage and runs at reltol 1e-3.

Cost: the pump session simulates 8 x N_CYC + RIPPLE_START + RIPPLE_CYC = 35 cycles from 9 operating points, and
two more for each point that takes a second Newton step;
the oscillator sessions 2 x OSC_BAND + 2 x OSC_LONG (30 ns; 35 ns when band 6 is probed). CPU seconds of each session and of the whole run
are printed (run_*_cpu_s, run_total_cpu_s: the children's user + system time); runs/pfdcp-bench.md has the
measured figures.

`balance(vctrl, trim, ...)` runs the pump session for one point and returns spe in seconds, so that a loop
bench can lay REF at the balance that the transistor PFD and pump find (no code copied).
"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscdeck  # noqa: E402  (the oscillator deck, shared with the loop bench)

FREF = 250e6                 # reference (specification)
TPER = 1 / FREF
EDGE = 40e-12                # REF's and FB's edge, 0 to 100 %, linear (stated edge, design review L-2)
T0 = 2e-9                    # first REF rising edge, mid-crossing
F_TARGET = 8.0e9             # oscillator in lock
ICP_KVCO = 52e-6 * 350e6     # the plan's loop-gain product, A x Hz/V (architecture, "Loop design")
IUNIT = 4e-6                 # pump unit current (Icp = IUNIT x (8 + T))
KV_STEP = 0.15               # Kvco from VMID -+ 0.15 V

# --- pump session: offsets, schedule and checks -------------------------------------------------------
N_CYC = 4                    # cycles a point: m at offset 0; c at e0; r1, r at s1
E_MIN = 10e-12               # least |e0|: the secant's second point at least 10 ps from 0
E_MAX = 120e-12              # largest |e0| and |s1| (beyond +-25 ps the row fails anyway)
S_MAX = 120e-12
MAX_STEPS = 3                # Newton steps from s1 at most (each after the first: two more cycles)
RIPPLE_CYC = 2               # cycles for Vm, at the end of the ripple run (one a half for the agreement check)
RIPPLE_START = 1             # cycles before them: C2 through R1 (13 ns) relaxes from the operating point; 2 up
                             # to issue 24: 1 moved Vm by at most 0.25 % (0.02 dB) at ss, the halves within
                             # 0.3 %, the window's drift 0.5 mV (the record "CI cost: the pump's benches")
RIPPLE_AGREE = 0.05          # Vm of the window's two halves within 5 % (0.4 dB of spur)
SETTLE_PS = 0.5              # largest change from window r1 to r (the two cycles at s1), in ps of offset
LIN_PS = 1.0                 # largest Newton step from s1 (the charge at the secant's zero), in ps
RHOLD_SPE = 1e-3
RHOLD_RIPPLE = 1e6
PUMP_RELTOL = "3e-4"          # runs/pfdcp-bench.md section 7: the charge a cycle within 0.004 fC of reltol 1e-4
RIPPLE_RELTOL = "1e-3"       # the ripple run measures a voltage, not a small difference of charges
OPTIONS = f".options method=trap xmu=0.4 reltol={PUMP_RELTOL} chgtol=1e-17"
TMAX = "100p"

# --- oscillator sessions --------------------------------------------------------------------------------
OSC_BAND = 5e-9              # band runs at VMID: run length
OSC_LONG = 10e-9             # Kvco runs: run length (windows 1 to 5 and 6 to 10 ns)
OSC_WIN = 4e-9               # frequency windows: [T/2 - W, T/2] and [T - W, T]; band runs [T - W, T]
OSC_AGREE_HZ = 3e6           # the two windows' frequencies must agree within this: 3 % of the 100 MHz
                             # between VMID -+ 0.15 V, 0.26 dB of spur
OSC_MIN_PK = 0.30            # least differential peak (V)
OSC_STEP = "2.5p"            # 50 points an 8 GHz cycle (tool notes: trap, 50 a cycle for frequency)
BAND_START = (7, 8)          # band 7 sits nearest 8.0 GHz at VMID at every corner, above it (runs/vco-settle.md;
                             # the record "CI cost: the pump's benches"): 7 and 8 bracket 8.0 GHz, else the walk
                             # below goes on


def osc_presets(vdd):
    """Running common mode of the tank and tail node, band 7 at VDD/2 (runs/vco-settle.md, settled 600 ns
    runs): ss 1.14 V, tt 1.2 V, ff 1.26 V."""
    if vdd < 1.17:
        return 0.4236, 0.9002
    if vdd > 1.23:
        return 0.4319, 0.9003
    return 0.4242, 0.8944


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


def child_cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


# --------------------------------------------------------------------------------------------------------
def ngspice(workdir, name, header, netlist, body):
    """Run one deck in workdir; return its log. Any ngspice error, a transient operating point (the
    fallback that loses presets), or a non-zero exit fails the bench."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(f"* keelo pfdcp bench: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    start, cpu0 = time.time(), child_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    print(f"run_{name}_s = {time.time() - start:.1f}")
    print(f"run_{name}_cpu_s = {child_cpu() - cpu0:.1f}")
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|[Ee]rror:|Timestep too small|simulation\(s\) aborted"
                        r"|Transient op started|no such vector|not available|undefined", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def bits(code, n=4):
    return [(code >> i) & 1 for i in range(n)]


def tagged(log, tag):
    """Lines 'TAG name value' echoed by a deck."""
    out = {}
    for m in re.finditer(rf"(?m)^{tag}\s+(\S+)\s+(\S+)\s*$", log):
        try:
            out[m[1]] = float(m[2])
        except ValueError:
            fail(f"unparsed value in the log: {m[0].strip()}")
    return out


# --------------------------------------------------------------------------------------------------------
# Pump session
def t_edge(k):
    return T0 + k * TPER


def clock(vdd, d):
    """A 250 MHz clock rising mid-crossing at T0 + d + k TPER, as a pulse's parameters."""
    return f"0 {vdd} {T0 + d - EDGE / 2:.6e} {EDGE:.4e} {EDGE:.4e} {TPER / 2 - EDGE:.6e} {TPER:.6e}"


def window(k):
    """Cycle k's window: from 1 ns before REF edge k to 1 ns before edge k + 1 (the pump idle at both)."""
    return t_edge(k) - 1e-9, t_edge(k + 1) - 1e-9


def pump_deck(vdd, points, ripple):
    """points: [(vctrl, trim)]; ripple: None or (vlock, trim) -- then points' last entry must be it.

    Each point is one transient from its own operating point, paused twice at window bounds (in REF's and
    FB's low phase, where the PFD is idle) to move FB: offset 0 for cycle 0 (window m), the first
    estimate e0 for cycle 1 (c), the secant's zero s1 for cycles 2 and 3 (r1, r), and further Newton
    steps of two cycles each while the step exceeds LIN_PS (at most MAX_STEPS steps)."""
    lines = [
        "vdd vdd 0 {vdd}", "vpd pd 0 0",
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "* the bias block's other outputs loaded near their blocks' input voltages (about 0.4 V)",
        "rl1 ibvco 0 8k", "rl2 ibda 0 8k", "rl3 ibdb 0 8k", "rl4 ibdrv 0 4k",
        "* REF and FB: clocks; FB's delay sets the offset REF - FB (alter, also while the transient pauses)",
        f"vref ref 0 pulse({clock(vdd, 0.0)})",
        f"vfb fb 0 pulse({clock(vdd, 0.0)})",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
        "xlpf vctrl 0 lpf",
        "* a time point on every window bound (1 ns before each REF edge), so that no bound falls inside a step",
        f"vbp bp 0 pulse(0 1 {T0 - 1e-9:.6e} 10p 10p {TPER / 2:.6e} {TPER:.6e})", "rbp bp 0 1k",
        "* the pulses' steady state between edges: both latches reset and armed (REF and FB low), UP = DN = 0",
        ".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd}",
        "* VCTRL held: an ideal source through rhold (1 mohm for spe, 1 Mohm for the ripple run)",
        f"rhold vctrl vh {RHOLD_SPE}", f"vhold vh 0 {vdd / 2}",
        *(f"vt{i} t{i} 0 0" for i in range(4)),
        "ven en 0 {vdd}", "vcl clamp 0 0", "vcs0 cs0 0 0", "vcs1 cs1 0 0",
        OPTIONS,
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        "* the pauses: after cycle 0 (FB to e0), after cycle 1 (FB to s1), and after cycles 3, 5, ... (FB to s2, s3,",
        "* ... while the last Newton step exceeds LIN_PS; else the paused transient is left and the next point",
        "* starts anew)",
        f"stop when time = {window(0)[1]:.6e}",
        f"stop when time = {window(1)[1]:.6e}",
        *(f"stop when time = {window(2 * k - 1)[1]:.6e}" for k in range(2, MAX_STEPS + 1)),
    ]

    def meas(name, k):
        a, b = window(k)
        return [f"meas tran {name} integ i(vhold) from={a:.6e} to={b:.6e}",
                f"echo \"QW {name} $&{name}\"",
                f"set s_{name} = \"$&{name}\""]   # kept past `destroy all`

    def move_fb(var):
        # FB rises at T0 - d + k TPER, so that REF - FB = d
        return [f"let tfb = {T0 - EDGE / 2:.6e} - {var}",
                f"alter @vfb[pulse] = [ 0 {vdd} $&tfb {EDGE:.4e} {EDGE:.4e} {TPER / 2 - EDGE:.6e} {TPER:.6e} ]"]

    for n, (vc, trim) in enumerate(points):
        icp_nom = IUNIT * (8 + trim)
        lines += [f"* point {n}: VCTRL = {vc:.4f} V, T = {trim}",
                  f"alter vhold dc = {vc:.6f}"]
        lines += [f"alter vt{i} dc = {b * vdd}" for i, b in enumerate(bits(trim))]
        lines += [f"alter @vfb[pulse] = [ {clock(vdd, 0.0)} ]",
                  f"tran 1p {window(2 * MAX_STEPS + 1)[1]:.6e} 0 {TMAX}"]
        if ripple and n == len(points) - 1:
            # the pump's DC current into VCTRL at the operating point (leakage, 20 nA at ss), which the
            # ripple run's 1 Mohm hold would turn into an offset of VCTRL: its source is set against it
            lines += ["let ilk = i(vhold)[0]", "set s_ilk = \"$&ilk\"", "echo \"QW ileak $&ilk\""]
        lines += meas(f"q{n}m", 0)
        # first estimate from the trim's nominal Icp (charge falls by Icp a second of REF lag), at least
        # E_MIN from 0 so that the secant is well conditioned, at most E_MAX
        lines += [f"let e0 = ($s_q{n}m) / {icp_nom:.4e}",
                  f"if abs(e0) < {E_MIN:.3e}",
                  f"  let e0 = {E_MIN:.3e} * (2 * (e0 ge 0) - 1)",
                  "end",
                  f"if abs(e0) > {E_MAX:.3e}",
                  f"  let e0 = {E_MAX:.3e} * (2 * (e0 ge 0) - 1)",
                  "end",
                  "set s_e0 = \"$&e0\"", f"echo \"QW e{n} $&e0\""]
        lines += move_fb("e0") + ["resume"]
        lines += meas(f"q{n}c", 1)
        # the secant through (0, Qm) and (e0, Qc), both on the zero's side; its zero s1
        lines += [f"let sl = (($s_q{n}c) - ($s_q{n}m)) / ($s_e0)",
                  f"let s1 = 0 - ($s_q{n}m) / sl",
                  f"if abs(s1) > {S_MAX:.3e}",
                  f"  let s1 = {S_MAX:.3e} * (2 * (s1 ge 0) - 1)",
                  "end",
                  "set s_s1 = \"$&s1\"", f"echo \"QW s{n} $&s1\""]
        lines += move_fb("s1") + ["resume"]
        lines += meas(f"q{n}r1", 2) + meas(f"q{n}r", 3)
        # the best balance so far (the last s and its Newton step), updated by each further step
        lines += [f"let sl = (($s_q{n}c) - ($s_q{n}m)) / ($s_e0)",
                  f"let sb = ($s_s1) - ($s_q{n}r) / sl", "set s_sb = \"$&sb\""]
        if True:
            # further Newton steps while the last exceeds LIN_PS: FB to s_k = s_(k-1) + step, two more cycles
            # each, up to MAX_STEPS steps in all (the if blocks nest: a step is taken only after the one before)
            prev_s, prev_r = f"$s_s1", f"$s_q{n}r"
            for k in range(2, MAX_STEPS + 1):
                ind = "  " * (k - 2)
                lines += [ind + f"let sl = (($s_q{n}c) - ($s_q{n}m)) / ($s_e0)",
                          ind + f"let s{k} = ({prev_s}) - ({prev_r}) / sl",
                          ind + f"if abs(({prev_r}) / sl) gt {LIN_PS * 1e-12:.3e}",
                          ind + f"  set s_s{k} = \"$&s{k}\"",
                          ind + f"  echo \"QW s{k}_{n} $&s{k}\""]
                lines += [ind + "  " + x for x in move_fb(f"s{k}")] + [ind + "  resume"]
                lines += [ind + "  " + x for x in meas(f"q{n}r{k}a", 2 * k) + meas(f"q{n}r{k}", 2 * k + 1)]
                lines += [ind + f"  let sb = ($s_s{k}) - ($s_q{n}r{k}) / sl", ind + "  set s_sb = \"$&sb\""]
                prev_s, prev_r = f"$s_s{k}", f"$s_q{n}r{k}"
            for k in range(MAX_STEPS, 1, -1):
                lines += ["  " * (k - 2) + "end"]
        lines += ["destroy all"]
        if ripple and n == len(points) - 1:
            # the balance of this (the last) point, after its Newton steps, laid on REF
            lines += [
                "let dbal = $s_sb",
                f"let tdr = {T0 - EDGE / 2:.6e} + dbal",
                f"alter @vref[pulse] = [ 0 {vdd} $&tdr {EDGE:.4e} {EDGE:.4e} {TPER / 2 - EDGE:.6e} {TPER:.6e} ]",
                "echo \"QW dbal $&dbal\"",
            ]
    if ripple:
        vlock, trim = ripple
        rstop = t_edge(RIPPLE_START + RIPPLE_CYC) - 1e-9
        lines += [
            "delete all",                               # no pause in the ripple run
            f"option reltol={RIPPLE_RELTOL}",
            f"alter @vfb[pulse] = [ {clock(vdd, 0.0)} ]",
            f"alter rhold = {RHOLD_RIPPLE}",
            f"let vhr = {vlock:.6f} - ($s_ilk) * {RHOLD_RIPPLE:.4e}",
            "alter vhold dc = $&vhr",
            f"tran 1p {rstop:.6e} 0 {TMAX}",
            "wrdata ripple.dat v(vctrl)",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def point_result(q, n, trim, tag):
    need = [f"q{n}{w}" for w in ("m", "c", "r1")] + [f"e{n}", f"s{n}"]
    miss = [x for x in need if x not in q]
    if miss:
        fail(f"{tag}: no value for {', '.join(miss)} (a failed measure)")
    qm, qc, qr1, e0, s1 = (q[x] for x in need)          # charges a cycle (C), offsets (s)
    qr = q[f"q{n}r"] if f"q{n}r" in q else fail(f"{tag}: no value for q{n}r (a failed measure)")
    # the control section's arithmetic, again: a silent error there (ngspice leaves a failed `let`'s
    # vector as it was) fails the bench
    e_want = qm / (IUNIT * (8 + trim))
    e_want = math.copysign(min(max(abs(e_want), E_MIN), E_MAX), e_want if e_want != 0 else 1.0)
    if abs(e0 - e_want) > 1e-3 * abs(e_want):
        fail(f"{tag}: the deck moved FB to {e0 * 1e12:.3f} ps, not to the estimate {e_want * 1e12:.3f} ps")
    slope = (qc - qm) / e0                               # C a second of offset: -Icp on the zero's side
    if not slope < 0:
        fail(f"{tag}: the charge does not fall as REF lags FB (slope {slope:.3e} C/s)")
    s_want = -qm / slope
    s_want = math.copysign(min(abs(s_want), S_MAX), s_want)
    if abs(s1 - s_want) > 1e-3 * max(abs(s_want), 1e-12):
        fail(f"{tag}: the deck moved FB to {s1 * 1e12:.3f} ps, not to the secant's zero {s_want * 1e12:.3f} ps")
    corr = -qr / slope                                   # Newton step from s1: the line's error at its zero
    res = {"spe": s1 + corr, "s1": s1, "e0": e0, "icp": -slope, "corr": corr, "corr1": corr, "steps": 1,
           "drift_r": abs(qr - qr1) / -slope, "qm": qm}
    last_s, last_corr = s1, corr
    for k in range(2, MAX_STEPS + 1):
        took = f"s{k}_{n}" in q
        near = abs(abs(last_corr) - LIN_PS * 1e-12) < 1e-3 * LIN_PS * 1e-12   # at the threshold, either is right
        if not near and took != (abs(last_corr) > LIN_PS * 1e-12):
            fail(f"{tag}: the deck's choice of Newton step {k} does not follow step {k - 1} "
                 f"({last_corr * 1e12:.3f} ps)")
        if not took:
            break
        sk = q[f"s{k}_{n}"]
        if abs(sk - (last_s + last_corr)) > 1e-3 * max(abs(last_s + last_corr), 1e-12):
            fail(f"{tag}: the deck moved FB to {sk * 1e12:.3f} ps, not to {(last_s + last_corr) * 1e12:.3f} ps")
        for x in (f"q{n}r{k}a", f"q{n}r{k}"):
            if x not in q:
                fail(f"{tag}: no value for {x} (a failed measure)")
        qa_, qk = q[f"q{n}r{k}a"], q[f"q{n}r{k}"]
        last_s, last_corr = sk, -qk / slope
        res.update({"spe": sk + last_corr, "corr": last_corr, "steps": k, "drift_r": abs(qk - qa_) / -slope})
    return res


def check(res, tag):
    if res["drift_r"] > SETTLE_PS * 1e-12:
        fail(f"{tag}: not settled: the two cycles at s1 differ by {res['drift_r'] * 1e12:.2f} ps of offset")
    if abs(res["corr"]) > LIN_PS * 1e-12:
        fail(f"{tag}: the charge after {res['steps']} Newton step(s) is {res['corr'] * 1e12:.2f} ps of offset from "
             f"zero (first step {res['corr1'] * 1e12:.2f} ps from the secant's zero, e0 {res['e0'] * 1e12:.1f} ps)")


def run_pump(workdir, header, netlist, vdd, points, ripple=None, name="pump"):
    body = pump_deck(vdd, points, ripple)
    log = ngspice(workdir, name, header, netlist, body)
    q = tagged(log, "QW")
    return q, log


def balance(vctrl, trim, header=None, netlist=None, workdir=None, vdd=None, name="balance"):
    """spe (s) of the transistor PFD and pump at one VCTRL and trim: REF - FB where the net pump charge a
    cycle is zero. Defaults from the signoff environment."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    workdir = workdir or os.environ["SIGNOFF_DIR"]
    vdd = float(vdd or os.environ["SIGNOFF_VDD"])
    q, _ = run_pump(workdir, header, netlist, vdd, [(vctrl, trim)], name=name)
    res = point_result(q, 0, trim, name)
    check(res, name)
    return res["spe"]


# --------------------------------------------------------------------------------------------------------
# Oscillator sessions
def read_cols(path):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        f = line.split()
        if not f:
            continue
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            fail(f"unparsed line in {path}: {line[:80]}")
    if not rows:
        fail(f"{path} is empty")
    return rows


def freq_window(t, v, t0, t1):
    """Frequency from rising zero crossings (20 mV hysteresis) in [t0, t1]; the differential peak there."""
    cross, armed = [], False
    pk = 0.0
    for i in range(1, len(t)):
        if t[i] < t0 or t[i] > t1:
            continue
        pk = max(pk, abs(v[i]))
        if v[i] < -0.02:
            armed = True
        if armed and v[i - 1] < 0 <= v[i]:
            cross.append(t[i - 1] + (0 - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            armed = False
    if len(cross) < 10:
        return None, pk
    return (len(cross) - 1) / (cross[-1] - cross[0]), pk


def osc_deck(vdd, runs, cm0, vt0):
    """runs: [(name, band, vctrl, tstop)]; every run starts from the tank's running common mode cm0 and the
    tail node vt0 (.ic, released after the operating point) and a kick across the tank. The circuit is
    bench/oscdeck.py's, shared with the loop bench (presets to 10 uV, as this bench has always written them)."""
    ic = {"vcop": round(cm0, 5), "vcon": round(cm0, 5), "xvco.t": round(vt0, 5)}
    lines = oscdeck.circuit(vdd, 0, vdd / 2, ic)
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for name, band, vc, tstop in runs:
        lines += [f"alter vb{i} dc = {b * vdd}" for i, b in enumerate(bits(band))]
        lines += [f"alter vctl dc = {vc:.6f}",
                  f"tran {OSC_STEP} {tstop:.4e} {max(0.0, tstop / 2 - OSC_WIN - 1e-9):.4e} {OSC_STEP}",
                  f"wrdata {name}.dat v(vcop)-v(vcon) v(vcop)+v(vcon) v(xvco.t)", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def osc_run(workdir, header, netlist, vdd, runs, tag, cm0, vt0):
    ngspice(workdir, tag, header, netlist, osc_deck(vdd, runs, cm0, vt0))
    out = {}
    for name, band, vc, tstop in runs:
        rows = read_cols(Path(workdir) / f"{name}.dat")
        t = [r[0] for r in rows]
        v = [r[1] for r in rows]
        f1, pk1 = freq_window(t, v, tstop / 2 - OSC_WIN, tstop / 2)
        f2, pk2 = freq_window(t, v, tstop - OSC_WIN, tstop)
        if f2 is None or pk2 < OSC_MIN_PK:
            fail(f"oscillator: no oscillation of {OSC_MIN_PK} V differential peak in {name} "
                 f"(band {band}, VCTRL {vc:.3f} V): peak {pk2:.3f} V")
        last = [r for r in rows if r[0] >= tstop - OSC_WIN]
        cm = sum(r[2] for r in last) / (2 * len(last))
        vt = sum(r[3] for r in last) / len(last)
        out[name] = (f1, f2, pk2, cm, vt)
    return out


def calibrate(workdir, header, netlist, vdd):
    """Band nearest 8.0 GHz at VMID, Kvco from VMID -+ 0.15 V (settled), lock voltage, the loop's trim."""
    vmid = vdd / 2
    cm0, vt0 = osc_presets(vdd)
    seen = {}

    def measure(codes):
        runs = [(f"osc_b{c:02d}", c, vmid, OSC_BAND) for c in codes if c not in seen and 0 <= c <= 15]
        if runs:
            res = osc_run(workdir, header, netlist, vdd, runs, f"osc_band{len(seen):02d}", cm0, vt0)
            for name, band, _, _ in runs:
                seen[band] = res[name]
                print(f"osc_b{band:02d}_ghz = {res[name][1] / 1e9:.5f}")

    measure(BAND_START)
    for _ in range(16):
        lo = [c for c in seen if seen[c][1] >= F_TARGET]    # codes at or above the target: the lower codes
        hi = [c for c in seen if seen[c][1] < F_TARGET]
        if lo and hi and max(lo) + 1 == min(hi):
            break
        if not hi:                                          # every code measured is fast: go up in code
            if max(seen) >= 15:
                break
            measure([max(seen) + 1])
        elif not lo:                                        # every code is slow: go down
            if min(seen) <= 0:
                break
            measure([min(seen) - 1])
        else:
            fail("oscillator: frequency does not fall monotonically with the band code at VMID: "
                 + ", ".join(f"{c}: {seen[c][1] / 1e9:.4f} GHz" for c in sorted(seen)))
    band = min(seen, key=lambda c: abs(seen[c][1] - F_TARGET))
    print(f"osc_band = {band}")
    print(f"osc_fmid_ghz = {seen[band][1] / 1e9:.5f}")
    _, _, _, cmb, vtb = seen[band]
    print(f"osc_cm_v = {cmb:.4f}")
    print(f"osc_tail_v = {vtb:.4f}")

    runs = [("osc_klo", band, vmid - KV_STEP, OSC_LONG), ("osc_khi", band, vmid + KV_STEP, OSC_LONG)]
    res = osc_run(workdir, header, netlist, vdd, runs, "osc_kvco", cmb, vtb)
    for name in ("osc_klo", "osc_khi"):
        f1, f2, pk, _, _ = res[name]
        if f1 is None or abs(f2 - f1) > OSC_AGREE_HZ:
            fail(f"oscillator not settled in {name}: {'none' if f1 is None else f'{f1 / 1e9:.5f}'} GHz at "
                 f"{(OSC_LONG / 2) * 1e9:.0f} ns against {f2 / 1e9:.5f} GHz at {OSC_LONG * 1e9:.0f} ns")
        print(f"{name}_ghz = {f2 / 1e9:.5f}")
        print(f"{name}_drift_mhz = {(f2 - f1) / 1e6:.3f}")
        print(f"{name}_pk_v = {pk:.3f}")
    flo, fhi = res["osc_klo"][1], res["osc_khi"][1]
    kvco = (fhi - flo) / (2 * KV_STEP)
    if not kvco > 0:
        fail(f"Kvco is {kvco / 1e6:.1f} MHz/V, not positive")
    vlock = vmid - KV_STEP + (F_TARGET - flo) / kvco
    vlock = min(max(vlock, 0.30), vdd - 0.30)
    trim = max(0, min(15, round(ICP_KVCO / kvco / IUNIT) - 8))
    print(f"kvco_mhzv = {kvco / 1e6:.2f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"trim_loop = {trim}")
    return kvco, vlock, trim


def fit_ripple(data, t0, t1):
    """Least-squares a + b t + c cos + s sin at 250 MHz over [t0, t1] (uniformly resampled): amplitude,
    slope, mean."""
    import numpy as np
    n = 2000
    ts = np.linspace(t0, t1, n, endpoint=False)
    tv = np.array([d[0] for d in data])
    vv = np.array([d[1] for d in data])
    vs = np.interp(ts, tv, vv)
    tt = ts - t0
    w = 2 * math.pi * FREF
    A = np.column_stack([np.ones(n), tt, np.cos(w * tt), np.sin(w * tt)])
    coef, *_ = np.linalg.lstsq(A, vs, rcond=None)
    return math.hypot(coef[2], coef[3]), coef[1], coef[0] + coef[1] * (t1 - t0) / 2


def ripple_amplitude(path):
    """Amplitude of the 250 MHz component of VCTRL over the last RIPPLE_CYC whole cycles, drift removed; and
    the same over the window's first and second halves."""
    rows = read_cols(path)
    t1 = t_edge(RIPPLE_START + RIPPLE_CYC) - 1e-9
    t0 = t1 - RIPPLE_CYC * TPER
    data = [(r[0], r[1]) for r in rows if t0 - 1e-15 <= r[0] <= t1 + 1e-15]
    if len(data) < 50:
        fail(f"ripple: {len(data)} points in the window")
    vm, drift, vmean = fit_ripple(data, t0, t1)
    th = t0 + (RIPPLE_CYC // 2) * TPER
    vm1 = fit_ripple(data, t0, th)[0]
    vm2 = fit_ripple(data, th, t1)[0]
    return vm, drift, vmean, vm1, vm2


# --------------------------------------------------------------------------------------------------------
def main():
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(var):
            sys.exit(f"pfdcp bench: {var} is not set (run through signoff)")
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2
    start, cpu0 = time.time(), child_cpu()
    try:
        kvco, vlock, trim_loop = calibrate(workdir, header, netlist, vdd)
        spe_points = [(0.30, 0), (vmid, 0), (vdd - 0.30, 0), (0.30, 15), (vmid, 15), (vdd - 0.30, 15)]
        points = spe_points + [(vmid, 5), (vlock, trim_loop)]
        q, _ = run_pump(workdir, header, netlist, vdd, points, ripple=(vlock, trim_loop))
        results, failures = [], []
        for n, (vc, trim) in enumerate(points):
            tag = f"VCTRL {vc:.3f} V, T = {trim}"
            res = point_result(q, n, trim, tag)
            try:
                check(res, tag)
            except BenchError as err:
                failures.append(str(err))
            results.append(res)
            key = f"v{round(vc * 100):03d}_t{trim:02d}"
            if n == len(points) - 1:
                key = "lock"
            print(f"icp_{key}_ua = {res['icp'] * 1e6:.3f}")
            print(f"e0_{key}_ps = {res['e0'] * 1e12:.3f}")
            print(f"s1_{key}_ps = {res['s1'] * 1e12:.3f}")
            print(f"newton_{key}_ps = {res['corr1'] * 1e12:.3f}")
            print(f"newton_steps_{key} = {res['steps']}")
            print(f"newton_last_{key}_ps = {res['corr'] * 1e12:.3f}")
            print(f"drift_r_{key}_ps = {res['drift_r'] * 1e12:.3f}")
            print(f"spe_{key}_ps = {res['spe'] * 1e12:.3f}")
        for res in results[:6]:
            print(f"spe_ps = {res['spe'] * 1e12:.3f}")
        print(f"spe_mid_ps = {results[6]['spe'] * 1e12:.3f}")
        if "dbal" not in q or abs(q["dbal"] - results[7]["spe"]) > 1e-15:
            fail("; ".join(failures + ["ripple run: REF was not laid at the measured balance"]))
        vm, drift, vmean, vm1, vm2 = ripple_amplitude(Path(workdir) / "ripple.dat")
        print(f"ripple_ileak_na = {q.get('ileak', float('nan')) * 1e9:.3f}")
        print(f"vm_uv = {vm * 1e6:.4f}")
        print(f"vm_half1_uv = {vm1 * 1e6:.4f}")
        print(f"vm_half2_uv = {vm2 * 1e6:.4f}")
        print(f"ripple_drift_mv_us = {drift * 1e-3:.4f}")
        print(f"ripple_vctrl_v = {vmean:.5f}")
        # in lock VCTRL stays put: the window's mean within 5 mV of the lock voltage, its drift under 1 mV
        if abs(vmean - vlock) > 5e-3 or abs(drift) * RIPPLE_CYC * TPER > 1e-3:
            failures.append(f"ripple run not in lock: VCTRL {vmean:.4f} V against {vlock:.4f} V, drift "
                            f"{drift * RIPPLE_CYC * TPER * 1e3:.2f} mV over the window")
        if not vm > 0:
            fail("; ".join(failures + ["ripple: no 250 MHz component measured"]))
        if abs(vm1 - vm2) > RIPPLE_AGREE * vm:
            failures.append(f"ripple not settled: Vm {vm1 * 1e6:.2f} uV in the window's first half against "
                            f"{vm2 * 1e6:.2f} uV in its second")
        print(f"kvco_used_mhzv = {kvco / 1e6:.2f}")
        print(f"spur_dbc = {20 * math.log10(kvco * vm / (2 * FREF)):.2f}")
        if failures:
            fail("; ".join(failures))
    except BenchError as err:
        print(f"run_total_cpu_s = {child_cpu() - cpu0:.1f}")
        sys.exit(f"pfdcp bench: {err}")
    print(f"run_total_s = {time.time() - start:.1f}")
    print(f"run_total_cpu_s = {child_cpu() - cpu0:.1f}")


if __name__ == "__main__":
    main()
