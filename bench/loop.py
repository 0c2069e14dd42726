#!/usr/bin/env python3
"""Keelo loop bench: the whole PLL on transistors at one corner (a command bench of signoff).

signoff runs this once a corner with SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (every
block's schematic), SIGNOFF_VDD and SIGNOFF_DIR set. It writes its own decks in SIGNOFF_DIR and runs:

  1. cal: bias + vco + coil + cmldiv2 A (the tank's load) in one ngspice run. Every band code at
     VCTRL = VMID, then the chosen band at VMID -+ 0.15 V: the band nearest 8.0 GHz, the lock voltage
     by interpolation and Kvco, and from Kvco the pump trim T that gives the loop's Icp x Kvco
     (52 uA x 350 MHz/V, architecture "Loop design"). This stands in for the logic's calibration,
     which comes with the logic.
  2. pre: the whole keelo_pll with the pump off, VCTRL preset to the lock voltage, for 40 ns, to learn
     where the divider's first edges fall (it has no reset, so its phase is its power-up state's).
  3. main: the same deck from the same start; REF's edges are laid on the divider's, the pump comes on at
     40 ns, and at TSTEP REF advances by 200 ps (the phase step). The run lasts until the step has settled.
     keelo_meas (C++, meas/) computes from its waveforms: lock_err_ps and ratio over the last 16
     reference cycles, power_mw over the same window, and sign from the first pump pulse after the step.

Every figure printed here comes from the main run, a transistor deck with every block of the list
(bias, pfd, cp, lpf, coil, vco, cmldiv2 twice, cml2cmos, divider, clkdrv) and no behavioural block.
The run time of each step is printed too (runs/loop-*.md records them).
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
T_PRE = 40e-9          # pump off until here; REF laid on FB's edges
T_STEP = 80e-9         # phase step on REF
ADV = 200e-12          # REF advanced by this at T_STEP
T_SETTLE = float(os.environ.get("KEELO_LOOP_SETTLE", "0.9e-6"))   # run on after the step
NCYC = 16              # cycles judged (locked limits: last 16 reference cycles)
EDGE = 40e-12          # REF edge time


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
    runs, ncycles = [], 40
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
        lines += [f"alter vctl dc = {v}", "tran 2p 6n", f"meas tran calt{k}a when v(vcop)=v(vcon) rise=10",
                  f"meas tran calt{k}b when v(vcop)=v(vcon) rise={10 + ncycles}",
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
        lines2 += [f"alter vctl dc = {v}", "tran 2p 6n", f"meas tran kvt{k}a when v(vcop)=v(vcon) rise=10",
                   f"meas tran kvt{k}b when v(vcop)=v(vcon) rise={10 + ncycles}",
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
    return band, vlock, trim, kvco


def pll_deck(band, vlock, trim, tstop, ref_edges, pump_on):
    """The whole PLL on transistors: keelo_pll with its link load, controls held, REF from a PWL."""
    ctl = {"PD": 0, "VCOEN": 1, "CLAMP": 0, "CSEL0": 0, "CSEL1": 0}
    ctl.update({f"B{i}": b for i, b in enumerate(bits(band))})
    ctl.update({f"T{i}": b for i, b in enumerate(bits(trim))})
    ctl.update({f"P{i}": b for i, b in enumerate(bits(P_WORD))})
    lines = [f".include \"{TOP}\"", f".include \"{ROOT / 'bench' / 'link_load.spice'}\"", "vdd vdd 0 {vdd}"]
    lines += [f"v{name.lower()} {name.lower()} 0 {value * VDD}" for name, value in ctl.items()]
    if pump_on is None:
        lines.append("vpumpen pumpen 0 0")
    else:
        lines.append(f"vpumpen pumpen 0 pwl(0 0 {pump_on} 0 {pump_on + 20e-12} {VDD})")
    pwl = ["0 0"]
    for t in ref_edges:
        pwl += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {VDD}",
                f"{t + 2e-9 - EDGE / 2:.6e} {VDD}", f"{t + 2e-9 + EDGE / 2:.6e} 0"]
    lines.append("vref ref 0 pwl(" + " ".join(pwl) + ")")
    lines += [
        "xpll ref fb pd vcoen pumpen clamp csel0 csel1 b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 ck4p ck4n vdd 0 keelo_pll",
        "xload ck4p ck4n link_load",
        f".ic v(xpll.vctrl)={vlock:.5f} v(xpll.xlpf.vz)={vlock:.5f} v(xpll.vcop)={{vdd/2+0.1}} v(xpll.vcon)={{vdd/2-0.1}}",
        f".tran 2p {tstop:.4e}",
    ]
    return lines


def main():
    if not MEAS.exists():
        sys.exit(f"loop bench: {MEAS} is missing; run make meas first")
    band, vlock, trim, kvco = calibrate()

    # pre: the whole PLL with the pump off. The first run measures the oscillator in its real surroundings
    # and moves the preset VCTRL onto 8.0 GHz by the measured Kvco; the second gives the divider's edges.
    vpre = vlock
    for k in (1, 2):
        lines = pll_deck(band, vpre, trim, T_PRE, [], None)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
                  f"wrdata pre{k}.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon)", ".endc"]
        ngspice(f"pre{k}", "\n".join(lines))
        vco_edges = [float(x) for x in run_meas(["edges", str(DIR / f"pre{k}.dat"), "--col", "3", "--vth", "0"]).split()]
        late = [e for e in vco_edges if e > T_PRE / 2]
        if len(late) < 10:
            sys.exit(f"loop bench: the oscillator gave {len(late)} cycles in the second half of pre{k}")
        fpre = (len(late) - 1) / (late[-1] - late[0])
        print(f"pre{k}_f_ghz = {fpre / 1e9:.5f}")
        if k == 1:
            vpre += (F_TARGET - fpre) / kvco
            print(f"pre_vlock_v = {vpre:.5f}")
    vlock = vpre
    fb_edges = [float(x) for x in run_meas(["edges", str(DIR / "pre2.dat"), "--col", "2", "--vth", str(VMID)]).split()]
    if len(fb_edges) < 3:
        sys.exit(f"loop bench: the divider gave {len(fb_edges)} edges in {T_PRE * 1e9:.0f} ns with the pump off")
    period = 1 / FREF
    last = fb_edges[-1]
    first = last - period * int((last - 2e-9) / period)
    tstop = T_STEP + T_SETTLE
    ref_edges, t = [], first
    while t < tstop:
        ref_edges.append(t - ADV if t > T_STEP else t)
        t += period

    # main: the whole loop on transistors with the phase step
    lines = pll_deck(band, vlock, trim, tstop, ref_edges, T_PRE)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata loop.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon) v(xpll.up) v(xpll.dn) i(vdd)", ".endc"]
    ngspice("main", "\n".join(lines))
    out = run_meas(["loop", str(DIR / "loop.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
                    "--tstep", str(T_STEP), "--lead", "--lock-at-end", "--traj", str(DIR / "loop_traj.csv")])
    print(out.strip())


def run_meas(args):
    done = subprocess.run([str(MEAS), *args], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"loop bench: keelo_meas {args[0]} failed: {done.stderr.strip()[:300]}")
    return done.stdout


if __name__ == "__main__":
    main()
