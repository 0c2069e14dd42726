#!/usr/bin/env python3
"""Scratch (h-spe): cp variant: widths of instances matching REGEX times F.  usage: mk.py IN OUT REGEX F [REGEX F ...]"""
import re, sys
src, dst, rules = sys.argv[1], sys.argv[2], sys.argv[3:]
rules = [(re.compile(rules[i]), float(rules[i + 1])) for i in range(0, len(rules), 2)]
out = []
for l in open(src).read().splitlines():
    name = l.split()[0].lower() if l.strip() else ""
    for rx, f in rules:
        if rx.fullmatch(name):
            l = re.sub(r"\bw=([0-9.]+)u", lambda m: "w=%gu" % round(float(m[1]) * f, 4), l, count=1)
    out.append(l)
open(dst, "w").write("\n".join(out) + "\n")
