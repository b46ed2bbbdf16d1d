# =============================================================================
# step.py : output droop at the load current steps
# =============================================================================

from busrill.droop import measure_droop
from busrill.post import figure, run
from busrill.rawfile import read_plot


def measure(folder):
    plot = read_plot(folder / "step.raw")
    droop = measure_droop(plot["time"], plot["vout"], plot["iload"])

    lines = []
    for edge in droop.edges:
        kind = "rising" if edge.rising else "falling"
        lines.append(f"  {kind} load {1e3 * edge.current_before:.3g} to"
                     f" {1e3 * edge.current_after:.3g} mA at {1e6 * edge.time:.4g} us")
    lines.append(figure("vout_before_mv", 1e3 * droop.v_before_first))
    lines.append(figure("undershoot_mv", droop.undershoot_mv))
    lines.append(figure("overshoot_mv", droop.overshoot_mv))
    return lines


if __name__ == "__main__":
    run("busrill.post.step", measure)
