#!/usr/bin/env python3
"""Draws the datasheet's curves from the `signoff sim` or `signoff run` folders laid out under RUNS.

usage: plot_datasheet.py RUNS OUTDIR [CORNER,...]
"""
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra.read_fit import echoed  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fs", "sf"]


bench_figures = echoed

FIT_PULSE = re.compile(r"^write_fit p([0-7])_ns = (\S+)(?: \((cut by CLK|no pulse)\))?$")


def fitted_pulses(text):
    """Code, width and note of each of the eight pulses that the write fit printed; all eight must be there."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("write_fit p"):
            continue
        match = FIT_PULSE.match(line.strip())
        if not match:
            raise ValueError(f"cannot read {line!r}")
        code, width, note = int(match.group(1)), float(match.group(2)), match.group(3) or ""
        if code in found:
            raise ValueError(f"code {code} printed twice")
        if not math.isfinite(width) or width < 0 or (width == 0) != (note == "no pulse"):
            raise ValueError(f"bad width in {line!r}")
        found[code] = (width, note)
    if sorted(found) != list(range(8)):
        raise ValueError(f"pulses of codes {sorted(found)} only")
    return [found[code] for code in range(8)]


def sample_values(text, row, corner=None):
    """Values of one row over the mismatch samples of a values.csv, of one corner where given; no sample fails."""
    values = []
    for record in csv.DictReader(text.splitlines()):
        if record.get("row") != row:
            continue
        where = record.get("where", "")
        if "sample" not in where:
            raise ValueError(f"{row}: {where!r} is not a sample")
        if corner and not where.startswith(f"{corner} sample"):
            continue
        values.append(float(record["value"]))
    if not values:
        raise ValueError(f"no samples of {row}")
    return values


def command_log(runs, bench, corner):
    return (Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner / "command.log").read_text()


def main(runs, outdir, corners=CORNERS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir = Path(outdir)

    # pulse law at each corner, from the model bench's write fit at the corner's own supply and temperature
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in corners:
        pulses = fitted_pulses(command_log(runs, "model", corner))
        shown = [(code, width) for code, (width, note) in enumerate(pulses) if note == ""]
        line, = ax.semilogy([c for c, _ in shown], [w for _, w in shown], "o-", label=corner)
        cut = [(code, width) for code, (width, note) in enumerate(pulses) if note == "cut by CLK"]
        if cut:
            ax.semilogy([c for c, _ in cut], [w for _, w in cut], "x", color=line.get_color())
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("write pulse at far-end WWL (ns)")
    ax.set_title("Pulse law at each corner (x: cut by the falling clock)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(outdir / "pulse_law.png")

    # read access over the corners
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    transistor, model = [], []
    for corner in corners:
        found = bench_figures(command_log(runs, "model", corner), ["t_access_ns", "model_read_access_ns"])
        transistor.append(found["t_access_ns"])
        model.append(found["model_read_access_ns"])
    place = range(len(corners))
    ax.bar([p - 0.2 for p in place], transistor, 0.4, label="transistors, extracted array")
    ax.bar([p + 0.2 for p in place], model, 0.4, label="model")
    ax.set_xticks(list(place), corners)
    ax.set_ylabel("read access, RWL 50% to sense 50% (ns)")
    ax.set_title("Read access over the corners")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(outdir / "read_access.png")

    # read noise margin over mismatch
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in corners:
        values = sample_values((Path(runs) / f"rnm_{corner}" / "spec" / "values.csv").read_text(), "read_noise_margin", corner)
        ax.hist(values, bins=20, alpha=0.5, label=f"{corner}, {len(values)} samples")
    ax.axvline(80, color="k", linestyle="--", label="limit 80 mV")
    ax.set_xlabel("read noise margin (mV)")
    ax.set_ylabel("samples")
    ax.set_title("Read noise margin, schematic cell")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(outdir / "rnm.png")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_datasheet.py RUNS OUTDIR [CORNER,...]")
    main(sys.argv[1], sys.argv[2], *([sys.argv[3].split(",")] if len(sys.argv) == 4 else []))
