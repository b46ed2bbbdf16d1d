# =============================================================================
# test_datasheet.py : datasheet plot script on missing and known inputs
# =============================================================================

import importlib.util
import json
import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

import make_cases
from busrill.loopgain import phase_margins


@pytest.fixture(scope="module")
def sheet(request):
    root = request.config.rootpath
    spec = importlib.util.spec_from_file_location("make_datasheet",
                                                  root / "doc" / "make_datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spec_folder(build):
    folder = build / "signoff" / "busrill" / "spec"
    folder.mkdir(parents=True)
    return folder


def run_sheet(sheet, build, out, capsys):
    status = sheet.main(["--build", str(build), "--out", str(out)])
    return status, capsys.readouterr().err


# -----------------------------------------------------------------------------
# Missing inputs
# -----------------------------------------------------------------------------
def test_script_fails_without_build(root_dir, tmp_path):
    result = subprocess.run([sys.executable, str(root_dir / "doc" / "make_datasheet.py"),
                             "--build", str(tmp_path / "nothing"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_run_folder_writes_nothing(sheet, cases_dir, tmp_path, capsys):
    shutil.copy(cases_dir / "values_small.csv", spec_folder(tmp_path) / "values.csv")
    status, error = run_sheet(sheet, tmp_path, tmp_path / "out", capsys)
    assert status == 1
    assert "loop/ff_hot: no post.log, run.log or command.log for row phase_margin_main" in error
    assert not (tmp_path / "out").exists()


# -----------------------------------------------------------------------------
# Garbled values.csv
# -----------------------------------------------------------------------------
GARBLED = {
    "header":  ("row,where,value,unit\nundershoot,tt,40.4,mV\n", "header is"),
    "number":  ("row,where,value,unit,netlist\nundershoot,tt,4O.4,mV,schematic\n",
                "is not a number"),
    "nan":     ("row,where,value,unit,netlist\nundershoot,tt,nan,mV,schematic\n",
                "is not finite"),
    "short":   ("row,where,value,unit,netlist\nundershoot,tt,40.4\n", "3 fields"),
    "corner":  ("row,where,value,unit,netlist\nundershoot,tx,40.4,mV,schematic\n",
                "unknown corner"),
    "empty":   ("", "header is nothing"),
    "no rows": ("row,where,value,unit,netlist\n", "no values"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_values_fail(sheet, tmp_path, capsys, case):
    text, message = GARBLED[case]
    (spec_folder(tmp_path) / "values.csv").write_text(text)
    status, error = run_sheet(sheet, tmp_path, tmp_path / "out", capsys)
    assert status == 1
    assert message in error
    assert not (tmp_path / "out").exists()


# -----------------------------------------------------------------------------
# Inputs of the other parts
# -----------------------------------------------------------------------------
GOOD_YIELD = {"draws": 100, "seed": 1, "mean_mv": 0.9, "sigma_mv": 1.9, "within_10mv": 1.0,
              "bin_edges_mv": [-2.0, 0.0, 2.0, 4.0], "counts": [20, 50, 30], "corner": "tt"}

BAD_YIELD = {
    "key":    ({"seed": None}, "seed is None"),
    "length": ({"counts": [20, 80]}, "one entry less"),
    "order":  ({"bin_edges_mv": [-2.0, 2.0, 0.0, 4.0]}, "increasing"),
    "yield":  ({"within_10mv": 1.2}, "out of range"),
    "total":  ({"counts": [20, 50, 40]}, "110 of 100 draws"),
    "corner": ({"corner": "ss_hot"}, "expected 'tt'"),
}


def test_good_yield_reads(sheet, tmp_path):
    (tmp_path / "yield").mkdir()
    (tmp_path / "yield" / "yield.json").write_text(json.dumps(GOOD_YIELD))
    model = sheet.load_yield(sheet.Inputs(tmp_path))
    assert model["draws"] == 100 and list(model["counts"]) == [20, 50, 30]


@pytest.mark.parametrize("case", BAD_YIELD)
def test_bad_yield_fails(sheet, tmp_path, case):
    change, message = BAD_YIELD[case]
    (tmp_path / "yield").mkdir()
    (tmp_path / "yield" / "yield.json").write_text(json.dumps({**GOOD_YIELD, **change}))
    with pytest.raises(sheet.DatasheetError, match=message):
        sheet.load_yield(sheet.Inputs(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("frequency_hz,whole_v_rthz\n10,1e-7\n100,1e-7\n", "header"),
    ("frequency_hz,whole_v_rthz,model_v_rthz\n10,1e-7,1e-7\n", "fewer than two"),
    ("frequency_hz,whole_v_rthz,model_v_rthz\n100,1e-7,1e-7\n10,1e-7,1e-7\n", "must rise"),
    ("frequency_hz,whole_v_rthz,model_v_rthz\n10,1e-7,x\n100,1e-7,1e-7\n", "not a number"),
])
def test_bad_noise_fails(sheet, tmp_path, text, message):
    (tmp_path / "noise").mkdir()
    (tmp_path / "noise" / "noise.csv").write_text(text)
    with pytest.raises(sheet.DatasheetError, match=message):
        sheet.load_noise(sheet.Inputs(tmp_path))


# -----------------------------------------------------------------------------
# Known inputs
# -----------------------------------------------------------------------------
def test_loop_plot_on_known_loops(sheet, cases_dir, tmp_path):
    curves = {}
    for corner, name in (("tt", "loop_main_05_2ma"), ("ff_hot", "loop_main_05_10ma")):
        freq, ratio, margins = sheet.loop_curve(cases_dir / f"{name}_v.raw",
                                                cases_dir / f"{name}_i.raw")
        assert np.allclose(ratio, make_cases.loop_return_ratio(name, freq), rtol=1e-6, atol=0)
        expected = phase_margins(freq, make_cases.loop_return_ratio(name, freq))
        assert margins.margin_deg == pytest.approx(expected.margin_deg, abs=0.01)
        curves[corner] = (freq, ratio, margins, "schematic")

    path = sheet.plot_loop("05", "2ma", curves, tmp_path / "loop.png", run="make_cases.py")
    image = Image.open(path)
    assert image.format == "PNG"
    assert image.size == (640, 420)
    assert image.info["Description"] == ("Generated by doc/make_datasheet.py from"
                                         f" {sheet.RUN_NAME}: make_cases.py")
    assert path.stat().st_size < 60 * 1024


def test_figure_table_on_known_values(sheet, cases_dir):
    lines = sheet.figure_table(sheet.read_values(cases_dir / "values_small.csv"))
    rows = {line.split()[0]: line.split() for line in lines[1:]}
    assert rows["undershoot"][2:4] == ["24.69", "ff_cold"]
    assert rows["undershoot"][4] == "40.44"
    assert rows["undershoot"][5:7] == ["69.42", "ss_hot"]
    assert rows["psrr_1mhz"][4:7] == ["21.93", "to", "23.71"]


# -----------------------------------------------------------------------------
# Rows, cases and generated tables
# -----------------------------------------------------------------------------
def row(sheet, name="psrr_1mhz", figure="psrr.psrr_1mhz_db", low=20, high=None, samples=0):
    return sheet.Row(name, figure, low, high, "dB", False, samples)


def test_limit_and_margin(sheet):
    assert row(sheet).limit() == "20 min"
    assert row(sheet, low=None, high=80).limit() == "80 max"
    assert row(sheet, low=-10, high=10).limit() == "within 10"
    assert row(sheet, low=-2, high=5).limit() == "-2 to 5"
    assert row(sheet).limit(unit=True) == "20 dB min"
    assert row(sheet, low=-10, high=10).limit(unit=True) == "within 10 dB"
    both = row(sheet, low=-10, high=10)
    assert both.margin(7.5) == pytest.approx(2.5)
    assert both.margin(-7.5) == pytest.approx(2.5)
    assert both.margin(-12.0) == pytest.approx(-2.0)
    assert row(sheet).margin(28.8) == pytest.approx(8.8)


def test_rows_of_the_configuration(sheet):
    rows = sheet.read_rows()
    assert rows["psrr_1mhz"].low == 20 and rows["psrr_1mhz"].high is None
    assert rows["undershoot"].high == 80
    assert rows["undershoot_stretch"].stretch
    assert rows["output_error_mismatch"].samples == 30
    # every row has datasheet text, so none is left out of both tables
    assert set(rows) <= set(sheet.CUSTOMER_ROWS) | set(sheet.VERIFICATION_ROWS)
    assert not set(sheet.CUSTOMER_ROWS) & set(sheet.VERIFICATION_ROWS)
    assert "iq_split_sum" not in sheet.CUSTOMER_ROWS
    assert "logic_slack" not in sheet.CUSTOMER_ROWS


def test_a_row_the_run_did_not_print_fails(sheet, tmp_path):
    # every configured row but latchup_reach printed once at tt, with no case
    # logs needed: the rows here are statistics of samples
    rows = {name: row for name, row in sheet.read_rows().items()}
    values = [sheet.Value(name, "tt sample=1", 0.0, row.unit) for name, row in rows.items()
              if name != "latchup_reach"]
    inputs = sheet.Inputs(tmp_path)
    with pytest.raises(sheet.DatasheetError, match="no value of row latchup_reach"):
        sheet.summarise(inputs, values, rows, {name: {"schematic"} for name in rows})


def test_case_descriptions(sheet):
    value = sheet.Value("output_error", "ff_hot temp=125 vdd=1.32", 2.9, "mV")
    assert sheet.describe_where(value, "2ma, least buffer input margin in xtop") \
        == "ff_hot, 125 C, 1.32 V, 2 mA"
    assert sheet.describe_case("main s06 2ma") == "0.6 V, 2 mA"
    assert sheet.describe_case("s04") == "0.4 V"
    assert sheet.describe_case("code 01 10ma, 0.5 V") == "0.5 V, 10 mA"
    assert sheet.describe_case("code 11 2ma, 0.4 V") == "0.4 V, 2 mA"
    assert sheet.describe_case(None) == ""
    with pytest.raises(sheet.DatasheetError, match="unknown setting"):
        sheet.describe_case("s07 2ma")


def post_log(build, bench, folder, text):
    where = build / "signoff" / "busrill" / "spec" / bench / folder
    where.mkdir(parents=True)
    (where / "post.log").write_text(text)


def test_case_of_picks_the_printed_case(sheet, tmp_path):
    post_log(tmp_path, "psrr", "ss_hot", "case s04\npsrr_1mhz_db = 31.5\ncase s06\npsrr_1mhz_db = 28.8\n"
                                         "case s05\npsrr_1mhz_db = 30.1\n")
    inputs = sheet.Inputs(tmp_path)
    for value, case in ((28.8, "s06"), (31.5, "s04"), (30.1, "s05")):
        found = sheet.case_of(inputs, row(sheet), sheet.Value("psrr_1mhz", "ss_hot", value, "dB"))
        assert found == case
    with pytest.raises(sheet.DatasheetError, match="no printed psrr_1mhz_db equals 27"):
        sheet.case_of(inputs, row(sheet), sheet.Value("psrr_1mhz", "ss_hot", 27.0, "dB"))
    with pytest.raises(sheet.DatasheetError, match="no post.log, run.log or command.log"):
        sheet.case_of(inputs, row(sheet), sheet.Value("psrr_1mhz", "tt", 28.8, "dB"))
    # a statistic of samples has no case
    assert sheet.case_of(inputs, row(sheet, samples=30),
                         sheet.Value("psrr_1mhz", "tt, 3sigma of 30 samples", 6.1, "dB")) is None


def test_case_of_reads_at_points(sheet, tmp_path):
    post_log(tmp_path, "static", "ff_hot_temp_125_vdd_1.32",
             "case 2ma, least buffer input margin in xtop\nverr_mv = 2.91\n"
             "case 10ma, least buffer input margin in xgm\nverr_mv = 0.5\n")
    static = row(sheet, "output_error", "static.verr_mv", -10, 10)
    value = sheet.Value("output_error", "ff_hot temp=125 vdd=1.32", 0.5, "mV")
    assert sheet.case_of(sheet.Inputs(tmp_path), static, value).startswith("10ma")


def test_readme_markers(sheet, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{sheet.README_START}\nold\n{sheet.README_END}\nrest\n")
    text = sheet.replace_readme(readme, f"{sheet.README_START}\nnew\n{sheet.README_END}")
    assert text == f"intro\n{sheet.README_START}\nnew\n{sheet.README_END}\nrest\n"
    readme.write_text("intro\nno markers\n")
    with pytest.raises(sheet.DatasheetError, match="markers are missing"):
        sheet.replace_readme(readme, "table")


NOISE_SUMMARY = """Busrill output noise at the 0.4 V setting: tt, 1.2 V, 27 C, schematic netlists, ngspice-45

Integrated noise 10 Hz to 10 MHz, 2 mA (uV rms)
  whole circuit   171.21
  model           171.56
  difference        0.20 %

Integrated noise 10 Hz to 10 MHz, 10 mA (uV rms)
  whole circuit   182.40
  model           182.70
  difference        0.16 %
"""


def test_noise_summary(sheet, tmp_path):
    (tmp_path / "noise").mkdir()
    (tmp_path / "noise" / "summary.txt").write_text(NOISE_SUMMARY)
    found, view = sheet.noise_rows(sheet.Inputs(tmp_path))
    assert found == {2: (171.21, 171.56), 10: (182.4, 182.7)}
    assert view == "schematic"
    (tmp_path / "noise" / "summary.txt").write_text(NOISE_SUMMARY.split("Integrated noise 10 Hz to 10 MHz, 10")[0])
    with pytest.raises(sheet.DatasheetError, match="2 and 10 mA"):
        sheet.noise_rows(sheet.Inputs(tmp_path))


def test_crossings_table_must_hold_crossings(sheet, tmp_path):
    (tmp_path / "crossings").mkdir()
    table = tmp_path / "crossings" / "table.rst"
    table.write_text(".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n")
    with pytest.raises(sheet.DatasheetError, match="crossing rows"):
        sheet.crossings_table(sheet.Inputs(tmp_path))
    table.write_text(".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n   * - x_ff_hot_lowv\n")
    assert "Generated by" in sheet.crossings_table(sheet.Inputs(tmp_path))


# -----------------------------------------------------------------------------
# Droop by setting
# -----------------------------------------------------------------------------
CELLS_EXTRACTED = ("* The cells of bench step\n* pair, extracted by Magic\n"
                   "* buffer, extracted by Magic\n* divider, extracted by Magic\n")

# (rising under, rising over, falling over, falling under) in mV of each
# corner and setting. The worst of each column sits at another corner, and
# 0.6 V's worst rising undershoot is at tt.
DROOP = {
    "tt":      {"04": (40.1, 15.2, 35.3, 30.4), "05": (45.1, 16.2, 40.3, 35.4), "06": (91.0, 17.2, 45.3, 40.4)},
    "ss_cold": {"04": (50.1, 14.2, 45.3, 38.4), "05": (55.1, 15.2, 50.3, 43.4), "06": (60.1, 16.2, 55.3, 48.4)},
    "ss_hot":  {"04": (68.4, 20.7, 60.5, 53.3), "05": (77.7, 23.5, 67.7, 61.4), "06": (87.1, 26.2, 75.3, 69.7)},
    "ff_cold": {"04": (24.9, 22.1, 14.8, 18.6), "05": (28.8, 13.2, 16.8, 21.8), "06": (32.6, 14.2, 18.9, 24.9)},
    "ff_hot":  {"04": (30.1, 11.2, 25.3, 55.0), "05": (35.1, 12.2, 30.3, 25.4), "06": (40.1, 13.2, 35.3, 30.4)},
}


def step_log(corner):
    lines = []
    for setting, excursions in DROOP[corner].items():
        lines.append(f"case s{setting}")
        lines.append(f"  rising load 2.76 to 9.24 mA at 2.01 us, {excursions[0]} mV under")
        lines.append(f"vout_before_s{setting}_mv = {400 + 50 * int(setting[1]) - 200}")
        lines.append("level_error_mv = 0.8")
        for name, value in zip(("rise_under", "rise_over", "fall_over", "fall_under"), excursions):
            lines.append(f"{name}_s{setting}_mv = {value}")
        if setting == "04":
            lines.append(f"undershoot_mv = {max(excursions[0], excursions[3])}")
            lines.append(f"overshoot_mv = {max(excursions[1], excursions[2])}")
    return "\n".join(lines) + "\n"


def droop_build(build, sheet):
    values = []
    for corner, settings in DROOP.items():
        post_log(build, "step", corner, step_log(corner))
        (build / "signoff" / "busrill" / "spec" / "step" / corner / "cells.spice").write_text(
            CELLS_EXTRACTED)
        excursions = settings["04"]
        values.append(sheet.Value("undershoot", corner, max(excursions[0], excursions[3]), "mV"))
        values.append(sheet.Value("overshoot", corner, max(excursions[1], excursions[2]), "mV"))
    return values


def test_droop_table_on_known_logs(sheet, tmp_path):
    values = droop_build(tmp_path, sheet)
    worst, views = sheet.load_droop(sheet.Inputs(tmp_path), values)
    assert views == ["extracted core (pair, buffer, divider)"]
    assert worst["04"] == {"rise_under": (68.4, "ss_hot"), "rise_over": (22.1, "ff_cold"),
                           "fall_over": (60.5, "ss_hot"), "fall_under": (55.0, "ff_hot")}
    assert worst["05"] == {"rise_under": (77.7, "ss_hot"), "rise_over": (23.5, "ss_hot"),
                           "fall_over": (67.7, "ss_hot"), "fall_under": (61.4, "ss_hot")}
    assert worst["06"]["rise_under"] == (91.0, "tt")

    text = sheet.droop_table((worst, views))
    rows = text.split("   * - ")[1:]
    assert [row.splitlines()[0] for row in rows] == ["Setting", "0.4 V", "0.5 V", "0.6 V"]
    assert rows[1].splitlines()[1:] == ["     - 68.4 (ss_hot)", "     - 22.1 (ff_cold)",
                                        "     - 60.5 (ss_hot)", "     - 55 (ff_hot)",
                                        "     - extracted core (pair, buffer, divider)"]
    assert "Falling load, dip after it (mV)" in rows[0]


def test_droop_refuses_logs_of_another_run(sheet, tmp_path):
    # values.csv's undershoot at ff_hot is not the worst 0.4 V dip of its log
    values = droop_build(tmp_path, sheet)
    values = [sheet.Value(v.row, v.where, 54.0, v.unit)
              if (v.row, v.corner) == ("undershoot", "ff_hot") else v for v in values]
    with pytest.raises(sheet.DatasheetError, match=r"give undershoot 55 mV, values.csv gives 54"):
        sheet.load_droop(sheet.Inputs(tmp_path), values)


def test_droop_refuses_a_missing_excursion(sheet, tmp_path):
    values = droop_build(tmp_path, sheet)
    log = tmp_path / "signoff" / "busrill" / "spec" / "step" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace("fall_under_s05_mv = 43.4\n", ""))
    with pytest.raises(sheet.DatasheetError,
                       match=r"fall_under_s05_mv is printed 0 times under case s05"):
        sheet.load_droop(sheet.Inputs(tmp_path), values)


def test_droop_refuses_a_missing_corner(sheet, tmp_path):
    values = droop_build(tmp_path, sheet)
    shutil.rmtree(tmp_path / "signoff" / "busrill" / "spec" / "step" / "ff_cold")
    with pytest.raises(sheet.DatasheetError, match=r"step/ff_cold: no such folder"):
        sheet.load_droop(sheet.Inputs(tmp_path), values)


# -----------------------------------------------------------------------------
# Output impedance
# -----------------------------------------------------------------------------
def zout_build(build, cases):
    """zout run folders of every corner, the post's own log written beside
    each from the planted sweeps."""
    from busrill.post.zout import measure
    from test_zout import VOUT, impedance, write_op, write_sweep
    from synthetic import sweep

    freq = sweep(1e3, 1e9)
    for n, corner in enumerate(sheet_corners()):
        folder = build / "signoff" / "busrill" / "spec" / "zout" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS_EXTRACTED)
        for (setting, load), (series, parallel, inductance, capacitance) in cases.items():
            # each corner's peak 10 % above the last, so tt is the least
            case = (series, parallel * (1 + 0.1 * n), inductance, capacitance)
            write_sweep(folder / f"zout_{setting}_{load}.raw", freq, impedance(freq, case),
                        VOUT[setting, load])
            write_op(folder / f"op_{setting}_{load}.raw", VOUT[setting, load])
        (folder / "post.log").write_text("\n".join(measure(folder)) + "\n")
    return build


def sheet_corners():
    return ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def test_zout_plot_and_line_on_known_sweeps(sheet, tmp_path):
    from test_zout import CASES, exact_peak

    zout_build(tmp_path, CASES)
    curves = sheet.load_zout(sheet.Inputs(tmp_path))
    assert set(curves) == {(c, s, l) for c in sheet.CORNERS for s in ("04", "06")
                           for l in ("2ma", "10ma")}
    top, top_at = exact_peak(CASES["04", "2ma"])
    assert curves["tt", "04", "2ma"].peak_ohm == pytest.approx(top, rel=1e-3)
    assert curves["tt", "04", "2ma"].peak_hz == pytest.approx(top_at, rel=1e-3)

    line = sheet.zout_line(curves).splitlines()
    assert line[0] == "   * - Output impedance, peak"
    assert line[1] == "     - 0.4 and 0.6 V, 2 and 10 mA, 1 kHz to 1 GHz"
    # the least is tt at 0.4 V and 10 mA, the greatest ff_hot at 0.6 V and 2 mA,
    # whose parallel resistance is 1.4 times tt's
    series, parallel, inductance, capacitance = CASES["06", "2ma"]
    most, most_at = exact_peak((series, 1.4 * parallel, inductance, capacitance))
    assert line[2].startswith("     - 53.17 (tt, 0.4 V, 10 mA, at 24 MHz)")
    assert line[3] == "     - 53.17 to 129.6"
    assert line[4] == f"     - {most:.4g} (ff_hot, 0.6 V, 2 mA, at {most_at / 1e6:.3g} MHz)"
    assert line[5:7] == ["     - Ohm", "     - none set"]

    path = sheet.plot_zout(curves, tmp_path / "zout.png")
    image = Image.open(path)
    assert image.format == "PNG"
    assert image.size == (640, 420)
    assert image.info["Description"] == ("Generated by doc/make_datasheet.py from"
                                         f" {sheet.RUN_NAME}: {sheet.RUN_SPEC}")
    assert path.stat().st_size < 60 * 1024


def test_zout_refuses_a_log_of_other_sweeps(sheet, tmp_path):
    from test_zout import CASES

    zout_build(tmp_path, CASES)
    log = tmp_path / "signoff" / "busrill" / "spec" / "zout" / "ss_hot" / "post.log"
    text = log.read_text().splitlines()
    at = text.index("case s06 10ma") + 6
    assert text[at].startswith("zout_peak_ohm = ")
    text[at] = "zout_peak_ohm = 61.5"
    log.write_text("\n".join(text) + "\n")
    with pytest.raises(sheet.DatasheetError, match=r"zout_06_10ma\.raw: peak 72\.2\d* Ohm,"
                                                   r" post\.log prints 61\.5"):
        sheet.load_zout(sheet.Inputs(tmp_path))


def test_zout_refuses_a_missing_sweep(sheet, tmp_path):
    from test_zout import CASES

    zout_build(tmp_path, CASES)
    (tmp_path / "signoff" / "busrill" / "spec" / "zout" / "ff_hot" / "zout_04_10ma.raw").unlink()
    with pytest.raises(sheet.DatasheetError, match=r"zout_04_10ma\.raw: no such file"):
        sheet.load_zout(sheet.Inputs(tmp_path))
