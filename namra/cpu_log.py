#!/usr/bin/env python3
"""CPU and wall time of each bench of a sign-off run, from samples of /proc.

usage: cpu_log.py watch LOG [PERIOD_S]    sample every process until killed
       cpu_log.py report LOG              one line per bench and corner

A process belongs to the run folder named by its SIGNOFF_DIR, which command benches and all
that they start inherit, or else by its working folder, where signoff runs its own decks and
tools. A process is charged what its last sample saw, so up to one period of CPU is lost for
each process that ends between samples, and one that lives less than a period may be missed.
"""
import csv
import os
import re
import sys
import time
from pathlib import Path

TICK_S = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100
RUN = re.compile(r"/build/signoff/([^/]+)/(.*)$")
SAMPLE = re.compile(r"_sample_\d+$")


def cpu_seconds(stat_text):
    """utime plus stime of /proc/PID/stat, in seconds; the name may hold spaces and brackets."""
    tail = stat_text[stat_text.rindex(")") + 2:].split()
    if len(tail) < 13:
        raise ValueError(f"cannot read {stat_text[:60]!r}")
    return (int(tail[11]) + int(tail[12])) / TICK_S


def folder_of(environ_bytes, cwd):
    """SIGNOFF_DIR of the environment, else the working folder."""
    for entry in environ_bytes.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return cwd


def key(folder):
    """(configuration, bench, corner) of a run folder; other folders are not of a sign-off run.

    build/signoff/namra/spec/march/tt/part0 gives (namra, march, tt), and every sample of
    build/signoff/namra/spec/rnm/ss_sample_7 gives (namra, rnm, ss); signoff's own tools in
    build/signoff/namra/cells/namra_array give (namra, cells, namra_array).
    """
    match = RUN.search(folder)
    if not match:
        return None
    parts = match.group(2).split("/")
    if parts[0] == "spec" and len(parts) >= 3:
        # the mismatch samples of a corner add up under the corner
        return match.group(1), parts[1], SAMPLE.sub("", parts[2])
    return match.group(1), parts[0], parts[1] if len(parts) > 1 else ""


def sample(proc=Path("/proc")):
    """{pid: (start ticks, folder, cpu seconds)} of every readable process."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            environ = (entry / "environ").read_bytes()
            cwd = os.readlink(entry / "cwd")
        except (OSError, ValueError):
            continue
        start = stat[stat.rindex(")") + 2:].split()[19]
        found[int(entry.name)] = (start, folder_of(environ, cwd), cpu_seconds(stat))
    return found


def watch(log, period):
    """Appends 'time pid start folder cpu' for every process whose CPU moved, until killed."""
    seen = {}
    with open(log, "a", newline="") as handle:
        writer = csv.writer(handle)
        while True:
            now = time.time()
            for pid, (start, folder, cpu) in sample().items():
                if seen.get((pid, start)) != cpu:
                    seen[(pid, start)] = cpu
                    writer.writerow([f"{now:.1f}", pid, start, folder, f"{cpu:.2f}"])
            handle.flush()
            time.sleep(period)


def summary(rows):
    """{(configuration, bench, corner): [cpu seconds, first time, last time]} from the log rows.

    Each process counts once with its highest CPU, under the bench of its folder.
    """
    processes = {}
    for number, row in enumerate(rows, 1):
        if len(row) != 5:
            raise ValueError(f"row {number}: {len(row)} fields, expected 5")
        try:
            when, pid, start, folder, cpu = float(row[0]), int(row[1]), row[2], row[3], float(row[4])
        except ValueError:
            raise ValueError(f"row {number}: cannot read {row!r}") from None
        found = processes.setdefault((pid, start), [folder, cpu, when, when])
        found[1] = max(found[1], cpu)
        found[2], found[3] = min(found[2], when), max(found[3], when)
    benches = {}
    for folder, cpu, first, last in processes.values():
        name = key(folder)
        if name is None:
            continue
        total = benches.setdefault(name, [0.0, first, last])
        total[0] += cpu
        total[1], total[2] = min(total[1], first), max(total[2], last)
    return benches


def report(log):
    with open(log, newline="") as handle:
        benches = summary(list(csv.reader(handle)))
    if not benches:
        raise SystemExit(f"{log}: no process of a sign-off run")
    print(f"{'configuration':14} {'bench':24} {'corner':12} {'cpu_s':>9} {'wall_s':>8}")
    for (config, bench, corner), (cpu, first, last) in sorted(benches.items()):
        print(f"{config:14} {bench:24} {corner:12} {cpu:9.0f} {last - first:8.0f}")
    print(f"{'total':52} {sum(value[0] for value in benches.values()):9.0f}")


def main(argv):
    if len(argv) in (2, 3) and argv[0] == "watch":
        watch(argv[1], float(argv[2]) if len(argv) == 3 else 2.0)
    elif len(argv) == 2 and argv[0] == "report":
        report(argv[1])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
