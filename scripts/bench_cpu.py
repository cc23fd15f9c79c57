#!/usr/bin/env python3
"""CPU time of each bench's simulators while a signoff run goes on, read from /proc."""

import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

SIMULATORS = ("ngspice", "vvp", "magic", "netgen", "klayout", "yosys", "openroad")
TICKS = os.sysconf("SC_CLK_TCK")


def cpu_seconds(stat):
    """User plus system time of one /proc/PID/stat line."""
    # the command name may hold spaces and brackets, so split after its closing bracket
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def bench_of(folder):
    """BENCH from a run folder .../spec/BENCH/CORNER, or None."""
    match = re.search(r"/spec/([^/]+)/[^/]+/?$", str(folder))
    return match[1] if match else None


def totals(last_seen):
    """Seconds per bench from the last reading of each process, keyed by (pid, bench)."""
    sums = defaultdict(float)
    for (_, bench), seconds in last_seen.items():
        sums[bench] += seconds
    return dict(sums)


def sample(last_seen):
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            if name not in SIMULATORS:
                continue
            bench = bench_of(os.readlink(entry / "cwd"))
        except (OSError, ValueError):
            continue
        if bench:
            last_seen[(int(entry.name), bench)] = cpu_seconds(stat)


def main():
    last_seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    while not stop:
        sample(last_seen)
        time.sleep(0.5)
    sample(last_seen)
    for bench, seconds in sorted(totals(last_seen).items()):
        print(f"bench CPU time: {bench} {seconds / 60:.1f} min")
    print(f"bench CPU time: all {sum(totals(last_seen).values()) / 60:.1f} min")


if __name__ == "__main__":
    sys.exit(main())
