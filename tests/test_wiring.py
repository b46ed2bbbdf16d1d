# =============================================================================
# test_wiring.py : wiring capacitance reader on small netlists
# =============================================================================

import pytest

from busrill.wiring import WiringError, main, wiring_ff


def test_known_answer(cases_dir):
    total = wiring_ff(cases_dir / "wiring_small.spice", ["gp", "nlf"])
    assert total["gp"] == pytest.approx(4.5 + 1.25 + 0.25)
    assert total["nlf"] == pytest.approx(1.25 + 10.0)


def test_prints_figures(cases_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases_dir / "wiring_small.spice"))
    assert main(["gp", "nlf"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["gp_wiring_ff = 6.000", "nlf_wiring_ff = 11.250"]


def test_missing_net(cases_dir, monkeypatch):
    with pytest.raises(WiringError, match="no wiring capacitor on gn"):
        wiring_ff(cases_dir / "wiring_small.spice", ["gp", "gn"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases_dir / "wiring_small.spice"))
    assert main(["gn"]) != 0


def test_garbled_line(cases_dir, monkeypatch):
    netlist = cases_dir / "wiring_garbled.spice"
    with pytest.raises(WiringError, match="value not read"):
        wiring_ff(netlist, ["gp", "nlf"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main(["gp", "nlf"]) != 0


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert main(["gp"]) != 0
