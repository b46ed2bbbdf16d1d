# =============================================================================
# psrr.py : supply rejection and loop gain at 1 MHz
# =============================================================================

import re

from busrill.loopgain import probe_return_ratio, response_at
from busrill.post import PostError, figure, run
from busrill.rawfile import read_plot

SETTINGS = ("04", "05", "06")
RUNS     = ("closed", "open", "v", "i")
AT_FREQ  = 1e6

NAME = re.compile(r"psrr_(04|05|06)_(closed|open|v|i)\.raw")


def _settings(folder):
    settings = {}
    for path in sorted(folder.glob("psrr_*.raw")):
        match = NAME.fullmatch(path.name)
        if not match:
            raise PostError(f"{path}: name is not psrr_<setting>_<closed|open|v|i>.raw")
        settings.setdefault(match.group(1), {})[match.group(2)] = path

    if not settings:
        raise PostError(f"{folder}: no psrr_*.raw files")
    for setting, runs in settings.items():
        for name in RUNS:
            if name not in runs:
                raise PostError(f"{folder}: psrr_{setting}_{name}.raw is missing")
    return [(setting, settings[setting]) for setting in SETTINGS if setting in settings]


def _supply_gain_db(path):
    plot = read_plot(path)
    gain_db, _ = response_at(plot.scale.real, plot["vout"] / plot["vdd"], AT_FREQ)
    return gain_db


def measure(folder):
    lines = []
    for setting, runs in _settings(folder):
        freq, ratio = probe_return_ratio(read_plot(runs["v"]), read_plot(runs["i"]))
        loop_db, _ = response_at(freq, ratio, AT_FREQ)

        lines.append(f"case s{setting}")
        lines.append(figure("psrr_1mhz_db", -_supply_gain_db(runs["closed"])))
        lines.append(figure("t_1mhz_db", loop_db))
        lines.append(figure("as_1mhz_db", _supply_gain_db(runs["open"])))
    return lines


if __name__ == "__main__":
    run("busrill.post.psrr", measure)
