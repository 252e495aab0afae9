#!/usr/bin/env python3
"""Runs a whole-macro deck in one of the machine-wide slots and prints its figures.

usage: macro_run.py DECK [POST] [--trim]

The deck's figures are the lines 'figure NAME = NUMBER' that it echoes. POST names a module of namra
whose main(folder, vdd) prints more figures from the files that the deck left. With --trim the
trim runs first and its code replaces the deck's trim_code.
"""
import importlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, session, slots, trim  # noqa: E402

LIMIT_S = 40 * 60
FIGURE = re.compile(r"^figure\s+(\S+)\s*=\s*(\S+)\s*$")


TRIM_PARAM = re.compile(r"^\.param trim_code=\d+$", re.M)
CELL_NODE = re.compile(r"\bxarr\.(xr\d+c\d+)\.(n[12])\b")


def netlist_text():
    """The macro with its .include lines dropped; namra_array and the leaf cells come from signoff."""
    macro = (ROOT / "spice" / "namra_macro.sp").read_text()
    return "\n".join(line for line in macro.splitlines() if not line.lower().startswith(".include"))


def cell_nodes(text, flat):
    """Cell nodes as the array names them: xarr.xr0c0.n1, or xarr.xr0c0_n1 in the flat extraction."""
    return CELL_NODE.sub(r"xarr.\1_\2", text) if flat else text


def write_deck(folder, body):
    """The deck with signoff's header and leaf cells after its title line and the macro typed in.

    A deck that includes bias.spice gets it here, from the write pulse's own operating point. The
    deck reads the kit's cells and binned cards that it uses (session.kit_deck).
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    flat = decks.extracted_array(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    text = body.replace(".include spice/namra_macro.sp", netlist_text()).replace("$PDK_ROOT", pdk)
    lines = cell_nodes(text, flat).splitlines()
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]
    folder.mkdir(parents=True, exist_ok=True)
    if any(line.strip() == decks.BIAS_INCLUDE for line in lines):
        levels = write_pulse_levels(folder / "bias", trim_lines(lines), float(os.environ["SIGNOFF_VDD"]))
        ic = [f"v(xm.xwp.{node})={volts:.6g}" for node, volts in sorted(levels.items())]
        text = ["* write pulse at its operating point, solved alone by namra/macro_run.py"]
        text += [".ic " + " ".join(ic[start:start + 4]) for start in range(0, len(ic), 4)]
        (folder / "bias.spice").write_text("\n".join(text) + "\n")
    (folder / "deck.sp").write_text(session.kit_deck("\n".join(deck) + "\n", folder))


# The replica bias settles over up to a microsecond, and the nodes around it kick it through the starving
# gates, so a deck started by uic takes every node of the write pulse from its own operating point.
BIAS_NODES = ("vrep", "sink", "vx", "sout")
NODE_LINE = re.compile(r"^xwp\.([a-z][\w.]*)\s*=\s*(\S+)\s*$", re.I)
TRIM_LINE = re.compile(r"^(\.param trim_code=|Vtrim\d )", re.I)


def trim_lines(lines):
    """The deck's trim sources, so the write pulse alone sees the same code."""
    found = [line for line in lines if TRIM_LINE.match(line)]
    if sum(line.lower().startswith("vtrim") for line in found) != 3:
        raise ValueError("the deck has no three trim sources")
    return found


def bias_deck(header, netlist, trims):
    """namra_write_pulse alone with the deck's code, CLK and WE low as before a macro deck's first edge."""
    lines = ["* write pulse alone, operating point", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", *trims, "Xwp 0 0 trim0_s trim1_s trim2_s wpulse vdd 0 namra_write_pulse",
             ".control", "set num_threads=1", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_bias(output, vdd):
    """Node levels of the write pulse from 'xwp.NODE = VOLTS'; device-internal nodes are left out.

    A level off the rails, a node printed twice, or a missing node of BIAS_NODES fails.
    """
    levels = {}
    for line in output.splitlines():
        if not line.lower().startswith("xwp.") or "#" in line:
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"cannot read {line!r}")
        node = match.group(1).lower()
        try:
            volts = float(match.group(2))
        except ValueError:
            raise ValueError(f"cannot read {line!r}") from None
        if node in levels or not -0.01 * vdd <= volts <= 1.01 * vdd:
            raise ValueError(f"{line.strip()!r}: repeated or off the rails")
        levels[node] = volts
    missing = [node for node in BIAS_NODES if node not in levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    if not 0 < levels["vrep"] < vdd:
        raise ValueError(f"vrep at {levels['vrep']:g} V")
    return levels


def write_pulse_levels(folder, trims, vdd):
    """Operating point of the write pulse at the deck's corner and code."""
    folder.mkdir(parents=True, exist_ok=True)
    text = bias_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], trims)
    (folder / "deck.sp").write_text(session.kit_deck(text, folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"write pulse alone: ngspice failed ({done.returncode}): {errors[:3]}")
    return parse_bias(done.stdout, vdd)


def report(folder, message):
    """Progress of a long bench on stderr and in progress.log of the run folder, which `make march` follows."""
    line = f"{time.strftime('%H:%M:%S')} {Path(folder).name}: {message}"
    print(line, file=sys.stderr, flush=True)
    with open(Path(os.environ.get("SIGNOFF_DIR", Path(folder).parent)) / "progress.log", "a") as log:
        log.write(line + "\n")


def run(folder):
    """ngspice on folder/deck.sp inside a slot; returns its output, time points and CPU seconds."""
    with slots.slot():
        report(folder, "deck started")
        begin = time.monotonic()
        session.prepare(folder)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=LIMIT_S)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        report(folder, f"deck failed ({done.returncode})")
        raise RuntimeError(f"{folder.name}: ngspice failed ({done.returncode}): {errors[:3]}")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", done.stdout)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", done.stdout)
    if not points or not seconds:
        raise RuntimeError(f"{folder.name}: no time points or CPU time in the log")
    report(folder, f"deck ended, {float(seconds.group(1)):.0f} s of transient CPU, {int(points.group(1))} time points, "
                   f"{time.monotonic() - begin:.0f} s wall")
    return done.stdout, int(points.group(1)), float(seconds.group(1))


def figures(output):
    """'figure NAME = NUMBER' lines of a deck's output; a figure printed twice or not a number fails."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if not match or not re.fullmatch(r"[A-Za-z_]\w*", match.group(1)):
            raise ValueError(f"cannot read {line!r}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"cannot read {line!r}") from None
        if name in found:
            raise ValueError(f"{name} printed twice")
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{name} is not a number")
        found[name] = value
    return found


def set_trim(text, code):
    """The deck with its one '.param trim_code=' line set to code."""
    text, count = TRIM_PARAM.subn(f".param trim_code={code}", text)
    if count != 1:
        raise ValueError(f"{count} trim_code lines in the deck, expected 1")
    return text


def main(argv):
    trimmed = "--trim" in argv
    argv = [arg for arg in argv if arg != "--trim"]
    if len(argv) not in (1, 2):
        raise SystemExit("usage: macro_run.py DECK [POST] [--trim]")
    deck = ROOT / argv[0]
    folder = Path(os.environ["SIGNOFF_DIR"]) / deck.stem
    text = deck.read_text()
    if trimmed:
        text = set_trim(text, trim.run(Path(os.environ["SIGNOFF_DIR"]) / "trim"))
    write_deck(folder, text)
    output, points, seconds = run(folder)
    found = figures(output)
    for name, value in found.items():
        print(f"{name} = {value:g}")
    if len(argv) == 2:
        importlib.import_module(f"namra.{argv[1]}").main(folder, float(os.environ["SIGNOFF_VDD"]))
    elif not found:
        raise RuntimeError(f"{deck.name} printed no figure")
    print(f"time_points = {points}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
