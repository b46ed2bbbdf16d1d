# =============================================================================
# ring.py : ringing above 50 MHz after small load steps
# =============================================================================
# The ring bench steps the load by a fifth at 2 and at 10 mA with 1 ns edges,
# integrated with the trapezoidal rule at a 0.1 ns maximum step, because
# gear's numerical damping can hide a weakly damped oscillation.

from busrill.post import PostError, collect, figure, run
from busrill.rawfile import read_plot
from busrill.ringing import RingingError, measure_ringing

LOADS = ("2ma", "10ma")


def measure(folder):
    files = collect(folder, "ring_{}.raw", (LOADS,))
    lines = []
    for (load,), path in files.items():
        plot = read_plot(path)
        if plot.is_complex:
            raise PostError(f"{path}: expected a real transient, found plot '{plot.plotname}'")
        try:
            rings = measure_ringing(plot["time"].real, plot["vout"].real, plot["iload"].real)
        except RingingError as error:
            raise PostError(f"{path}: {error}") from None
        worst = max(rings, key=lambda ring: ring.ratio)
        lines.append(f"case {load}")
        for ring in rings:
            kind = "rising" if ring.rising else "falling"
            lines.append(f"  {kind} load at {1e6 * ring.time:.4g} us: {1e3 * ring.early:.4g} mV"
                         f" early, {1e3 * ring.late:.4g} mV late above 50 MHz")
        lines.append(figure("ring_ratio", worst.ratio))
        lines.append(figure("ring_late_uv", 1e6 * worst.late))
    return lines


if __name__ == "__main__":
    run("busrill.post.ring", measure)
