# =============================================================================
# psrr.py : supply rejection and its terms at 1 MHz
# =============================================================================

import numpy as np

from busrill.loopgain import LoopGainError, probe_return_ratio, response_at
from busrill.post import (PostError, check_operating_point, collect, figure, run, sweep_vout_pct,
                          vout_op_pct)
from busrill.rawfile import read_plot
from busrill.settings import SETTINGS

RUNS     = ("op", "closed", "open", "buffer", "miller", "v", "i")
AT_FREQ  = 1e6
BUDGET_DB = 22.0


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def _settings(folder):
    files = collect(folder, "psrr_{}_{}.raw", (SETTINGS, RUNS))
    return [(setting, {name: files[setting, name] for name in RUNS}) for setting in SETTINGS]


def _ac_plot(path):
    plot = read_plot(path)
    if not plot.is_complex:
        raise PostError(f"{path}: expected an AC sweep, found plot '{plot.plotname}'")
    return plot


# -----------------------------------------------------------------------------
# Ratios at 1 MHz
# -----------------------------------------------------------------------------
def _ratio(path, plot, node, reference):
    """Gain in dB and phase in degrees (-180 to 180) of node over reference."""
    denominator = plot[reference]
    if np.any(denominator == 0):
        raise PostError(f"{path}: {reference} is zero at some frequency")
    try:
        gain_db, phase = response_at(plot.scale.real, plot[node] / denominator, AT_FREQ)
    except LoopGainError as error:
        raise PostError(f"{path}: {error}") from None
    return gain_db, (phase + 180) % 360 - 180


def _supply_gain_db(path, node):
    return _ratio(path, _ac_plot(path), node, "vdd")[0]


def _buffer_supply_gain(path):
    return _ratio(path, _ac_plot(path), "vg", "vdd")


def _miller_conductance(path):
    # With the supply quiet the pass device draws gm v(vg) out of vout, so
    # G_M / gm = v(vg) / v(vout). At 0 degrees G_M is a plain conductance
    # that loads vout, and at 180 degrees it would be a negative one.
    plot = _ac_plot(path)
    if np.any(plot["vdd"] != 0):
        raise PostError(f"{path}: vdd moves, so this is not the quiet-supply run")
    return _ratio(path, plot, "vg", "vout")


def _pass_gds_over_gm(path):
    plot = read_plot(path)
    check_operating_point(path, plot)
    gm = float(plot["pass_gm"][0].real)
    gds = float(plot["pass_gds"][0].real)
    if not (np.isfinite(gm) and np.isfinite(gds) and gm > 0 and gds > 0):
        raise PostError(f"{path}: pass device gm ({gm:.4g} S) and gds ({gds:.4g} S)"
                        " are not both positive")
    return gds / gm


def _phasor(gain_db, degrees):
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(degrees))


def _as_estimate_db(track, buffer, miller, gds_over_gm):
    """A_s from the pass device's ripple current and what loads vout.

    The pass device injects gm (1 + gds/gm - t_b) vdd, and the Miller loop
    and the device's own gds take it, so A_s is about
    (1 + gds/gm - t_b) / (G_M/gm + gds/gm), with t_b and G_M/gm complex.
    """
    return 20 * np.log10(abs((track - buffer) / (miller + gds_over_gm)))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def measure(folder):
    lines = []
    for setting, runs in _settings(folder):
        freq, ratio = probe_return_ratio(read_plot(runs["v"]), read_plot(runs["i"]))
        loop_db, _ = response_at(freq, ratio, AT_FREQ)
        return_db, _ = response_at(freq, 1 + ratio, AT_FREQ)
        supply_db = _supply_gain_db(runs["open"], "vout")
        buffer_db, buffer_deg = _buffer_supply_gain(runs["buffer"])
        miller_db, miller_deg = _miller_conductance(runs["miller"])
        gds_over_gm = _pass_gds_over_gm(runs["op"])

        lines.append(f"case s{setting}")
        lines.append(figure("vout_op_pct", vout_op_pct(runs["op"], SETTINGS[setting])))
        for name in RUNS[1:]:
            lines.append(figure("vout_op_pct", sweep_vout_pct(runs[name], _ac_plot(runs[name]), SETTINGS[setting])))
        lines.append(figure("psrr_1mhz_db", -_supply_gain_db(runs["closed"], "vout")))
        lines.append(figure("t_1mhz_db", loop_db))
        lines.append(figure("one_plus_t_1mhz_db", return_db))
        lines.append(figure("as_1mhz_db", supply_db))
        # A_s budget: the magnitude of 1 + T less 22 dB, or lower
        lines.append(figure("as_margin_db", return_db - BUDGET_DB - supply_db))
        lines.append(figure("as_estimate_db", _as_estimate_db(
            1 + gds_over_gm, _phasor(buffer_db, buffer_deg), _phasor(miller_db, miller_deg),
            gds_over_gm)))
        # vg over vdd with n1 held; the ripple cancels where it equals
        # 1 + gds/gm at 0 degrees
        lines.append(figure("tb_1mhz", 10 ** (buffer_db / 20)))
        lines.append(figure("tb_1mhz_deg", buffer_deg))
        lines.append(figure("gmiller_over_gm_1mhz", 10 ** (miller_db / 20)))
        lines.append(figure("gmiller_over_gm_1mhz_deg", miller_deg))
        lines.append(figure("pass_one_plus_gds_over_gm", 1 + gds_over_gm))
    return lines


if __name__ == "__main__":
    run("busrill.post.psrr", measure)
