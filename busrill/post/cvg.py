# =============================================================================
# cvg.py : capacitance at the pass gate vg
# =============================================================================
# The cvg bench pushes 1 A of AC into vg with every loop open for AC, so
# v(vg) is the node's impedance. Its admittance is G + j 2 pi f C, and
# C = Im(1 / v(vg)) / (2 pi f) leaves the conductance out.

import numpy as np

from busrill.loopgain import LoopGainError
from busrill.post import PostError, collect, figure, run, sweep_vout_pct, vout_op_pct
from busrill.rawfile import read_plot
from busrill.settings import SETTINGS

LOADS         = ("2ma", "10ma")
# vout at each AC run's operating point must lie within 2.5 % of its
# setting, the function rows' bound, or the case does not regulate
VOUT_BAND_PCT = 2.5
# The buffer's local loop crosses over at 114 to 186 MHz (loop), so the
# capacitance it drives is read at 100 MHz; 10 MHz, near the main crossover,
# is printed beside it.
AT_FREQ       = 100e6
LOW_FREQ      = 10e6


def capacitance(freq, impedance, at_freq):
    """Im(1/Z) / (2 pi f) at at_freq, interpolated on a log frequency axis."""
    freq = np.asarray(freq.real if np.iscomplexobj(freq) else freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 2:
        raise LoopGainError("frequency and impedance arrays differ in shape or are short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))):
        raise LoopGainError("sweep holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and increasing")
    if np.any(impedance == 0):
        raise LoopGainError("impedance is exactly zero at some frequency")
    if not freq[0] <= at_freq <= freq[-1]:
        raise LoopGainError(f"{at_freq:.4g} Hz is outside the sweep"
                            f" ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    per_freq = (1 / impedance).imag / (2 * np.pi * freq)
    return float(np.interp(np.log10(at_freq), np.log10(freq), per_freq))


def measure(folder):
    files = collect(folder, "cvg_{}_{}.raw", (SETTINGS, LOADS))
    points = collect(folder, "op_{}_{}.raw", (SETTINGS, LOADS))
    lines = []
    for (setting, load), path in files.items():
        error_pct = vout_op_pct(points[setting, load], SETTINGS[setting])
        if abs(error_pct) > VOUT_BAND_PCT:
            raise PostError(f"{points[setting, load]}: vout is {error_pct:+.3g} % from"
                            f" {SETTINGS[setting]:g} V, so the case does not regulate")

        plot = read_plot(path)
        if not plot.is_complex:
            raise PostError(f"{path}: expected an AC sweep, found plot '{plot.plotname}'")
        sweep_pct = sweep_vout_pct(path, plot, SETTINGS[setting])
        if abs(sweep_pct) > VOUT_BAND_PCT:
            raise PostError(f"{path}: vout at the sweep's operating point is {sweep_pct:+.3g} %"
                            f" from {SETTINGS[setting]:g} V, so the case does not regulate")
        freq, vg = plot.scale.real, plot["vg"]
        try:
            high = capacitance(freq, vg, AT_FREQ)
            low = capacitance(freq, vg, LOW_FREQ)
        except LoopGainError as error:
            raise PostError(f"{path}: {error}") from None
        lines.append(f"case s{setting} {load}")
        lines.append(figure("vout_op_pct", error_pct))
        lines.append(figure("vout_op_pct", sweep_pct))
        lines.append(figure("cvg_pf", 1e12 * high))
        lines.append(figure("cvg_10mhz_pf", 1e12 * low))
    return lines


if __name__ == "__main__":
    run("busrill.post.cvg", measure)
