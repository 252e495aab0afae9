"""Read noise margin from a butterfly: the side of the largest square in the smaller lobe."""
import math


def _interp(xs, ys, x):
    for i in range(len(xs) - 1):
        a, b = xs[i], xs[i + 1]
        if a <= x <= b or b <= x <= a:
            if b == a:
                return ys[i]
            return ys[i] + (ys[i + 1] - ys[i]) * (x - a) / (b - a)
    return None


def lobes(forward, backward, vdd, points=2001):
    """Largest-square sides (V) of the two lobes, and the number of crossings.

    forward: [(n1, n2)] from sweeping n1; backward: [(n2, n1)] from sweeping n2.
    Both curves are decreasing, so along s = (x - y)/sqrt(2) each is single valued and the
    largest square of a lobe has its diagonal along t = (x + y)/sqrt(2).
    """
    for name, curve in (("forward", forward), ("backward", backward)):
        if len(curve) < 10:
            raise ValueError(f"{name} sweep has {len(curve)} points")
        swept = [p[0] for p in curve]
        if min(swept) > 0.01 * vdd or max(swept) < 0.99 * vdd:
            raise ValueError(f"{name} sweep is cut: {min(swept):.3f} to {max(swept):.3f} V")
        if any(not (math.isfinite(a) and math.isfinite(b)) for a, b in curve):
            raise ValueError(f"{name} sweep holds a non-number")
    root = math.sqrt(2.0)
    curve_a = [((x - y) / root, (x + y) / root) for x, y in forward]
    curve_b = [((x - y) / root, (x + y) / root) for y, x in backward]
    sa, ta = zip(*sorted(curve_a))
    sb, tb = zip(*sorted(curve_b))
    low, high = max(sa[0], sb[0]), min(sa[-1], sb[-1])
    diffs = []
    for i in range(points):
        s = low + (high - low) * i / (points - 1)
        a, b = _interp(sa, ta, s), _interp(sb, tb, s)
        if a is not None and b is not None:
            diffs.append(a - b)
    return _enclosed(diffs, 0.01 * vdd)


def _enclosed(diffs, touch):
    """Largest |diff| of each enclosed lobe, as square sides, and the crossing count.

    A lobe is a run of one sign bounded on both sides by a crossing. The ends of the common
    range count as a crossing only where the curves meet there (within touch), as they do at
    a stable point in a corner.
    """
    root = math.sqrt(2.0)
    runs = []
    start = 0
    for i in range(1, len(diffs) + 1):
        if i == len(diffs) or (diffs[i] > 0) != (diffs[start] > 0):
            runs.append((start, i - 1))
            start = i
    crossings = len(runs) - 1
    closed_left = abs(diffs[0]) <= touch
    closed_right = abs(diffs[-1]) <= touch
    crossings += int(closed_left) + int(closed_right)
    sides = {True: [], False: []}
    for number, (first, last) in enumerate(runs):
        left = number > 0 or closed_left
        right = number < len(runs) - 1 or closed_right
        if left and right:
            positive = diffs[first] > 0
            sides[positive].append(max(abs(d) for d in diffs[first:last + 1]) / root)
    if not sides[True] or not sides[False]:
        return [], crossings
    return [max(sides[True]), max(sides[False])], crossings


def rnm(forward, backward, vdd):
    """The smaller lobe's square side in volts; zero where a lobe is missing."""
    sides, _ = lobes(forward, backward, vdd)
    if len(sides) < 2:
        return 0.0
    return min(sides)


def read_curves(text):
    """wrdata columns 'x y' of two sweeps, separated by a blank line or a new header."""
    curves, current = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            if current:
                curves.append(current)
                current = []
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"line {number}: cannot read {line!r}") from None
        if len(values) != 2:
            raise ValueError(f"line {number}: expected two columns")
        current.append((values[0], values[1]))
    if current:
        curves.append(current)
    return curves
