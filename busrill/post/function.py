# =============================================================================
# function.py : start-up, overshoot and output error from enable
# =============================================================================

import numpy as np

from busrill.post import PostError, collect, figure, run
from busrill.rawfile import read_plot
from busrill.settings import CODES, SETTINGS
from busrill.waveform import DRIFT, mean

LOADS   = ("2ma", "10ma")
EDGES   = 2

PRE_WINDOW      = 100e-9
SETTLE_WINDOW   = 1e-6
BAND            = 0.02
# Smallest en swing taken as a real enable pulse
EN_SWING        = 0.5
# The disabled current is averaged over 4 us that end PRE_WINDOW before
# re-enable, long after vout has fallen
DISABLED_WINDOW = 4e-6


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def _cases(folder):
    files = collect(folder, "function_{}_{}.raw", (CODES, LOADS))
    return list(files.items())


def _waveforms(path):
    plot = read_plot(path)
    if plot.is_complex:
        raise PostError(f"{path}: expected a real transient, found plot '{plot.plotname}'")
    time, vout, en = plot["time"], plot["vout"], plot["en"]
    if time.size < 3:
        raise PostError(f"{path}: transient has fewer than three points")
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time is not increasing")

    # vsup reports the current it delivers as negative, vload and vib the
    # current into the load and into the bias pin as positive
    currents = {"supply": -plot["i(vsup)"], "load": plot["i(vload)"], "bias": plot["i(vib)"]}
    return time, vout, en, currents


# -----------------------------------------------------------------------------
# Enable edges
# -----------------------------------------------------------------------------
def _crossings(time, en, threshold, rising):
    above = en > threshold
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    times = []
    for k in found:
        share = (threshold - en[k]) / (en[k + 1] - en[k])
        times.append(float(time[k] + share * (time[k + 1] - time[k])))
    return times


def enable_edges(time, en):
    """Rising en crossings, each with the end of the enabled period after it."""
    low, high = float(np.min(en)), float(np.max(en))
    if high - low < EN_SWING:
        raise ValueError(f"en never swings (from {low:.3g} to {high:.3g} V), no enable edge")
    threshold = 0.5 * (low + high)
    if en[0] > threshold:
        raise ValueError("en is high at the start of the run")

    rises = _crossings(time, en, threshold, rising=True)
    falls = _crossings(time, en, threshold, rising=False)
    edges = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        edges.append((rise, later[0] if later else float(time[-1])))
    return edges


# -----------------------------------------------------------------------------
# Start-up figures
# -----------------------------------------------------------------------------
def startup(time, vout, edge, stop):
    """vout before the edge, settled value, settling time and overshoot."""
    if edge - PRE_WINDOW < time[0]:
        raise ValueError(f"enable edge at {1e6 * edge:.5g} us leaves no"
                         f" {1e9 * PRE_WINDOW:.0f} ns before it")
    settle_from = stop - SETTLE_WINDOW
    if settle_from <= edge:
        raise ValueError(f"enable edge at {1e6 * edge:.5g} us: the run ends or disables at"
                         f" {1e6 * stop:.4g} us, before a {1e6 * SETTLE_WINDOW:.0f} us"
                         " settling window")

    before = mean(time, vout, edge - PRE_WINDOW, edge)
    final = mean(time, vout, settle_from, stop)
    band = BAND * abs(final)

    # last sample outside the band, then the band crossing after it
    span = (time >= edge) & (time <= stop)
    t, v = time[span], vout[span]
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        settled_at = edge
    else:
        k = int(outside[-1])
        if k + 1 >= t.size:
            raise ValueError(f"enable edge at {1e6 * edge:.5g} us: vout has not settled by"
                             f" {1e6 * stop:.4g} us (outside {100 * BAND:g} % of"
                             f" {final:.4g} V at the end)")
        level = final + np.sign(v[k] - final) * band
        share = (level - v[k]) / (v[k + 1] - v[k])
        settled_at = float(t[k] + share * (t[k + 1] - t[k]))

    middle = settle_from + 0.5 * SETTLE_WINDOW
    drift = mean(time, vout, middle, stop) - mean(time, vout, settle_from, middle)
    if settled_at > settle_from or abs(drift) > DRIFT * abs(final):
        raise ValueError(f"enable edge at {1e6 * edge:.5g} us: vout has not settled by"
                         f" {1e6 * stop:.4g} us (inside the band from"
                         f" {1e6 * settled_at:.4g} us, drift {1e3 * drift:.3g} mV)")

    overshoot = max(0.0, float(np.max(v)) - final)
    return before, final, settled_at - edge, overshoot


# -----------------------------------------------------------------------------
# Disabled current
# -----------------------------------------------------------------------------
def disabled_window(start, stop):
    """Averaging window of the span disabled from start to stop."""
    end = stop - PRE_WINDOW
    begin = end - DISABLED_WINDOW
    if begin <= start:
        raise ValueError(f"disabled from {1e6 * start:.4g} to {1e6 * stop:.4g} us, shorter"
                         f" than the {1e6 * DISABLED_WINDOW:g} us averaging window")
    return begin, end


def disabled(time, currents, start, stop):
    """vdd current less the load's, and the bias pin's current, of a disabled span."""
    begin, end = disabled_window(start, stop)
    supply = mean(time, currents["supply"], begin, end)
    load = mean(time, currents["load"], begin, end)
    bias = mean(time, currents["bias"], begin, end)
    return supply - load, bias


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
def measure(folder):
    lines = []
    for (code, load), path in _cases(folder):
        time, vout, en, currents = _waveforms(path)
        nominal = SETTINGS[CODES[code]]
        try:
            edges = enable_edges(time, en)
            if len(edges) != EDGES:
                raise ValueError(f"expected {EDGES} enable edges, found {len(edges)}")
            results = [startup(time, vout, edge, stop) for edge, stop in edges]
            spans = [(edges[n][1], edges[n + 1][0]) for n in range(EDGES - 1)]
            disabled_figures = [disabled(time, currents, start, stop) for start, stop in spans]
        except ValueError as error:
            raise PostError(f"{path}: {error}") from None

        lines.append(f"case code {code} {load}, {nominal:g} V")
        for (edge, _), (before, final, settle, overshoot) in zip(edges, results):
            lines.append(f"  enable at {1e6 * edge:.5g} us, settles to {final:.5g} V")
            lines.append(figure("vout_pre_mv", 1e3 * before))
            lines.append(figure("startup_us", 1e6 * settle))
            lines.append(figure("startup_overshoot_mv", 1e3 * overshoot))
            lines.append(figure("verr_pct", 100 * (final - nominal) / nominal))
        for (start, stop), (current, bias) in zip(spans, disabled_figures):
            level = mean(time, vout, *disabled_window(start, stop))
            lines.append(f"  disabled from {1e6 * start:.5g} to {1e6 * stop:.5g} us,"
                         f" vout {1e3 * level:.4g} mV")
            lines.append(figure("disabled_current_ua", 1e6 * current))
            lines.append(figure("disabled_bias_ua", 1e6 * bias))
    return lines


if __name__ == "__main__":
    run("busrill.post.function", measure)
