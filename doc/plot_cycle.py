#!/usr/bin/env python3
"""Draws doc/cycle_tt.png: one simultaneous read-and-write cycle of the macro at tt, 1.5 V, 27 C."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
import corners  # noqa: E402
from namra import decks, vectors  # noqa: E402

CYCLES = [vectors.Cycle(1, 0x5555, 0), vectors.Cycle(None, None, 0)]
CONTENTS = {row: (0xFFFF if row == 0 else 0x0000) for row in range(vectors.ROWS)}
NODES = ["clk", "xm.wwl1", "xm.xarr.xr1c0.n1", "xm.rwl0", "xm.rbl0", "xm.xrc0.sense"]
LABELS = ["CLK", "WWL row 1", "n1, row 1 bit 0 (written 1)", "RWL row 0", "RBL bit 0", "sense output bit 0"]


def schematic_macro(cycles, contents, corner):
    """Header, the schematic leaf cells and the macro bench of decks.stimulus; returns the text and its stop time."""
    body, stop = decks.stimulus(cycles, contents)
    text = "\n".join(body)
    macro = (ROOT / "spice" / "namra_macro.sp").read_text()
    text = text.replace(".include spice/namra_macro.sp", macro).replace("$PDK_ROOT", corners.PDK_ROOT)
    cells = "\n".join(f".include {ROOT}/spice/{name}.sp" for name in
                      ["namra_gates", "namra_bitcell", "namra_array", "namra_row_decoder", "namra_write_pulse",
                       "namra_write_driver", "namra_read_column", "namra_clock", "namra_latch"])
    return corners.header(corner) + cells + "\n" + text, stop


def deck():
    text, stop = schematic_macro(CYCLES, CONTENTS, "tt")
    return (text
            + f"\n.control\nset num_threads=1\noption method=gear\n{decks.OP_OPTIONS}\nsave {' '.join(NODES)}\n"
            + f"tran 10p {stop:g}n\nwrdata cycle.txt {' '.join(NODES)}\n.endc\n.end\n")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    text = corners.run(deck(), ["cycle.txt"], limit=3600)["cycle.txt"]
    rows = [list(map(float, line.split())) for line in text.splitlines() if line.strip()]
    times = [r[0] * 1e9 for r in rows]
    figure, axes = plt.subplots(len(NODES), 1, sharex=True, figsize=(6.4, 6.0))
    for k, (axis, label) in enumerate(zip(axes, LABELS)):
        axis.plot(times, [r[2 * k + 1] for r in rows], linewidth=1.0)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, 1.7)
        axis.text(0.01, 0.75, label, transform=axis.transAxes, fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(8, 32)
    figure.suptitle("Write row 1 while reading row 0, tt, 1.5 V, 27 C, TRIM 5", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "cycle_tt.png", dpi=80)


if __name__ == "__main__":
    main()
