#!/usr/bin/env python3
"""Keelo model bench (a command bench of signoff, every block in `cell`): the loop model at one corner.

1. bench/blockfit.py runs the block decks at this corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
   writes the model's parameters to $SIGNOFF_DIR/model_params.txt (oscillator points per band, pump
   currents per trim code and over VCTRL, clamp levels, time constant and give, the oscillator's start and
   settle after its enable and a band switch, PFD on-time and dead zone, divider delay, the loop filter at
   this corner).
   Then keelo_model finds each target's band and lock voltage on those figures, and one oscillator deck a
   target (blockfit.lock_points, as the loop bench's kvco_lock deck: VCTRL stepped by 20 mV about the lock
   voltage) measures the oscillator there: its frequency and local slope (items osc_lock: the model's curve
   passes through them, design review U-1) and, at 8.0 GHz, its VCTRL port (osc_port: its charge beside C2
   and the frequency's lag behind VCTRL). The run fails when the model then locks more than 10 mV away.
2. model/build/keelo_model (C++, around the Verilated keelo_ctrl) runs from reset on those parameters at
   three targets, 7.8, 8.0 and 8.2 GHz (REF = target / 32, P = 8): the logic's calibration, lock, a
   50 ps phase step, and a band change that rails VCTRL and the change back.
3. Printed: bw_mhz (the target whose bandwidth lies nearest a limit of 2 to 5 MHz), peaking_db (the
   largest), relock_us (the longest), and each target's own figures with its suffix (_7g8, _8g0, _8g2).
A run that does not lock, an unread figure or a failed block deck fails the bench (exit 1).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import blockfit  # noqa: E402

MODEL = ROOT / "model" / "build" / "keelo_model"
TARGETS = (("7g8", 7.8e9), ("8g0", 8.0e9), ("8g2", 8.2e9))   # the bandwidth row's worst of three
P_WORD = 8
STEP = "50ps"
PORT_TARGET = "8g0"      # the osc_port item: the port where 8.0 GHz locks (the loop bench's, at its preset)
# The lock deck's slope holds within OSC_LOCK_H (10 mV) of its voltage and blends into the coarse law over
# 0.15 V (model/params.hpp); a model that moves its lock further than this on the deck's figures fails
LOCK_MOVE = 10e-3
BW_LIMITS = (2.0, 5.0)   # only to choose which target's bandwidth is printed as bw_mhz (nearest a limit)
FIGS = ("bw_mhz", "peaking_db", "relock_us", "fc_mhz", "phase_margin_deg", "icp_ua", "kvco_mhz_per_v",
        "band", "trim", "kcount", "vctrl_lock_v", "lock_time_us", "lock_err_ps", "step_undershoot_pct",
        "step_t_under_us", "step_t_settle_us")


def fail(msg):
    print(f"model bench: {msg}", flush=True)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"{name} is not set (run through signoff)")
    return v


def run_model(params, tag, f_target, out, suffix=""):
    ref = f_target / (4 * P_WORD)
    cmd = [str(MODEL), "--params", str(params), "--ref", repr(ref), "--p", str(P_WORD), "--step", STEP,
           "--trace", str(out / f"step_{tag}{suffix}.txt")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (out / f"model_{tag}{suffix}.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"keelo_model at {f_target / 1e9:.1f} GHz failed (exit {r.returncode}): {r.stderr.strip()} "
             f"{r.stdout.strip().splitlines()[-1:] if r.stdout.strip() else ''}")
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGS if f not in figs]
    if missing:
        fail(f"keelo_model at {f_target / 1e9:.1f} GHz printed no {', '.join(missing)}")
    return figs


def main():
    out = Path(env("SIGNOFF_DIR"))
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "model/build/keelo_model"], capture_output=True, text=True)
    if build.returncode != 0 or not MODEL.exists():
        fail(f"cannot build the model: {build.stdout}{build.stderr}")
    header, netlist, vdd = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), float(env("SIGNOFF_VDD"))
    try:
        # 2 ngspice runs at once: signoff runs the corners side by side. The port is measured at the lock point
        # below, not at VDD/2.
        params = blockfit.extract(outdir=out, header=header, netlist=netlist, vdd=vdd, jobs=2, port=False)
        # each target's lock point on the block figures, then the oscillator measured there (design review U-1):
        # its frequency and local slope (osc_lock), and the port where 8.0 GHz locks (osc_port)
        first = {tag: run_model(params, tag, f, out, suffix="_first") for tag, f in TARGETS}
        locks = [(tag, int(first[tag]["band"]), first[tag]["vctrl_lock_v"]) for tag, _ in TARGETS]
        lock, _ = blockfit.lock_points(out, header, netlist, vdd, locks, PORT_TARGET, jobs=2)
    except RuntimeError as exc:
        fail(str(exc))
    print(f"model: parameters in {params}", flush=True)
    # the oscillator's VCTRL port (design review T-1; the lock deck of 8.0 GHz), as the model takes it
    figs = blockfit.figures(params)
    for k in ("osc_port_c_pf", "osc_port_fast_share", "osc_port_lag_ns", "c2_pf", "c_vctrl_pf"):
        print(f"{k} = {figs[k]:.6g}")
    res = {tag: run_model(params, tag, f, out) for tag, f in TARGETS}
    for tag, _ in TARGETS:
        r, fr = lock[tag], first[tag]
        # the lock deck's slope and where the target locked before and after the model took it
        print(f"osc_lock_kvco_{tag}_mhz_per_v = {r['kvco'] / 1e6:.6g}")
        print(f"osc_lock_v_{tag} = {r['centre']:.6g}")
        print(f"osc_lock_shift_{tag}_mv = {(res[tag]['vctrl_lock_v'] - fr['vctrl_lock_v']) * 1e3:.6g}")
        print(f"kvco_coarse_{tag}_mhz_per_v = {fr['kvco_mhz_per_v']:.6g}")
        if res[tag]["band"] != fr["band"] or abs(res[tag]["vctrl_lock_v"] - fr["vctrl_lock_v"]) > LOCK_MOVE:
            fail(f"at {tag}: with the lock deck's figures the model locked in band {res[tag]['band']:.0f} at "
                 f"{res[tag]['vctrl_lock_v']:.4f} V, not near the deck's band {fr['band']:.0f} at {fr['vctrl_lock_v']:.4f} V "
                 f"(more than {LOCK_MOVE * 1e3:.0f} mV): its slope there is not the deck's")
        if abs(res[tag]["kvco_mhz_per_v"] * 1e6 / r["kvco"] - 1) > 0.01:
            fail(f"at {tag}: the model's Kvco at its lock point, {res[tag]['kvco_mhz_per_v']:.1f} MHz/V, is not the lock "
                 f"deck's {r['kvco'] / 1e6:.1f} MHz/V within 1 %")
    for tag, figs in res.items():
        for k in FIGS:
            name = k.replace("_mhz", f"_{tag}_mhz") if k.endswith("_mhz") and k != "kvco_mhz_per_v" else f"{k}_{tag}"
            print(f"{name} = {figs[k]:.6g}")

    def margin(bw):
        return min(bw - BW_LIMITS[0], BW_LIMITS[1] - bw)
    worst_bw = min((figs["bw_mhz"] for figs in res.values()), key=margin)
    print(f"bw_mhz = {worst_bw:.6g}")
    print(f"peaking_db = {max(f['peaking_db'] for f in res.values()):.6g}")
    print(f"relock_us = {max(f['relock_us'] for f in res.values()):.6g}")


if __name__ == "__main__":
    main()
