# =============================================================================
# test_droop.py : undershoot and overshoot at planted load steps
# =============================================================================

import numpy as np
import pytest

from busrill.droop import LEVEL_BAND, find_edges, measure_droop
from synthetic import HEAVY, LEVEL, LIGHT, ORDERS, PLANTED, load_step, planted_step


@pytest.mark.parametrize("planted", PLANTED)
@pytest.mark.parametrize("order", ORDERS)
def test_planted_droop(order, planted):
    currents = ORDERS[order]
    undershoot_mv, overshoot_mv = PLANTED[planted]
    time_s, vout, iload = planted_step(currents, undershoot_mv, overshoot_mv)

    droop = measure_droop(time_s, vout, iload)
    assert droop.undershoot_mv == pytest.approx(undershoot_mv, abs=0.01)
    assert droop.overshoot_mv == pytest.approx(overshoot_mv, abs=0.01)
    assert droop.v_before_first == pytest.approx(LEVEL[currents[0]], abs=1e-5)

    # edge currents are the samples where the load leaves and enters a level
    band = LEVEL_BAND * (HEAVY - LIGHT) + 1e-12
    assert [e.rising for e in droop.edges] == [b < a for b, a in zip(currents, currents[1:])]
    for edge, before, after in zip(droop.edges, currents, currents[1:]):
        assert edge.current_before == pytest.approx(before, abs=band)
        assert edge.current_after == pytest.approx(after, abs=band)
        assert edge.v_before == pytest.approx(LEVEL[before], abs=1e-5)
        assert edge.excursion_mv == pytest.approx(
            undershoot_mv if edge.rising else overshoot_mv, abs=0.01)


def test_worst_of_repeated_edges():
    currents = (LIGHT, HEAVY, LIGHT, HEAVY, LIGHT)
    excursions = (19.0, 31.0, 23.0, 27.0)
    time_s, vout, iload = load_step(currents, excursions, [LEVEL[i] for i in currents])

    droop = measure_droop(time_s, vout, iload)
    assert [e.excursion_mv for e in droop.edges] == pytest.approx(excursions, abs=0.01)
    assert droop.undershoot_mv == pytest.approx(23.0, abs=0.01)
    assert droop.overshoot_mv == pytest.approx(31.0, abs=0.01)


def test_edge_timing():
    time_s, _, iload = planted_step(ORDERS["2_10_2"], 23.0, 31.0)
    edges = find_edges(iload)
    assert len(edges) == 2
    for n, (start, end) in enumerate(edges):
        assert time_s[start] == pytest.approx((n + 1) * 20e-6, abs=20e-9)
        assert 0 < time_s[end] - time_s[start] < 100e-9


# -----------------------------------------------------------------------------
# Refused transients
# -----------------------------------------------------------------------------
def test_single_edge_is_refused():
    time_s, vout, iload = load_step((LIGHT, HEAVY), (23.0,), (LEVEL[LIGHT], LEVEL[HEAVY]))
    with pytest.raises(ValueError, match="no falling load edge"):
        measure_droop(time_s, vout, iload)


def test_flat_load_is_refused():
    time_s = np.linspace(0, 1e-5, 101)
    with pytest.raises(ValueError, match="never changes level"):
        measure_droop(time_s, np.full(101, 0.4), np.full(101, LIGHT))


def test_bad_samples_are_refused():
    time_s, vout, iload = planted_step(ORDERS["2_10_2"], 23.0, 31.0)
    vout = vout.copy()
    vout[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure_droop(time_s, vout, iload)
    with pytest.raises(ValueError, match="differ in length"):
        measure_droop(time_s[:-1], vout, iload)
