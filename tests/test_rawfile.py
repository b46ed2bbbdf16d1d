# =============================================================================
# test_rawfile.py : ngspice raw reader on good, cut and garbled files
# =============================================================================

import re

import numpy as np
import pytest

from busrill.rawfile import RawFileError, read_plot, read_plots
from synthetic import write_raw

import make_cases

RC_FILES = list(make_cases.RC_RUNS)
BINARY   = [name for name in RC_FILES if name.endswith("binary")]
ASCII    = [name for name in RC_FILES if name.endswith("ascii")]


def refused(path, pattern):
    with pytest.raises(RawFileError) as caught:
        read_plot(path)
    text = str(caught.value)
    assert text.startswith(f"{path}: ")
    assert re.search(pattern, text), text
    return text


# -----------------------------------------------------------------------------
# Files written by ngspice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["rc_ac_binary", "rc_ac_ascii"])
def test_ngspice_ac(cases_dir, name):
    plot = read_plot(cases_dir / f"{name}.raw")
    assert plot.is_complex
    assert plot.plotname == "AC Analysis"
    assert plot.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert plot.points == 51
    assert "generated" in plot.title

    freq = plot.scale.real
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8)
    assert np.all(plot.scale.imag == 0)
    assert np.allclose(plot["in"], 1)
    assert np.allclose(plot["out"], make_cases.rc_response(freq), rtol=1e-9, atol=0)

    # i(v1) flows into the + node of v1, so it is the charging current negated
    current = (plot["out"] - plot["in"]) / make_cases.RC_R
    assert np.allclose(plot["i(v1)"], current, rtol=1e-6, atol=1e-15)


@pytest.mark.parametrize("name", ["rc_tran_binary", "rc_tran_ascii"])
def test_ngspice_tran(cases_dir, name):
    plot = read_plot(cases_dir / f"{name}.raw")
    assert not plot.is_complex
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]

    time_s = plot.scale
    assert time_s[0] == 0 and time_s[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time_s) > 0)
    tau = make_cases.RC_R * make_cases.RC_C
    charge = 1 - np.exp(-np.maximum(time_s - 0.5e-9, 0) / tau)
    assert np.max(np.abs(plot["v(out)"] - charge)) < 1e-3
    assert plot["out"][-1] == pytest.approx(1 - np.exp(-5), abs=1e-3)


@pytest.mark.parametrize("analysis", ["ac", "tran"])
def test_binary_and_ascii_agree(cases_dir, analysis):
    binary = read_plot(cases_dir / f"rc_{analysis}_binary.raw")
    ascii = read_plot(cases_dir / f"rc_{analysis}_ascii.raw")
    assert binary.names == ascii.names
    assert np.allclose(binary.data, ascii.data, rtol=1e-14, atol=1e-300)


def test_vector_names(cases_dir):
    plot = read_plot(cases_dir / "rc_ac_binary.raw")
    assert np.array_equal(plot["out"], plot.data[2])
    assert np.array_equal(plot["v(out)"], plot.data[2])
    assert np.array_equal(plot["V(OUT)"], plot.data[2])
    assert np.array_equal(plot["i(v1)"], plot["v1#branch"])
    assert "out" in plot and "nowhere" not in plot
    with pytest.raises(RawFileError, match="has no vector 'nowhere'"):
        plot.vector("nowhere")


# -----------------------------------------------------------------------------
# Files written here
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
@pytest.mark.parametrize("kind", ["real", "complex"])
def test_written_round_trip(tmp_path, kind, ascii):
    rng = np.random.default_rng(7)
    points = 37
    scale = np.linspace(1.0, 2.0, points)
    values = rng.normal(size=(2, points))
    if kind == "complex":
        values = values + 1j * rng.normal(size=(2, points))
    data = np.vstack([scale + 0 * values[0], values])
    variables = [("frequency", "frequency"), ("v(x)", "voltage"), ("i(y)", "current")]

    path = write_raw(tmp_path / "round.raw", "AC Analysis", variables, data, ascii=ascii)
    plot = read_plot(path)
    assert plot.flags == kind
    assert plot.names == ["frequency", "v(x)", "i(y)"]
    assert np.allclose(plot.data, data, rtol=1e-14, atol=0)


def test_several_plots(cases_dir, tmp_path):
    blob = (cases_dir / "rc_ac_binary.raw").read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(blob + (cases_dir / "rc_tran_binary.raw").read_bytes())

    plots = read_plots(path)
    assert [p.plotname for p in plots] == ["AC Analysis", "Transient Analysis"]
    refused(path, "holds 2 plots, expected exactly one")


# -----------------------------------------------------------------------------
# Truncated files
# -----------------------------------------------------------------------------
def data_start(blob):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in blob:
            return blob.index(marker) + len(marker)
    raise AssertionError("no data marker")


def cut_in_header(blob):
    return blob[:blob.index(b"No. Points:") + 6], r"truncated file: last line ends"


def cut_after_variables_line(blob):
    end = blob.index(b"Variables:\n") + len(b"Variables:\n")
    return blob[:end], r"truncated file: ends before variable 0"


def cut_after_marker(blob):
    if b"Binary:" in blob:
        return blob[:data_start(blob)], r"truncated binary data: 0 of \d+ bytes"
    return blob[:data_start(blob)], r"truncated ASCII data: 0 of \d+ points"


def cut_mid_data(blob):
    start = data_start(blob)
    return blob[:start + (len(blob) - start) // 2], r"truncated"


def cut_last_value(blob):
    if b"Binary:" in blob:
        return blob[:-3], r"truncated binary data: (\d+) of (?!\1)\d+ bytes"
    return blob.rstrip()[:-4], r"truncated file: last line ends without a newline in data"


def cut_last_line(blob):
    if b"Binary:" in blob:
        return blob[:-8], r"truncated binary data"
    body = blob.rstrip()
    points = int(re.search(rb"No. Points: (\d+)", blob).group(1))
    return body[:body.rindex(b"\n") + 1], rf"truncated ASCII data: {points - 1} of {points} points"


CUTS = [cut_in_header, cut_after_variables_line, cut_after_marker, cut_mid_data,
        cut_last_value, cut_last_line]


@pytest.mark.parametrize("cut", CUTS, ids=[c.__name__ for c in CUTS])
@pytest.mark.parametrize("name", RC_FILES)
def test_truncated(cases_dir, tmp_path, name, cut):
    blob, pattern = cut((cases_dir / f"{name}.raw").read_bytes())
    path = tmp_path / f"{name}.raw"
    path.write_bytes(blob)
    refused(path, pattern)


# -----------------------------------------------------------------------------
# Garbled files
# -----------------------------------------------------------------------------
def garble_title(blob):
    return blob.replace(b"Title:", b"Tilte:", 1), r"garbled header: plot 1 does not start"


def garble_flags(blob):
    return (blob.replace(b"Flags: real", b"Flags: rael").replace(b"Flags: complex", b"Flags: cmplx"),
            r"unknown flags")


def garble_count(blob):
    return re.sub(rb"No. Points: (\d)", rb"No. Points: \1G", blob, count=1), r"is not a count"


def garble_variable(blob):
    return blob.replace(b"\t2\tv(out)", b"\t7\tv(out)", 1), r"garbled variable line"


def garble_marker(blob):
    return (blob.replace(b"Binary:", b"Bimary:", 1).replace(b"Values:", b"Valuse:", 1),
            r"no 'Binary:' or 'Values:' line")


def garble_tail(blob):
    return blob + b"\xff\xfe\x00\x01\n", r"garbled file: non-text bytes"


def garble_binary_value(blob):
    # overwrite v(out) of point 3 (the real part where complex) with NaN bytes
    width = 16 if b"Flags: complex" in blob else 8
    offset = data_start(blob) + width * (4 * 3 + 2)
    return (blob[:offset] + b"\xff" * 8 + blob[offset + 8:],
            r"NaN or infinite value in vector 'v\(out\)'")


def garble_ascii_value(blob):
    start = data_start(blob)
    at = blob.index(b"e", start + 20)
    return blob[:at] + b"x" + blob[at + 1:], r"garbled value '.*x.*' at point"


def garble_ascii_label(blob):
    return blob.replace(b"\n 1\t", b"\n 7\t", 1), r"point 1 is labelled '7'"


def garble_ascii_extra(blob):
    return blob.replace(b"\n\n 2\t", b"\t0.5\n\n 2\t", 1), r"garbled ASCII data at point 1"


def garble_ascii_pair(blob):
    start = data_start(blob)
    at = blob.index(b",", start)
    return blob[:at] + b";" + blob[at + 1:], r"garbled (complex )?value"


COMMON = [garble_title, garble_flags, garble_count, garble_variable, garble_marker, garble_tail]
GARBLES = ([(name, g) for name in RC_FILES for g in COMMON]
           + [(name, garble_binary_value) for name in BINARY]
           + [(name, g) for name in ASCII
              for g in (garble_ascii_value, garble_ascii_label, garble_ascii_extra)]
           + [("rc_ac_ascii", garble_ascii_pair)])


@pytest.mark.parametrize("name, garble", GARBLES,
                         ids=[f"{name}-{g.__name__}" for name, g in GARBLES])
def test_garbled(cases_dir, tmp_path, name, garble):
    source = (cases_dir / f"{name}.raw").read_bytes()
    blob, pattern = garble(source)
    assert blob != source
    path = tmp_path / f"{name}.raw"
    path.write_bytes(blob)
    refused(path, pattern)


def test_complex_pair_is_named(cases_dir, tmp_path):
    blob, _ = garble_ascii_pair((cases_dir / "rc_ac_ascii.raw").read_bytes())
    path = tmp_path / "pair.raw"
    path.write_bytes(blob)
    refused(path, r"garbled complex value '.*;.*' at point 0")


# -----------------------------------------------------------------------------
# Missing and empty files
# -----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.raw", r"no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    refused(path, r"empty file")


def test_folder_instead_of_file(tmp_path):
    refused(tmp_path, r"cannot read")


def test_zero_points(cases_dir, tmp_path):
    blob = (cases_dir / "rc_ac_binary.raw").read_bytes()
    path = tmp_path / "zero.raw"
    path.write_bytes(re.sub(rb"No. Points: \d+", b"No. Points: 0", blob, count=1))
    refused(path, r"has zero points")
