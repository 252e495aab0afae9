import pytest

from conftest import CASES
from namra import rnm

VDD = 1.5


def step_pair(a, b, step=0.002):
    """Ideal inverters: n2 falls at n1 = a, n1 falls at n2 = b. Lobes min(a, VDD-b) and min(VDD-a, b)."""
    grid = [i * step for i in range(int(round(VDD / step)) + 1)]
    forward = [(x, VDD if x < a else 0.0) for x in grid]
    backward = [(y, VDD if y < b else 0.0) for y in grid]
    return forward, backward


@pytest.mark.parametrize("a,b", [(0.3, 0.06), (0.06, 0.3)])
def test_smaller_lobe_in_either_order(a, b):
    forward, backward = step_pair(a, b)
    sides, _ = rnm.lobes(forward, backward, VDD)
    assert sorted(round(s, 2) for s in sides) == [0.06, 0.3]
    assert rnm.rnm(forward, backward, VDD) == pytest.approx(0.06, abs=0.004)


def test_symmetric_pair():
    forward, backward = step_pair(0.75, 0.75)
    assert rnm.rnm(forward, backward, VDD) == pytest.approx(0.75, abs=0.004)


def test_one_crossing_gives_zero_or_less():
    grid = [i * 0.002 for i in range(751)]
    forward = [(x, VDD if x < 0.75 else 0.0) for x in grid]
    backward = [(y, VDD) for y in grid]      # n1 stuck high whatever n2 is
    assert rnm.rnm(forward, backward, VDD) <= 0.0


def test_cut_sweep_fails():
    forward = rnm.read_curves((CASES / "rnm_forward_cut.txt").read_text())[0]
    _, backward = step_pair(0.75, 0.75)
    with pytest.raises(ValueError, match="cut"):
        rnm.rnm(forward, backward, VDD)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        rnm.read_curves("0.0 1.5\n0.1 one\n")
