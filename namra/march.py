"""Bit errors of a march run from sampled read data and the final cell contents."""
import math
from dataclasses import dataclass, field

from namra.timing import crossings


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


def half_errors(word, levels, vdd, width=16):
    """Bits of word on the wrong side of VDD/2, as Q is judged around the cycle with RE low."""
    if len(levels) != width:
        raise ValueError(f"{len(levels)} levels for a {width}-bit word")
    errors = 0
    for bit in range(width):
        if not math.isfinite(levels[bit]) or (levels[bit] > vdd / 2) != bool((word >> bit) & 1):
            errors += 1
    return errors


def held_errors(word, held, vdd, width=16):
    """Bits of Q that cross VDD/2 while they should hold word; held: {bit: (lowest, highest)}."""
    errors = 0
    for bit in range(width):
        if bit not in held:
            raise ValueError(f"no held level for Q{bit}")
        lowest, highest = held[bit]
        if not (math.isfinite(lowest) and math.isfinite(highest)):
            errors += 1
        elif (word >> bit) & 1:
            errors += lowest < vdd / 2
        else:
            errors += highest > vdd / 2
    return errors


@dataclass
class Levels:
    words: dict = field(default_factory=dict)     # {cycle: [Q0 volts, ...]}
    cells: dict = field(default_factory=dict)     # n1 after the march, {(row, bit): volts}
    final: dict = field(default_factory=dict)     # n1 at the end of the deck
    held: dict = field(default_factory=dict)      # {bit: (lowest, highest)} through the cycle with RE low
    vdd: float = None


def parse_levels(text):
    """Lines 'q CYCLE BIT VOLTS', 'n1 ROW BIT VOLTS', 'end ROW BIT VOLTS', 'held BIT LOW HIGH' and 'vdd VOLTS'."""
    found = Levels()
    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "q" and len(fields) == 4:
                cycle, bit, volts = int(fields[1]), int(fields[2]), float(fields[3])
                samples.setdefault(cycle, {})[bit] = volts
            elif fields[0] in ("n1", "end") and len(fields) == 4:
                cells = found.cells if fields[0] == "n1" else found.final
                cells[(int(fields[1]), int(fields[2]))] = float(fields[3])
            elif fields[0] == "held" and len(fields) == 4:
                found.held[int(fields[1])] = (float(fields[2]), float(fields[3]))
            elif fields[0] == "vdd" and len(fields) == 2:
                found.vdd = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {number}: cannot read {line!r}") from None
    if found.vdd is None or not math.isfinite(found.vdd):
        raise ValueError("no supply level")
    for cycle, bits in samples.items():
        if sorted(bits) != list(range(len(bits))):
            raise ValueError(f"cycle {cycle}: bits missing")
        found.words[cycle] = [bits[b] for b in range(len(bits))]
    return found


def own_pulse_end(times, trace, start, cap, vdd):
    """End of a line's own pulse, at most cap.

    That is the first sample after the last 50% fall in [start, cap] where the line is below 5%
    of VDD and no longer falling, so neither the tail of the pulse nor the threshold sets the figure.
    """
    falls = [t for t in crossings(times, trace, vdd / 2, "fall") if start <= t <= cap]
    after = falls[-1] if falls else start
    for i in range(len(times) - 1):
        if times[i] >= after and trace[i] < 0.05 * vdd and trace[i + 1] >= trace[i]:
            return min(times[i], cap)
    return cap


def glitch_max(times, lines, busy, edges, vdd, settle=0.5):
    """Highest level in mV on any word line outside its own pulses.

    lines: {name: values on times (ns)}; busy: {name: local cycles that address the line};
    edges: rising CLK edge of every local cycle and of the one after the last. A line's own
    window opens 0.5 ns before the edge of its cycle and closes when its pulse has fallen and
    settled, and at the latest 0.5 ns before the next edge, so a pulse that runs into the next
    cycle is counted there.
    """
    if not lines:
        raise ValueError("no word-line trace")
    highest = None
    for name, trace in lines.items():
        if len(trace) != len(times):
            raise ValueError(f"{name}: trace and time differ in length")
        windows = []
        for cycle in busy.get(name, []):
            if cycle + 1 >= len(edges):
                raise ValueError(f"{name}: cycle {cycle} has no next edge")
            start, cap = edges[cycle] - 0.5, edges[cycle + 1] - 0.5
            windows.append((start, own_pulse_end(times, trace, start, cap, vdd)))
        for t, v in zip(times, trace):
            if t < settle or any(a <= t < b for a, b in windows):
                continue
            if not math.isfinite(v):
                raise ValueError(f"{name}: not a number at {t:g} ns")
            highest = v if highest is None else max(highest, v)
    if highest is None:
        raise ValueError("no sample outside the own pulses")
    return 1000 * highest
