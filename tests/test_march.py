import math

import pytest

from conftest import CASES
from namra import march, vectors

VDD = 1.5


def levels(word):
    return [VDD if (word >> b) & 1 else 0.0 for b in range(16)]


def perfect(cycles):
    reads, contents = vectors.expected(cycles)
    samples = {c: levels(w) for c, w in enumerate(reads) if w is not None}
    cells = {(r, b): (VDD if (w >> b) & 1 else 0.0) for r, w in contents.items() for b in range(16)}
    return reads, contents, samples, cells


def test_perfect_run_has_no_errors():
    reads, contents, samples, cells = perfect(vectors.full_pattern())
    assert march.read_errors(reads, samples, VDD) == (0, 1024)
    assert march.content_errors(contents, cells, VDD) == 0


def test_flipped_and_midlevel_bits_count():
    reads, contents, samples, cells = perfect(vectors.full_pattern())
    samples[5][3] = VDD - samples[5][3]      # one wrong bit
    samples[40][0] = 0.5 * VDD               # one undecided bit
    samples[40][1] = math.nan
    assert march.read_errors(reads, samples, VDD) == (3, 1024)


def test_a_run_that_reads_nothing_cannot_pass():
    reads, _, samples, _ = perfect(vectors.full_pattern())
    dead = {c: [0.0] * 16 for c in samples}
    errors, expected = march.read_errors(reads, dead, VDD)
    assert expected == 1024
    assert errors == 512                     # the checkerboard holds half ones


def test_lost_cell_after_last_read_counts():
    _, contents, _, cells = perfect(vectors.full_pattern())
    cells[(3, 7)] = VDD - cells[(3, 7)]
    assert march.content_errors(contents, cells, VDD) == 1


def test_missing_sample_fails():
    reads, _, samples, _ = perfect(vectors.full_pattern())
    del samples[30]
    with pytest.raises(ValueError):
        march.read_errors(reads, samples, VDD)


def test_threshold_follows_supply():
    assert march.bit_value(0.9, 1.2) == 1
    assert march.bit_value(0.9, 1.8) is None
    assert march.bit_value(0.2, 1.2) == 0


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        march.parse_levels((CASES / "march_levels_garbled.txt").read_text())
    with pytest.raises(ValueError):
        march.parse_levels((CASES / "march_levels_no_vdd.txt").read_text())


def test_parse_levels_round_trip():
    text = "vdd 1.35\nq 2 1 1.3\nq 2 0 0.01\nn1 4 15 1.34\n"
    words, cells, vdd = march.parse_levels(text)
    assert vdd == 1.35 and words == {2: [0.01, 1.3]} and cells == {(4, 15): 1.34}
    with pytest.raises(ValueError, match="supply"):
        march.parse_levels("q 2 0 0.01\n")


# word lines over three 20 ns cycles, edges at 10, 30, 50 and 70 ns
EDGES = [10.0, 30.0, 50.0, 70.0]
TIMES = [0.01 * i for i in range(7000)]


def pulse(start, end, level=VDD, tail=0.0):
    """A pulse from start to end, then a linear tail down to zero over tail ns."""
    values = []
    for t in TIMES:
        if start <= t < end:
            values.append(level)
        elif end <= t < end + tail:
            values.append(level * (1 - (t - end) / tail))
        else:
            values.append(0.0)
    return values


def test_late_falling_own_pulse_is_not_a_glitch():
    # addressed in cycle 0, falls 2.5 ns after the falling clock with a 1 ns tail
    lines = {"wwl0": pulse(10.5, 22.5, tail=1.0), "wwl1": pulse(0, 0)}
    assert march.glitch_max(TIMES, lines, {"wwl0": [0]}, EDGES, VDD) == pytest.approx(0.0, abs=1e-6)


def test_glitch_on_another_line_counts():
    lines = {"wwl0": pulse(10.5, 22.5, tail=1.0), "wwl1": pulse(21.0, 21.3, level=0.3)}
    assert march.glitch_max(TIMES, lines, {"wwl0": [0]}, EDGES, VDD) == pytest.approx(300, abs=1)


def test_glitch_on_the_addressed_line_in_another_cycle_counts():
    lines = {"wwl0": [a + b for a, b in zip(pulse(10.5, 20.5), pulse(35.0, 35.4, level=0.25))]}
    assert march.glitch_max(TIMES, lines, {"wwl0": [0]}, EDGES, VDD) == pytest.approx(250, abs=1)


def test_glitch_right_after_the_own_pulse_counts():
    lines = {"wwl0": [a + b for a, b in zip(pulse(10.5, 20.5, tail=0.5), pulse(22.0, 22.3, level=0.2))]}
    assert march.glitch_max(TIMES, lines, {"wwl0": [0]}, EDGES, VDD) == pytest.approx(200, abs=1)


def test_pulse_that_runs_into_the_next_cycle_counts():
    lines = {"wwl0": pulse(10.5, 31.0)}
    assert march.glitch_max(TIMES, lines, {"wwl0": [0]}, EDGES, VDD) == pytest.approx(1000 * VDD, abs=1)


def test_worst_line_is_taken_in_both_orders():
    small, large = pulse(40.0, 40.5, level=0.05), pulse(40.0, 40.5, level=0.15)
    assert march.glitch_max(TIMES, {"a": small, "b": large}, {}, EDGES, VDD) == pytest.approx(150, abs=1)
    assert march.glitch_max(TIMES, {"a": large, "b": small}, {}, EDGES, VDD) == pytest.approx(150, abs=1)


def test_missing_or_short_trace_fails():
    with pytest.raises(ValueError):
        march.glitch_max(TIMES, {}, {}, EDGES, VDD)
    with pytest.raises(ValueError):
        march.glitch_max(TIMES, {"wwl0": [0.0] * 10}, {}, EDGES, VDD)
    with pytest.raises(ValueError, match="next edge"):
        march.glitch_max(TIMES, {"wwl0": pulse(10.5, 20.5)}, {"wwl0": [3]}, EDGES, VDD)
