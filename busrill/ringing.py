# =============================================================================
# ringing.py : oscillation above 50 MHz after load current edges
# =============================================================================
# After each load edge the output is band-passed (50 MHz to 1 GHz, zero
# phase) and its largest magnitude in an early window right after the edge is
# compared with that in a late window further on. An oscillation that dies
# away leaves a small late share; one that does not die away, or grows,
# leaves a share near or above 1.

from dataclasses import dataclass

import numpy as np
from scipy.signal import butter, sosfiltfilt

from busrill.droop import find_edges, transient_arrays

BAND      = (50e6, 1e9)
ORDER     = 4
# The transient must be sampled this finely (the bench's maximum step), and
# is resampled onto half of it
MAX_STEP  = 0.1e-9
EARLY     = 100e-9
# late window, measured from the edge
LATE      = (400e-9, 500e-9)
# The zero-phase filter spreads the next edge backwards in time, so each
# edge's span ends this long before the next edge or the end of the run
GUARD     = 100e-9
# Smallest early amplitude that shows the edge excited the band at all
FLOOR     = 1e-6


class RingingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    time: float
    rising: bool
    early: float
    late: float

    @property
    def ratio(self):
        return self.late / self.early


def _arrays(time, v, iload):
    time, v, iload = transient_arrays(time, v, iload, RingingError)
    steps = np.diff(time)
    if np.max(steps) > MAX_STEP * 1.001:
        raise RingingError(f"time step reaches {np.max(steps):.3g} s, above {MAX_STEP:g} s:"
                           " the transient is too coarse for the band")
    return time, v, iload


def band_pass(time, v, band=BAND, order=ORDER):
    """Uniform time grid and v band-passed on it (zero phase)."""
    step = MAX_STEP / 2
    grid = np.arange(time[0], time[-1], step)
    sos = butter(order, band, btype="bandpass", fs=1 / step, output="sos")
    return grid, sosfiltfilt(sos, np.interp(grid, time, v))


def measure_ringing(time, v, iload):
    """Early and late band amplitude after every load edge."""
    time, v, iload = _arrays(time, v, iload)
    try:
        pairs = find_edges(iload)
    except ValueError as error:
        raise RingingError(str(error)) from None
    if not pairs:
        raise RingingError("no load edge in the transient")
    grid, ring = band_pass(time, v)

    rings = []
    for n, (start, end) in enumerate(pairs):
        edge = float(time[start])
        stop = float(time[pairs[n + 1][0]]) if n + 1 < len(pairs) else float(time[-1])
        if stop - GUARD < edge + LATE[1]:
            raise RingingError(f"edge at {1e6 * edge:.4g} us: {1e9 * (stop - edge):.0f} ns"
                               f" to the next edge or the end, under the"
                               f" {1e9 * (LATE[1] + GUARD):.0f} ns the late window needs")
        early = (grid >= edge) & (grid <= edge + EARLY)
        late = (grid >= edge + LATE[0]) & (grid <= edge + LATE[1])
        amplitude = float(np.max(np.abs(ring[early])))
        if amplitude < FLOOR:
            raise RingingError(f"edge at {1e6 * edge:.4g} us leaves under"
                               f" {1e6 * FLOOR:g} uV in the band, so it excites nothing")
        rings.append(Ring(time=edge, rising=bool(iload[end] > iload[start]),
                          early=amplitude, late=float(np.max(np.abs(ring[late])))))
    return rings
