#!/usr/bin/env python3
"""Keelo model bench (a command bench of signoff, every block in `cell`): the loop model at one corner.

1. bench/blockfit.py runs the block decks at this corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
   writes the model's parameters to $SIGNOFF_DIR/model_params.txt (oscillator points per band, pump
   currents per trim code and over VCTRL, clamp levels, time constant and give, the oscillator's start and
   settle after its enable and a band switch, PFD on-time and dead zone, divider delay, the loop filter at
   this corner, the oscillator's VCTRL port: its charge beside C2 and the frequency's lag behind VCTRL).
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


def run_model(params, tag, f_target, out):
    ref = f_target / (4 * P_WORD)
    cmd = [str(MODEL), "--params", str(params), "--ref", repr(ref), "--p", str(P_WORD), "--step", STEP,
           "--trace", str(out / f"step_{tag}.txt")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (out / f"model_{tag}.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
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
    params = blockfit.extract(outdir=out, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
                              vdd=float(env("SIGNOFF_VDD")), jobs=2)   # 2 ngspice runs at once: signoff runs the corners side by side
    print(f"model: parameters in {params}", flush=True)
    # the oscillator's VCTRL port (design review T-1; blockfit's osc_port deck), as the model takes it
    figs = blockfit.figures(params)
    for k in ("osc_port_c_pf", "osc_port_fast_share", "osc_port_lag_ns", "c2_pf", "c_vctrl_pf"):
        print(f"{k} = {figs[k]:.6g}")
    res = {tag: run_model(params, tag, f, out) for tag, f in TARGETS}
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
