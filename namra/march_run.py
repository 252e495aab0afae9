#!/usr/bin/env python3
"""The march bench: runs the decks of the full pattern in parallel and prints bit_errors.

Each deck starts from the expected contents by .ic and compares every cell at its end, so the
errors of all decks add up to what one unbroken run would find.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, march, slots, vectors  # noqa: E402

LIMIT_S = 40 * 60


def netlist_text():
    """The macro and the array with their project .include lines resolved; the leaf cells come from signoff."""
    macro = (ROOT / "spice" / "namra_macro.sp").read_text()
    macro = macro.replace(".include spice/namra_array.sp", f".include {ROOT}/spice/namra_array.sp")
    return macro


def write_deck(folder, body):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = body.replace(".include spice/namra_macro.sp", netlist_text()).replace("$PDK_ROOT", pdk)
    lines = text.splitlines()
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")


def run(folder):
    with slots.slot():
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=LIMIT_S)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{folder.name}: ngspice failed ({done.returncode}): {errors[:3]}")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", done.stdout)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", done.stdout)
    if not points or not seconds:
        raise RuntimeError(f"{folder.name}: no time points or CPU time in the log")
    return int(points.group(1)), float(seconds.group(1))


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    cycles = vectors.full_pattern()
    reads, _ = vectors.expected(cycles)
    folders = []
    for number, (first, last) in enumerate(decks.PARTS):
        folder = out / f"part{number}"
        write_deck(folder, decks.march_part(cycles, first, last))
        folders.append(folder)
    with ThreadPoolExecutor(len(folders)) as pool:
        costs = list(pool.map(run, folders))

    read_errors = content_errors = expected = 0
    glitch = 0.0
    for folder, (first, last) in zip(folders, decks.PARTS):
        words, cells, vdd, part_glitch = march.parse_levels((folder / "levels.txt").read_text())
        part_reads = [reads[c] if first <= c < last else None for c in range(len(cycles))]
        errors, bits = march.read_errors(part_reads, words, vdd)
        read_errors += errors
        expected += bits
        content_errors += march.content_errors(decks.contents_before(cycles, last), cells, vdd)
        glitch = max(glitch, part_glitch)
    if expected != vectors.expected_bits(cycles):
        raise RuntimeError(f"checked {expected} bits, the pattern has {vectors.expected_bits(cycles)}")

    print(f"bits_expected = {expected}")
    print(f"read_bit_errors = {read_errors}")
    print(f"final_content_errors = {content_errors}")
    print(f"bit_errors = {read_errors + content_errors}")
    print(f"wl_glitch_max_mv = {glitch:.2f}")
    print(f"time_points = {sum(p for p, _ in costs)}")
    print(f"cpu_s = {sum(s for _, s in costs):.1f}")


if __name__ == "__main__":
    main()
