import math

import pytest

from namra import pulse_law

# the generator alone at tt, 1.5 V, 27 C (development sweep of today's netlist)
TT = [0.575, 0.794, 1.082, 1.426, 2.006, 2.749, 4.158, 7.076]


def test_law_figures_of_a_known_sweep():
    pulsing, monotonic, ratio = pulse_law.law_figures(TT)
    assert (pulsing, monotonic) == (8, 1)
    assert ratio == pytest.approx(1.426 / 0.794)


def test_a_code_without_pulse_is_counted_and_voids_the_ratio():
    assert pulse_law.law_figures([0.0] + TT[1:]) == (7, 1, 0.0)
    assert pulse_law.law_figures(TT[:3] + [0.0] + TT[4:]) == (7, 0, 0.0)


def test_a_step_down_is_not_monotonic():
    pulses = list(TT)
    pulses[4] = 1.3                     # code 4 below code 3
    pulsing, monotonic, ratio = pulse_law.law_figures(pulses)
    assert (pulsing, monotonic) == (8, 0)
    assert ratio == pytest.approx(1.3 / 1.082)


ENDS = [1.0 + p for p in TT]


def test_tracking_of_a_scaled_pulse_is_one():
    least, used = pulse_law.tracking([2 * p for p in TT], TT, 2.0, 1.0, ENDS)
    assert least == pytest.approx(1.0)
    assert used == [2, 3, 4, 5, 6, 7]


def test_tracking_picks_the_worst_code_in_either_order():
    own = [2 * p for p in TT]
    own[3] *= 0.8
    assert pulse_law.tracking(own, TT, 2.0, 1.0, ENDS)[0] == pytest.approx(0.8)
    own = [2 * p for p in TT]
    own[6] *= 0.7
    own[2] *= 0.9
    assert pulse_law.tracking(own, TT, 2.0, 1.0, ENDS)[0] == pytest.approx(0.7)


def test_tracking_direction():
    # a corner whose shortest write doubles while the pulse only grows by 1.5 tracks at 0.75, not 1.33
    own = [1.5 * p for p in TT]
    assert pulse_law.tracking(own, TT, 2.0, 1.0, ENDS)[0] == pytest.approx(0.75)


def test_tracking_leaves_out_codes_that_the_clock_cuts_and_codes_below_the_guard():
    own = [2 * p for p in TT]
    own[7] *= 0.5
    own[0] *= 0.5                        # code 0 is never chosen
    ends = list(ENDS)
    ends[7] = 20.0                       # past the 15 ns high phase
    least, used = pulse_law.tracking(own, TT, 2.0, 1.0, ends)
    assert least == pytest.approx(1.0)
    assert used == [2, 3, 4, 5, 6]


@pytest.mark.parametrize("minimum, trim_minimum", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_tracking_needs_positive_shortest_writes(minimum, trim_minimum):
    with pytest.raises(ValueError):
        pulse_law.tracking(TT, TT, minimum, trim_minimum, ENDS)


def test_tracking_with_every_code_cut_fails():
    with pytest.raises(ValueError):
        pulse_law.tracking(TT, TT, 1.0, 1.0, [20.0] * 8)


def test_deck_runs_eight_uncut_cycles():
    text = pulse_law.deck("h.spice", "n.spice")
    assert text.count("Xc") == 16
    assert f"tran 10p {pulse_law.FIRST + 8 * pulse_law.PERIOD:g}n" in text
    assert "namra_write_pulse" in text and "namra_row_decoder" in text
