# =============================================================================
# test_loop_ratios.py : crossover ratios and their worst cases
# =============================================================================

import pytest

from busrill.post import PostError
from busrill.post.loop import crossover_ratios, worst_ratios


def grid(miller, main=10e6, buffer=100e6):
    crossover = {}
    for (setting, load), f_m in miller.items():
        crossover["miller", setting, load] = f_m
        crossover["main", setting, load] = main
        crossover["buffer", setting, load] = buffer
    return crossover


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ratios_of_each_case():
    ratios = crossover_ratios(grid({("04", "2ma"): 30e6, ("06", "10ma"): 45e6}))
    assert ratios["04", "2ma"] == pytest.approx((3.0, 0.30))
    assert ratios["06", "10ma"] == pytest.approx((4.5, 0.45))


def test_worst_cases_at_opposite_ends():
    # lowest f_M at 0.6 V and 2 mA, highest at 0.4 V and 10 mA
    miller = {("04", "2ma"): 30e6, ("04", "10ma"): 60e6, ("05", "2ma"): 25e6,
              ("05", "10ma"): 50e6, ("06", "2ma"): 20e6, ("06", "10ma"): 40e6}
    crossover = grid(miller)
    crossover["main", "06", "2ma"] = 11e6
    crossover["buffer", "04", "10ma"] = 120e6
    (p2_case, p2_worst), (fm_case, fm_worst) = worst_ratios(crossover_ratios(crossover))
    assert p2_case == ("06", "2ma") and p2_worst == pytest.approx(20 / 11)
    assert fm_case == ("04", "10ma") and fm_worst == pytest.approx(0.5)


def test_worst_cases_apart_from_lowest_and_highest_f_m():
    # a slow main loop and a slow buffer move the worst cases off f_M's ends
    miller = {("04", "2ma"): 30e6, ("04", "10ma"): 60e6, ("06", "2ma"): 20e6}
    crossover = grid(miller)
    crossover["main", "04", "2ma"] = 20e6
    crossover["buffer", "06", "2ma"] = 30e6
    (p2_case, p2_worst), (fm_case, fm_worst) = worst_ratios(crossover_ratios(crossover))
    assert p2_case == ("04", "2ma") and p2_worst == pytest.approx(1.5)
    assert fm_case == ("06", "2ma") and fm_worst == pytest.approx(2 / 3)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_missing_loop_refused():
    crossover = grid({("04", "2ma"): 30e6})
    del crossover["buffer", "04", "2ma"]
    with pytest.raises(PostError, match="no buffer crossover"):
        crossover_ratios(crossover)


def test_no_case_refused():
    with pytest.raises(PostError):
        crossover_ratios({})
