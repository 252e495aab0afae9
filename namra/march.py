"""Bit errors of a march run from sampled read data and the final cell contents."""
import math


def bit_value(volts, vdd):
    """1 or 0 where the level is within 30% of a rail, None where it is not."""
    if not math.isfinite(volts):
        return None
    if volts >= 0.7 * vdd:
        return 1
    if volts <= 0.3 * vdd:
        return 0
    return None


def read_errors(reads, samples, vdd, width=16):
    """Expected read bits minus correct ones.

    reads: expected word per cycle (None where nothing is read).
    samples: {cycle: [Q0 volts, ..., Q15 volts]} for every cycle that reads.
    """
    expected = 0
    correct = 0
    for cycle, word in enumerate(reads):
        if word is None:
            continue
        expected += width
        levels = samples.get(cycle)
        if levels is None or len(levels) != width:
            raise ValueError(f"cycle {cycle}: no read sample")
        for bit in range(width):
            if bit_value(levels[bit], vdd) == (word >> bit) & 1:
                correct += 1
    if expected == 0:
        raise ValueError("the pattern reads nothing")
    return expected - correct, expected


def content_errors(contents, cells, vdd, width=16):
    """Cells whose n1 differs from the expected contents; cells: {(row, bit): volts}."""
    errors = 0
    for row, word in contents.items():
        for bit in range(width):
            if (row, bit) not in cells:
                raise ValueError(f"no level for cell row {row} bit {bit}")
            if bit_value(cells[(row, bit)], vdd) != (word >> bit) & 1:
                errors += 1
    return errors


def parse_levels(text):
    """Lines 'q CYCLE BIT VOLTS', 'n1 ROW BIT VOLTS', 'vdd VOLTS' and 'glitch MV', as a march deck writes them."""
    samples, cells, vdd, glitch = {}, {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "q" and len(fields) == 4:
                cycle, bit, volts = int(fields[1]), int(fields[2]), float(fields[3])
                samples.setdefault(cycle, {})[bit] = volts
            elif fields[0] == "n1" and len(fields) == 4:
                cells[(int(fields[1]), int(fields[2]))] = float(fields[3])
            elif fields[0] == "vdd" and len(fields) == 2:
                vdd = float(fields[1])
            elif fields[0] == "glitch" and len(fields) == 2:
                glitch = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {number}: cannot read {line!r}") from None
    if vdd is None or not math.isfinite(vdd):
        raise ValueError("no supply level")
    if glitch is None or not math.isfinite(glitch):
        raise ValueError("no word-line glitch level")
    words = {}
    for cycle, bits in samples.items():
        if sorted(bits) != list(range(len(bits))):
            raise ValueError(f"cycle {cycle}: bits missing")
        words[cycle] = [bits[b] for b in range(len(bits))]
    return words, cells, vdd, glitch
