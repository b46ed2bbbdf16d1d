# =============================================================================
# loopgain.py : return ratio and phase margin from probe runs
# =============================================================================

from dataclasses import dataclass

import numpy as np


class LoopGainError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Tian probe
# -----------------------------------------------------------------------------
# The probe is vpr from pb (+) to pa (-) and ipr pushing into pb. Seen from
# the break, the rest of the circuit draws ia = yaa va + yab vb from pa and
# ib = yba va + ybb vb from pb. Closing the break makes va = vb and ia + ib = 0,
# so 1 + T = ysum / (yaa + ybb), which is T = (yab + yba) / (yaa + ybb).
#
# Run v (vac = 1): ipr1 = -det(y) / ysum and vb1 = (yaa + yba) / ysum.
# Run i (iac = 1): vb2 = 1 / ysum and ipr2 = (yaa + yab) / ysum.
# Eliminating the y terms gives
#   x = T / (1 + T) = 2 (ipr1 vb2 - vb1 ipr2) + vb1 + ipr2,   T = x / (1 - x).
# Without reverse transmission (yba = 0) T reduces to the return ratio of the
# forward path loaded by both sides of the break.

def tian_ratio(vb1, ipr1, vb2, ipr2):
    vb1, ipr1, vb2, ipr2 = (np.asarray(a, dtype=complex) for a in (vb1, ipr1, vb2, ipr2))
    x = 2 * (ipr1 * vb2 - vb1 * ipr2) + vb1 + ipr2
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = x / (1 - x)
    if not np.all(np.isfinite(ratio)):
        raise LoopGainError("return ratio is not finite (1 - x is zero)")
    return ratio


def _probe_current(plot):
    for name in ("ipr", "i(vpr)"):
        if name in plot:
            return plot[name]
    return plot["ipr"]


def probe_return_ratio(run_v, run_i, tolerance=1e-6):
    freq_v = run_v.scale.real
    freq_i = run_i.scale.real
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9, atol=0):
        raise LoopGainError(f"{run_v.path} and {run_i.path} have different frequency sweeps")

    # Check the injection of each run to catch swapped or mislabelled files
    step_v = run_v["pb"] - run_v["pa"]
    step_i = run_i["pb"] - run_i["pa"]
    scale_i = np.maximum(1.0, np.abs(run_i["pb"]))
    if np.max(np.abs(step_v - 1)) > tolerance:
        raise LoopGainError(f"{run_v.path}: v(pb) - v(pa) is not 1, so this is not"
                            " the voltage-injection run")
    if np.max(np.abs(step_i) / scale_i) > tolerance:
        raise LoopGainError(f"{run_i.path}: v(pb) - v(pa) is not 0, so this is not"
                            " the current-injection run")

    ratio = tian_ratio(run_v["pb"], _probe_current(run_v), run_i["pb"], _probe_current(run_i))
    return freq_v, ratio


# -----------------------------------------------------------------------------
# Sweep checks
# -----------------------------------------------------------------------------
def _sweep(freq, response):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise LoopGainError("frequency and response arrays differ in shape")
    if len(freq) < 2:
        raise LoopGainError("sweep has fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise LoopGainError("sweep holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and increasing")
    if np.any(response == 0):
        raise LoopGainError("response is exactly zero at some frequency")
    return freq, response


def _phase(response):
    return np.degrees(np.unwrap(np.angle(response)))


def _wrap(angle):
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Crossing:
    freq_hz: float
    margin_deg: float
    direction: str


@dataclass(frozen=True)
class Margins:
    crossed: bool
    margin_deg: float
    freq_hz: float
    crossings: tuple


def phase_margins(freq, ratio):
    freq, ratio = _sweep(freq, ratio)
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = _phase(ratio)
    log_freq = np.log10(freq)

    if gain_db[-1] > 0:
        raise LoopGainError(f"|T| is {gain_db[-1]:.1f} dB at the last frequency"
                            f" ({freq[-1]:.4g} Hz), so the sweep is too short")

    # A loop above 0 dB at the bottom of the sweep must lie in the right half
    # plane there. An inverted loop or probe starts near 180 degrees, and its
    # lag would otherwise wrap round into a good margin.
    if gain_db[0] > 0 and ratio[0].real <= 0:
        raise LoopGainError(f"T is {gain_db[0]:.1f} dB at {phase[0]:.0f} degrees at the lowest"
                            f" frequency ({freq[0]:.4g} Hz): positive feedback, or an"
                            " inverted loop or probe")

    above = gain_db > 0
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        at_freq = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        at_phase = phase[k] + fraction * (phase[k + 1] - phase[k])

        # Past 360 degrees of lag the wrapped phase would fold back into a margin
        if at_phase < -360.0:
            raise LoopGainError(f"the phase lags by {-at_phase:.0f} degrees at the 0 dB"
                                f" crossing at {at_freq:.4g} Hz, past 360 degrees, so no"
                                " margin is read")

        # A rising crossing (a loop whose gain is below 1 at low frequency,
        # such as the Miller loop with the main loop open) starts near +90
        # degrees, where 180 + phase means nothing. Its margin is the phase
        # distance from -180 degrees.
        margin = _wrap(180.0 + at_phase)
        if not above[k]:
            margin = 180.0 - abs(_wrap(at_phase))
        crossings.append(Crossing(freq_hz=float(at_freq), margin_deg=float(margin),
                                  direction="down" if above[k] else "up"))

    # A loop that rises through 0 dB must not pass 180 degrees before it falls
    # back, or T runs outside -1 where neither crossing's margin shows it
    turn = np.floor((phase + 180.0) / 360.0)
    for k in np.flatnonzero(~above[:-1] & above[1:]):
        span = k + 1 + np.flatnonzero(np.cumprod(above[k + 1:]))
        if np.ptp(turn[span]) > 0:
            raise LoopGainError(f"T passes 180 degrees above 0 dB after its rising crossing"
                                f" near {freq[k]:.4g} Hz: positive feedback, or an inverted"
                                " loop or probe")

    if not crossings:
        return Margins(crossed=False, margin_deg=180.0, freq_hz=None, crossings=())
    worst = min(crossings, key=lambda c: c.margin_deg)
    return Margins(crossed=True, margin_deg=worst.margin_deg, freq_hz=worst.freq_hz,
                   crossings=tuple(crossings))


# -----------------------------------------------------------------------------
# Response at one frequency
# -----------------------------------------------------------------------------
def response_at(freq, response, at_freq):
    """Gain in dB and phase in degrees (unwrapped from the lowest frequency)."""
    freq, response = _sweep(freq, response)
    if not freq[0] <= at_freq <= freq[-1]:
        raise LoopGainError(f"{at_freq:.4g} Hz is outside the sweep"
                            f" ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(response))
    phase = _phase(response)
    target = np.log10(at_freq)
    return float(np.interp(target, log_freq, gain_db)), float(np.interp(target, log_freq, phase))
