import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import delay  # noqa: E402
import gmid  # noqa: E402


def test_subthreshold_slope():
    n, thermal = 1.5, 0.02585
    vgs = [0.01 * i for i in range(40)]
    ids = [1e-12 * math.exp(v / (n * thermal)) for v in vgs]
    for g in gmid.gm_over_id(vgs, ids):
        assert g == pytest.approx(1 / (n * thermal), rel=1e-3)


def test_square_law():
    vt = 0.4
    vgs = [0.6 + 0.005 * i for i in range(100)]
    ids = [1e-4 * (v - vt) ** 2 for v in vgs]
    g = gmid.gm_over_id(vgs, ids)
    assert g[50] == pytest.approx(2 / (vgs[50] - vt), rel=1e-3)
    assert g[10] > g[90]


def test_pfet_sweep_is_turned_to_vsg():
    text = "1.5 1e-12\n" + "".join(f"{1.5 - 0.1 * i:.2f} {1e-12 * 10 ** i}\n" for i in range(1, 12))
    vsg, ids = gmid.parse(text, 1.5, "pfet")
    assert vsg[0] == pytest.approx(0.0) and ids[0] == pytest.approx(1e-12)
    assert ids == sorted(ids)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        gmid.parse("0.0 1e-12 7\n", 1.5, "nfet")
    with pytest.raises(ValueError):
        gmid.parse("0.0 1e-12\n", 1.5, "nfet")
    with pytest.raises(ValueError):
        gmid.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])


def test_delay_parse():
    assert delay.parse("3.6e-11 3.7e-11 3.65e-11\n") == [3.6e-11, 3.7e-11, 3.65e-11]
    with pytest.raises(ValueError):
        delay.parse("3.6e-11 \n")
    with pytest.raises(ValueError):
        delay.parse("3.6e-11 -1e-12 1e-12")
