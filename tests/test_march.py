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
    text = "vdd 1.35\nq 2 1 1.3\nq 2 0 0.01\nn1 4 15 1.34\nend 4 15 0.02\nheld 3 1.2 1.4\n"
    found = march.parse_levels(text)
    assert found.vdd == 1.35 and found.words == {2: [0.01, 1.3]}
    assert found.cells == {(4, 15): 1.34} and found.final == {(4, 15): 0.02} and found.held == {3: (1.2, 1.4)}
    with pytest.raises(ValueError, match="supply"):
        march.parse_levels("q 2 0 0.01\n")
    with pytest.raises(ValueError):
        march.parse_levels("vdd 1.5\nheld 3 1.2\n")


def test_half_errors_judge_at_half_supply():
    word = 0x8001
    good = [0.8 if (word >> b) & 1 else 0.7 for b in range(16)]
    assert march.half_errors(word, good, VDD) == 0
    assert march.half_errors(word ^ 0xFFFF, good, VDD) == 16
    bad = list(good)
    bad[15], bad[1], bad[2] = 0.74, 0.76, math.nan
    assert march.half_errors(word, bad, VDD) == 3
    with pytest.raises(ValueError):
        march.half_errors(word, good[:15], VDD)


def test_held_errors_take_the_far_extreme_of_each_bit():
    word = 0x00F0
    held = {b: (1.45, 1.5) if (word >> b) & 1 else (0.0, 0.05) for b in range(16)}
    assert march.held_errors(word, held, VDD) == 0
    held[4] = (0.7, 1.5)          # a 1 that dips below half
    held[0] = (0.0, 0.8)          # a 0 that rises above half
    held[9] = (0.7, 0.8)          # a 0 that rose for good
    assert march.held_errors(word, held, VDD) == 3
    assert march.held_errors(word ^ 0xFFFF, {b: (0.0, 1.5) for b in range(16)}, VDD) == 16
    del held[7]
    with pytest.raises(ValueError):
        march.held_errors(word, held, VDD)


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


def march_levels():
    """Levels of a march deck that reads, holds and keeps everything right."""
    from namra import decks
    cycles = vectors.full_pattern()
    table, marks = decks.march_table(cycles)
    reads, final = vectors.expected(table, same_row=True)
    _, after = vectors.expected(cycles, decks.random_contents())
    found = march.Levels(vdd=VDD)
    found.words = {c: levels(w) for c, w in enumerate(reads) if w is not None}
    found.cells = {(r, b): (VDD if (w >> b) & 1 else 0.0) for r, w in after.items() for b in range(16)}
    found.final = {(r, b): (VDD if (w >> b) & 1 else 0.0) for r, w in final.items() for b in range(16)}
    first = reads[marks["q_hold"]]
    found.held = {b: (VDD, VDD) if (first >> b) & 1 else (0.0, 0.0) for b in range(16)}
    return cycles, marks, found


def test_march_deck_figures_of_a_clean_run():
    from namra import march_run
    cycles, _, found = march_levels()
    got = march_run.figures(cycles, found, 43.4)
    assert got["bits_expected"] == 1024 and got["wl_glitch_max_mv"] == 43.4
    assert all(got[name] == 0 for name in ("bit_errors", "q_read_errors", "q_held_errors",
                                           "same_row_read_errors", "same_row_cell_errors"))


def test_march_deck_figures_keep_to_their_own_cycles():
    from namra import march_run
    cycles, marks, found = march_levels()
    found.cells[(3, 7)] = VDD - found.cells[(3, 7)]                # lost after the march
    found.final[(6, 15)] = 0.0                                      # 0x8000 not written
    found.held[2] = (0.2, 0.3) if found.held[2][0] else (1.2, 1.3)  # Q2 flipped in the cycle with RE low
    second = marks["q_hold"] + 2
    found.words[second][0] = VDD - found.words[second][0]          # second Q-hold read
    last = max(found.words)
    found.words[last][1] = 0.5 * VDD                               # undecided same-row read
    got = march_run.figures(cycles, found, 0.0)
    assert (got["read_bit_errors"], got["final_content_errors"], got["bit_errors"]) == (0, 1, 1)
    assert (got["q_held_errors"], got["q_read_errors"]) == (1, 1)
    assert (got["same_row_read_errors"], got["same_row_cell_errors"]) == (1, 1)


def test_march_deck_without_its_tail_fails():
    from namra import march_run
    cycles, marks, found = march_levels()
    del found.words[marks["q_hold"]]
    with pytest.raises(ValueError):
        march_run.figures(cycles, found, 0.0)
    cycles, marks, found = march_levels()
    found.final.pop((0, 0))
    with pytest.raises(ValueError):
        march_run.figures(cycles, found, 0.0)


def test_march_glitch_stops_at_the_compare():
    from namra import decks, march_run
    cycles = vectors.full_pattern()
    end = decks.march_compare_time(cycles)
    times = [0.1 * i for i in range(int((end + 60) * 10))]
    quiet = [0.0] * len(times)
    traces = [quiet] * len(decks.WORDLINES)
    late = [0.9 if end + 5 <= t < end + 6 else 0.0 for t in times]     # a same-row cycle after the compare
    early = [0.12 if 500 <= t < 500.5 else 0.0 for t in times]
    traces = [late, early] + traces[2:]
    assert march_run.march_glitch(times, traces, cycles, VDD) == pytest.approx(120, abs=1)
    short = [t for t in times if t < end - 5]
    with pytest.raises(ValueError):
        march_run.march_glitch(short, [trace[:len(short)] for trace in traces], cycles, VDD)
