#!/usr/bin/env python3
"""The march bench: the full pattern in one deck, then the Q-hold and same-row cycles, and their figures.

The march's figures come from its reads, its word lines up to the compare of every cell after its
idle cycle, and that compare. The cycles after it give the output flip-flops' and the same-row
figures, and a second compare of every cell at the end of the deck.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, march, timing, trim, vectors  # noqa: E402
from namra.macro_run import run, write_deck  # noqa: E402


def march_glitch(times, traces, cycles, vdd):
    """Highest unaddressed word line over the march and its idle cycle, up to the compare of every cell."""
    end = decks.march_compare_time(cycles)
    kept = [i for i, t in enumerate(times) if t <= end]
    if not kept or times[kept[-1]] < end - 1.0:
        raise ValueError(f"the word-line traces end before {end:g} ns")
    lines = {name: [trace[i] for i in kept] for name, trace in zip(decks.WORDLINES, traces)}
    return march.glitch_max([times[i] for i in kept], lines, decks.wordline_busy(cycles), decks.edges(cycles), vdd)


def figures(cycles, levels, glitch):
    """The march's figures and those of the cycles after it, from the sampled levels."""
    table, marks = decks.march_table(cycles)
    reads, final = vectors.expected(table, same_row=True)
    _, after_march = vectors.expected(cycles, decks.random_contents())
    vdd = levels.vdd

    march_reads = [word if cycle < len(cycles) else None for cycle, word in enumerate(reads)]
    read_errors, expected = march.read_errors(march_reads, levels.words, vdd)
    if expected != vectors.expected_bits(cycles):
        raise RuntimeError(f"checked {expected} bits, the pattern has {vectors.expected_bits(cycles)}")
    content_errors = march.content_errors(after_march, levels.cells, vdd)

    first, second = marks["q_hold"], marks["q_hold"] + 2
    for cycle in (first, second):
        if cycle not in levels.words:
            raise ValueError(f"cycle {cycle}: no read sample")
    q_read_errors = sum(march.half_errors(reads[c], levels.words[c], vdd) for c in (first, second))
    q_held_errors = march.held_errors(reads[first], levels.held, vdd)

    tail = [word if cycle >= marks["same_row"] else None for cycle, word in enumerate(reads)]
    same_row_reads, _ = march.read_errors(tail, levels.words, vdd)
    same_row_cells = march.content_errors(final, levels.final, vdd)

    return {"bits_expected": expected, "read_bit_errors": read_errors, "final_content_errors": content_errors,
            "bit_errors": read_errors + content_errors, "wl_glitch_max_mv": round(glitch, 2),
            "q_read_errors": q_read_errors, "q_held_errors": q_held_errors,
            "same_row_read_errors": same_row_reads, "same_row_cell_errors": same_row_cells}


def main():
    out = Path(os.environ["SIGNOFF_DIR"])
    cycles = vectors.full_pattern()
    code = trim.run(out / "trim")
    folder = out / "march"
    write_deck(folder, decks.march_deck(cycles, code))
    _, points, seconds = run(folder)

    levels = march.parse_levels((folder / "levels.txt").read_text())
    times, traces = timing.read_traces((folder / "wordlines.txt").read_text(), len(decks.WORDLINES))
    glitch = march_glitch(times, traces, cycles, levels.vdd)
    for name, value in figures(cycles, levels, glitch).items():
        print(f"{name} = {value}")
    print(f"time_points = {points}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
