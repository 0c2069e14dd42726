#!/usr/bin/env python3
"""Generator of the datasheet's plots (docs/*.png). Reads the waveforms that a bench run left behind and
writes small PNGs; the plots are committed with this script, the waveforms never are.

    python3 docs/plots.py tuning DIR      DIR holds vco_bNN_lo.dat / _hi.dat of one vco bench run
    python3 docs/plots.py lock DIR [--traj settle_traj.csv]   a trajectory of one loop bench run
    python3 docs/plots.py behav DIR       DIR holds loop_behav_traj.csv of make loop-behav
    python3 docs/plots.py step DIR        DIR holds a loop bench run's settle_traj.csv and model_traj.txt
                                          (the model against the settling run on the same step, DR-8)
    python3 docs/plots.py long --settle-step-us US --case CORNER:LONGDIR:MODELTRACE ...
                                          the long run (LONGDIR: make loop-long's folder, long_traj.csv,
                                          settle_traj.csv, long_state.json), its settling run and the model
                                          (a keelo_model --trace file) on one 200 ps step, one panel a corner,
                                          each trace less its own balance before the step (design review T-1)

Each figure's title names the run it came from (the argument --run "...").
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = Path(__file__).resolve().parent


def read_freqs(log):
    """f_bNN_lo_ghz / f_bNN_hi_ghz lines as keelo_meas vco prints them."""
    table = {}
    for line in Path(log).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("f_b"):
            name = parts[0].strip()
            band, end = int(name[3:5]), name[6:8]
            table.setdefault(band, {})[end] = float(parts[1])
    return table


def tuning(args):
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for log, corner in zip(args.logs, args.corners):
        table = read_freqs(log)
        for band, f in sorted(table.items()):
            ax.plot([0.30, args.vdd[corner] - 0.30], [f["lo"], f["hi"]], color={"tt": "C0", "ss": "C3", "ff": "C2"}[corner],
                    lw=1, label=corner if band == 0 else None)
    ax.axhspan(7.8, 8.2, color="0.9", zorder=0, label="7.8 to 8.2 GHz")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"Tuning, bands 0..15 ({args.run})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


def lock(args):
    rows = list(csv.reader(open(Path(args.dir) / args.traj)))[1:]
    t = [float(r[0]) * 1e6 for r in rows]
    e = [float(r[1]) for r in rows]
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    ax.plot(t, e, ".-", ms=2, lw=0.8)
    ax.axhspan(-25, 25, color="0.9", zorder=0, label="+-25 ps")
    label_axes(ax, "time (us)", "REF - FB at the PFD (ps)", f"Phase step of 200 ps ({args.run})", 9, 7)
    fig.tight_layout()
    fig.savefig(OUT / args.png)


def label_axes(ax, xlabel, ylabel, title, title_size, legend_size):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=title_size)
    ax.legend(fontsize=legend_size)


def step(args):
    """The settling run's REF - FB and the model's (keelo_model --locked) on the same 200 ps step."""
    d = Path(args.dir)
    rows = list(csv.reader(open(d / "settle_traj.csv")))[1:]
    ts = [float(r[0]) * 1e6 for r in rows]
    es = [float(r[1]) for r in rows]
    tm, em = [], []
    for line in open(d / "model_traj.txt"):
        if line.startswith("#") or not line.strip():
            continue
        t, e, _ = line.split()
        tm.append(float(t) * 1e6)
        em.append(float(e) * 1e12)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    ax.plot(ts, es, ".", ms=2, label="settling run (transistor PFD, pump, filter)")
    ax.plot(tm, em, "-", lw=1, label="model (keelo_model --locked)")
    ax.axhspan(-10, 10, color="0.9", zorder=0, label="5 % of the step")
    ax.set_xlim(0.25, max(ts))
    ax.set_xlabel("time (us)")
    ax.set_ylabel("REF - FB at the PFD (ps)")
    ax.set_title(f"200 ps step ({args.run})", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "model_step.png")


def balance_less(pts, t_step, fref=250e6, ncyc=16):
    """(t after the step in us, REF - FB less the mean over the ncyc + 0.5 periods before the step, ps)."""
    pre = [e for t, e in pts if t_step - (ncyc + 0.5) / fref <= t < t_step]
    if not pre:
        raise SystemExit("plots: no trajectory points before the step")
    b = sum(pre) / len(pre)
    return [((t - t_step) * 1e6, e - b) for t, e in pts]


def long(args):
    """The long run with every block on transistors, its settling run and the model on one step (T-1)."""
    import json
    fig, axes = plt.subplots(1, len(args.case), figsize=(5.5 * len(args.case), 3.4), dpi=100, squeeze=False)
    for ax, case in zip(axes[0], args.case):
        corner, ldir, mtrace = case.split(":")
        st = json.load(open(Path(ldir) / "long_state.json"))
        ts = st["t_step"]

        def traj(path):
            rows = list(csv.reader(open(path)))[1:]
            return [(float(r[0]), float(r[1])) for r in rows]
        model = []
        for line in open(mtrace):
            if line.startswith("#") or not line.strip():
                continue
            t, e, _ = line.split()
            model.append((float(t), float(e) * 1e12))
        settle = traj(Path(ldir) / "settle_traj.csv")
        s_step = args.settle_step_us * 1e-6     # the settling run's step: bench/loop.py's S_STEP in the long run's commit
        for pts, t0, style, label in [(traj(Path(ldir) / "long_traj.csv"), ts, ".", "long run, every block on transistors"),
                                      (settle, s_step, "x", "settling run (behavioural oscillator with the port)"),
                                      (model, ts, "-", "model with the oscillator's port and local Kvco")]:
            xy = [p for p in balance_less(pts, t0) if -0.05 <= p[0] <= 0.8]
            ax.plot([p[0] for p in xy], [p[1] for p in xy], style, ms=2, lw=1, label=label)
        ax.axhspan(-10, 10, color="0.9", zorder=0, label="5 % of the step")
        label_axes(ax, "time after the 200 ps step (us)", "REF - FB less its balance (ps)", f"{corner}: {args.run}", 8, 6)
    fig.tight_layout()
    fig.savefig(OUT / "model_step.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["tuning", "lock", "behav", "step", "long"])
    parser.add_argument("--case", nargs="*", default=[], help="long: CORNER:LONGDIR:MODELTRACE, one a panel")
    parser.add_argument("--settle-step-us", type=float, help="long: the settling run's step time (S_STEP of the "
                        "long run's commit: 0.3 before the settled start of issue 19, 0.24 after)")
    parser.add_argument("dir", nargs="?", default=".")
    parser.add_argument("--run", required=True, help="the run that made the data, for the title")
    parser.add_argument("--logs", nargs="*", default=[], help="tuning: keelo_meas vco outputs, one a corner")
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--traj", default="", help="lock: the trajectory file in DIR (default loop_traj.csv)")
    args = parser.parse_args()
    args.vdd = {"tt": 1.2, "ss": 1.14, "ff": 1.26}
    if args.what == "tuning":
        tuning(args)
    elif args.what == "lock":
        args.traj, args.png = args.traj or "loop_traj.csv", "lock.png"
        lock(args)
    elif args.what == "step":
        step(args)
    elif args.what == "long":
        if args.settle_step_us is None:
            raise SystemExit("plots: long needs --settle-step-us")
        long(args)
    else:
        args.traj, args.png = "loop_behav_traj.csv", "lock_behav.png"
        lock(args)


if __name__ == "__main__":
    main()
