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

Two ngspice sessions a run:

  osc   bias + vco + coil + cmldiv2 A (the tank's only load), VCTRL from a source, started by a current
        kick across the tank. The band nearest 8.0 GHz at VMID (binary search, MSB first, as the logic's,
        then the neighbours of the result; short runs), then that band at VMID - 0.15 V and VMID + 0.15 V
        in long runs: each frequency is read in two windows half a run apart, and the run fails unless
        they agree within OSC_AGREE_HZ, 3 MHz (the varactor taps and the tail gate settle slowly, design review
        L-4) and the differential peak is at least 0.3 V. Kvco = (f+ - f-) / 0.30 V; the lock voltage
        by the line through the two; the trim that the loop would use, T = round(Icp Kvco / (4 uA Kvco))
        - 8 with the plan's Icp x Kvco = 52 uA x 350 MHz/V (architecture, "Loop design"), as the loop bench.
  pump  the real bias block (IBCP into the pump; IBVCO, IBDA, IBDB, IBDRV loaded), the PFD, the pump (EN = 1,
        CLAMP = 0, CSEL = 00) and the loop filter, VCTRL held by an ideal source through RHOLD_SPE (1 mohm).
        REF and FB are ideal 250 MHz clocks with 40 ps linear edges (0 to 100 %), REF a pulse source, FB a
        PWL whose offset REF - FB steps through a schedule within each transient:
          SETTLE cycles at 0 (windows a, m and b at the ends of its second, third and fourth quarters),
          then +30 ps (window p),
          then -60 ps (window c), then 0 again (window r); each window WIN whole cycles after RESETTLE
          cycles at the new offset. A window runs from 1 ns before a REF edge to 1 ns before the next
          window's, so its bounds fall where the pump is idle.
        The net charge of a window is the integral of the holding source's current. spe is the secant's
        zero through (0, Qb) and (+30 ps, Qp); the bench fails when the charge curve is not a line (Qc off
        the secant by more than LIN_PS, in ps of offset), when the pump had not settled, or when the slope
        has the wrong sign. Settled means: Qb - Qm within SETTLE_PS, the drift shrinking from (a, m) to
        (m, b), and what a geometric decay at that ratio still leaves after b within SETTLE_PS; and the
        return window r, whose difference from b (the offset steps' lasting effect, as large in window p)
        may move spe by at most SETTLE_PS through the secant's slope. The charge's settling is not monotonic (a fast component
        and a slow one of opposite sign: at ss, VCTRL = 0.30 V, T = 0 it turns at about 50 ns and then
        rises with about 110 ns to its end, runs/pfdcp-bench.md), so two windows close together can agree
        while the pump is far from settled; hence windows spread over the second half of a long settle. All points run in this one
        session, by `alter` on the sources between transients, so that one sample's mismatch holds for all
        of them (no alterparam, no reset). After the seven spe points, an eighth at the lock voltage and the
        loop's trim gives the balance at which the ripple run lays REF; the ripple run holds VCTRL through
        RHOLD_RIPPLE (1 Mohm to the lock voltage: 16 us with C1, so the 250 MHz ripple is the filter's own)
        and Vm is the 250 MHz Fourier amplitude of VCTRL over RIPPLE_CYC whole cycles, its linear drift
        removed. The varactor's own capacitance on VCTRL is not in this deck (it would lower Vm).

Transient accuracy: the per-cycle charge is a small difference of large charges, and ngspice's default
charge tolerance (chgtol = 1e-14 C) is larger than the whole answer. With reltol = 1e-4, chgtol = 1e-17 and
a 100 ps step limit the charge a cycle agrees within 0.0003 fC with a run at trtol = 1, chgtol = 1e-18 and
a 10 ps limit (tt, VCTRL 0.6 V, T = 0; scratch runs recorded in runs/pfdcp-bench.md); at default tolerances
single cycles were off by 0.1 to 0.7 fC (3 to 20 ps).

Cost (runs/pfdcp-bench.md): the pump session simulates 8 x (SETTLE + 3 (RESETTLE + WIN)) + SETTLE cycles,
1524 cycles (6.1 us) with the defaults, at 3 to 4.4 s a simulated ns on one shared core with the pump of
2026-12-22 (about 500 PSP devices): 5 to 7 hours a sample; the oscillator session about 4 minutes. That is
far beyond the 2 minutes a sample that CI's 48 runs allow, and beyond the bench's `minutes`. SETTLE is what
the pump needs at ss (VCTRL = 0.30 V, T = 0: its charge a cycle settles with about 110 ns after a turn at
50 ns). A shorter SETTLE (PFDCP_SETTLE, for design work only) fails the check at ss from about 20 to 100
cycles, but near the turn it can pass falsely (16 cycles would, by the scratch run's charges), so its
figures are not sign-off figures; the check guards a long settle and does not replace it.

`balance(vctrl, trim, ...)` runs the pump session for one point and returns spe in seconds, so that the
loop bench can lay REF at the balance that the transistor PFD and pump find (no code copied).
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FREF = 250e6                 # reference (specification)
TPER = 1 / FREF
EDGE = 40e-12                # REF's and FB's edge, 0 to 100 %, linear (stated edge, design review L-2)
T0 = 2e-9                    # first REF rising edge, mid-crossing
F_TARGET = 8.0e9             # oscillator in lock
ICP_KVCO = 52e-6 * 350e6     # the plan's loop-gain product, A x Hz/V (architecture, "Loop design")
IUNIT = 4e-6                 # pump unit current (Icp = IUNIT x (8 + T))
KV_STEP = 0.15               # Kvco from VMID -+ 0.15 V

# --- pump session: offsets, schedule and checks -------------------------------------------------------
D_B = 30e-12                 # second secant offset (the first is 0)
D_C = -60e-12                # linearity offset: covers the window's worst scratch figure (-59 ps)
SETTLE = int(os.environ.get("PFDCP_SETTLE", "140"))     # cycles at offset 0 before window b ends: 560 ns,
                                                         # five of the 110 ns that the pump needs at ss
WIN = int(os.environ.get("PFDCP_WIN", "1"))             # cycles a window
RESETTLE = int(os.environ.get("PFDCP_RESETTLE", "10"))  # cycles after an offset change before its window:
                                                         # 40 ns, the follower's time constant at tt; one
                                                         # cycle left windows p, c, r up to 5.5 ps of offset off
                                                         # (tt, runs/pfdcp-bench.md); 10 is not yet measured
RIPPLE_CYC = 4               # cycles for Vm, at the end of the ripple run
SETTLE_PS = 0.5              # largest drift a - b and b - r, in ps of offset
LIN_PS = 1.0                 # largest distance of window c from the secant, in ps of offset
RHOLD_SPE = 1e-3
RHOLD_RIPPLE = 1e6
OPTIONS = ".options method=trap reltol=1e-4 chgtol=1e-17"
TMAX = "100p"

# --- oscillator session ---------------------------------------------------------------------------------
OSC_SHORT = 12e-9            # band search: run length; frequency over its last 4 ns
OSC_LONG = float(os.environ.get("PFDCP_OSC_NS", "80")) * 1e-9   # Kvco points: run length
OSC_WIN = 5e-9               # frequency windows: [T/2 - W, T/2] and [T - W, T]
OSC_AGREE_HZ = 3e6           # the two windows' frequencies must agree within this: 3 % of the 100 MHz
                             # between VMID -+ 0.15 V, 0.26 dB of spur (tt: 0.6 and 1.3 MHz at 40 and 80 ns)
OSC_MIN_PK = 0.30            # least differential peak (V)
OSC_STEP = "2.5p"            # 50 points an 8 GHz cycle (tool notes: trap, 50 a cycle for frequency)


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


# --------------------------------------------------------------------------------------------------------
def ngspice(workdir, name, header, netlist, body):
    """Run one deck in workdir; return its log. Any ngspice error, a transient operating point (the
    fallback that loses presets), or a non-zero exit fails the bench."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(f"* keelo pfdcp bench: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    print(f"run_{name}_s = {time.time() - start:.1f}")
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
def schedule():
    """Offset REF - FB for each cycle, the windows (first cycle, last cycle + 1), the cycle count."""
    segs = [("a", 0.0), ("p", D_B), ("c", D_C), ("r", 0.0)]
    offs, wins = [], {}
    if SETTLE < 8 * WIN:
        fail("schedule: SETTLE must hold the three settle windows")
    offs += [0.0] * SETTLE
    for name, k in (("a", SETTLE // 2), ("m", 3 * SETTLE // 4), ("b", SETTLE)):
        wins[name] = (k - WIN, k)
    for name, d in segs[1:]:
        k0 = len(offs) + RESETTLE
        offs += [d] * (RESETTLE + WIN)
        wins[name] = (k0, k0 + WIN)
    return offs, wins, len(offs)


def t_edge(k):
    return T0 + k * TPER


def fb_pwl(vdd, offs):
    pts = ["0 0"]
    for k, d in enumerate(offs + [0.0]):
        tr = t_edge(k) - d
        tf = tr + TPER / 2
        pts += [f"{tr - EDGE / 2:.6e} 0", f"{tr + EDGE / 2:.6e} {vdd}", f"{tf - EDGE / 2:.6e} {vdd}",
                f"{tf + EDGE / 2:.6e} 0"]
    return "vfb fb 0 pwl(" + " ".join(pts) + ")"


def ref_pulse(vdd, d):
    """REF rising mid-crossing at T0 + d + k TPER."""
    return f"[ 0 {vdd} {T0 + d - EDGE / 2:.6e} {EDGE:.4e} {EDGE:.4e} {TPER / 2 - EDGE:.6e} {TPER:.6e} ]"


def pump_deck(vdd, points, ripple):
    """points: [(vctrl, trim)]; ripple: None or (vlock, trim) -- then points' last entry must be it."""
    offs, wins, ncyc = schedule()
    tstop = t_edge(ncyc) - 1e-9
    lines = [
        "vdd vdd 0 {vdd}", "vpd pd 0 0",
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "* the bias block's other outputs loaded near their blocks' input voltages (about 0.4 V)",
        "rl1 ibvco 0 8k", "rl2 ibda 0 8k", "rl3 ibdb 0 8k", "rl4 ibdrv 0 4k",
        f"vref ref 0 pulse{ref_pulse(vdd, 0.0).replace('[', '(').replace(']', ')')}",
        fb_pwl(vdd, offs),
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
        "xlpf vctrl 0 lpf",
        "* VCTRL held: an ideal source through rhold (1 mohm for spe, 1 Mohm for the ripple run)",
        f"rhold vctrl vh {RHOLD_SPE}", f"vhold vh 0 {vdd / 2}",
        *(f"vt{i} t{i} 0 0" for i in range(4)),
        "ven en 0 {vdd}", "vcl clamp 0 0", "vcs0 cs0 0 0", "vcs1 cs1 0 0",
        OPTIONS,
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
    ]
    for n, (vc, trim) in enumerate(points):
        lines += [f"* point {n}: VCTRL = {vc:.4f} V, T = {trim}",
                  f"alter vhold dc = {vc:.6f}"]
        lines += [f"alter vt{i} dc = {b * vdd}" for i, b in enumerate(bits(trim))]
        lines += [f"tran 1p {tstop:.6e} 0 {TMAX}"]
        for w, (k0, k1) in wins.items():
            name = f"q{n}{w}"
            lines += [f"meas tran {name} integ i(vhold) from={t_edge(k0) - 1e-9:.6e} to={t_edge(k1) - 1e-9:.6e}",
                      f"echo \"QW {name} $&{name}\""]
        if ripple and n == len(points) - 1:
            # the balance of this (the last) point, by the same secant, laid on REF for the ripple run
            lines += [
                f"let sl = (q{n}p - q{n}b) / {D_B:.4e}",
                f"let dbal = 0 - q{n}b / sl",
                f"let tdr = {T0 - EDGE / 2:.6e} + dbal",
                f"alter @vref[pulse] = [ 0 {vdd} $&tdr {EDGE:.4e} {EDGE:.4e} {TPER / 2 - EDGE:.6e} {TPER:.6e} ]",
                "echo \"QW dbal $&dbal\"",
            ]
        lines += ["destroy all"]
    if ripple:
        vlock, trim = ripple
        rstop = t_edge(SETTLE) - 1e-9
        lines += [
            f"alter rhold = {RHOLD_RIPPLE}",
            f"alter vhold dc = {vlock:.6f}",
            f"tran 1p {rstop:.6e} 0 {TMAX}",
            f"wrdata ripple.dat v(vctrl)",
        ]
    lines += [".endc"]
    return "\n".join(lines), wins


def point_result(q, n, tag):
    need = [f"q{n}{w}" for w in "ambpcr"]
    miss = [x for x in need if x not in q]
    if miss:
        fail(f"{tag}: no value for {', '.join(miss)} (a failed measure)")
    qa, qm, qb, qp, qc, qr = (q[x] / WIN for x in need)   # charge a cycle, C
    slope = (qp - qb) / D_B                              # C a second of offset: -Icp
    if not slope < 0:
        fail(f"{tag}: the charge does not fall as REF lags FB (slope {slope:.3e} C/s)")
    spe = -qb / slope
    lin = abs(qc - (qb + slope * D_C)) / -slope
    d1, d2 = abs(qm - qa) / -slope, abs(qb - qm) / -slope
    floor = SETTLE_PS * 1e-12 / 4        # both drifts this small: settled, whatever their ratio
    if d1 <= floor and d2 <= floor:
        rest = d2
    elif d2 < d1:
        r = d2 / d1
        rest = d2 * r / (1 - r)          # what a geometric decay at ratio r leaves after window b
    else:
        rest = float("inf")              # not shrinking: not settled
    # the return to offset 0 shows how far the offset steps left the pump off its settled state; window p
    # is off by about as much, which tilts the secant: spe's error is that share of (Qp - Qb) times spe
    back = abs(qr - qb) / abs(qp - qb) * abs(spe)
    return {"spe": spe, "icp": -slope, "lin": lin, "drift": d2, "drift_am": d1, "rest": rest, "back": back,
            "qb": qb}


def check(res, tag):
    if res["lin"] > LIN_PS * 1e-12:
        fail(f"{tag}: the charge curve is not a line: window c is {res['lin'] * 1e12:.2f} ps off the secant")
    if res["drift"] > SETTLE_PS * 1e-12 or res["rest"] > SETTLE_PS * 1e-12:
        fail(f"{tag}: not settled: windows a, m, b drift by {res['drift_am'] * 1e12:.2f} and "
             f"{res['drift'] * 1e12:.2f} ps")
    if res["back"] > SETTLE_PS * 1e-12:
        fail(f"{tag}: the offset steps moved the pump: {res['back'] * 1e12:.2f} ps of spe by window r")


def run_pump(workdir, header, netlist, vdd, points, ripple=None, name="pump"):
    body, _ = pump_deck(vdd, points, ripple)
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
    res = point_result(q, 0, name)
    check(res, name)
    return res["spe"]


# --------------------------------------------------------------------------------------------------------
# Oscillator session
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


def osc_deck(vdd, runs):
    """runs: [(name, band, vctrl, tstop)]"""
    lines = [
        "vdd vdd 0 {vdd}", "vpd pd 0 0", "ven en 0 {vdd}", f"vctl vctrl 0 {vdd / 2}",
        *(f"vb{i} b{i} 0 0" for i in range(4)),
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "rl1 ibcp 0 20k", "rl2 ibdb 0 8k", "rl3 ibdrv 0 4k",
        "xvco vcop vcon vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
        "xcoil vcop vcon 0 coil",
        "xdiva vcop vcon q4p q4n ibda vdd 0 cmldiv2",
        "* start: a 0.4 pC current kick across the tank from its operating point",
        "ik vcop vcon pulse(0 4m 0.1n 10p 10p 100p 1)",
        ".options method=trap",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
    ]
    for name, band, vc, tstop in runs:
        lines += [f"alter vb{i} dc = {b * vdd}" for i, b in enumerate(bits(band))]
        lines += [f"alter vctl dc = {vc:.6f}",
                  f"tran {OSC_STEP} {tstop:.4e} {max(0.0, tstop / 2 - OSC_WIN - 1e-9):.4e} {OSC_STEP}",
                  f"wrdata {name}.dat v(vcop)-v(vcon)", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def osc_run(workdir, header, netlist, vdd, runs, tag):
    ngspice(workdir, tag, header, netlist, osc_deck(vdd, runs))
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
        out[name] = (f1, f2, pk2)
    return out


def calibrate(workdir, header, netlist, vdd):
    """Band nearest 8.0 GHz at VMID, Kvco from VMID -+ 0.15 V (settled), lock voltage, the loop's trim."""
    vmid = vdd / 2
    seen = {}

    def short(codes):
        runs = [(f"osc_b{c:02d}", c, vmid, OSC_SHORT) for c in codes if c not in seen]
        if runs:
            res = osc_run(workdir, header, netlist, vdd, runs, f"osc_s{len(seen):02d}")
            for name, band, _, _ in runs:
                seen[band] = res[name][1]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        short([trial])
        if seen[trial] > F_TARGET:   # too fast: keep the bit (more capacitance)
            code = trial
    short([c for c in (code - 1, code, code + 1) if 0 <= c <= 15])
    band = min((c for c in seen if abs(c - code) <= 1), key=lambda c: abs(seen[c] - F_TARGET))
    print(f"osc_band = {band}")
    print(f"osc_fmid_short_ghz = {seen[band] / 1e9:.5f}")

    runs = [("osc_klo", band, vmid - KV_STEP, OSC_LONG), ("osc_khi", band, vmid + KV_STEP, OSC_LONG)]
    res = osc_run(workdir, header, netlist, vdd, runs, "osc_kvco")
    for name in ("osc_klo", "osc_khi"):
        f1, f2, pk = res[name]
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


def ripple_amplitude(path):
    """Amplitude of the 250 MHz component of VCTRL over the last RIPPLE_CYC whole cycles, drift removed."""
    rows = read_cols(path)
    t1 = t_edge(SETTLE) - 1e-9
    t0 = t1 - RIPPLE_CYC * TPER
    data = [(r[0], r[1]) for r in rows if t0 - 1e-15 <= r[0] <= t1 + 1e-15]
    if len(data) < 50:
        fail(f"ripple: {len(data)} points in the window")
    # uniform resampling, then a least-squares fit of a + b t + c cos + s sin
    n = 4000
    ts = [t0 + (t1 - t0) * i / n for i in range(n)]
    vs, j = [], 0
    for t in ts:
        while j < len(data) - 2 and data[j + 1][0] < t:
            j += 1
        (ta, va), (tb, vb) = data[j], data[j + 1]
        vs.append(va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else va)
    import numpy as np
    tt = np.array(ts) - t0
    w = 2 * math.pi * FREF
    A = np.column_stack([np.ones(n), tt, np.cos(w * tt), np.sin(w * tt)])
    coef, *_ = np.linalg.lstsq(A, np.array(vs), rcond=None)
    return math.hypot(coef[2], coef[3]), coef[1], coef[0] + coef[1] * (t1 - t0) / 2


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
    start = time.time()
    try:
        kvco, vlock, trim_loop = calibrate(workdir, header, netlist, vdd)
        spe_points = [(0.30, 0), (vmid, 0), (vdd - 0.30, 0), (0.30, 15), (vmid, 15), (vdd - 0.30, 15)]
        points = spe_points + [(vmid, 5), (vlock, trim_loop)]
        q, _ = run_pump(workdir, header, netlist, vdd, points, ripple=(vlock, trim_loop))
        results, failures = [], []
        for n, (vc, trim) in enumerate(points):
            tag = f"VCTRL {vc:.3f} V, T = {trim}"
            res = point_result(q, n, tag)
            try:
                check(res, tag)
            except BenchError as err:
                failures.append(str(err))
            results.append(res)
            key = f"v{round(vc * 100):03d}_t{trim:02d}"
            if n == len(points) - 1:
                key = "lock"
            print(f"icp_{key}_ua = {res['icp'] * 1e6:.3f}")
            print(f"lin_{key}_ps = {res['lin'] * 1e12:.3f}")
            print(f"drift_am_{key}_ps = {res['drift_am'] * 1e12:.3f}")
            print(f"drift_mb_{key}_ps = {res['drift'] * 1e12:.3f}")
            print(f"return_{key}_ps = {res['back'] * 1e12:.3f}")
            print(f"spe_{key}_ps = {res['spe'] * 1e12:.3f}")
        for res in results[:6]:
            print(f"spe_ps = {res['spe'] * 1e12:.3f}")
        print(f"spe_mid_ps = {results[6]['spe'] * 1e12:.3f}")
        if "dbal" not in q or abs(q["dbal"] - results[7]["spe"]) > 1e-15:
            fail("ripple run: REF was not laid at the measured balance")
        vm, drift, vmean = ripple_amplitude(Path(workdir) / "ripple.dat")
        print(f"vm_uv = {vm * 1e6:.4f}")
        print(f"ripple_drift_mv_us = {drift * 1e-3:.4f}")
        print(f"ripple_vctrl_v = {vmean:.5f}")
        # in lock VCTRL stays put: the window's mean within 5 mV of the lock voltage, its drift under 1 mV
        if abs(vmean - vlock) > 5e-3 or abs(drift) * RIPPLE_CYC * TPER > 1e-3:
            fail(f"ripple run not in lock: VCTRL {vmean:.4f} V against {vlock:.4f} V, drift "
                 f"{drift * RIPPLE_CYC * TPER * 1e3:.2f} mV over the window")
        print(f"kvco_used_mhzv = {kvco / 1e6:.2f}")
        if not vm > 0:
            fail("ripple: no 250 MHz component measured")
        print(f"spur_dbc = {20 * math.log10(kvco * vm / (2 * FREF)):.2f}")
        if failures:
            fail("; ".join(failures))
    except BenchError as err:
        sys.exit(f"pfdcp bench: {err}")
    print(f"run_total_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
