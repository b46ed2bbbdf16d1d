# =============================================================================
# test_crossings_table.py : results table of the crossings run
# =============================================================================

import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings_run", ROOT / "benches" / "crossings" / "run.py")
crossings_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_run)

FIGURES = {"phase_margin_miller": "loop.pm_miller_deg", "psrr_1mhz": "psrr.psrr_1mhz_db"}
OUTPUT = (
    "row phase_margin_miller, missed on the schematic: 36.8933 deg (at least 45) at"
    " x_cold_rwcs_cbcs temp=-40.0 vdd=1.32; 6 values from 36.893 to 60.1, 2 outside\n"
    "row psrr_1mhz, met on the schematic: 39.03 dB (at least 20) at x_cold_rwcs_cbcs"
    " temp=-40.0 vdd=1.32; 3 values from 39.03 to 41.2\n")


def rows_of(text):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
    return [lines[k:k + 5] for k in range(5, len(lines), 5)]


def test_figure_and_status_of_each_row():
    rows = rows_of(crossings_run.table([("x_cold_rwcs_cbcs", 1, OUTPUT)], FIGURES))
    assert rows == [
        ["* - x_cold_rwcs_cbcs", "- loop", "- phase_margin_miller (pm_miller_deg)", "- 36.8933 deg",
         "- missed"],
        ["* - x_cold_rwcs_cbcs", "- psrr", "- psrr_1mhz (psrr_1mhz_db)", "- 39.03 dB", "- met"],
    ]


def test_failed_run_is_listed():
    broken = "loop x_ff_hot_lowv: the post of bench loop exited with 1: error\n"
    rows = rows_of(crossings_run.table([("x_ff_hot_lowv", 1, broken)], FIGURES))
    assert rows[0][1] == "- loop" and rows[0][4] == "- failed"


def test_signoff_error_is_listed():
    rows = rows_of(crossings_run.table([("x_ff_hot_lowv", 2, "configuration error\n")], FIGURES))
    assert rows == [["* - x_ff_hot_lowv", "- all", "- (signoff)",
                     "- exit 2: ['configuration error']", "- error"]]
