"""Cycle tables of the march patterns, and the contents that each read must return."""
from dataclasses import dataclass
from typing import Optional

ROWS = 16
WIDTH = 16
MASK = (1 << WIDTH) - 1


@dataclass(frozen=True)
class Cycle:
    write_row: Optional[int]
    write_data: Optional[int]
    read_row: Optional[int]


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def full_pattern():
    cycles = []

    # pass 1: checkerboard into row k, read row k-1
    for k in range(ROWS):
        cycles.append(Cycle(k, checkerboard(k), k - 1 if k else None))

    # pass 2: inverse checkerboard, every cell flips
    for k in range(ROWS):
        cycles.append(Cycle(k, checkerboard(k) ^ MASK, (k - 1) % ROWS))

    # pass 3: inverse again into row 15-k, read row k
    for k in range(ROWS):
        row = ROWS - 1 - k
        cycles.append(Cycle(row, checkerboard(row) ^ MASK, k))

    # pass 4: checkerboard back
    for k in range(ROWS):
        cycles.append(Cycle(k, checkerboard(k), (k - 1) % ROWS))

    cycles.append(Cycle(None, None, ROWS - 1))
    return check(cycles)


# March C- as (order, value read, value written), with "0" the checkerboard and "1" its inverse
MARCH_C_MINUS = (
    ("up", None, 0),
    ("up", 0, 1),
    ("up", 1, 0),
    ("down", 0, 1),
    ("down", 1, 0),
    ("down", 0, None),
)


def march_word(row, value):
    return checkerboard(row) ^ (MASK if value else 0)


def march_c_minus(elements=MARCH_C_MINUS):
    """March C- in its two-port form, where each row's write waits one cycle behind its read.

    The cycle that reads row k writes the row before it in the element's order, and the last write of an
    element shares a cycle with the first read of the next unless both fall on the same row. The first
    and last elements may run in either order; they run up and down, so that both boundaries overlap.
    """
    cycles = []
    pending = None
    for order, old, new in elements:
        rows = range(ROWS) if order == "up" else range(ROWS - 1, -1, -1)
        for row in rows:
            read = row if old is not None else None
            if pending and pending[0] == read:
                cycles.append(Cycle(*pending, None))
                pending = None
            if pending or read is not None:
                cycles.append(Cycle(*(pending or (None, None)), read))
            pending = (row, march_word(row, new)) if new is not None else None
    if pending:
        cycles.append(Cycle(*pending, None))
    return check(cycles)


def check(cycles, preset=(), same_row=False):
    """Refuses a table that reads the row it writes (unless same_row), or that reads a row never written or preset."""
    written = set(preset)
    for number, cycle in enumerate(cycles):
        if cycle.write_row is not None:
            if not 0 <= cycle.write_row < ROWS or cycle.write_data is None or not 0 <= cycle.write_data <= MASK:
                raise ValueError(f"cycle {number}: bad write {cycle}")
        if cycle.read_row is not None:
            if not 0 <= cycle.read_row < ROWS:
                raise ValueError(f"cycle {number}: bad read row {cycle.read_row}")
            if cycle.read_row == cycle.write_row and not same_row:
                raise ValueError(f"cycle {number}: reads row {cycle.read_row}, which it writes")
            if cycle.read_row not in written:
                raise ValueError(f"cycle {number}: reads row {cycle.read_row} before it was written")
        if cycle.write_row is not None:
            written.add(cycle.write_row)
    return cycles


def expected(cycles, contents=None, same_row=False):
    """Read data per cycle (None where nothing is read, or undefined) and the contents after the last cycle.

    A cycle that reads the row it writes returns undefined data, so it gives None.
    """
    contents = dict(contents or {})
    reads = []
    for cycle in check(cycles, contents, same_row):
        defined = cycle.read_row is not None and cycle.read_row != cycle.write_row
        reads.append(contents[cycle.read_row] if defined else None)
        if cycle.write_row is not None:
            contents[cycle.write_row] = cycle.write_data
    return reads, contents


def expected_bits(cycles):
    reads, _ = expected(cycles)
    return WIDTH * sum(1 for value in reads if value is not None)
