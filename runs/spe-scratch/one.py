#!/usr/bin/env python3
"""Scratch (h-spe): one pump session of bench/pfdcp.py (run_pump, point_result, unchanged) for one mismatch
sample with mismatch only in one group of instances (the kit's per-instance mm_ok = 0 elsewhere).
usage: one.py CORNER SEED GROUP CPFILE OUTDIR POINTS   (POINTS 'v:t,v:t'; SEED 0 = nominal libraries)"""
import json, re, sys, time, resource
from pathlib import Path
sys.path.insert(0, "/work/wt/spe/bench")
import pfdcp

corner, seed, group, cpfile, out, pts = sys.argv[1], int(sys.argv[2]), sys.argv[3], sys.argv[4], sys.argv[5], sys.argv[6]
VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}[corner]
TEMP = {"tt": 27, "ss": 125, "ff": -40}[corner]
R = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[corner]
mm = "_mismatch" if seed > 0 else ""
D = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
hdr = [f"* {corner} seed {seed} group {group}",
       f".lib {D}/cornerMOSlv.lib mos_{corner}{mm}", f".lib {D}/cornerMOShv.lib mos_{corner}{mm}",
       f".lib {D}/cornerRES.lib res_{R}{mm}", f".lib {D}/cornerCAP.lib cap_{R}{mm}",
       f".lib {D}/cornerHBT.lib hbt_{R}{mm}", f".lib {D}/cornerDIO.lib dio_{corner}",
       f".include {D}/sg13g2_bondpad.lib"] + ([f".option seed={seed}"] if seed > 0 else []) + [
       f".temp {TEMP}", f".param vdd={VDD}"]

G = {
 "all": None, "none": [],
 "sw_n": [("cp", r"x(uo|ud|do|dd)\d+n|xrs[pn]_n")], "sw_p": [("cp", r"x(uo|ud|do|dd)\d+p|xrs[pn]_p")],
 "sw_up_n": [("cp", r"x(uo|ud)\d+n")], "sw_dn_n": [("cp", r"x(do|dd)\d+n")],
 "sw_up_p": [("cp", r"x(uo|ud)\d+p")], "sw_dn_p": [("cp", r"x(do|dd)\d+p")],
 "sw_uo": [("cp", r"xuo\d+[np]")], "sw_ud": [("cp", r"xud\d+[np]")], "sw_do": [("cp", r"xdo\d+[np]")], "sw_dd": [("cp", r"xdd\d+[np]")],
 "sw_rep": [("cp", r"xrs.*")],
 "pfd": [("pfd", r".*"), ("sg13g2_nand2_1", r".*"), ("sg13g2_dlygate4sd1_1", r".*"), ("sg13g2_inv_4", r".*"), ("sg13g2_inv_8", r".*")],
 "nand3": [("sg13g2_nand3_1", r".*")],
 "drv": [("cp", r"x[toic][ud]\d[np]")],
 "cur": [("cp", r"xpf\d|xpa\d|xnd\d|xm.*|xrp.*|xrnd|xcbpf")],
 "a1": [("cp", r"xa1.*")], "a2": [("cp", r"xa2.*")], "a3cl": [("cp", r"xa3.*|xl\d|xt(lo|mi|hi).*|xcref")],
 "bias": [("bias", r".*")],
 "pfd_in": [("pfd", r"xi[rf]\d")], "pfd_core": [("pfd", r"x[ud][a-z]\d")],
}[group]

src = Path("/work/wt/spe/build/spe/scr/cells_base.spice").read_text().splitlines()
cpl = Path(cpfile).read_text().splitlines()
a = next(i for i, l in enumerate(cpl) if l.lower().startswith(".subckt cp "))
b = next(i for i, l in enumerate(cpl) if l.lower().startswith(".ends cp"))
s0 = next(i for i, l in enumerate(src) if l.lower().startswith(".subckt cp "))
s1 = next(i for i, l in enumerate(src) if l.lower().startswith(".ends cp"))
src = src[:s0] + cpl[a:b + 1] + src[s1 + 1:]
outl, sub = [], None
for l in src:
    m = re.match(r"\.subckt\s+(\S+)", l, re.I)
    if m: sub = m[1]
    if re.match(r"\.ends", l, re.I): sub = None
    if G is not None and re.match(r"[xX]\S+\s", l) and re.search(r"\s(sg13_lv_[np]mos|rppd|cap_cmim)\s", l):
        name = l.split()[0].lower()
        keep = any(sub and sub.lower() == gs.lower() and re.fullmatch(gr, name) for gs, gr in G)
        if not keep:
            code = l.split("$")[0].rstrip()
            l = code + " mm_ok=0"
    outl.append(l)
w = Path(out); w.mkdir(parents=True, exist_ok=True)
(w / "header.spice").write_text("\n".join(hdr) + "\n")
(w / "cells.spice").write_text("\n".join(outl) + "\n")
def _v(x):
    return VDD / 2 if x == "mid" else (VDD - 0.30 if x == "top" else float(x))
points = [(_v(p.split(":")[0]), int(p.split(":")[1])) for p in pts.split(",")]
t0 = time.time()
q, log = pfdcp.run_pump(str(w), str(w / "header.spice"), str(w / "cells.spice"), VDD, points)
res = {}
for n, (v, t) in enumerate(points):
    r = pfdcp.point_result(q, n, t, f"p{n}")
    res[f"{v:.3f}:{t}"] = r["spe"] * 1e12
cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
print(json.dumps({"corner": corner, "seed": seed, "group": group, "cp": cpfile, "spe": res,
                  "cpu_s": round(cpu.ru_utime + cpu.ru_stime, 1), "wall_s": round(time.time() - t0, 1)}))
