# =============================================================================
# test_zout.py : output impedance post on planted AC sweeps
# =============================================================================

import re

import numpy as np
import pytest

from busrill.loopgain import LoopGainError
from busrill.post.zout import peak
from busrill.settings import SETTINGS
from postrun import failed, post
from synthetic import sweep, write_raw

OP = "Operating Point"
AC = "AC Analysis"

# Each case is a series resistance ahead of a parallel R, L and C, which
# peaks near 1 / (2 pi sqrt(LC)): (series ohm, parallel ohm, L in H, C in F).
# Every case differs, so a swapped setting or load shows.
CASES = {("04", "2ma"):  (0.42, 104.0, 1.10e-6, 100e-12),
         ("04", "10ma"): (0.17, 53.0, 0.44e-6, 100e-12),
         ("06", "2ma"):  (0.63, 129.0, 1.55e-6, 100e-12),
         ("06", "10ma"): (0.27, 60.0, 0.85e-6, 100e-12)}

# vout at each case's operating point, inside 2.5 %, and the sweep's own
VOUT = {("04", "2ma"): 0.4017, ("04", "10ma"): 0.3999, ("06", "2ma"): 0.6024,
        ("06", "10ma"): 0.5996}
SWEEP_SHIFT = 0.0002

VARIABLES = [("frequency", "frequency"), ("zout", "voltage"), ("op_vout", "voltage")]


def impedance(freq, case):
    series, parallel, inductance, capacitance = case
    omega = 2j * np.pi * np.asarray(freq)
    return series + 1 / (1 / parallel + 1 / (omega * inductance) + omega * capacitance)


def exact_peak(case):
    """Largest |Z| and its frequency on a sweep of 20,000 points a decade."""
    fine = sweep(1e3, 1e9, per_decade=20000)
    magnitude = np.abs(impedance(fine, case))
    k = int(np.argmax(magnitude))
    return magnitude[k], fine[k]


def write_sweep(path, freq, zout, vout):
    write_raw(path, AC, VARIABLES, np.array([freq + 0j, zout, vout + 0 * freq + 0j]))


def write_op(path, vout, plotname=OP):
    write_raw(path, plotname, [("v(v-sweep)", "voltage"), ("v(vout)", "voltage")],
              np.array([[0.0], [vout]]))


def write_zout(folder):
    freq = sweep(1e3, 1e9)
    for key, case in CASES.items():
        setting, load = key
        write_sweep(folder / f"zout_{setting}_{load}.raw", freq, impedance(freq, case),
                    VOUT[key] + SWEEP_SHIFT)
        write_op(folder / f"op_{setting}_{load}.raw", VOUT[key])


def cases_of(result):
    assert result.returncode == 0, result.stderr
    cases, current = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            current = line[5:]
            cases[current] = []
        else:
            name, value = line.split(" = ")
            cases[current].append((name, float(value)))
    return cases


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_zout_figures(root_dir, tmp_path):
    write_zout(tmp_path)
    cases = cases_of(post(root_dir, "zout", tmp_path))
    assert list(cases) == ["s04 2ma", "s04 10ma", "s06 2ma", "s06 10ma"]
    for (setting, load), case in CASES.items():
        found = cases[f"s{setting} {load}"]
        assert [name for name, _ in found] == [
            "vout_op_pct", "vout_op_pct", "zout_1khz_ohm", "zout_1mhz_ohm", "zout_10mhz_ohm",
            "zout_peak_ohm", "zout_peak_mhz"]
        values = [value for _, value in found]
        nominal = SETTINGS[setting]
        assert values[0] == pytest.approx(100 * (VOUT[setting, load] / nominal - 1), abs=1e-6)
        assert values[1] == pytest.approx(
            100 * ((VOUT[setting, load] + SWEEP_SHIFT) / nominal - 1), abs=1e-6)
        # 1 kHz, 1 MHz and 10 MHz are points of a sweep of 20 a decade from 1 kHz
        for value, at in zip(values[2:5], (1e3, 1e6, 1e7)):
            assert value == pytest.approx(abs(impedance(at, case)), rel=1e-5)
        top, top_at = exact_peak(case)
        assert values[5] == pytest.approx(top, rel=1e-3)
        assert values[6] == pytest.approx(top_at / 1e6, rel=1e-3)


def test_peak_between_samples():
    # |Z| is a parabola in log |Z| over log f, so the fit is exact: 37 Ohm at
    # 17.3 MHz, which lies between two points of the sweep
    freq = sweep(1e3, 1e9)
    top, top_at = 37.0, 17.3e6
    magnitude = 10 ** (np.log10(top) - 0.8 * (np.log10(freq) - np.log10(top_at)) ** 2)
    assert not np.any(np.isclose(freq, top_at, rtol=1e-3))
    found, found_at = peak(freq, magnitude * np.exp(0.3j))
    assert found == pytest.approx(top, rel=1e-9)
    assert found_at == pytest.approx(top_at, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_peak_on_an_end_is_refused(rising):
    freq = sweep(1e3, 1e9)
    magnitude = freq / 1e3 if rising else 1e3 / freq
    with pytest.raises(LoopGainError, match="largest at the end of the sweep"):
        peak(freq, magnitude)


def test_peak_refuses_bad_samples():
    freq = sweep(1e3, 1e9)
    magnitude = np.abs(impedance(freq, CASES["04", "2ma"]))
    magnitude[40] = np.nan
    with pytest.raises(LoopGainError, match="NaN"):
        peak(freq, magnitude)
    with pytest.raises(LoopGainError, match="increasing"):
        peak(freq[::-1], np.abs(impedance(freq[::-1], CASES["04", "2ma"])))


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("vout, shown", [(0.3894, r"-2\.65 %"), (0.4106, r"\+2\.65 %")])
def test_zout_operating_point_not_regulating(root_dir, tmp_path, vout, shown):
    write_zout(tmp_path)
    write_op(tmp_path / "op_04_10ma.raw", vout)
    failed(post(root_dir, "zout", tmp_path), "zout",
           rf"op_04_10ma\.raw: vout is {shown} from 0\.4 V, so the case does not regulate")


def test_zout_sweep_at_another_operating_point(root_dir, tmp_path):
    write_zout(tmp_path)
    freq = sweep(1e3, 1e9)
    write_sweep(tmp_path / "zout_06_2ma.raw", freq, impedance(freq, CASES["06", "2ma"]), 0.996)
    failed(post(root_dir, "zout", tmp_path), "zout",
           r"zout_06_2ma\.raw: vout at the sweep's operating point is \+66 % from 0\.6 V")


def test_zout_operating_point_fell_back_to_a_transient(root_dir, tmp_path):
    write_zout(tmp_path)
    write_raw(tmp_path / "op_06_10ma.raw", "Transient Analysis",
              [("time", "time"), ("v(vout)", "voltage")], np.array([[0.0, 1e-9], [0.6, 0.6]]))
    failed(post(root_dir, "zout", tmp_path), "zout",
           r"op_06_10ma\.raw: expected one operating point, found plot 'Transient Analysis'")


def test_zout_sweep_without_its_operating_point(root_dir, tmp_path):
    write_zout(tmp_path)
    freq = sweep(1e3, 1e9)
    write_raw(tmp_path / "zout_04_2ma.raw", AC, VARIABLES[:2],
              np.array([freq + 0j, impedance(freq, CASES["04", "2ma"])]))
    failed(post(root_dir, "zout", tmp_path), "zout", r"zout_04_2ma\.raw: no op_vout")


# -----------------------------------------------------------------------------
# Missing and broken files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["zout_06_10ma.raw", "op_04_2ma.raw"])
def test_zout_missing_case(root_dir, tmp_path, name):
    write_zout(tmp_path)
    (tmp_path / name).unlink()
    failed(post(root_dir, "zout", tmp_path), "zout", re.escape(name) + " is missing")


def test_zout_short_sweep(root_dir, tmp_path):
    write_zout(tmp_path)
    freq = sweep(1e3, 5e6)
    write_sweep(tmp_path / "zout_04_10ma.raw", freq, impedance(freq, CASES["04", "10ma"]),
                VOUT["04", "10ma"])
    failed(post(root_dir, "zout", tmp_path), "zout", r"zout_04_10ma\.raw: 1e\+07 Hz is outside")


def test_zout_without_a_peak(root_dir, tmp_path):
    # a regulator whose impedance only rises, as an open loop's inductive
    # output would, has no peak inside the sweep
    write_zout(tmp_path)
    freq = sweep(1e3, 1e9)
    write_sweep(tmp_path / "zout_06_2ma.raw", freq, 0.5 + 2j * np.pi * freq * 1e-6,
                VOUT["06", "2ma"])
    failed(post(root_dir, "zout", tmp_path), "zout",
           r"zout_06_2ma\.raw: \|Z\| is largest at the end of the sweep \(1e\+09 Hz\)")


def test_zout_transient_in_place_of_a_sweep(root_dir, tmp_path):
    write_zout(tmp_path)
    write_raw(tmp_path / "zout_04_2ma.raw", "Transient Analysis",
              [("time", "time"), ("zout", "voltage"), ("op_vout", "voltage")],
              np.array([[0.0, 1e-9], [0.4, 0.4], [0.4, 0.4]]))
    failed(post(root_dir, "zout", tmp_path), "zout",
           r"zout_04_2ma\.raw: expected an AC sweep, found plot 'Transient Analysis'")


def test_zout_garbled(root_dir, tmp_path):
    write_zout(tmp_path)
    path = tmp_path / "zout_06_10ma.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: ", b"Flags: x", 1))
    failed(post(root_dir, "zout", tmp_path), "zout", r"zout_06_10ma\.raw: unknown flags")
