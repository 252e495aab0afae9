"""Cycle table of the full march pattern, and the contents that each read must return."""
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
