# =============================================================================
# step.py : output droop at the load current steps, input error and n1 swing
# =============================================================================

from busrill.droop import measure_droop, peak_abs, peak_swing
from busrill.post import figure, run
from busrill.rawfile import read_plot
from busrill.settings import NOMINAL


def measure(folder):
    plot = read_plot(folder / "step.raw")
    time, iload = plot["time"].real, plot["iload"].real
    droop = measure_droop(time, plot["vout"].real, iload)
    # fb less the filtered reference, and n1 from its value before each edge
    error, error_at = peak_abs(time, plot["vin_err"].real)
    swing, swing_at = peak_swing(time, plot["n1"].real, iload)

    lines = []
    for edge in droop.edges:
        kind = "rising" if edge.rising else "falling"
        lines.append(f"  {kind} load {1e3 * edge.current_before:.3g} to"
                     f" {1e3 * edge.current_after:.3g} mA at {1e6 * edge.time:.4g} us,"
                     f" {edge.dip_mv:.4g} mV under and {edge.rise_mv:.4g} mV over"
                     f" {1e3 * edge.v_before:.5g} mV")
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
