#!/usr/bin/env python3
# =============================================================================
# make_datasheet.py : curves and figure table of the datasheet
# =============================================================================

import argparse
import csv
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from busrill.loopgain import LoopGainError, phase_margins, probe_return_ratio  # noqa: E402
from busrill.post import PostError  # noqa: E402
from busrill.post.function import enable_edges  # noqa: E402
from busrill.post.static import operating_point  # noqa: E402
from busrill.rawfile import RawFileError, read_plot  # noqa: E402
from busrill.settings import NOMINAL, SETTINGS  # noqa: E402

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES    = {"00": "04", "01": "05", "10": "06"}
LOADS    = ("2ma", "10ma")

RUN_SPEC     = "signoff run signoff/busrill.toml"
RUN_MISMATCH = "make mismatch"
RUN_YIELD    = "make yield"
RUN_NOISE    = "make noise"
GENERATOR    = "doc/make_datasheet.py"

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOISE_COLUMNS  = ["frequency_hz", "whole_v_rthz", "model_v_rthz"]
YIELD_KEYS     = ("draws", "seed", "mean_mv", "sigma_mv", "within_10mv",
                  "bin_edges_mv", "counts", "corner")
LAYOUT_CELLS   = ("pair", "buffer", "divider")

DPI        = 100
FIGSIZE    = (6.4, 4.2)
COLOURS    = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
              "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
SET_COLOUR = {"04": "tab:blue", "05": "tab:green", "06": "tab:red"}


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input paths
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Inputs:
    build: Path

    @property
    def spec(self):
        return self.build / "signoff" / "busrill" / "spec"

    @property
    def values(self):
        return self.spec / "values.csv"

    @property
    def mismatch(self):
        return self.build / "mismatch" / "static" / "spec"

    @property
    def yield_json(self):
        return self.build / "yield" / "yield.json"

    @property
    def noise_csv(self):
        return self.build / "noise" / "noise.csv"


def need_file(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def csv_rows(path, columns):
    """Numbered rows of a CSV file whose header is columns, each of that width."""
    need_file(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [column.strip() for column in rows[0]] != columns:
        found = rows[0] if rows else "nothing"
        raise DatasheetError(f"{path}: header is {found}, expected {columns}")
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields,"
                                 f" expected {len(columns)}")
    return list(enumerate(rows[1:], start=2))


def need_folder(path):
    if not path.is_dir():
        raise DatasheetError(f"{path}: no such folder")
    return path


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text[:40]!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.replace(",", " ").split()[0]


def read_values(path):
    values = []
    for number, fields in csv_rows(path, VALUES_COLUMNS):
        row, where, text, unit, _ = fields
        if not row or not where:
            raise DatasheetError(f"{path}, line {number}: empty row or where field")
        value = finite(text, f"{path}, line {number}")
        values.append(Value(row, where, value, unit))
        if values[-1].corner not in CORNERS:
            raise DatasheetError(f"{path}, line {number}: unknown corner in {where!r}")
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def row_values(values, row, path):
    found = [v for v in values if v.row == row]
    if not found:
        raise DatasheetError(f"{path}: no values of row {row}")
    return found


def worst_corner(values, row, path, lowest):
    found = row_values(values, row, path)
    pick = min if lowest else max
    return pick(found, key=lambda v: v.value).corner


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
def run_folder(inputs, bench, corner):
    return need_folder(inputs.spec / bench / corner)


def view_of(folder):
    """Netlist view of one run, from the cell headers that signoff writes."""
    text = need_file(folder / "cells.spice").read_text()
    extracted = re.findall(r"^\* (\w+), extracted by", text, flags=re.MULTILINE)
    if extracted:
        return "extracted core (" + ", ".join(extracted) + ")"
    return "schematic"


def transient(path, names):
    plot = read_plot(path)
    if plot.is_complex or plot.plotname != "Transient Analysis":
        raise DatasheetError(f"{path}: expected a transient, found plot '{plot.plotname}'")
    time = plot.scale.real
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{path}: time is not increasing")
    return time, [plot[name].real for name in names]


def ac_sweep(path, names):
    plot = read_plot(path)
    if not plot.is_complex or plot.plotname != "AC Analysis":
        raise DatasheetError(f"{path}: expected an AC sweep, found plot '{plot.plotname}'")
    return plot.scale.real, [plot[name] for name in names]


# -----------------------------------------------------------------------------
# Loaders
# -----------------------------------------------------------------------------
def load_step(inputs, values):
    worst = worst_corner(values, "undershoot", inputs.values, lowest=False)
    curves = {}
    for corner in dict.fromkeys(("tt", worst)):
        folder = run_folder(inputs, "step", corner)
        time, (vout, iload) = transient(need_file(folder / "step.raw"), ("vout", "iload"))
        curves[corner] = (time, vout, iload, view_of(folder))
    return curves


def load_psrr(inputs):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(inputs, "psrr", corner)
        freq, (vout, vdd) = ac_sweep(need_file(folder / "psrr_04_closed.raw"), ("vout", "vdd"))
        curves[corner] = (freq, -20 * np.log10(np.abs(vout / vdd)), view_of(folder))
    return curves


def loop_curve(run_v, run_i):
    """Frequency, return ratio and margins of one double-injection pair."""
    freq, ratio = probe_return_ratio(read_plot(run_v), read_plot(run_i))
    return freq, ratio, phase_margins(freq, ratio)


def load_loop(inputs, values):
    worst = worst_corner(values, "phase_margin_main", inputs.values, lowest=True)
    folder = run_folder(inputs, "loop", worst)

    # the case of the worst corner that holds the least margin
    cases = {}
    for setting in SETTINGS:
        for load in LOADS:
            stem = folder / f"loop_main_{setting}_{load}"
            cases[setting, load] = loop_curve(need_file(Path(f"{stem}_v.raw")),
                                              need_file(Path(f"{stem}_i.raw")))
    setting, load = min(cases, key=lambda key: cases[key][2].margin_deg)

    curves = {}
    for corner in dict.fromkeys(("tt", worst)):
        here = run_folder(inputs, "loop", corner)
        stem = here / f"loop_main_{setting}_{load}"
        curves[corner] = loop_curve(need_file(Path(f"{stem}_v.raw")),
                                    need_file(Path(f"{stem}_i.raw"))) + (view_of(here),)
    return setting, load, curves


def load_startup(inputs):
    folder = run_folder(inputs, "function", "tt")
    curves = {}
    for code, setting in CODES.items():
        for load in LOADS:
            path = need_file(folder / f"function_{code}_{load}.raw")
            time, (vout, en) = transient(path, ("vout", "en"))
            try:
                edge = enable_edges(time, en)[0][0]
            except ValueError as error:
                raise DatasheetError(f"{path}: {error}") from None
            curves[setting, load] = (time - edge, vout)
    return curves, view_of(folder)


AT_POINT = re.compile(r"(\w+) temp=(-?[\d.]+) vdd=([\d.]+)")


def load_static(inputs, values):
    """Output error of every at-point of output_error, checked against values.csv."""
    points = {}
    for value in row_values(values, "output_error", inputs.values):
        match = AT_POINT.fullmatch(value.where)
        if not match:
            raise DatasheetError(f"{inputs.values}: output_error where field"
                                 f" {value.where!r} is not 'CORNER temp=T vdd=V'")
        points.setdefault(match.groups(), []).append(value.value)

    errors, view = {}, None
    for (corner, temp, vdd), listed in points.items():
        folder = need_folder(inputs.spec / "static" / f"{corner}_temp_{temp}_vdd_{vdd}")
        view = view or view_of(folder)
        measured = {}
        for load in LOADS:
            path = need_file(folder / f"static_{load}.raw")
            measured[load] = 1e3 * (operating_point(path)[0] - NOMINAL)

        # a build whose raw files and table disagree is stale or mixed
        if not np.allclose(sorted(listed), sorted(measured.values()), rtol=1e-4, atol=1e-4):
            raise DatasheetError(f"{folder}: raw files give {sorted(measured.values())} mV,"
                                 f" values.csv gives {sorted(listed)} mV")
        errors[corner, float(temp), float(vdd)] = measured

    # the plot needs the whole grid, with 1.2 V among the supplies
    corners = {key[0] for key in errors}
    temps = {key[1] for key in errors}
    vdds = {key[2] for key in errors}
    if 1.2 not in vdds or len(errors) != len(corners) * len(temps) * len(vdds):
        raise DatasheetError(f"{inputs.values}: output_error does not cover every corner,"
                             f" temperature and supply, with 1.2 V among them")
    return errors, view


def load_mismatch(inputs):
    folder = need_folder(inputs.mismatch / "static")
    numbers = sorted(int(p.name.rsplit("_", 1)[1])
                     for p in folder.glob("tt_sample_*") if p.name[10:].isdigit())
    if not numbers:
        raise DatasheetError(f"{folder}: no tt_sample_N runs")
    if numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError(f"{folder}: samples are not numbered 1 to {len(numbers)}")

    worst = []
    for number in numbers:
        errors = [1e3 * (operating_point(need_file(folder / f"tt_sample_{number}"
                                                   / f"static_{load}.raw"))[0] - NOMINAL)
                  for load in LOADS]
        worst.append(max(errors, key=abs))
    worst = np.array(worst)
    mean, sigma = float(np.mean(worst)), float(np.std(worst, ddof=1))

    # the same statistic as signoff's own table of this run
    table = inputs.mismatch / "values.csv"
    listed = sorted(v.value for v in read_values(table) if v.row == "output_error_mismatch")
    if len(listed) != 2 or not np.allclose(listed, [mean - 3 * sigma, mean + 3 * sigma],
                                           atol=0.01):
        raise DatasheetError(f"{table}: output_error_mismatch {listed} mV does not match"
                             f" the {len(worst)} samples' mean and 3 sigma")
    return worst, view_of(folder / "tt_sample_1")


def load_yield(inputs):
    path = need_file(inputs.yield_json)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: expected an object")
    missing = [key for key in YIELD_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")

    def number(key, kind=(int, float)):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value):
            raise DatasheetError(f"{path}: {key} is {value!r}")
        return value

    draws, seed = number("draws", int), number("seed", int)
    within = number("within_10mv")
    mean, sigma = number("mean_mv"), number("sigma_mv")
    edges, counts = data["bin_edges_mv"], data["counts"]
    if data["corner"] != "tt":
        raise DatasheetError(f"{path}: corner is {data['corner']!r}, expected 'tt'")
    if draws < 1 or not 0 <= within <= 1 or sigma < 0:
        raise DatasheetError(f"{path}: draws {draws}, within_10mv {within} or"
                             f" sigma_mv {sigma} out of range")
    if not (isinstance(edges, list) and isinstance(counts, list) and len(edges) >= 2
            and len(counts) == len(edges) - 1):
        raise DatasheetError(f"{path}: counts must hold one entry less than bin_edges_mv")
    if not all(isinstance(e, (int, float)) and not isinstance(e, bool) and math.isfinite(e)
               for e in edges) or np.any(np.diff(edges) <= 0):
        raise DatasheetError(f"{path}: bin_edges_mv is not an increasing list of numbers")
    if not all(isinstance(c, int) and not isinstance(c, bool) and c >= 0 for c in counts):
        raise DatasheetError(f"{path}: counts are not non-negative integers")
    if sum(counts) == 0 or sum(counts) > draws:
        raise DatasheetError(f"{path}: counts add up to {sum(counts)} of {draws} draws")
    return dict(draws=draws, seed=seed, within=within, mean=mean, sigma=sigma,
                edges=np.array(edges, dtype=float), counts=np.array(counts, dtype=float))


def load_noise(inputs):
    path = inputs.noise_csv
    table = []
    for number, fields in csv_rows(path, NOISE_COLUMNS):
        table.append([finite(f, f"{path}, line {number}") for f in fields])
    table = np.array(table)
    if len(table) < 2:
        raise DatasheetError(f"{path}: fewer than two frequencies")
    if np.any(table <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequencies must rise and every value be positive")
    return table[:, 0], table[:, 1], table[:, 2]


def load_layout():
    images = {}
    for cell in LAYOUT_CELLS:
        path = need_file(ROOT / "doc" / f"layout_{cell}.png")
        try:
            images[cell] = plt.imread(path)
        except (OSError, ValueError, SyntaxError) as error:
            raise DatasheetError(f"{path}: not a readable PNG ({error})") from None
    return images


# -----------------------------------------------------------------------------
# Figure frame
# -----------------------------------------------------------------------------
def new_figure(rows=1, columns=1, sharex=False, size=FIGSIZE):
    figure, axes = plt.subplots(rows, columns, figsize=size, dpi=DPI, sharex=sharex,
                                squeeze=False)
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def save(figure, path, what, detail, run):
    figure.suptitle(f"{what}\n{detail}", fontsize=8.5)
    figure.text(0.01, 0.01, f"run: {run}", fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A 64-colour palette keeps the layout plot under 60 KB and each curve
    # near 15 KB, with no visible loss at 100 dpi
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    banner = PngInfo()
    banner.add_text("Software", GENERATOR)
    banner.add_text("Description", f"Generated by {GENERATOR} from {run}")
    image.save(path, pnginfo=banner, optimize=True)
    return path


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
def plot_step(curves, path):
    figure, axes = new_figure(2, 1, sharex=True)
    top, bottom = axes[:, 0]
    for corner, (time, vout, iload, _) in curves.items():
        top.plot(1e6 * time, 1e3 * vout, color=COLOURS[corner], linewidth=0.9, label=corner)
        bottom.plot(1e6 * time, 1e3 * iload, color=COLOURS[corner], linewidth=0.9)
    top.set_ylabel("vout (mV)", fontsize=8)
    bottom.set_ylabel("load (mA)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    top.legend(fontsize=7)
    views = sorted({curve[3] for curve in curves.values()})
    corners = " and ".join(curves)
    return save(figure, path, "Load step 2 to 10 to 2 mA, 100 ns edges, 0.4 V",
                f"step bench, {corners}, {', '.join(views)}", RUN_SPEC)


def plot_psrr(curves, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, (freq, psrr, _) in curves.items():
        axis.semilogx(freq, psrr, color=COLOURS[corner], linewidth=0.9, label=corner)
    axis.plot([1e6], [20], marker="x", color="0.3", linestyle="none",
              label="specification, 20 dB at 1 MHz")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.legend(fontsize=7)
    views = sorted({curve[2] for curve in curves.values()})
    return save(figure, path, "Supply rejection, 0.4 V, 10 mA",
                f"psrr bench, every corner, {', '.join(views)}", RUN_SPEC)


def plot_loop(setting, load, curves, path, run=RUN_SPEC):
    figure, axes = new_figure(2, 1, sharex=True)
    gain, phase = axes[:, 0]
    for corner, (freq, ratio, margins, _) in curves.items():
        label = f"{corner}, {margins.margin_deg:.1f} deg at {margins.freq_hz / 1e6:.3g} MHz"
        gain.semilogx(freq, 20 * np.log10(np.abs(ratio)), color=COLOURS[corner],
                      linewidth=0.9, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(ratio))), color=COLOURS[corner],
                       linewidth=0.9)
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=7)
    views = sorted({curve[3] for curve in curves.values()})
    corners = " and ".join(curves)
    return save(figure, path, f"Main loop gain, {SETTINGS[setting]:g} V, {load[:-2]} mA"
                f" (least margin of the worst corner)",
                f"loop bench, {corners}, {', '.join(views)}", run)


def plot_startup(curves, view, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for (setting, load), (time, vout) in curves.items():
        style = "-" if load == "10ma" else "--"
        axis.plot(1e6 * time, vout, style, color=SET_COLOUR[setting], linewidth=0.9,
                  label=f"{SETTINGS[setting]:g} V, {load[:-2]} mA")
    axis.set_xlim(-0.5, 10)
    axis.set_xlabel("time from the enable edge (us)", fontsize=8)
    axis.set_ylabel("vout (V)", fontsize=8)
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    return save(figure, path, "Start-up from enable, each setting at 2 and 10 mA",
                f"function bench, tt, {view}", RUN_SPEC)


def plot_static(errors, view, path):
    figure, axes = new_figure(1, 2)
    by_temp, by_vdd = axes[0]
    corners = list(dict.fromkeys(key[0] for key in errors))
    temps = sorted({key[1] for key in errors})
    vdds = sorted({key[2] for key in errors})
    hot = max(temps)
    for corner in corners:
        for load in LOADS:
            style = "-o" if load == "2ma" else "--s"
            label = f"{corner}, {load[:-2]} mA"
            by_temp.plot(temps, [errors[corner, t, 1.2][load] for t in temps], style,
                         color=COLOURS[corner], markersize=3, linewidth=0.9, label=label)
            by_vdd.plot(vdds, [errors[corner, hot, v][load] for v in vdds], style,
                        color=COLOURS[corner], markersize=3, linewidth=0.9)
    by_temp.set_xlabel("temperature (C), vdd 1.2 V", fontsize=8)
    by_vdd.set_xlabel(f"vdd (V), {hot:g} C", fontsize=8)
    by_temp.set_ylabel("vout less 0.4 V (mV)", fontsize=8)
    by_temp.legend(fontsize=6.5)
    return save(figure, path, "Output error against temperature and supply, 0.4 V",
                f"static bench, {', '.join(corners)}, {view}", RUN_SPEC)


def plot_mismatch(worst, view, model, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    mean, sigma = float(np.mean(worst)), float(np.std(worst, ddof=1))
    step = 0.5
    bins = np.arange(np.floor(worst.min() / step) * step, worst.max() + step, step)
    axis.hist(worst, bins=bins, density=True, color="0.75", edgecolor="0.4", linewidth=0.5,
              label=f"transistors, {len(worst)} samples: mean {mean:.2f} mV,"
                    f" sigma {sigma:.2f} mV")
    widths = np.diff(model["edges"])
    density = model["counts"] / (model["counts"].sum() * widths)
    axis.stairs(density, model["edges"], color="tab:blue", linewidth=1.1,
                label=f"model, {model['draws']} draws (seed {model['seed']}):"
                      f" {100 * model['within']:.2f} % within 10 mV")
    for bound in (-10, 10):
        axis.axvline(bound, color="tab:red", linewidth=0.8)
    axis.set_xlabel("larger output error of 2 and 10 mA (mV)", fontsize=8)
    axis.set_ylabel("density (1/mV)", fontsize=8)
    axis.legend(fontsize=6.5, loc="upper left")
    return save(figure, path, "Output error under mismatch, 0.4 V, tt",
                f"static bench, {view}; model accuracy yield",
                f"{RUN_MISMATCH}; {RUN_YIELD}")


def plot_noise(freq, whole, model, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    axis.loglog(freq, 1e9 * whole, color="black", linewidth=0.9, label="whole circuit")
    axis.loglog(freq, 1e9 * model, "--", color="tab:blue", linewidth=0.9, label="model")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise (nV/rtHz)", fontsize=8)
    axis.legend(fontsize=7)
    return save(figure, path, "Output noise density, 0.4 V, 10 mA",
                "tt, whole circuit (transistors) and model", RUN_NOISE)


def plot_layout(images, path):
    widths = [images[cell].shape[1] / images[cell].shape[0] for cell in LAYOUT_CELLS]
    figure, axes = plt.subplots(1, len(LAYOUT_CELLS), figsize=(9.0, 3.0), dpi=DPI,
                                gridspec_kw={"width_ratios": widths})
    for axis, cell in zip(axes, LAYOUT_CELLS):
        axis.imshow(images[cell], interpolation="antialiased")
        axis.set_title(cell, fontsize=8)
        axis.axis("off")
    return save(figure, path, "Drawn core cells", "pair, buffer and divider, as laid out",
                "make layout (doc/layout_pair.png, doc/layout_buffer.png,"
                " doc/layout_divider.png)")


# -----------------------------------------------------------------------------
# Figure table
# -----------------------------------------------------------------------------
def figure_table(values):
    """Least, typical (tt) and greatest value of every row, with their corners."""
    lines = [f"{'row':26} {'unit':4} {'min':>10} {'at':26} {'typ (tt)':>23}"
             f" {'max':>10} {'at':26} {'n':>3}"]
    for row in dict.fromkeys(v.row for v in values):
        found = [v for v in values if v.row == row]
        least = min(found, key=lambda v: v.value)
        most = max(found, key=lambda v: v.value)
        typical = [v.value for v in found if v.corner == "tt"]
        if not typical:
            typ = "-"
        elif min(typical) == max(typical):
            typ = f"{typical[0]:.4g}"
        else:
            typ = f"{min(typical):.4g} to {max(typical):.4g}"
        lines.append(f"{row:26} {least.unit:4} {least.value:10.4g} {least.where[:26]:26}"
                     f" {typ:>23} {most.value:10.4g} {most.where[:26]:26} {len(found):3d}")
    return lines


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def make(build, out):
    inputs = Inputs(Path(build))

    # every input is read and checked before any plot is written
    values = read_values(inputs.values)
    step = load_step(inputs, values)
    psrr = load_psrr(inputs)
    loop = load_loop(inputs, values)
    startup = load_startup(inputs)
    static = load_static(inputs, values)
    mismatch = load_mismatch(inputs)
    model_yield = load_yield(inputs)
    noise = load_noise(inputs)
    layout = load_layout()

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [
        plot_step(step, out / "load_step.png"),
        plot_psrr(psrr, out / "psrr.png"),
        plot_loop(*loop, out / "loop_gain.png"),
        plot_startup(*startup, out / "startup.png"),
        plot_static(*static, out / "output_error.png"),
        plot_mismatch(*mismatch, model_yield, out / "mismatch.png"),
        plot_noise(*noise, out / "noise.png"),
        plot_layout(layout, out / "layout_core.png"),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet curves of the Busrill regulator")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder to read")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"),
                        help="folder of the PNG files")
    parser.add_argument("--table", action="store_true",
                        help="print min, typ and max of every row of values.csv and stop")
    options = parser.parse_args(arguments)

    try:
        if options.table:
            for line in figure_table(read_values(Inputs(Path(options.build)).values)):
                print(line)
            return 0
        for path in make(options.build, options.out):
            print(f"wrote {path} ({path.stat().st_size // 1024} KB)")
    except (DatasheetError, RawFileError, PostError, LoopGainError) as error:
        print(f"make_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
