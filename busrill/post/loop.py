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
# Crossover ratios
# -----------------------------------------------------------------------------
def crossover_ratios(crossover):
    """(p2 / f_c, f_M / f_b) of each (setting, load), from the loops' crossovers."""
    cases = list(dict.fromkeys((setting, load) for loop, setting, load in crossover))
    if not cases:
        raise PostError("no loop crossover to take ratios from")
    ratios = {}
    for setting, load in cases:
        try:
            miller = crossover["miller", setting, load]
            main, buffer = crossover["main", setting, load], crossover["buffer", setting, load]
        except KeyError as missing:
            raise PostError(f"case s{setting} {load} has no {missing.args[0][0]} crossover") from None
        ratios[setting, load] = (miller / main, miller / buffer)
    return ratios


def worst_ratios(ratios):
    """The case and value of the least p2 / f_c and of the most f_M / f_b."""
    p2_case = min(ratios, key=lambda case: ratios[case][0])
    fm_case = max(ratios, key=lambda case: ratios[case][1])
    return (p2_case, ratios[p2_case][0]), (fm_case, ratios[fm_case][1])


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
    ratios = crossover_ratios(crossover)
    for (setting, load), (p2_over_fc, fm_over_fb) in ratios.items():
        lines.append(f"case ratios s{setting} {load}")
        lines.append(figure("p2_over_fc", p2_over_fc))
        lines.append(figure("fm_over_fb", fm_over_fb))
    (p2_case, p2_worst), (fm_case, fm_worst) = worst_ratios(ratios)
    lines.append(f"worst p2_over_fc {p2_worst:.4g} at s{p2_case[0]} {p2_case[1]},"
                 f" fm_over_fb {fm_worst:.4g} at s{fm_case[0]} {fm_case[1]}")
    return lines


if __name__ == "__main__":
    run("busrill.post.loop", measure)
