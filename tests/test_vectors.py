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


def march_elements(cycles):
    """Rows of each element in issue order, as reads of elements 1 to 5 and writes of elements 0 to 4."""
    reads = [c.read_row for c in cycles if c.read_row is not None]
    writes = [(number, c.write_row) for number, c in enumerate(cycles) if c.write_row is not None]
    read_cycles = [number for number, c in enumerate(cycles) if c.read_row is not None]
    split = vectors.ROWS
    return ([list(zip(read_cycles[i:i + split], reads[i:i + split])) for i in range(0, len(reads), split)],
            [writes[i:i + split] for i in range(0, len(writes), split)])


def test_march_c_minus_length():
    cycles = vectors.march_c_minus()
    assert len(cycles) == 96
    assert sum(c.read_row is not None for c in cycles) == 80
    assert sum(c.write_row is not None for c in cycles) == 80
    assert vectors.expected_bits(cycles) == 80 * 16


def test_march_c_minus_never_reads_the_row_it_writes():
    cycles = vectors.march_c_minus()
    assert all(c.read_row is None or c.read_row != c.write_row for c in cycles)


def test_march_c_minus_address_orders():
    reads, writes = march_elements(vectors.march_c_minus())
    up, down = list(range(16)), list(range(15, -1, -1))
    assert [[row for _, row in element] for element in reads] == [up, up, down, down, down]
    assert [[row for _, row in element] for element in writes] == [up, up, up, down, down]


def test_march_c_minus_reads_each_row_before_its_write():
    reads, writes = march_elements(vectors.march_c_minus())
    for element in range(1, 5):
        read_cycle = {row: number for number, row in reads[element - 1]}
        for number, row in writes[element]:
            assert read_cycle[row] < number, (element, row)
        # reads of the next element start no earlier than the last write of this one
        assert reads[element][0][0] >= writes[element][-1][0]


def test_march_c_minus_data():
    cycles = vectors.march_c_minus()
    reads, contents = vectors.expected(cycles)
    read_values = [value for value in reads if value is not None]
    for element, inverse in enumerate([0, 1, 0, 1, 0]):
        rows = range(16) if element < 2 else range(15, -1, -1)
        words = [vectors.checkerboard(row) ^ (0xFFFF if inverse else 0) for row in rows]
        assert read_values[16 * element:16 * (element + 1)] == words
    assert cycles[0] == vectors.Cycle(0, 0x5555, None)
    assert cycles[15] == vectors.Cycle(15, 0xAAAA, 0)
    assert cycles[16] == vectors.Cycle(0, 0xAAAA, 1)
    assert cycles[47] == vectors.Cycle(15, 0xAAAA, None)
    assert cycles[48] == vectors.Cycle(None, None, 15)
    assert cycles[80] == vectors.Cycle(0, 0x5555, 15)
    assert cycles[95] == vectors.Cycle(None, None, 0)
    assert contents == {row: vectors.checkerboard(row) for row in range(16)}


def test_march_without_the_turn_cycle_is_refused():
    cycles = vectors.march_c_minus()
    merged = cycles[:47] + [vectors.Cycle(15, 0xAAAA, 15)] + cycles[49:]
    with pytest.raises(ValueError, match="which it writes"):
        vectors.check(merged)
