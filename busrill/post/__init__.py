# =============================================================================
# __init__.py : shared frame of the bench post scripts
# =============================================================================

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np


class PostError(Exception):
    pass


def figure(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise PostError(f"figure {name} is not finite")
    text = np.format_float_positional(value, precision=6, unique=False,
                                      fractional=False, trim="-")
    return f"{name} = {text}"


def collect(folder, form, axes):
    """Map every key of the grid spanned by axes to its raw file.

    form names a file from its key, one {} per axis, as in "psrr_{}_{}.raw",
    and axes gives each axis's values in the order the key takes. A file under
    the bench's prefix with another name, or any file of the grid that is
    missing, is an error, so a bench that stopped part way never passes on
    the cases it did run.
    """
    parts = form.split("{}")
    if len(parts) != len(axes) + 1:
        raise ValueError(f"{form}: expected {len(axes)} fields")
    pattern = re.escape(parts[0])
    for axis, part in zip(axes, parts[1:]):
        pattern += "(" + "|".join(re.escape(value) for value in axis) + ")" + re.escape(part)
    pattern = re.compile(pattern)

    prefix = parts[0]
    found = {}
    for path in sorted(folder.glob(f"{prefix}*.raw")):
        match = pattern.fullmatch(path.name)
        if not match:
            shape = form.format(*("<" + "|".join(axis) + ">" for axis in axes))
            raise PostError(f"{path}: name is not {shape}")
        found[match.groups()] = path

    if not found:
        raise PostError(f"{folder}: no {prefix}*.raw files")
    grid = list(itertools.product(*axes))
    for key in grid:
        if key not in found:
            raise PostError(f"{folder}: {form.format(*key)} is missing")
    return {key: found[key] for key in grid}


def _folder(arguments):
    if len(arguments) > 1:
        raise PostError("expected at most one argument, the raw file folder")
    if arguments:
        folder = arguments[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set and no folder was given")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such folder")
    return folder


def run(program, measure, arguments=None):
    """Print the lines of measure(folder), or one error line and exit 1."""
    arguments = sys.argv[1:] if arguments is None else arguments

    # Every figure is computed before any is printed, so a failure part way
    # through never leaves figures behind
    try:
        lines = measure(_folder(arguments))
    except Exception as error:
        text = " ".join(str(error).split()) or type(error).__name__
        print(f"{program}: error: {text}", file=sys.stderr)
        sys.exit(1)

    for line in lines:
        print(line)


def check_operating_point(path, plot):
    # ngspice turns an op that fails to converge into a transient without an
    # error, so the plot's name and its single point are both demanded
    if plot.is_complex or plot.points != 1 or plot.plotname != "Operating Point":
        raise PostError(f"{path}: expected one operating point, found plot"
                        f" '{plot.plotname}' with {plot.points} points")


def vout_op_pct(path, nominal):
    """Output error of an operating point file in percent of its setting."""
    from busrill.rawfile import read_plot

    plot = read_plot(path)
    check_operating_point(path, plot)
    vout = float(plot["vout"][0].real)
    return 100 * (vout - nominal) / nominal


def sweep_vout_pct(path, plot, nominal):
    """vout at the operating point that the AC sweep in path solved, in percent
    of its setting, from the sweep's op_vout vector."""
    if "op_vout" not in plot:
        raise PostError(f"{path}: no op_vout, so the sweep's operating point is not known")
    values = np.asarray(plot["op_vout"]).real
    if values.size == 0 or not (np.all(np.isfinite(values)) and np.ptp(values) == 0):
        raise PostError(f"{path}: op_vout is not one finite value")
    return 100 * (float(values[0]) - nominal) / nominal
