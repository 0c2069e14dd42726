#!/usr/bin/env python3
"""Keelo long loop run: a 200 ps step settled with every block on transistors, in one ngspice run.

`make loop-long CORNER=tt` runs this through `signoff sim mk/loop-long.toml loop_long` (SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD set, as for the loop bench). It is the one comparison of the
loop model with a loop that has no behavioural block at all (specification, "The check"; the loop bench's
two-run form stands in for it in CI because this run takes hours a corner).

  start      the loop bench's own start in lock (bench/loop.py, imported, not copied): calibrate(), the
             pre runs until the whole PLL runs within 0.3 MHz of 8.0 GHz with VCTRL on C1, the curve
             turned about the preset to the oscillator's own slope there (kvco_at, turn_fit), settle() for
             the pump's settled slow nodes and the PFD and pump's balance REF - FB, and pre_main with the
             pump's state added. The loop model's block figures at this corner (loop.model_compare(), its
             comparison with the settling run printed here with the prefix settle_cmp_) run beside
             pre_main.
  long       ONE transistor run from pre_main's start (loop.pll_deck): REF laid at the balance after the
             divider's edges, the pump on at T_PRE, the loop bench's 16 judged cycles from T_LOCK0, the
             200 ps step on REF after them (REF advanced; loop.ref_schedule), then AFTER (0.8 us) to
             settle; the loop model settles within 5 % in about 0.55 us. Tolerances: chgtol 1e-17 (the default, 1e-14 C, is
             larger than the pump's charge a cycle in lock: runs/pfdcp-bench.md section 1; design review,
             finding S-7) under the loop bench's 4 ps step limit, with the default reltol. reltol 1e-4 as
             well tripled the whole deck's cost (runs/loop-long.md: 112 s of analysis for 8 ns against 37 s at
             default tolerances and 42 s with chgtol alone), which would put most of the settling past
             the session's end; the pfdcp study found the
             charge a cycle within 0.005 fC (0.2 ps) of its reference at default tolerances once the step
             limit is 5 ps or less, and chgtol 1e-17 tightens it further.
             ngspice runs in batch mode with `-r long.raw` and the analysis as a .tran card: batch mode
             writes each time point to the raw file as it is computed, so a partial waveform is on disk
             all along (a .control `run` would run the analysis a second time). The .control section
             holds only the bounded transient fallback; its use ("Transient op started") stops the run.
  judge      long.raw (complete or partial) to long.dat (time, REF, FB, tank, UP, DN, i(VDD)); keelo_meas
             loop on it (lock_err_ps, spe_ps, ratio, power_mw over the 16 cycles before the step; sign of
             the first pump pulse after it), keelo_meas phase on REF and FB (the trajectory REF - FB at
             each REF edge, as settle() takes it; final_lock_err_ps and final_spe_ps over the last 16
             cycles), and keelo_model --locked with the same band, trim, VCTRL, step and times against that
             trajectory: long_undershoot_pct, long_t_under_us, long_t_settle_us (the transistor run's),
             model_undershoot_pct, model_t_under_us, model_t_settle_us, model_err_pct (the worst relative
             difference of the three, as the loop bench's model_match). The final value of both step
             responses is the balance before the step (the mean REF - FB over the 16 cycles before it,
             keelo_model's rule, as the loop bench's model_compare takes it), printed as
             cmp_final_balance_ps; final_spe_ps is the last 16 cycles on disk, for the record only.

A partial result, while the run goes on or after it was stopped:

    python3 bench/loop_long.py --partial build/loop_long/tt/spec/loop_long/tt [OUTDIR]   (make loop-long-partial)

reads long_state.json (written before the long run starts), model_loop_params.txt and whatever long.raw
holds, and prints the same figures from it with partial_until_us, the simulated time on disk. It writes
nothing in the run's folder: its own files go to OUTDIR (a new folder under /tmp unless given). Figures after
the step are final only once the run has ended: the step responses' final value is the balance before the
step in a partial run too (cmp_final_balance_ps), so the undershoot is final once its top is on disk, but the
time to stay within 5 % is the last time outside the band so far, a lower bound until the run ends.
"""

import json
import os
import re
import subprocess
import sys
import threading
import time
from array import array
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas" / "build" / "keelo_meas"
MODEL = ROOT / "model" / "build" / "keelo_model"

AFTER = 0.8e-6           # settle time simulated after the step (the model settles within 5 % in about 0.55 us)
CHGTOL = 1e-17          # charge tolerance of a charge-sensitive run (runs/pfdcp-bench.md section 1, S-7);
                        # reltol stays at its default: 1e-4 tripled the cost (see the docstring)
POLL = 30                # s between checks of the long run's log for the transient fallback
# Saved vectors, in the order of long.dat's columns after time (keelo_meas loop's order: REF, FB, the
# tank's differential voltage, UP, DN, the supply's current); VCTRL and C1 ride along for the record.
SAVE = ["v(ref)", "v(fb)", "v(xpll.vcop)", "v(xpll.vcon)", "v(xpll.up)", "v(xpll.dn)", "i(vdd)",
        "v(xpll.vctrl)", "v(xpll.xlpf.vz)"]
BAD = r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Transient op started"


def fail(msg):
    sys.exit(f"loop-long bench: {msg}")


class ThreadOut:
    """stdout that sends one thread's lines to a buffer: the settling run's model comparison (printed by
    loop.model_compare) is kept apart from this run's figures of the same names."""

    def __init__(self, out, copy):
        self.out, self.side, self.buf = out, None, []
        self.copy = open(copy, "a", buffering=1)    # the figures as they come, whatever holds stdout

    def write(self, s):
        if self.side is not None and threading.get_ident() == self.side:
            self.buf.append(s)
            return len(s)
        self.copy.write(s)
        return self.out.write(s)

    def flush(self):
        self.copy.flush()
        self.out.flush()


# --- reading the raw file, complete or partial ------------------------------------------------------------

def read_raw(path):
    """ngspice's binary raw file of one real transient: ({name: array}, number of whole points). The
    header's point count is 0 until the run ends, so the count is taken from the file's length, and a
    point cut short at the end of a partial file is left out."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise RuntimeError(f"{path}: no binary section (not a binary raw file, or its header is not written yet)")
    head = data[:mark].decode("ascii", "replace").splitlines()
    if not any(line.strip() == "Flags: real" for line in head):
        raise RuntimeError(f"{path}: not a real-valued raw file")
    nvar = int(next(line.split(":")[1] for line in head if line.startswith("No. Variables")))
    start = next(i for i, line in enumerate(head) if line.startswith("Variables:")) + 1
    names = [head[start + k].split()[1].lower() for k in range(nvar)]
    body = data[mark + len(b"Binary:\n"):]
    npt = len(body) // (8 * nvar)
    vals = array("d")
    vals.frombytes(body[:npt * 8 * nvar])
    return {n: vals[k::nvar] for k, n in enumerate(names)}, npt


def raw_to_dat(raw, dat):
    """long.dat in keelo_meas loop's column order; returns the last time on disk."""
    vec, npt = read_raw(raw)
    if npt < 2:
        raise RuntimeError(f"{raw}: fewer than two time points")
    want = ["v(ref)", "v(fb)", "v(xpll.vcop)", "v(xpll.vcon)", "v(xpll.up)", "v(xpll.dn)"]
    cur = next((n for n in ("i(vdd)", "vdd#branch") if n in vec), None)
    missing = [n for n in want if n not in vec] + ([] if cur else ["i(vdd)"])
    if missing:
        raise RuntimeError(f"{raw}: no vector {missing} (has {sorted(vec)})")
    t, r, f, p, n, u, d, i = (vec["time"], vec["v(ref)"], vec["v(fb)"], vec["v(xpll.vcop)"],
                              vec["v(xpll.vcon)"], vec["v(xpll.up)"], vec["v(xpll.dn)"], vec[cur])
    with open(dat, "w") as fp:
        fp.write("time v(ref) v(fb) vd v(xpll.up) v(xpll.dn) i(vdd)\n")
        for k in range(npt):
            fp.write(f"{t[k]:.12e} {r[k]:.6e} {f[k]:.6e} {p[k] - n[k]:.6e} {u[k]:.6e} {d[k]:.6e} {i[k]:.6e}\n")
    return t[npt - 1]


def run_tool(cmd):
    done = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{Path(str(cmd[0])).name} {cmd[1]} failed: {(done.stderr or done.stdout).strip()[:400]}")
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def balance_before_step(traj, t_step, fref, ncyc=16):
    """The balance REF - FB (s) before the step: the mean of the trajectory's points in the ncyc + 0.5
    reference periods before t_step, the window keelo_model's step comparison takes as the final value
    (model/scenario.cpp, step_metrics: a type-2 loop returns to its balance after a phase step)."""
    rows = [line.split(",") for line in Path(traj).read_text().splitlines()[1:] if line.strip()]
    e = [float(x) * 1e-12 for t, x in rows if t_step - (ncyc + 0.5) / fref < float(t) < t_step]
    if len(e) < ncyc:
        raise RuntimeError(f"{traj}: {len(e)} REF edges in the {ncyc} cycles before the step, {ncyc} needed")
    return sum(e) / len(e)


def judge(folder, state, partial, out=None):
    """Every figure from long.raw in folder (see the docstring); returns the number of figures missing.
    The files it makes (long.dat, long_traj.csv, model_long_traj.txt) go to out (folder unless given):
    folder itself is only read."""
    folder = Path(folder)
    out = folder if out is None else Path(out)
    t_step, t_end = state["t_step"], state["t_end"]
    t_last = raw_to_dat(folder / "long.raw", out / "long.dat")
    if partial:
        print(f"partial_until_us = {t_last * 1e6:.4f}")
        print(f"partial_after_step_us = {(t_last - t_step) * 1e6:.4f}")
    elif t_last < t_end - 1e-12:
        raise RuntimeError(f"long.raw ends at {t_last * 1e6:.4f} us, before the run's {t_end * 1e6:.4f} us")
    missing = 0
    vdd = f"{state['vdd']}"
    try:
        got = run_tool([MEAS, "loop", out / "long.dat", "--ncyc", "16", "--vdd", vdd, "--tstep",
                        f"{t_step:.6e}", "--lead"])
        for k in ("lock_err_ps", "spe_ps", "ratio", "power_mw", "sign", "first_corr_ps"):
            if k in got:
                print(f"{k} = {got[k]:.6g}")
    except RuntimeError as e:
        missing += 1
        print(f"note: keelo_meas loop: {e}")
    got = run_tool([MEAS, "phase", out / "long.dat", "--ncyc", "16", "--vdd", vdd,
                    "--traj", out / "long_traj.csv"])
    print(f"final_lock_err_ps = {got['lock_err_ps']:.6g}")
    print(f"final_spe_ps = {got['spe_ps']:.6g}")
    # the comparison's final value: the balance before the step (as the loop bench's model_compare takes
    # it), not the last cycles on disk (final_spe_ps), which a slow tail may still move
    try:
        print(f"cmp_final_balance_ps = {balance_before_step(out / 'long_traj.csv', t_step, state['fref']) * 1e12:.6g}")
    except RuntimeError as e:
        missing += 1
        print(f"note: {e}")
    params = folder / "model_loop_params.txt"
    if not params.exists():
        print(f"note: {params} is missing: no model comparison")
        return missing + 1
    cmd = [MODEL, "--params", params, "--ref", repr(state["fref"]), "--p", str(state["p_word"]),
           "--locked", f"{state['band']},{state['trim']},{state['vset']:.6f}", "--step", f"{state['adv']:.4e}",
           "--t-step", f"{t_step:.6e}", "--t-end", f"{min(t_last, t_end):.6e}",
           "--against", out / "long_traj.csv", "--trace", out / "model_long_traj.txt"]
    try:
        got = run_tool(cmd)
    except RuntimeError as e:
        print(f"note: keelo_model: {e}")
        return missing + 1
    names = {"ref_undershoot_pct": "long_undershoot_pct", "ref_t_under_us": "long_t_under_us",
             "ref_t_settle_us": "long_t_settle_us", "step_undershoot_pct": "model_undershoot_pct",
             "step_t_under_us": "model_t_under_us", "step_t_settle_us": "model_t_settle_us",
             "model_err_pct": "model_err_pct"}
    for k, name in names.items():
        if k not in got:
            missing += 1
            print(f"note: keelo_model printed no {k}")
        else:
            print(f"{name} = {got[k]:.6g}")
    if "lock_err_ps" in got:
        print(f"model_lock_err_ps = {got['lock_err_ps']:.6g}")
    return missing


# --- the run ---------------------------------------------------------------------------------------------

def long_run(loop, name, body, t_end):
    """ngspice -b -r NAME.raw: the waveform reaches the disk point by point. The log is read every POLL
    seconds: ngspice's transient fallback or an error stops the run at once."""
    folder = loop.DIR
    deck = folder / f"{name}.sp"
    deck.write_text(f"* keelo loop-long bench: {name}\n.include \"{loop.HEADER}\"\n.include \"{loop.NETLIST}\"\n"
                    f"{body}\n.end\n")
    start = time.time()

    def logs():
        return "\n".join((folder / f"{name}.{ext}").read_text(errors="replace") for ext in ("log", "err"))

    # stdout and stderr to files of their own (as bench/loop.py's ngspice()): in one stream ngspice's
    # unbuffered notes on stderr can land inside a buffered printed value and cut it (design review, T-1)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", "-r", f"{name}.raw", deck.name], cwd=folder, stdout=log,
                                stderr=err)
        print(f"long_pid = {proc.pid}")
        print(f"note: {name} started at {time.strftime('%H:%M:%S', time.gmtime())} UTC, "
              f"{t_end * 1e9:.1f} ns to simulate, waveform in {folder / (name + '.raw')}")
        while proc.poll() is None:
            time.sleep(POLL)
            bad = [line for line in logs().splitlines() if re.search(BAD, line)]
            if bad:
                proc.terminate()
                proc.wait()
                fail(f"ngspice failed in {name}: {bad[0].strip()}")
    text = logs()
    print(f"run_{name}_s = {time.time() - start:.1f}")
    bad = [line for line in text.splitlines() if re.search(BAD, line)]
    if proc.returncode != 0 or bad:
        fail(f"ngspice failed in {name}: {(bad or ['exit code %d' % proc.returncode])[0].strip()}")
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    if cpu:
        print(f"long_cpu_s_per_ns = {float(cpu[1]) / (t_end * 1e9):.3f}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    sys.path.insert(0, str(ROOT / "bench"))
    import loop    # reads SIGNOFF_* at import
    out = ThreadOut(sys.stdout, loop.DIR / "loop_long.out")
    sys.stdout = out
    if not MEAS.exists():
        fail(f"{MEAS} is missing; run make meas first")

    # The loop bench's start in lock (bench/loop.py, main()), step by step.
    band, vlock, trim, kvco, fit, states = loop.calibrate()
    vset, dvc, f_eff, fb_rise = loop.preset_runs(band, vlock, trim, kvco, states)
    shift = f_eff - (fit[0] * vset * vset + fit[1] * vset + fit[2])
    print(f"preset_vctrl_v = {vset:.5f}")
    print(f"pll_offset_mhz = {shift / 1e6:.3f}")
    # the settling run's and the model's curve turned about the preset to the oscillator's own slope there,
    # as the loop bench does (bench/loop.py, kvco_at; design review T-1)
    print(f"kvco_parabola_at_preset_mhzv = {(2 * fit[0] * vset + fit[1]) / 1e6:.2f}")
    fit = loop.turn_fit(fit, vset, loop.kvco_at(band, vset, states))
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    spe, pump_state, pending = loop.settle(band, trim, fit, vset, shift, fb_rise)
    # the settling run to its end first (its figures as before; the loop bench's halt serves CI's time only)
    loop.settle_finish(pending)

    # The model's block figures (and its comparison with the settling run) beside pre_main.
    side = ThreadPoolExecutor(1)

    def compare():
        out.side = threading.get_ident()
        loop.model_compare(band, trim, fit, shift, vset)

    compared = side.submit(compare)
    ic = loop.presets(states, vset, pump_state)
    f, fb_edges, d1, d2, _ = loop.pre_run("pre_main", band, vset, trim, ic, dvc)
    print(f"pre_main_f_ghz = {f / 1e9:.5f}")
    print(f"pre_main_vctrl_off_mv = {d1 * 1e3:.2f} {d2 * 1e3:.2f}")
    if abs(f - loop.F_TARGET) > loop.F_TOL or abs(d2) > loop.DV_TOL:
        fail(f"with the pump's settled state the whole PLL started {(f - loop.F_TARGET) / 1e6:.2f} MHz off 8.0 GHz, "
             f"VCTRL {d2 * 1e3:.2f} mV off VZ")
    # the block decks of the model comparison finish before the long run starts: one core for the long run
    try:
        compared.result()
    except SystemExit as e:
        fail(f"the model's block figures failed: {e}")
    finally:
        side.shutdown()
        for line in "".join(out.buf).splitlines():
            m = re.match(r"^(\w+)\s*=\s*(.*)$", line)
            print(f"settle_cmp_{m[1]} = {m[2]}" if m else line)

    # The long run: pre_main's start, REF at the balance after the divider's edges, the step as the loop
    # bench lays it (loop.ref_schedule).
    ref_edges, t_step, t_end = loop.ref_schedule(fb_edges[-1] + spe, AFTER)
    state = {"band": band, "trim": trim, "vset": vset, "fref": loop.FREF, "p_word": loop.P_WORD,
             "adv": loop.ADV, "t_step": t_step, "t_end": t_end, "vdd": loop.VDD, "spe_balance": spe,
             "chgtol": CHGTOL, "started_utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime())}
    (loop.DIR / "long_state.json").write_text(json.dumps(state, indent=1) + "\n")
    lines = loop.pll_deck(band, vset, trim, loop.T_PRE, ref_edges, ic, dvc)
    lines += [f".options chgtol={CHGTOL:g}",
              ".save " + " ".join(SAVE),
              f".tran 1p {t_end:.4e} 0 {loop.TSTEP_MAX}",
              ".control", loop.OPTRAN, ".endc"]
    long_run(loop, "long", "\n".join(lines), t_end)
    try:
        missing = judge(loop.DIR, state, partial=False)
    except RuntimeError as e:
        fail(str(e))
    if missing:
        fail(f"{missing} figure(s) could not be measured (see the notes above)")
    print("note: every figure but settle_* and settle_cmp_* is from the one transistor run (long); "
          "settle_cmp_*: the model against the settling run, as the loop bench's")


def partial(folder, out=None):
    """Figures from a long run's folder, complete or partial. The folder is only read: the files the judge
    makes go to out (a new folder under /tmp unless given)."""
    folder = Path(folder)
    sfile = folder / "long_state.json"
    if not sfile.exists():
        sys.exit(f"loop-long partial: {sfile} is missing: the long run has not started")
    if out is None:
        import tempfile
        out = tempfile.mkdtemp(prefix="loop-long-partial-")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if out.resolve() == folder.resolve():
        sys.exit("loop-long partial: the output folder is the run's own folder, which the judge only reads")
    print(f"note: the judge's files (long.dat, long_traj.csv, model_long_traj.txt) in {out}")
    state = json.loads(sfile.read_text())
    print(f"note: the long run started {state['started_utc']} UTC; the step at {state['t_step'] * 1e6:.4f} us, "
          f"the end at {state['t_end'] * 1e6:.4f} us")
    try:
        missing = judge(folder, state, partial=True, out=out)
    except RuntimeError as e:
        sys.exit(f"loop-long partial: {e}")
    print(f"note: {missing} figure(s) not yet measurable" if missing else "note: partial figures (see partial_until_us)")


if __name__ == "__main__":
    if len(sys.argv) in (3, 4) and sys.argv[1] == "--partial":
        partial(sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else None)
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: loop_long.py (under signoff) | loop_long.py --partial SIGNOFF_DIR [OUTDIR]")
