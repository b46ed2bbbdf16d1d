# =============================================================================
# test_model.py : model equations on blocks with known answers
# =============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from busrill import model, model_bench, model_yield
from busrill.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"

# linear blocks
V_RF, V_OS, A_1, N1_0 = 0.3, 0.8e-3, 150.0, 0.42
GM, GDS, I_0, V_0     = 40e-3, 4e-3, 6e-3, 0.4
BETA, G_DIV           = 0.75, 1 / 20e3


def linear_pair(offset=V_OS):
    v_tap = np.linspace(0.28, 0.32, 2001)
    n1 = N1_0 + A_1 * (v_tap - V_RF - offset)
    return model.Pair(v_tap, n1, np.full_like(v_tap, V_RF))


def linear_drive(current_0=I_0, gds=GDS):
    n1 = np.linspace(0.05, 0.9, 1701)

    def current(vout):
        return current_0 + GM * (N1_0 - n1) + gds * (vout - V_0)
    return model.Drive(0.385, 0.415, n1, current(0.385), current(0.415))


def closed_form(load, beta=BETA):
    """vout and n1 of the linear blocks, solved in closed form.

    beta vout = V_RF + V_OS + (n1 - N1_0) / A_1
    I_0 + GM (N1_0 - n1) + GDS (vout - V_0) = load + G_DIV vout
    """
    matrix = np.array([[beta, -1 / A_1], [GDS - G_DIV, -GM]])
    right = np.array([V_RF + V_OS - N1_0 / A_1, load - I_0 - GM * N1_0 + GDS * V_0])
    vout, n1 = np.linalg.solve(matrix, right)
    return vout, n1


def divider(beta=BETA):
    return model.Divider(0.4, 0.4 * beta, 0.4 * G_DIV)


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
def test_pair_input_difference_and_gain():
    pair = linear_pair()
    assert pair.v_rf == pytest.approx(V_RF)
    assert pair.input_difference(N1_0) == pytest.approx(V_OS, abs=1e-9)
    assert pair.input_difference(N1_0 + 0.15) == pytest.approx(V_OS + 1e-3, abs=1e-9)
    assert pair.gain(0.5) == pytest.approx(A_1, rel=1e-6)


def test_pair_outside_its_sweep_fails():
    with pytest.raises(model.ModelError):
        linear_pair().input_difference(10.0)


def test_sweep_with_no_rising_stretch_fails():
    v_tap = np.linspace(0.28, 0.32, 50)
    with pytest.raises(model.ModelError):
        model.Pair(v_tap, np.full_like(v_tap, 0.4), np.full_like(v_tap, V_RF))


def test_drive_level_slopes():
    drive = linear_drive()
    assert drive.level(I_0, V_0) == pytest.approx(N1_0, abs=1e-7)
    assert drive.level(I_0 + 4e-3, V_0) == pytest.approx(N1_0 - 0.1, abs=1e-7)
    assert drive.transconductance(0.4, V_0) == pytest.approx(-GM, rel=1e-6)
    assert drive.output_conductance(0.4, V_0) == pytest.approx(GDS, rel=1e-6)


def test_drive_current_outside_sweep_fails():
    with pytest.raises(model.ModelError):
        linear_drive().level(1.0, V_0)


def test_divider_ratio_and_conductance():
    part = model.Divider(0.5, 0.3, 25e-6)
    assert part.beta == pytest.approx(0.6)
    assert part.conductance == pytest.approx(50e-6)
    with pytest.raises(model.ModelError):
        model.Divider(0.5, 0.3, -25e-6)


# -----------------------------------------------------------------------------
# Static output
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("load", [2e-3, 10e-3])
def test_static_output_matches_closed_form(load):
    vout, n1 = model.static_output(linear_pair(), linear_drive(), divider(), load)
    expected_vout, expected_n1 = closed_form(load)
    assert vout == pytest.approx(expected_vout, abs=1e-8)
    assert n1 == pytest.approx(expected_n1, abs=1e-6)


def test_load_regulation_follows_loop_gain():
    """8 mA over A_1 GM gives the n1 move, and v_id's move over beta."""
    budget = model.error_budget(linear_pair(), linear_drive(), divider(), 0.4)
    light, _ = closed_form(2e-3)
    heavy, _ = closed_form(10e-3)
    assert budget["light"] == pytest.approx(light - 0.4, abs=1e-8)
    assert budget["heavy"] == pytest.approx(heavy - 0.4, abs=1e-8)
    assert budget["divider"] + budget["offset"] == pytest.approx(budget["light"], abs=1e-8)
    assert budget["light"] + budget["load_regulation"] == pytest.approx(budget["heavy"], abs=1e-8)
    # heavier load pulls n1 down, so v_id and vout fall: about -8 mA / (GM A_1 BETA)
    assert budget["load_regulation"] == pytest.approx(-8e-3 / (GM * A_1 * BETA), rel=0.05)


def test_divider_term_known_answer():
    # A tap ratio of 0.74 puts the reference at 0.3 / 0.74 = 405.405 mV, so
    # the divider term is 5.405 mV. The offset term is what the closed form
    # leaves on top of it at 2 mA: V_OS and the 0.668 mV that n1's 0.100 V
    # from balance needs, over beta, 1.984 mV.
    beta = 0.74
    budget = model.error_budget(linear_pair(), linear_drive(), divider(beta), 0.4)
    light, _ = closed_form(2e-3, beta)
    assert budget["divider"] == pytest.approx(5.4054e-3, abs=1e-7)
    assert budget["offset"] == pytest.approx(light - V_RF / beta, abs=1e-8)
    assert budget["offset"] == pytest.approx(1.984e-3, abs=1e-6)
    assert budget["divider"] + budget["offset"] == pytest.approx(light - 0.4, abs=1e-8)


def test_offset_doubles_with_offset():
    # With gds equal to the divider's conductance and I_0 at the light load
    # plus the divider's current, n1 sits at the pair's balance at 2 mA for
    # any vout, so the offset term is V_OS / beta and nothing else
    drive = linear_drive(current_0=2e-3 + G_DIV * V_0, gds=G_DIV)
    single = model.error_budget(linear_pair(V_OS), drive, divider(), 0.4)["offset"]
    double = model.error_budget(linear_pair(2 * V_OS), drive, divider(), 0.4)["offset"]
    assert single == pytest.approx(V_OS / BETA, rel=1e-5)
    assert double / single == pytest.approx(2.0, rel=1e-5)


# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------
def test_supply_rejection_known_points():
    assert model.supply_rejection_db(10, 1) == pytest.approx(20 * np.log10(11))
    assert model.supply_rejection_db(10j, 0.5) == pytest.approx(
        20 * np.log10(np.hypot(1, 10)) + 20 * np.log10(2))
    # loop gain of -1 cancels nothing: 1 + T is 0
    assert model.supply_rejection_db(0.0, 2.0) == pytest.approx(-20 * np.log10(2))


# -----------------------------------------------------------------------------
# Accuracy yield
# -----------------------------------------------------------------------------
def test_output_errors_sigma_and_seed():
    errors = model.output_errors([0.0, 0.0], [1e-3], [2.0], 200_000, seed=3)
    assert errors.shape == (200_000, 2)
    assert np.std(errors[:, 0]) == pytest.approx(2e-3, rel=0.01)
    assert np.array_equal(errors[:, 0], errors[:, 1])
    again = model.output_errors([0.0, 0.0], [1e-3], [2.0], 200_000, seed=3)
    assert np.array_equal(errors, again)


def test_accuracy_yield_of_a_normal():
    errors = model.output_errors([0.0, 0.0], [1e-3], [1.0], 400_000, seed=5)
    # within 2 sigma of zero: 95.45 %
    assert model.accuracy_yield(errors, bound=2e-3) == pytest.approx(0.9545, abs=0.002)
    shifted = model.output_errors([1e-3, -1e-3], [1e-3], [1.0], 400_000, seed=5)
    # the two loads lie 1 sigma either side, so one of them is out more often
    assert model.accuracy_yield(shifted, bound=2e-3) < 0.86


def test_weights_must_match_sigmas():
    with pytest.raises(model.ModelError):
        model.output_errors([0.0], [1e-3, 1e-3], [1.0], 10, seed=1)


def test_divider_weights_against_spread():
    weights = model.divider_weights(15, 20, 0.4)
    assert len(weights) == 20
    assert sum(weights) == pytest.approx(0.0, abs=1e-15)
    sigma = 0.004
    spread = 0.4 * model.tap_ratio_spread(15, 20, sigma)
    assert np.sqrt(np.sum((weights * sigma) ** 2)) == pytest.approx(spread, rel=1e-12)
    # 0.25 of 0.4 V times sigma times sqrt(1/15 + 1/5)
    assert spread == pytest.approx(0.1 * sigma * np.sqrt(1 / 15 + 1 / 5), rel=1e-12)


# -----------------------------------------------------------------------------
# Bench frame
# -----------------------------------------------------------------------------
def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_assemble_puts_header_after_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../circuits/x.sp\nv1 a 0 1\n")
    text = model_bench.assemble(deck, Path("/h.spice"), Path("/n.spice"))
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == ".include " + str((tmp_path / "../circuits/x.sp").resolve())
    deck.write_text("v1 a 0 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.assemble(deck, Path("/h.spice"), Path("/n.spice"))


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(RawFileError):
        model_bench.read_pair(tmp_path)
    whole = (CASES / "rc_tran_binary.raw").read_bytes()
    (tmp_path / "pair_sweep.raw").write_bytes(whole[: len(whole) - 100])
    with pytest.raises(RawFileError):
        model_bench.read_pair(tmp_path)


def test_yield_fails_without_its_runs(tmp_path):
    assert model_yield.main(tmp_path) == 1
    record = tmp_path / "model/spec/model/tt"
    record.mkdir(parents=True)
    (record / "model.json").write_text(json.dumps({"cases": {}}))
    assert model_yield.main(tmp_path) == 1


def test_sweep_of_another_analysis_fails(tmp_path):
    (tmp_path / "pair_sweep.raw").write_bytes((CASES / "rc_tran_binary.raw").read_bytes())
    with pytest.raises(model_bench.BenchError):
        model_bench.read_pair(tmp_path)
    (tmp_path / "whole_04_2ma.raw").write_bytes((CASES / "rc_tran_binary.raw").read_bytes())
    with pytest.raises(model_bench.PostError):
        model_bench.read_whole(tmp_path, "04", "2ma")
