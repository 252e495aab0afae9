#!/usr/bin/env python3
"""Prints t_access_ns, the slowest read of 1, from the traces that benches/read_access.sp leaves in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra import decks, timing, vectors  # noqa: E402
from namra.timing import read_traces  # noqa: E402


def worst_access(times, columns, vdd):
    """Slowest read of 1 over every column, each read timed in its own window from its own word line."""
    wordlines = {0: columns[0], 15: columns[1]}
    senses = columns[2:]
    worst, held = 0.0, 0
    for start, end, word, cycle in decks.read_access_windows():
        row = decks.READ_ACCESS[cycle].read_row
        for column in range(vectors.WIDTH):
            bit = (word >> column) & 1
            found, zeros = timing.access_time(times, wordlines[row], senses[column], (start, end, bit), vdd)
            held += zeros
            if found is not None:
                worst = max(worst, found)
    return worst, held


def main(folder, vdd):
    times, columns = read_traces((Path(folder) / "access.txt").read_text(), 2 + vectors.WIDTH)
    worst, held = worst_access(times, columns, vdd)
    print(f"reads_of_zero_held = {held}")
    print(f"t_access_ns = {worst:.4f}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
