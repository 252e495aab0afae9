#!/usr/bin/env python3
"""Standby current of the whole macro and of each block, clock stopped low, schematic array, for the datasheet.

usage: standby.py [CORNER]
"""
import re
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


# instance names of the macro and the block each one belongs to
BLOCKS = [("XCLK", "clock and latches"), ("XWP", "write pulse"), ("XWDEC", "write decoder"),
          ("XRDEC", "read decoder"), ("XARR", "array"), ("XWD", "write drivers"), ("XRC", "read columns")]


def block_of(instance):
    for prefix, block in BLOCKS:
        if instance == prefix or (prefix in ("XWD", "XRC") and re.fullmatch(prefix + r"\d+", instance)):
            return block
    raise ValueError(f"instance {instance} belongs to no block")


def split_supplies(macro):
    """namra_macro with each block on its own supply node behind a 0 V source vs_<k>, in the order of BLOCKS.

    Every instance statement, continuation lines included, gets its VDD replaced; other lines stay.
    """
    lines = macro.splitlines()
    statements, current = [], None
    for line in lines:
        if line.startswith("+") and current is not None:
            current.append(line)
            continue
        current = [line]
        statements.append(current)
    out, found = [], set()
    for statement in statements:
        name = statement[0].split()[0] if statement[0].split() else ""
        if name.upper().startswith("X"):
            block = block_of(name.upper())
            supply = f"vdd_{[b for _, b in BLOCKS].index(block)}"
            replaced = [re.sub(r"\bVDD\b", supply, line) for line in statement]
            if replaced == statement:
                raise ValueError(f"instance {name} has no VDD")
            found.add(block)
            out += replaced
        elif statement[0].lower().startswith(".ends"):
            out += [f"Vs_{k} VDD vdd_{k} 0" for k in range(len(BLOCKS))] + statement
        else:
            out += statement
    missing = [b for _, b in BLOCKS if b not in found]
    if missing:
        raise ValueError(f"no instance of {', '.join(missing)}")
    return "\n".join(out) + "\n"


def deck(corner):
    contents = {row: vectors.checkerboard(row) for row in range(vectors.ROWS)}
    text, stop = plot_cycle.schematic_macro(IDLE, contents, corner)
    macro = (ROOT / "spice" / "namra_macro.sp").read_text()
    start = text.index(macro)
    text = text[:start] + split_supplies(macro) + text[start + len(macro):]
    end = stop + SETTLE_NS
    sources = [f"v.xm.vs_{k}#branch" for k in range(len(BLOCKS))]
    measures = "".join(f"meas tran charge_{k} integ {source} from={end - WINDOW_NS:g}n to={end:g}n\n"
                       f"let i_{k} = 1e6*charge_{k}/{WINDOW_NS * 1e-9:g}\n"
                       f"echo \"block_ua {k} $&i_{k}\" >> standby.txt\n"
                       for k, source in enumerate(sources))
    # the clock stays low after its last cycle, so the RBLs sit precharged and every word line is low
    return (text
            + "\n.control\nset num_threads=1\noption method=gear\n" + decks.OP_OPTIONS + "\n"
            + f"save i(vddm) {' '.join(sources)}\n"
            + f"tran 1n {end:g}n\n"
            + f"meas tran charge integ i(vddm) from={end - WINDOW_NS:g}n to={end:g}n\n"
            + f"let i_ua = -1e6*charge/{WINDOW_NS * 1e-9:g}\n"
            + "echo \"standby_ua $&i_ua\" > standby.txt\n" + measures + ".endc\n.end\n")


def read_current(text):
    """The whole macro's current and each block's in uA; the blocks must add up to the whole within 1%."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "standby_ua":
        raise ValueError(f"cannot read {text[:80]!r}")
    total = float(lines[0][1])
    if not total > 0:
        raise ValueError(f"standby current {total} uA is not positive")
    blocks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] != "block_ua" or not fields[1].isdigit() or int(fields[1]) >= len(BLOCKS):
            raise ValueError(f"cannot read {' '.join(fields)!r}")
        value = float(fields[2])
        if value != value:
            raise ValueError(f"block {fields[1]} is not a number")
        blocks[BLOCKS[int(fields[1])][1]] = value
    if len(blocks) != len(BLOCKS):
        raise ValueError(f"{len(blocks)} block currents, expected {len(BLOCKS)}")
    if abs(sum(blocks.values()) - total) > 0.01 * total:
        raise ValueError(f"the blocks add up to {sum(blocks.values()):.3f} uA against {total:.3f} uA")
    return total, blocks


def main(corner="ff"):
    text = corners.run(deck(corner), ["standby.txt"], limit=3600)["standby.txt"]
    process, vdd, temp = corners.CORNERS[corner]
    total, blocks = read_current(text)
    print(f"macro standby current at {corner} ({process}, {vdd} V, {temp} C), schematic: {total:.3f} uA")
    for block, value in blocks.items():
        print(f"  {block}: {value:.3f} uA")


if __name__ == "__main__":
    main(*sys.argv[1:])
