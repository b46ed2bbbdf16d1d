# =============================================================================
# test_ringing.py : ringing above 50 MHz after planted load edges
# =============================================================================

import numpy as np
import pytest

from busrill.ringing import LATE, RingingError, measure_ringing
from postrun import failed, figures, post
from synthetic import write_raw

STEP   = 0.1e-9
STOP   = 1.7e-6
EDGES  = (0.3e-6, 1.0e-6)
FREQ   = 150e6
AMPL   = 2e-3
# time constants of a planted ring: decaying, and growing (negative)
DECAY  = 200e-9
GROW   = -1e-6
# orders of the load: up then down, down then up
ORDERS = {"rising_first": (2e-3, 2.4e-3, 2e-3), "falling_first": (10e-3, 8e-3, 10e-3)}
# time constant of the ring after the first and the second edge
PLANTS = {"decay_then_grow": (DECAY, GROW), "grow_then_decay": (GROW, DECAY)}

VARIABLES = [("time", "time"), ("v(vout)", "voltage"), ("i(iload)", "current")]


def expected_ratio(tau):
    """Largest |ring| 400 to 500 ns after the edge over that in the first 100 ns."""
    late = np.exp(-np.array(LATE) / tau).max()
    early = max(1.0, np.exp(-100e-9 / tau))
    return late / early


def planted(currents, taus, step=STEP):
    time_s = np.arange(0, STOP + step / 2, step)
    iload = np.full(time_s.size, currents[0])
    vout = np.full(time_s.size, 0.4)
    for n, edge in enumerate(EDGES):
        ramp = np.clip((time_s - edge) / 1e-9, 0, 1)
        iload = iload + (currents[n + 1] - currents[n]) * ramp
        # each ring lasts until the next edge
        stop = EDGES[n + 1] if n + 1 < len(EDGES) else np.inf
        on = (time_s >= edge) & (time_s < stop)
        x = time_s[on] - edge
        vout[on] += AMPL * np.exp(-x / taus[n]) * np.sin(2 * np.pi * FREQ * x)
    return time_s, vout, iload


@pytest.mark.parametrize("plant", PLANTS)
@pytest.mark.parametrize("order", ORDERS)
def test_planted_rings(order, plant):
    currents, taus = ORDERS[order], PLANTS[plant]
    rings = measure_ringing(*planted(currents, taus))
    assert [ring.time for ring in rings] == pytest.approx(EDGES, abs=0.2e-9)
    assert [ring.rising for ring in rings] == [currents[1] > currents[0], currents[2] > currents[1]]
    # the growing ring is read to its planted share; the decaying one, whose
    # early window may hold the cut-off end of a grown ring, stays far below 1
    for ring, tau in zip(rings, taus):
        if tau == GROW:
            assert ring.ratio == pytest.approx(expected_ratio(tau), rel=0.08)
        else:
            assert ring.ratio < 0.2
    worst = max(rings, key=lambda ring: ring.ratio)
    assert worst.time == pytest.approx(EDGES[taus.index(GROW)], abs=0.2e-9)
    assert worst.ratio > 1


def test_decaying_ring_share():
    rings = measure_ringing(*planted(ORDERS["rising_first"], (DECAY, DECAY)))
    # exp(-2): the planted ring at 400 ns over its first peak
    assert [ring.ratio for ring in rings] == pytest.approx([np.exp(-2)] * 2, rel=0.05)
    assert rings[0].early == pytest.approx(AMPL, rel=0.05)


def test_ring_below_the_band_is_not_counted():
    # a 10 MHz ring that never decays reads far below the limit above 50 MHz
    time_s, vout, iload = planted(ORDERS["rising_first"], (DECAY / 10, DECAY / 10))
    vout = vout + AMPL * np.sin(2 * np.pi * 10e6 * time_s)
    rings = measure_ringing(time_s, vout, iload)
    assert max(ring.ratio for ring in rings) < 0.1


def test_coarse_steps_are_refused():
    time_s, vout, iload = planted(ORDERS["rising_first"], (DECAY, GROW), step=0.5e-9)
    with pytest.raises(RingingError, match="too coarse"):
        measure_ringing(time_s, vout, iload)


def test_edge_too_close_to_the_end():
    time_s, vout, iload = planted(ORDERS["rising_first"], (DECAY, GROW))
    keep = time_s < 1.4e-6
    with pytest.raises(RingingError, match="under the 600 ns"):
        measure_ringing(time_s[keep], vout[keep], iload[keep])


def test_flat_load_is_refused():
    time_s, vout, _ = planted(ORDERS["rising_first"], (DECAY, GROW))
    with pytest.raises(RingingError, match="never changes level"):
        measure_ringing(time_s, vout, 2e-3 + 0 * time_s)


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------
def write_ring(folder, plants):
    for load, order in (("2ma", "rising_first"), ("10ma", "falling_first")):
        time_s, vout, iload = planted(ORDERS[order], PLANTS[plants[load]])
        write_raw(folder / f"ring_{load}.raw", "Transient Analysis", VARIABLES,
                  np.array([time_s, vout, iload]))


def test_ring_post(root_dir, tmp_path):
    write_ring(tmp_path, {"2ma": "decay_then_grow", "10ma": "grow_then_decay"})
    found = figures(post(root_dir, "ring", tmp_path))
    assert [name for name, _ in found] == ["ring_ratio", "ring_late_uv"] * 2
    for ratio in (found[0][1], found[2][1]):
        assert ratio == pytest.approx(expected_ratio(GROW), rel=0.08)


def test_ring_post_missing_case(root_dir, tmp_path):
    write_ring(tmp_path, {"2ma": "decay_then_grow", "10ma": "grow_then_decay"})
    (tmp_path / "ring_10ma.raw").unlink()
    failed(post(root_dir, "ring", tmp_path), "ring", r"ring_10ma\.raw is missing")


def test_ring_post_garbled(root_dir, tmp_path):
    write_ring(tmp_path, {"2ma": "decay_then_grow", "10ma": "grow_then_decay"})
    path = tmp_path / "ring_2ma.raw"
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    failed(post(root_dir, "ring", tmp_path), "ring", r"ring_2ma\.raw: truncated")


def test_ring_post_garbled_header(root_dir, tmp_path):
    write_ring(tmp_path, {"2ma": "decay_then_grow", "10ma": "grow_then_decay"})
    path = tmp_path / "ring_10ma.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: rael"))
    failed(post(root_dir, "ring", tmp_path), "ring", r"ring_10ma\.raw: unknown flags")
