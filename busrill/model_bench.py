# =============================================================================
# model_bench.py : block runs, static model and whole-circuit comparison
# =============================================================================
# Run by signoff as the model command bench, once for each corner, from the
# project's root. Block decks and the whole-circuit deck are plain ngspice
# decks in benches/model; each gets the corner's header and the cells'
# netlist from signoff in front of its body.
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from busrill import model
from busrill.post import PostError, check_operating_point, figure
from busrill.rawfile import RawFileError, read_plot
from busrill.settings import SETTINGS

DECKS      = Path("benches/model")
DRIVE_STEP = 0.015
# points of each DC sweep as the decks set them, so a sweep cut short fails
PAIR_POINTS  = 2001
DRIVE_POINTS = 1701
FAILURE    = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|"
                        r"interrupted due to error|timestep too small|no such command|"
                        r"unable to open|unable to find definition|"
                        r"too (few|many) parameters|undefined parameter", re.I | re.M)
INCLUDE    = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I | re.M)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist, folder):
        if not path.exists():
            raise BenchError(f"{path}: no such file or folder")
    return header, netlist, folder


def assemble(deck, header, netlist):
    """The deck's title, the corner's header and cells, then its body."""
    text = deck.read_text()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{deck}: first line is not a title")

    def absolute(match):
        return match.group(1) + str((deck.parent / match.group(2)).resolve())

    body = INCLUDE.sub(absolute, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(name, header, netlist, folder, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(DECKS / f"{name}.sp", header, netlist))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise BenchError(f"{log}: {reason}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: {output} was not written (see {log})")


# -----------------------------------------------------------------------------
# Block curves from the raw files
# -----------------------------------------------------------------------------
def _level(name):
    return f"{name:.3f}"


def drive_levels():
    return {code: (nominal - DRIVE_STEP, nominal + DRIVE_STEP)
            for code, nominal in SETTINGS.items()}


def _sweep(path, points):
    plot = read_plot(path)
    if plot.is_complex or plot.points != points or not plot.plotname.startswith("DC"):
        raise BenchError(f"{path}: expected a DC sweep of {points} points, found plot"
                         f" '{plot.plotname}' with {plot.points} points")
    return plot


def _operating_point(path):
    plot = read_plot(path)
    check_operating_point(path, plot)
    return plot


def read_pair(folder):
    plot = _sweep(folder / "pair_sweep.raw", PAIR_POINTS)
    return model.Pair(plot["fb"].real, plot["n1"].real, plot["vrf"].real)


def read_drive(folder, code):
    low, high = drive_levels()[code]
    runs = [_sweep(folder / f"drive_{_level(level)}.raw", DRIVE_POINTS) for level in (low, high)]
    n1 = runs[0].scale.real
    if len(runs[1].scale) != len(n1) or abs(runs[1].scale.real - n1).max() > 1e-9:
        raise BenchError(f"drive sweeps at {low} and {high} V have different n1 points")
    # i(vout) is the current into the held output, which the pass device sources
    return model.Drive(low, high, n1, runs[0]["vout#branch"].real, runs[1]["vout#branch"].real)


def read_divider(folder, code):
    plot = _operating_point(folder / f"divider_{code}.raw")
    vout = float(plot["vout"][0].real)
    # the source delivers the divider current, so its branch current is negative
    return model.Divider(vout, float(plot["fb"][0].real), -float(plot["vout#branch"][0].real))


def read_whole(folder, code, load):
    plot = _operating_point(folder / f"whole_{code}_{load}.raw")
    return {name: float(plot[name][0].real) for name in ("vout", "xdut.n1", "xdut.vg")}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def run():
    header, netlist, folder = _environment()
    levels = sorted({_level(level) for pair in drive_levels().values() for level in pair})
    cases = [(code, load) for code in SETTINGS for load in model.LOADS]

    simulate("pair_sweep", header, netlist, folder, ["pair_sweep.raw"])
    simulate("drive_sweep", header, netlist, folder, [f"drive_{level}.raw" for level in levels])
    simulate("divider_taps", header, netlist, folder,
             [f"divider_{code}.raw" for code in SETTINGS])
    simulate("whole_op", header, netlist, folder,
             [f"whole_{code}_{load}.raw" for code, load in cases])

    pair = read_pair(folder)
    lines, record = [figure("v_rf_v", pair.v_rf)], {"v_rf": pair.v_rf, "cases": {}}
    for code, nominal in SETTINGS.items():
        drive, divider = read_drive(folder, code), read_divider(folder, code)
        lines.append(f"setting s{code}: beta {divider.beta:.6f}")
        for load, current in model.LOADS.items():
            vout, n1 = model.static_output(pair, drive, divider, current)
            whole = read_whole(folder, code, load)
            delta = 1e3 * (vout - whole["vout"])
            lines.append(f"case s{code} {load}")
            lines.append(figure("vout_model_v", vout))
            lines.append(figure("vout_whole_v", whole["vout"]))
            lines.append(figure("n1_model_v", n1))
            lines.append(figure("n1_whole_v", whole["xdut.n1"]))
            lines.append(figure("pair_gain", pair.gain(n1)))
            lines.append(figure("vout_delta_mv", delta))
            record["cases"][f"{code}_{load}"] = {
                "vout_model": vout, "vout_whole": whole["vout"], "n1_model": n1,
                "n1_whole": whole["xdut.n1"], "beta": divider.beta,
                "pair_gain": pair.gain(n1),
                "drive_gm": drive.transconductance(n1, vout),
                "drive_gds": drive.output_conductance(n1, vout)}

        # static error budget at the 0.4 V setting, where the specification holds it
        if code == "04":
            budget = model.error_budget(pair, drive, divider, nominal)
            lines.append("budget s04")
            for load in model.LOADS:
                key = "light" if load == "2ma" else "heavy"
                lines.append(figure("verr_mv", 1e3 * budget[key]))
            for term in ("divider", "offset", "load_regulation"):
                lines.append(figure(f"{term}_mv", 1e3 * budget[term]))
            record["budget_04"] = budget

    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


def main():
    try:
        lines = run()
    except (BenchError, model.ModelError, RawFileError, PostError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
