# =============================================================================
# loop.py : phase margin of the main, buffer and miller loops
# =============================================================================

import re

import numpy as np

from busrill.loopgain import phase_margins, probe_return_ratio
from busrill.post import PostError, figure, run
from busrill.rawfile import read_plot

LOOPS    = ("main", "buffer", "miller")
SETTINGS = ("04", "05", "06")
LOADS    = ("2ma", "10ma")

NAME = re.compile(r"loop_(main|buffer|miller)_(04|05|06)_(2ma|10ma)_(v|i)\.raw")


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def _cases(folder):
    cases = {}
    for path in sorted(folder.glob("loop_*.raw")):
        match = NAME.fullmatch(path.name)
        if not match:
            raise PostError(f"{path}: name is not loop_<loop>_<setting>_<load>_<v|i>.raw")
        cases.setdefault(match.groups()[:3], {})[match.group(4)] = path

    if not cases:
        raise PostError(f"{folder}: no loop_*.raw files")
    for (loop, setting, load), runs in cases.items():
        for injection in ("v", "i"):
            if injection not in runs:
                raise PostError(f"{folder}: loop_{loop}_{setting}_{load}_{injection}.raw"
                                " is missing")
    for loop in LOOPS:
        if not any(key[0] == loop for key in cases):
            raise PostError(f"{folder}: no case of the {loop} loop")

    def order(key):
        return LOOPS.index(key[0]), SETTINGS.index(key[1]), LOADS.index(key[2])

    return [(key, cases[key]) for key in sorted(cases, key=order)]


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def measure(folder):
    lines = []
    for (loop, setting, load), runs in _cases(folder):
        freq, ratio = probe_return_ratio(read_plot(runs["v"]), read_plot(runs["i"]))
        margins = phase_margins(freq, ratio)

        # Every loop here crosses 0 dB. One that never does has a failed
        # operating point behind it, and would otherwise read as 180 degrees.
        title = f"case {loop} s{setting} {load}"
        if not margins.crossed:
            raise PostError(f"{title}: the return ratio never reaches 0 dB"
                            " (a failed operating point)")
        lines.append(title)
        for crossing in margins.crossings:
            lines.append(f"  crossing {crossing.direction} at {crossing.freq_hz / 1e6:.4g} MHz,"
                         f" margin {crossing.margin_deg:.1f} deg")
        lines.append(figure(f"t_dc_{loop}_db", 20 * np.log10(abs(ratio[0]))))
        lines.append(figure(f"pm_{loop}_deg", margins.margin_deg))
        lines.append(figure(f"fc_{loop}_mhz", margins.freq_hz / 1e6))
    return lines


if __name__ == "__main__":
    run("busrill.post.loop", measure)
