import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def test_named_figures_are_read():
    text = "Running\np0_ns = 0.5400\np1_ns = 0.66\nmonotonic = 1\n  note: x = y\n"
    assert plot.bench_figures(text, ["p0_ns", "p1_ns"]) == {"p0_ns": 0.54, "p1_ns": 0.66}


@pytest.mark.parametrize("text", ["p0_ns = 0.54\n", "p0_ns = 0.54\np1_ns = fast\n",
                                  "p0_ns = 0.54\np1_ns = nan\n", "p0_ns = 0.5\np0_ns = 0.6\np1_ns = 1\n", ""])
def test_missing_garbled_or_repeated_figures_fail(text):
    with pytest.raises(ValueError):
        plot.bench_figures(text, ["p0_ns", "p1_ns"])


VALUES = ("row,where,value,unit,netlist\n"
          "read_noise_margin,sf sample 1,374.24,mV,schematic\n"
          "read_noise_margin,sf sample 2,66.1,mV,schematic\n"
          "read_current,ss,60.6,uA,schematic\n")


def test_samples_of_one_row():
    assert plot.sample_values(VALUES, "read_noise_margin") == [374.24, 66.1]


def test_samples_of_one_corner():
    both = VALUES + "read_noise_margin,ss sample 1,420.5,mV,schematic\n"
    assert plot.sample_values(both, "read_noise_margin", "ss") == [420.5]
    assert plot.sample_values(both, "read_noise_margin", "sf") == [374.24, 66.1]
    with pytest.raises(ValueError):
        plot.sample_values(both, "read_noise_margin", "ff")       # no sample of that corner


def test_no_samples_or_a_corner_value_fails():
    with pytest.raises(ValueError):
        plot.sample_values(VALUES, "leakage")
    with pytest.raises(ValueError):
        plot.sample_values(VALUES, "read_current")
