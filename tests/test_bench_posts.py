# =============================================================================
# test_bench_posts.py : static, iq, cvg and ring posts on planted run folders
# =============================================================================

import importlib.util

import numpy as np
import pytest

from busrill.settings import SETTINGS
from postrun import failed, figures, post
from synthetic import write_raw

OP = "Operating Point"
TRAN = "Transient Analysis"


def garble(path):
    path.write_bytes(path.read_bytes().replace(b"Flags: ", b"Flags: x", 1))


# -----------------------------------------------------------------------------
# Static
# -----------------------------------------------------------------------------
# vout, n1, vg and the saturation margins of each load; the worst error and
# the least margin sit at 2 mA in one plant and at 10 mA in the other
STATIC = {
    "worst_at_2ma": {
        "2ma":  dict(vout=0.3962, n1=0.43, vg=0.53, hr=dict(xtail=-0.0744, xin1=0.91, xmo=0.34)),
        "10ma": dict(vout=0.4021, n1=0.39, vg=0.37, hr=dict(xtail=0.054, xin1=0.87, xmo=0.037)),
    },
    "worst_at_10ma": {
        "2ma":  dict(vout=0.4021, n1=0.43, vg=0.53, hr=dict(xtail=0.12, xin1=0.91, xmo=0.34)),
        "10ma": dict(vout=0.3962, n1=0.39, vg=0.37, hr=dict(xtail=0.054, xin1=0.87, xmo=-0.031)),
    },
}


def write_static(folder, plant):
    for load, case in STATIC[plant].items():
        names = [("v(vout)", "voltage"), ("v(xdut.n1)", "voltage"), ("v(xdut.vg)", "voltage")]
        values = [case["vout"], case["n1"], case["vg"]]
        for device, margin in case["hr"].items():
            names.append((f"hr_{device}", "voltage"))
            values.append(margin)
        write_raw(folder / f"static_{load}.raw", OP, [("v(v-sweep)", "voltage")] + names,
                  np.array([[0.0]] + [[v] for v in values]))
    return folder


@pytest.mark.parametrize("plant", STATIC)
def test_static_figures(root_dir, tmp_path, plant):
    write_static(tmp_path, plant)
    found = figures(post(root_dir, "static", tmp_path))
    assert [name for name, _ in found] == [
        "verr_mv", "n1_2ma_v", "vg_2ma_v", "buffer_headroom_mv",
        "verr_mv", "n1_10ma_v", "vg_10ma_v", "buffer_headroom_mv", "verr_worst_mv"]
    values = [value for _, value in found]
    cases = STATIC[plant]
    assert values[0] == pytest.approx(1e3 * (cases["2ma"]["vout"] - 0.4), abs=1e-6)
    assert values[4] == pytest.approx(1e3 * (cases["10ma"]["vout"] - 0.4), abs=1e-6)
    assert values[1:3] == pytest.approx([cases["2ma"]["n1"], cases["2ma"]["vg"]])
    assert values[5:7] == pytest.approx([cases["10ma"]["n1"], cases["10ma"]["vg"]])
    assert values[3] == pytest.approx(1e3 * min(cases["2ma"]["hr"].values()), abs=1e-6)
    assert values[7] == pytest.approx(1e3 * min(cases["10ma"]["hr"].values()), abs=1e-6)
    # -3.8 mV is the larger error, whichever load has it
    assert values[8] == pytest.approx(-3.8, abs=1e-6)


def test_static_missing_case(root_dir, tmp_path):
    # a bench whose 10 mA operating point failed must not pass on 2 mA
    write_static(tmp_path, "worst_at_2ma")
    (tmp_path / "static_10ma.raw").unlink()
    failed(post(root_dir, "static", tmp_path), "static", r"static_10ma\.raw is missing")


def test_static_garbled(root_dir, tmp_path):
    write_static(tmp_path, "worst_at_2ma")
    garble(tmp_path / "static_2ma.raw")
    failed(post(root_dir, "static", tmp_path), "static", r"static_2ma\.raw: unknown flags")


def test_static_without_margins(root_dir, tmp_path):
    write_static(tmp_path, "worst_at_2ma")
    write_raw(tmp_path / "static_10ma.raw", OP,
              [("v(v-sweep)", "voltage"), ("v(vout)", "voltage"), ("v(xdut.n1)", "voltage"),
               ("v(xdut.vg)", "voltage")], np.array([[0.0], [0.4], [0.4], [0.4]]))
    failed(post(root_dir, "static", tmp_path), "static", r"no hr_\* vectors")


# -----------------------------------------------------------------------------
# Quiescent current
# -----------------------------------------------------------------------------
IQ_LOADS = ("2ma", "10ma")
# block branch currents in uA of each case; the divider is fed from vout
BLOCKS = {"bias": 10.8, "pair": 19.3, "buf": 86.4}


def iq_case(setting, load, split_error_ua=0.0, drift_ua=0.0, stop=40e-6, vout_share=1.0):
    """A kept 30 to 40 us transient; returns its data and the planted iq in uA."""
    time_s = np.linspace(30e-6, stop, 501)
    vout = SETTINGS[setting] * vout_share + 0 * time_s
    load_a = (2e-3 if load == "2ma" else 10e-3) + 0 * time_s
    divider = vout / 20e3
    blocks = {name: 1e-6 * (value + 0.1 * int(setting)) + 0 * time_s
              for name, value in BLOCKS.items()}
    # the drift lands in the buffer branch, linearly over the run
    blocks["buf"] = blocks["buf"] + 1e-6 * drift_ua * (time_s - 40e-6) / 10e-6
    pass_a = load_a + divider
    supply = sum(blocks.values()) + pass_a
    # the 10 uA bias input counts, and flows to vss through no vdd branch
    iq = 1e6 * (sum(value[-1] for value in blocks.values()) + divider[-1]) + 10
    variables = [("time", "time"), ("v(vout)", "voltage"), ("v(vout_s)", "voltage"),
                 ("i(vsup)", "current"), ("i(vib)", "current"), ("i(vib_s)", "current"),
                 ("i(vload)", "current"), ("i(vload_s)", "current"),
                 ("i(vtap_div)", "current")]
    data = [time_s, vout, vout, -supply + 1e-6 * split_error_ua, 10e-6 + 0 * time_s,
            10e-6 + 0 * time_s, load_a, load_a, divider]
    for name, value in blocks.items():
        variables.append((f"i(vsplit_{name})", "current"))
        data.append(value)
    variables.append(("i(vsplit_pass)", "current"))
    data.append(pass_a)
    return variables, np.array(data), iq


def write_iq(folder, plant=None):
    plant = plant or {}
    planted = {}
    for setting in SETTINGS:
        for load in IQ_LOADS:
            variables, data, iq = iq_case(setting, load, **plant.get((setting, load), {}))
            write_raw(folder / f"iq_{setting}_{load}.raw", TRAN, variables, data)
            planted[setting, load] = iq
    return planted


def iq_values(result):
    cases, current = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            current = line
            cases[current] = {}
        elif " = " in line:
            name, value = line.split(" = ")
            cases[current][name] = float(value)
    return cases


def test_iq_figures(root_dir, tmp_path):
    planted = write_iq(tmp_path, {("05", "10ma"): dict(split_error_ua=0.35)})
    result = post(root_dir, "iq", tmp_path)
    figures(result)
    cases = iq_values(result)
    assert list(cases) == [f"case s{s} {l}" for s in SETTINGS for l in IQ_LOADS]
    for (setting, load), iq in planted.items():
        values = cases[f"case s{setting} {load}"]
        # vsup delivers 0.35 uA less in the planted case, so the top reads less
        top = iq - (0.35 if (setting, load) == ("05", "10ma") else 0)
        assert values["iq_ua"] == pytest.approx(top, abs=1e-6)
        assert values["iq_split_ua"] == pytest.approx(iq, abs=1e-6)
        assert values["iq_split_diff_ua"] == pytest.approx(iq - top, abs=1e-6)
        assert values["i_divider_ua"] == pytest.approx(1e6 * SETTINGS[setting] / 20e3)
        for block, value in BLOCKS.items():
            assert values[f"i_{block}_ua"] == pytest.approx(value + 0.1 * int(setting))
        assert values["iq_drift_ua"] == pytest.approx(0, abs=1e-9)
    assert cases["case s05 10ma"]["iq_split_diff_ua"] == pytest.approx(0.35, abs=1e-6)


def test_iq_missing_case(root_dir, tmp_path):
    # one case that stopped (no file) fails the whole run
    write_iq(tmp_path)
    (tmp_path / "iq_06_2ma.raw").unlink()
    failed(post(root_dir, "iq", tmp_path), "iq", r"iq_06_2ma\.raw is missing")


def test_iq_stopped_transient(root_dir, tmp_path):
    write_iq(tmp_path, {("04", "10ma"): dict(stop=35e-6)})
    failed(post(root_dir, "iq", tmp_path), "iq", r"iq_04_10ma\.raw: the transient stopped at 3\.5e-05")


def test_iq_still_drifting(root_dir, tmp_path):
    write_iq(tmp_path, {("06", "10ma"): dict(drift_ua=1.5)})
    failed(post(root_dir, "iq", tmp_path), "iq", r"iq_06_10ma\.raw: still drifting, 1\.35")


def test_iq_not_regulating(root_dir, tmp_path):
    write_iq(tmp_path, {("05", "2ma"): dict(vout_share=0.8)})
    failed(post(root_dir, "iq", tmp_path), "iq", r"iq_05_2ma\.raw: vout is 0\.4 V, not near 0\.5 V")


def test_iq_garbled(root_dir, tmp_path):
    write_iq(tmp_path)
    garble(tmp_path / "iq_05_10ma.raw")
    failed(post(root_dir, "iq", tmp_path), "iq", r"iq_05_10ma\.raw: unknown flags")


# -----------------------------------------------------------------------------
# Capacitance at vg
# -----------------------------------------------------------------------------
# conductance in S and capacitance in F of each case, unequal everywhere
CVG = {("04", "2ma"): (2e-4, 0.61e-12), ("04", "10ma"): (3e-3, 0.93e-12),
       ("05", "2ma"): (1e-5, 0.45e-12), ("05", "10ma"): (2e-4, 1.31e-12),
       ("06", "2ma"): (5e-4, 0.52e-12), ("06", "10ma"): (1e-4, 0.70e-12)}


# vout at each case's operating point, unequal and inside 2.5 %
CVG_VOUT = {("04", "2ma"): 0.4012, ("04", "10ma"): 0.3979, ("05", "2ma"): 0.5031,
            ("05", "10ma"): 0.4962, ("06", "2ma"): 0.6051, ("06", "10ma"): 0.5990}


def write_cvg_op(path, vout, plotname=OP):
    write_raw(path, plotname, [("v(v-sweep)", "voltage"), ("v(vout)", "voltage")],
              np.array([[0.0], [vout]]))


# vout at the AC sweep's own operating point, 0.2 mV off the op run's
CVG_SWEEP_SHIFT = 0.0002
CVG_VARIABLES = [("frequency", "frequency"), ("v(vg)", "voltage"), ("op_vout", "voltage")]


def write_cvg_sweep(path, freq, impedance, vout):
    write_raw(path, "AC Analysis", CVG_VARIABLES, np.array([freq + 0j, impedance, vout + 0 * freq + 0j]))


def write_cvg(folder):
    freq = np.logspace(5, 9, 81)
    for (setting, load), (conductance, capacitance) in CVG.items():
        impedance = 1 / (conductance + 2j * np.pi * freq * capacitance)
        write_cvg_sweep(folder / f"cvg_{setting}_{load}.raw", freq, impedance,
                        CVG_VOUT[setting, load] + CVG_SWEEP_SHIFT)
        write_cvg_op(folder / f"op_{setting}_{load}.raw", CVG_VOUT[setting, load])


def test_cvg_figures(root_dir, tmp_path):
    write_cvg(tmp_path)
    found = figures(post(root_dir, "cvg", tmp_path))
    assert [name for name, _ in found] == ["vout_op_pct", "vout_op_pct", "cvg_pf", "cvg_10mhz_pf"] * 6
    for n, ((setting, load), (_, capacitance)) in enumerate(CVG.items()):
        assert found[4 * n][1] == pytest.approx(
            100 * (CVG_VOUT[setting, load] / SETTINGS[setting] - 1), abs=1e-6)
        assert found[4 * n + 1][1] == pytest.approx(
            100 * ((CVG_VOUT[setting, load] + CVG_SWEEP_SHIFT) / SETTINGS[setting] - 1), abs=1e-6)
        assert found[4 * n + 2][1] == pytest.approx(1e12 * capacitance, rel=1e-6)
        assert found[4 * n + 3][1] == pytest.approx(1e12 * capacitance, rel=1e-6)


def test_cvg_sweep_at_another_operating_point(root_dir, tmp_path):
    # the op run regulates, but the sweep solved a point with vout near 1 V
    write_cvg(tmp_path)
    freq = np.logspace(5, 9, 81)
    write_cvg_sweep(tmp_path / "cvg_06_10ma.raw", freq, 1 / (1e-4 + 2j * np.pi * freq * 0.7e-12), 0.996)
    failed(post(root_dir, "cvg", tmp_path), "cvg",
           r"cvg_06_10ma\.raw: vout at the sweep's operating point is \+66 % from 0\.6 V")


def test_cvg_sweep_without_its_operating_point(root_dir, tmp_path):
    write_cvg(tmp_path)
    freq = np.logspace(5, 9, 81)
    write_raw(tmp_path / "cvg_05_2ma.raw", "AC Analysis", [("frequency", "frequency"), ("v(vg)", "voltage")],
              np.array([freq + 0j, 1 / (1e-5 + 2j * np.pi * freq * 0.45e-12)]))
    failed(post(root_dir, "cvg", tmp_path), "cvg", r"cvg_05_2ma\.raw: no op_vout")


def test_cvg_missing_operating_point(root_dir, tmp_path):
    write_cvg(tmp_path)
    (tmp_path / "op_06_10ma.raw").unlink()
    failed(post(root_dir, "cvg", tmp_path), "cvg", r"op_06_10ma\.raw is missing")


def test_cvg_operating_point_fell_back_to_a_transient(root_dir, tmp_path):
    write_cvg(tmp_path)
    write_raw(tmp_path / "op_05_2ma.raw", TRAN, [("time", "time"), ("v(vout)", "voltage")],
              np.array([[0.0, 1e-9], [0.5, 0.5]]))
    failed(post(root_dir, "cvg", tmp_path), "cvg",
           r"op_05_2ma\.raw: expected one operating point, found plot 'Transient Analysis'")


@pytest.mark.parametrize("vout, shown", [(0.5835, r"-2\.75 %"), (0.6165, r"\+2\.75 %")])
def test_cvg_operating_point_not_regulating(root_dir, tmp_path, vout, shown):
    write_cvg(tmp_path)
    write_cvg_op(tmp_path / "op_06_2ma.raw", vout)
    failed(post(root_dir, "cvg", tmp_path), "cvg",
           rf"op_06_2ma\.raw: vout is {shown} from 0\.6 V, so the case does not regulate")


def test_cvg_missing_case(root_dir, tmp_path):
    write_cvg(tmp_path)
    (tmp_path / "cvg_05_10ma.raw").unlink()
    failed(post(root_dir, "cvg", tmp_path), "cvg", r"cvg_05_10ma\.raw is missing")


def test_cvg_garbled(root_dir, tmp_path):
    write_cvg(tmp_path)
    garble(tmp_path / "cvg_04_2ma.raw")
    failed(post(root_dir, "cvg", tmp_path), "cvg", r"cvg_04_2ma\.raw: unknown flags")


def test_cvg_short_sweep(root_dir, tmp_path):
    write_cvg(tmp_path)
    freq = np.logspace(5, 7.5, 21)
    write_cvg_sweep(tmp_path / "cvg_06_2ma.raw", freq, 1 / (1e-4 + 2j * np.pi * freq * 1e-12),
                    CVG_VOUT["06", "2ma"])
    failed(post(root_dir, "cvg", tmp_path), "cvg", r"cvg_06_2ma\.raw: 1e\+08 Hz is outside")


# -----------------------------------------------------------------------------
# Split wiring generator
# -----------------------------------------------------------------------------
def load_split(root):
    spec = importlib.util.spec_from_file_location("make_split", root / "benches" / "make_split.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_split_is_fresh(root_dir):
    # the committed split copy is what the generator writes from the circuits
    split = load_split(root_dir)
    assert (root_dir / "benches" / "busrill_split.sp").read_text() == split.generate()


def test_split_follows_the_wiring(root_dir):
    split = load_split(root_dir)
    top = (root_dir / "circuits" / "busrill.sp").read_text()
    wiring = (root_dir / "circuits" / "busrill_open.sp").read_text().replace(
        ".ends busrill_open", "xextra vdd vss vg extra w=1u\n.ends busrill_open")
    text = split.netlist(wiring, top)
    assert "xextra vdd_extra vss vg extra w=1u" in text
    assert "vsplit_extra vdd_s vdd_extra 0" in text
    assert "i(vsplit_extra)" in text
    # the loop pairs are tied as busrill ties them
    assert "xbuf vdd_buf vss vbn vbp enb n1 vg vg buffer" in text
    assert "xdiv vout_div vss s04 s05 s06 fb divider" in text


def test_split_refuses_a_wiring_without_the_divider(root_dir):
    split = load_split(root_dir)
    top = (root_dir / "circuits" / "busrill.sp").read_text()
    wiring = "\n".join(line for line in (root_dir / "circuits" / "busrill_open.sp")
                       .read_text().splitlines() if not line.startswith("xdiv"))
    with pytest.raises(split.SplitError, match="no xdiv"):
        split.netlist(wiring, top)


def test_static_failed_op_read_as_transient(root_dir, tmp_path):
    # ngspice turns a failed op into a transient plot without an error
    write_static(tmp_path, "worst_at_10ma")
    write_raw(tmp_path / "static_2ma.raw", TRAN,
              [("time", "time"), ("v(vout)", "voltage"), ("v(xdut.n1)", "voltage"),
               ("v(xdut.vg)", "voltage"), ("hr_xtail", "voltage")],
              np.array([[0.0, 1e-9], [0.4, 0.4], [0.4, 0.4], [0.4, 0.4], [0.1, 0.1]]))
    failed(post(root_dir, "static", tmp_path), "static", r"static_2ma\.raw: expected one operating point")
