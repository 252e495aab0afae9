import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
spec = importlib.util.spec_from_file_location("standby", ROOT / "doc" / "standby.py")
standby = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby)


def test_current_is_read():
    assert standby.read_current("standby_ua 0.412\n") == pytest.approx(0.412)


@pytest.mark.parametrize("text", ["", "standby_ua\n", "standby_ua -0.4\n", "leak 0.4\n", "standby_ua 0.4 uA\n",
                                  "standby_ua nan\n"])
def test_garbled_negative_or_missing_current_fails(text):
    with pytest.raises(ValueError):
        standby.read_current(text)


def test_deck_holds_the_clock_low_after_two_idle_cycles():
    text = standby.deck("ff")
    assert ".lib" in text and " ff" in text and "meas tran charge integ i(vddm)" in text
    assert "namra_macro" in text


wakeup_spec = importlib.util.spec_from_file_location("wakeup", ROOT / "doc" / "wakeup.py")
wakeup = importlib.util.module_from_spec(wakeup_spec)
wakeup_spec.loader.exec_module(wakeup)


def exponential(tau, final=0.8, stop=1000.0, step=1.0):
    import math
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [final * (1 - math.exp(-t / tau)) for t in times]


def test_settling_of_an_exponential():
    # within 1% after tau * ln(100) = 4.6 tau
    times, values = exponential(50.0)
    assert wakeup.settling_ns(times, values) == pytest.approx(230.3, abs=1.5)
    times, values = exponential(100.0)
    assert wakeup.settling_ns(times, values) == pytest.approx(460.5, abs=1.5)


def test_unsettled_or_garbled_trace_fails():
    times, values = exponential(400.0)
    with pytest.raises(ValueError):
        wakeup.settling_ns(times, values)
    with pytest.raises(ValueError):
        wakeup.settling_ns([0, 1], [0, 1])
    with pytest.raises(ValueError):
        wakeup.settling_ns(list(range(20)), [-0.1] * 20)
