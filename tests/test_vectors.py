import pytest

from conftest import CASES
from namra import vectors


def load(path):
    cycles = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        row, data, read = line.split()
        cycles.append(vectors.Cycle(None if row == "-" else int(row),
                                    None if data == "-" else int(data, 16),
                                    None if read == "-" else int(read)))
    return cycles


def test_full_pattern_shape():
    cycles = vectors.full_pattern()
    assert len(cycles) == 65
    assert vectors.expected_bits(cycles) == 1024
    assert all(c.read_row != c.write_row for c in cycles)


def test_reads_return_what_was_written():
    cycles = vectors.full_pattern()
    reads, contents = vectors.expected(cycles)
    assert reads[0] is None
    assert reads[1] == 0x5555          # row 0 after pass 1
    assert reads[16] == 0xAAAA         # row 15, checkerboard of an odd row
    assert reads[17] == 0xAAAA         # row 0, inverted in cycle 16
    assert reads[64] == 0xAAAA         # row 15 after pass 4
    assert contents[0] == 0x5555 and contents[1] == 0xAAAA


def test_same_row_cycle_is_refused():
    with pytest.raises(ValueError, match="which it writes"):
        vectors.check(load(CASES / "same_row_cycle.txt"))


def test_read_before_write_is_refused():
    with pytest.raises(ValueError, match="before it was written"):
        vectors.check([vectors.Cycle(0, 0x1234, 3)])


def test_bad_data_is_refused():
    with pytest.raises(ValueError):
        vectors.check([vectors.Cycle(0, 0x1FFFF, None)])


def test_same_row_read_is_undefined_where_allowed():
    cycles = [vectors.Cycle(0, 0x1234, 0), vectors.Cycle(None, None, 0)]
    reads, contents = vectors.expected(cycles, {0: 0x00FF}, same_row=True)
    assert reads == [None, 0x1234] and contents == {0: 0x1234}
    with pytest.raises(ValueError, match="which it writes"):
        vectors.expected(cycles, {0: 0x00FF})
