# =============================================================================
# psrr.py : supply rejection and loop gain at 1 MHz
# =============================================================================

from busrill.loopgain import probe_return_ratio, response_at
from busrill.post import collect, figure, run
from busrill.rawfile import read_plot

SETTINGS = ("04", "05", "06")
RUNS     = ("closed", "open", "v", "i")
AT_FREQ  = 1e6


def _settings(folder):
    files = collect(folder, "psrr_{}_{}.raw", (SETTINGS, RUNS))
    return [(setting, {name: files[setting, name] for name in RUNS}) for setting in SETTINGS]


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
