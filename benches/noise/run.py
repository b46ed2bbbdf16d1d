#!/usr/bin/env python3
# =============================================================================
# run.py : noise runs at tt and the model comparison
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from busrill.loopgain import LoopGainError, probe_return_ratio, response_at  # noqa: E402
from busrill.noise import (NoiseError, density_at, integrated_rms, read_noise,  # noqa: E402
                           regulator, thermal_density)
from busrill.rawfile import RawFileError, read_plot  # noqa: E402

DECKS   = ROOT / "benches" / "noise"
OUT     = ROOT / "build" / "noise"
AT_ONCE = 2

# -----------------------------------------------------------------------------
# Corner and cases
# -----------------------------------------------------------------------------
CORNER = {"name": "tt", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ",
          "vdd": 1.2, "temp": 27}
CELLS  = ["bias", "rfilt", "pair", "buffer", "pass", "divider", "comp", "cout", "ctrl",
          "busrill_open", "busrill"]
LOADS  = {"2ma": "2m", "10ma": "10m"}

# run name: deck, load current, files it must write
RUNS = {
    "resistor": ("resistor.sp", None, ["rppd.raw", "rsil.raw"]),
    "divider":  ("divider.sp",  None, ["op.raw", "noise.raw"]),
    "rfilt":    ("rfilt.sp",    "10m", ["op.raw", "noise.raw"]),
}
for _load, _amps in LOADS.items():
    RUNS[f"loop_{_load}"]  = ("loop.sp",  _amps, ["op.raw", "loop_v.raw", "loop_i.raw"])
    RUNS[f"pair_{_load}"]  = ("pair.sp",  _amps, ["op.raw", "noise.raw"])
    RUNS[f"whole_{_load}"] = ("whole.sp", _amps, ["op.raw", "noise.raw"])

VOUT       = 0.4
TAP        = 0.3
BAND       = (10.0, 10e6)
POINTS     = [10.0, 1e3, 1e5, 1e6, 1e7]
# Each poly resistor's density must lie this close to sqrt(4kTR), with R
# read from the run's own gain and checked against the drawn value
RESISTORS            = {"rppd": ("2 x 7.4 um", 1000.0), "rsil": ("0.5 x 58 um", 800.0)}
RESISTOR_TOLERANCE   = 0.03
RESISTANCE_TOLERANCE = 0.1
OP_TOLERANCE       = 0.02

# ngspice log lines that mean a failed analysis, even with exit status 0
FAILED = re.compile(r"^\s*error\b|aborted|interrupted|too many iterations|"
                    r"no simulations run|timestep too small", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not (path / "libs.tech" / "ngspice" / "models").is_dir():
        raise RunError(f"no ngspice models under {path}")
    return path


def spiceinit(pdk):
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by benches/noise/run.py", "set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {osdi / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def deck(pdk, name, iload):
    text = (DECKS / name).read_text()
    title, body = text.split("\n", 1)
    models = pdk / "libs.tech" / "ngspice" / "models"
    header = [
        title,
        f"* header written by benches/noise/run.py: {CORNER['name']}, "
        f"{CORNER['vdd']} V, {CORNER['temp']} C",
        f".lib {models / 'cornerMOSlv.lib'} {CORNER['mos']}",
        f".lib {models / 'cornerRES.lib'} {CORNER['res']}",
        f".lib {models / 'cornerCAP.lib'} {CORNER['cap']}",
        f".include {pdk / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
        *[f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS],
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {CORNER['temp']}",
        f".param vdd={CORNER['vdd']}" + (f" iload={iload}" if iload else ""),
    ]
    return "\n".join(header) + "\n" + body


def run(pdk, name):
    deck_name, iload, outputs = RUNS[name]
    folder = OUT / name

    # empty the folder first, so no file of an earlier run is read
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    (folder / "run.sp").write_text(deck(pdk, deck_name, iload))

    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit {result.returncode}")
    text = (folder / "run.log").read_text(errors="replace")
    problems += [line.strip() for line in text.splitlines() if FAILED.search(line)][:3]
    problems += [f"{output} not written" for output in outputs if not (folder / output).is_file()]
    return name, problems


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def operating_point(name, node, nominal):
    plot = read_plot(OUT / name / "op.raw")
    value = float(plot[node].real[0])
    error = value / nominal - 1
    if abs(error) > OP_TOLERANCE:
        raise RunError(f"{name}: v({node}) is {value:.4f} V, {100 * error:+.2f} % from"
                       f" {nominal} V, so the operating point is not the regulator's")
    return value


def resistors():
    lines = []
    temp = CORNER["temp"]
    for name, (size, nominal) in RESISTORS.items():
        result = read_noise(OUT / "resistor" / f"{name}.raw")
        resistance = result.gain
        if np.max(np.abs(resistance / nominal - 1)) > RESISTANCE_TOLERANCE:
            raise RunError(f"{name}: resistance {resistance[0]:.1f} Ohm is not near its"
                           f" drawn {nominal:.0f} Ohm, so the run's gain is not R")
        expected = thermal_density(resistance, temp)
        error = result.output / expected - 1
        worst = error[np.argmax(np.abs(error))]
        if abs(worst) > RESISTOR_TOLERANCE:
            raise RunError(f"{name}: density is {100 * worst:+.1f} % from sqrt(4kTR),"
                           f" more than {100 * RESISTOR_TOLERANCE:.0f} %")
        lines.append(f"  {name}  {size:12}  R {resistance[0]:8.1f} Ohm  "
                     f"{result.output[0] * 1e9:6.3f} nV/rtHz  4kTR {expected[0] * 1e9:6.3f}"
                     f" nV/rtHz  worst {100 * worst:+.2f} % (1 kHz to 1 MHz)")
    return lines


def loop_ratio(load):
    run_v = read_plot(OUT / f"loop_{load}" / "loop_v.raw")
    run_i = read_plot(OUT / f"loop_{load}" / "loop_i.raw")
    return probe_return_ratio(run_v, run_i)


# -----------------------------------------------------------------------------
# Model against the whole circuit
# -----------------------------------------------------------------------------
def compare(load):
    for name in (f"loop_{load}", f"pair_{load}", f"whole_{load}"):
        operating_point(name, "vout", VOUT)

    whole = read_noise(OUT / f"whole_{load}" / "noise.raw")
    forward = read_noise(OUT / f"pair_{load}" / "noise.raw")
    reference = read_noise(OUT / "rfilt" / "noise.raw")
    divider = read_noise(OUT / "divider" / "noise.raw")
    ratio_freq, ratio = loop_ratio(load)
    model = regulator(forward, reference, divider, ratio_freq, ratio)
    if len(model.freq) != len(whole.freq) or not np.allclose(model.freq, whole.freq, rtol=1e-9):
        raise NoiseError("the whole-circuit run and the model have different sweeps")
    return whole, model, (ratio_freq, ratio)


def write_csv(path, whole, model):
    lines = ["frequency_hz,whole_v_rthz,model_v_rthz"]
    lines += [f"{f:.6e},{w:.6e},{m:.6e}" for f, w, m in zip(model.freq, whole.output, model.output)]
    path.write_text("\n".join(lines) + "\n")


def nv(values):
    return "".join(f"{1e9 * v:10.2f}" for v in values)


def report(load, whole, model, loop):
    label = load.replace("ma", " mA")
    points = np.array(POINTS)
    lines = [f"Output density at vout, {label} (nV/rtHz)",
             f"  {'f (Hz)':18}" + "".join(f"{p:10.0e}" for p in points),
             f"  {'whole circuit':18}" + nv(density_at(whole.freq, whole.output, points)),
             f"  {'model':18}" + nv(density_at(model.freq, model.output, points))]
    difference = density_at(model.freq, model.output, points) / \
        density_at(whole.freq, whole.output, points) - 1
    lines.append(f"  {'difference (%)':18}" + "".join(f"{100 * d:10.2f}" for d in difference))
    sweep = model.output / whole.output - 1
    worst = np.argmax(np.abs(sweep))
    lines.append(f"  largest difference over the sweep {100 * sweep[worst]:+.2f} % at"
                 f" {model.freq[worst]:.3g} Hz")

    low, high = BAND
    rms_whole = integrated_rms(whole.freq, whole.output, low, high)
    rms_model = integrated_rms(model.freq, model.output, low, high)
    lines += ["", f"Integrated noise {low:.0f} Hz to {high / 1e6:.0f} MHz, {label} (uV rms)",
              f"  whole circuit {1e6 * rms_whole:8.2f}",
              f"  model         {1e6 * rms_model:8.2f}",
              f"  difference    {100 * (rms_model / rms_whole - 1):8.2f} %"]

    freq, ratio = loop
    lines += ["", f"Main loop and closed-loop gain, {label}",
              f"  {'|T| (dB)':18}" + "".join(f"{response_at(freq, ratio, p)[0]:10.1f}"
                                               for p in points),
              f"  {'|G| (dB)':18}" + "".join(
                  f"{20 * np.log10(density_at(model.freq, np.abs(model.gain), p)):10.2f}"
                  for p in points)]

    lines += ["", f"Model sources at the pair input, {label} (nV/rtHz)",
              f"  {'f (Hz)':18}" + "".join(f"{p:10.0e}" for p in points)]
    for name, density in sorted(model.inputs.items(), key=lambda item: -np.max(item[1])):
        lines.append(f"  {name:18}" + nv(density_at(model.freq, density, points)))

    lines += ["", f"Whole circuit, each block at vout, {label} (nV/rtHz, uV rms in the band)",
              f"  {'f (Hz)':18}" + "".join(f"{p:10.0e}" for p in points) + f"{'band':>10}"]
    for name, density in sorted(whole.blocks.items(), key=lambda item: -np.max(item[1])):
        rms = integrated_rms(whole.freq, np.maximum(density, 1e-30), low, high)
        lines.append(f"  {name:18}" + nv(density_at(whole.freq, np.maximum(density, 1e-30),
                                                     points)) + f"{1e6 * rms:10.2f}")
    return lines


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in ("noise.csv", "noise_2ma.csv", "summary.txt"):
        (OUT / stale).unlink(missing_ok=True)
    try:
        pdk = kit()
    except RunError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(AT_ONCE) as pool:
        results = list(pool.map(lambda name: run(pdk, name), RUNS))
    failed = False
    for name, problems in results:
        status = "failed: " + "; ".join(problems) if problems else "ok"
        print(f"{name:11} {status} (build/noise/{name}/run.log)")
        failed |= bool(problems)
    if failed:
        print("noise: a simulation failed", file=sys.stderr)
        return 1

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((m.group(0) for m in re.finditer(r"ngspice-\S+", version)), "ngspice")
    try:
        lines = [f"Busrill output noise at the 0.4 V setting: {CORNER['name']}, "
                 f"{CORNER['vdd']} V, {CORNER['temp']} C, schematic netlists, {version}",
                 "Generated by benches/noise/run.py (make noise).", "",
                 "Poly resistors alone against sqrt(4kTR)"]
        lines += resistors()
        operating_point("rfilt", "vout", VOUT)
        tap = operating_point("divider", "fb", TAP)
        lines.append(f"  divider tap at {tap:.4f} V with vout held at {VOUT} V")
        for load in LOADS:
            whole, model, loop = compare(load)
            csv = OUT / ("noise.csv" if load == "10ma" else f"noise_{load}.csv")
            write_csv(csv, whole, model)
            lines += ["", *report(load, whole, model, loop)]
    except (NoiseError, RawFileError, LoopGainError, RunError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    text = "\n".join(lines) + "\n"
    (OUT / "summary.txt").write_text(text)
    print()
    print(text, end="")
    print("wrote build/noise/noise.csv (10 mA), build/noise/noise_2ma.csv and"
          " build/noise/summary.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
