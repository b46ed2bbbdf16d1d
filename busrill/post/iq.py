# =============================================================================
# iq.py : quiescent current, each block's share, and the split copy's sum
# =============================================================================
# The iq bench runs the top cell and its split copy (benches/busrill_split.sp)
# side by side. Each block's supply branch is a zero-volt source vsplit_NAME,
# and the divider is fed through vtap_div. Supply sources report negative
# current when they deliver it; the branch and sense sources positive current
# into the block or load.

import numpy as np

from busrill.post import PostError, collect, figure, run
from busrill.rawfile import read_plot
from busrill.settings import SETTINGS
from busrill.waveform import mean

LOADS    = ("2ma", "10ma")

# The bench keeps 30 to 40 us; the class-AB bias settles with a time
# constant near 3 us, so the last microsecond is averaged and the first
# kept microsecond checks the drift.
START    = 30e-6
END      = 40e-6
WINDOW   = 1e-6
DRIFT_UA = 1.0
# vout within this share of its setting, or the case did not regulate
VOUT_BAND = 0.1
BRANCH   = "vsplit_"
DIVIDER  = "vtap_div"


def _current(plot, name):
    return plot[f"i({name})"].real


def case(path, nominal):
    """Figures of one case, as (name, value) pairs and note lines."""
    plot = read_plot(path)
    if plot.is_complex:
        raise PostError(f"{path}: expected a real transient, found plot '{plot.plotname}'")
    time = plot.scale.real
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time is not increasing over three points or more")
    if time[-1] < END * (1 - 1e-9):
        raise PostError(f"{path}: the transient stopped at {time[-1]:.6g} s, not {END:g} s")
    # ngspice keeps from its first time point at or after the start
    if not START * (1 - 1e-9) <= time[0] <= START + 0.05 * WINDOW:
        raise PostError(f"{path}: the transient keeps {time[0]:.6g} s on, not {START:g} s")

    def late(values):
        return mean(time, values, time[-1] - WINDOW, time[-1])

    def early(values):
        return mean(time, values, time[0], time[0] + WINDOW)

    vout_top, vout_split = late(plot["vout"].real), late(plot["vout_s"].real)
    for label, value in (("vout", vout_top), ("vout_s", vout_split)):
        if abs(value / nominal - 1) > VOUT_BAND:
            raise PostError(f"{path}: {label} is {value:.4g} V, not near {nominal:g} V")

    def top(window):
        return 1e6 * (-window(_current(plot, "vsup")) + window(_current(plot, "vib"))
                      - window(_current(plot, "vload")))

    iq, iq_early = top(late), top(early)
    drift = iq - iq_early
    if abs(drift) > DRIFT_UA:
        raise PostError(f"{path}: still drifting, {drift:.4g} uA since {1e6 * START:g} us")

    branches = [name for name in plot.names
                if name.lower().startswith(f"i({BRANCH}")]
    if not branches:
        raise PostError(f"{path}: no {BRANCH}* branch currents (split copy not saved)")
    shares = []
    for name in branches:
        block = name.lower()[len(f"i({BRANCH}"):-1]
        shares.append((block, 1e6 * late(plot[name].real)))
    divider = 1e6 * late(_current(plot, DIVIDER))
    iq_split = (sum(value for _, value in shares) + 1e6 * late(_current(plot, "vib_s"))
                - 1e6 * late(_current(plot, "vload_s")))

    values = [("iq_ua", iq)]
    values += [(f"i_{block}_ua", value) for block, value in shares]
    values += [("i_divider_ua", divider), ("iq_split_ua", iq_split),
               ("iq_split_diff_ua", iq_split - iq), ("iq_drift_ua", drift)]
    return values


def measure(folder):
    files = collect(folder, "iq_{}_{}.raw", (SETTINGS, LOADS))
    lines = []
    for (setting, load), path in files.items():
        values = case(path, SETTINGS[setting])
        lines.append(f"case s{setting} {load}")
        lines += [figure(name, value) for name, value in values]
    return lines


if __name__ == "__main__":
    run("busrill.post.iq", measure)
