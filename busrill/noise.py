# =============================================================================
# noise.py : output noise density of the regulator from its blocks
# =============================================================================

from dataclasses import dataclass

import numpy as np

from busrill.rawfile import RawFileError, read_plot

BOLTZMANN  = 1.380649e-23
ZERO_C     = 273.15
NOISE_PLOT = "Noise Spectral Density Curves"

# Instance names of the blocks in busrill_open, and top-level elements
BLOCKS = {
    "xbias":   "bias",
    "xrfilt":  "rfilt",
    "xpair":   "pair",
    "xbuf":    "buffer",
    "xpass":   "pass",
    "xdiv":    "divider",
    "xcomp":   "comp",
    "xcout":   "cout",
    "xctrl":   "ctrl",
    "rref":    "source",
}
OTHER = "pins"

# Largest share by which the devices' sum may miss ngspice's own total
SUM_TOLERANCE = 1e-6


class NoiseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------
def thermal_density(resistance, temp_c):
    """sqrt(4 k T R) in V/rtHz: the open-circuit thermal noise of R."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + ZERO_C) * np.asarray(resistance, dtype=float))


def closed_loop_gain(ratio, beta):
    """G = (1/beta) T / (1 + T), the gain from the pair's input to vout.

    ratio is the main loop's return ratio T, beta the feedback factor from
    vout to the tap. A source at the input sees the forward gain A = T / beta
    reduced by 1 + T.
    """
    ratio = np.asarray(ratio, dtype=complex)
    return (1 / np.asarray(beta)) * ratio / (1 + ratio)


def output_density(gain, inputs, after=()):
    """S_out = |G|^2 sum(S_in) + sum(S_after), returned as sqrt(S_out) in V/rtHz.

    inputs are densities referred to the pair's input, after are densities
    at vout of sources that enter behind the loop's comparison point.
    Uncorrelated sources add in power.
    """
    power = np.abs(np.asarray(gain)) ** 2 * sum(np.asarray(d, dtype=float) ** 2 for d in inputs)
    power = power + sum(np.asarray(d, dtype=float) ** 2 for d in after)
    return np.sqrt(power)


def integrated_rms(freq, density, low, high):
    """sqrt of the integral of density^2 from low to high, in V rms.

    The power density times f is integrated over ln f by trapezoids, which is
    exact for 1/f noise, and the band edges are interpolated log-log.
    """
    freq, density = _spectrum(freq, density)
    low, high = _snap(freq, low), _snap(freq, high)
    if not (freq[0] <= low < high <= freq[-1]):
        raise NoiseError(f"band {low:.4g} to {high:.4g} Hz is outside the sweep"
                         f" ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = density_at(freq, density, grid)
    power = values ** 2 * grid
    log_grid = np.log(grid)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(log_grid))))


def density_at(freq, density, at_freq):
    """density at at_freq, interpolated log-log."""
    freq, density = _spectrum(freq, density)
    at_freq = _snap(freq, np.asarray(at_freq, dtype=float))
    if np.any(at_freq < freq[0]) or np.any(at_freq > freq[-1]):
        raise NoiseError(f"frequency outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    return 10 ** np.interp(np.log10(at_freq), np.log10(freq), np.log10(density))


def _snap(freq, value):
    # ngspice's last sweep point can miss the stop frequency in the last digit
    value = np.where(np.isclose(value, freq[0], rtol=1e-9, atol=0), freq[0], value)
    value = np.where(np.isclose(value, freq[-1], rtol=1e-9, atol=0), freq[-1], value)
    return value if value.ndim else float(value)


def _spectrum(freq, density):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        density = density.real
    density = density.astype(float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise NoiseError("frequency and density arrays differ in shape or are too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise NoiseError("density is zero or negative at some frequency")
    return freq, density


# -----------------------------------------------------------------------------
# ngspice noise runs
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseRun:
    path: str
    freq: np.ndarray
    output: np.ndarray
    gain: np.ndarray
    blocks: dict

    def referred(self, block):
        """A block's density divided by the run's gain, so at its input."""
        return self.blocks[block] / self.gain


def block_of(device):
    """Block of a noise vector's device, by the first block instance in its path.

    ngspice names a device's total onoise_<letter>.<path>.<name>, and a
    top-level element onoise_<name>.
    """
    name = device[len("onoise_"):]
    parts = name.split(".")
    for part in parts[1:] if len(parts) > 1 else parts:
        if part in BLOCKS:
            return BLOCKS[part]
    return OTHER


def device_densities(plot):
    """Each device's total contribution, leaving out its parts (name_flicker ...)."""
    names = [n for n in plot.names if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name] = np.asarray(plot[name].real, dtype=float)
    return totals


def read_noise(path):
    try:
        plot = read_plot(path)
    except RawFileError as error:
        raise NoiseError(str(error)) from None
    if plot.plotname != NOISE_PLOT:
        raise NoiseError(f"{path}: plot is '{plot.plotname}', not '{NOISE_PLOT}'"
                         " (the noise analysis did not run)")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in plot:
            raise NoiseError(f"{path}: no vector '{name}'")

    freq, output = _spectrum(plot.scale, plot["onoise_spectrum"])
    _, inner = _spectrum(freq, plot["inoise_spectrum"])

    devices = device_densities(plot)
    if not devices:
        raise NoiseError(f"{path}: no device contributions (run noise with pts_per_summary)")

    # the devices' powers must add up to ngspice's total
    power = sum(d ** 2 for d in devices.values())
    miss = np.max(np.abs(np.sqrt(power) / output - 1))
    if miss > SUM_TOLERANCE:
        raise NoiseError(f"{path}: device contributions miss onoise_spectrum by {miss:.2e}")

    blocks = {}
    for name, density in devices.items():
        block = block_of(name)
        blocks[block] = blocks.get(block, 0.0) + density ** 2
    blocks = {block: np.sqrt(power) for block, power in blocks.items()}
    return NoiseRun(path=str(path), freq=freq, output=output, gain=output / inner,
                    blocks=blocks)


def same_sweep(*runs):
    first = runs[0]
    for run in runs[1:]:
        if len(run.freq) != len(first.freq) or not np.allclose(run.freq, first.freq, rtol=1e-9):
            raise NoiseError(f"{run.path} and {first.path} have different frequency sweeps")
    return first.freq


def rss(densities):
    return np.sqrt(sum(np.asarray(d, dtype=float) ** 2 for d in densities))


# -----------------------------------------------------------------------------
# Regulator model
# -----------------------------------------------------------------------------
# Input-referred sources at fb_in:
#   forward  every block of the forward-path run except the reference, by
#            that run's gain A from fb_in to vout with the main loop open
#            (pair, bias, buffer, pass, comp, cout, the divider at vout)
#   rfilt    the reference filter and its 10 kOhm source at vrf, which the
#            pair passes to vout as it does fb_in
#   tap      the divider's own noise at the selected tap, vout held
# A source inside the loop reaches vout open-loop as v_open, closed-loop as
# v_open / (1 + T). Dividing by A first and multiplying by G = A / (1 + T)
# gives the same, so the forward blocks need no separate 'after' term.
REFERENCE = ("rfilt", "source")


@dataclass(frozen=True)
class Model:
    freq: np.ndarray
    gain: np.ndarray
    inputs: dict
    output: np.ndarray

    def at_output(self, name):
        return np.abs(self.gain) * self.inputs[name]


def regulator(forward, reference, divider, ratio_freq, ratio):
    """Output density from the block runs and the main loop's return ratio.

    forward is the pair.sp run, reference rfilt.sp, divider divider.sp
    (whose gain from vout to fb is beta), ratio the Tian return ratio.
    """
    freq = same_sweep(forward, reference, divider)
    ratio_freq = np.asarray(ratio_freq).real
    if len(ratio_freq) != len(freq) or not np.allclose(ratio_freq, freq, rtol=1e-9):
        raise NoiseError("the loop gain run and the noise runs have different sweeps")

    inputs = {("divider at vout" if block == "divider" else block): forward.referred(block)
              for block in forward.blocks if block not in REFERENCE}
    for block in REFERENCE:
        if block not in reference.blocks:
            raise NoiseError(f"{reference.path}: no contribution from {block}")
    inputs["reference"] = rss(reference.blocks[block] for block in REFERENCE)
    if "divider" not in divider.blocks:
        raise NoiseError(f"{divider.path}: no contribution from the divider")
    inputs["divider tap"] = divider.blocks["divider"]

    gain = closed_loop_gain(ratio, divider.gain)
    return Model(freq=freq, gain=gain, inputs=inputs,
                 output=output_density(gain, inputs.values()))
