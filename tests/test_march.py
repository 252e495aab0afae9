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
    text = "vdd 1.35\nq 2 1 1.3\nq 2 0 0.01\nn1 4 15 1.34\nglitch 12.5\n"
    words, cells, vdd, glitch = march.parse_levels(text)
    assert vdd == 1.35 and words == {2: [0.01, 1.3]} and cells == {(4, 15): 1.34} and glitch == 12.5
    with pytest.raises(ValueError, match="glitch"):
        march.parse_levels("vdd 1.35\nq 2 0 0.01\n")
