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
    assert "step/tt: no such folder" in error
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
    assert image.info["Description"] == "Generated by doc/make_datasheet.py from make_cases.py"
    assert path.stat().st_size < 60 * 1024


def test_figure_table_on_known_values(sheet, cases_dir):
    lines = sheet.figure_table(sheet.read_values(cases_dir / "values_small.csv"))
    rows = {line.split()[0]: line.split() for line in lines[1:]}
    assert rows["undershoot"][2:4] == ["24.69", "ff_cold"]
    assert rows["undershoot"][4] == "40.44"
    assert rows["undershoot"][5:7] == ["69.42", "ss_hot"]
    assert rows["psrr_1mhz"][4:7] == ["21.93", "to", "23.71"]
