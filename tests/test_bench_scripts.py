import pytest

from namra import decks, read_access_post, write_margin

VDD = 1.5


def cells_text(words, flip=None, level=VDD):
    lines = [f"vdd {VDD}"]
    for k, word in enumerate(words):
        for column in range(16):
            one = (word >> column) & 1
            if flip == (k, column):
                one = 1 - one
            lines.append(f"{k} {column} {level if one else 0.0}")
    return "\n".join(lines) + "\n"


def test_row_written():
    assert write_margin.cell_failures(cells_text(write_margin.WORDS)) == (0, pytest.approx(1.0))
    assert write_margin.written(cells_text(write_margin.WORDS))


def test_lost_far_end_one_counts():
    # the single 1 of 0x8000 at column 15 is not written
    failed, _ = write_margin.cell_failures(cells_text(write_margin.WORDS, flip=(1, 15)))
    assert failed == 1
    assert not write_margin.written(cells_text(write_margin.WORDS, flip=(1, 15)))


def test_weak_one_is_not_a_one():
    failed, lowest = write_margin.cell_failures(cells_text(write_margin.WORDS, level=0.6 * VDD))
    assert failed == 16 and lowest == pytest.approx(0.6)


def test_loaded_word_far_end_one():
    start, words = write_margin.LOADED
    assert start == 0 and words == [0x8000]
    assert write_margin.written(cells_text(words), words)
    # the far-end 1 left at 0 fails, and so does a 0 written as a 1 beside it
    assert write_margin.cell_failures(cells_text(words, flip=(0, 15)), words) == (1, 0.0)
    assert write_margin.cell_failures(cells_text(words, flip=(0, 3)), words)[0] == 1


def test_lone_word_differs_only_at_far_end():
    start, words = write_margin.LONE
    assert start ^ words[0] == 0x8000
    assert write_margin.LOADED[0] ^ write_margin.LOADED[1][0] == 0x8000


def test_loaded_levels_against_the_long_sequence_fail():
    # levels of the one-word loaded run read against the five-word sequence
    with pytest.raises(ValueError):
        write_margin.cell_failures(cells_text(write_margin.LOADED[1]))


def test_missing_cell_level_fails():
    text = "\n".join(cells_text(write_margin.WORDS).splitlines()[:-1]) + "\n"
    with pytest.raises(ValueError):
        write_margin.cell_failures(text)


def test_widths_taken_per_write():
    times = write_margin.write_times()
    lines = []
    pulses = [1.0, 1.2, 1.4, 1.6, 1.8]
    for i in range(13000):
        t = i * 0.01
        high = any(start + 1.5 <= t < start + 1.5 + width for start, width in zip(times, pulses))
        lines.append(f"{t * 1e-9:.6e} {VDD if high else 0.0}")
    got = write_margin.widths("\n".join(lines), VDD)
    assert got == [pytest.approx(w, abs=0.02) for w in pulses]


def traces(access_ns, zero_rises=False):
    """Word lines of rows 0 and 15 and 16 sense outputs for the read_access cycles."""
    count = 2 + 16
    rows = []
    windows = decks.read_access_windows()
    for i in range(int(decks.rise(len(decks.READ_ACCESS) + 1) * 100)):
        t = i * 0.01
        values = [0.0] * count
        for start, end, word, cycle in windows:
            edge = decks.rise(cycle) + 0.5
            if edge <= t < decks.rise(cycle) + 10:
                row = decks.READ_ACCESS[cycle].read_row
                values[0 if row == 0 else 1] = VDD
                for column in range(16):
                    if ((word >> column) & 1 or zero_rises) and t >= edge + access_ns[column]:
                        values[2 + column] = VDD
        rows.append(" ".join(f"{t * 1e-9:.6e} {v}" for v in values))
    return "\n".join(rows) + "\n"


def test_slowest_read_of_one():
    access = [0.4] * 16
    access[15] = 0.9
    access[3] = 0.6
    times, columns = read_access_post.read_traces(traces(access), 18)
    worst, held = read_access_post.worst_access(times, columns, VDD)
    assert worst == pytest.approx(0.9, abs=0.02)
    assert held == 32          # two reads of row 0, all zeros


def test_read_of_zero_that_rises_fails():
    times, columns = read_access_post.read_traces(traces([0.4] * 16, zero_rises=True), 18)
    with pytest.raises(ValueError, match="read of 0"):
        read_access_post.worst_access(times, columns, VDD)


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        read_access_post.read_traces("0 1 2\n", 18)
