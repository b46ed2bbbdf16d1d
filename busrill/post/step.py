# =============================================================================
# step.py : droop at each setting's load steps, input error and n1 swing
# =============================================================================

from busrill.droop import measure_droop, peak_abs, peak_swing
from busrill.post import PostError, collect, figure, run
from busrill.rawfile import read_plot
from busrill.settings import NOMINAL, SETTINGS


# -----------------------------------------------------------------------------
# Excursions of each edge
# -----------------------------------------------------------------------------
def edge_excursions(droop):
    """Worst dip and rise after the rising and after the falling load edges, in mV.

    Keys are (rising, "under") and so on. The bench has one edge of each kind,
    and a transient with more gives the worst of each kind.
    """
    worst = {}
    for edge in droop.edges:
        for side, value in (("under", edge.dip_mv), ("over", edge.rise_mv)):
            key = (edge.rising, side)
            worst[key] = max(worst.get(key, value), value)
    return worst


def setting_lines(setting, droop):
    lines = [f"case s{setting}"]
    for edge in droop.edges:
        kind = "rising" if edge.rising else "falling"
        lines.append(f"  {kind} load {1e3 * edge.current_before:.3g} to"
                     f" {1e3 * edge.current_after:.3g} mA at {1e6 * edge.time:.4g} us,"
                     f" {edge.dip_mv:.4g} mV under and {edge.rise_mv:.4g} mV over"
                     f" {1e3 * edge.v_before:.5g} mV")
    worst = edge_excursions(droop)
    lines.append(figure(f"vout_before_s{setting}_mv", 1e3 * droop.v_before_first))
    lines.append(figure("level_error_mv", 1e3 * (droop.v_before_first - SETTINGS[setting])))
    lines.append(figure(f"rise_under_s{setting}_mv", worst[True, "under"]))
    lines.append(figure(f"rise_over_s{setting}_mv", worst[True, "over"]))
    lines.append(figure(f"fall_over_s{setting}_mv", worst[False, "over"]))
    lines.append(figure(f"fall_under_s{setting}_mv", worst[False, "under"]))
    return lines


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def measure(folder):
    files = collect(folder, "step_{}.raw", (SETTINGS,))
    lines = []
    for (setting,), path in files.items():
        plot = read_plot(path)
        time, iload = plot["time"].real, plot["iload"].real
        try:
            droop = measure_droop(time, plot["vout"].real, iload)
        except ValueError as error:
            raise PostError(f"{path}: {error}") from None
        lines += setting_lines(setting, droop)
        if SETTINGS[setting] != NOMINAL:
            continue

        # The specification's figures, at 0.4 V. Input error is fb less the
        # filtered reference, and n1 swings from its value before each edge.
        error, error_at = peak_abs(time, plot["vin_err"].real)
        swing, swing_at = peak_swing(time, plot["n1"].real, iload)
        lines.append(f"  input error peaks at {1e3 * error:.4g} mV at {1e6 * error_at:.4g} us,"
                     f" n1 swings {1e3 * swing:.4g} mV after the edge at {1e6 * swing_at:.4g} us")
        lines.append(figure("vout_before_mv", 1e3 * droop.v_before_first))
        lines.append(figure("vout_before_error_mv", 1e3 * (droop.v_before_first - NOMINAL)))
        lines.append(figure("undershoot_mv", droop.undershoot_mv))
        lines.append(figure("overshoot_mv", droop.overshoot_mv))
        lines.append(figure("input_error_peak_mv", 1e3 * abs(error)))
        lines.append(figure("n1_swing_mv", 1e3 * abs(swing)))
    return lines


if __name__ == "__main__":
    run("busrill.post.step", measure)
