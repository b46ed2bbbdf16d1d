# =============================================================================
# loop.py : phase margin of the main, buffer and miller loops
# =============================================================================

import numpy as np

from busrill.loopgain import LoopGainError, phase_margins, probe_return_ratio
from busrill.post import PostError, collect, figure, run, sweep_vout_pct, vout_op_pct
from busrill.rawfile import read_plot
from busrill.settings import SETTINGS

LOOPS      = ("main", "buffer", "miller")
LOADS      = ("2ma", "10ma")
INJECTIONS = ("v", "i")


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def _cases(folder):
    files = collect(folder, "loop_{}_{}_{}_{}.raw", (LOOPS, SETTINGS, LOADS, INJECTIONS))
    return [((loop, setting, load), {injection: files[loop, setting, load, injection]
                                      for injection in INJECTIONS})
            for loop in LOOPS for setting in SETTINGS for load in LOADS]


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def measure(folder):
    lines = []
    cases = _cases(folder)
    # vout at the operating point of each loop's AC runs
    points = collect(folder, "op_{}_{}_{}.raw", (LOOPS, SETTINGS, LOADS))
    for (loop, setting, load), path in points.items():
        lines.append(f"case op {loop} s{setting} {load}")
        lines.append(figure("vout_op_pct", vout_op_pct(path, SETTINGS[setting])))

    crossover = {}
    for (loop, setting, load), runs in cases:
        title = f"case {loop} s{setting} {load}"
        plots = {injection: read_plot(runs[injection]) for injection in INJECTIONS}
        sweep_points = [sweep_vout_pct(runs[injection], plots[injection], SETTINGS[setting])
                        for injection in INJECTIONS]
        freq, ratio = probe_return_ratio(plots["v"], plots["i"])
        try:
            margins = phase_margins(freq, ratio)
        except LoopGainError as error:
            raise PostError(f"{title}: {error}") from None

        # Every loop here crosses 0 dB. One that never does has a failed
        # operating point behind it, and would otherwise read as 180 degrees.
        if not margins.crossed:
            raise PostError(f"{title}: the return ratio never reaches 0 dB"
                            " (a failed operating point)")
        lines.append(title)
        lines += [figure("vout_op_pct", point) for point in sweep_points]
        for crossing in margins.crossings:
            lines.append(f"  crossing {crossing.direction} at {crossing.freq_hz / 1e6:.4g} MHz,"
                         f" margin {crossing.margin_deg:.1f} deg")
        lines.append(figure(f"t_dc_{loop}_db", 20 * np.log10(abs(ratio[0]))))
        lines.append(figure(f"pm_{loop}_deg", margins.margin_deg))
        lines.append(figure(f"fc_{loop}_mhz", margins.freq_hz / 1e6))
        crossover[loop, setting, load] = margins.freq_hz

    # The Miller crossover f_M is also the main loop's second pole p2
    for setting in SETTINGS:
        for load in LOADS:
            lines.append(f"case ratios s{setting} {load}")
            lines.append(figure("p2_over_fc", crossover["miller", setting, load]
                                / crossover["main", setting, load]))
            lines.append(figure("fm_over_fb", crossover["miller", setting, load]
                                / crossover["buffer", setting, load]))
    return lines


if __name__ == "__main__":
    run("busrill.post.loop", measure)
