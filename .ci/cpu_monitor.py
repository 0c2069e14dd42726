#!/usr/bin/env python3
"""CPU time of CI, bench by bench: observes the processes that run under the clone's build/ folder.

    .ci/cpu_monitor.py ROOT OUT.csv STOPFILE

Polls /proc once a second. Every process whose working directory lies under ROOT/build is recorded with
its own user + system time (not its children's: each child is a process of its own here) at its last poll,
and with the folder it ran in. When STOPFILE exists it writes OUT.csv (one row a process: pid, command,
folder, CPU seconds) and stops. A process's last second before it exits can fall between two polls, so a
bench's figure is low by at most about one second a process; the whole of .ci/run's CPU time comes from
the shell's `times` in .ci/run, not from here. signoff's run folders are build/signoff/NAME/spec/BENCH/...
(and the faults' folders beside them), so summing by folder gives each bench's CPU time (.ci/cpu_table.py).
It reads /proc only; it starts, stops and changes nothing.
"""
import csv
import os
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def main():
    root, out, stop = os.path.realpath(sys.argv[1]), sys.argv[2], sys.argv[3]
    build = os.path.join(root, "build") + os.sep
    seen = {}   # (pid, start time) -> [command, folder, cpu seconds]
    while not os.path.exists(stop):
        for pid in os.listdir("/proc"):
            if not pid.isdigit():
                continue
            try:
                cwd = os.readlink(f"/proc/{pid}/cwd")
                if not cwd.startswith(build):
                    continue
                with open(f"/proc/{pid}/stat") as f:
                    stat = f.read()
            except OSError:
                continue    # gone, or not ours to read
            comm = stat[stat.index("(") + 1:stat.rindex(")")]
            fields = stat[stat.rindex(")") + 2:].split()
            utime, stime, start = int(fields[11]), int(fields[12]), fields[19]
            seen[(pid, start)] = [comm, cwd[len(root) + 1:], (utime + stime) / TICK]
        time.sleep(1.0)
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["pid", "command", "folder", "cpu_s"])
        for (pid, _), (comm, folder, cpu) in sorted(seen.items(), key=lambda kv: int(kv[0][0])):
            w.writerow([pid, comm, folder, f"{cpu:.2f}"])


if __name__ == "__main__":
    main()
