#!/usr/bin/env python3
"""Settling of the replica bias from power-up, for the datasheet's wake-up time.

usage: wakeup.py [CORNER ...]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
import corners  # noqa: E402
from namra import timing  # noqa: E402

RAMP_NS = 10.0
STOP_NS = 5000.0
BAND = 0.01


def deck(corner):
    cells = "\n".join(f".include {ROOT}/spice/{name}.sp" for name in ["namra_gates", "namra_write_pulse"])
    return (corners.header(corner) + cells + "\n"
            + f"Vdd vdd 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})\n"
            # clock held low, write disabled, code 5, as between writes
            + "Rclk clk 0 1k\nRwe we 0 1k\nRt0 trim0 vdd 1k\nRt1 trim1 0 1k\nRt2 trim2 vdd 1k\n"
            + "Xwp clk we trim0 trim1 trim2 wpulse vdd 0 namra_write_pulse\nCwpulse wpulse 0 60f\n"
            + ".ic v(xwp.vrep)=0\n"
            + ".control\nset num_threads=1\noption method=gear\nsave xwp.vrep\n"
            + f"tran 1n {STOP_NS:g}n uic\nwrdata vrep.txt xwp.vrep\n.endc\n.end\n")


def settling_ns(times, values, band=BAND):
    """Last time the trace is outside band (relative) of its final value; the trace must end settled."""
    if len(times) != len(values) or len(times) < 10:
        raise ValueError("trace too short")
    final = values[-1]
    if final <= 0:
        raise ValueError(f"final value {final} V is not positive")
    tail = values[int(0.9 * len(values)):]
    if max(tail) - min(tail) > band * final:
        raise ValueError("trace has not settled by its end")
    outside = [t for t, v in zip(times, values) if abs(v - final) > band * final]
    return outside[-1] if outside else times[0]


def main(names):
    for corner in names or ["tt", "fs", "ss"]:
        text = corners.run(deck(corner), ["vrep.txt"], limit=1800)["vrep.txt"]
        times, (vrep,) = timing.read_traces(text, 1)
        process, vdd, temp = corners.CORNERS[corner]
        print(f"replica bias at {corner} ({process}, {vdd} V, {temp} C): {vrep[-1]:.3f} V, "
              f"within 1% after {settling_ns(times, vrep) - RAMP_NS:.0f} ns from the supply ramp's end")


if __name__ == "__main__":
    main(sys.argv[1:])
