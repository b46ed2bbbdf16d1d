# =============================================================================
# test_function_post.py : start-up figures from planted enable runs
# =============================================================================

import math

import numpy as np
import pytest

import postrun
from busrill.settings import CODES, SETTINGS
from postrun import figures
from synthetic import BIAS_OFF, FUNCTION_VARIABLES, write_enable_run, write_raw

NAMES          = ["vout_pre_mv", "startup_us", "startup_overshoot_mv", "verr_pct"]
DISABLED_NAMES = ["disabled_current_ua", "disabled_bias_ua"]

CODE_LEVEL = {code: SETTINGS[setting] for code, setting in CODES.items()}
CASES   = [(code, load) for code in ("00", "01", "10", "11") for load in ("2ma", "10ma")]
STEP    = 2e-9
BAND    = 0.02

# Planted start-up of each case: output error in %, ramp time and settling
# time constant in s, peak above the final value in mV (negative: undershoot)
PLANTED = {
    ("00", "2ma"):  dict(error_pct=1.2,  rise=0.2e-6,  tau=0.1e-6,  peak_mv=45.0),
    ("00", "10ma"): dict(error_pct=1.2,  rise=0.4e-6,  tau=0.2e-6,  peak_mv=45.0),
    ("01", "2ma"):  dict(error_pct=-0.7, rise=0.3e-6,  tau=0.15e-6, peak_mv=-30.0),
    ("01", "10ma"): dict(error_pct=0.4,  rise=0.25e-6, tau=0.05e-6, peak_mv=120.0),
    ("10", "2ma"):  dict(error_pct=-1.9, rise=0.5e-6,  tau=0.3e-6,  peak_mv=20.0),
    ("10", "10ma"): dict(error_pct=0.0,  rise=0.15e-6, tau=0.08e-6, peak_mv=64.0),
    ("11", "2ma"):  dict(error_pct=2.0,  rise=1.0e-6,  tau=0.5e-6,  peak_mv=-12.0),
    ("11", "10ma"): dict(error_pct=-2.3, rise=0.35e-6, tau=0.12e-6, peak_mv=33.0),
}


# Planted vdd current while disabled, less the load's, in uA: unequal in
# every case, so a case read from another's file shows
DISABLED_UA = {case: 11.5 + 0.25 * n for n, case in enumerate(CASES)}
LOAD_OHM    = {"2ma": 200.0, "10ma": 40.0}


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def final_of(case):
    return CODE_LEVEL[case[0]] * (1 + PLANTED[case]["error_pct"] / 100)


def expected_startup_us(case):
    """Enable crossing to the last entry into the band, for a planted run."""
    plant = PLANTED[case]
    band = BAND * final_of(case)
    settle = plant["rise"] + plant["tau"] * math.log(abs(1e-3 * plant["peak_mv"]) / band)

    # the crossing lies half a step before the ramp starts
    return 1e6 * (settle + STEP / 2)


def write_folder(folder, befores=(0.0, 0.0), ascii=False, **timing):
    for case in CASES:
        plant = PLANTED[case]
        write_enable_run(folder / f"function_{case[0]}_{case[1]}.raw", final_of(case),
                         plant["peak_mv"], befores, plant["rise"], plant["tau"],
                         ascii=ascii, step=STEP, disabled=1e-6 * DISABLED_UA[case],
                         load_ohm=LOAD_OHM[case[1]], **timing)
    return folder


def post(root, folder):
    return postrun.post(root, "function", folder)


def by_case(found):
    """Figures grouped as {case: [edge 1 values, edge 2 values, disabled values]}."""
    assert [name for name, _ in found] == (NAMES * 2 + DISABLED_NAMES) * len(CASES)
    values = [value for _, value in found]
    grouped = {}
    for n, case in enumerate(CASES):
        chunk = values[10 * n:10 * n + 10]
        grouped[case] = [dict(zip(NAMES, chunk[:4])), dict(zip(NAMES, chunk[4:8])),
                         dict(zip(DISABLED_NAMES, chunk[8:]))]
    return grouped


def failed(result, pattern):
    postrun.failed(result, "function", pattern)


def cut_in_half(path):
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])


# -----------------------------------------------------------------------------
# Good runs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_planted_figures(root_dir, tmp_path, ascii):
    result = post(root_dir, write_folder(tmp_path, ascii=ascii))
    labels = [line for line in result.stdout.splitlines() if line.startswith("case")]
    assert labels == [f"case code {code} {load}, {CODE_LEVEL[code]:g} V" for code, load in CASES]

    grouped = by_case(figures(result))
    for case in CASES:
        plant = PLANTED[case]
        assert grouped[case][2]["disabled_current_ua"] == pytest.approx(DISABLED_UA[case],
                                                                        abs=1e-6)
        assert grouped[case][2]["disabled_bias_ua"] == pytest.approx(1e6 * BIAS_OFF, abs=1e-6)
        for edge in grouped[case][:2]:
            assert edge["vout_pre_mv"] == pytest.approx(0, abs=1e-6)
            assert edge["startup_us"] == pytest.approx(expected_startup_us(case), abs=0.002)
            assert edge["startup_overshoot_mv"] == pytest.approx(max(0, plant["peak_mv"]),
                                                                 abs=0.01)
            assert edge["verr_pct"] == pytest.approx(plant["error_pct"], abs=1e-4)


def test_slow_startup_reads_twice_the_time(root_dir, tmp_path):
    grouped = by_case(figures(post(root_dir, write_folder(tmp_path))))
    fast = grouped["00", "2ma"][0]["startup_us"]
    slow = grouped["00", "10ma"][0]["startup_us"]
    assert fast == pytest.approx(0.2 + 0.1 * math.log(0.045 / (0.02 * 0.4048)), abs=0.002)
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_overshoot_and_undershoot_only(root_dir, tmp_path):
    grouped = by_case(figures(post(root_dir, write_folder(tmp_path))))
    over = grouped["01", "10ma"][0]
    under = grouped["01", "2ma"][0]
    assert over["startup_overshoot_mv"] == pytest.approx(120, abs=0.01)
    assert under["startup_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert under["startup_us"] == pytest.approx(expected_startup_us(("01", "2ma")), abs=0.002)


def test_output_already_up(root_dir, tmp_path):
    """A regulator that never turns off shows at both enable edges."""
    case = ("00", "2ma")
    final = final_of(case)
    for code, load in CASES:
        write_enable_run(tmp_path / f"function_{code}_{load}.raw", final, 0.0, (final, final),
                         STEP, 0.1e-6, step=STEP)

    grouped = by_case(figures(post(root_dir, tmp_path)))
    for edge in grouped[case][:2]:
        assert edge["vout_pre_mv"] == pytest.approx(1e3 * final, abs=1e-6)
        assert edge["startup_us"] == 0
        assert edge["startup_overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_stale_output_before_reenable(root_dir, tmp_path):
    grouped = by_case(figures(post(root_dir, write_folder(tmp_path, befores=(0.0, 0.15)))))
    for case in CASES:
        first, second, off = grouped[case]
        assert first["vout_pre_mv"] == pytest.approx(0, abs=1e-6)
        assert second["vout_pre_mv"] == pytest.approx(150, abs=1e-6)
        # 0.75 or 3.75 mA flows into the load, and is not counted
        assert off["disabled_current_ua"] == pytest.approx(DISABLED_UA[case], abs=1e-6)


def test_disabled_current_lines(root_dir, tmp_path):
    result = post(root_dir, write_folder(tmp_path, befores=(0.0, 0.15)))
    spans = [line for line in result.stdout.splitlines() if line.startswith("  disabled")]
    assert spans == ["  disabled from 14.001 to 24.001 us, vout 150 mV"] * len(CASES)


def test_disabled_span_shorter_than_its_window(root_dir, tmp_path):
    write_folder(tmp_path, disables=(21e-6,))
    failed(post(root_dir, tmp_path), r"function_00_2ma\.raw: disabled from 21 to 24 us,"
                                     r" shorter than the 4 us averaging window")


def test_without_supply_current(root_dir, tmp_path):
    write_folder(tmp_path)
    time_s = np.linspace(0, 36e-6, 18001)
    en = np.where((time_s > 2e-6) & (time_s < 14e-6) | (time_s > 24e-6), 1.2, 0.0)
    write_raw(tmp_path / "function_10_10ma.raw", "Transient Analysis",
              FUNCTION_VARIABLES[:3] + FUNCTION_VARIABLES[4:],
              [time_s, 0.6 + 0 * time_s, en, 0 * time_s, 0 * time_s])
    failed(post(root_dir, tmp_path), r"function_10_10ma\.raw: .* has no vector 'i\(vsup\)'")


# -----------------------------------------------------------------------------
# Broken runs
# -----------------------------------------------------------------------------
def test_empty_folder(root_dir, tmp_path):
    failed(post(root_dir, tmp_path), r"no function_\*\.raw files")


def test_missing_case(root_dir, tmp_path):
    write_folder(tmp_path)
    (tmp_path / "function_11_10ma.raw").unlink()
    failed(post(root_dir, tmp_path), r"function_11_10ma\.raw is missing")


def test_misnamed_file(root_dir, tmp_path):
    write_folder(tmp_path)
    (tmp_path / "function_01_2ma.raw").rename(tmp_path / "function_01_5ma.raw")
    failed(post(root_dir, tmp_path), r"function_01_5ma\.raw: name is not")


def test_no_enable_edge(root_dir, tmp_path):
    write_folder(tmp_path)
    time_s = np.linspace(0, 36e-6, 18001)
    write_raw(tmp_path / "function_10_2ma.raw", "Transient Analysis", FUNCTION_VARIABLES,
              [time_s] + [0 * time_s] * 5)
    failed(post(root_dir, tmp_path), r"function_10_2ma\.raw: en never swings .*, no enable edge")


def test_single_enable_edge(root_dir, tmp_path):
    write_folder(tmp_path, enables=(2e-6,), disables=(), stop=14e-6)
    failed(post(root_dir, tmp_path), r"function_00_2ma\.raw: expected 2 enable edges, found 1")


def test_run_ends_before_settling(root_dir, tmp_path):
    write_folder(tmp_path, stop=24.4e-6)
    failed(post(root_dir, tmp_path),
           r"function_00_2ma\.raw: enable edge at 24\.001 us: the run ends .* settling window")


def test_output_still_ramping(root_dir, tmp_path):
    write_folder(tmp_path)
    write_enable_run(tmp_path / "function_01_10ma.raw", 0.5, 0.0, (0.0, 0.0), 30e-6, 0.1e-6,
                     step=STEP)
    failed(post(root_dir, tmp_path), r"function_01_10ma\.raw: .* vout has not settled")


def test_without_en(root_dir, tmp_path):
    write_folder(tmp_path)
    time_s = np.linspace(0, 36e-6, 18001)
    write_raw(tmp_path / "function_00_10ma.raw", "Transient Analysis",
              FUNCTION_VARIABLES[:2] + FUNCTION_VARIABLES[3:],
              [time_s, 0.4 + 0 * time_s] + [0 * time_s] * 3)
    failed(post(root_dir, tmp_path), r"function_00_10ma\.raw: .* has no vector 'en'")


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_truncated(root_dir, tmp_path, ascii):
    write_folder(tmp_path, ascii=ascii)
    cut_in_half(tmp_path / "function_10_10ma.raw")
    failed(post(root_dir, tmp_path), r"function_10_10ma\.raw: truncated")


def test_garbled(root_dir, tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "function_11_2ma.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points: ", b"No. Pints: "))
    failed(post(root_dir, tmp_path), r"function_11_2ma\.raw: garbled header")
