#!/usr/bin/env python3
"""Keelo loop bench: the whole PLL on transistors at one corner (a command bench of signoff).

signoff runs this once a corner with SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (every
block's schematic), SIGNOFF_VDD and SIGNOFF_DIR set. It writes its own decks in SIGNOFF_DIR.

The whole transistor loop needs about 8 s of simulation a nanosecond on one core (measured by the
bench's first runs: about 600 transistors at 3 to 4 ps a step), so a run that settles a 200 ps step
(about 1 us) would take about 2 hours a corner. Past 30 minutes a corner the architecture's two-run form
serves (DR-7), and this bench is that form:

  cal     bias + vco + coil + cmldiv2 A (the tank's load): every band code at VCTRL = VMID, then the
          chosen band at VMID -+ 0.15 V. The band nearest 8.0 GHz, its lock voltage, Kvco, and from Kvco
          the pump trim T that gives the loop's Icp x Kvco (52 uA x 350 MHz/V, architecture "Loop
          design"). It stands in for the logic's calibration, which comes with the logic.
  probe   the whole keelo_pll with the pump off at two preset VCTRL values: the oscillator in its real
          surroundings; the secant moves the preset onto 8.0 GHz.
  settle  run 1, the settling run: bias, PFD, pump and filter on transistors, oscillator and dividers
          behavioural and fitted at this corner (cal's three points, shifted by probe's offset); a
          200 ps phase step on REF and 1.2 us to settle. Figures settle_lock_err_ps, settle_spe_ps.
  pre     the whole keelo_pll, pump off, from the preset: where the divider's edges fall (it has no
          reset, so its phase is its power-up state's).
  main    run 2, the transistor run: the same start, REF laid on the divider's edges, the pump on at
          10 ns, 16 reference cycles in lock from 8 cycles after that (lock_err_ps, ratio, power_mw), then
          the 200 ps step, whose
          first pump pulse gives sign. Every block on transistors, no behavioural block.

keelo_meas (C++, meas/) computes every figure from the waveforms. Each ngspice run's time is printed
(run_NAME_s); runs/ records them.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas" / "build" / "keelo_meas"

FREF = 250e6           # reference (specification)
NDIV = 32              # N = 4P, P = 8
F_TARGET = 8.0e9       # oscillator in lock
ICP_KVCO = 52e-6 * 350e6   # the plan's loop gain product, A x Hz/V (architecture, "Loop design")
IUNIT = 4e-6           # pump unit current (Icp = IUNIT x (8 + T))
P_WORD = 8             # divider word
T_PRE = 10e-9          # transistor run: pump off until here; REF laid on FB's edges
T_PROBE = 8e-9         # length of each oscillator probe in the real surroundings
NCYC = 16              # cycles judged (locked limits: last 16 reference cycles)
T_LOCK0 = T_PRE + 8 / FREF              # the 16-cycle window starts eight cycles after the pump comes on
                                        # (the pump's own amplifiers and the phase settle from the laid start)
T_STEP = T_LOCK0 + NCYC / FREF + 0.5 / FREF   # then the step, between two REF edges
T_END = T_STEP + 2.5 / FREF             # long enough for the first pump pulses after the step
ADV = 200e-12          # REF advanced by this at the step
EDGE = 40e-12          # REF edge time (0 to 100 %), replaced by FB's own before the transistor run
# The whole PLL's operating point: when gmin and source stepping fail, ngspice's fallback is a transient
# from the sources (by default 10 us in 100 ns steps, hours for this circuit: a run hung there in CI).
# Bounded by simulated time: 20 ns in 1 ns steps, then the run fails.
OPTRAN = "optran 1 1 1 1n 20n 0"
TSTEP_MAX = "4p"       # transient step limit: 30 points an 8 GHz cycle or more (ngspice takes about 40)
S_STEP = 0.3e-6        # settling run: step time
S_END = S_STEP + float(os.environ.get("KEELO_SETTLE_US", "1.2")) * 1e-6


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"loop bench: {name} is not set (run through signoff, or make loop)")
    return value


DIR = Path(env("SIGNOFF_DIR"))
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))
VMID = VDD / 2
TOP = ROOT / "spice" / "keelo_pll.spice"


def ngspice(name, body):
    """Run one deck in SIGNOFF_DIR; return its log text. Any ngspice error fails the bench."""
    deck = DIR / f"{name}.sp"
    deck.write_text(f"* keelo loop bench: {name}\n.include \"{HEADER}\"\n.include \"{NETLIST}\"\n{body}\n.end\n")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=DIR, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (DIR / f"{name}.log").write_text(log)
    print(f"run_{name}_s = {time.time() - start:.1f}")
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"loop bench: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def values(log, pattern):
    return {m[1]: float(m[2]) for m in re.finditer(rf"(?m)^({pattern})\s*=\s*(\S+)", log)}


def bits(code, n=4):
    return [(code >> i) & 1 for i in range(n)]


def calibrate():
    """Band, lock voltage, Kvco and trim from the oscillator at this corner."""
    runs, ncycles = [], 32
    lines = [
        "vdd vdd 0 {vdd}", "vpd pd 0 0", "ven en 0 {vdd}", "vctl vctrl 0 {vdd/2}",
        *(f"vb{i} b{i} 0 0" for i in range(4)),
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "rl1 ibcp 0 20k", "rl2 ibdb 0 8k", "rl3 ibdrv 0 4k",
        "xvco vcop vcon vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
        "xcoil vcop vcon 0 coil",
        "xdiva vcop vcon q4p q4n ibda vdd 0 cmldiv2",
        ".ic v(vcop)={vdd/2+0.1} v(vcon)={vdd/2-0.1}",
        ".control", "set noaskquit",
    ]
    points = [(band, VMID) for band in range(16)]
    for k, (band, v) in enumerate(points):
        lines += [f"alter vb{i} dc = {b * VDD}" for i, b in enumerate(bits(band))]
        lines += [f"alter vctl dc = {v}", "tran 2p 7n", f"meas tran calt{k}a when v(vcop)=v(vcon) rise=8",
                  f"meas tran calt{k}b when v(vcop)=v(vcon) rise={8 + ncycles}",
                  f"let calf{k} = {ncycles}/(calt{k}b-calt{k}a)", f"print calf{k}", "destroy all"]
    lines += [".endc"]
    log = ngspice("cal_bands", "\n".join(lines))
    freq = values(log, r"calf\d+")
    if len(freq) != len(points):
        sys.exit("loop bench: the oscillator did not oscillate in every band at VMID (see cal_bands.log)")
    fmid = [freq[f"calf{k}"] for k in range(16)]
    band = min(range(16), key=lambda b: abs(fmid[b] - F_TARGET))
    print(f"cal_band = {band}")
    print(f"cal_fmid_ghz = {fmid[band] / 1e9:.5f}")

    lines2 = [line for line in lines[:lines.index(".control") + 2]]
    for k, v in enumerate((VMID - 0.15, VMID + 0.15)):
        lines2 += [f"alter vb{i} dc = {b * VDD}" for i, b in enumerate(bits(band))]
        lines2 += [f"alter vctl dc = {v}", "tran 2p 7n", f"meas tran kvt{k}a when v(vcop)=v(vcon) rise=8",
                   f"meas tran kvt{k}b when v(vcop)=v(vcon) rise={8 + ncycles}",
                   f"let kvf{k} = {ncycles}/(kvt{k}b-kvt{k}a)", f"print kvf{k}", "destroy all"]
    lines2 += [".endc"]
    log = ngspice("cal_kvco", "\n".join(lines2))
    fk = values(log, r"kvf\d")
    if len(fk) != 2:
        sys.exit("loop bench: the Kvco points failed (see cal_kvco.log)")
    kvco = (fk["kvf1"] - fk["kvf0"]) / 0.30
    if kvco <= 0:
        sys.exit(f"loop bench: Kvco is {kvco / 1e6:.1f} MHz/V, not positive")
    vlock = VMID + (F_TARGET - fmid[band]) / kvco
    trim = max(0, min(15, round(ICP_KVCO / kvco / IUNIT) - 8))
    print(f"cal_kvco_mhzv = {kvco / 1e6:.2f}")
    print(f"cal_vlock_v = {vlock:.4f}")
    print(f"cal_trim = {trim}")
    return band, vlock, trim, kvco, (fk["kvf0"], fmid[band], fk["kvf1"])




def controls(band, trim, pump):
    """Sources for the control pins (CMOS levels), pump enable from a PWL or held."""
    ctl = {"PD": 0, "VCOEN": 1, "CLAMP": 0, "CSEL0": 0, "CSEL1": 0}
    ctl.update({f"B{i}": b for i, b in enumerate(bits(band))})
    ctl.update({f"T{i}": b for i, b in enumerate(bits(trim))})
    ctl.update({f"P{i}": b for i, b in enumerate(bits(P_WORD))})
    lines = ["vdd vdd 0 {vdd}"] + [f"v{name.lower()} {name.lower()} 0 {value * VDD}" for name, value in ctl.items()]
    lines.append(f"vpumpen pumpen 0 pwl(0 0 {pump:.6e} 0 {pump + 20e-12:.6e} {VDD})" if pump else "vpumpen pumpen 0 0")
    return lines


def ref_source(edges):
    """REF as a PWL: a 50 % clock with an edge at each given time."""
    pwl = ["0 0"]
    for t in edges:
        pwl += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {VDD}",
                f"{t + 0.5 / FREF - EDGE / 2:.6e} {VDD}", f"{t + 0.5 / FREF + EDGE / 2:.6e} 0"]
    return "vref ref 0 pwl(" + " ".join(pwl) + ")"


def pll_deck(band, vlock, trim, pump, ref_edges):
    """The whole PLL on transistors: keelo_pll with the link load, controls held, REF from a PWL. The
    start (VCTRL and C1 at vlock, a kick on the tank) is the same in every run, so the divider's edges
    fall at the same times until the pump comes on."""
    lines = [f".include \"{TOP}\"", f".include \"{ROOT / 'bench' / 'link_load.spice'}\""]
    lines += controls(band, trim, pump)
    lines.append(ref_source(ref_edges) if ref_edges else "vref ref 0 0")
    lines += [
        "xpll ref fb pd vcoen pumpen clamp csel0 csel1 b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 ck4p ck4n vdd 0 keelo_pll",
        "xload ck4p ck4n link_load",
        "* 1 Gohm from every node to ground (1 nA a volt): the whole PLL's operating point with its preset",
        "* found no solution at ss and ff without it (gmin and source stepping failed; 1 Tohm still failed at ff)",
        ".options rshunt=1e9",
        ".param vpre=" + f"{vlock:.6f}",
        "* start: VCTRL and C1 at the preset; a kick on the tank, and the CML dividers' outputs unbalanced (a",
        "* symmetric CML divider can sit balanced and never toggle)",
        ".ic v(xpll.vctrl)={vpre} v(xpll.xlpf.vz)={vpre} v(xpll.vcop)={vdd/2+0.1} v(xpll.vcon)={vdd/2-0.1}",
        ".ic v(xpll.a4p)={vdd-0.15} v(xpll.a4n)={vdd-0.45} v(xpll.b2p)={vdd-0.15} v(xpll.b2n)={vdd-0.45}",
    ]
    return lines


def probe(band, trim, volts, name):
    """The whole PLL, pump off, at each preset VCTRL: the oscillator's frequency in its real surroundings.
    One ngspice run a point, each from its own operating point."""
    freqs = []
    for k, v in enumerate(volts):
        lines = pll_deck(band, v, trim, 0, [])
        lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1p {T_PROBE:.4e} 0 {TSTEP_MAX}",
                  f"wrdata {name}{k}.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon)", ".endc"]
        ngspice(f"{name}{k}", "\n".join(lines))
        edges = [float(x) for x in run_meas(["edges", str(DIR / f"{name}{k}.dat"), "--col", "3", "--vth", "0"]).split()]
        late = [e for e in edges if e > T_PROBE / 3]
        if len(late) < 20:
            sys.exit(f"loop bench: the oscillator gave {len(late)} cycles in {name}{k} at VCTRL = {v:.4f} V")
        freqs.append((len(late) - 1) / (late[-1] - late[0]))
    return freqs


def settle(band, trim, fit, vlock, rise):
    """Run 1 of the two-run form (DR-7): the settling run. Bias, PFD, pump and filter on transistors; the
    oscillator and the dividers behavioural, fitted at this corner: f(VCTRL) is the parabola through the
    three points that this corner's oscillator gave (calibration, shifted by the offset measured in the
    whole PLL), and the dividers are the excess phase of FB, d(phex)/dt = f(VCTRL)/N - fref."""
    (v0, f0), (v1, f1), (v2, f2) = fit
    a = ((f2 - f1) / (v2 - v1) - (f1 - f0) / (v1 - v0)) / (v2 - v0)
    b = (f1 - f0) / (v1 - v0) - a * (v1 + v0)
    c = f0 - a * v0 * v0 - b * v0
    # REF's and FB's edges: tanh(sin(x) / k) with its 10 to 90 % time equal to the divider's own rise
    k = rise * 3.14159265 * FREF / 1.0986
    lines = controls(band, trim, 1e-12)
    lines += [
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "rl1 ibvco 0 8k", "rl2 ibda 0 8k", "rl3 ibdb 0 8k", "rl4 ibdrv 0 4k",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 pumpen clamp csel0 csel1 vdd 0 cp",
        "xlpf vctrl 0 lpf",
        "* behavioural oscillator and dividers, fitted at this corner",
        f"bph 0 phex i = ({a:.6e}*v(vctrl)*v(vctrl)+{b:.6e}*v(vctrl)+{c:.6e})/{NDIV} - {FREF:.6e}",
        "cph phex 0 1",
        f"bfb fb 0 v = {{vdd}}*0.5*(1+tanh(sin(2*pi*({FREF:.6e}*time+v(phex)+0.25))/{k:.4f}))",
        f"bref ref 0 v = {{vdd}}*0.5*(1+tanh(sin(2*pi*{FREF:.6e}*(time+{ADV:.4e}*(time>{S_STEP:.4e}))+2*pi*0.25)/{k:.4f}))",
        f".ic v(vctrl)={vlock:.5f} v(xlpf.vz)={vlock:.5f} v(phex)=0",
        ".options rshunt=1e9",
        f".tran 10p {S_END:.4e} 0 50p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata settle.dat v(ref) v(fb) v(vctrl)", ".endc",
    ]
    ngspice("settle", "\n".join(lines))
    out = run_meas(["phase", str(DIR / "settle.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
                    "--traj", str(DIR / "settle_traj.csv")])
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
        print(f"settle_{name.strip()} = {value.strip()}")
    return figures["spe_ps"] * 1e-12


def main():
    if not MEAS.exists():
        sys.exit(f"loop bench: {MEAS} is missing; run make meas first")
    band, vlock, trim, kvco, fcal = calibrate()

    # The oscillator in the whole PLL, pump off: at the calibration's lock voltage and 70 mV above (the
    # whole PLL runs about 20 MHz slower than the calibration deck), then at the secant's estimate; the
    # secant of the two probes nearest 8.0 GHz gives the preset.
    volts = [vlock, vlock + 0.07]
    freqs = probe(band, trim, volts, "probe")
    k_real = (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    if k_real <= 0:
        sys.exit(f"loop bench: Kvco in the whole PLL is {k_real / 1e6:.1f} MHz/V, not positive")
    volts.append(volts[0] + (F_TARGET - freqs[0]) / k_real)
    freqs += probe(band, trim, volts[2:], "probe_b")
    near = sorted(range(3), key=lambda k: abs(freqs[k] - F_TARGET))[:2]
    (va, fa), (vb, fb) = [(volts[k], freqs[k]) for k in near]
    if fb == fa:
        sys.exit("loop bench: two probes gave the same frequency")
    vset = va + (F_TARGET - fa) * (vb - va) / (fb - fa)
    f_a = freqs[0]
    print(f"probe_offset_mhz = {(f_a - (fcal[1] + (vlock - VMID) * kvco)) / 1e6:.3f}")
    print(f"probe_kvco_mhzv = {k_real / 1e6:.2f}")
    print(f"probe_err_mhz = {(freqs[2] - F_TARGET) / 1e6:.3f}")
    print(f"preset_vctrl_v = {vset:.5f}")

    # pre: the whole PLL from the preset with the pump off to T_PRE: where the divider's edges fall, and
    # how fast they rise.
    lines = pll_deck(band, vset, trim, 0, [])
    lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1p {T_PRE:.4e} 0 {TSTEP_MAX}",
              "wrdata pre.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon)", ".endc"]
    ngspice("pre", "\n".join(lines))
    fb_edges = [float(x) for x in run_meas(["edges", str(DIR / "pre.dat"), "--col", "2", "--vth", str(VMID)]).split()]
    if not fb_edges:
        sys.exit(f"loop bench: the divider gave no edge in {T_PRE * 1e9:.0f} ns with the pump off")
    # REF gets FB's own edge: the divider's output rises in about 200 ps, and a PFD input that crosses its
    # switching point sooner than the other shifts the locked phase at VDD/2 by tens of ps.
    lo = [float(x) for x in run_meas(["edges", str(DIR / "pre.dat"), "--col", "2", "--vth", str(0.1 * VDD)]).split()]
    hi = [float(x) for x in run_meas(["edges", str(DIR / "pre.dat"), "--col", "2", "--vth", str(0.9 * VDD)]).split()]
    rises = [h - max(l for l in lo if l < h) for h in hi if any(l < h for l in lo)]
    rises = [r for r in rises if r < 1e-9]
    if not rises:
        sys.exit("loop bench: no whole FB edge in the pre-run to take REF's edge from")
    global EDGE
    EDGE = sorted(rises)[len(rises) // 2] / 0.8
    print(f"fb_rise_ps = {EDGE * 0.8 * 1e12:.1f}")
    # Run 1: settling with the behavioural oscillator and dividers fitted at this corner.
    shift = f_a - (fcal[1] + (vlock - VMID) * kvco)
    fit = [(VMID - 0.15, fcal[0] + shift), (VMID, fcal[1] + shift), (VMID + 0.15, fcal[2] + shift)]
    spe = settle(band, trim, fit, vset, EDGE * 0.8)

    # Run 2: the whole loop on transistors, started in lock: the same start as pre, REF laid on the
    # divider's edges offset by the settling run's static phase error (REF - FB in lock), the pump on at
    # T_PRE, 16 cycles judged from T_LOCK0, then the step.
    t = fb_edges[-1] + spe
    while t - 1 / FREF > 1e-9:
        t -= 1 / FREF
    ref_edges = []
    while t < T_END:
        ref_edges.append(t - ADV if t > T_STEP else t)
        t += 1 / FREF
    lines = pll_deck(band, vset, trim, T_PRE, ref_edges)
    lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1p {T_END:.4e} 0 {TSTEP_MAX}",
              "wrdata loop.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon) v(xpll.up) v(xpll.dn) i(vdd)", ".endc"]
    ngspice("main", "\n".join(lines))
    out = run_meas(["loop", str(DIR / "loop.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
                    "--tstep", f"{T_STEP:.6e}", "--lead", "--traj", str(DIR / "loop_traj.csv")])
    print(out.strip())
    print("note: lock_err_ps, ratio and power_mw: the transistor run, 16 cycles in lock before the step; "
          "sign: its first pump pulse after the 200 ps step; settle_*: the settling run (DR-7 two-run form)")


def run_meas(args):
    done = subprocess.run([str(MEAS), *args], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"loop bench: keelo_meas {args[0]} failed: {done.stderr.strip()[:300]}")
    return done.stdout


if __name__ == "__main__":
    main()
