# =============================================================================
# test_noise_model.py : noise equations and noise run reading
# =============================================================================

import numpy as np
import pytest

from busrill.noise import (NoiseError, NoiseRun, block_of, closed_loop_gain, density_at,
                           integrated_rms, output_density, read_noise, regulator,
                           thermal_density)
from synthetic import sweep, write_raw

NOISE_PLOT = "Noise Spectral Density Curves"


# -----------------------------------------------------------------------------
# Thermal noise
# -----------------------------------------------------------------------------
def test_thermal_density_of_one_kohm():
    # 4 k T R at 300.15 K and 1 kOhm
    assert thermal_density(1e3, 27) == pytest.approx(4.0704e-9, rel=1e-4)


def test_thermal_density_scales_as_root_r_and_t():
    assert thermal_density(4e3, 27) == pytest.approx(2 * thermal_density(1e3, 27), rel=1e-12)
    hot = thermal_density(1e3, 2 * 300.15 - 273.15)
    assert hot == pytest.approx(np.sqrt(2) * thermal_density(1e3, 27), rel=1e-12)


# -----------------------------------------------------------------------------
# Single-pole loop
# -----------------------------------------------------------------------------
# T = T0 / (1 + j f / fp) and a flat input density e_n give
# S_out = (e_n / beta)^2 T0^2 / ((1 + T0)^2 + (f / fp)^2)
LOOP_GAIN = 1e3
LOOP_POLE = 1e4
BETA      = 0.75
E_INPUT   = 20e-9


def single_pole(freq):
    return LOOP_GAIN / (1 + 1j * freq / LOOP_POLE)


def test_single_pole_output_density():
    freq = np.array([10.0, 1e3, 1e6, 1e7, 1e8])
    gain = closed_loop_gain(single_pole(freq), BETA)
    found = output_density(gain, [np.full(freq.shape, E_INPUT)])
    expected = (E_INPUT / BETA) * LOOP_GAIN / np.sqrt((1 + LOOP_GAIN) ** 2
                                                      + (freq / LOOP_POLE) ** 2)
    assert found == pytest.approx(expected, rel=1e-9)


def test_single_pole_limits():
    # well inside the loop's bandwidth the input appears times 1/beta, far
    # above it times the open-loop gain T/beta
    inside = output_density(closed_loop_gain(single_pole(np.array([1.0])), BETA), [[E_INPUT]])
    assert inside[0] == pytest.approx(E_INPUT / BETA * LOOP_GAIN / (1 + LOOP_GAIN), rel=1e-9)
    far = 1e10
    outside = output_density(closed_loop_gain(single_pole(np.array([far])), BETA), [[E_INPUT]])
    assert outside[0] == pytest.approx(E_INPUT / BETA * LOOP_GAIN * LOOP_POLE / far, rel=1e-3)


def test_sources_add_in_power():
    gain = np.array([2.0])
    found = output_density(gain, [[3e-9], [4e-9]], after=[[6e-9]])
    assert found[0] == pytest.approx(np.sqrt(4 * (9 + 16) + 36) * 1e-9, rel=1e-12)


# -----------------------------------------------------------------------------
# Integration over a band
# -----------------------------------------------------------------------------
def test_flat_density_integrates_to_root_bandwidth():
    freq = sweep(10, 1e8, per_decade=20)
    density = np.full(freq.shape, 10e-9)
    found = integrated_rms(freq, density, 10, 10e6)
    assert found == pytest.approx(10e-9 * np.sqrt(10e6 - 10), rel=2e-3)


def test_flat_density_between_grid_points():
    freq = sweep(10, 1e8, per_decade=20)
    density = np.full(freq.shape, 10e-9)
    found = integrated_rms(freq, density, 15, 3.3e6)
    assert found == pytest.approx(10e-9 * np.sqrt(3.3e6 - 15), rel=2e-3)


def test_flicker_density_integrates_to_root_log():
    freq = sweep(10, 1e8, per_decade=20)
    corner = 1e-6
    density = corner / np.sqrt(freq)
    found = integrated_rms(freq, density, 10, 10e6)
    assert found == pytest.approx(corner * np.sqrt(np.log(1e6)), rel=1e-9)


def test_band_outside_sweep_fails():
    freq = sweep(10, 1e8, per_decade=20)
    with pytest.raises(NoiseError, match="outside the sweep"):
        integrated_rms(freq, np.full(freq.shape, 1e-9), 1, 1e6)


def test_density_at_interpolates_log_log():
    freq = sweep(10, 1e8, per_decade=20)
    density = 1e-6 / np.sqrt(freq)
    assert density_at(freq, density, 3.3e4) == pytest.approx(1e-6 / np.sqrt(3.3e4), rel=1e-9)


# -----------------------------------------------------------------------------
# Noise runs
# -----------------------------------------------------------------------------
PAIR  = "onoise_n.xdut.xcore.xpair.xinp.nsg13_lv_pmos"
UNIT  = "onoise_n.xdut.xcore.xdiv.xr1.nr1"
PARTS = [PAIR + "_flicker", UNIT + "_body thermal noise", UNIT + "_end 1 parasitic shot noise"]


def noise_raw(path, pair, unit, output=None, plotname=NOISE_PLOT, gain=2.0, parts=True):
    freq = sweep(10, 1e8, per_decade=10)
    pair = np.broadcast_to(pair, freq.shape)
    unit = np.broadcast_to(unit, freq.shape)
    total = np.sqrt(pair ** 2 + unit ** 2) if output is None else np.broadcast_to(output,
                                                                                freq.shape)
    variables = [("frequency", "frequency"), ("inoise_spectrum", "voltage-density"),
                 (PAIR, "voltage-density"), (UNIT, "voltage-density")]
    data = [freq, total / gain, pair, unit]
    if parts:
        # parts of a device are left out of the sum
        variables += [(name, "voltage-density") for name in PARTS]
        data += [pair, unit / 2, unit / 3]
    variables.append(("onoise_spectrum", "voltage-density"))
    data.append(total)
    return write_raw(path, plotname, variables, np.array(data))


def test_read_noise_groups_blocks(tmp_path):
    run = read_noise(noise_raw(tmp_path / "run.raw", 30e-9, 40e-9))
    assert set(run.blocks) == {"pair", "divider"}
    assert run.blocks["pair"] == pytest.approx(30e-9, rel=1e-12)
    assert run.blocks["divider"] == pytest.approx(40e-9, rel=1e-12)
    assert run.output == pytest.approx(50e-9, rel=1e-12)
    assert run.gain == pytest.approx(2.0, rel=1e-12)
    assert run.referred("pair") == pytest.approx(15e-9, rel=1e-12)


def test_read_noise_keeps_names_with_spaces(tmp_path):
    from busrill.rawfile import read_plot
    plot = read_plot(noise_raw(tmp_path / "run.raw", 30e-9, 40e-9))
    assert UNIT + "_body thermal noise" in plot.names
    assert plot.types[0] == "frequency"


@pytest.mark.parametrize("device, block", [
    ("onoise_n.xdut.xcore.xpair.xinp.nsg13_lv_pmos", "pair"),
    ("onoise_n.xdut.xbias.xrf.nr1",                  "bias"),
    ("onoise_r.xdut.xcore.xcout.rw0",                "cout"),
    ("onoise_n.xdiv.xr15.nr1",                       "divider"),
    ("onoise_rref",                                  "source"),
    ("onoise_ren",                                   "pins"),
])
def test_block_of(device, block):
    assert block_of(device) == block


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        read_noise(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    path = noise_raw(tmp_path / "run.raw", 30e-9, 40e-9)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(NoiseError, match="truncated"):
        read_noise(path)


def test_garbled_header_fails(tmp_path):
    path = noise_raw(tmp_path / "run.raw", 30e-9, 40e-9)
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(NoiseError, match="garbled header"):
        read_noise(path)


def test_other_analysis_fails(tmp_path):
    # a failed noise analysis leaves the operating point's plot to be written
    path = noise_raw(tmp_path / "run.raw", 30e-9, 40e-9, plotname="Operating Point")
    with pytest.raises(NoiseError, match="did not run"):
        read_noise(path)


def test_contributions_that_miss_the_total_fail(tmp_path):
    path = noise_raw(tmp_path / "run.raw", 30e-9, 40e-9, output=2 * 50e-9)
    with pytest.raises(NoiseError, match="miss onoise_spectrum"):
        read_noise(path)


def test_zero_density_fails(tmp_path):
    path = noise_raw(tmp_path / "run.raw", 0.0, 0.0)
    with pytest.raises(NoiseError, match="zero or negative"):
        read_noise(path)


# -----------------------------------------------------------------------------
# Regulator model
# -----------------------------------------------------------------------------
def flat_run(path, freq, gain, **blocks):
    blocks = {name: np.full(freq.shape, value) for name, value in blocks.items()}
    output = np.sqrt(sum(d ** 2 for d in blocks.values()))
    return NoiseRun(path=path, freq=freq, output=output, gain=np.full(freq.shape, gain),
                    blocks=blocks)


def test_regulator_on_a_single_pole_loop():
    freq = sweep(10, 1e8, per_decade=20)
    forward = flat_run("pair", freq, 1e3, pair=1e3 * 20e-9, divider=1e3 * 1e-9,
                       rfilt=1e3 * 50e-9)
    reference = flat_run("rfilt", freq, 1.0, rfilt=30e-9, source=40e-9)
    divider = flat_run("divider", freq, BETA, divider=8e-9)
    model = regulator(forward, reference, divider, freq, single_pole(freq))

    # the forward run's own reference is replaced by the reference run's
    assert set(model.inputs) == {"pair", "divider at vout", "reference", "divider tap"}
    assert model.inputs["reference"] == pytest.approx(50e-9, rel=1e-12)
    total = np.sqrt(20e-9 ** 2 + 1e-9 ** 2 + 50e-9 ** 2 + 8e-9 ** 2)
    expected = (total / BETA) * LOOP_GAIN / np.sqrt((1 + LOOP_GAIN) ** 2 + (freq / LOOP_POLE) ** 2)
    assert model.output == pytest.approx(expected, rel=1e-9)


def test_regulator_with_different_sweeps_fails():
    freq = sweep(10, 1e8, per_decade=20)
    forward = flat_run("pair", freq, 1e3, pair=20e-6)
    reference = flat_run("rfilt", sweep(10, 1e8, per_decade=10), 1.0, rfilt=30e-9, source=4e-9)
    divider = flat_run("divider", freq, BETA, divider=8e-9)
    with pytest.raises(NoiseError, match="different frequency sweeps"):
        regulator(forward, reference, divider, freq, single_pole(freq))


def test_regulator_without_reference_fails():
    freq = sweep(10, 1e8, per_decade=20)
    forward = flat_run("pair", freq, 1e3, pair=20e-6)
    reference = flat_run("rfilt", freq, 1.0, pair=3e-9)
    divider = flat_run("divider", freq, BETA, divider=8e-9)
    with pytest.raises(NoiseError, match="no contribution from rfilt"):
        regulator(forward, reference, divider, freq, single_pole(freq))


def test_band_edge_at_a_stop_frequency_missed_in_the_last_digit():
    freq = sweep(10, 1e8, per_decade=20)
    freq[-1] *= 1 - 1e-14
    density = np.full(freq.shape, 10e-9)
    found = integrated_rms(freq, density, 10, 1e8)
    assert found == pytest.approx(10e-9 * np.sqrt(1e8 - 10), rel=2e-3)
