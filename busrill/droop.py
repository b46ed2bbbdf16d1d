# =============================================================================
# droop.py : undershoot and overshoot at load current edges
# =============================================================================

from dataclasses import dataclass

import numpy as np

from busrill.waveform import DRIFT, mean

# A sample belongs to a level when it lies within this share of the swing
LEVEL_BAND = 0.1

# Share of the settled time before an edge that is averaged for v_before
WINDOW_SHARE = 0.1

# The settled span ends where the load leaves its old level by this share of
# the swing, so the start of the ramp never reads as drift
QUIET_BAND = 0.01


@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool
    current_before: float
    current_after: float
    v_before: float
    dip_mv: float
    rise_mv: float


@dataclass(frozen=True)
class Droop:
    undershoot_mv: float
    overshoot_mv: float
    v_before_first: float
    edges: tuple


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------
def transient_arrays(time, v, iload, error=ValueError):
    """time, v and iload as float arrays, or error on a malformed transient."""
    time, v, iload = (np.asarray(a, dtype=float) for a in (time, v, iload))
    if time.ndim != 1 or not time.shape == v.shape == iload.shape:
        raise error(f"time, v and iload differ in length"
                    f" ({time.size}, {v.size}, {iload.size})")
    if time.size < 3:
        raise error("transient has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))
            and np.all(np.isfinite(iload))):
        raise error("transient holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise error("time is not increasing")
    return time, v, iload


def _settled_before(time, v, start, settled_from, window, drift=None):
    """Mean of v over the settled span before the edge at index start.

    With drift set, the means of the span's two halves must agree within
    that share of the level, or vout is still moving and the edge is refused.
    """
    end = time[start]
    span = window if window is not None else WINDOW_SHARE * (end - time[settled_from])
    begin = max(time[settled_from], end - span)
    if begin >= end:
        raise ValueError(f"no settled span before the edge at {1e6 * end:.4g} us")
    level = mean(time, v, begin, end)

    if drift is not None:
        if np.count_nonzero((time >= begin) & (time <= end)) < 3:
            raise ValueError(f"fewer than three samples in the settled span before the edge"
                             f" at {1e6 * end:.4g} us, so its drift is not known")
        middle = 0.5 * (begin + end)
        change = mean(time, v, middle, end) - mean(time, v, begin, middle)
        if abs(change) > drift * abs(level):
            raise ValueError(f"vout still drifts before the edge at {1e6 * end:.4g} us"
                             f" ({1e3 * change:.3g} mV between the halves of the"
                             f" {1e9 * (end - begin):.0f} ns before it)")
    return level


# -----------------------------------------------------------------------------
# Edge detection
# -----------------------------------------------------------------------------
def find_edges(iload):
    """Index pairs (last sample on the old level, first on the new) of each edge."""
    iload = np.asarray(iload, dtype=float)
    low, high = float(np.min(iload)), float(np.max(iload))
    swing = high - low
    if swing <= 1e-9 * max(abs(low), abs(high), 1e-12):
        raise ValueError("load current never changes level")

    level = np.zeros(iload.size, dtype=int)
    level[iload <= low + LEVEL_BAND * swing] = -1
    level[iload >= high - LEVEL_BAND * swing] = 1

    edges = []
    current, last = 0, None
    for k in np.flatnonzero(level):
        if level[k] != current:
            if current != 0:
                edges.append((last, int(k)))
            current = level[k]
        last = int(k)
    return edges


def quiet_end(iload, start, settled_from):
    """Last index up to start at which the load still sits on its old level."""
    iload = np.asarray(iload, dtype=float)
    band = QUIET_BAND * float(np.max(iload) - np.min(iload))
    plateau = float(np.median(iload[settled_from:start + 1]))
    k = start
    while k >= settled_from and abs(iload[k] - plateau) > band:
        k -= 1
    if k <= settled_from:
        raise ValueError("the load has no settled level before an edge")
    return k


# -----------------------------------------------------------------------------
# Droop
# -----------------------------------------------------------------------------
def measure_droop(time, v, iload, window=None):
    """Worst dip (undershoot) and rise (overshoot) in mV over every edge.

    Each edge's window runs to the next edge, and both excursions from the
    level before the edge are taken in it, so a rebound counts as well.
    """
    time, v, iload = transient_arrays(time, v, iload)
    pairs = find_edges(iload)

    edges = []
    settled_from = 0
    for n, (start, end) in enumerate(pairs):
        v_before = _settled_before(time, v, quiet_end(iload, start, settled_from), settled_from,
                                   window, drift=DRIFT)

        stop = pairs[n + 1][0] if n + 1 < len(pairs) else time.size - 1
        span = v[start:stop + 1]
        edges.append(Edge(time=float(time[start]), rising=bool(iload[end] > iload[start]),
                          current_before=float(iload[start]), current_after=float(iload[end]),
                          v_before=v_before,
                          dip_mv=1e3 * (v_before - float(np.min(span))),
                          rise_mv=1e3 * (float(np.max(span)) - v_before)))
        settled_from = end

    if not any(e.rising for e in edges):
        raise ValueError("no rising load edge in the transient")
    if all(e.rising for e in edges):
        raise ValueError("no falling load edge in the transient")

    return Droop(undershoot_mv=max(e.dip_mv for e in edges),
                 overshoot_mv=max(e.rise_mv for e in edges),
                 v_before_first=edges[0].v_before, edges=tuple(edges))


# -----------------------------------------------------------------------------
# Peak swing of an inner node
# -----------------------------------------------------------------------------
def peak_swing(time, v, iload, window=None):
    """Largest |v - v_before| after any load edge, v_before its settled value
    before that edge (averaged as measure_droop does), with its sign.

    Returns (swing in V with the sign of the excursion, time of the edge).
    """
    time, v, iload = transient_arrays(time, v, iload)
    pairs = find_edges(iload)
    worst, at = 0.0, None
    settled_from = 0
    for n, (start, end) in enumerate(pairs):
        v_before = _settled_before(time, v, quiet_end(iload, start, settled_from), settled_from,
                                   window)
        stop = pairs[n + 1][0] if n + 1 < len(pairs) else time.size - 1
        deviation = v[start:stop + 1] - v_before
        k = int(np.argmax(np.abs(deviation)))
        if at is None or abs(deviation[k]) > abs(worst):
            worst, at = float(deviation[k]), float(time[start])
        settled_from = end
    return worst, at


def peak_abs(time, v):
    """Value of v at its largest magnitude, with its sign, and its time."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 3:
        raise ValueError("time and v differ in length or hold fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise ValueError("transient holds NaN or infinite values")
    k = int(np.argmax(np.abs(v)))
    return float(v[k]), float(time[k])
