#!/usr/bin/env python3
"""Prints rnm_mv from the two sweeps that benches/rnm.sp leaves in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra import rnm  # noqa: E402


def main(folder, vdd):
    curves = []
    for name in ("forward.txt", "backward.txt"):
        parsed = rnm.read_curves((Path(folder) / name).read_text())
        if len(parsed) != 1:
            raise ValueError(f"{name}: expected one sweep, found {len(parsed)}")
        curves.append(parsed[0])
    margin = rnm.rnm(curves[0], curves[1], vdd)
    print(f"rnm_mv = {1000 * margin:.2f}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
