#!/usr/bin/env python3
"""Draws the datasheet's curves from the `signoff sim` or `signoff run` folders laid out under RUNS.

usage: plot_datasheet.py RUNS OUTDIR [CORNER,...]
"""
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra.read_fit import echoed  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fs", "sf"]


bench_figures = echoed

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

    # pulse law at each corner on the generator's own delay (pulse_law bench): solid at the corner's
    # own supply and temperature, dashed at its process, 1.5 V and 27 C
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    codes = list(range(8))
    for corner in corners:
        names = [f"p{k}_ns" for k in codes] + [f"trim_point_p{k}_ns" for k in codes]
        found = bench_figures(command_log(runs, "pulse_law", corner), names)
        line, = ax.semilogy(codes, [found[f"p{k}_ns"] for k in codes], "o-", label=corner)
        ax.semilogy(codes, [found[f"trim_point_p{k}_ns"] for k in codes], "--", color=line.get_color(), linewidth=0.8)
    ax.axhline(15.0, color="k", linestyle=":", linewidth=0.8)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("write pulse at far-end WWL (ns)")
    ax.set_title("Pulse law, own delay (dashed: 1.5 V, 27 C; dotted: CLK high)", fontsize=8)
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
