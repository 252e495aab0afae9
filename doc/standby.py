#!/usr/bin/env python3
"""Standby current of the whole macro at ff, 1.65 V, 70 C, schematic array, for the datasheet.

usage: standby.py [CORNER]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "doc"))
import corners  # noqa: E402
import plot_cycle  # noqa: E402
from namra import decks, vectors  # noqa: E402

IDLE = [vectors.Cycle(None, None, None)] * 2
SETTLE_NS = 200.0
WINDOW_NS = 50.0


def deck(corner):
    contents = {row: vectors.checkerboard(row) for row in range(vectors.ROWS)}
    text, stop = plot_cycle.schematic_macro(IDLE, contents, corner)
    end = stop + SETTLE_NS
    # the clock stays low after its last cycle, so the RBLs sit precharged and every word line is low
    return (text
            + "\n.control\nset num_threads=1\noption method=gear\n" + decks.OP_OPTIONS + "\n"
            + "save i(vddm)\n"
            + f"tran 1n {end:g}n\n"
            + f"meas tran charge integ i(vddm) from={end - WINDOW_NS:g}n to={end:g}n\n"
            + f"let i_ua = -1e6*charge/{WINDOW_NS * 1e-9:g}\n"
            + "echo \"standby_ua $&i_ua\" > standby.txt\n.endc\n.end\n")


def read_current(text):
    fields = text.split()
    if len(fields) != 2 or fields[0] != "standby_ua":
        raise ValueError(f"cannot read {text!r}")
    value = float(fields[1])
    if not value > 0:
        raise ValueError(f"standby current {value} uA is not positive")
    return value


def main(corner="ff"):
    text = corners.run(deck(corner), ["standby.txt"], limit=3600)["standby.txt"]
    process, vdd, temp = corners.CORNERS[corner]
    print(f"macro standby current at {corner} ({process}, {vdd} V, {temp} C), schematic: {read_current(text):.3f} uA")


if __name__ == "__main__":
    main(*sys.argv[1:])
