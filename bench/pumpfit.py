#!/usr/bin/env python3
"""Keelo pump step response: how the charge a cycle of the transistor PFD and pump follows a step of REF's
lead (design review, S-1: the loop model's pump, gain and lag).

Deck: the bias block, the pfd and the cp at one trim code, VCTRL held at v by a source (i(vf) is the
charge the pump gives VCTRL), REF and FB PWL clocks at 250 MHz with REF's stated 40 ps edge and FB's
measured rise, both with breakpoints at their corners, chgtol 1e-16 C (the settling run's numerics,
runs/model-match.md). Two runs from the same start: lead 0 every cycle (A) and lead L every cycle (B).
Their difference dQ_k = Q_B,k - Q_A,k is the response to a lead step at the first cycle: the start-up of
both runs (the pump's slow nodes settling from the operating point) cancels to first order.

Fit: dQ_k = q_inf (1 - a exp(-k T / tau)), k = 0, 1, ...: q_inf / L is the pump's charge gain (A), a the
share of the final charge change that is late (a > 0) or early (a < 0) at the first cycle, tau its time
constant. The loop model takes the lag as measured (`pump_lag SHARE TAU` in its parameter file; model/loop.hpp);
its pump's gain is its measured DC currents. Records: runs/model-match.md (before the pump's fix of S-1: share
0.148, 56 ns; after it: 0.0105, 63 ns, which moves the loop bench's comparison by 0.1 point, so the bench does
not run this deck).

  python3 bench/pumpfit.py          (through signoff's environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, ...)
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockfit  # noqa: E402

FREF = 250e6
T = 1 / FREF
EDGE = 40e-12          # REF's edge, 0 to 100 % (as the loop bench's REF)
LEAD = 20e-12          # run B: REF leads FB by this every cycle (the design review's 20 ps lead step)
NCYC = 100             # cycles a run: 400 ns, about three of the slowest time constants seen (110 to 180 ns)
OPTS = ".options chgtol=1e-16"


def clock(name, node, first, edge, lead=0.0):
    """A 50 % PWL clock from `first` (centre of its first rising edge), NCYC + 1 cycles."""
    pwl = ["0 0"]
    for k in range(NCYC + 1):
        t = first + k * T + lead
        pwl += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} {{vdd}}",
                f"{t + T / 2 - edge / 2:.6e} {{vdd}}", f"{t + T / 2 + edge / 2:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(pwl) + ")"


def run_one(corner, tag, trim, vctrl, fb_edge, lead):
    vdd = corner.vdd
    first = 0.75 * T
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        *corner.bias_lines({"ibcp"}),
        clock("vref", "ref", first, EDGE),
        clock("vfb", "fb", first, fb_edge, lead),
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
        *(f"vt{i} t{i} 0 {b * vdd}" for i, b in enumerate(blockfit.bits(trim))),
        "ven en 0 {vdd}", "vcl clamp 0 0", "vcs0 cs0 0 0", "vcs1 cs1 0 0",
        "* VCTRL held; i(vf) > 0 is current the pump sources into VCTRL",
        f"vf vctrl 0 {vctrl:.6f}",
        OPTS,
    ])
    tend = first + NCYC * T + 0.75 * T
    ctl = [blockfit.OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 10p {tend:.6e} 0 50p",
           f"wrdata {tag}.dat i(vf)"]
    corner.run(tag, body, "\n".join(ctl))
    rows = blockfit.read_columns(corner.dir / f"{tag}.dat")
    # charge a cycle: from 1 ns before each REF edge to 3 ns after it (the pulses lie inside)
    q = []
    for k in range(NCYC):
        t0, t1 = first + k * T - 1e-9, first + k * T + 3e-9
        pts = [(r[0], r[1]) for r in rows if t0 <= r[0] <= t1]
        q.append(sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(pts, pts[1:])))
    return q


def fit(dq):
    """Least squares of dq_k = q_inf - c exp(-k T / tau) over a grid of tau; returns q_inf, a = c / q_inf,
    tau and the rms residual."""
    best = None
    n = len(dq)
    for j in range(241):
        tau = 1e-9 * 10 ** (j / 80)          # 1 ns to 1 us
        x = [math.exp(-k * T / tau) for k in range(n)]
        sx, sy, sxx, sxy = sum(x), sum(dq), sum(v * v for v in x), sum(v * y for v, y in zip(x, dq))
        det = n * sxx - sx * sx
        if abs(det) < 1e-30:
            continue
        q_inf = (sy * sxx - sx * sxy) / det
        c = -(n * sxy - sx * sy) / det
        res = math.sqrt(sum((q_inf - c * v - y) ** 2 for v, y in zip(x, dq)) / n)
        if best is None or res < best[3]:
            best = (q_inf, c / q_inf if q_inf else 0.0, tau, res)
    return best


def step_response(corner, trim, vctrl, fb_edge, jobs=2):
    """Runs A and B (side by side with jobs = 2); returns a dict of the figures and the per-cycle dQ."""
    with ThreadPoolExecutor(jobs) as pool:
        ra = pool.submit(run_one, corner, "pstep_a", trim, vctrl, fb_edge, 0.0)
        rb = pool.submit(run_one, corner, "pstep_b", trim, vctrl, fb_edge, LEAD)
        qa, qb = ra.result(), rb.result()
    dq = [b - a for a, b in zip(qa, qb)]
    q_inf, a, tau, res = fit(dq)
    return {"q_gain": q_inf / LEAD, "lag_frac": a, "lag_tau": tau, "fit_rms": res, "dq": dq, "q0": qa,
            "late_after2": (q_inf - dq[1]) / q_inf if q_inf else float("nan")}


def main():
    env = os.environ
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(k):
            sys.exit(f"pumpfit: {k} is not set")
    trim = int(env.get("KEELO_TRIM", "5"))
    vctrl = float(env.get("KEELO_VCTRL", str(float(env["SIGNOFF_VDD"]) / 2)))
    fb_edge = float(env.get("KEELO_FB_EDGE_PS", "55")) * 1e-12
    corner = blockfit.Corner(Path(env["SIGNOFF_DIR"]) / "pumpfit", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             float(env["SIGNOFF_VDD"]))
    r = step_response(corner, trim, vctrl, fb_edge)
    print(f"pump_q_gain_ua = {r['q_gain'] * 1e6:.4f}")
    print(f"pump_lag_frac = {r['lag_frac']:.4f}")
    print(f"pump_lag_tau_ns = {r['lag_tau'] * 1e9:.2f}")
    print(f"pump_late_after2_pct = {r['late_after2'] * 100:.2f}")
    print(f"pump_fit_rms_fc = {r['fit_rms'] * 1e15:.4f}")
    print("pump_dq_fc = " + " ".join(f"{x * 1e15:.4f}" for x in r["dq"]))
    print("pump_q0_fc = " + " ".join(f"{x * 1e15:.4f}" for x in r["q0"]))


if __name__ == "__main__":
    main()
