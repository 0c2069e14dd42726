#!/usr/bin/env python3
"""Sums .ci/cpu_monitor.py's rows by bench: CPU-minutes of each bench (and each fault) in one CI run.

    .ci/cpu_table.py OUT.csv

A folder build/signoff/NAME/spec/BENCH/... counts to "NAME BENCH"; a fault's folder counts to its fault
(the path's part after "faults/", where signoff puts one); anything else under build/ (make check's
builds) to "other". Prints a Markdown table, CPU-minutes, largest first, and the sum.
"""
import csv
import sys
from collections import defaultdict


def key(folder):
    parts = folder.split("/")
    if len(parts) >= 5 and parts[0] == "build" and parts[1] == "signoff":
        name = parts[2]
        if "faults" in parts:
            i = parts.index("faults")
            return f"{name} fault {parts[i + 1]}" if i + 1 < len(parts) else f"{name} faults"
        if "spec" in parts:
            i = parts.index("spec")
            if i + 1 < len(parts):
                return f"{name} {parts[i + 1]}"
        return f"{name} {parts[3]}"
    return "other"


def main():
    cpu, procs = defaultdict(float), defaultdict(int)
    with open(sys.argv[1]) as f:
        for row in csv.DictReader(f):
            k = key(row["folder"])
            cpu[k] += float(row["cpu_s"])
            procs[k] += 1
    if not cpu:
        sys.exit("cpu_table: no process was recorded")
    print("| bench | processes | CPU-minutes |")
    print("|---|---|---|")
    for k in sorted(cpu, key=cpu.get, reverse=True):
        print(f"| {k} | {procs[k]} | {cpu[k] / 60:.1f} |")
    print(f"| sum | {sum(procs.values())} | {sum(cpu.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()
