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

        # The planted swing one way and none the other. The window opens on the
        # last sample of the old load level, one sample into the swing, so the
        # other excursion reads a little below zero.
        if edge.rising:
            assert edge.dip_mv == pytest.approx(undershoot_mv, abs=0.01)
            assert -1.0 < edge.rise_mv < 0.01
        else:
            assert edge.rise_mv == pytest.approx(overshoot_mv, abs=0.01)
            assert -1.0 < edge.dip_mv < 0.01


def test_worst_of_repeated_edges():
    currents = (LIGHT, HEAVY, LIGHT, HEAVY, LIGHT)
    excursions = (19.0, 31.0, 23.0, 27.0)
    time_s, vout, iload = load_step(currents, excursions, [LEVEL[i] for i in currents])

    droop = measure_droop(time_s, vout, iload)
    assert [e.dip_mv for e in droop.edges][0::2] == pytest.approx(excursions[0::2], abs=0.01)
    assert [e.rise_mv for e in droop.edges][1::2] == pytest.approx(excursions[1::2], abs=0.01)
    assert droop.undershoot_mv == pytest.approx(23.0, abs=0.01)
    assert droop.overshoot_mv == pytest.approx(31.0, abs=0.01)


# -----------------------------------------------------------------------------
# Rebound past the level before the edge
# -----------------------------------------------------------------------------
# (rising, falling) first excursion and rebound in mV; in each plant one
# edge's rebound is larger than every first excursion of the other sign
REBOUNDS = {
    "falling_dips_back": dict(excursions=(30.0, 20.0), rebounds=(4.0, 45.0)),
    "rising_rises_back": dict(excursions=(20.0, 30.0), rebounds=(45.0, 4.0)),
}


@pytest.mark.parametrize("plant", REBOUNDS)
@pytest.mark.parametrize("order", ORDERS)
def test_rebound_counts(order, plant):
    currents = ORDERS[order]
    (first_rising, first_falling) = REBOUNDS[plant]["excursions"]
    (back_rising, back_falling) = REBOUNDS[plant]["rebounds"]
    rising = [after > before for before, after in zip(currents, currents[1:])]
    time_s, vout, iload = load_step(
        currents, [first_rising if up else first_falling for up in rising],
        [LEVEL[i] for i in currents],
        rebounds_mv=[back_rising if up else back_falling for up in rising])

    droop = measure_droop(time_s, vout, iload)
    for edge in droop.edges:
        if edge.rising:
            assert (edge.dip_mv, edge.rise_mv) == pytest.approx((first_rising, back_rising),
                                                                abs=0.01)
        else:
            assert (edge.dip_mv, edge.rise_mv) == pytest.approx((back_falling, first_falling),
                                                                abs=0.01)
    assert droop.undershoot_mv == pytest.approx(max(first_rising, back_falling), abs=0.01)
    assert droop.overshoot_mv == pytest.approx(max(first_falling, back_rising), abs=0.01)
    assert max(droop.undershoot_mv, droop.overshoot_mv) == pytest.approx(45.0, abs=0.01)


# -----------------------------------------------------------------------------
# Level before an edge
# -----------------------------------------------------------------------------
def drifting(slope_v_per_s):
    """The 2-10-2 step with vout ramping from the first edge on."""
    time_s, vout, iload = planted_step(ORDERS["2_10_2"], 23.0, 31.0)
    return time_s, vout + slope_v_per_s * np.clip(time_s - 20e-6, 0, None), iload


def test_unsettled_tail_is_refused():
    # 3 mV/us gives about 3 mV between the halves of the 2 us before the
    # falling edge, against 1 mV allowed at 0.3985 V
    with pytest.raises(ValueError, match=r"still drifts before the edge at 40 us \(2\.99 mV"):
        measure_droop(*drifting(3e3))


def test_slow_tail_within_the_drift_bound():
    # 0.5 mV/us leaves 0.5 mV between the halves; the level is the window's mean
    time_s, vout, iload = drifting(0.5e3)
    droop = measure_droop(time_s, vout, iload)
    assert droop.edges[1].v_before == pytest.approx(LEVEL[HEAVY] + 0.5e3 * 19e-6, abs=0.05e-3)


def test_response_inside_the_ramp_is_no_drift():
    # A fast loop that dips 15 mV within the first tenth of the ramp, read
    # over a 40 ns span: the settled span ends where the load starts to move,
    # so the dip is the excursion and not drift
    time_s, vout, iload = planted_step(ORDERS["2_10_2"], 23.0, 31.0)
    ramp = (time_s > 20e-6) & (time_s < 20.01e-6)
    vout = vout - 15e-3 * ramp * (time_s - 20e-6) / 10e-9
    droop = measure_droop(time_s, vout, iload, window=40e-9)
    assert droop.edges[0].v_before == pytest.approx(LEVEL[LIGHT], abs=1e-6)
    first = (time_s >= 20e-6) & (time_s < 40e-6)
    assert droop.edges[0].dip_mv == pytest.approx(1e3 * (LEVEL[LIGHT] - vout[first].min()), abs=1e-6)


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
