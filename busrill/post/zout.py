# =============================================================================
# zout.py : closed-loop output impedance at 2 and 10 mA
# =============================================================================
# The zout bench pushes 1 A of AC into vout, so v(vout) is Z_out.

import numpy as np

from busrill.loopgain import LoopGainError, response_at
from busrill.post import PostError, collect, figure, run, sweep_vout_pct, vout_op_pct
from busrill.rawfile import read_plot
from busrill.settings import SETTINGS

ZOUT_SETTINGS = ("04", "06")
LOADS         = ("2ma", "10ma")
# vout at each operating point must lie within 2.5 % of its setting, the
# function rows' bound, or the case does not regulate
VOUT_BAND_PCT = 2.5
SPOTS         = {"1khz": 1e3, "1mhz": 1e6, "10mhz": 10e6}


# -----------------------------------------------------------------------------
# Impedance
# -----------------------------------------------------------------------------
def magnitude_at(freq, zout, at_freq):
    """|Z| at at_freq, interpolated in dB on a log frequency axis."""
    gain_db, _ = response_at(freq, zout, at_freq)
    return 10 ** (gain_db / 20)


def peak(freq, zout):
    """Largest |Z| and its frequency.

    A parabola through the largest sample and its neighbours, in log |Z| over
    log f, places the peak between samples. A peak on either end of the sweep
    is refused, because the sweep then does not hold it.
    """
    freq, zout = np.asarray(freq, dtype=float), np.abs(np.asarray(zout))
    if freq.size < 3 or freq.shape != zout.shape:
        raise LoopGainError("the sweep is shorter than three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(zout))) or np.any(zout <= 0):
        raise LoopGainError("sweep holds a zero, NaN or infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and increasing")
    k = int(np.argmax(zout))
    if k == 0 or k == freq.size - 1:
        raise LoopGainError(f"|Z| is largest at the end of the sweep ({freq[k]:.4g} Hz)")

    x, y = np.log10(freq[k - 1:k + 2]), np.log10(zout[k - 1:k + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(zout[k]), float(freq[k])
    top = -b / (2 * a)
    return float(10 ** (c - b * b / (4 * a))), float(10 ** top)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def check_band(path, error_pct, nominal, where):
    if abs(error_pct) > VOUT_BAND_PCT:
        raise PostError(f"{path}: vout{where} is {error_pct:+.3g} % from {nominal:g} V,"
                        " so the case does not regulate")


def measure(folder):
    files = collect(folder, "zout_{}_{}.raw", (ZOUT_SETTINGS, LOADS))
    points = collect(folder, "op_{}_{}.raw", (ZOUT_SETTINGS, LOADS))
    lines = []
    for (setting, load), path in files.items():
        nominal = SETTINGS[setting]
        op_pct = vout_op_pct(points[setting, load], nominal)
        check_band(points[setting, load], op_pct, nominal, "")

        plot = read_plot(path)
        if not plot.is_complex:
            raise PostError(f"{path}: expected an AC sweep, found plot '{plot.plotname}'")
        sweep_pct = sweep_vout_pct(path, plot, nominal)
        check_band(path, sweep_pct, nominal, " at the sweep's operating point")

        freq, zout = plot.scale.real, plot["zout"]
        try:
            spots = {name: magnitude_at(freq, zout, at) for name, at in SPOTS.items()}
            top, top_at = peak(freq, zout)
        except LoopGainError as error:
            raise PostError(f"{path}: {error}") from None

        lines.append(f"case s{setting} {load}")
        lines.append(figure("vout_op_pct", op_pct))
        lines.append(figure("vout_op_pct", sweep_pct))
        for name, value in spots.items():
            lines.append(figure(f"zout_{name}_ohm", value))
        lines.append(figure("zout_peak_ohm", top))
        lines.append(figure("zout_peak_mhz", top_at / 1e6))
    return lines


if __name__ == "__main__":
    run("busrill.post.zout", measure)
