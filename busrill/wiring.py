# =============================================================================
# wiring.py : wiring capacitance of named nets in a netlist
# =============================================================================

import os
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Values and lines
# -----------------------------------------------------------------------------
def spice_value(text):
    word = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    return float(word)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------
# Every C element counts, to any other net. Device capacitors such as the MIMs
# are subcircuit calls (X) and stay out. A net with no C element at all is
# refused, because an extraction always gives a drawn net some.
def wiring_ff(path, nets):
    wanted = [net.lower() for net in nets]
    total = dict.fromkeys(wanted, 0.0)
    seen = dict.fromkeys(wanted, False)
    for number, text in logical_lines(path):
        fields = text.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: capacitor line not read: {text}")
        try:
            farad = spice_value(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitor value not read: {text}") from None
        ends = [field.lower() for field in fields[1:3]]
        if ends[0] == ends[1]:
            continue
        for net in ends:
            if net in total:
                total[net] += farad * 1e15
                seen[net] = True
    missing = [net for net in wanted if not seen[net]]
    if missing:
        raise WiringError(f"{path}: no wiring capacitor on {', '.join(missing)}")
    return total


def main(argv=None):
    nets = (argv if argv is not None else sys.argv[1:])
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not nets or not path:
        print("usage: SIGNOFF_NETLIST=netlist python3 -m busrill.wiring NET ...", file=sys.stderr)
        return 2
    try:
        total = wiring_ff(path, nets)
    except (OSError, WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, value in total.items():
        print(f"{net}_wiring_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
