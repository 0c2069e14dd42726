#!/usr/bin/env python3
"""Scratch (h-spe): one.py over groups x seeds, at most J at once; appends JSON lines to OUT.jsonl.
usage: many.py CORNER CPFILE TAG POINTS J GROUPS SEEDS   (GROUPS a,b; SEEDS 1-8 or 0)"""
import subprocess, sys, os, json
from concurrent.futures import ThreadPoolExecutor
corner, cp, tag, pts, J, groups, seeds = sys.argv[1:8]
if "-" in seeds:
    a, b = map(int, seeds.split("-")); seeds = list(range(a, b + 1))
else:
    seeds = [int(x) for x in seeds.split(",")]
env = dict(os.environ, SPICE_USERINIT_DIR="/work/wt/spe/build/spe/probe-ss2/spice", OMP_NUM_THREADS="1")
jobs = [(g, s) for g in groups.split(",") for s in seeds]
def run(js):
    g, s = js
    out = f"/work/wt/spe/build/spe/scr/runs/{tag}/{corner}-{g}-{s}"
    p = subprocess.run(["python3", "/work/wt/spe/build/spe/scr/one.py", corner, str(s), g, cp, out, pts],
                       capture_output=True, text=True, env=env)
    line = p.stdout.strip().splitlines()[-1] if p.returncode == 0 and p.stdout.strip() else json.dumps(
        {"corner": corner, "seed": s, "group": g, "error": (p.stdout + p.stderr)[-400:]})
    with open(f"/work/wt/spe/build/spe/scr/{tag}.jsonl", "a") as f:
        f.write(line + "\n")
    return line
with ThreadPoolExecutor(int(J)) as ex:
    for l in ex.map(run, jobs):
        print(l, flush=True)
