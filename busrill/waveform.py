# =============================================================================
# waveform.py : time average of a sampled waveform
# =============================================================================

import numpy as np

# Largest change between the halves of a window taken as settled, as a share
# of the window's mean. A larger change means the waveform is still moving.
DRIFT = 0.0025


def mean(time, values, start, stop):
    """Time average of values from start to stop (trapezoids, ends interpolated)."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run"
                         f" ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (stop - start))
