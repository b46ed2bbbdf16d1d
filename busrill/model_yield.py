# =============================================================================
# model_yield.py : accuracy-yield Monte Carlo of the 0.4 V setting
# =============================================================================
# Reads the three runs that `make yield` makes under one folder:
#   model/spec/model/tt/model.json     static model at tt (nominal devices)
#   spread/spec/spread/*/run.log       sigma of each matched device, kit mismatch
#   pair/spec/pair_offset/tt/run.log   gm_n / gm_p of the first stage
# and writes yield.json and yield.txt beside them.
import json
import re
import sys
from pathlib import Path

import numpy as np

from busrill import model
from busrill.settings import NOMINAL

DRAWS    = 200_000
SEED     = 20261225
TAP      = 15
UNITS    = 20
BINS     = np.arange(-12.0, 12.01, 0.5)
SPREAD   = ("sigma_input_mv", "sigma_mirror_mv", "sigma_unit_pct")
FIGURE   = re.compile(r"^(\w+) = (\S+)$", re.M)


class YieldError(Exception):
    pass


def _figures(path, names):
    if not path.is_file():
        raise YieldError(f"{path}: no such file")
    found = dict(FIGURE.findall(path.read_text(errors="replace")))
    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{path}: no {', '.join(missing)} line")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise YieldError(f"{path}: {error}") from None


def read_runs(folder):
    folder = Path(folder)
    record_path = folder / "model/spec/model/tt/model.json"
    if not record_path.is_file():
        raise YieldError(f"{record_path}: no such file")
    record = json.loads(record_path.read_text())
    try:
        systematic = [record["budget_04"]["light"], record["budget_04"]["heavy"]]
        beta = record["cases"]["04_2ma"]["beta"]
    except KeyError as error:
        raise YieldError(f"{record_path}: no {error}") from None

    logs = sorted(folder.glob("spread/spec/spread/*/run.log"))
    if not logs:
        raise YieldError(f"{folder}/spread: no spread runs")
    spreads = [_figures(log, SPREAD) for log in logs]
    spread = {name: float(np.sqrt(np.mean([run[name] ** 2 for run in spreads])))
              for name in SPREAD}

    pair = _figures(folder / "pair/spec/pair_offset/tt/run.log", ["gm_ratio"])
    return systematic, beta, spread, pair["gm_ratio"], len(logs)


def sources(beta, spread, gm_ratio):
    """Every independent mismatch source at vout: sigma and weight.

    Input devices: their Vgs moves v_id one for one, so vout by 1/beta, with
    opposite signs on the two sides. Mirror devices: weighted by gm_n / gm_p.
    Divider units: each unit's relative error through its share of beta.
    The buffer's input stage and the pass device enter after the pair's gain
    of 29 to 46 dB, and are left out.
    """
    sigmas, weights = [], []
    for sign in (1, -1):
        sigmas.append(1e-3 * spread["sigma_input_mv"])
        weights.append(sign / beta)
        sigmas.append(1e-3 * spread["sigma_mirror_mv"])
        weights.append(sign * gm_ratio / beta)
    unit_weights = model.divider_weights(TAP, UNITS, NOMINAL)
    sigmas += [1e-2 * spread["sigma_unit_pct"]] * len(unit_weights)
    weights += list(unit_weights)
    return np.array(sigmas), np.array(weights)


def main(folder):
    folder = Path(folder)
    try:
        systematic, beta, spread, gm_ratio, runs = read_runs(folder)
    except (YieldError, json.JSONDecodeError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    sigmas, weights = sources(beta, spread, gm_ratio)
    errors = model.output_errors(systematic, sigmas, weights, DRAWS, SEED)
    within = model.accuracy_yield(errors)
    outside = int(round((1 - within) * DRAWS))

    # the larger error of the two loads, with its sign, as the static testbench prints it
    worst = errors[np.arange(DRAWS), np.argmax(np.abs(errors), axis=1)] * 1e3
    counts, edges = np.histogram(np.clip(worst, BINS[0], BINS[-1]), bins=BINS)
    mean, sigma = float(worst.mean()), float(worst.std(ddof=1))
    result = {
        "corner": "tt", "draws": DRAWS, "seed": SEED, "within_10mv": within, "outside_10mv": outside,
        "mean_mv": mean, "sigma_mv": sigma,
        "mean_plus_3sigma_mv": mean + 3 * sigma, "mean_less_3sigma_mv": mean - 3 * sigma,
        "systematic_mv": [1e3 * value for value in systematic],
        "input_sigma_mv": 1e3 * float(np.sqrt(np.sum((sigmas[:4] * weights[:4]) ** 2))) * beta,
        "spread_runs": runs, "spread": spread, "gm_ratio": gm_ratio, "beta": beta,
        "bin_edges_mv": [float(edge) for edge in edges], "counts": [int(count) for count in counts],
    }
    (folder / "yield.json").write_text(json.dumps(result, indent=1) + "\n")

    lines = [
        f"draws = {DRAWS}", f"seed = {SEED}",
        f"systematic_2ma_mv = {result['systematic_mv'][0]:.4g}",
        f"systematic_10ma_mv = {result['systematic_mv'][1]:.4g}",
        f"sigma_input_device_mv = {spread['sigma_input_mv']:.4g}",
        f"sigma_mirror_device_mv = {spread['sigma_mirror_mv']:.4g}",
        f"sigma_divider_unit_pct = {spread['sigma_unit_pct']:.4g}",
        f"gm_ratio = {gm_ratio:.4g}",
        f"input_offset_sigma_mv = {result['input_sigma_mv']:.4g}",
        f"verr_worst_mean_mv = {mean:.4g}",
        f"verr_worst_sigma_mv = {sigma:.4g}",
        f"verr_worst_mean_plus_3sigma_mv = {mean + 3 * sigma:.4g}",
        f"verr_worst_mean_less_3sigma_mv = {mean - 3 * sigma:.4g}",
        f"within_10mv = {within:.6f}",
        f"draws_outside_10mv = {outside}",
    ]
    (folder / "yield.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m busrill.model_yield FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
