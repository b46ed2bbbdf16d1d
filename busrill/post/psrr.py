# =============================================================================
# psrr.py : supply rejection, loop gain and gate tracking at 1 MHz
# =============================================================================

from busrill.loopgain import probe_return_ratio, response_at
from busrill.post import collect, figure, run, vout_op_pct
from busrill.rawfile import read_plot

SETTINGS = ("04", "05", "06")
RUNS     = ("op", "closed", "open", "v", "i")
NOMINAL  = {"04": 0.4, "05": 0.5, "06": 0.6}
AT_FREQ  = 1e6


def _settings(folder):
    files = collect(folder, "psrr_{}_{}.raw", (SETTINGS, RUNS))
    return [(setting, {name: files[setting, name] for name in RUNS}) for setting in SETTINGS]


def _supply_gain(path, node):
    """Gain in dB and phase in degrees from vdd to node at 1 MHz."""
    plot = read_plot(path)
    return response_at(plot.scale.real, plot[node] / plot["vdd"], AT_FREQ)


def measure(folder):
    lines = []
    for setting, runs in _settings(folder):
        freq, ratio = probe_return_ratio(read_plot(runs["v"]), read_plot(runs["i"]))
        loop_db, _ = response_at(freq, ratio, AT_FREQ)
        track_db, track_deg = _supply_gain(runs["open"], "vg")

        lines.append(f"case s{setting}")
        lines.append(figure("vout_op_pct", vout_op_pct(runs["op"], NOMINAL[setting])))
        lines.append(figure("psrr_1mhz_db", -_supply_gain(runs["closed"], "vout")[0]))
        lines.append(figure("t_1mhz_db", loop_db))
        lines.append(figure("as_1mhz_db", _supply_gain(runs["open"], "vout")[0]))
        # vg over vdd with the main loop open: 1 at 0 degrees is a gate that
        # follows the supply exactly, so the pass device sees no ripple
        lines.append(figure("vg_track_1mhz", 10 ** (track_db / 20)))
        lines.append(figure("vg_track_1mhz_deg", track_deg))
    return lines


if __name__ == "__main__":
    run("busrill.post.psrr", measure)
