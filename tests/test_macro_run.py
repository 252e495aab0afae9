import pytest

from namra import macro_run


def test_figures_are_read_from_their_own_lines():
    output = "vdd_level = 1.35\nfigure e_cycle_pj = 5.52\nnoise\nfigure cell_errors = 0\n"
    assert macro_run.figures(output) == {"e_cycle_pj": 5.52, "cell_errors": 0.0}


def test_measure_lines_are_not_figures():
    assert macro_run.figures("q_2_0               =  1.349000e+00\n") == {}


@pytest.mark.parametrize("output", ["figure e_cycle_pj = nan\n", "figure e_cycle_pj = 5.5 pJ\n",
                                    "figure e_cycle_pj = \n", "figure a = 1\nfigure a = 2\n",
                                    "figure 1bad = 3\n"])
def test_garbled_or_repeated_figures_fail(output):
    with pytest.raises(ValueError):
        macro_run.figures(output)
