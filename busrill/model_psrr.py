# =============================================================================
# model_psrr.py : supply rejection from loop gain against the psrr testbench
# =============================================================================
# Reads a `signoff sim ... psrr --corner ...` folder. For each corner and
# setting the model's PSRR, |1 + T| / |A_s| with T from the double injection
# and A_s from the run with the main loop open for AC, is compared with the
# closed-loop run of the same testbench.
import sys
from pathlib import Path

import numpy as np

from busrill import model
from busrill.loopgain import probe_return_ratio
from busrill.post import PostError, collect
from busrill.post.psrr import RUNS
from busrill.rawfile import RawFileError, read_plot
from busrill.settings import SETTINGS

AT_FREQ = 1e6
BAND    = (1e3, 1e8)


def supply_gain(path):
    plot = read_plot(path)
    return plot.scale.real, plot["vout"] / plot["vdd"]


def compare(runs):
    """Model and testbench PSRR of one setting: at 1 MHz, and the largest gap in the band."""
    freq, ratio = probe_return_ratio(read_plot(runs["v"]), read_plot(runs["i"]))
    open_freq, open_gain = supply_gain(runs["open"])
    closed_freq, closed_gain = supply_gain(runs["closed"])

    band = (closed_freq >= BAND[0]) & (closed_freq <= BAND[1])
    points = closed_freq[band]
    loop = np.interp(points, freq, ratio.real) + 1j * np.interp(points, freq, ratio.imag)
    supply = (np.interp(points, open_freq, open_gain.real)
              + 1j * np.interp(points, open_freq, open_gain.imag))
    predicted = model.supply_rejection_db(loop, supply)
    measured = -20 * np.log10(np.abs(closed_gain[band]))

    def at(curve):
        return float(np.interp(np.log10(AT_FREQ), np.log10(points), curve))

    return at(predicted), at(measured), float(np.max(np.abs(predicted - measured)))


def main(folder):
    folder = Path(folder)
    corners = sorted(path.name for path in (folder / "spec/psrr").glob("*") if path.is_dir())
    if not corners:
        print(f"model_psrr: {folder}/spec/psrr holds no corner", file=sys.stderr)
        return 1
    lines = [f"{'corner':8s} {'setting':8s} {'model_db':>9s} {'bench_db':>9s} "
             f"{'delta_db':>9s} {'band_max_db':>12s}"]
    try:
        for corner in corners:
            files = collect(folder / "spec/psrr" / corner, "psrr_{}_{}.raw", (SETTINGS, RUNS))
            for setting in SETTINGS:
                runs = {name: files[setting, name] for name in RUNS}
                predicted, measured, gap = compare(runs)
                lines.append(f"{corner:8s} s{setting:7s} {predicted:9.2f} {measured:9.2f} "
                             f"{predicted - measured:9.2f} {gap:12.2f}")
    except (PostError, RawFileError, ValueError) as error:
        print(f"model_psrr: {error}", file=sys.stderr)
        return 1
    (folder / "model_psrr.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m busrill.model_psrr FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
