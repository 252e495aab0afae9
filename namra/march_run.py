#!/usr/bin/env python3
"""The march bench: runs the decks of the full pattern in parallel and prints bit_errors.

Each deck starts from the expected contents by .ic and compares every cell at its end, so the
errors of all decks add up to what one unbroken run would find.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, march, timing, trim, vectors  # noqa: E402
from namra.macro_run import run, write_deck  # noqa: E402


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    cycles = vectors.full_pattern()
    reads, _ = vectors.expected(cycles)
    code = trim.run(out / "trim")
    folders = []
    for number, (first, last) in enumerate(decks.PARTS):
        folder = out / f"part{number}"
        write_deck(folder, decks.march_part(cycles, first, last, code))
        folders.append(folder)
    with ThreadPoolExecutor(len(folders)) as pool:
        costs = [(points, seconds) for _, points, seconds in pool.map(run, folders)]

    read_errors = content_errors = expected = 0
    glitch = 0.0
    for folder, (first, last) in zip(folders, decks.PARTS):
        words, cells, vdd = march.parse_levels((folder / "levels.txt").read_text())
        part = cycles[first:last]
        times, traces = timing.read_traces((folder / "wordlines.txt").read_text(), len(decks.WORDLINES))
        part_glitch = march.glitch_max(times, dict(zip(decks.WORDLINES, traces)), decks.wordline_busy(part),
                                       decks.edges(part), vdd)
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
