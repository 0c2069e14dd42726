#!/usr/bin/env python3
"""Keelo block figures at one corner for the loop model (the first stage of the `model` bench).

extract() runs the block decks through the corner's header and the cells' netlist (as bench/loop.py
composes its decks), at most `jobs` ngspice processes at once, and writes the model's parameters to
OUTDIR/model_params.txt (plain text, '#' comments, one item a line):

    vdd <V>
    osc <band> <vctrl_V> <f_Hz> <swing_mVppd>   settled oscillator point
    pump <T> <vctrl_V> <iup_A> <idn_A>          pump output current, UP alone on / DN alone on
    clamp <csel> <level_V>                      settled clamp level, csel 0 (00), 1 (01), 2 (10)
    clamp_tau <s>                               the clamp buffer's settling of VCTRL after 01 -> 00, fitted
    clamp_couple <1>                            the clamp's give g: once the buffer has settled, VCTRL -
                                                level = g (level - v1) while C1 follows VCTRL through R1
                                                (least squares over 0.3 to 1.5 us after 01 -> 00, the clamp
                                                deck's own run); the model's clamp law, checked against that
                                                run's VCTRL (clamp_check), is stated beside it
    osc_start <s>                               the oscillator's dead time after its enable: no cycle
    osc_settle_en <tau_s> <df_Hz>               then f = f(band, VCTRL) + df exp(-t / tau) (deck osc_settle:
                                                tau and df fitted to the frequency, osc_start from the cycles
                                                lost by the band switch, so the law keeps the deck's count)
    osc_settle_sw <tau_s>                       after a band switch the frequency moves from the old band's
                                                to the new one's with tau (the first order with the deck's
                                                lost cycles; 0: at once); the law's misfit is stated beside
    pfd_ton <s>  pfd_gain <1>  pfd_deadzone <s>
    div_delay <s>                               CLK (2 GHz) rise to OUT rise, P = 8
    r1 <ohm>  c1 <F>  c2 <F>                    loop filter; c2: everything on VCTRL but C1 and the oscillator
    osc_port <c_F> <share> <tau_s>              the running oscillator's VCTRL port (design review T-1): its
                                                charge a volt c (beside c2 on VCTRL), and the frequency's lag
                                                behind VCTRL, df = dV kvco (1 - share exp(-t / tau))
    osc_lock <band> <vctrl_V> <f_Hz> <kvco_Hz/V>  (lock_points, run by the model bench after a first model run)
                                                the oscillator at a target's lock point: its frequency and its
                                                local slope (design review U-1); lock_points also writes the
                                                osc_port item of 8.0 GHz's lock point

The decks (each written to OUTDIR with its log):
  bias_op          the bias block, every output into its block's input diode, .op: the mirror gate PG.
  osc_b<BB>_v<mV>  bias + vco + coil + cmldiv2 A (the tank's only load), as bench/vco.sp: the tank at its
                   running common mode and the tail node at its running value (.ic, from a settled point
                   before it), a 4 mA x 100 ps kick, 20 ns wait, two 6 ns windows (39 periods each). The
                   first point (band 7, VDD/2) starts from the corner's values of bench/vco.sp and waits
                   36 ns. Every later point takes the measured state of a neighbour: the next band at the
                   same VCTRL, or the same band at the next VCTRL. Steps of OSC_STEP at most (4 ps, the
                   whole-PLL runs' step, so that the model's oscillator is the loop's; see OSC_STEP). The bias block's IBVCO and IBDA output
                   mirrors are the cell's own devices, their gate PG held at bias_op's value (the core is
                   static while the oscillator runs; see bias_held).
  pump             cp on the real bias (its other outputs into their blocks' input diodes, as
                   bench/cprecover.sp), EN on, VCTRL held by a source, UP alone on and DN alone on: one DC
                   sweep through every (T, VCTRL, UP or DN) state, each solved from the last (pump()).
  clamp            cp (EN off, CLAMP on) into the real lpf on the real bias, CSEL 01 until 2.5 us, 00 until
                   6 us, 10 until 8.5 us; each level the mean of VCTRL over the last 200 ns of its phase
                   (it must lie within 0.2 mV of the 200 ns before); clamp_tau and clamp_couple fitted after
                   01 -> 00 (VCTRL and C1's node written to clamp.dat).
  pfd              the pfd, 10 fF on each output (a pump switch gate, as bench/pfd.sp), REF and FB pulses
                   with 40 ps edges, one copy a lead (REF ahead of FB) of 0, -+2, 3, 5, 10, 20 ps; the
                   second cycle's widths, 2.5 ps steps.
  div              the divider at 2 GHz (40 ps edges), P = 8, 5 fF on OUT, power-up state s0 of bench/div.sp;
                   10 ps steps.
  osc_settle       bias (PG held) + vco + coil + cmldiv2 A at VDD/2 from the operating point with EN = 0 (the
                   tail gate at VDD): EN rises at 1 ns, the oscillator starts from the tank's thermal noise (a
                   white current of 4kT/Rp as trrandom's seeded samples, no kick), band 8, then band 4 from 200 ns to 260 ns (2.5 ps
                   steps); the start, the settle and the lost cycles (Corner.osc_settle, settle_fit).
  vctrl_ac         VCTRL with the real lpf and the pump (EN on, idle), driven by a source at VDD/2; beside
                   it a second lpf alone: AC at 1 kHz, 1 MHz and 10 to 100 MHz (three AC runs). The
                   oscillator is not on VCTRL here: at its DC operating point it does not run, and its charge
                   on VCTRL is the running port's (osc_port).
  osc_port_b<BB>   bias (PG held) + vco + coil + cmldiv2 A, as the oscillator points, on the band nearest
                   8.0 GHz at VDD/2, from that point's state; VCTRL from a source, VDD/2 - 10 mV stepped to
                   VDD/2 + 10 mV at 50 ns, run to 130 ns (steps of OSC_STEP at most): the frequency
                   against time (16-cycle windows, the start's drift fitted before the step and taken off)
                   and the charge through VCTRL's source (port_fit). A symmetric step: its frequency change
                   is the curve's slope at VDD/2 to second order. Scratch runs at tt (runs/osc-port.md): a
                   +5 mV step with a twin without it, 600 ns after the step, show no part slower than about
                   40 ns in the frequency (flat within 0.3 % from 100 to 600 ns after the step).

Each ngspice run's CPU time (its own, from wait4) is printed beside its wall time and summed in the
parameter file's header; runs/ci-cost-model.md has the bench's cost before and after the cuts.

A run fails (RuntimeError) on any ngspice error, a transient operating point that fell back to the
transient ("Transient op started"), a failed measure, and an oscillator point with no oscillation, under
300 mVppd of differential swing, outside 7 to 9.5 GHz or not settled (its windows more than 0.5 MHz apart).
A point outside the control window (VCTRL 0.10 V or VDD - 0.10 V) that does not oscillate properly is left
out of the file with a comment saying why (the model clips); an ngspice error there still fails the run.

ngspice finds the kit's compiled models through signoff's environment (SPICE_USERINIT_DIR); run it under
signoff (bench/model.py), or set that variable to a signoff run's spice/ folder. Nothing is read from the
environment at import; __main__ runs extract() from SIGNOFF_* and prints a few figures as
"name = number".
"""

import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

F_RANGE = (7.0e9, 9.5e9)    # an oscillator point outside this is no frequency of this oscillator
SWING_MIN = 0.300           # V, differential peak to peak
DRIFT_MAX = 0.5e6           # Hz between the two windows
KICK = "pulse(0 4m 0 10p 10p 100p 1)"       # 0.4 pC across the tank, near its running amplitude
# The oscillator decks' largest step (osc_point, osc_port and the lock decks), the whole-PLL runs' own
# (bench/loop.py takes its TSTEP_MAX from here): the trapezoidal rule runs an LC tank slow, at f_n with
# tan(pi f_n h) / (pi h) = f, about f (2 pi f h)^2 / 12 low (26.9 MHz at 8 GHz and 4 ps, 10.5 MHz at 2.5 ps;
# runs/model-lock.md, section 2). At the loop's step the model's oscillator is the loop's: at 2.5 ps the model
# locked 8.0 GHz 50 mV below the transistor loop at tt (design review U-1). Both run 0.34 % under the
# circuit's own frequency (h -> 0); the vco bench, which signs the range rows, keeps its 2.5 ps.
# (The print step stays 2.5 ps: with 4 ps as the first argument too, band 0 at 0.1 V at ss stopped on
# 'Timestep too small' at 0.04 ps; only the largest step sets the frequency, the two forms read the same.)
OSC_STEP = 4e-12
OPTRAN = "optran 1 1 1 1n 20n 0"            # the transient op fallback bounded; its use fails the run
EDGE = 40e-12               # REF, FB and CLK edges (0 to 100 %)
PFD_LEADS_PS = (0, 2, -2, 3, -3, 5, -5, 10, -10, 20, -20)
DIV_FIN = 2.0e9
DIV_P = 8
PUMP_EXTRA = (0, 4, 15)     # trim codes also taken at the rails and near them
BANDS_VC = (0, 7, 15)       # bands also taken over VCTRL
PUMP_SUB = 8                # DC steps from one pump state to the next
# The tank's thermal noise for the oscillator's start (osc_settle): a white current across the tank with the
# density 4kT/Rp of its loss, Rp = (2 pi 8 GHz x 0.6 nH)^2 / 3.016 ohm = 302 ohm differential (the coil's Q
# of 10; the devices' noise left out, so the start is if anything late), at 300 K: 7.4 pA/sqrt(Hz); as
# samples every NT = 10 ps (white to 50 GHz), rms = density / sqrt(2 NT) = 1.65 uA. NT = 2.5 ps took 2.6
# times the CPU and started the oscillator within 0.3 ns of it (tt; runs/model-settle.md). The samples are
# trrandom's (Gaussian, each held NT: the density 2 rms^2 NT sinc^2(f NT), 2 % less at 8 GHz than flat),
# drawn from the run's seed, so that two runs of one deck start the oscillator alike; trnoise's did not
# repeat (signoff/pending model_noise_repeat; runs/model-lock.md).
TANK_NOISE = (1.65e-6, 10e-12)
NOISE_SEED = 1              # ngspice's seed where the corner's header sets none
# The oscillator's VCTRL port (osc_port, design review T-1): VCTRL from a source, VDD/2 - PORT_DV / 2 until
# PORT_T_STEP, then VDD/2 + PORT_DV / 2 (100 ps edge) until PORT_T_END; 16-cycle windows (2 ns). 50 and 130 ns:
# at tt the figures of 60 and 160 ns within 0.3 % (kvco), 0.004 (share), 0.5 ns (lag) and 0.6 % (charge) at
# 13 % less CPU (runs/osc-port.md, section 3); the lag is over within 60 ns at every corner.
PORT_DV = 20e-3
PORT_T_STEP = 50e-9
PORT_T_END = 130e-9
PORT_WIN = 16
# The start's drift that port_fit takes off the frequency after the step, over the run after it, at most this
# share of the step's own change (dv x kvco): more, and the figures rest on an extrapolation, not on a settled
# deck. The drift fitted on the 30 ns before the step alone once took 1.42 MHz off at ff, 17 % of that fit's
# 8.26 MHz (docs/failures.md); with drift_fit each of CI run O's 24 lock and port decks (the model bench with
# and without fault 2 and the loop bench, tt, ss and ff) took at most 3.4 %.
DRIFT_STEP_MAX = 0.10
BAD_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!: measure)|Timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|no such command|^Undefined parameter|Unable to open input file|"
                      r"Transient op started|doAnalyses: iteration limit", re.M)


def bits(code, n=4):
    return [(code >> i) & 1 for i in range(n)]


class Corner:
    """One corner's deck composition and ngspice runs."""

    def __init__(self, outdir, header, netlist, vdd):
        self.dir = Path(outdir)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}                # deck name -> CPU seconds of its ngspice run
        self.lock = threading.Lock()

    def run(self, name, body, control):
        """Write NAME.sp (header, netlist, body, control block), run it; return its log. Any ngspice error,
        a non-zero exit or a transient operating-point fallback raises RuntimeError."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* keelo blockfit: {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.time()
        # stdout and stderr go to files of their own: in one pipe, ngspice's unbuffered notes on stderr ("Note:
        # Starting dynamic gmin stepping") landed inside a buffered printed value and cut it short
        # (a_fr1 = 3.12702912Note: ..., read as 3.127 S; runs/model-match.md section 8)
        with open(self.dir / f"{name}.log", "w+") as out, open(self.dir / f"{name}.err", "w+") as err:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out,
                                    stderr=err, text=True, env=env)
            _, status, usage = os.wait4(proc.pid, 0)     # this run's own CPU time
            proc.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            log = out.read()
            err.seek(0)
            errlog = err.read()
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[name] = cpu
        print(f"blockfit: {name} ran in {time.time() - start:.0f} s ({cpu:.0f} s CPU)", flush=True)
        both = log + "\n" + errlog
        bad = BAD_LINE.search(both)
        if proc.returncode != 0 or bad:
            what = bad.group(0).strip() if bad else f"exit code {proc.returncode}"
            line = next((ln for ln in both.splitlines() if bad and bad.group(0) in ln), what)
            raise RuntimeError(f"blockfit: ngspice failed in {name} ({self.dir / (name + '.log')}): {line.strip()}")
        return log

    @staticmethod
    def values(log):
        out = {}
        # a value ends its line or comes before a measure's own "from=", "at=", "targ=": a line cut by other
        # output is not read (need() then fails)
        for m in re.finditer(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)(?=\s*$|\s+[a-z]+=)", log):
            try:
                out[m[1].lower()] = float(m[2])
            except ValueError:
                pass
        return out

    def need(self, name, got, keys):
        missing = [k for k in keys if k not in got]
        if missing:
            raise RuntimeError(f"blockfit: {name}: measure {missing[0]} failed ({self.dir / (name + '.log')})")
        return [got[k] for k in keys]

    # --- common pieces -------------------------------------------------------------------------------

    def bias_lines(self, used):
        """The real bias block; the outputs not in `used` go into their blocks' input diodes (as in
        bench/cprecover.sp), so that the block sits at the loop's operating point."""
        lines = ["xbias vdd 0 0 ibcp ibvco ibda ibdb ibdrv bias"]
        diodes = {
            "ibcp": "xdcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=16u ng=2 m=5 $ the pump's IBIAS diode",
            "ibvco": "xdv ibvco ibvco 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ vco input diode",
            "ibda": "xda ibda ibda 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 $ cmldiv2 A input diode",
            "ibdb": "xdb ibdb ibdb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 $ cmldiv2 B input diode",
            "ibdrv": "xdd ibdrv ibdrv 0 0 sg13_lv_nmos w=24u l=0.5u ng=4 $ clkdrv input diode",
        }
        lines += [d for n, d in diodes.items() if n not in used]
        return lines

    def bias_pg(self):
        """The bias block's mirror gate PG at its operating point (every output into its block's input diode),
        by .op; the oscillator decks hold it there (bias_held)."""
        body = "\n".join(["vdd vdd 0 {vdd}", *self.bias_lines(set())])
        got = self.values(self.run("bias_op", body, "op\nlet bias_pg = v(xbias.pg)\nprint bias_pg"))
        return self.need("bias_op", got, ["bias_pg"])[0]

    def bias_held(self, used, pg):
        """The bias block's output mirrors for the pins in `used` (IBVCO, IBDA, ...), copied from the bias cell
        in the netlist, their gate held by a source at `pg`, the core's operating point. The core (a loop
        with a start-up circuit) is static while an oscillator runs: holding it leaves the oscillator's
        frequency unchanged to 0.002 MHz (tt, band 8, 40 ns, 6 ns windows at 2 to 30 ns) and takes a third
        off the oscillator deck's CPU time (16.0 s against 23.9 s)."""
        text = Path(self.netlist).read_text()
        m = re.search(r"(?ims)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends", text)
        if not m:
            raise RuntimeError(f"blockfit: no bias cell in {self.netlist}")
        ports = [p.upper() for p in m.group(1).split()]
        want = {p.upper() for p in used}
        node = {p: p.lower() for p in ports}
        node.update({"VSS": "0", "VDD": "vdd", "PG": "pgb"})
        lines = [f"* the bias block's outputs {', '.join(sorted(used))}, their gate PG held at the core's operating point",
                 f"vpgb pgb 0 {pg:.9f}"]
        for ln in m.group(2).splitlines():
            tok = ln.split()
            if len(tok) >= 6 and tok[0][0] in "xX" and tok[1].upper() in want:
                if tok[2].upper() != "PG" or tok[3].upper() != "VDD" or tok[4].upper() != "VDD":
                    raise RuntimeError(f"blockfit: the bias cell's output {tok[1]} is not a PMOS mirror on PG: {ln}")
                lines.append(" ".join([f"xbo_{tok[1].lower()}"] + [node.get(t.upper(), t) for t in tok[1:5]] + tok[5:]))
                want.discard(tok[1].upper())
        if want:
            raise RuntimeError(f"blockfit: the bias cell has no output device for {sorted(want)}")
        return lines

    # --- oscillator ------------------------------------------------------------------------------------

    def osc_point(self, band, vctrl, cm0, vt0, wait, pg=None):
        """One settled oscillator point (bench/vco.sp's method). Returns a dict with f, swing, drift, cm and
        vt (the running common mode and tail node for the next point's .ic), or the reason it failed in
        'bad' (no oscillation, low swing, not settled, outside the range)."""
        name = f"osc_b{band:02d}_v{round(vctrl * 1e3):04d}"
        bias = self.bias_lines({"ibvco", "ibda"}) if pg is None else self.bias_held({"ibvco", "ibda"}, pg)
        vdd = self.vdd
        t1, t2, t3 = wait, wait + 6e-9, wait + 12e-9
        body = "\n".join([
            "vdd vdd 0 {vdd}", "ven en 0 {vdd}", f"vctl vctrl 0 {vctrl:.6f}",
            *(f"vb{i} b{i} 0 {b * vdd}" for i, b in enumerate(bits(band))),
            *bias,
            "xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
            "xcoil outp outn 0 coil",
            "* the tank's only load: the first CML divide-by-two (AC-coupled inside the cell)",
            "xdiva outp outn qp qn ibda vdd 0 cmldiv2",
            f"ik outp outn {KICK}",
            f".ic v(outp)={cm0:.6f} v(outn)={cm0:.6f} v(xvco.t)={vt0:.6f}",
            ".options method=trap",
        ])
        ctl = "\n".join([
            OPTRAN,
            f"tran 2.5p {t3:.4e} {t1:.4e} {OSC_STEP:.4e}",
            "let vd = v(outp) - v(outn)",
            "let vcm = (v(outp) + v(outn)) / 2",
            f"meas tran o_cm avg vcm from={t2:.4e}",
            f"meas tran o_vt avg v(xvco.t) from={t2:.4e}",
            f"meas tran o_pk max vd from={t2:.4e}",
            f"meas tran o_mn min vd from={t2:.4e}",
            f"meas tran o_ta trig vd val=0 rise=1 td={t1:.4e} targ vd val=0 rise=40 td={t1:.4e}",
            f"meas tran o_tb trig vd val=0 rise=1 td={t2:.4e} targ vd val=0 rise=40 td={t2:.4e}",
        ])
        log = self.run(name, body, ctl)
        got = self.values(log)
        cm, vt = self.need(name, got, ["o_cm", "o_vt"])
        res = {"band": band, "vctrl": vctrl, "cm": cm, "vt": vt, "name": name}
        if "o_pk" not in got or "o_mn" not in got:
            raise RuntimeError(f"blockfit: {name}: measure o_pk/o_mn failed ({self.dir / (name + '.log')})")
        res["swing"] = got["o_pk"] - got["o_mn"]
        if "o_ta" not in got or "o_tb" not in got or got["o_tb"] <= 0 or got["o_ta"] <= 0:
            res["bad"] = f"no oscillation (fewer than 40 rising crossings in a window; swing {res['swing'] * 1e3:.0f} mVppd)"
            return res
        f_a, f_b = 39 / got["o_ta"], 39 / got["o_tb"]
        res.update(f=f_b, drift=f_b - f_a)
        if res["swing"] < SWING_MIN:
            res["bad"] = f"swing {res['swing'] * 1e3:.0f} mVppd, under {SWING_MIN * 1e3:.0f} mVppd"
        elif not F_RANGE[0] <= f_b <= F_RANGE[1]:
            res["bad"] = f"{f_b / 1e9:.4f} GHz, outside 7 to 9.5 GHz"
        elif abs(f_b - f_a) > DRIFT_MAX:
            res["bad"] = f"not settled: windows {(f_b - f_a) / 1e6:.2f} MHz apart"
        return res

    # --- oscillator settling after an enable and a band switch (design review, finding S-5) -------------

    def osc_settle(self, pg, vctrl, band_on=8, band_sw=4, t_en=1e-9, t_sw=200e-9, t_end=260e-9):
        """The oscillator's start and settle after its enable and its settle after a band switch, for the
        model's first order with a dead time (osc_start, osc_settle_en, osc_settle_sw; settle_fit). bias (PG
        held, as the oscillator points) + vco + coil + cmldiv2 A at VCTRL = vctrl, from the operating point
        with EN = 0 (the oscillator off and its tail gate at VDD, as in the logic's BIAS state); EN rises at
        t_en (100 ps edge), band band_on (the band search's first trial) until t_sw, then band_sw (8 -> 4: two
        bits switch, the search's largest step) until t_end. No kick: the oscillator starts from the tank's
        thermal noise, a white current across the tank of 4kT/Rp (TANK_NOISE), trrandom's Gaussian samples from
        ngspice's seed (the corner's header sets .option seed=1; the deck sets it where the header does not):
        two runs of the same deck give the same figures (runs/model-lock.md). trnoise, used before, did not
        repeat: its start moved by about 0.6 ns from run to run (runs/model-settle.md). A
        kick 0.5 ns after EN (the vco bench's start) rang down before the tail gate had come down from VDD,
        and the oscillator then grew from the simulator's residue: 56 ns, against 46 ns from the noise
        (tt; runs/model-settle.md). 2.5 ps steps (50 a cycle, the floor for a frequency)."""
        name = "osc_settle"
        vdd = self.vdd
        b_on, b_sw = bits(band_on), bits(band_sw)
        srcs = []
        for i in range(4):
            a, b = b_on[i] * vdd, b_sw[i] * vdd
            srcs.append(f"vb{i} b{i} 0 pwl(0 {a} {t_sw:.4e} {a} {t_sw + 50e-12:.4e} {b})")
        na, nt = TANK_NOISE
        body = "\n".join([
            "vdd vdd 0 {vdd}", f"ven en 0 pwl(0 0 {t_en:.4e} 0 {t_en + 100e-12:.4e} {vdd})",
            f"vctl vctrl 0 {vctrl:.6f}", *srcs,
            *self.bias_held({"ibvco", "ibda"}, pg),
            "xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
            "xcoil outp outn 0 coil",
            "xdiva outp outn qp qn ibda vdd 0 cmldiv2",
            "* the tank's thermal noise: 4kT/Rp (Rp = 302 ohm differential, the coil's Q of 10 at 8 GHz), white",
            "* as Gaussian samples held NT each, drawn by trrandom from the run's seed (trnoise does not repeat)",
            f"inz outp outn dc 0 trrandom(2 {nt:.4e} 0 {na:.4e} 0)",
            ".options method=trap",
            *([] if re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=", Path(self.header).read_text())
              else [f".options seed={NOISE_SEED}"]),
        ])
        ctl = "\n".join([OPTRAN, "set wr_singlescale", "set wr_vecnames",
                         f"tran 2.5p {t_end:.4e} 0 2.5p", "let vd = v(outp) - v(outn)",
                         "wrdata osc_settle.dat vd"])
        self.run(name, body, ctl)
        data = read_columns(self.dir / "osc_settle.dat")
        return settle_fit([r[0] for r in data], [r[1] for r in data], t_en, t_sw, t_end)


    # --- the oscillator's VCTRL port (design review T-1) ---------------------------------------------------

    def osc_port(self, band, cm0, vt0, pg, centre=None, name=None):
        """The running oscillator's VCTRL port: bias (PG held) + vco + coil + cmldiv2 A, as the oscillator points
        (the tank's real load), band `band` started from its VDD/2 point's running common mode and tail node
        (.ic, kick); VCTRL from a source at VDD/2 - PORT_DV / 2, stepped to VDD/2 + PORT_DV / 2 at PORT_T_STEP
        (100 ps edge), run to PORT_T_END; steps of OSC_STEP at most. The frequency against time (16-cycle windows) and the
        charge through VCTRL's source (port_fit) give the port's capacitance, its conductance and the lag of
        the frequency behind VCTRL. A step symmetric about VDD/2: its frequency change over PORT_DV is the
        curve's slope at VDD/2 to second order. centre: the step about this VCTRL in place of VDD/2 (the lock
        decks, lock_points); name: the deck's name."""
        name = name or f"osc_port_b{band:02d}"
        vdd = self.vdd
        vc = vdd / 2 if centre is None else centre
        v0, v1 = vc - PORT_DV / 2, vc + PORT_DV / 2
        body = "\n".join([
            "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
            f"vctl vctrl 0 pwl(0 {v0:.6f} {PORT_T_STEP:.4e} {v0:.6f} {PORT_T_STEP + 100e-12:.4e} {v1:.6f})",
            *(f"vb{i} b{i} 0 {b * vdd}" for i, b in enumerate(bits(band))),
            *self.bias_held({"ibvco", "ibda"}, pg),
            "xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
            "xcoil outp outn 0 coil",
            "* the tank's only load: the first CML divide-by-two (AC-coupled inside the cell)",
            "xdiva outp outn qp qn ibda vdd 0 cmldiv2",
            f"ik outp outn {KICK}",
            f".ic v(outp)={cm0:.6f} v(outn)={cm0:.6f} v(xvco.t)={vt0:.6f}",
            ".options method=trap",
        ])
        ctl = "\n".join([OPTRAN, "set wr_singlescale", "set wr_vecnames",
                         f"tran 2.5p {PORT_T_END:.4e} 0 {OSC_STEP:.4e}", "let vd = v(outp) - v(outn)",
                         f"wrdata {name}.dat vd i(vctl)"])
        self.run(name, body, ctl)
        data = read_columns(self.dir / f"{name}.dat")
        res = port_fit([r[0] for r in data], [r[1] for r in data], [r[2] for r in data], PORT_T_STEP, PORT_T_END, PORT_DV)
        res["band"], res["centre"] = band, vc
        return res

    # --- pump ------------------------------------------------------------------------------------------

    def pump(self, points):
        """Iup (UP alone on) and Idn (DN alone on) at each (T, VCTRL), VCTRL held by a source, in one DC
        sweep. Each (T, VCTRL, UP or DN) is a state of the sweep; the trim bits, UP, DN and VCTRL go from one
        state to the next in PUMP_SUB equal steps (B sources, piecewise linear in the swept voltage), so each
        point starts from the last one's solution (pump_schedule has the path). A separate .op a point (68
        of them) went through gmin stepping every time; here the first point and some code changes do (16
        at tt), and the currents equal the separate .op's within 1e-4 of their value (runs/ci-cost-model.md)."""
        vdd = self.vdd
        sched = pump_schedule(points, vdd)
        n = len(sched)

        def pwl(vals):
            return "pwl(v(s), " + ", ".join(f"{k}, {x:.6g}" for k, x in enumerate(vals)) + ")"
        up = [vdd if d == "up" else 0.0 for _, _, d, _ in sched]
        dn = [vdd if d == "dn" else 0.0 for _, _, d, _ in sched]
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
            *self.bias_lines({"ibcp"}),
            "* the swept state index s: state k at s = k",
            "vs s 0 0",
            f"bup up 0 v = {pwl(up)}",
            f"bupb upb 0 v = {pwl([vdd - x for x in up])}",
            f"bdn dn 0 v = {pwl(dn)}",
            f"bdnb dnb 0 v = {pwl([vdd - x for x in dn])}",
            *(f"bt{i} t{i} 0 v = {pwl([bits(t)[i] * vdd for t, _, _, _ in sched])}" for i in range(4)),
            "ven en 0 {vdd}", "vcl clamp 0 0", "vcs0 cs0 0 0", "vcs1 cs1 0 0",
            "* VCTRL held; i(vf) > 0 is current the pump sources into VCTRL",
            f"bvf vfo 0 v = {pwl([v for _, v, _, _ in sched])}",
            "vf vctrl vfo 0",
        ])
        sub = PUMP_SUB
        ctl = [f"dc vs 0 {n - 1} {1 / sub:.6g}", "let iv = i(vf)", "let sv = v(s)"]
        rec = [k for k, st in enumerate(sched) if st[3]]
        for k in rec:
            ctl += [f"let q_i{k} = iv[{k * sub}]", f"let q_s{k} = sv[{k * sub}]",
                    f"echo \"q_i{k} = $&q_i{k}\"", f"echo \"q_s{k} = $&q_s{k}\""]
        got = self.values(self.run("pump", body, "\n".join(ctl)))
        cur = {}
        for k in rec:
            t, v, d, _ = sched[k]
            i, s = self.need("pump", got, [f"q_i{k}", f"q_s{k}"])
            if abs(s - k) > 1e-6:
                raise RuntimeError(f"blockfit: pump: sweep point {k * sub} is at s = {s}, not at state {k}")
            cur[(t, round(v, 6), d)] = i if d == "up" else -i
        return [(t, v, cur[(t, round(v, 6), "up")], cur[(t, round(v, 6), "dn")]) for t, v in points]

    # --- clamp -----------------------------------------------------------------------------------------

    def clamp(self):
        """Clamp levels for CSEL 00, 01, 10 (clamp on, pump off, into the real filter) and the time constant
        of VCTRL toward the 00 level after the switch from 01."""
        vdd = self.vdd
        ts1, ts2, tend = 2.5e-6, 6.0e-6, 8.5e-6
        win = 0.2e-6
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
            "xf vctrl 0 lpf",
            *self.bias_lines({"ibcp"}),
            "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
            "vt0 t0 0 {vdd}", "vt1 t1 0 0", "vt2 t2 0 {vdd}", "vt3 t3 0 0",
            "ven en 0 0", "vcl clamp 0 {vdd}",
            "* CSEL 01 (CSEL0 high) until ts1, 00 until ts2, then 10 (CSEL1 high)",
            f"vcs0 cs0 0 pwl(0 {vdd} {ts1:.4e} {vdd} {ts1 + 100e-12:.4e} 0)",
            f"vcs1 cs1 0 pwl(0 0 {ts2:.4e} 0 {ts2 + 100e-12:.4e} {vdd})",
            f".ic v(vctrl)={vdd * 3 / 8:.5f} v(xf.vz)={vdd * 3 / 8:.5f}",
        ])
        # 5 ns steps: the levels equal the 2 ns steps' within 0.05 mV at tt (the buffer's slew takes 20 ns)
        ctl = [OPTRAN, "set wr_singlescale", "set wr_vecnames", f"tran 1n {tend:.4e} 0 5n",
               "wrdata clamp.dat v(vctrl) v(xf.vz)"]
        for tag, t in (("l1", ts1), ("l0", ts2), ("l2", tend)):
            ctl += [f"meas tran c_{tag} avg v(vctrl) from={t - win:.4e} to={t:.4e}",
                    f"meas tran c_{tag}p avg v(vctrl) from={t - 2 * win:.4e} to={t - win:.4e}"]
        got = self.values(self.run("clamp", body, "\n".join(ctl)))
        l1, l1p, l0, l0p, l2, l2p = self.need("clamp", got, ["c_l1", "c_l1p", "c_l0", "c_l0p", "c_l2", "c_l2p"])
        for lev, prev, what in ((l1, l1p, "01"), (l0, l0p, "00"), (l2, l2p, "10")):
            if abs(lev - prev) > 0.2e-3:
                raise RuntimeError(f"blockfit: clamp: the CSEL {what} level moved {abs(lev - prev) * 1e3:.2f} mV "
                                   f"between its last two 200 ns windows: not settled")
        # settling after the switch 01 -> 00: x = (v - l0) / (l1 - l0), from 1 to 0
        data = read_columns(self.dir / "clamp.dat")
        step = l1 - l0
        tt = [r[0] - ts1 for r in data if ts1 < r[0] <= ts2]
        xx = [(r[1] - l0) / step for r in data if ts1 < r[0] <= ts2]
        tau, t63, area, worst = fit_tau(tt, xx)
        return {"levels": (l0, l1, l2), "tau": tau, "t63": t63, "area": area, "worst": worst}

    # --- pfd -------------------------------------------------------------------------------------------

    def pfd(self, leads=PFD_LEADS_PS):
        """On-time, gain and dead zone at the given REF leads (ps; 0 and -+20 must be among them)."""
        tper = 4e-9
        thi = tper / 2 - EDGE
        lines = ["* supplies ramp over 0.5 ns: the latches start from a defined state",
                 "vdd vdd 0 pwl(0 0 0.5n {vdd})"]
        for k, lead in enumerate(leads):
            tf = 1e-9 + lead * 1e-12     # REF at 1 ns, FB lead ps later (REF ahead for lead > 0)
            lines += [f"vr{k} r{k} 0 pulse(0 {{vdd}} 1n {EDGE:.3e} {EDGE:.3e} {thi:.4e} {tper:.4e})",
                      f"vf{k} f{k} 0 pulse(0 {{vdd}} {tf:.6e} {EDGE:.3e} {EDGE:.3e} {thi:.4e} {tper:.4e})",
                      f"xp{k} r{k} f{k} u{k} ub{k} d{k} db{k} vdd 0 pfd",
                      *(f"c{n}{k} {n}{k} 0 10f" for n in ("u", "ub", "d", "db"))]
        # REF edges at 1 and 5 ns: the widths of the second cycle (one to settle after the supply ramp). At tt
        # the second cycle's widths equal the third's within 0.005 ps, and 2.5 ps steps (the oscillator's
        # floor; the edges take 16) give the 1 ps steps' widths within 0.11 ps and on-time within 0.05 ps,
        # in a third of the time (runs/ci-cost-model.md)
        ctl = ["tran 0.5p 6.8n 0 2.5p", f"let vh = {self.vdd / 2}"]
        for k in range(len(leads)):
            for n in ("u", "d"):
                ctl += [f"meas tran p_{n}r{k} when v({n}{k})=vh rise=1 td=4.9n",
                        f"meas tran p_{n}f{k} when v({n}{k})=vh fall=1 td=4.9n"]
        got = self.values(self.run("pfd", "\n".join(lines), "\n".join(ctl)))
        wd = {}
        ton = None
        for k, lead in enumerate(leads):
            ur, uf, dr, df = self.need("pfd", got, [f"p_ur{k}", f"p_uf{k}", f"p_dr{k}", f"p_df{k}"])
            if not (uf > ur and df > dr):
                raise RuntimeError(f"blockfit: pfd: lead {lead} ps: no whole UP or DN pulse in the second cycle")
            wd[lead] = (uf - ur) - (df - dr)
            if lead == 0:
                ton = 0.5 * ((uf - ur) + (df - dr))
        gain = (wd[20] - wd[-20]) / 40e-12
        if gain <= 0:
            raise RuntimeError(f"blockfit: pfd: gain {gain:.3f}, not positive")
        follows = {}
        for lead in leads:
            if lead:
                follows[lead] = abs((wd[lead] - wd[0]) / (gain * lead * 1e-12) - 1) <= 0.10
        mags = sorted({abs(x) for x in follows})
        failing = [m for m in mags if not (follows[m] and follows[-m])]
        if not failing:
            dz = 0.0
        else:
            above = [m for m in mags if m > max(failing)]
            if not above:
                raise RuntimeError("blockfit: pfd: the width difference does not follow the lead within 10 % "
                                   "even at 20 ps")
            dz = above[0] * 1e-12
        return {"ton": ton, "gain": gain, "deadzone": dz, "wdiff": wd}

    # --- divider ---------------------------------------------------------------------------------------

    def div(self):
        fin, p = DIV_FIN, DIV_P
        t0 = 0.25 / fin
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            f"vclk clk 0 pulse(0 {{vdd}} {t0:.4e} {EDGE:.3e} {EDGE:.3e} {0.5 / fin - EDGE:.4e} {1 / fin:.4e})",
            *(f"vp{i} p{i} 0 {b * self.vdd}" for i, b in enumerate(bits(p))),
            "xdiv clk p0 p1 p2 p3 out vdd 0 divider",
            "* PFD clock input and its wire (bench/div.sp)",
            "cload out 0 5f",
            "* power-up state s0 of bench/div.sp (every state node low), released after the operating point",
            ".ic v(xdiv.s)=0 v(xdiv.z0)=0 v(xdiv.z1)=0 v(xdiv.z2)=0",
            ".ic v(xdiv.l1b)=0 v(xdiv.swb)=0 v(xdiv.lm0)=0 v(xdiv.lm1)=0",
        ])
        tend = (10 * p + 4) / fin          # OUT's rises 4 to 9 (three output periods to settle, as div.sp's 4)
        # 10 ps steps (20 an output-stage edge): the delays equal the 5 ps steps' within 0.06 ps at tt
        ctl = [OPTRAN, f"tran {0.01 / fin:.4e} {tend:.4e} 0 10p", f"let vh = {self.vdd / 2}"]
        ctl += [f"meas tran d_o{k} when v(out)=vh rise={k}" for k in range(4, 10)]
        got = self.values(self.run("div", body, "\n".join(ctl)))
        tout = self.need("div", got, [f"d_o{k}" for k in range(4, 10)])
        tck = 1 / fin
        for a, b in zip(tout, tout[1:]):
            if abs((b - a) / tck - p) > 0.05:
                raise RuntimeError(f"blockfit: div: an output period of {(b - a) / tck:.2f} clock periods, not {p}")
        clk50 = t0 + EDGE / 2           # CLK's 50 % points: clk50 + k / fin
        dl = [(t - clk50) % tck for t in tout]
        delay = sum(dl) / len(dl)
        if max(dl) - min(dl) > 2e-12:
            raise RuntimeError(f"blockfit: div: CLK to OUT delay varies by {(max(dl) - min(dl)) * 1e12:.1f} ps")
        return {"delay": delay}

    # --- VCTRL's capacitance -------------------------------------------------------------------------

    def vctrl_ac(self, with_vco=True):
        """R1, C1 and VCTRL's capacitance beside C1; with_vco=False leaves the oscillator off VCTRL (the loop
        bench's settling run, whose oscillator is behavioural)."""
        vdd = self.vdd
        band = 7
        freqs = (1e3, 1e6, 10e6, 20e6, 50e6, 100e6)
        body = "\n".join([
            "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
            *(f"vb{i} b{i} 0 {b * vdd}" for i, b in enumerate(bits(band))),
            *self.bias_lines({"ibcp", "ibvco", "ibda"}),
            "* the pump, EN on, idle (UP and DN off, clamp off), T = 4",
            "xcp up upb dn dnb vctrl ibcp t0 t1 t2 t3 en clamp cs0 cs1 vdd 0 cp",
            "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
            "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 {vdd}", "vt3 t3 0 0",
            "vcl clamp 0 0", "vcs0 cs0 0 0", "vcs1 cs1 0 0",
            *(["* the oscillator with its tank load",
               "xvco outp outn vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
               "xcoil outp outn 0 coil",
               "xdiva outp outn qp qn ibda vdd 0 cmldiv2"] if with_vco else
              ["* no oscillator on VCTRL", "xdv2 ibvco ibvco 0 0 sg13_lv_nmos w=4u l=1u ng=2 $ vco input diode",
               "xda2 ibda ibda 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 $ cmldiv2 A input diode"]),
            "xf vctrl 0 lpf",
            f"vc vctrl 0 dc {vdd / 2:.6f} ac 1",
            "* the filter alone",
            "xf2 vx 0 lpf",
            f"vx vx 0 dc {vdd / 2:.6f} ac 1",
        ])
        # three AC runs, not one a frequency: each solves its operating point again (gmin stepping here);
        # 1 kHz, 1 MHz, then 10 to 100 MHz by 10 MHz (10, 20, 50 and 100 MHz among them)
        ctl = []
        k = 0
        for f0, f1, npts in ((1e3, 1e3, 1), (1e6, 1e6, 1), (10e6, 100e6, 10)):
            ctl += [f"ac lin {npts} {f0:.4e} {f1:.4e}", "let fr = real(frequency)",
                    "let ytr = -real(i(vc))", "let yti = -imag(i(vc))",
                    "let yfr = -real(i(vx))", "let yfi = -imag(i(vx))"]
            for j in range(npts):
                hz = f0 + j * (f1 - f0) / max(npts - 1, 1)
                if any(abs(hz - f) < 1e-6 * f for f in freqs):
                    kk = [i for i, f in enumerate(freqs) if abs(hz - f) < 1e-6 * f][0]
                    ix = f"[{j}]" if npts > 1 else ""      # a one-point run's vectors are scalars
                    ctl += [f"let a_f{kk} = fr{ix}", f"let a_tr{kk} = ytr{ix}", f"let a_ti{kk} = yti{ix}",
                            f"let a_fr{kk} = yfr{ix}", f"let a_fi{kk} = yfi{ix}",
                            *(f"print a_{q}{kk}" for q in ("f", "tr", "ti", "fr", "fi"))]
                    k += 1
            ctl.append("destroy all")
        if k != len(freqs):
            raise RuntimeError("blockfit: vctrl_ac: the AC runs miss a frequency")
        got = self.values(self.run("vctrl_ac", body, "\n".join(ctl)))
        yt, yf = [], []
        for k in range(len(freqs)):
            hz, tr, ti, fr, fi = self.need("vctrl_ac", got, [f"a_f{k}", f"a_tr{k}", f"a_ti{k}", f"a_fr{k}", f"a_fi{k}"])
            if abs(hz - freqs[k]) > 1e-6 * freqs[k]:
                raise RuntimeError(f"blockfit: vctrl_ac: point {k} at {hz:.6e} Hz, not {freqs[k]:.6e} Hz")
            yt.append(complex(tr, ti))
            yf.append(complex(fr, fi))
        w = [2 * math.pi * f for f in freqs]
        # the filter alone: Y = jw C2f + 1 / (R1 + 1 / (jw C1)); C1 + C2f from 1 kHz, R1 from Re at 1 MHz,
        # C2f from 10 MHz, a few rounds
        c2f, c1, r1 = 0.0, yf[0].imag / w[0], 26e3
        for _ in range(6):
            c1 = yf[0].imag / w[0] - c2f
            x = 1 / (w[1] * c1)
            re1 = yf[1].real
            disc = 1 - 4 * re1 * re1 * x * x
            if re1 <= 0 or disc < 0 or c1 <= 0:
                raise RuntimeError(f"blockfit: vctrl_ac: the filter's admittance does not fit R1 + C1 || C2 "
                                   f"(C1 {c1:.3e} F, Re Y(1 MHz) {re1:.3e} S)")
            r1 = (1 + math.sqrt(disc)) / (2 * re1)
            c2f = (yf[2] - branch(r1, c1, w[2])).imag / w[2]
        c2s = [(yt[k] - branch(r1, c1, w[k])).imag / w[k] for k in range(2, len(freqs))]
        c2lpf = [(yf[k] - branch(r1, c1, w[k])).imag / w[k] for k in range(2, len(freqs))]
        if min(c2s) <= 0:
            raise RuntimeError(f"blockfit: vctrl_ac: VCTRL's capacitance beside C1 is not positive ({min(c2s):.3e} F)")
        return {"r1": r1, "c1": c1, "c2": sum(c2s) / len(c2s), "c2_each": c2s,
                "c2_lpf": sum(c2lpf) / len(c2lpf), "freqs": freqs[2:]}


def branch(r1, c1, w):
    return 1 / (r1 + 1 / (1j * w * c1))


def read_columns(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        try:
            rows.append([float(t) for t in tok])
        except ValueError:
            continue        # the header line of wr_vecnames
    if not rows:
        raise RuntimeError(f"blockfit: no data in {path}")
    return rows


def fit_tau(tt, xx, span=1e-6):
    """Time constant of x(t) going from 1 to 0 after the switch: the least-squares fit of exp(-t / tau) to x
    on a 1 ns grid over `span` from the switch (the clamp's buffer slews, overshoots and then holds VCTRL
    while C1 follows through R1, so one exponential is a summary, not the shape). Also returned: the area
    of x over the span (equal to tau for a first-order settling), the 1/e time and the worst misfit."""
    grid = [k * 1e-9 for k in range(int(span / 1e-9) + 1)]
    xs, j = [], 0
    for t in grid:
        while j + 1 < len(tt) and tt[j + 1] < t:
            j += 1
        if j + 1 >= len(tt):
            raise RuntimeError("blockfit: clamp: the run after the switch 01 -> 00 is shorter than the fit span")
        t0, t1, x0, x1 = tt[j], tt[j + 1], xx[j], xx[j + 1]
        xs.append(x0 if t <= t0 else x0 + (x1 - x0) * (t - t0) / (t1 - t0))
    t63 = next((t for t, x in zip(grid, xs) if x <= 1 / math.e), None)
    if t63 is None:
        raise RuntimeError("blockfit: clamp: VCTRL did not settle toward the 00 level after the switch")

    def cost(tau):
        return sum((x - math.exp(-t / tau)) ** 2 for t, x in zip(grid, xs))

    tau = golden_min(cost, 1e-9, span, 60)
    area = sum(xs) * 1e-9
    worst = max(abs(x - math.exp(-t / tau)) for t, x in zip(grid, xs))
    return tau, t63, area, worst


def rising_crossings(tt, vv, hyst=0.020):
    """Times of the rising zero crossings of vv (linear between samples), each armed by a fall below -hyst."""
    out, armed = [], False
    for k in range(1, len(tt)):
        if vv[k - 1] < -hyst:
            armed = True
        if armed and vv[k - 1] < 0 <= vv[k]:
            out.append(tt[k - 1] + (tt[k] - tt[k - 1]) * (0 - vv[k - 1]) / (vv[k] - vv[k - 1]))
            armed = False
    return out


def window_freqs(cr, n=8):
    """(mid time, frequency, start, end) of back-to-back windows of n rising crossings."""
    return [((cr[i] + cr[i + n]) / 2, n / (cr[i + n] - cr[i]), cr[i], cr[i + n]) for i in range(0, len(cr) - n, n)]


def golden_min(cost, lo, hi, n):
    """The minimum of cost on [lo, hi] by n steps of golden-section search (cost unimodal there): the
    final bracket's middle."""
    g = (math.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    fa, fb = cost(a), cost(b)
    for _ in range(n):
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - g * (hi - lo)
            fa = cost(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + g * (hi - lo)
            fb = cost(b)
    return (lo + hi) / 2


def fit_exp(pts, t0):
    """Least-squares fit of e(t) = A exp(-(t - t0) / tau) to pts [(t, e)]: tau by golden section on 0.5 ns to
    1 us (A in closed form for each tau); returns A, tau."""
    def best_a(tau):
        w = [math.exp(-(t - t0) / tau) for t, _ in pts]
        ww = sum(x * x for x in w)
        a = sum(x * e for x, (_, e) in zip(w, pts)) / ww if ww > 0 else 0.0
        return a, sum((e - a * x) ** 2 for x, (_, e) in zip(w, pts))
    tau = math.exp(golden_min(lambda lt: best_a(math.exp(lt))[1], math.log(0.5e-9), math.log(1e-6), 60))
    return best_a(tau)[0], tau


def settle_law(t, t_en, t_sw, f1, f2, start, tau_en, df_en, tau_sw):
    """The model's oscillator (model/loop.cpp) with the deck's own settled frequencies: (frequency, cycles
    since t_en) at t. Before the switch: 0 until t_en + start, then f1 + df_en exp(-t' / tau_en); after it
    the error carries on and the band's step f1 - f2 is added, decaying with tau_sw."""
    t_on = t_en + start

    def en_part(x):      # the error's value and integral over [t_on, x]
        if x <= t_on or tau_en <= 0:
            return 0.0, 0.0
        e = math.exp(-(x - t_on) / tau_en)
        return df_en * e, df_en * tau_en * (1 - e)
    if t <= t_sw:
        if t <= t_on:
            return 0.0, 0.0
        e, ie = en_part(t)
        return f1 + e, f1 * (t - t_on) + ie
    e_sw, ie_sw = en_part(t_sw)
    n_sw = f1 * (t_sw - t_on) + ie_sw
    err0 = e_sw + (f1 - f2)          # the frequency is continuous at the switch
    tau = tau_sw if tau_sw > 0 else 0.0
    x = t - t_sw
    if tau > 0:
        ex = math.exp(-x / tau)
        return f2 + err0 * ex, n_sw + f2 * x + err0 * tau * (1 - ex)
    return f2, n_sw + f2 * x


def settle_fit(tt, vv, t_en, t_sw, t_end):
    """osc_settle's figures from its waveform (see Corner.osc_settle), the model's law fitted to them, and the
    law's misfit.
      f1, f2:  the settled frequencies, the mean over the 10 ns before t_sw - 1 ns and over the last 10 ns;
      lost_en: cycles lost against an oscillator at f1 from t_en, at the last crossing before t_sw - 1 ns
               (a crossing counts once the swing passes the 20 mV hysteresis: the divider counts no less);
      df_en, tau_en: the first-order fit, A exp(-(t - t_first) / tau), of the frequency error of 8-cycle
               windows from 8 ns after the first crossing t_first to t_sw - 1 ns (the first 8 ns, the swing's
               growth, are left to the dead time);
      start:   the dead time that gives the law the deck's cycles, (lost_en + df_en tau_en) / f1;
      lost_sw, tau_sw: cycles lost after the switch against f2 from the phase at t_sw, at the last crossing;
               tau_sw = lost_sw / (f2 - f1) (0 when not positive): the first order with the same cycles;
      misfits: the largest |f_deck - f_law| of 8-cycle windows over the swing's growth and first overshoot
               (t_first to t_first + 15 ns), from there to t_sw, over the switch's first 5 ns and from there
               to t_end, and the largest |cycles_deck - cycles_law| at any crossing;
      t_settle_en, t_settle_sw: from t_en and from t_sw, the time after which every 8-cycle window stays
               within 0.5 MHz of f1 and of f2."""
    cr = rising_crossings(tt, vv)
    if len(cr) < 800:
        raise RuntimeError(f"blockfit: osc_settle: {len(cr)} rising crossings, too few for an oscillator")

    def mean_f(a, b):
        c = [t for t in cr if a <= t <= b]
        if len(c) < 20:
            raise RuntimeError(f"blockfit: osc_settle: {len(c)} crossings in {a * 1e9:.0f} to {b * 1e9:.0f} ns")
        return (len(c) - 1) / (c[-1] - c[0])
    f1, f2 = mean_f(t_sw - 11e-9, t_sw - 1e-9), mean_f(t_end - 10e-9, t_end)
    for f in (f1, f2):
        if not F_RANGE[0] <= f <= F_RANGE[1]:
            raise RuntimeError(f"blockfit: osc_settle: {f / 1e9:.4f} GHz, outside 7 to 9.5 GHz")
    if abs(f2 - f1) < 50e6:
        raise RuntimeError("blockfit: osc_settle: the band switch moved the frequency by under 50 MHz")
    t_first = cr[0]
    if t_first > t_sw - 50e-9:
        raise RuntimeError(f"blockfit: osc_settle: the oscillator started {t_first * 1e9:.1f} ns in, too close to "
                           f"the band switch at {t_sw * 1e9:.0f} ns to see it settle")
    # the k-th crossing (k from 1) of an oscillator at f1 from t_en, phase 0, is at t_en + (k - 0.5) / f1
    pre = [t for t in cr if t < t_sw - 1e-9]
    lost_en = f1 * (pre[-1] - t_en) - (len(pre) - 0.5)
    wins = window_freqs(cr)
    pts = [(t, f - f1) for t, f, a, b in wins if t_first + 8e-9 <= a and b <= t_sw - 1e-9]
    df_en, tau_en = fit_exp(pts, t_first)
    start = (lost_en + df_en * tau_en) / f1
    # the switch: the phase (in crossings) at t_sw, interpolated between the crossings around it
    j = max(i for i, t in enumerate(cr) if t <= t_sw)
    ph_sw = j + (t_sw - cr[j]) / (cr[j + 1] - cr[j])
    lost_sw = ph_sw + f2 * (cr[-1] - t_sw) - (len(cr) - 1)
    tau_sw = max(lost_sw / (f2 - f1), 0.0)
    law = dict(t_en=t_en, t_sw=t_sw, f1=f1, f2=f2, start=start, tau_en=tau_en, df_en=df_en, tau_sw=tau_sw)
    def misfit(lo, hi):   # windows wholly inside lo to hi
        return max(abs(f - settle_law(t, **law)[0]) for t, f, a, b in wins if lo <= a and b <= hi)
    mis_grow = misfit(t_first, t_first + 15e-9)
    mis_en = misfit(t_first + 15e-9, t_sw)
    mis_sw0 = misfit(t_sw, t_sw + 5e-9)
    mis_sw = misfit(t_sw + 5e-9, t_end)
    # deck cycles at crossing k (from 0): k + 0.5 from t_en; the law's from t_en: its integral
    mis_ph = max(abs(k + 0.5 - settle_law(t, **law)[1]) for k, t in enumerate(cr))

    def settle_time(a, b, f):
        last = a
        for t, fw, w0, w1 in wins:
            if a <= w0 and w1 <= b and abs(fw - f) > 0.5e6:
                last = w1
        return last - a
    return {"f1": f1, "f2": f2, "t_first": t_first - t_en, "lost_en": lost_en, "df_en": df_en, "tau_en": tau_en,
            "start": start, "lost_sw": lost_sw, "tau_sw": tau_sw, "mis_grow": mis_grow, "mis_en": mis_en,
            "mis_sw0": mis_sw0, "mis_sw": mis_sw,
            "mis_ph": mis_ph, "t_settle_en": settle_time(t_en, t_sw, f1), "t_settle_sw": settle_time(t_sw, t_end, f2),
            "n": len(cr)}


def exp_offset_solve(pts, t0, tau):
    """y(t) = c0 + c1 exp(-(t - t0) / tau) least squares on pts [(t, y)] for a given tau: c0, c1 in closed
    form, and the sum of squared misfits."""
    w = [math.exp(-(t - t0) / tau) for t, _ in pts]
    n, sw, sww = len(pts), sum(w), sum(x * x for x in w)
    sy, swy = sum(y for _, y in pts), sum(x * y for x, (_, y) in zip(w, pts))
    det = n * sww - sw * sw
    if abs(det) < 1e-30:
        return sy / n, 0.0, sum((y - sy / n) ** 2 for _, y in pts)
    c1 = (n * swy - sw * sy) / det
    c0 = (sy - c1 * sw) / n
    return c0, c1, sum((y - c0 - c1 * x) ** 2 for x, (_, y) in zip(w, pts))


def fit_exp_offset(pts, t0, lo=0.5e-9, hi=1e-6):
    """Least-squares fit of y(t) = c0 + c1 exp(-(t - t0) / tau) to pts [(t, y)]: tau by golden section on lo to
    hi (log scale), c0 and c1 in closed form for each tau; returns c0, c1, tau and the rms misfit."""
    tau = math.exp(golden_min(lambda lt: exp_offset_solve(pts, t0, math.exp(lt))[2], math.log(lo), math.log(hi), 60))
    c0, c1, cost = exp_offset_solve(pts, t0, tau)
    return c0, c1, tau, math.sqrt(cost / len(pts))


def drift_fit(pre, post, t0, ts, lo=2e-9, hi=1e-6):
    """The start's drift in an oscillator deck with a step at ts: f_inf + A exp(-(t - t0) / tau_d), its tau_d
    chosen to fit the whole run, the windows before the step (pre [(t, f)]) to the drift alone and those after
    it (post) to the drift plus the step's own response (fit_exp_offset from ts), least squares over both.
    Fitted on the 30 ns before the step alone, a drift that is still bending there can read as a line (tau_d
    at its bound) and be carried on 80 ns past the step: at ff the loop bench's kvco_lock read 413 MHz/V
    where the frequency itself rose 6.3 MHz for the 20 mV step, 315 MHz/V (docs/failures.md). Golden section
    on log tau_d; f_inf and A in closed form for each. Returns f_inf, A, tau_d."""
    def cost(lt):
        taud = math.exp(lt)
        c0, c1, sq = exp_offset_solve(pre, t0, taud)
        rest = [(t, f - c0 - c1 * math.exp(-(t - t0) / taud)) for t, f in post]
        rms = fit_exp_offset(rest, ts, 0.2e-9, 1e-6)[3]
        return sq + rms * rms * len(rest)
    taud = math.exp(golden_min(cost, math.log(lo), math.log(hi), 40))
    c0, c1, _ = exp_offset_solve(pre, t0, taud)
    return c0, c1, taud


def port_fit(tt, vv, ii, ts, t_end, dv, n=PORT_WIN):
    """osc_port's figures from its waveform (time, the tank's differential voltage, i(vctl)):
      f0:     the frequency before the step, from the fit below at ts;
      drift:  the frequency before the step (16-cycle windows from 20 ns to ts) fitted as f_inf + A
              exp(-t / tau_d): the slow nodes still settling from the start; that law, carried on past ts,
              is taken off the frequency after the step (drift_mhz: its change over the run after the step);
              tau_d is the one that fits the whole run, before and after the step (drift_fit);
      kvco, lag_share, lag_tau: the frequency change after the step, df(t) = dv kvco (1 - a exp(-(t - ts) /
              tau)), least squares over every window that starts after ts (so the first takes the 100 ps
              edge); 1 - a is the share that follows VCTRL at once; misfit: its rms and its worst window;
      k_early, k_late: df / dv over the first 2 ns and over the last 20 ns (the gain right after the step
              and the settled one);
      c, g:   the port's charge a volt and its conductance: the charge into VCTRL through its source, Q(t),
              its mean over whole cycles in the same windows; before the step a line through the last 20 ns
              (the port's leakage), after it a line over 10 ns after the step to the end: c = -(step of the
              line at ts) / dv, g = -(change of slope) / dv; c_fast = the same from the first window alone."""
    cr = rising_crossings(tt, vv)
    if len(cr) < 400 or cr[-1] < t_end - 2e-9:
        raise RuntimeError(f"blockfit: osc_port: {len(cr)} rising crossings, the oscillator did not run to the end")
    # the charge Q(t) through the source (i(vctl) flows into its + terminal: charge into VCTRL is -Q)
    qq = [0.0]
    for k in range(1, len(tt)):
        qq.append(qq[-1] - 0.5 * (ii[k] + ii[k - 1]) * (tt[k] - tt[k - 1]))
    wins = []
    j = 0
    for k in range(0, len(cr) - n, n):
        a, b = cr[k], cr[k + n]
        while tt[j + 1] <= a:
            j += 1
        s, jj = 0.0, j
        while jj + 1 < len(tt) and tt[jj] < b:     # mean of Q over [a, b], trapezoid on the samples inside
            t0, t1 = max(tt[jj], a), min(tt[jj + 1], b)
            if t1 > t0:
                q0 = qq[jj] + (qq[jj + 1] - qq[jj]) * (t0 - tt[jj]) / (tt[jj + 1] - tt[jj])
                q1 = qq[jj] + (qq[jj + 1] - qq[jj]) * (t1 - tt[jj]) / (tt[jj + 1] - tt[jj])
                s += 0.5 * (q0 + q1) * (t1 - t0)
            jj += 1
        wins.append(((a + b) / 2, n / (b - a), a, b, s / (b - a)))
    pre = [w for w in wins if w[2] >= 20e-9 and w[3] <= ts]
    post = [w for w in wins if w[2] >= ts]
    if len(pre) < 8 or len(post) < 20:
        raise RuntimeError("blockfit: osc_port: too few windows before or after the step")
    fi, fa, taud = drift_fit([(w[0], w[1]) for w in pre], [(w[0], w[1]) for w in post], 20e-9, ts)

    def drift(t):
        return fi + fa * math.exp(-(t - 20e-9) / taud)
    f0 = drift(ts)
    pts = [(w[0], w[1] - drift(w[0])) for w in post]
    c0, c1, tau, rms = fit_exp_offset(pts, ts, 0.2e-9, 1e-6)
    kvco = c0 / dv
    if abs(drift(t_end) - f0) > DRIFT_STEP_MAX * abs(c0):
        raise RuntimeError(f"blockfit: osc_port: the start's drift took {(drift(t_end) - f0) / 1e6:+.3f} MHz off the "
                           f"frequency after the step, over {DRIFT_STEP_MAX:.0%} of the step's own "
                           f"{c0 / 1e6:.3f} MHz: the deck did not start settled")
    share = -c1 / c0
    worst = max(abs(y - c0 - c1 * math.exp(-(t - ts) / tau)) for t, y in pts)
    late = [y for t, y in pts if t >= t_end - 20e-9]

    def line(ws):
        m = len(ws)
        mt, mq = sum(w[0] for w in ws) / m, sum(w[4] for w in ws) / m
        sl = sum((w[0] - mt) * (w[4] - mq) for w in ws) / sum((w[0] - mt) ** 2 for w in ws)
        return mq - sl * mt, sl
    qa, ia = line([w for w in pre if w[3] >= ts - 20e-9])
    qb, ib = line([w for w in post if w[2] >= ts + 10e-9])
    c = ((qb + ib * ts) - (qa + ia * ts)) / dv
    g = (ib - ia) / dv
    c_fast = (post[0][4] - (qa + ia * post[0][0])) / dv
    return {"f0": f0, "kvco": kvco, "lag_share": share, "lag_tau": tau, "rms": rms / dv, "worst": worst / dv,
            "k_early": pts[0][1] / dv, "k_late": sum(late) / len(late) / dv, "drift_mhz": (drift(t_end) - f0) / 1e6,
            "tau_d": taud, "c": c, "g": g, "c_fast": c_fast, "i_leak": ia, "n_post": len(pts)}


def clamp_couple(path, ts1, ts2, level, t_from=0.3e-6, t_to=1.5e-6):
    """The clamp's give after the switch 01 -> 00 of the clamp deck (its clamp.dat: time, VCTRL, C1's node):
    the buffer holds VCTRL while C1 follows through R1, and VCTRL stands off the level by a small part of
    C1's remaining step, vctrl - level = g x (level - v1). g is the least-squares ratio over t_from to t_to
    after the switch (after the buffer's own settling); returned with the worst misfit in volts and C1's
    time constant over the same span."""
    rows = [r for r in read_columns(path) if ts1 + t_from <= r[0] <= min(ts1 + t_to, ts2)]
    if len(rows) < 20:
        raise RuntimeError("blockfit: clamp: too few points for the clamp's give after the switch 01 -> 00")
    xs = [level - r[2] for r in rows]
    ys = [r[1] - level for r in rows]
    sxx = sum(x * x for x in xs)
    if sxx <= 0:
        raise RuntimeError("blockfit: clamp: C1 had settled before the fit window (no give to fit)")
    g = sum(x * y for x, y in zip(xs, ys)) / sxx
    worst = max(abs(y - g * x) for x, y in zip(xs, ys))
    # C1's own time constant over the same window, from the slope of log |level - v1|
    pts = [(r[0], math.log(abs(level - r[2]))) for r in rows if abs(level - r[2]) > 1e-4]
    if len(pts) < 10:
        raise RuntimeError("blockfit: clamp: C1 within 0.1 mV of the level over the fit window (no step to fit)")
    n = len(pts)
    mt, ml = sum(t for t, _ in pts) / n, sum(l for _, l in pts) / n
    slope = sum((t - mt) * (l - ml) for t, l in pts) / sum((t - mt) ** 2 for t, _ in pts)
    return {"g": g, "worst": worst, "tau1": -1 / slope if slope < 0 else float("inf")}


def clamp_check(path, ts1, ts2, level, tau, g, r1, c1, tol=2e-3):
    """The model's clamp law (model/loop.cpp: VCTRL toward level + g (level - v1) with tau, C1 through R1)
    from the deck's VCTRL and C1 at the switch 01 -> 00, in 0.1 ns steps, against the deck's VCTRL at every
    point to ts2: the largest |error| over the whole phase and from 0.3 us on, and the times after which
    VCTRL stays within tol (2 mV, the clamp_settle row's band) of the level in the deck and in the law."""
    rows = [r for r in read_columns(path) if ts1 <= r[0] <= ts2]
    if len(rows) < 100:
        raise RuntimeError("blockfit: clamp: too few points after the switch 01 -> 00 for the law's check")
    vc, v1, t = rows[0][1], rows[0][2], rows[0][0]
    h = 0.1e-9
    worst = worst_late = 0.0
    last_deck = last_law = 0.0
    for r in rows[1:]:
        while t < r[0] - 1e-15:
            dt = min(h, r[0] - t)
            tgt = level + g * (level - v1)
            e = math.exp(-dt / tau)
            vc_new = tgt + (vc - tgt) * e
            vmean = tgt + (vc - tgt) * tau * (1 - e) / dt
            v1 = vmean + (v1 - vmean) * math.exp(-dt / (r1 * c1))
            vc, t = vc_new, t + dt
        err = abs(r[1] - vc)
        worst = max(worst, err)
        if r[0] - ts1 >= 0.3e-6:
            worst_late = max(worst_late, err)
        if abs(r[1] - level) > tol:
            last_deck = r[0] - ts1
        if abs(vc - level) > tol:
            last_law = r[0] - ts1
    return {"worst": worst, "worst_late": worst_late, "t_deck": last_deck, "t_law": last_law}


def pump_schedule(points, vdd):
    """The pump sweep's states (T, VCTRL, 'up' or 'dn', measured?). From home (VCTRL at 0 V, UP on) each
    code's VCTRL values go up with UP on to VDD, DN takes over there, the values go back down with DN on to
    0 V, and UP takes over again: the trim bits change only at home and UP and DN swap only at the rails,
    where the sweep's continuation holds (tt: a bit ramped at VDD/2, or UP and DN swapped there, fell back
    to gmin stepping; at home neither did). Codes in Gray order: one bit changes from one to the next."""
    by = {}
    for t, v in points:
        by.setdefault(t, set()).add(round(v, 6))
    gray = [i ^ (i >> 1) for i in range(16)]
    sched = []
    for t in (c for c in gray if c in by):
        vs = sorted(by[t] | {0.0, round(vdd, 6)})
        sched += [(t, v, "up", v in by[t]) for v in vs]
        sched += [(t, v, "dn", v in by[t]) for v in reversed(vs)]
        sched.append((t, 0.0, "up", False))
    return sched


class Pool:
    """A small task graph on at most `jobs` threads (each runs one ngspice at a time). A task runs when its
    parent is done; the ready task with the longest chain below it goes first. The first failure stops
    the pool and is raised once the running tasks end."""

    def __init__(self, jobs):
        self.jobs = max(1, int(jobs))
        self.tasks = {}      # name -> (parent, fn, prio)
        self.done = {}
        self.error = None
        self.cv = threading.Condition()

    def add(self, name, fn, parent=None, prio=0):
        """parent: one task's name, or a list of names (fn then gets a list of their results)."""
        self.tasks[name] = (parent, fn, prio)

    def _parents(self, parent):
        return parent if isinstance(parent, list) else ([] if parent is None else [parent])

    def _ready(self, running):
        best = None
        for name, (parent, fn, prio) in self.tasks.items():
            if name in self.done or name in running:
                continue
            if any(q not in self.done for q in self._parents(parent)):
                continue
            if best is None or prio > self.tasks[best][2]:
                best = name
        return best

    def run(self):
        running = set()

        def worker():
            while True:
                with self.cv:
                    while True:
                        if self.error or len(self.done) == len(self.tasks):
                            self.cv.notify_all()
                            return
                        name = self._ready(running)
                        if name is not None:
                            running.add(name)
                            break
                        if not running:      # nothing ready, nothing running: a parent failed
                            return
                        self.cv.wait()
                parent, fn, _ = self.tasks[name]
                try:
                    if isinstance(parent, list):
                        res = fn([self.done[q] for q in parent])
                    else:
                        res = fn(self.done.get(parent)) if parent else fn(None)
                except Exception as exc:     # noqa: BLE001 (any failure stops the pool)
                    with self.cv:
                        if self.error is None:
                            self.error = exc
                        running.discard(name)
                        self.cv.notify_all()
                    return
                with self.cv:
                    self.done[name] = res
                    running.discard(name)
                    self.cv.notify_all()

        threads = [threading.Thread(target=worker) for _ in range(self.jobs)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        if self.error:
            if isinstance(self.error, RuntimeError):
                raise self.error
            raise RuntimeError(f"blockfit: {self.error!r}") from self.error
        if len(self.done) != len(self.tasks):
            raise RuntimeError("blockfit: some runs did not take place")
        return self.done


def osc_plan(vdd):
    """The oscillator points as a tree: name -> (band, vctrl, parent). The root (band 7, VDD/2) starts from
    bench/vco.sp's corner values; a child starts from its parent's measured state."""
    mid = vdd / 2
    plan = {("b07", "mid"): (7, mid, None)}
    for b in range(6, -1, -1):
        plan[(f"b{b:02d}", "mid")] = (b, mid, (f"b{b + 1:02d}", "mid"))
    for b in range(8, 16):
        plan[(f"b{b:02d}", "mid")] = (b, mid, (f"b{b - 1:02d}", "mid"))
    for b in BANDS_VC:
        down = [("m015", mid - 0.15), ("v030", 0.30), ("v010", 0.10)]
        up = [("p015", mid + 0.15), ("h030", vdd - 0.30), ("h010", vdd - 0.10)]
        for chain in (down, up):
            parent = (f"b{b:02d}", "mid")
            for tag, v in chain:
                plan[(f"b{b:02d}", tag)] = (b, v, parent)
                parent = (f"b{b:02d}", tag)
    return plan


def chain_len(plan):
    depth = {}

    def below(key):
        if key not in depth:
            kids = [k for k, (_, _, p) in plan.items() if p == key]
            depth[key] = 1 + max((below(k) for k in kids), default=0)
        return depth[key]

    for k in plan:
        below(k)
    return depth


def clamp_couple_lines(c, cl, ac):
    """The parameter file's lines for the clamp's give (from the clamp deck's own run, no extra ngspice run)
    and the check of the model's clamp law against that run."""
    ts1, ts2, level = 2.5e-6, 6.0e-6, cl["levels"][0]
    cc = clamp_couple(c.dir / "clamp.dat", ts1, ts2, level)
    ck = clamp_check(c.dir / "clamp.dat", ts1, ts2, level, cl["tau"], cc["g"], ac["r1"], ac["c1"])
    return ["# clamp_couple: clamp on, after CSEL 01 -> 00: VCTRL - level = g x (level - v1) (v1: C1's node), least",
            f"# squares over 0.3 to 1.5 us from the switch (worst misfit {cc['worst'] * 1e3:.3f} mV); the buffer holds",
            f"# VCTRL while C1 follows through R1, with {cc['tau1'] * 1e9:.0f} ns over that span (R1 C1 = "
            f"{ac['r1'] * ac['c1'] * 1e9:.0f} ns). The model's law (VCTRL toward",
            "# level + g (level - v1) with clamp_tau, C1 through R1) from the deck's state at the switch, against the",
            f"# deck's VCTRL: worst {ck['worst'] * 1e3:.2f} mV (the buffer's delay, slew and overshoot, which one time",
            f"# constant leaves out), {ck['worst_late'] * 1e3:.3f} mV from 0.3 us on; within 2 mV of the level from "
            f"{ck['t_deck'] * 1e9:.0f} ns (deck) and {ck['t_law'] * 1e9:.0f} ns (law)",
            f"clamp_couple {cc['g']:.5f}"]


def osc_settle_lines(st, vctrl):
    """The parameter file's lines for the oscillator's start and settle (Corner.osc_settle, settle_fit)."""
    return ["# osc_start, osc_settle_en <tau> <df>, osc_settle_sw <tau>: the oscillator after its enable and a band",
            f"# switch (osc_settle: band 8 at VCTRL {vctrl:.3f} V from the operating point with EN = 0, EN at 1 ns, from the",
            "# tank's thermal noise, band 8 -> 4 at 200 ns, 260 ns; bias + vco + coil + cmldiv2 A). f "
            f"{st['f1'] / 1e9:.5f} -> {st['f2'] / 1e9:.5f} GHz;",
            f"# first crossing (20 mV) {st['t_first'] * 1e9:.1f} ns after EN, {st['lost_en']:.1f} cycles lost by the switch; "
            f"within 0.5 MHz {st['t_settle_en'] * 1e9:.0f} ns",
            f"# after EN and {st['t_settle_sw'] * 1e9:.1f} ns after the switch (8-cycle windows). The law: no cycle for "
            "osc_start, then f + df exp(-t / tau)",
            "# (tau, df fitted from 8 ns after the first crossing; osc_start from the lost cycles); after the switch "
            "the first order",
            f"# with the same cycles ({st['lost_sw']:+.2f} lost; 0: at once). Misfit of the law (8-cycle windows): "
            f"{st['mis_grow'] / 1e6:.0f} MHz over",
            f"# the first 15 ns (the swing's growth and overshoot), {st['mis_en'] / 1e6:.1f} MHz from there to the "
            f"switch, {st['mis_sw0'] / 1e6:.0f} MHz over",
            f"# the switch's first 5 ns, {st['mis_sw'] / 1e6:.1f} MHz from there on; {st['mis_ph']:.2f} cycles at any "
            "crossing (the logic counts 32 a count)",
            f"osc_start {st['start']:.4e}",
            f"osc_settle_en {st['tau_en']:.4e} {st['df_en']:.4e}",
            f"osc_settle_sw {st['tau_sw']:.4e}"]


def osc_port_lines(pt, vdd):
    """The parameter file's lines for the oscillator's VCTRL port (Corner.osc_port, port_fit)."""
    return ["# osc_port <c_F> <lag_share> <lag_tau_s>: the running oscillator's VCTRL port (osc_port deck: band "
            f"{pt['band']}, the band nearest",
            f"# 8.0 GHz at VDD/2, {pt['f0'] / 1e9:.5f} GHz; bias + vco + coil + cmldiv2 A; VCTRL from a source stepped "
            f"{(vdd - PORT_DV) / 2:.3f} -> {(vdd + PORT_DV) / 2:.3f} V",
            f"# at {PORT_T_STEP * 1e9:.0f} ns, run to {PORT_T_END * 1e9:.0f} ns). c: the charge into VCTRL a volt, "
            f"{pt['c'] * 1e15:.1f} fF ({pt['c_fast'] * 1e15:.1f} fF in the",
            f"# step's first 2 ns), beside c2 on VCTRL; the port's conductance {pt['g'] * 1e6:.3f} uS (leakage "
            f"{pt['i_leak'] * 1e9:.2f} nA before the step: no share in",
            "# the loop's dynamics). The frequency after the step: df = dV kvco (1 - a exp(-t / tau)), 16-cycle windows, "
            "the start's",
            f"# drift ({pt['drift_mhz'] * 1e3:+.1f} kHz over the run after the step, tau {pt['tau_d'] * 1e9:.0f} ns) "
            f"taken off: kvco {pt['kvco'] / 1e6:.2f} MHz/V, {pt['k_early'] / 1e6:.2f} MHz/V over",
            f"# the first 2 ns, {pt['k_late'] / 1e6:.2f} MHz/V over the last 20 ns; misfit rms {pt['rms'] / 1e6:.2f}, "
            f"worst {pt['worst'] / 1e6:.2f} MHz/V. The model: f = f(band, w),",
            "# w = vc - a (vc - x), dx/dt = (vc - x) / tau (model/loop.hpp); its Kvco stays the settled curve's",
            f"osc_port {pt['c']:.5e} {pt['lag_share']:.5f} {pt['lag_tau']:.4e}",
            f"# osc_port_kvco {pt['kvco']:.6e}   (the deck's own slope at VDD/2, Hz/V: for the record, not read by the model)"]


def extract(outdir, header, netlist, vdd, jobs=3, port=True):
    """Run the block decks at the corner given by header (models, temperature, .param vdd), netlist (every
    cell) and vdd; write outdir/model_params.txt; return its Path. RuntimeError on any failure. port=False
    leaves out the osc_port deck and its item (the loop bench measures the port at its own lock point)."""
    t_start = time.time()
    want_port = port
    c = Corner(outdir, header, netlist, float(vdd))
    vdd = c.vdd
    if not Path(header).is_file() or not Path(netlist).is_file():
        raise RuntimeError(f"blockfit: header {header} or netlist {netlist} is missing")
    mid = vdd / 2
    window = (0.30 - 1e-9, vdd - 0.30 + 1e-9)
    # bench/vco.sp's running state for its first point (band 7): tank common mode and tail node per corner
    cm0 = 0.4236 if vdd < 1.17 else (0.4319 if vdd > 1.23 else 0.4245)
    vt0 = 0.9002 if vdd < 1.17 else (0.9003 if vdd > 1.23 else 0.8950)

    pool = Pool(jobs)
    plan = osc_plan(vdd)
    depth = chain_len(plan)
    pool.add("bias", lambda _: {"pg": c.bias_pg()}, prio=10 * max(depth.values()) + 10)
    for key, (band, v, parent) in plan.items():
        def fn(prev, band=band, v=v, parent=parent):
            if parent is None:
                res = c.osc_point(band, v, cm0, vt0, 36e-9, pg=prev["pg"])
            else:
                res = c.osc_point(band, v, prev["cm"], prev["vt"], 20e-9, pg=prev["pg"])
            res["pg"] = prev["pg"]
            inside = window[0] <= v <= window[1]
            if "bad" in res and inside:
                raise RuntimeError(f"blockfit: {res['name']} (band {band}, VCTRL {v:.3f} V): {res['bad']}")
            if "bad" in res:
                # left out; its children start from the parent's state
                print(f"blockfit: {res['name']} left out (outside the control window): {res['bad']}", flush=True)
                if prev is not None:
                    res["cm"], res["vt"] = prev["cm"], prev["vt"]
            return res
        pool.add(("osc",) + key, fn, parent=("osc",) + parent if parent else "bias", prio=10 * depth[key])

    pump_pts = [(t, mid) for t in range(16)]
    for t in PUMP_EXTRA:
        pump_pts += [(t, v) for v in (0.0, 0.15, 0.30, vdd - 0.30, vdd - 0.15, vdd)]
    # the longest block runs start beside the first oscillator point; the short ones fill in before the
    # oscillator's last short chains (priority 10 x the chain below a point)
    pool.add("pfd", lambda _: c.pfd(), prio=10 * depth[("b07", "mid")] - 1)
    pool.add("pump", lambda _: c.pump(pump_pts), prio=10 * depth[("b07", "mid")] - 2)
    pool.add("div", lambda _: c.div(), prio=50)
    pool.add("clamp", lambda _: c.clamp(), prio=45)
    # VCTRL's capacitance beside C1 with the filter and the pump (no oscillator: its share is the running
    # port's, osc_port below; the AC's oscillator sat at its DC operating point, not running)
    pool.add("ac", lambda _: c.vctrl_ac(with_vco=False), prio=40)

    # the oscillator's VCTRL port (T-1), on the band nearest 8.0 GHz at VDD/2, from that point's state
    def port(mids):
        near = min((r for r in mids if "bad" not in r), key=lambda r: abs(r["f"] - 8.0e9))
        return c.osc_port(near["band"], near["cm"], near["vt"], near["pg"])
    if want_port:
        pool.add("osc_port", port, parent=[("osc", f"b{b:02d}", "mid") for b in range(16)], prio=30)
    # the oscillator's start and settle after its enable and a band switch (S-5): one 260 ns run (about 2
    # minutes of CPU at tt, the longest single run: it starts beside the first oscillator point), bias PG held
    pool.add("osc_settle", lambda prev: c.osc_settle(prev["pg"], mid), parent="bias",
             prio=10 * depth[("b07", "mid")] - 3)
    done = pool.run()

    osc = sorted((r for k, r in done.items() if k[0] == "osc"), key=lambda r: (r["band"], r["vctrl"]))
    # the running state of each oscillator point (tank common mode, tail node) and the bias gate, for this run's
    # lock decks (lock_points): a file of this run's own, read by nothing else
    (Path(outdir) / "osc_states.txt").write_text(
        "# band vctrl_V cm_V vt_V: the oscillator points' running state (bench/blockfit.py extract)\n"
        f"pg {done['bias']['pg']:.9f}\n" +
        "".join(f"state {r['band']} {r['vctrl']:.4f} {r['cm']:.6f} {r['vt']:.6f}\n" for r in osc))
    cl, pf, dv, ac = done["clamp"], done["pfd"], done["div"], done["ac"]
    corner = re.sub(r"\s+", " ", Path(header).read_text().splitlines()[0].lstrip("* ")) if Path(header).stat().st_size else ""
    lines = [
        "# Keelo loop model parameters, measured by bench/blockfit.py (block decks through the corner's header",
        f"# and the cells' netlist). Corner: {corner}; header {header}; netlist {netlist}.",
        f"# {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}; {time.time() - t_start:.0f} s with {jobs} ngspice runs at once;",
        f"# {sum(c.cpu.values()):.0f} s of CPU in {len(c.cpu)} ngspice runs (oscillator points "
        f"{sum(v for k, v in c.cpu.items() if k.startswith('osc_b')):.0f} s; " +
        ", ".join(f"{k} {v:.0f} s" for k, v in sorted(c.cpu.items()) if not k.startswith("osc_b")) + ").",
        "# Units: V, Hz, A, s, ohm, F; swing in mVppd (differential peak to peak of the tank).",
        f"vdd {vdd:.6g}",
        "# osc <band> <vctrl_V> <f_Hz> <swing_mVppd>: settled point (bias + vco + coil + cmldiv2 A, bench/vco.sp's",
        "# method: .ic at the running common mode and tail node, kick, wait, two 6 ns windows; f from the second)",
    ]
    for r in osc:
        if "bad" in r:
            lines.append(f"# left out: band {r['band']} at VCTRL {r['vctrl']:.3f} V: {r['bad']}")
        else:
            lines.append(f"osc {r['band']} {r['vctrl']:.4f} {r['f']:.6e} {r['swing'] * 1e3:.1f}"
                         f"   # windows {r['drift'] / 1e6:+.3f} MHz apart")
    lines += ["# pump <T> <vctrl_V> <iup_A> <idn_A>: UP alone on (current into VCTRL), DN alone on (current out",
              "# of VCTRL); VCTRL held by a source, the real bias, EN on; .op"]
    for t, v, iu, idn in sorted(done["pump"]):
        lines.append(f"pump {t} {v:.4f} {iu:.6e} {idn:.6e}")
    l0, l1, l2 = cl["levels"]
    lines += ["# clamp <csel> <level_V>: clamp on, pump off, into the real lpf; mean of VCTRL over the last 200 ns",
              "# of each 2.5 to 3.5 us phase (CSEL 01, then 00, then 10)",
              f"clamp 0 {l0:.6f}", f"clamp 1 {l1:.6f}", f"clamp 2 {l2:.6f}",
              "# clamp_tau: VCTRL after CSEL 01 -> 00, least-squares fit of exp(-t / tau) to (v - level) / step over",
              f"# 1 us from the switch; worst misfit {cl['worst'] * 100:.1f} % of the step, 1/e point at "
              f"{cl['t63'] * 1e9:.1f} ns, area of the settling {cl['area'] * 1e9:.1f} ns (the buffer slews and",
              "# overshoots, then holds VCTRL while C1 follows through R1: one exponential is a summary)",
              f"clamp_tau {cl['tau']:.4e}",
              *clamp_couple_lines(c, cl, done["ac"]),
              *osc_settle_lines(done["osc_settle"], mid),
              "# pfd: 40 ps REF and FB edges, 10 fF on each output, widths at VDD/2 in the third cycle; gain from",
              "# leads of -+20 ps; dead zone: the smallest tested |lead| (2, 3, 5, 10 ps, both signs) from which on",
              "# every tested lead's width difference (less that at 0) is within 10 % of gain x lead (0: all are)",
              f"pfd_ton {pf['ton']:.4e}", f"pfd_gain {pf['gain']:.5f}", f"pfd_deadzone {pf['deadzone']:.3e}",
              "# width difference (UP - DN) by lead, ps: " +
              " ".join(f"{k:+d}:{pf['wdiff'][k] * 1e12:.2f}" for k in sorted(pf['wdiff'])),
              "# div_delay: CLK 2 GHz (40 ps edges) 50 % rise to OUT 50 % rise, P = 8, 5 fF on OUT, mean of 6 edges",
              f"div_delay {dv['delay']:.4e}",
              "# filter: AC on a second lpf alone (C1 + C2 from 1 kHz, R1 from 1 MHz); c2 from VCTRL with lpf and pump",
              "# (EN on, idle, T = 4) at VDD/2, no oscillator (its charge is osc_port's), less the R1-C1 branch,",
              "# mean over " + ", ".join(f"{f / 1e6:.0f}" for f in ac["freqs"]) + " MHz: " +
              ", ".join(f"{x * 1e15:.1f}" for x in ac["c2_each"]) + f" fF (the lpf's own share "
              f"{ac['c2_lpf'] * 1e15:.1f} fF)",
              f"r1 {ac['r1']:.5e}", f"c1 {ac['c1']:.5e}", f"c2 {ac['c2']:.5e}",
              *(osc_port_lines(done["osc_port"], vdd) if want_port else
                ["# osc_port: not measured by this extract (its caller measures the port at its own lock point)"])]
    path = Path(outdir) / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    print(f"blockfit: parameters in {path} after {time.time() - t_start:.0f} s", flush=True)
    return path


def lock_points(outdir, header, netlist, vdd, locks, port_tag, jobs=2):
    """The oscillator at each target's lock point (design review U-1): locks is [(tag, band, vctrl)], the band
    and lock voltage that keelo_model gives each target on extract()'s file. One deck a target, the osc_port
    deck (the tank's load as the oscillator points, .ic from the band's VDD/2 point: osc_states.txt of this
    run's extract) with VCTRL stepped by PORT_DV about the lock voltage, as the loop bench's kvco_lock deck:
    port_fit's settled slope and the frequency at the lock voltage (the frequency before the step plus
    kvco PORT_DV / 2). Appends to outdir/model_params.txt an osc_lock item a target (the model's curve takes
    that frequency and slope there) and the osc_port item of target port_tag (the port where that target
    locks, in place of VDD/2). Returns {tag: port_fit's figures}."""
    c = Corner(outdir, header, netlist, float(vdd))
    path = Path(outdir) / "model_params.txt"
    states, pg = {}, None
    for line in (Path(outdir) / "osc_states.txt").read_text().splitlines():
        tok = line.split("#")[0].split()
        if tok and tok[0] == "pg":
            pg = float(tok[1])
        elif tok and tok[0] == "state":
            states[(int(tok[1]), round(float(tok[2]), 4))] = (float(tok[3]), float(tok[4]))
    mid = round(c.vdd / 2, 4)
    if pg is None or any((b, mid) not in states for _, b, _ in locks):
        raise RuntimeError(f"blockfit: {Path(outdir) / 'osc_states.txt'} lacks the bias gate or a lock band's VDD/2 state")
    pool = Pool(jobs)
    for tag, band, v in locks:
        cm, vt = states[(band, mid)]
        pool.add(tag, lambda _, band=band, v=v, cm=cm, vt=vt, tag=tag:
                 c.osc_port(band, cm, vt, pg, centre=v, name=f"osc_lock_{tag}"))
    done = pool.run()
    lines = ["# osc_lock <band> <vctrl_V> <f_Hz> <kvco_Hz_per_V>: the oscillator at each target's lock point (lock decks:",
             "# the osc_port deck with VCTRL stepped by "
             f"{PORT_DV * 1e3:.0f} mV about the lock voltage that keelo_model gave the target on the lines above; f at",
             "# the lock voltage = the settled frequency before the step + kvco x half the step). The model's curve passes",
             "# through f with that slope there (model/params.hpp, osc_lock)"]
    for tag, band, v in locks:
        r = done[tag]
        f = r["f0"] + r["kvco"] * PORT_DV / 2
        lines.append(f"osc_lock {band} {v:.5f} {f:.6e} {r['kvco']:.6e}   # {tag}: fit rms {r['rms'] / 1e6:.2f} MHz/V, "
                     f"{r['k_early'] / 1e6:.1f} MHz/V over the first 2 ns; port {r['c'] * 1e15:.1f} fF, lag share "
                     f"{r['lag_share']:.3f}, {r['lag_tau'] * 1e9:.2f} ns")
    pt = dict(done[port_tag])
    lines += [f"# osc_port: from the lock deck of {port_tag} (band {pt['band']}, "
              f"{pt['centre']:.4f} V), the port where that target locks",
              f"osc_port {pt['c']:.5e} {pt['lag_share']:.5f} {pt['lag_tau']:.4e}"]
    with open(path, "a") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"blockfit: lock decks {sum(v for k, v in c.cpu.items()):.0f} s of CPU in {len(c.cpu)} ngspice runs", flush=True)
    return done, c.cpu


def read_params(path):
    """The parameter file as a dict: osc -> {(band, vctrl): (f, swing)}, pump -> {(T, vctrl): (iup, idn)},
    clamp -> {csel: level}, and every scalar item."""
    out = {"osc": {}, "pump": {}, "clamp": {}}
    for line in Path(path).read_text().splitlines():
        tok = line.split("#")[0].split()
        if not tok:
            continue
        if tok[0] == "osc":
            out["osc"][(int(tok[1]), float(tok[2]))] = (float(tok[3]), float(tok[4]))
        elif tok[0] == "pump":
            out["pump"][(int(tok[1]), float(tok[2]))] = (float(tok[3]), float(tok[4]))
        elif tok[0] == "clamp":
            out["clamp"][int(tok[1])] = float(tok[2])
        elif tok[0] == "osc_settle_en" and len(tok) == 3:
            out[tok[0]] = (float(tok[1]), float(tok[2]))
        elif tok[0] == "osc_lock" and len(tok) == 5:
            out.setdefault("osc_lock", []).append((int(tok[1]), float(tok[2]), float(tok[3]), float(tok[4])))
        elif tok[0] == "osc_port" and len(tok) == 4:
            out[tok[0]] = (float(tok[1]), float(tok[2]), float(tok[3]))
        elif len(tok) == 2:
            out[tok[0]] = float(tok[1])
        else:
            raise RuntimeError(f"blockfit: unparsed line in {path}: {line}")
    return out


def figures(path):
    """A few figures of a parameter file, name -> number."""
    p = read_params(path)
    vdd = p["vdd"]
    mid = vdd / 2
    fig = {}

    def osc_at(band, v):
        for (b, vc), (f, _) in p["osc"].items():
            if b == band and abs(vc - v) < 1e-3:
                return f
        raise RuntimeError(f"blockfit: no oscillator point band {band} at {v:.3f} V")

    for b in BANDS_VC:
        fig[f"f_b{b:02d}_mid_ghz"] = osc_at(b, mid) / 1e9
        fig[f"kvco_b{b:02d}_mhz_per_v"] = (osc_at(b, mid + 0.15) - osc_at(b, mid - 0.15)) / 0.30 / 1e6
    for t in PUMP_EXTRA:
        iu, idn = p["pump"][(t, round(mid, 4))] if (t, round(mid, 4)) in p["pump"] else next(
            v for (tt, vc), v in p["pump"].items() if tt == t and abs(vc - mid) < 1e-3)
        fig[f"icp_t{t}_ua"] = 0.5 * (iu + idn) * 1e6
        if iu + idn > 0:     # a code with no current (planted fault 2 at T = 0) has no mismatch to print
            fig[f"icp_t{t}_mismatch_pct"] = 100 * (iu - idn) / (0.5 * (iu + idn))
    for k, name in ((0, "mid"), (1, "lo"), (2, "hi")):
        fig[f"clamp_{name}_v"] = p["clamp"][k]
    fig["clamp_tau_ns"] = p["clamp_tau"] * 1e9
    fig["clamp_couple"] = p["clamp_couple"]
    fig["osc_start_ns"] = p["osc_start"] * 1e9
    fig["osc_tau_en_ns"] = p["osc_settle_en"][0] * 1e9
    fig["osc_df_en_mhz"] = p["osc_settle_en"][1] / 1e6
    fig["osc_tau_sw_ns"] = p["osc_settle_sw"] * 1e9
    fig["pfd_ton_ps"] = p["pfd_ton"] * 1e12
    fig["pfd_gain"] = p["pfd_gain"]
    fig["pfd_deadzone_ps"] = p["pfd_deadzone"] * 1e12
    fig["div_delay_ps"] = p["div_delay"] * 1e12
    fig["r1_kohm"] = p["r1"] / 1e3
    fig["c1_pf"] = p["c1"] * 1e12
    fig["c2_pf"] = p["c2"] * 1e12
    if "osc_port" in p:
        c, share, tau = p["osc_port"]
        fig["osc_port_c_pf"] = c * 1e12
        fig["osc_port_fast_share"] = 1 - share
        fig["osc_port_lag_ns"] = tau * 1e9
        fig["c_vctrl_pf"] = (p["c2"] + c) * 1e12
    return fig


def main():
    import sys
    need = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"blockfit: {name} is not set (run through signoff)")
        need[name] = os.environ[name]
    try:
        path = extract(outdir=Path(need["SIGNOFF_DIR"]), header=need["SIGNOFF_HEADER"],
                       netlist=need["SIGNOFF_NETLIST"], vdd=float(need["SIGNOFF_VDD"]), jobs=3)
    except RuntimeError as exc:
        sys.exit(str(exc))
    for name, value in figures(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
