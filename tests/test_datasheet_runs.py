import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
spec = importlib.util.spec_from_file_location("standby", ROOT / "doc" / "standby.py")
standby = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby)


def standby_text(total, blocks):
    return f"standby_ua {total}\n" + "".join(f"block_ua {k} {value}\n" for k, value in enumerate(blocks))


def test_current_and_blocks_are_read():
    total, blocks = standby.read_current(standby_text(10.0, [1.0, 4.0, 0.5, 0.5, 0.02, 2.0, 1.98]))
    assert total == pytest.approx(10.0)
    assert blocks["write pulse"] == pytest.approx(4.0)
    assert blocks["read columns"] == pytest.approx(1.98)


@pytest.mark.parametrize("text", ["", "standby_ua\n", "standby_ua -0.4\n", "leak 0.4\n", "standby_ua 0.4 uA\n",
                                  "standby_ua nan\n",
                                  standby_text(10.0, [1.0, 4.0, 0.5, 0.5, 0.02, 2.0]),
                                  standby_text(10.0, [1.0, 4.0, 0.5, 0.5, 0.02, 2.0, 0.98]),
                                  standby_text(10.0, [1.0, 4.0, 0.5, 0.5, 0.02, 2.0, 1.98]) + "block_ua 9 1.0\n"])
def test_garbled_negative_missing_or_unbalanced_current_fails(text):
    with pytest.raises(ValueError):
        standby.read_current(text)


def test_each_block_gets_its_own_supply():
    macro = (ROOT / "spice" / "namra_macro.sp").read_text()
    split = standby.split_supplies(macro)
    assert "Vs_6 VDD vdd_6 0" in split
    assert "XRC15 rbl15 clki resel Q15 vdd_6 VSS namra_read_column" in split
    assert "+ vdd_2 VSS namra_row_decoder" in split
    assert "+ vdd_3 VSS namra_row_decoder wpo=4" in split
    instances = split[split.index("* clock input"):split.index("Vs_0")]
    assert "VDD" not in instances.split()
    with pytest.raises(ValueError):
        standby.split_supplies(macro.replace("XWP ", "XPULSE "))
    with pytest.raises(ValueError):
        standby.split_supplies(macro.replace("XARR ", "* XARR "))


def test_deck_holds_the_clock_low_after_two_idle_cycles():
    text = standby.deck("ff")
    assert ".lib" in text and " ff" in text and "meas tran charge integ i(vddm)" in text
    assert "namra_macro" in text and "v.xm.vs_4#branch" in text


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
