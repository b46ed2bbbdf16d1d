# =============================================================================
# static.py : static output error and buffer input headroom, 0.4 V setting
# =============================================================================
# The static bench writes the operating point of each load as static_LOAD.raw,
# with the saturation margin (vds less vdsat) of each buffer input stage
# replica as a vector hr_DEVICE.

import numpy as np

from busrill.post import PostError, check_operating_point, collect, figure, run
from busrill.rawfile import read_plot
from busrill.settings import NOMINAL

LOADS   = ("2ma", "10ma")
MARGIN  = "hr_"


def operating_point(path):
    plot = read_plot(path)
    check_operating_point(path, plot)

    def value(name):
        number = float(plot[name][0].real)
        if not np.isfinite(number):
            raise PostError(f"{path}: {name} is not finite")
        return number

    margins = {name[len(MARGIN):]: value(name) for name in plot.names
               if name.lower().startswith(MARGIN)}
    if not margins:
        raise PostError(f"{path}: no {MARGIN}* vectors (buffer input headroom not read)")
    return value("vout"), value("xdut.n1"), value("xdut.vg"), margins


def measure(folder):
    files = collect(folder, "static_{}.raw", (LOADS,))
    lines, errors = [], []
    for (load,), path in files.items():
        vout, n1, vg, margins = operating_point(path)
        device = min(margins, key=margins.get)
        error = 1e3 * (vout - NOMINAL)
        errors.append(error)
        lines.append(f"case {load}, least buffer input margin in {device}")
        lines.append(figure("verr_mv", error))
        lines.append(figure(f"n1_{load}_v", n1))
        lines.append(figure(f"vg_{load}_v", vg))
        lines.append(figure("buffer_headroom_mv", 1e3 * margins[device]))

    # the larger error of the two loads, with its sign
    worst = max(errors, key=abs)
    lines.append(figure("verr_worst_mv", worst))
    return lines


if __name__ == "__main__":
    run("busrill.post.static", measure)
