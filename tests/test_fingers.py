# =============================================================================
# test_fingers.py : drawn fingers and segments against the schematics
# =============================================================================

import importlib.util
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

FINGERS = CASES / "fingers"


def failures(case, cell, drawn=None):
    found, _, _ = fingers.check_cell(cell, FINGERS / f"{case}.sp", FINGERS / f"{drawn or case}.spice")
    return found


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_match():
    # continuation, comments, case, spaced "=", SI suffixes, swapped drain and
    # source, a finger 0.2 % wide, parasitic C and R lines
    assert failures("match", "amp") == []


def test_one_finger_against_four():
    found = failures("ng1_four_fingers", "tail")
    assert "tail: xtail: 4 drawn fingers (X0, X1, X2, X3), schematic ng=1" in found
    assert "tail: xtail: width per finger 5u drawn, schematic 20u (w/ng)" in found
    assert len(found) == 2


def test_wrong_width_per_finger():
    # 20 um in all, as LVS sees it, in fingers of 6 and 4 um
    assert failures("wrong_width", "tail") == ["tail: xtail: width per finger 4u, 6u drawn, schematic 5u (w/ng)"]


def test_missing_device():
    assert failures("missing", "mirror") == ["mirror: xout: no drawn counterpart"]


def test_extra_drawn_device():
    assert failures("extra", "mirror") == [
        "mirror: drawn X4 (sg13_lv_nmos d/s out,vss g out b vss): no schematic counterpart"]


def test_dummies_ignored():
    # on ntail, on vdd, and on vdd with its bulk on ntail
    assert failures("dummy", "pair") == []


def test_resistor_segments():
    # eight 46 um rhigh segments as one 368 um resistor, and an rppd string
    # whose unit net t1 the extraction renames, with a dummy unit on vss
    assert failures("segments", "string") == []


def test_resistor_segment_missing():
    assert failures("segments_short", "string") == [
        "string: xrtg: total length 322u drawn (X0, X1, X2, X3, X4, X5, X6), schematic 368u"]


def test_cap_length():
    assert failures("cap", "cap") == ["cap: xc: length 19u drawn (X0), schematic 19.2u"]


def test_twins_as_a_set():
    assert failures("twins", "twins") == []


def test_twins_unequal_fail_as_a_set():
    found = failures("twins_unequal", "twins")
    assert len(found) == 1
    assert found[0].startswith("twins: xa, xb: same model and nets, compared as a set")


@pytest.mark.parametrize("drawn, message", [
    ("empty",     "empty.spice: empty"),
    ("no_device", "no_device.spice: subcircuit tail holds no device"),
    ("garbled",   "garbled.spice:6: X1: unreadable w=5x"),
    ("foreign",   "foreign.spice:6: line not read: M1"),
    ("nothere",   "nothere.spice: unreadable (FileNotFoundError"),
])
def test_unreadable_netlist(drawn, message):
    found = failures("wrong_width", "tail", drawn)
    assert len(found) == 1
    assert found[0].startswith("tail: ")
    assert message in found[0]


def test_undecodable_netlist(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00\x81" * 16)
    found, _, _ = fingers.check_cell("tail", FINGERS / "wrong_width.sp", path)
    assert len(found) == 1
    assert "unreadable (UnicodeDecodeError" in found[0]


def test_main_exit_and_lines(tmp_path, capsys):
    shutil.copy(FINGERS / "ng1_four_fingers.sp", tmp_path / "tail.sp")
    shutil.copy(FINGERS / "ng1_four_fingers.spice", tmp_path / "tail.spice")
    assert len(fingers.check(["tail"], tmp_path, tmp_path)) == 2

    assert fingers.main(["--extracted", str(FINGERS / "nothere"), "pair"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("FAIL pair: ")
    assert lines[-1] == "fingers: 1 failure"


# -----------------------------------------------------------------------------
# Drawn cells
# -----------------------------------------------------------------------------
def test_drawn_cells_match_schematics(tmp_path, capsys):
    # a missing layout or signoff fails here, never skips
    assert shutil.which("signoff"), "signoff is not on the path"
    for cell in fingers.CELLS:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"no build/gds/{cell}.gds (make layout)"

    command = ["signoff", "extract", fingers.CONFIG, *fingers.CELLS, "--to", str(tmp_path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    found = fingers.check(fingers.CELLS, tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert found == []
    assert len(printed) == len(fingers.CELLS)
