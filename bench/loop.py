#!/usr/bin/env python3
"""Keelo loop bench: the whole PLL on transistors at one corner (a command bench of signoff).

signoff runs this once a corner with SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (every
block's schematic), SIGNOFF_VDD and SIGNOFF_DIR set. It writes its own decks in SIGNOFF_DIR.

The whole transistor loop costs several seconds of simulation a nanosecond on one core
(runs/loop-timing.md), so settling a 200 ps step in one run would take hours a corner. Past 30 minutes a
corner the architecture's two-run form serves (DR-7), and this bench is that form. Every run starts from
a true operating point: a log that shows ngspice's transient fallback ("Transient op started"), a probe
with under 300 mV of tank swing or no oscillation, a frequency outside the bands, a frequency still
drifting, or a whole-PLL Kvco outside x0.5 to x2 of the calibration's fails the bench (design review of
the first landing, L-3).

  model_cal  the model's calibration (architecture, "Model": the model and the loop are one script):
             bench/blockfit.py's extract() runs the block decks at this corner through SIGNOFF_HEADER and
             SIGNOFF_NETLIST (as the model bench does; nothing is shared with it or cached), and
             keelo_model's cold start at 8.0 GHz (REF 250 MHz, P = 8) runs the logic's band search and trim
             on those figures; then the oscillator at that lock point (blockfit's lock deck, as the model
             bench's: VCTRL stepped 20 mV about it) gives the model its frequency and slope there, and
             keelo_model runs again: the band, trim and lock voltage it prints are the transistor runs'. The
             oscillator decks run at the whole PLL's largest step (blockfit.OSC_STEP, TSTEP_MAX), so that
             the model's oscillator is the loop's (design review U-1). cal_fail, a model that does not
             lock, a lock that moves more than 10 mV or to another band on the lock deck's figures, a Kvco
             not the lock deck's within 1 %, or a lock voltage outside 0.30 V to VDD - 0.30 V fails the bench.
  osc        the model's band at VMID, long enough for the oscillator's slow nodes to settle (L-4): its
             frequency from the last two windows (they must agree within 0.5 MHz), the tank's running
             common mode and swing, and the settled value of the oscillator's slow nodes (those on an rppd
             resistor: varactor taps and gates, bank plates; and the tail node). The deck is
             bench/oscdeck.py's, shared with the pfdcp bench.
  cal_kvco   VMID -+ 0.15 V, each settled as osc is (started from osc's state): Kvco and the behavioural
             fit (the parabola through the three settled points). The bench's own checks beside the model's
             figures: the parabola's frequency at the model's lock voltage against 8.0 GHz, and the band
             must reach 8.0 GHz inside 0.30 V to VDD - 0.30 V (else the bench fails: the model's
             calibration cannot be used); the parabola's own lock voltage and the trim that the plan's
             Icp x Kvco (52 uA x 350 MHz/V, architecture "Loop design") would give are printed beside the
             model's. The slow nodes' presets at any VCTRL lie on the parabola through the three states.
  pre        the whole keelo_pll, pump off, from those presets: the oscillator's frequency in its real
             surroundings, VCTRL's jump off C1 as the swing builds, the divider's edges and their rise time.
             C1's preset moves (by the calibration's Kvco, then by the secant of the last two runs) until
             the whole PLL runs within 0.3 MHz of 8.0 GHz, and VCTRL's start by the measured jump until
             VCTRL stays within 0.5 mV of C1 (at most 5 runs).
  kvco_lock  the oscillator's own slope at the preset (design review T-1): the parabola through points 0.15 V
             apart misses the tuning curve's bend (tt, band 8, 0.759 V: 256 against 306 MHz/V;
             runs/osc-port.md). One oscillator deck from the settled state, VCTRL stepped by 20 mV about the
             preset (blockfit's port_fit reads the settled change); the behavioural curve of the settling
             run and of the model's comparison is the parabola turned about the preset to that slope, its
             frequency there kept (kvco_lock_mhzv beside kvco_parabola_at_preset_mhzv). The same deck gives
             the oscillator's VCTRL port at the preset (kvco_lock_port_c_pf, kvco_lock_lag_share,
             kvco_lock_lag_ns) for the settling run and the model's comparison; model_cal's extract leaves
             its own port deck at VDD/2 out (it served only these two). model_kvco_err_pct: model_cal's
             Kvco at 8.0 GHz against kvco_lock_mhzv, 100 (model - kvco_lock) / kvco_lock (design review of
             the fourth landing, U-1: the model's gain where the loop locks; row model_kvco).
  settle     run 1 of the two-run form: bias, PFD, pump and filter on transistors, the oscillator and
             dividers behavioural and fitted at this corner, the oscillator with the real one's VCTRL port
             (kvco_lock's, at the preset: a capacitor on VCTRL and the frequency's lag). It starts settled (design review of the third
             landing, T-3): the PFD idle, C1 held at the curve's lock voltage while an ideal fast phase loop
             finds the pump's zero-lead balance (settle_bal_ps) and the pump's slow nodes settle, then the
             free loop from that state; a 200 ps phase step on REF at 0.24 us, 1.2 us to settle. The 16
             cycles before the step give the balance REF - FB that the loop holds and the pump's settled
             slow nodes for the transistor run; settle_start_ps (their mean less settle_bal_ps, row
             settle_start, at most 0.5 ps) and settle_drift_ps (a cycle, at most 0.1 ps) fail the bench
             beyond their limits. settle_lock_err_ps, settle_spe_ps: the run's last 16 cycles (the step's
             tail). settle_scatter_ps: of the 18 REF edges before the step, the 16 inner ones, the largest
             deviation of a cycle's REF - FB from the mean of its two neighbours (design review, S-7).
             The run halts after the 16 cycles before the step (SETTLE_HALT) and gives the transistor runs
             their start there; its step runs on beside them.
  pre_main   the pre run again with the pump's settled nodes added: the transistor run's own start.
  model      the loop model (model/, C++) against the settling run (DR-8): the pump, PFD, divider, R1, C1,
             C2 of model_cal's extract() (measured once), the oscillator's VCTRL port of kvco_lock (its
             charge and the frequency's lag behind VCTRL, which the settling run's behavioural oscillator has
             too), the oscillator as the settling run's fitted curve; keelo_model --locked from
             the settling run's band, trim and VCTRL takes the same 200 ps step, and model_err_pct is the
             worst relative difference of peak undershoot, its time and the time to stay within 5 % of the
             step about the final value (the balance before the step).
  main       run 2, the transistor run: pre_main's start, REF (its own 40 ps edge) laid at the balance
             after the divider's edges, the pump on at 10 ns, 16 reference cycles in lock from 8 cycles
             after that (lock_err_ps, ratio, power_mw), then the 200 ps step, whose first pump pulse gives
             sign. Every block on transistors, no behavioural block.

keelo_meas (C++, meas/) computes every figure from the waveforms. Each ngspice run's time and CPU time are printed
(run_NAME_s, run_NAME_cpu_s; the block decks of model_cal together as run_blocks_s, run_blocks_cpu_s, and each
on its own blockfit line); runs/ records them.
"""

import builtins
import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas" / "build" / "keelo_meas"
sys.path.insert(0, str(ROOT / "bench"))
import blockfit  # noqa: E402  (the model's block decks, as the model bench runs them)
import oscdeck  # noqa: E402  (the oscillator deck, shared with the pfdcp bench)

_PRINT_LOCK = threading.Lock()


def print(*args, **kwargs):     # noqa: A001  (the settling run's thread and the main thread print figures: whole lines)
    with _PRINT_LOCK:
        builtins.print(*args, **kwargs)

FREF = 250e6           # reference (specification)
NDIV = 32              # N = 4P, P = 8
F_TARGET = 8.0e9       # oscillator in lock
F_BANDS = (7.0e9, 9.0e9)   # any frequency outside this is a failed probe, not a figure
ICP_KVCO = 52e-6 * 350e6   # the plan's loop gain product, A x Hz/V (architecture, "Loop design")
IUNIT = 4e-6           # pump unit current (Icp = IUNIT x (8 + T))
P_WORD = 8             # divider word
EDGE = 40e-12          # REF's own edge (0 to 100 %), stated: the PFD's input buffers square it
T_PRE = 10e-9          # whole-PLL runs: pump off until here
T_SWING = 4e-9         # whole-PLL runs: frequency and swing read from here to T_PRE
W1 = (1.5e-9, 3.5e-9)  # and VCTRL's early jump off VZ read here
DV_TOL = 0.5e-3        # VCTRL within this of VZ over [T_SWING, T_PRE]: no jump left (0.2 MHz at most)
NCYC = 16              # cycles judged (locked limits: last 16 reference cycles)
T_LOCK0 = T_PRE + 8 / FREF              # the 16-cycle window starts at the first REF edge from here, eight
                                        # cycles after the pump comes on; the step follows (ref_schedule)
T_AFTER = 2.5 / FREF                    # the run goes on this long after the step: the first pump pulses
ADV = 200e-12          # REF advanced by this at the step
F_TOL = 0.3e6          # the whole PLL's preset frequency error allowed before the transistor run
PRE_RUNS = 5           # at most this many whole-PLL preset runs
T_OSC = float(os.environ.get("KEELO_OSC_NS", "150")) * 1e-9   # oscillator settling run
OSC_WIN = 10e-9        # its two last windows must agree within OSC_DRIFT
OSC_DRIFT = 0.5e6
LOCK_MOVE = 10e-3      # the model's lock may move this far on its lock deck's figures (as the model bench's)
KICK = oscdeck.KICK    # 0.4 pC across the tank, near its running amplitude
# When gmin and source stepping fail, ngspice falls back to a transient operating point; such a run is
# void (toolnotes), so the fallback is bounded in simulated time and its use fails the bench.
OPTRAN = "optran 1 1 1 1n 20n 0"
# transient step limit: 30 points an 8 GHz cycle or more; every oscillator deck of this bench and of the
# block figures (blockfit) runs at it too, so that the oscillator's frequency is the whole PLL's (the
# trapezoidal rule runs the tank 27 MHz slow at 8 GHz at this step: blockfit.OSC_STEP)
TSTEP_MAX = f"{blockfit.OSC_STEP * 1e12:g}p"
# The settling run's numerics (design review, S-7; runs/model-match.md). At the default chgtol (1e-14 C,
# more than the charge a cycle being measured) ngspice stepped 50 ps across REF's and FB's edges, and
# REF - FB scattered by 4.5 ps cycle to cycle in lock. REF is now the main run's PWL, whose corners are
# breakpoints; a comb of breakpoints either side of each REF edge (SETTLE_COMB) cuts the step where FB's
# edge and the PFD's reset can fall; chgtol 1e-16 C resolves the pump's charge (at the default the
# balance read 3 to 6 ps off). Side by side in lock: 0.08 ps of scatter against 4.5 ps.
SETTLE_OPTS = ".options chgtol=1e-16"
SETTLE_COMB = (-250, -200, -150, -100, -50, 50, 100, 150, 200, 250)   # ps from each REF edge
SETTLE_TMAX = "50p"
# SETTLE_HALT (issue 24, CI's time): the transistor runs need only the settling run's NCYC cycles before its
# step (the balance and the pump's settled nodes), a sixth of the run. The deck halts there (ngspice `stop when
# time > t`, at REF's first PWL corner after the step time: a breakpoint the deck has anyway, so the halt adds
# no time point), writes those figures (settle_pre.txt, settle_pre.dat) and resumes; pre_main and main run
# beside the step's rest. Up to the halt the waveform is the unhalted run's to the last digit; after it the
# time points differ from the tenth digit on (the resumed step), and REF - FB at each REF edge moved by at most
# 0.005 ps over the 60 ns after the halt (scratch, the ss settling deck of 74f84d5 to 0.3 us, halted against
# not halted; runs/ci-cost-loop.md), under the run's own cycle-to-cycle scatter. ngspice writes "doAnalyses:
# Too many iterations without convergence" on stderr at the halt of this deck (not at that of a plain RC deck);
# it is the halt's report, the run goes on. At the end the whole run's pre-step figures must equal the halt's
# (settle_halt_pre_diff_ps), or the bench fails.
# The settling run's settled start (design review of the third landing, T-3; runs/settle-start.md). It used to
# start at v(phex) = 0 with the PFD at its DC operating point, FB high and REF low: the DN latch set, a 1 to
# 3 ns DN pulse threw VCTRL 56 mV (tt) to 300 mV (ff) in the first cycle, and REF - FB swung 25 to 137 ps and
# still crept 0.05 to 0.37 ps a cycle at the step, 0.3 us later. Now:
#   t = 0        mid-way through the clock's high half: REF and FB both high, the PFD's latches preset to
#                the state they hold there (reset, disarmed), so the first cycle is an ordinary one.
#   0 .. S_HOLD  the balance: C1 (VZ) held at the behavioural oscillator's lock voltage (8.0 GHz exactly) by
#                a conductance S_HOLD_G to a source, VCTRL on R1 and C2 as in the loop (its ripple, which the
#                pump's replica loop and follower see, is the loop's), and FB's phase moved once a cycle, 1 ns
#                before REF's edge, by S_BAL_GAIN x fref / Icp (the trim's nominal) a coulomb of the pump's
#                net output charge in that cycle: an ideal, fast phase loop that takes a cycle's phase error
#                away in about one cycle, while the pump's slow nodes settle in their switching state (about
#                140 ns at tt and ss from the operating point: the replica loop and the follower ring once).
#                Scratch forms that failed (runs/settle-start.md): VCTRL itself held, or FB's phase moved
#                within the cycle by the charge as it flowed, read the balance up to 6 ps off the free loop's.
#                The mean REF - FB of the hold's last S_BAL_CYC cycles is the balance: the pump's zero-lead
#                balance at the lock voltage, in this deck's own numerics.
#   S_HOLD       the hold lets go (over 100 ps, 1 ns before a REF edge, the PFD idle) and the behavioural
#                loop runs from that state: nothing left to settle, so the step comes S_PRE_CYC cycles later.
# The bench prints the 16 cycles before the step against the balance (settle_start_ps) and their drift
# (settle_drift_ps, a cycle), and fails above S_START_MAX and S_DRIFT_MAX.
S_HOLD = 0.15e-6       # the hold's end: 37 cycles from the start, 1 ns before REF's edge at 151 ns
S_HOLD_G = 0.01        # S: the hold's conductance (100 ohm on VCTRL's 0.5 pF: 50 ps, a few mV in the pulses)
S_BAL_GAIN = 1.0       # of a cycle's phase error removed a cycle by the hold's phase loop, at nominal Icp
S_BAL_CYC = 8          # the hold's last cycles that give the balance
S_PRE_CYC = 22         # cycles of the free loop before the step: 16 judged, 18 for settle_scatter, 4 spare
S_START_MAX = 0.5e-12  # the pre-step mean against the balance (row settle_start)
S_DRIFT_MAX = 0.1e-12  # the pre-step drift a cycle
S_STEP = S_HOLD + (S_PRE_CYC + 0.5) / FREF   # settling run: step time, 1 ns after a REF edge (0.24 us)
S_END = S_STEP + float(os.environ.get("KEELO_SETTLE_US", "1.2")) * 1e-6


def ref_schedule(t_edge, after):
    """REF's rising edges for a whole-PLL run started in lock, with REF's phase where the balance puts it:
    t_edge is any of its edges. The NCYC judged cycles start at the first edge at or after T_LOCK0, and the
    step (REF advanced by ADV) comes half a period after their closing edge, so that every advanced edge
    lies after it at any phase of REF (a step time fixed in absolute time let an edge within ADV after it
    move before it, into the judged window). Edges up to the step plus `after`. Returns (edges, t_step,
    t_end)."""
    t = t_edge
    while t - 1 / FREF > 1e-9:         # the first edge, 1 to 5 ns into the run
        t -= 1 / FREF
    k0 = math.ceil((T_LOCK0 - t) * FREF - 1e-6)   # periods to the first edge at or after T_LOCK0
    t_step = t + (k0 + NCYC + 0.5) / FREF
    t_end = t_step + after
    edges = []
    while t < t_end:
        edges.append(t - ADV if t > t_step else t)
        t += 1 / FREF
    return edges, t_step, t_end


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


def fail(msg):
    sys.exit(f"loop bench: {msg}")


RUNNING = set()    # ngspice processes now running (the settling run's beside the transistor runs): ended if the bench fails


def ngspice(name, body):
    """Run one deck in SIGNOFF_DIR; return its log text. Any ngspice error, and an operating point that
    fell back to the transient, fail the bench."""
    deck = DIR / f"{name}.sp"
    deck.write_text(f"* keelo loop bench: {name}\n.include \"{HEADER}\"\n.include \"{NETLIST}\"\n{body}\n.end\n")
    start = time.time()
    # stdout and stderr to files of their own: in one pipe ngspice's unbuffered notes on stderr can land inside
    # a buffered printed value (found in blockfit: runs/model-match.md section 8)
    with open(DIR / f"{name}.log", "w+") as out, open(DIR / f"{name}.err", "w+") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=DIR, stdout=out, stderr=err, text=True)
        RUNNING.add(proc)
        _, status, usage = os.wait4(proc.pid, 0)     # this run's own CPU time, whatever the machine's load
        RUNNING.discard(proc)
        returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        log = out.read()
        err.seek(0)
        errlog = err.read()
    print(f"run_{name}_s = {time.time() - start:.1f}")
    print(f"run_{name}_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    bad = [line for line in (log + "\n" + errlog).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|Transient op started", line)]
    if returncode != 0 or bad:
        fail(f"ngspice failed in {name}: {(bad or ['exit code %d' % returncode])[0].strip()}")
    return log


def run_meas(args):
    done = subprocess.run([str(MEAS), *args], capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"keelo_meas {args[0]} failed: {done.stderr.strip()[:300]}")
    return done.stdout


def values(log, pattern):
    return {m[1]: float(m[2]) for m in re.finditer(rf"(?m)^({pattern})\s*=\s*(\S+)", log)}


def bits(code, n=4):
    return [(code >> i) & 1 for i in range(n)]


def subckt_nodes(cell, kinds):
    """Internal nodes of a block that sit on a device of the given kinds (rppd, cap_cmim: the block's slow
    RC nodes), read from its schematic in spice/: the nodes to preset from a settled run."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    ports = {p.lower() for p in body[1].split() if "=" not in p}
    nodes = []
    for line in body[2].splitlines():
        tok = line.split("$")[0].split()
        if len(tok) >= 4 and tok[0][0] in "xX" and any(k in [t.lower() for t in tok] for k in kinds):
            for n in tok[1:3]:
                n = n.lower()
                if n not in ports and n not in nodes and n != "0":
                    nodes.append(n)
    if not nodes:
        fail(f"no {' or '.join(kinds)} node found in spice/{cell}.spice")
    return nodes


VCO_SLOW = subckt_nodes("vco", ("rppd",)) + ["t"]   # t: the tail node, which falls as the swing builds
# The pump's slow state that the switching moves: the dummy follower's loop (VDUM on 1 pF, its Miller
# nodes). The current-matching loop (VBPA) compares a replica at DC with VCTRL, so its settled point is its
# operating point: forcing its nodes made the whole PLL's operating point fail (gmin and source stepping,
# tt and ss), so it is left to the operating point, and the settling run checks that assumption.
PUMP_SLOW = ["vdum", "a1x", "a1z"]
PUMP_CHECK = "vbpa"
for _n in PUMP_SLOW + [PUMP_CHECK]:
    if _n not in subckt_nodes("cp", ("rppd", "cap_cmim")):
        sys.exit(f"loop bench: the pump has no slow node {_n} (spice/cp.spice)")


def freq_window(datafile, col, t0, t1):
    """Frequency (count - 1) / (last - first) of the rising zero crossings of a column in [t0, t1)."""
    edges = [float(x) for x in run_meas(["edges", str(datafile), "--col", str(col), "--vth", "0"]).split()]
    edges = [e for e in edges if t0 <= e < t1]
    if len(edges) < 20:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def check_freq(f, where):
    if f is None:
        fail(f"no oscillation in {where}")
    if not F_BANDS[0] < f < F_BANDS[1]:
        fail(f"{where}: {f / 1e9:.4f} GHz is outside the bands' range, not a frequency of this oscillator")
    return f


# --- the oscillator alone: bias + vco + coil + cmldiv2 A (the tank's only load) -----------------------

def osc_lines(band, vctrl, ic):
    """The oscillator deck (bench/oscdeck.py, shared with the pfdcp bench) at this corner's VDD."""
    return oscdeck.circuit(VDD, band, vctrl, ic)


def osc_run(name, band, vctrl, ic, tstop):
    """One oscillator run; returns (frequency over the last window, frequency over the one before,
    differential peak, {slow node: mean over the last window})."""
    t0 = tstop - 2 * OSC_WIN
    lines = osc_lines(band, vctrl, ic) + [
        ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames",
        f"tran 2p {tstop:.4e} {t0:.4e} {TSTEP_MAX}",
        f"wrdata {name}.dat v(vcop)-v(vcon)",
        "let o_vd = v(vcop) - v(vcon)", "let o_vs = v(vcop) + v(vcon)",
        f"meas tran o_pk max o_vd from={tstop - OSC_WIN:.4e}",
        f"meas tran o_cm avg o_vs from={tstop - OSC_WIN:.4e}",
        *(f"meas tran o_n{k} avg v(xvco.{n}) from={tstop - OSC_WIN:.4e}" for k, n in enumerate(VCO_SLOW)),
        ".endc",
    ]
    log = ngspice(name, "\n".join(lines))
    got = values(log, r"o_\w+")
    need = ["o_pk", "o_cm"] + [f"o_n{k}" for k in range(len(VCO_SLOW))]
    if any(k not in got for k in need):
        fail(f"{name}: a measure failed (see {name}.log)")
    f_last = check_freq(freq_window(DIR / f"{name}.dat", 1, tstop - OSC_WIN, tstop), name)
    f_prev = check_freq(freq_window(DIR / f"{name}.dat", 1, t0, tstop - OSC_WIN), name)
    if 2 * got["o_pk"] < 0.3:
        fail(f"{name}: tank swing {2 * got['o_pk'] * 1e3:.0f} mVppd, under 300 mV")
    slow = {n: got[f"o_n{k}"] for k, n in enumerate(VCO_SLOW)}
    slow["__cm"] = got["o_cm"] / 2
    return f_last, f_prev, 2 * got["o_pk"], slow


MODEL = ROOT / "model" / "build" / "keelo_model"
BLOCKS = {}     # the block figures of this run's one extract() (model_cal), for model_compare


def build_model():
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "model/build/keelo_model"], capture_output=True, text=True)
    if build.returncode != 0 or not MODEL.exists():
        fail(f"cannot build the model: {build.stdout}{build.stderr}")


def cold_start(params, tag):
    """keelo_model's cold start at 8.0 GHz (REF 250 MHz, P = 8) on a parameter file; its printed figures.
    cal_fail, a failed run or a missing figure fails the bench."""
    cmd = [str(MODEL), "--params", str(params), "--ref", repr(FREF), "--p", str(P_WORD)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (DIR / f"{tag}.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    got = values(r.stdout, r"\w+")
    if got.get("cal_fail") == 1:
        fail(f"model: the logic's calibration failed at 8.0 GHz on this corner's block figures (cal_fail = 1; "
             f"see {tag}.log): no band and trim to run the transistor loop at")
    if r.returncode != 0:
        fail(f"model: keelo_model's cold start at 8.0 GHz failed (exit {r.returncode}): "
             f"{r.stderr.strip() or (r.stdout.strip().splitlines() or [''])[-1]}")
    need = ("band", "trim", "kcount", "vctrl_lock_v", "kvco_mhz_per_v", "icp_ua", "f_lock_ghz", "lock_time_us")
    if any(k not in got for k in need):
        fail(f"model: keelo_model printed no {[k for k in need if k not in got]} (see {tag}.log)")
    return got


def model_cal():
    """The model's calibration (architecture, "Model"): bench/blockfit.py's block decks at this corner (the
    model bench's extract(), run here: benches share no files), then keelo_model's cold start at 8.0 GHz
    (REF 250 MHz, P = 8): the logic's band search and trim on the corner's figures, and lock; then the lock
    deck at that band and voltage (blockfit.lock_points, the model bench's), whose frequency and slope the
    model's curve takes there, and the cold start again. Returns the band, trim, lock voltage and Kvco that
    this second run prints. A calibration that fails (cal_fail), a model that does not lock, or a lock that
    the deck's figures move (as the model bench checks it) fails the bench."""
    build_model()
    t0 = time.time()
    try:
        # the oscillator's VCTRL port is measured at the preset by kvco_at, not at VDD/2 here
        params = blockfit.extract(outdir=DIR / "model", header=HEADER, netlist=NETLIST, vdd=VDD, jobs=2, port=False)
    except RuntimeError as e:
        fail(f"model: {e}")
    head = params.read_text()
    cpu = re.search(r"(?m)^# (\d+) s of CPU in (\d+) ngspice runs", head)
    if not cpu:
        fail(f"model: {params} gives no CPU time of its block decks")
    print(f"run_blocks_s = {time.time() - t0:.1f}")
    print(f"run_blocks_cpu_s = {float(cpu[1]):.1f}")
    print(f"run_blocks_runs = {cpu[2]}")
    first = cold_start(params, "model_cal_first")
    band0, vlock0 = int(first["band"]), first["vctrl_lock_v"]
    # the oscillator where the model locks 8.0 GHz (the model bench's lock deck): the model's curve passes
    # through its frequency with its slope there (design review U-1), then the cold start again
    t1 = time.time()
    try:
        lock, cpu = blockfit.lock_points(DIR / "model", HEADER, NETLIST, VDD, [("8g0", band0, vlock0)], "8g0", jobs=1)
    except RuntimeError as e:
        fail(f"model: {e}")
    print(f"run_lock_deck_s = {time.time() - t1:.1f}")
    print(f"run_lock_deck_cpu_s = {sum(cpu.values()):.1f}")
    got = cold_start(params, "model_cal")
    need = ("band", "trim", "kcount", "vctrl_lock_v", "kvco_mhz_per_v", "icp_ua", "f_lock_ghz", "lock_time_us")
    band, trim, vlock = int(got["band"]), int(got["trim"]), got["vctrl_lock_v"]
    if got["band"] != band or got["trim"] != trim or not 0 <= band <= 15 or not 0 <= trim <= 15:
        fail(f"model: band {got['band']} and trim {got['trim']} are not codes")
    for k in need:
        print(f"model_cal_{k} = {got[k]:.6g}")
    print(f"model_cal_kvco_coarse_mhz_per_v = {first['kvco_mhz_per_v']:.6g}")   # the law's, before the lock deck
    print(f"model_cal_lock_shift_mv = {(vlock - vlock0) * 1e3:.3f}")
    k_deck = lock["8g0"]["kvco"]
    if band != band0 or abs(vlock - vlock0) > LOCK_MOVE:
        fail(f"model: with the lock deck's figures the model locked in band {band} at {vlock:.4f} V, not near the "
             f"deck's band {band0} at {vlock0:.4f} V (more than {LOCK_MOVE * 1e3:.0f} mV): its slope there is not the deck's")
    if abs(got["kvco_mhz_per_v"] * 1e6 / k_deck - 1) > 0.01:
        fail(f"model: the model's Kvco at its lock point, {got['kvco_mhz_per_v']:.1f} MHz/V, is not the lock deck's "
             f"{k_deck / 1e6:.1f} MHz/V within 1 %")
    if not 0.30 <= vlock <= VDD - 0.30:
        fail(f"model: the model's lock voltage {vlock:.4f} V lies outside 0.30 V to VDD - 0.30 V")
    BLOCKS["params"] = params
    BLOCKS["kvco_model"] = got["kvco_mhz_per_v"] * 1e6
    return band, trim, vlock, got["kvco_mhz_per_v"] * 1e6


def calibrate():
    """Band, trim and lock voltage from the model's calibration (model_cal); then this band's settled
    oscillator (L-4): its state at VMID and VMID -+ 0.15 V, Kvco and the behavioural fit (the parabola
    through the three settled points). The bench's own checks beside the model's figures: the settled
    oscillator's frequency at the model's lock voltage against 8.0 GHz, and the band must reach 8.0 GHz
    inside 0.30 V to VDD - 0.30 V on the settled oscillator (else the model's calibration cannot be
    used: the bench fails)."""
    band, trim, vlock, kvco_model = model_cal()
    cm0 = 0.36 * VDD       # the tank's running common mode, about (runs/vco-*.md); the osc run measures it

    # the settled oscillator at VMID: from the tank's running common mode, long enough for the slow nodes
    f1, f0, swing, slow = osc_run("osc", band, VMID, {"vcop": cm0, "vcon": cm0}, T_OSC)
    drift = f1 - f0
    print(f"osc_f_ghz = {f1 / 1e9:.5f}")
    print(f"osc_drift_mhz = {drift / 1e6:.3f}")
    print(f"osc_swing_mvppd = {swing * 1e3:.0f}")
    print(f"osc_cm_v = {slow['__cm']:.4f}")
    if abs(drift) > OSC_DRIFT:
        fail(f"the oscillator has not settled in {T_OSC * 1e9:.0f} ns: {drift / 1e6:.2f} MHz between its last two "
             f"{OSC_WIN * 1e9:.0f} ns windows")

    # Kvco and the lock voltage from the settled state
    pts, states = [(VMID, f1)], {VMID: slow}
    # the slow nodes' settled values move with VCTRL (the varactor gates' bias): a whole settling run for
    # each point, started from the VMID state; the two points run side by side (CI's time)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(osc_run, f"cal_kvco{k}", band, v, preset(slow), T_OSC)
                for k, v in enumerate((VMID - 0.15, VMID + 0.15))]
        kvco_runs = [r.result() for r in runs]
    for k, v in enumerate((VMID - 0.15, VMID + 0.15)):
        fk, fk0, _, state = kvco_runs[k]
        if abs(fk - fk0) > OSC_DRIFT:
            fail(f"cal_kvco{k}: {(fk - fk0) / 1e6:.2f} MHz between its last two windows: not settled")
        pts.append((v, fk))
        states[v] = state
    kvco = (pts[2][1] - pts[1][1]) / 0.30
    if kvco <= 0:
        fail(f"Kvco is {kvco / 1e6:.1f} MHz/V, not positive")
    fit = parabola(pts)
    a, b, c = fit
    f_model = a * vlock * vlock + b * vlock + c
    lo, hi = (a * v * v + b * v + c for v in (0.30, VDD - 0.30))
    print(f"cal_band = {band}")
    print(f"cal_trim = {trim}")
    print(f"cal_vlock_v = {vlock:.4f}")
    print(f"cal_kvco_mhzv = {kvco / 1e6:.2f}")
    print(f"cal_model_kvco_mhzv = {kvco_model / 1e6:.2f}")
    print(f"osc_f_at_model_vlock_ghz = {f_model / 1e9:.5f}")
    print(f"osc_f_at_model_vlock_err_mhz = {(f_model - F_TARGET) / 1e6:.3f}")
    print(f"osc_f_lo_ghz = {lo / 1e9:.5f}")    # the settled band at 0.30 V and at VDD - 0.30 V (parabola)
    print(f"osc_f_hi_ghz = {hi / 1e9:.5f}")
    if not lo <= F_TARGET <= hi:
        fail(f"the model's band {band}: its settled oscillator runs at {lo / 1e9:.4f} to {hi / 1e9:.4f} GHz over 0.30 V "
             f"to VDD - 0.30 V (the settled points' parabola), not reaching 8.0 GHz: the model's calibration cannot "
             f"be used")
    v_osc = solve_fit(fit, F_TARGET, VMID + (F_TARGET - f1) / kvco)
    if not 0.30 <= v_osc <= VDD - 0.30 or abs(a * v_osc * v_osc + b * v_osc + c - F_TARGET) > 1e3:
        fail(f"the model's band {band}: no lock voltage inside 0.30 V to VDD - 0.30 V on its settled oscillator")
    print(f"osc_vlock_v = {v_osc:.4f}")
    print(f"osc_vlock_off_model_mv = {(v_osc - vlock) * 1e3:.2f}")
    print(f"osc_trim = {max(0, min(15, round(ICP_KVCO / kvco / IUNIT) - 8))}")
    # the whole PLL's pre runs start at the model's lock voltage (VCTRL preset) and move it by this Kvco
    return band, vlock, trim, kvco, fit, states


def kvco_at(band, v, states):
    """The oscillator's own slope at VCTRL = v (design review T-1; signoff/pending osc_kvco_lock): the
    parabola through the three settled points 0.15 V apart misses the tuning curve's bend (at tt, band 8,
    0.759 V: 256 MHz/V against the parabola's 306; runs/osc-port.md, section 8). One oscillator deck
    (bench/oscdeck.py, as the osc runs) started from the settled state at v - PORT_DV / 2 (the presets on
    the three runs' parabola), VCTRL stepped to v + PORT_DV / 2 at PORT_T_STEP and run to PORT_T_END:
    blockfit's port_fit gives the settled change a volt (its start's own drift taken off). Returns Hz/V.
    The same deck gives the oscillator's VCTRL port at the preset (its charge a volt, the share of the
    frequency that lags and the lag), kept in BLOCKS["port"] for the settling run and the model's
    comparison: the port where the loop runs, in place of the model bench's at VDD/2."""
    dv, ts, te = blockfit.PORT_DV, blockfit.PORT_T_STEP, blockfit.PORT_T_END
    v0, v1 = v - dv / 2, v + dv / 2
    lines = [f"vctl vctrl 0 pwl(0 {v0:.6f} {ts:.4e} {v0:.6f} {ts + 100e-12:.4e} {v1:.6f})" if ln.startswith("vctl ")
             else ln for ln in osc_lines(band, v0, preset(state_at(states, v0)))]
    lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 2.5p {te:.4e} 0 {TSTEP_MAX}",
              "wrdata kvco_lock.dat v(vcop)-v(vcon) i(vctl)", ".endc"]
    ngspice("kvco_lock", "\n".join(lines))
    data = blockfit.read_columns(DIR / "kvco_lock.dat")
    try:
        res = blockfit.port_fit([r[0] for r in data], [r[1] for r in data], [r[2] for r in data], ts, te, dv)
    except RuntimeError as e:
        fail(f"kvco_lock: {e}")
    check_freq(res["f0"], "kvco_lock")
    print(f"kvco_lock_mhzv = {res['kvco'] / 1e6:.2f}")
    print(f"kvco_lock_fit_rms_mhzv = {res['rms'] / 1e6:.2f}")
    if res["kvco"] <= 0:
        fail(f"kvco_lock: the oscillator's slope at {v:.4f} V is {res['kvco'] / 1e6:.1f} MHz/V, not positive")
    if not (0 < res["c"] < 10e-12 and 0 <= res["lag_share"] < 1 and res["lag_tau"] > 0):
        fail(f"kvco_lock: the port's figures are not a port: c {res['c'] * 1e15:.1f} fF, share "
             f"{res['lag_share']:.3f}, lag {res['lag_tau'] * 1e9:.2f} ns")
    print(f"kvco_lock_port_c_pf = {res['c'] * 1e12:.4f}")
    print(f"kvco_lock_port_c_fast_pf = {res['c_fast'] * 1e12:.4f}")
    print(f"kvco_lock_lag_share = {res['lag_share']:.4f}")
    print(f"kvco_lock_lag_ns = {res['lag_tau'] * 1e9:.3f}")
    BLOCKS["port"] = (res["c"], res["lag_share"], res["lag_tau"])
    return res["kvco"]


def turn_fit(fit, v, k):
    """The parabola turned about VCTRL = v so that its slope there is k, its frequency and bend kept."""
    a, b, c = fit
    b2 = k - 2 * a * v
    return a, b2, c + (b - b2) * v


def preset(slow):
    """.ic presets of the oscillator deck from a settled state: its slow nodes, and the tank at its running
    common mode (the kick starts the swing)."""
    ic = {f"xvco.{n}": v for n, v in slow.items() if not n.startswith("__")}
    ic.update({"vcop": slow["__cm"], "vcon": slow["__cm"]})
    return ic


def state_at(states, v):
    """The settled state at VCTRL = v: each node's value on the parabola through the three settled runs."""
    (v0, s0), (v1, s1), (v2, s2) = sorted(states.items())
    out = {}
    for n in s0:
        a, b, c = parabola([(v0, s0[n]), (v1, s1[n]), (v2, s2[n])])
        out[n] = a * v * v + b * v + c
    return out


def parabola(points):
    (v0, f0), (v1, f1), (v2, f2) = sorted(points)
    a = ((f2 - f1) / (v2 - v1) - (f1 - f0) / (v1 - v0)) / (v2 - v0)
    b = (f1 - f0) / (v1 - v0) - a * (v1 + v0)
    c = f0 - a * v0 * v0 - b * v0
    return a, b, c


def solve_fit(fit, f, guess):
    """VCTRL at which the parabola gives f: Newton from the linear guess, a few steps."""
    a, b, c = fit
    v = guess
    for _ in range(8):
        v -= (a * v * v + b * v + c - f) / (2 * a * v + b)
    return v


# --- the whole PLL ----------------------------------------------------------------------------------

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
    """REF as a PWL: a 50 % clock with a 40 ps edge (0 to 100 %) centred on each given time."""
    pwl = ["0 0"]
    for t in edges:
        pwl += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {VDD}",
                f"{t + 0.5 / FREF - EDGE / 2:.6e} {VDD}", f"{t + 0.5 / FREF + EDGE / 2:.6e} 0"]
    return "vref ref 0 pwl(" + " ".join(pwl) + ")"


def pll_deck(band, vset, trim, pump, ref_edges, ic, dvc):
    """The whole PLL on transistors: keelo_pll with the link load, controls held, REF from a PWL. The
    start is the settled state: VCTRL and C1 at the preset, the oscillator's slow nodes and the pump's at
    their settled values, the tank at its running common mode and kicked by a current pulse (a
    differential .ic would force a current through the coil in the operating point: at ff that made the
    operating point fail). VCTRL starts dvc off C1's VZ: as the swing builds, the varactors' channels take
    or give charge on VCTRL's own 0.5 pF within a nanosecond, which then relaxes through R1 (about 13 ns);
    dvc, measured in the pre runs, is that jump's opposite, so that VCTRL lands on VZ. The CML dividers'
    outputs start unbalanced (a symmetric CML divider can sit balanced and never toggle)."""
    lines = [f".include \"{TOP}\"", f".include \"{ROOT / 'bench' / 'link_load.spice'}\""]
    lines += controls(band, trim, pump)
    lines.append(ref_source(ref_edges) if ref_edges else "vref ref 0 0")
    lines += [
        "xpll ref fb pd vcoen pumpen clamp csel0 csel1 b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 ck4p ck4n vdd 0 keelo_pll",
        "xload ck4p ck4n link_load",
        f"ikick xpll.vcop xpll.vcon {KICK}",
        f".ic v(xpll.vctrl)={vset + dvc:.6f} v(xpll.xlpf.vz)={vset:.6f}",
        ".ic v(xpll.a4p)={vdd-0.15} v(xpll.a4n)={vdd-0.45} v(xpll.b2p)={vdd-0.15} v(xpll.b2n)={vdd-0.45}",
        "* the divider's power-up state, the div bench's s0 (every state node low), held through the operating",
        "* point: a dynamic divider has no DC state of its own, and without it gmin and source stepping failed",
        "* at tt and ss",
        ".ic v(xpll.xdiv.s)=0 v(xpll.xdiv.z0)=0 v(xpll.xdiv.z1)=0 v(xpll.xdiv.z2)=0",
        ".ic v(xpll.xdiv.l1b)=0 v(xpll.xdiv.swb)=0 v(xpll.xdiv.lm0)=0 v(xpll.xdiv.lm1)=0",
    ]
    lines += [f".ic v(xpll.{node})={value:.6f}" for node, value in ic.items()]
    return lines


def pre_run(name, band, vset, trim, ic, dvc):
    """The whole PLL, pump off, T_PRE from the preset: frequency and swing from T_SWING, FB's edges, and
    VCTRL - VZ averaged over two windows (W1 early, W2 = [T_SWING, T_PRE])."""
    lines = pll_deck(band, vset, trim, 0, [], ic, dvc)
    lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1p {T_PRE:.4e} 0 {TSTEP_MAX}",
              f"wrdata {name}.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon)",
              "let p_vd = v(xpll.vcop) - v(xpll.vcon)", "let p_dv = v(xpll.vctrl) - v(xpll.xlpf.vz)",
              f"meas tran p_pk max p_vd from={T_SWING:.4e}",
              f"meas tran p_d1 avg p_dv from={W1[0]:.4e} to={W1[1]:.4e}",
              f"meas tran p_d2 avg p_dv from={T_SWING:.4e} to={T_PRE:.4e}",
              f"meas tran p_chk avg v(xpll.xcp.{PUMP_CHECK}) from={T_SWING:.4e} to={T_PRE:.4e}", ".endc"]
    log = ngspice(name, "\n".join(lines))
    got = values(log, r"p_\w+")
    if any(k not in got for k in ("p_pk", "p_d1", "p_d2", "p_chk")):
        fail(f"{name}: a measure failed (see {name}.log)")
    pk = got["p_pk"]
    if 2 * pk < 0.3:
        fail(f"{name}: tank swing {2 * pk * 1e3:.0f} mVppd, under 300 mV")
    f = check_freq(freq_window(DIR / f"{name}.dat", 3, T_SWING, T_PRE), name)
    fb = [float(x) for x in run_meas(["edges", str(DIR / f"{name}.dat"), "--col", "2", "--vth", str(VMID)]).split()]
    if not fb:
        fail(f"{name}: the divider gave no edge in {T_PRE * 1e9:.0f} ns with the pump off")
    # FB's own rise (10 to 90 %) at the PFD's input, for the settling run's FB
    lo = [float(x) for x in run_meas(["edges", str(DIR / f"{name}.dat"), "--col", "2", "--vth", str(0.1 * VDD)]).split()]
    hi = [float(x) for x in run_meas(["edges", str(DIR / f"{name}.dat"), "--col", "2", "--vth", str(0.9 * VDD)]).split()]
    rises = sorted(h - max(x for x in lo if x < h) for h in hi if any(x < h for x in lo))
    rises = [r for r in rises if r < 1e-9]
    if not rises:
        fail(f"{name}: no whole FB edge")
    PRE_CHECK[name] = got["p_chk"]
    return f, fb, got["p_d1"], got["p_d2"], rises[len(rises) // 2]


PRE_CHECK = {}     # the pump's PUMP_CHECK node in each pre run, for the settling run's check


def presets(states, vset, pump_state):
    """.ic presets of the whole PLL at C1 = vset: the oscillator's slow nodes on the parabola through the
    three settled states, the tank at its running common mode, and the pump's state."""
    state = state_at(states, vset)
    ic = {f"xvco.{n}": v for n, v in state.items() if not n.startswith("__")}
    ic.update({"vcop": state["__cm"], "vcon": state["__cm"]})
    ic.update({f"xcp.{n}": v for n, v in pump_state.items()})
    return ic


def preset_runs(band, vlock, trim, kvco, states):
    """The whole PLL, pump off, from the oscillator's settled presets at the preset VCTRL. Between runs C1
    (VZ) moves until the whole PLL runs within F_TOL of 8.0 GHz, and VCTRL's start moves by the measured
    jump until it stays within DV_TOL of VZ. C1's first move takes the calibration's Kvco; each later one
    the secant through the last two runs (the whole PLL's own slope, checked within x0.5 to x2 of the
    calibration's), since the curve bends between the calibration's points (kvco_lock). Returns the
    preset, VCTRL's start offset, the frequency with VCTRL on VZ and FB's rise time."""
    vset, dvc, runs, slope = vlock, 0.0, [], kvco
    for k in range(PRE_RUNS):
        f, fb_edges, d1, d2, fb_rise = pre_run(f"pre{k}", band, vset, trim, presets(states, vset, pump_op(trim, vset)), dvc)
        f_eff = f - slope * d2          # the frequency with VCTRL on VZ
        print(f"pre{k}_vz_v = {vset:.5f}")
        print(f"pre{k}_dvc_mv = {dvc * 1e3:.2f}")
        print(f"pre{k}_f_ghz = {f / 1e9:.5f}")
        print(f"pre{k}_vctrl_off_mv = {d1 * 1e3:.2f} {d2 * 1e3:.2f}")
        if runs and abs(vset - runs[-1][0]) > 0.002:
            k_pll = (f_eff - runs[-1][1]) / (vset - runs[-1][0])
            print(f"pre{k}_kvco_mhzv = {k_pll / 1e6:.2f}")
            if not 0.5 * kvco <= k_pll <= 2 * kvco:
                fail(f"Kvco in the whole PLL {k_pll / 1e6:.1f} MHz/V, outside x0.5 to x2 of the calibration's "
                     f"{kvco / 1e6:.1f} MHz/V")
            slope = k_pll
        runs.append((vset, f_eff))
        settled, on_target = abs(d2) <= DV_TOL, abs(f - F_TARGET) <= F_TOL
        if settled and on_target:
            return vset, dvc, f_eff, fb_rise
        if not settled:
            dvc -= vctrl_jump(d1, d2)
        if not on_target:
            vset += (F_TARGET - f_eff) / slope
        if not 0.30 <= vset <= VDD - 0.30:
            fail(f"the preset {vset:.3f} V left the control window")
    fail(f"the whole PLL did not start settled within {F_TOL / 1e6:.1f} MHz of 8.0 GHz in {PRE_RUNS} runs "
         f"(last: {(f - F_TARGET) / 1e6:.2f} MHz off, VCTRL {d2 * 1e3:.2f} mV off VZ)")


def pump_op(trim, vctrl):
    """The pump's follower state (PUMP_SLOW: VDUM, A1X, A1Z) at its operating point with VCTRL at vctrl and
    the pump off (EN = 0, UP and DN idle), as in the pre runs: the real bias and pump, VCTRL on a source, .op.
    The pre runs preset these nodes, so that the follower starts where VCTRL lands after the varactors' jump
    and not at the deck's own operating point, dvc lower: A1 chasing that jump moved VCTRL by up to 1.8 mV
    over 30 ns at tt (the pump of the design review's S-1 fix, whose A1 drives 384 uA), more than DV_TOL.
    The whole PLL's own operating point at VCTRL = vctrl gives the same three values to 1 uV (tt, scratch)."""
    lines = controls(0, trim, 0) + [
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", f"vctl vctrl 0 {vctrl:.6f}",
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "rl1 ibvco 0 8k", "rl2 ibda 0 8k", "rl3 ibdb 0 8k", "rl4 ibdrv 0 4k",
        "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 pumpen clamp csel0 csel1 vdd 0 cp",
        ".control", "op", *(f"print v(xcp.{n})" for n in PUMP_SLOW), ".endc"]
    log = ngspice("pump_op", "\n".join(lines))
    got = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^v\(xcp\.(\w+)\)\s*=\s*(\S+)", log)}
    if any(n not in got for n in PUMP_SLOW):
        fail("pump_op: the pump's operating point printed no follower state (see pump_op.log)")
    return {n: got[n] for n in PUMP_SLOW}


def vctrl_jump(d1, d2):
    """VCTRL's jump off VZ at the start, from its mean in W1 and W2 on an exponential decay."""
    t1, t2 = sum(W1) / 2, (T_SWING + T_PRE) / 2
    tau = 13e-9
    if d1 * d2 > 0 and abs(d1) > abs(d2):
        tau = min(50e-9, max(2e-9, (t2 - t1) / math.log(d1 / d2)))
    return d1 * math.exp(t1 / tau)


def settle(band, trim, fit, vset, shift, fb_rise):
    """Run 1 of the two-run form (DR-7): the settling run. Bias, PFD, pump and filter on transistors; the
    oscillator and the dividers behavioural, fitted at this corner: f(VCTRL) is the parabola through the
    three settled points of this corner's oscillator, shifted by the offset measured in the whole PLL (so
    that it locks at vset), and the dividers are the excess phase of FB, d(phex)/dt = f(VCTRL)/N - fref.
    REF is the main run's PWL clock with its stated 40 ps edge, FB one with the divider's own rise measured
    in the pre runs, as in the transistor run (the PFD's balance moves with the input edge: design review,
    L-2). The run starts settled (settle_start_lines, above S_HOLD): the balance found with VCTRL held,
    then the free loop from that state; a 200 ps step on REF at S_STEP, then S_END - S_STEP to settle.
    Numerics: SETTLE_OPTS, SETTLE_COMB, SETTLE_TMAX above. settle_scatter_ps (settle_scatter) and the
    start's figures (settle_start_check) are printed. The NCYC cycles before the step give the transistor
    run's start: the balance REF - FB that the loop holds (their mean) and the settled value of every slow
    node of the pump (mean over those cycles). settle_spe_ps and settle_lock_err_ps are keelo_meas's figures
    of the run's last NCYC cycles, the step's tail (still moving 0.02 to 0.04 ps a cycle 1.2 us after it)."""
    a, b, c = fit
    c += shift
    # FB: tanh(sin(x) / k) rises 10 to 90 % in k x 1.0986 / (pi fref), here in fb_rise
    # REF's rising edges, 200 ps earlier from the step on (as the main run's REF after its step)
    ref_edges, n = [], 1
    while (n - 0.25) / FREF <= S_END + ADV:
        t = (n - 0.25) / FREF
        ref_edges.append(t if t <= S_STEP else t - ADV)
        n += 1
    comb, level = ["0 0"], 0
    for t in ref_edges:
        for o in SETTLE_COMB:
            level = 1 - level
            comb.append(f"{t + o * 1e-12:.6e} {level}")
    k_fb = fb_rise * 3.14159265 * FREF / 1.0986
    t0 = S_STEP - NCYC / FREF      # the NCYC cycles before the step: the settled lock
    # the halt (SETTLE_HALT): at REF's first corner after the step time, already a breakpoint of the deck
    t_halt = f"{max(t for t in ref_edges if t <= S_STEP) + 0.5 / FREF - EDGE / 2:.6e}"
    vlock = settle_vlock(fit, shift, vset)
    port_lines, w = osc_port(vset)     # the oscillator's VCTRL port (T-1): its charge and its lag
    lines = controls(band, trim, 1e-12)
    lines += [
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "rl1 ibvco 0 8k", "rl2 ibda 0 8k", "rl3 ibdb 0 8k", "rl4 ibdrv 0 4k",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vcp ibcp t0 t1 t2 t3 pumpen clamp csel0 csel1 vdd 0 cp",
        "vam vcp vctrl 0",     # the pump's output current, for the settled start's phase loop (settle_start_lines)
        "xlpf vctrl 0 lpf",
        "* behavioural oscillator and dividers, fitted at this corner",
        *port_lines,
        f"bph 0 phex i = ({a:.6e}*{w}*{w}+{b:.6e}*{w}+{c:.6e})/{NDIV} - {FREF:.6e}",
        "cph phex 0 1",
        f"bfb fb 0 v = {{vdd}}*0.5*(1+tanh(sin(2*pi*({FREF:.6e}*time+v(phex)+0.25))/{k_fb:.4f}))",
        settle_ref(ref_edges),
        "* breakpoints only (no load on the circuit): the step is cut about each REF edge",
        "vcomb comb 0 pwl(" + " ".join(comb) + ")", "rcomb comb 0 1meg",
        SETTLE_OPTS,
        *settle_start_lines(vlock, trim),
        f".tran 10p {S_END:.4e} 0 {SETTLE_TMAX}",
        ".control", OPTRAN, "set wr_singlescale", "set wr_vecnames",
        # the halt after the pre-step cycles (SETTLE_HALT): the transistor run's start, written for the main thread
        f"stop when time > {t_halt}", "run",
        "wrdata settle_pre.dat v(ref) v(fb) v(vctrl)",
        f"meas tran h_vz avg v(xlpf.vz) from={t0:.4e} to={S_STEP:.4e}",
        *(f"meas tran h_n{j} avg v(xcp.{n}) from={t0:.4e} to={S_STEP:.4e}" for j, n in enumerate(PUMP_SLOW)),
        f"meas tran h_chk avg v(xcp.{PUMP_CHECK}) from={t0:.4e} to={S_STEP:.4e}",
        f"print h_vz {' '.join(f'h_n{j}' for j in range(len(PUMP_SLOW)))} h_chk > settle_pre.txt",
        "delete all", "resume",
        "wrdata settle.dat v(ref) v(fb) v(vctrl)",
        f"meas tran s_vz avg v(xlpf.vz) from={t0:.4e} to={S_STEP:.4e}",
        *(f"meas tran s_n{j} avg v(xcp.{n}) from={t0:.4e} to={S_STEP:.4e}" for j, n in enumerate(PUMP_SLOW)),
        f"meas tran s_chk avg v(xcp.{PUMP_CHECK}) from={t0:.4e} to={S_STEP:.4e}",
        ".endc",
    ]
    for f in ("settle_pre.txt", "settle_pre.dat"):
        (DIR / f).unlink(missing_ok=True)
    side = ThreadPoolExecutor(1)
    run = side.submit(ngspice, "settle", "\n".join(lines))
    side.shutdown(wait=False)
    # the halt: every figure of the NCYC cycles before the step, while the run goes on with the step
    want = ["h_vz", "h_chk"] + [f"h_n{j}" for j in range(len(PUMP_SLOW))]
    got = {}
    while True:
        done = run.done()          # read before the file: a run that ended has written all it will
        txt = DIR / "settle_pre.txt"
        got = values(txt.read_text(), r"h_\w+") if txt.exists() else {}
        if all(k in got for k in want):
            break
        if done:
            run.result()           # an ngspice failure fails the bench here
            fail("settle: the run ended without its halt after the step's pre-step cycles (settle_pre.txt)")
        time.sleep(1)
    run_meas(["phase", str(DIR / "settle_pre.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
              "--traj", str(DIR / "settle_pre_traj.csv")])
    _, _, pre, _ = settle_start_figures(DIR / "settle_pre_traj.csv")
    held = {"pre": pre, "vz": got["h_vz"], "chk": got["h_chk"],
            "pump": {n: got[f"h_n{j}"] for j, n in enumerate(PUMP_SLOW)}}
    settle_checks(held["chk"], held["vz"], vset)
    return held["pre"], held["pump"], (run, held, vset, vlock)


def settle_finish(pending):
    """The settling run's figures once it has run to S_END (settle's docstring): those of the NCYC cycles
    before the step again from the whole run, which must equal the halt's (the transistor run started from
    them), the step's tail, settle_scatter_ps and the start's figures."""
    run, held, vset, vlock = pending
    log = run.result()
    got = values(log, r"s_\w+")
    if "s_vz" not in got or "s_chk" not in got or any(f"s_n{j}" not in got for j in range(len(PUMP_SLOW))):
        fail("settle: a measure failed (see settle.log)")
    out = run_meas(["phase", str(DIR / "settle.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
                    "--traj", str(DIR / "settle_traj.csv")])
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
        print(f"settle_{name.strip()} = {value.strip()}")
    print(f"settle_scatter_ps = {settle_scatter(DIR / 'settle_traj.csv'):.3f}")
    pre = settle_start_check(DIR / "settle_traj.csv", vset, vlock)
    print(f"settle_vz_v = {got['s_vz']:.5f}")
    print(f"settle_{PUMP_CHECK}_v = {got['s_chk']:.5f}")
    settle_checks(got["s_chk"], got["s_vz"], vset)
    # the transistor run's start (the halt's) against the whole run's own pre-step figures
    moved = [abs(pre - held["pre"]) > 1e-15, abs(got["s_vz"] - held["vz"]) > 1e-6, abs(got["s_chk"] - held["chk"]) > 1e-6]
    moved += [abs(got[f"s_n{j}"] - held["pump"][n]) > 1e-6 for j, n in enumerate(PUMP_SLOW)]
    print(f"settle_halt_pre_diff_ps = {(pre - held['pre']) * 1e12:.4f}")
    if any(moved):
        fail(f"settle: the figures before the step at the halt (REF - FB {held['pre'] * 1e12:.4f} ps) differ from "
             f"the whole run's ({pre * 1e12:.4f} ps): the transistor run's start is not the settling run's")


def settle_checks(chk, vz, vset):
    """The settled lock's own checks: the pump's PUMP_CHECK node against the whole PLL's operating point,
    and C1 at the preset."""
    pre = list(PRE_CHECK.values())[-1]
    print(f"pre_{PUMP_CHECK}_v = {pre:.5f}")
    if abs(chk - pre) > 0.005:
        fail(f"settle: the pump's {PUMP_CHECK} settled at {chk:.4f} V in lock against {pre:.4f} V at the "
             f"whole PLL's operating point: it is a slow node to preset")
    if abs(vz - vset) > 0.005:
        fail(f"settle: C1 settled at {vz:.4f} V, not at the preset {vset:.4f} V: the run is not in lock there")


def settle_vlock(fit, shift, vset):
    """The behavioural oscillator's lock voltage: where its curve (the parabola, shifted) gives 8.0 GHz. The
    curve gives the whole PLL's measured frequency at vset, within F_TOL of 8.0 GHz, so the free loop holds
    VCTRL up to about 1 mV off vset; starting there would leave a frequency error for the loop to remove."""
    a, b, c = fit
    v = solve_fit((a, b, c + shift), F_TARGET, vset)
    if abs(v - vset) > 0.005 or abs(a * v * v + b * v + c + shift - F_TARGET) > 1e3:
        fail(f"settle: the behavioural curve gives 8.0 GHz at {v:.5f} V, not near the preset {vset:.5f} V")
    return v


def settle_ref(ref_edges):
    """REF for the settling run: ref_source's clock, but high from t = 0 to its first fall at 1 ns (the
    clock's high half before its first listed edge), so that the run starts with REF and FB both high."""
    src = ref_source(ref_edges)
    head = "vref ref 0 pwl(0 0 "
    if not src.startswith(head) or ref_edges[0] - EDGE / 2 <= 0.25 / FREF + EDGE / 2:
        fail("settle: REF's PWL does not start as expected")
    return (f"vref ref 0 pwl(0 {VDD} {0.25 / FREF - EDGE / 2:.6e} {VDD} {0.25 / FREF + EDGE / 2:.6e} 0 "
            + src[len(head):])


def settle_start_lines(vlock, trim):
    """The settled start (constants above S_HOLD): the PFD's latches preset reset and disarmed (both inputs
    high at t = 0), VCTRL and C1 at the lock voltage, and until S_HOLD C1 held there while FB's phase
    follows the pump's net charge a cycle: the pump's output current (vam, in series with its output) is
    integrated on QN, and once a cycle, in a 300 ps window 1 ns before REF's edge (the PFD idle), v(phex)
    moves by S_BAL_GAIN x fref / Icp (the trim's nominal) a coulomb that QN gained since the last window
    (QS follows QN in the windows): REF - FB = v(phex) / fref moves only between pulses, so FB's edges
    carry no share of the charge of their own cycle. The sign is the loop's own (charge into VCTRL raises
    f). The oscillator's own d(phex)/dt is zero there: VCTRL sits at the curve's 8.0 GHz."""
    icp = IUNIT * (8 + trim)
    k = S_BAL_GAIN * FREF / icp            # cycles of phex a coulomb
    gs = 1 / 30e-12                        # QS follows QN with 30 ps in the 300 ps window
    w = 300e-12
    return [
        "* settled start (T-3): the PFD's latches as between pulses with REF and FB high (reset, disarmed)",
        ".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.xu)=0 v(xpfd.xd)=0",
        f".ic v(vctrl)={vlock:.6f} v(xlpf.vz)={vlock:.6f} v(phex)=0 v(qn)=0 v(qs)=0",
        f"* C1 held at the lock voltage until {S_HOLD * 1e9:.0f} ns; FB's phase follows the pump's net charge a cycle",
        f"vshold shold 0 pwl(0 1 {S_HOLD:.6e} 1 {S_HOLD + 100e-12:.6e} 0)",
        f"bhold xlpf.vz 0 i = {S_HOLD_G:.4g}*v(shold)*(v(xlpf.vz)-{vlock:.6f})",
        "bq 0 qn i = v(shold)*i(vam)", "cq qn 0 1e-15",           # v(qn): fC
        # the windows: 1 ns before each REF edge until one past the hold's end (a PWL: no breakpoints after it)
        "vsamp samp 0 pwl(0 0 " + " ".join(
            f"{(k + 0.5) / FREF - w / 2:.6e} 0 {(k + 0.5) / FREF - w / 2 + 10e-12:.6e} 1 "
            f"{(k + 0.5) / FREF + w / 2 - 10e-12:.6e} 1 {(k + 0.5) / FREF + w / 2:.6e} 0"
            for k in range(round(S_HOLD * FREF + 0.5) + 1)) + ")",
        f"bqs 0 qs i = {gs * 1e-15:.6e}*v(samp)*(v(qn)-v(qs))", "cqs qs 0 1e-15",
        f"bbal 0 phex i = {k * 1e-15 * gs:.6e}*v(samp)*(v(qn)-v(qs))",
    ]


def settle_start_figures(traj):
    """settle_start_check's figures from a trajectory: the balance and its drift a cycle (the hold's last
    S_BAL_CYC cycles), the mean and drift of the NCYC cycles before the step (s, s a cycle)."""
    rows = [line.split(",") for line in Path(traj).read_text().splitlines()[1:] if line.strip()]
    te = [(float(t), float(x) * 1e-12) for t, x in rows]

    def window(t1, n):
        w = [(t, x) for t, x in te if t < t1][-n:]
        if len(w) < n or w[0][0] < t1 - (n + 0.5) / FREF:
            fail(f"settle: {len(w)} REF edges in the {n} cycles before {t1 * 1e9:.1f} ns")
        mean = sum(x for _, x in w) / n
        tm = sum(t for t, _ in w) / n
        slope = sum((t - tm) * (x - mean) for t, x in w) / sum((t - tm) ** 2 for t, _ in w)
        return mean, slope / FREF           # s, and s a cycle
    return (*window(S_HOLD, S_BAL_CYC), *window(S_STEP, NCYC))


def settle_start_check(traj, vset, vlock):
    """The settled start's figures from the settling run's trajectory (REF - FB at each REF edge):
    settle_bal_ps, the balance: the mean of the hold's last S_BAL_CYC cycles, and settle_bal_drift_ps, its
    drift a cycle there (the slope of a straight line through them); settle_pre_ps and settle_drift_ps, the
    same over the NCYC cycles before the step (the free loop); settle_start_ps = settle_pre_ps -
    settle_bal_ps. The balance is the pump's zero-lead balance that the run holds: REF - FB at which the
    transistor PFD and pump put no net charge a cycle into VCTRL at the lock voltage, their slow nodes
    settled in the switching. The bench fails when |settle_start_ps| exceeds S_START_MAX or either drift
    S_DRIFT_MAX. Returns the pre-step mean (s): the balance that the loop holds."""
    bal, bal_drift, pre, drift = settle_start_figures(traj)
    print(f"settle_vlock_v = {vlock:.6f}")
    print(f"settle_vlock_off_mv = {(vlock - vset) * 1e3:.3f}")
    print(f"settle_bal_ps = {bal * 1e12:.3f}")
    print(f"settle_bal_drift_ps = {bal_drift * 1e12:.4f}")
    print(f"settle_pre_ps = {pre * 1e12:.3f}")
    print(f"settle_drift_ps = {drift * 1e12:.4f}")
    print(f"settle_start_ps = {(pre - bal) * 1e12:.3f}")
    if abs(pre - bal) > S_START_MAX:
        fail(f"settle: the {NCYC} cycles before the step hold {pre * 1e12:.2f} ps against the balance "
             f"{bal * 1e12:.2f} ps: the step is not taken from the balance")
    if abs(drift) > S_DRIFT_MAX or abs(bal_drift) > S_DRIFT_MAX:
        fail(f"settle: REF - FB drifts {drift * 1e12:.3f} ps a cycle before the step ({bal_drift * 1e12:.3f} at the "
             f"end of the hold), more than {S_DRIFT_MAX * 1e12:.1f}: the step is not taken settled")
    return pre


# The settling run's behavioural oscillator gets the real one's VCTRL port (design review T-1; measured at the
# preset by kvco_at's deck with blockfit's port_fit, as the model bench's osc_port deck at VDD/2): its charge on VCTRL, a capacitor
# beside the filter, and the frequency's lag behind VCTRL, f = f(w) with w = vc - a (vc - x), x following vc
# through an RC of time constant tau (buffered by a B source, so it loads nothing): the model's law
# (model/loop.hpp).
def osc_port(vset):
    """The port's lines for the settling run, and the expression of w, the varactors' control."""
    if "port" not in BLOCKS:
        fail("settle: no oscillator VCTRL port measured at the preset (kvco_at first)")
    c, share, tau = BLOCKS["port"]
    print(f"settle_osc_port_c_pf = {c * 1e12:.4f}")
    print(f"settle_osc_lag_share = {share:.4f}")
    print(f"settle_osc_lag_ns = {tau * 1e9:.3f}")
    lines = ["* the oscillator's VCTRL port: its charge, and the lagged control x (a B-source buffer into 1 kohm, C)",
             f"coport vctrl 0 {c:.5e}",
             "boxin oxin 0 v = v(vctrl)", "roxl oxin oxlag 1k", f"coxl oxlag 0 {max(tau, 1e-15) / 1e3:.5e}",
             f".ic v(oxlag)={vset:.5f}"]
    return lines, f"(v(vctrl)-{share:.6e}*(v(vctrl)-v(oxlag)))"


def settle_scatter(traj, t_step=S_STEP, ncyc=NCYC):
    """settle_scatter_ps: the settling run's cycle-to-cycle scatter in lock (design review, S-7). Of the last
    ncyc + 2 REF edges before the step, the ncyc inner ones: the largest deviation of a cycle's REF - FB
    from the mean of its two neighbours. A loop still drifting slowly toward its balance moves each cycle
    by nearly the mean of its neighbours, so this reads the scatter and not the drift."""
    rows = [line.split(",") for line in Path(traj).read_text().splitlines()[1:] if line.strip()]
    e = [float(x) for t, x in rows if float(t) < t_step]
    if len(e) < ncyc + 2:
        fail(f"settle: {len(e)} REF edges before the step, {ncyc + 2} needed for settle_scatter_ps")
    e = e[-(ncyc + 2):]
    return max(abs(e[k] - 0.5 * (e[k - 1] + e[k + 1])) for k in range(1, ncyc + 1))


def model_compare(band, trim, fit, shift, vset):
    """The loop model against the settling run (DR-8, row model_match): the same band, trim, VCTRL and
    200 ps step. The parameter file is model_cal's, carried through line by line (every item the extract
    wrote, whatever keelo_model reads, is kept) but for the oscillator: every osc line becomes the settling
    run's own fitted curve on the one band. C2 (the filter and the pump on VCTRL) is carried through as the
    extract measured it, and the oscillator's VCTRL port (osc_port: its charge beside C2 and the frequency's
    lag behind VCTRL) is kvco_at's, measured at the preset, which the settling run's behavioural oscillator
    has too (osc_port above): both sides see one filter and one port (design review T-1).
    The pump (every code at VMID, codes 0, 4 and 15 over VCTRL, interpolated in the code by the model as in
    the model bench), the PFD, the divider, R1, C1 and C2 are thus the figures of this run's one extract(),
    and the port that of its one kvco_lock deck, each measured once."""
    if "params" not in BLOCKS:
        fail("model: model_compare needs the block figures of model_cal() (calibrate() first)")
    build_model()
    blocks = blockfit.read_params(BLOCKS["params"])
    if "port" not in BLOCKS:
        fail("model: no oscillator VCTRL port measured at the preset (kvco_at first)")
    c_port, share, tau = BLOCKS["port"]
    a, b, c0 = fit
    lines = ["# Keelo loop model parameters for the loop bench's comparison (bench/loop.py, model_compare):",
             f"# model_cal's extract() ({BLOCKS['params']}) carried through, but for its osc lines (here the",
             "# settling run's behavioural curve on one band: the parabola through three settled points, shifted",
             "# by the whole PLL's offset); c2 as measured, and osc_port (the oscillator's VCTRL port) from the",
             "# loop bench's kvco_lock deck at the preset (bench/loop.py, kvco_at)."]
    replaced = 0
    for line in BLOCKS["params"].read_text().splitlines():
        key = (line.split("#")[0].split() or [""])[0]
        if key in ("osc", "osc_lock", "osc_port"):     # the oscillator is the settling run's, its port kvco_at's
            lines.append("# replaced: " + line)
            replaced += 1
            continue
        lines.append(line)
    if not replaced:
        fail(f"model: {BLOCKS['params']} has no osc line to replace")
    lines.append(f"osc_port {c_port:.5e} {share:.5f} {tau:.4e}")
    for k in range(1, 12):
        v = 0.1 * k
        lines.append(f"osc {band} {v:.4f} {a * v * v + b * v + c0 + shift:.6e} 0")
    if all(abs(0.1 * k - VMID) > 1e-3 for k in range(1, 12)):
        lines.append(f"osc {band} {VMID:.4f} {a * VMID * VMID + b * VMID + c0 + shift:.6e} 0")
    params = DIR / "model_loop_params.txt"
    params.write_text("\n".join(lines) + "\n")
    cmd = [str(MODEL), "--params", str(params), "--ref", repr(FREF), "--p", str(P_WORD),
           "--locked", f"{band},{trim},{vset:.6f}", "--step", f"{ADV:.4e}", "--t-step", f"{S_STEP:.6e}",
           "--t-end", f"{S_END:.6e}", "--against", str(DIR / "settle_traj.csv"), "--trace", str(DIR / "model_traj.txt")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (DIR / "model_compare.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"model: keelo_model failed: {r.stderr.strip()}")
    got = values(r.stdout, r"\w+")
    need = ("model_err_pct", "step_undershoot_pct", "step_t_under_us", "step_t_settle_us", "ref_undershoot_pct",
            "ref_t_under_us", "ref_t_settle_us", "icp_ua", "kvco_mhz_per_v")
    if any(k not in got for k in need):
        fail(f"model: keelo_model printed no {[k for k in need if k not in got]}")
    for k in need[1:]:
        name = k.replace("step_", "model_step_").replace("ref_", "settle_step_")
        if k in ("icp_ua", "kvco_mhz_per_v"):
            name = "model_" + k
        print(f"{name} = {got[k]:.6g}")
    print(f"model_c2_pf = {blocks['c2'] * 1e12:.4f}")
    print(f"model_osc_port_c_pf = {c_port * 1e12:.4f}")
    print(f"model_c_vctrl_pf = {(blocks['c2'] + c_port) * 1e12:.4f}")
    print(f"model_osc_lag_share = {share:.4f}")
    print(f"model_osc_lag_ns = {tau * 1e9:.3f}")
    print(f"model_err_pct = {got['model_err_pct']:.4g}")
    print("note: model_err_pct: keelo_model --locked against the settling run (run 1), the same 200 ps step")


def main():
    sys.stdout.reconfigure(line_buffering=True)    # each figure reaches the log as it is made
    if not MEAS.exists():
        fail(f"{MEAS} is missing; run make meas first")
    band, vlock, trim, kvco, fit, states = calibrate()

    vset, dvc, f_eff, fb_rise = preset_runs(band, vlock, trim, kvco, states)
    shift = f_eff - (fit[0] * vset * vset + fit[1] * vset + fit[2])
    print(f"preset_vctrl_v = {vset:.5f}")
    print(f"pll_offset_mhz = {shift / 1e6:.3f}")
    # The behavioural curve of the settling run and of the model's comparison, turned about the preset to
    # the oscillator's own slope there (kvco_at; design review T-1)
    print(f"kvco_parabola_at_preset_mhzv = {(2 * fit[0] * vset + fit[1]) / 1e6:.2f}")
    kvco_lock = kvco_at(band, vset, states)
    fit = turn_fit(fit, vset, kvco_lock)
    # The model's oscillator gain at 8.0 GHz (model_cal's cold start) against the oscillator's own slope where
    # the transistor loop locks (design review of the fourth landing, U-1; row model_kvco)
    print(f"model_kvco_err_pct = {100 * (BLOCKS['kvco_model'] - kvco_lock) / kvco_lock:.3f}")

    # Run 1: settling with the behavioural oscillator and dividers fitted at this corner; in lock at vset
    # it gives the transistor PFD and pump's balance and the pump's settled state.
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    # The settling run halts after the NCYC cycles before its step (SETTLE_HALT) and goes on with the step
    # beside the transistor runs, which start from what the halt gives (CI's time)
    spe, pump_state, pending = settle(band, trim, fit, vset, shift, fb_rise)

    # The transistor run's own start: the last pre run's presets with the pump's settled state added.
    ic = presets(states, vset, pump_state)
    f, fb_edges, d1, d2, _ = pre_run("pre_main", band, vset, trim, ic, dvc)
    print(f"pre_main_f_ghz = {f / 1e9:.5f}")
    print(f"pre_main_vctrl_off_mv = {d1 * 1e3:.2f} {d2 * 1e3:.2f}")
    if abs(f - F_TARGET) > F_TOL or abs(d2) > DV_TOL:
        fail(f"with the pump's settled state the whole PLL started {(f - F_TARGET) / 1e6:.2f} MHz off 8.0 GHz, "
             f"VCTRL {d2 * 1e3:.2f} mV off VZ")

    # Run 2: the whole loop on transistors, started in lock: the last pre run's start, REF laid at the
    # balance offset after the divider's edges, the pump on at T_PRE, 16 cycles judged from T_LOCK0,
    # then the step.
    ref_edges, t_step, t_end = ref_schedule(fb_edges[-1] + spe, T_AFTER)
    print(f"main_t_step_ns = {t_step * 1e9:.4f}")
    lines = pll_deck(band, vset, trim, T_PRE, ref_edges, ic, dvc)
    lines += [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.4e} 0 {TSTEP_MAX}",
              "wrdata loop.dat v(ref) v(fb) v(xpll.vcop)-v(xpll.vcon) v(xpll.up) v(xpll.dn) i(vdd)", ".endc"]
    ngspice("main", "\n".join(lines))
    out = run_meas(["loop", str(DIR / "loop.dat"), "--ncyc", str(NCYC), "--vdd", str(VDD),
                    "--tstep", f"{t_step:.6e}", "--lead", "--traj", str(DIR / "loop_traj.csv")])
    print(out.strip())
    # the settling run's step and the model's comparison with it
    settle_finish(pending)
    model_compare(band, trim, fit, shift, vset)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)    # every ngspice run, the model and keelo_meas, reaped
    print(f"run_total_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print("note: lock_err_ps, ratio and power_mw: the transistor run, 16 cycles in lock before the step; "
          "sign: its first pump pulse after the 200 ps step; settle_*: the settling run (DR-7 two-run form)")


if __name__ == "__main__":
    try:
        main()
    finally:
        for _proc in list(RUNNING):     # a failure while the settling run goes on ends it
            _proc.kill()
