# =============================================================================
# test_post.py : bench post scripts on good and broken run folders
# =============================================================================

import shutil

import numpy as np
import pytest

from synthetic import (HEAVY, LEVEL, LIGHT, LOOP_VARIABLES, N1_LEVEL, N1_SWING, ORDERS,
                       PLANTED, SETTING_LEVEL, SETTING_PLANT, STEP_INNER_VARIABLES,
                       VIN_LEVEL, VIN_PEAK, crossings, load_step, planted_step, probe_runs,
                       sweep, two_pole, write_loop, write_raw, write_step,
                       write_step_settings)

import make_cases
from busrill.settings import SETTINGS
from busrill.rawfile import read_plot
from postrun import FIGURE, failed, figures, post

def cut_in_half(path):
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])


OP_VARIABLES = [("v(v-sweep)", "voltage"), ("v(vout)", "voltage")]


def write_op(path, vout):
    """An operating point file as ngspice writes one (a single real point)."""
    return write_raw(path, "Operating Point", OP_VARIABLES, np.array([[0.0], [vout]]))


# vout at each setting and load's operating point, and its error in percent:
# unequal in both directions, so a swapped nominal or sign shows
OP_VOUT = {("04", "2ma"): 0.401, ("04", "10ma"): 0.3988, ("05", "2ma"): 0.5015,
           ("05", "10ma"): 0.4990, ("06", "2ma"): 0.6018, ("06", "10ma"): 0.5976}


def op_pct(setting, load):
    return 100 * (OP_VOUT[setting, load] / SETTINGS[setting] - 1)


# the loop bench's operating point of each loop's AC runs, shifted by loop so
# that a file read for another loop shows
LOOP_SHIFT = {"main": 0.0, "buffer": 0.0003, "miller": -0.0004}


def loop_op_vout(loop, setting, load):
    return OP_VOUT[setting, load] + LOOP_SHIFT[loop]


def write_loop_ops(folder):
    for loop in LOOP_SHIFT:
        for setting, load in OP_VOUT:
            write_op(folder / f"op_{loop}_{setting}_{load}.raw", loop_op_vout(loop, setting, load))


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------
STEP_CASES = [(order, planted, ascii) for order in ORDERS for planted in PLANTED
              for ascii in (False, True)]

SETTING_FIGURES = ["vout_before_s{}_mv", "level_error_mv", "rise_under_s{}_mv",
                   "rise_over_s{}_mv", "fall_over_s{}_mv", "fall_under_s{}_mv"]
NOMINAL_FIGURES = ["vout_before_mv", "vout_before_error_mv", "undershoot_mv", "overshoot_mv",
                   "input_error_peak_mv", "n1_swing_mv"]


def step_names():
    names = []
    for setting in SETTINGS:
        names += [name.format(setting) for name in SETTING_FIGURES]
        if setting == "04":
            names += NOMINAL_FIGURES
    return names


def step_cases(result):
    """Figures printed under each case line of the step post."""
    cases, current = {}, None
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            current = line[5:]
            cases[current] = {}
            continue
        match = FIGURE.fullmatch(line)
        if match:
            cases[current][match.group(1)] = float(match.group(2))
    return cases


@pytest.mark.parametrize("order, planted, ascii", STEP_CASES,
                         ids=[f"{o}-{p}-{'ascii' if a else 'binary'}" for o, p, a in STEP_CASES])
def test_step_figures(root_dir, tmp_path, order, planted, ascii):
    currents = ORDERS[order]
    undershoot_mv, overshoot_mv = PLANTED[planted]
    write_step_settings(tmp_path, currents, undershoot_mv, overshoot_mv, ascii=ascii)

    result = post(root_dir, "step", tmp_path)
    found = figures(result)
    assert [name for name, _ in found] == step_names()
    values = step_cases(result)["s04"]
    assert values["vout_before_mv"] == pytest.approx(1e3 * LEVEL[currents[0]], abs=0.5)
    # 0 mV from 2 mA, -1.5 mV from 10 mA
    assert values["vout_before_error_mv"] == pytest.approx(1e3 * (LEVEL[currents[0]] - 0.4),
                                                           abs=0.01)
    assert values["undershoot_mv"] == pytest.approx(undershoot_mv, abs=0.5)
    assert values["overshoot_mv"] == pytest.approx(overshoot_mv, abs=0.5)


def test_step_each_setting(root_dir, tmp_path):
    # 0.4 V: the rising edge dips 30 mV and rises 9 mV back above its level,
    # the falling edge rises 20 mV and dips 45 mV below its level
    currents = ORDERS["2_10_2"]
    write_step_settings(tmp_path, currents, 30.0, 20.0, rebounds_mv=(9.0, 45.0))
    cases = step_cases(post(root_dir, "step", tmp_path))
    assert list(cases) == ["s04", "s05", "s06"]

    plants = {"04": dict(rise_under=30.0, rise_over=9.0, fall_over=20.0, fall_under=45.0),
              **SETTING_PLANT}
    for setting, plant in plants.items():
        values = cases[f"s{setting}"]
        for name, planted in plant.items():
            assert values[f"{name}_s{setting}_mv"] == pytest.approx(planted, abs=0.01)
        level = SETTING_LEVEL[setting][LIGHT]
        assert values[f"vout_before_s{setting}_mv"] == pytest.approx(1e3 * level, abs=1e-3)
        assert values["level_error_mv"] == pytest.approx(1e3 * (level - SETTINGS[setting]),
                                                         abs=1e-3)

    # the specification's figures stay those of 0.4 V, both edges' worst
    assert cases["s04"]["undershoot_mv"] == pytest.approx(45.0, abs=0.01)
    assert cases["s04"]["overshoot_mv"] == pytest.approx(20.0, abs=0.01)
    assert cases["s06"]["level_error_mv"] == pytest.approx(-0.9, abs=1e-3)


def test_step_worst_of_repeated_edges():
    from busrill.droop import measure_droop
    from busrill.post.step import edge_excursions

    currents = (LIGHT, HEAVY, LIGHT, HEAVY, LIGHT)
    time_s, vout, iload = load_step(currents, (19.0, 31.0, 23.0, 27.0),
                                    [LEVEL[i] for i in currents],
                                    rebounds_mv=(5.0, 12.0, 8.0, 3.0))
    worst = edge_excursions(measure_droop(time_s, vout, iload))
    assert worst[True, "under"] == pytest.approx(23.0, abs=0.01)
    assert worst[True, "over"] == pytest.approx(8.0, abs=0.01)
    assert worst[False, "over"] == pytest.approx(31.0, abs=0.01)
    assert worst[False, "under"] == pytest.approx(12.0, abs=0.01)


# (rising, falling) planted n1 swing and input error peak, each worst on
# either edge; the input error's level before the edge counts in its peak
INNER = {
    "n1_worst_falling": ((120.0, 190.0), (53.0, 20.0)),
    "n1_worst_rising":  ((190.0, 120.0), (20.0, 53.0)),
}


@pytest.mark.parametrize("inner", INNER)
@pytest.mark.parametrize("order", ORDERS)
def test_step_inner_figures(root_dir, tmp_path, order, inner):
    n1_swing, vin_peak = INNER[inner]
    write_step_settings(tmp_path, ORDERS[order], 23.0, 31.0,
                        n1_swing=n1_swing, vin_peak=vin_peak)
    values = dict(figures(post(root_dir, "step", tmp_path)))
    assert values["n1_swing_mv"] == pytest.approx(190.0, abs=0.05)
    # 53 mV below 0.2 mV on a rising load, or 53 mV above -0.1 mV on a falling one
    expected = 52.8 if vin_peak[0] == 53.0 else 52.9
    assert values["input_error_peak_mv"] == pytest.approx(expected, abs=0.05)


def test_step_rebound_and_edge_lines(root_dir, tmp_path):
    # the falling edge rises 20 mV, then dips 45 mV below its level before
    # the edge, more than the rising edge's 30 mV
    currents = ORDERS["2_10_2"]
    write_step_settings(tmp_path, currents, 23.0, 31.0)
    levels = [LEVEL[i] for i in currents]
    time_s, vout, iload = load_step(currents, (30.0, 20.0), levels, rebounds_mv=(None, 45.0))
    vin = load_step(currents, VIN_PEAK, [VIN_LEVEL[i] for i in currents])[1]
    n1 = load_step(currents, N1_SWING, [N1_LEVEL[i] for i in currents])[1]
    write_raw(tmp_path / "step_04.raw", "Transient Analysis", STEP_INNER_VARIABLES,
              np.array([time_s, vout, iload, vin, n1]))

    result = post(root_dir, "step", tmp_path)
    values = step_cases(result)["s04"]
    assert values["undershoot_mv"] == pytest.approx(45.0, abs=0.01)
    assert values["overshoot_mv"] == pytest.approx(20.0, abs=0.01)
    lines = result.stdout.splitlines()
    edges = [line for line in lines[:lines.index("case s05")] if " load " in line]
    assert len(edges) == 2
    # the edge currents are the last and first samples on each level
    assert edges[0].startswith("  rising load 2.8 to 9.2 mA at 20.01 us, 30 mV under and -")
    assert edges[1] == "  falling load 9.2 to 2.8 mA at 40.01 us, 45 mV under and 20 mV over 398.5 mV"


def test_step_level_still_drifting(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["10_2_10"], 23.0, 31.0)
    # 0.5 V, drifting 5 mV/us from the first edge on
    time_s, vout, iload = planted_step(ORDERS["10_2_10"], 23.0, 31.0)
    vout = vout + 0.1 + 5e3 * np.clip(time_s - 20e-6, 0, None)
    vin = 0 * time_s
    write_raw(tmp_path / "step_05.raw", "Transient Analysis", STEP_INNER_VARIABLES,
              np.array([time_s, vout, iload, vin, vin + 0.4]))
    failed(post(root_dir, "step", tmp_path), "step",
           r"step_05\.raw: vout still drifts before the edge at 40")


def test_step_without_inner_nets(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["2_10_2"], 23.0, 31.0)
    time_s, vout, iload = planted_step(ORDERS["2_10_2"], 23.0, 31.0)
    write_raw(tmp_path / "step_04.raw", "Transient Analysis",
              [("time", "time"), ("v(vout)", "voltage"), ("i(iload)", "current")],
              [time_s, vout, iload])
    failed(post(root_dir, "step", tmp_path), "step", r"has no vector 'vin_err'")


def test_step_folder_as_argument(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"])
    values = dict(figures(post(root_dir, "step", arguments=[str(tmp_path)])))
    assert values["undershoot_mv"] == pytest.approx(23, abs=0.5)


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_step_truncated(root_dir, tmp_path, ascii):
    path = write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"],
                               ascii=ascii)
    cut_in_half(path)
    failed(post(root_dir, "step", tmp_path), "step", r"step_04\.raw: truncated")


def test_step_garbled(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"])
    path = tmp_path / "step_06.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: rael"))
    failed(post(root_dir, "step", tmp_path), "step", r"step_06\.raw: unknown flags")


@pytest.mark.parametrize("setting", SETTINGS)
def test_step_missing_setting(root_dir, tmp_path, setting):
    # a run that stopped after one setting never passes on the ones it did run
    write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"])
    (tmp_path / f"step_{setting}.raw").unlink()
    failed(post(root_dir, "step", tmp_path), "step", rf"step_{setting}\.raw is missing")


def test_step_missing(root_dir, tmp_path):
    failed(post(root_dir, "step", tmp_path), "step", r"no step_\*\.raw files")


def test_step_stray_file(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"])
    write_step(tmp_path / "step_07.raw", ORDERS["2_10_2"], 23.0, 31.0)
    failed(post(root_dir, "step", tmp_path), "step", r"step_07\.raw: name is not")


def test_step_without_load_current(root_dir, tmp_path):
    write_step_settings(tmp_path, ORDERS["2_10_2"], *PLANTED["under_23_over_31"])
    time_s = np.linspace(0, 1e-5, 11)
    write_raw(tmp_path / "step_04.raw", "Transient Analysis",
              [("time", "time"), ("v(vout)", "voltage")], [time_s, 0.4 + 0 * time_s])
    failed(post(root_dir, "step", tmp_path), "step", r"has no vector 'iload'")


def test_no_run_folder(root_dir, tmp_path):
    failed(post(root_dir, "step"), "step", r"SIGNOFF_DIR is not set")
    failed(post(root_dir, "step", tmp_path / "absent"), "step", r"absent: no such folder")


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
LOOP_ORDER = ["loop_main_05_2ma", "loop_main_05_10ma", "loop_buffer_05_2ma",
              "loop_miller_05_2ma"]
LOOPS      = ("main", "buffer", "miller")
LOADS      = ("2ma", "10ma")
LOOP_CASES = [f"loop_{loop}_{setting}_{load}" for loop in LOOPS for setting in SETTINGS
              for load in LOADS]


@pytest.fixture
def loop_folder(cases_dir, tmp_path):
    """The bench's full grid of cases: each generated case under its own name,
    and every other case a copy of its loop's 0.5 V, 2 mA case."""
    for case in LOOP_CASES:
        source = case if case in LOOP_ORDER else "_".join(case.split("_")[:2]) + "_05_2ma"
        runs = {}
        for injection in ("v", "i"):
            plot = read_plot(cases_dir / f"{source}_{injection}.raw")
            freq = plot.scale.real
            runs[injection] = {"pa": plot["pa"], "pb": plot["pb"], "ipr": plot["ipr"]}
        _, loop, setting, load = case.split("_")
        write_loop(tmp_path, case, freq, runs, op_vout=loop_op_vout(loop, setting, load))
    write_loop_ops(tmp_path)
    return tmp_path


def case_figures(result):
    """Figures of a loop or psrr post run, by the case line they follow."""
    found = {}
    case = None
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            case = line
            found[case] = []
        elif FIGURE.fullmatch(line):
            assert case is not None, line
            name, value = FIGURE.fullmatch(line).groups()
            found[case].append((name, float(value)))
    return found


def test_loop_figures(root_dir, loop_folder):
    assert sorted(LOOP_ORDER) == sorted(make_cases.LOOPS)
    result = post(root_dir, "loop", loop_folder)
    figures(result)
    found = case_figures(result)

    titles = [f"case {case.split('_')[1]} s{case.split('_')[2]} {case.split('_')[3]}"
              for case in LOOP_CASES]
    op_cases = [(loop, setting, load) for loop in LOOPS for setting in SETTINGS for load in LOADS]
    op_titles = [f"case op {loop} s{setting} {load}" for loop, setting, load in op_cases]
    ratio_titles = [f"case ratios s{setting} {load}" for setting in SETTINGS for load in LOADS]
    assert list(found) == op_titles + titles + ratio_titles
    for title, (loop, setting, load) in zip(op_titles, op_cases):
        (name, value), = found[title]
        assert name == "vout_op_pct"
        expected = 100 * (loop_op_vout(loop, setting, load) / SETTINGS[setting] - 1)
        assert value == pytest.approx(expected, abs=1e-4)
    for title, case in zip(titles, LOOP_CASES):
        _, loop, setting, load = case.split("_")
        assert [name for name, _ in found[title]] == \
            ["vout_op_pct", "vout_op_pct", f"t_dc_{loop}_db", f"pm_{loop}_deg", f"fc_{loop}_mhz"]
        expected = 100 * (loop_op_vout(loop, setting, load) / SETTINGS[setting] - 1)
        assert [value for _, value in found[title][:2]] == pytest.approx([expected] * 2, abs=1e-4)
        found[title] = found[title][2:]

    margins = []
    for case in LOOP_ORDER:
        def response(freq, case=case):
            return make_cases.loop_return_ratio(case, freq)

        (crossing_hz, margin), = crossings(response, sweep(10, 1e10))
        title = titles[LOOP_CASES.index(case)]
        t_dc, pm, fc = (value for _, value in found[title])
        assert t_dc == pytest.approx(20 * np.log10(abs(response(10.0))), abs=0.01)
        assert pm == pytest.approx(margin, abs=1)
        assert fc == pytest.approx(crossing_hz / 1e6, rel=0.02)
        margins.append(pm)
    assert np.ptp(margins) > 40

    # the Miller crossover over the main one and over the buffer's
    crossover = {}
    for title, case in zip(titles, LOOP_CASES):
        _, loop, setting, load = case.split("_")
        crossover[loop, setting, load] = found[title][2][1]
    for title, (setting, load) in zip(ratio_titles, [(s, l) for s in SETTINGS for l in LOADS]):
        (p2_name, p2_over_fc), (fm_name, fm_over_fb) = found[title]
        assert (p2_name, fm_name) == ("p2_over_fc", "fm_over_fb")
        miller = crossover["miller", setting, load]
        assert p2_over_fc == pytest.approx(miller / crossover["main", setting, load], rel=1e-3)
        assert fm_over_fb == pytest.approx(miller / crossover["buffer", setting, load], rel=1e-3)

    # the worst case of each ratio, named
    ratios = {title: dict(found[title]) for title in ratio_titles}
    p2_title = min(ratios, key=lambda title: ratios[title]["p2_over_fc"])
    fm_title = max(ratios, key=lambda title: ratios[title]["fm_over_fb"])
    worst, = [line for line in result.stdout.splitlines() if line.startswith("worst ")]
    assert worst == (f"worst p2_over_fc {ratios[p2_title]['p2_over_fc']:.4g} at {p2_title[12:]},"
                     f" fm_over_fb {ratios[fm_title]['fm_over_fb']:.4g} at {fm_title[12:]}")


def test_loop_synthetic_two_pole(root_dir, tmp_path):
    freq = sweep()
    gain, pole1, pole2 = 1e4, 2 * np.pi * 1e3, 2 * np.pi * 2.9e6
    target = two_pole(2 * np.pi * freq, gain, pole1, pole2)
    yaa, ybb, yba = 40e-6 + 0 * freq, 5e-6 + 0 * freq, 15e-6 + 0 * freq
    runs = probe_runs(yaa, target * (yaa + ybb) - yba, yba, ybb)
    for case in LOOP_CASES:
        _, loop, setting, load = case.split("_")
        write_loop(tmp_path, case, freq, runs, op_vout=loop_op_vout(loop, setting, load))
    write_loop_ops(tmp_path)

    (crossing_hz, margin), = crossings(lambda f: two_pole(2 * np.pi * f, gain, pole1, pole2),
                                       freq)
    values = dict(figures(post(root_dir, "loop", tmp_path)))
    for loop in ("main", "buffer", "miller"):
        assert values[f"t_dc_{loop}_db"] == pytest.approx(80, abs=0.01)
        assert values[f"pm_{loop}_deg"] == pytest.approx(margin, abs=1)
        assert values[f"fc_{loop}_mhz"] == pytest.approx(crossing_hz / 1e6, rel=0.02)


def test_loop_inverted_probe(root_dir, loop_folder):
    # -T of a good loop in one case fails the whole run, naming the case
    freq = sweep()
    target = -two_pole(2 * np.pi * freq, 1e3, 2 * np.pi * 1e3, 2 * np.pi * 1.9e6)
    yaa, ybb = 40e-6 + 0 * freq, 5e-6 + 0 * freq
    write_loop(loop_folder, "loop_main_06_10ma", freq,
               probe_runs(yaa, target * (yaa + ybb), 0 * freq, ybb),
               op_vout=loop_op_vout("main", "06", "10ma"))
    failed(post(root_dir, "loop", loop_folder), "loop",
           r"case main s06 10ma: T is 60\.0 dB at 180 degrees .* inverted loop or probe")


def test_loop_truncated(root_dir, loop_folder):
    cut_in_half(loop_folder / "loop_buffer_05_2ma_i.raw")
    failed(post(root_dir, "loop", loop_folder), "loop",
           r"loop_buffer_05_2ma_i\.raw: truncated binary data")


def test_loop_garbled(root_dir, loop_folder):
    path = loop_folder / "loop_main_05_10ma_v.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 5", b"No. Variables: five"))
    failed(post(root_dir, "loop", loop_folder), "loop",
           r"loop_main_05_10ma_v\.raw: garbled header")


def test_loop_missing_run(root_dir, loop_folder):
    (loop_folder / "loop_miller_05_2ma_i.raw").unlink()
    failed(post(root_dir, "loop", loop_folder), "loop", r"loop_miller_05_2ma_i\.raw is missing")


def test_loop_missing_loop(root_dir, loop_folder):
    for path in loop_folder.glob("loop_buffer_*.raw"):
        path.unlink()
    failed(post(root_dir, "loop", loop_folder), "loop", r"loop_buffer_04_2ma_v\.raw is missing")


def test_loop_empty_folder(root_dir, tmp_path):
    failed(post(root_dir, "loop", tmp_path), "loop", r"no loop_\*\.raw files")


def test_loop_missing_operating_point(root_dir, loop_folder):
    # a loop whose operating point was never written must not pass
    (loop_folder / "op_miller_06_10ma.raw").unlink()
    failed(post(root_dir, "loop", loop_folder), "loop", r"op_miller_06_10ma\.raw is missing")


def test_loop_operating_point_of_one_loop_only(root_dir, loop_folder):
    # the former one op per setting and load no longer stands for all three loops
    for path in loop_folder.glob("op_*.raw"):
        path.unlink()
    for setting, load in OP_VOUT:
        write_op(loop_folder / f"op_{setting}_{load}.raw", OP_VOUT[setting, load])
    failed(post(root_dir, "loop", loop_folder), "loop", r"op_04_10ma\.raw: name is not")


def test_loop_operating_point_garbled(root_dir, loop_folder):
    path = loop_folder / "op_buffer_04_2ma.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Points: one"))
    failed(post(root_dir, "loop", loop_folder), "loop", r"op_buffer_04_2ma\.raw: garbled header")


def test_loop_operating_point_is_a_sweep(root_dir, loop_folder):
    write_raw(loop_folder / "op_main_05_2ma.raw", "DC transfer characteristic", OP_VARIABLES,
              np.array([[0.0, 1.0], [0.5, 0.5]]))
    failed(post(root_dir, "loop", loop_folder), "loop",
           r"op_main_05_2ma\.raw: expected one operating point")


def test_loop_operating_point_fell_back_to_a_transient(root_dir, loop_folder):
    write_raw(loop_folder / "op_buffer_06_2ma.raw", "Transient Analysis",
              [("time", "time"), ("v(vout)", "voltage")], np.array([[0.0, 1e-9], [0.6, 0.6]]))
    failed(post(root_dir, "loop", loop_folder), "loop",
           r"op_buffer_06_2ma\.raw: expected one operating point, found plot 'Transient Analysis'")


def test_loop_swapped_runs(root_dir, loop_folder):
    run_v = loop_folder / "loop_main_05_2ma_v.raw"
    run_i = loop_folder / "loop_main_05_2ma_i.raw"
    held = run_v.read_bytes()
    run_v.write_bytes(run_i.read_bytes())
    run_i.write_bytes(held)
    failed(post(root_dir, "loop", loop_folder), "loop", r"not the voltage-injection run")


def test_loop_misnamed_file(root_dir, loop_folder):
    shutil.copy(loop_folder / "loop_main_05_2ma_v.raw", loop_folder / "loop_main_07_2ma_v.raw")
    failed(post(root_dir, "loop", loop_folder), "loop", r"loop_main_07_2ma_v\.raw: name is not")


# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------
PSRR_SETTINGS = {
    #         closed scale  open scale
    "04":    (0.003,        0.8),
    "05":    (0.005,        0.6),
    "06":    (0.01,         0.5),
}

SUPPLY_VARIABLES = [("frequency", "frequency"), ("v(vout)", "voltage"), ("v(vdd)", "voltage")]
BUFFER_VARIABLES = [("frequency", "frequency"), ("v(vg)", "voltage"), ("v(vdd)", "voltage")]
MILLER_VARIABLES = BUFFER_VARIABLES + [("v(vout)", "voltage")]
PASS_VARIABLES   = OP_VARIABLES + [("pass_gm", "notype"), ("pass_gds", "notype")]

# t_b and G_M / gm at 1 MHz as (magnitude, degrees), and the pass device's
# gm and gds in S, unequal at each setting. The 0.6 V t_b crosses 180 degrees
# between the start of its sweep and 1 MHz, so it reads wrapped.
TB          = {"04": (0.45, 93.0), "05": (0.95, 123.0), "06": (1.3, -175.0)}
GMILLER     = {"04": (2.4, -8.0), "05": (1.7, 12.0), "06": (0.9, 3.0)}
PASS_GM_GDS = {"04": (0.21, 0.0123), "05": (0.18, 0.0094), "06": (0.15, 0.0071)}


def closed_gain(freq, scale):
    s = 1j * np.asarray(freq)
    return scale * (1 + s / 1e5) / (1 + s / 1e8)


def open_gain(freq, scale):
    return scale / (1 + 1j * np.asarray(freq) / 3e6)


def at_one_mhz(freq, magnitude, degrees, slope_db=-6.0, slope_deg=10.0):
    """A response of the given value at 1 MHz whose dB and phase are linear in log f."""
    decades = np.log10(np.asarray(freq) / 1e6)
    return (magnitude * 10 ** (slope_db * decades / 20)
            * np.exp(1j * np.radians(degrees + slope_deg * decades)))


# vout at each sweep's own operating point, apart from the op run's and from
# each other, so a sweep read for another shows
SWEEP_SHIFT = {"closed": 0.0001, "open": -0.0002, "buffer": 0.0003, "miller": -0.0001,
               "v": 0.0002, "i": -0.0003}


def sweep_vout(setting, name):
    return OP_VOUT[setting, "10ma"] + SWEEP_SHIFT[name]


def with_op_vout(variables, data, vout):
    """An AC run's variables and data with the bench's op_vout vector added."""
    return variables + [("op_vout", "voltage")], np.vstack([data, vout + 0 * data[0]])


def write_pass_op(path, vout, gm, gds):
    return write_raw(path, "Operating Point", PASS_VARIABLES,
                     np.array([[0.0], [vout], [gm], [gds]]))


def write_buffer_run(path, freq, setting, vdd=0.5):
    tb = at_one_mhz(freq, *TB[setting])
    write_raw(path, "AC Analysis", *with_op_vout(
        BUFFER_VARIABLES, np.array([freq + 0j, tb * vdd, vdd + 0 * freq + 0j]),
        sweep_vout(setting, "buffer")))


def write_miller_run(path, freq, setting, vdd=0.0):
    # vout of an injected current, with no bearing on the ratio
    vout = at_one_mhz(freq, 0.037, 20.0, slope_db=-20.0, slope_deg=-30.0)
    vg = at_one_mhz(freq, *GMILLER[setting], slope_db=3.0, slope_deg=-5.0) * vout
    write_raw(path, "AC Analysis", *with_op_vout(
        MILLER_VARIABLES, np.array([freq + 0j, vg, vdd + 0 * freq + 0j, vout]),
        sweep_vout(setting, "miller")))


def psrr_folder(folder):
    freq = sweep(10, 1e10)
    # 130 kHz to 9.1 MHz, so 1 MHz falls between two points
    near = sweep(1.3e5, 9.1e6, per_decade=20)
    vdd = 0.5 + 0 * freq
    two_pole_args = (1e3, 2 * np.pi * 1e3, 2 * np.pi * 1.9e6)
    target = two_pole(2 * np.pi * freq, *two_pole_args)
    yaa, ybb = 40e-6 + 0 * freq, 5e-6 + 0 * freq
    runs = probe_runs(yaa, target * (yaa + ybb), 0 * freq, ybb)

    for setting, (closed, opened) in PSRR_SETTINGS.items():
        write_raw(folder / f"psrr_{setting}_closed.raw", "AC Analysis", *with_op_vout(
            SUPPLY_VARIABLES, np.array([freq + 0j, closed_gain(freq, closed) * vdd, vdd + 0j]),
            sweep_vout(setting, "closed")))
        write_raw(folder / f"psrr_{setting}_open.raw", "AC Analysis", *with_op_vout(
            SUPPLY_VARIABLES, np.array([freq + 0j, open_gain(freq, opened) * vdd, vdd + 0j]),
            sweep_vout(setting, "open")))
        write_buffer_run(folder / f"psrr_{setting}_buffer.raw", near, setting)
        write_miller_run(folder / f"psrr_{setting}_miller.raw", near, setting)
        write_pass_op(folder / f"psrr_{setting}_op.raw", OP_VOUT[setting, "10ma"],
                      *PASS_GM_GDS[setting])
        write_psrr_probe(folder, setting, freq, runs)
    return two_pole_args


def write_psrr_probe(folder, setting, freq, runs):
    for name in ("v", "i"):
        data = np.array([freq + 0j, runs[name]["pa"], runs[name]["pb"], runs[name]["ipr"]])
        write_raw(folder / f"psrr_{setting}_{name}.raw", "AC Analysis",
                  *with_op_vout(LOOP_VARIABLES, data, sweep_vout(setting, name)))


PSRR_SWEEPS = ("closed", "open", "buffer", "miller", "v", "i")
PSRR_NAMES = ["vout_op_pct"] * 7 + ["psrr_1mhz_db", "t_1mhz_db", "one_plus_t_1mhz_db", "as_1mhz_db",
              "as_margin_db", "as_estimate_db", "tb_1mhz",
              "tb_1mhz_deg", "gmiller_over_gm_1mhz", "gmiller_over_gm_1mhz_deg",
              "pass_one_plus_gds_over_gm"]


def test_psrr_figures(root_dir, tmp_path):
    two_pole_args = psrr_folder(tmp_path)
    result = post(root_dir, "psrr", tmp_path)
    figures(result)
    cases = case_figures(result)
    assert list(cases) == ["case s04", "case s05", "case s06"]

    loop_db = 20 * np.log10(abs(two_pole(2 * np.pi * 1e6, *two_pole_args)))
    for setting, (closed, opened) in PSRR_SETTINGS.items():
        found = cases[f"case s{setting}"]
        assert [name for name, _ in found] == PSRR_NAMES
        points = [value for _, value in found[:7]]
        expected = [op_pct(setting, "10ma")] + [
            100 * (sweep_vout(setting, name) / SETTINGS[setting] - 1) for name in PSRR_SWEEPS]
        assert points == pytest.approx(expected, abs=1e-4)
        values = dict(found[7:])
        assert values["psrr_1mhz_db"] == pytest.approx(
            -20 * np.log10(abs(closed_gain(1e6, closed))), abs=0.05)
        assert values["t_1mhz_db"] == pytest.approx(loop_db, abs=0.05)
        supply_db = 20 * np.log10(abs(open_gain(1e6, opened)))
        return_db = 20 * np.log10(abs(1 + two_pole(2 * np.pi * 1e6, *two_pole_args)))
        assert values["as_1mhz_db"] == pytest.approx(supply_db, abs=0.05)
        assert values["one_plus_t_1mhz_db"] == pytest.approx(return_db, abs=0.05)
        assert values["as_margin_db"] == pytest.approx(return_db - 22 - supply_db, abs=0.1)

        gm, gds = PASS_GM_GDS[setting]
        tb = TB[setting][0] * np.exp(1j * np.radians(TB[setting][1]))
        miller = GMILLER[setting][0] * np.exp(1j * np.radians(GMILLER[setting][1]))
        estimate = abs((1 + gds / gm - tb) / (miller + gds / gm))
        assert values["as_estimate_db"] == pytest.approx(20 * np.log10(estimate), abs=0.01)
        assert values["tb_1mhz"] == pytest.approx(TB[setting][0], rel=1e-4)
        assert values["tb_1mhz_deg"] == pytest.approx(TB[setting][1], abs=0.01)
        assert values["gmiller_over_gm_1mhz"] == pytest.approx(GMILLER[setting][0], rel=1e-4)
        assert values["gmiller_over_gm_1mhz_deg"] == pytest.approx(GMILLER[setting][1], abs=0.01)
        gm, gds = PASS_GM_GDS[setting]
        assert values["pass_one_plus_gds_over_gm"] == pytest.approx(1 + gds / gm, abs=1e-5)


def test_psrr_truncated(root_dir, tmp_path):
    psrr_folder(tmp_path)
    cut_in_half(tmp_path / "psrr_06_closed.raw")
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_06_closed\.raw: truncated")


@pytest.mark.parametrize("name", ["psrr_04_open", "psrr_05_buffer", "psrr_06_miller"])
def test_psrr_missing_run(root_dir, tmp_path, name):
    psrr_folder(tmp_path)
    (tmp_path / f"{name}.raw").unlink()
    failed(post(root_dir, "psrr", tmp_path), "psrr", rf"{name}\.raw is missing")


@pytest.mark.parametrize("name", ["psrr_04_buffer", "psrr_05_miller", "psrr_06_op"])
def test_psrr_garbled(root_dir, tmp_path, name):
    psrr_folder(tmp_path)
    path = tmp_path / f"{name}.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: ", b"Flags: x", 1))
    failed(post(root_dir, "psrr", tmp_path), "psrr", rf"{name}\.raw: unknown flags")


def test_psrr_missing_setting(root_dir, tmp_path):
    # A bench that stopped after two settings must not pass on those two
    psrr_folder(tmp_path)
    for path in tmp_path.glob("psrr_06_*.raw"):
        path.unlink()
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_06_op\.raw is missing")


def test_psrr_missing_operating_point(root_dir, tmp_path):
    psrr_folder(tmp_path)
    (tmp_path / "psrr_05_op.raw").unlink()
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_05_op\.raw is missing")


def test_psrr_swapped_buffer_and_miller(root_dir, tmp_path):
    psrr_folder(tmp_path)
    buffer, miller = tmp_path / "psrr_05_buffer.raw", tmp_path / "psrr_05_miller.raw"
    held = buffer.read_bytes()
    buffer.write_bytes(miller.read_bytes())
    miller.write_bytes(held)
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_05_buffer\.raw: vdd is zero")


def test_psrr_miller_run_with_ripple(root_dir, tmp_path):
    psrr_folder(tmp_path)
    write_miller_run(tmp_path / "psrr_04_miller.raw", sweep(1e5, 1e7), "04", vdd=1.0)
    failed(post(root_dir, "psrr", tmp_path), "psrr",
           r"psrr_04_miller\.raw: vdd moves, so this is not the quiet-supply run")


@pytest.mark.parametrize("setting, variables, stop, message", [
    ("06", SUPPLY_VARIABLES, 1e7, r"psrr_06_buffer\.raw: .*has no vector 'vg'"),
    ("04", BUFFER_VARIABLES, 8e5, r"psrr_04_buffer\.raw: 1e\+06 Hz is outside"),
])
def test_psrr_buffer_run_unreadable(root_dir, tmp_path, setting, variables, stop, message):
    # a buffer run without vg, and one whose sweep stops short of 1 MHz
    psrr_folder(tmp_path)
    freq = sweep(1e5, stop)
    write_raw(tmp_path / f"psrr_{setting}_buffer.raw", "AC Analysis", variables,
              np.array([freq + 0j, 0.2 + 0j * freq, 0.5 + 0j * freq]))
    failed(post(root_dir, "psrr", tmp_path), "psrr", message)


def test_psrr_operating_point_without_pass_terms(root_dir, tmp_path):
    # an op whose @n...[gm] read failed writes vout alone
    psrr_folder(tmp_path)
    write_op(tmp_path / "psrr_06_op.raw", OP_VOUT["06", "10ma"])
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_06_op\.raw: .*has no vector 'pass_gm'")


def test_psrr_pass_terms_not_positive(root_dir, tmp_path):
    psrr_folder(tmp_path)
    write_pass_op(tmp_path / "psrr_05_op.raw", OP_VOUT["05", "10ma"], -0.18, 0.0094)
    failed(post(root_dir, "psrr", tmp_path), "psrr",
           r"psrr_05_op\.raw: pass device gm \(-0\.18 S\) and gds \(0\.0094 S\) are not both")


def test_psrr_operating_point_is_a_sweep(root_dir, tmp_path):
    psrr_folder(tmp_path)
    write_raw(tmp_path / "psrr_04_op.raw", "Transient Analysis",
              [("time", "time"), ("v(vout)", "voltage"), ("pass_gm", "notype"),
               ("pass_gds", "notype")],
              np.array([[0.0, 1e-9], [0.4, 0.4], [0.21, 0.21], [0.0123, 0.0123]]))
    failed(post(root_dir, "psrr", tmp_path), "psrr", r"psrr_04_op\.raw: expected one operating point")


def test_psrr_sweep_without_its_operating_point(root_dir, tmp_path):
    psrr_folder(tmp_path)
    freq = sweep(10, 1e10)
    write_raw(tmp_path / "psrr_05_open.raw", "AC Analysis", SUPPLY_VARIABLES,
              np.array([freq + 0j, open_gain(freq, 0.6) * 0.5, 0.5 + 0 * freq + 0j]))
    failed(post(root_dir, "psrr", tmp_path), "psrr",
           r"psrr_05_open\.raw: no op_vout, so the sweep's operating point is not known")


def test_psrr_sweep_at_a_second_operating_point(root_dir, tmp_path):
    # the open-loop sweep of 0.6 V solved the point with vout near 1 V, which
    # its own figure shows while the op run reads a regulating one
    psrr_folder(tmp_path)
    freq = sweep(10, 1e10)
    write_raw(tmp_path / "psrr_06_open.raw", "AC Analysis", *with_op_vout(
        SUPPLY_VARIABLES, np.array([freq + 0j, open_gain(freq, 0.5) * 0.5, 0.5 + 0 * freq + 0j]),
        0.996))
    found = case_figures(post(root_dir, "psrr", tmp_path))["case s06"]
    assert found[0][1] == pytest.approx(op_pct("06", "10ma"), abs=1e-4)
    assert found[2] == ("vout_op_pct", pytest.approx(66.0, abs=1e-3))
