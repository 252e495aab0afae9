#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges.

Outside CI (make crossings). Each run goes through signoff sim into build/crossings/, and the
rows it judged are gathered into build/crossings/table.md.
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/namra.toml"

CROSSINGS = {
    "ss_0C": ("ss", "temp=0"),
    "ff_1v35_70C": ("ff", "vdd=1.35"),
    "ff_1v65_0C": ("ff", "temp=0"),
    "fs_70C": ("fs", "temp=70"),
    "sf_0C": ("sf", "temp=0"),
}

BENCHES = {
    "namra_bitcell": "write_window",
    "namra_read_column": "read_column",
    "namra_row_decoder": "row_decoder",
    "namra_write_pulse": "write_pulse_idle",
    "namra_latch": "latch_timing",
}


def run(job):
    block, bench, crossing = job
    corner, at = CROSSINGS[crossing]
    out = ROOT / "build" / "crossings" / f"{bench}_{crossing}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", at, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{bench}_{crossing}.log").write_text(done.stdout + done.stderr)
    rows = []
    for line in done.stdout.splitlines():
        if line.startswith("row "):
            rows.append(line[4:])
    if done.returncode != 0 or not rows:
        rows.append(f"did not run (exit {done.returncode}), see build/crossings/{bench}_{crossing}.log")
    return block, bench, crossing, rows


def main():
    jobs = [(block, bench, crossing) for block, bench in BENCHES.items() for crossing in CROSSINGS]
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run, jobs))
    lines = ["| Block | Bench | Crossing | Row |", "|---|---|---|---|"]
    for block, bench, crossing, rows in results:
        for row in rows:
            lines.append(f"| {block} | {bench} | {crossing} | {row} |")
    table = "\n".join(lines) + "\n"
    (ROOT / "build" / "crossings" / "table.md").write_text(table)
    print(table)
    if any("did not run" in row for _, _, _, rows in results for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
