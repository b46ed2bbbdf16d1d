#!/usr/bin/env python3
# =============================================================================
# pelgrom.py : the pair's offset over its seeds against sqrt(2) A / sqrt(WL)
# =============================================================================
# Reads pair_offset_mv and gm_ratio from each sample's run.log of a
# `signoff sim ... pair_offset --samples N` folder, and compares the offset's
# sigma with the kit's per-device coefficients: A = 2.2 mV um (sg13_lv_pmos)
# and 3.9 mV um (sg13_lv_nmos). The input devices are 20u/1.25u PMOS, the
# mirror bottoms 6u/3u NMOS, weighted by gm_n / gm_p. With N seeds the sigma
# itself is known to about 1 / sqrt(2 (N - 1)).
import math
import re
import sys
from pathlib import Path

A_P, WL_P = 2.2, 20 * 1.25
A_N, WL_N = 3.9, 6 * 3.0
FIGURE = re.compile(r"^(pair_offset_mv|pair_n1_v|gm_ratio) = (\S+)$", re.M)
# n1 must sit near the servo's 0.4 V, or the operating point is not the pair's
N1_LEVEL, N1_BAND = 0.4, 0.05


def samples(folder):
    found = []
    for log in sorted(Path(folder).glob("spec/pair_offset/*sample_*/run.log")):
        values = dict(FIGURE.findall(log.read_text()))
        if set(values) != {"pair_offset_mv", "pair_n1_v", "gm_ratio"}:
            raise SystemExit(f"{log}: no pair_offset_mv, pair_n1_v or gm_ratio line")
        if abs(float(values["pair_n1_v"]) - N1_LEVEL) > N1_BAND:
            raise SystemExit(f"{log}: n1 is {values['pair_n1_v']} V, not near {N1_LEVEL} V")
        found.append((float(values["pair_offset_mv"]), float(values["gm_ratio"])))
    if len(found) < 2:
        raise SystemExit(f"{folder}: {len(found)} samples, need 2 or more")
    return found


def main(folder):
    found = samples(folder)
    offsets = [offset for offset, _ in found]
    ratio = sum(r for _, r in found) / len(found)
    n = len(offsets)
    mean = sum(offsets) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (n - 1))
    pair_p = math.sqrt(2) * A_P / math.sqrt(WL_P)
    pair_n = math.sqrt(2) * A_N / math.sqrt(WL_N)
    expected = math.hypot(pair_p, ratio * pair_n)
    spread = 1 / math.sqrt(2 * (n - 1))
    print(f"samples = {n}")
    print(f"offset_mean_mv = {mean:.4g}")
    print(f"offset_sigma_mv = {sigma:.4g}")
    print(f"gm_ratio = {ratio:.4g}")
    print(f"input_pair_sigma_mv = {pair_p:.4g}  (sqrt(2) 2.2 / sqrt(25))")
    print(f"mirror_sigma_mv = {pair_n:.4g} x {ratio:.3g} = {ratio * pair_n:.4g}"
          f"  (sqrt(2) 3.9 / sqrt(18), times gm_n/gm_p)")
    print(f"expected_sigma_mv = {expected:.4g}")
    print(f"measured_over_expected = {sigma / expected:.3g}"
          f"  (a sigma from {n} seeds is known to +-{100 * spread:.0f} %)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: pelgrom.py SIM_OUT_FOLDER")
    main(sys.argv[1])
