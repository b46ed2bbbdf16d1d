#!/usr/bin/env python3
# =============================================================================
# fingers.py : drawn fingers and segments against the schematics
# =============================================================================
# LVS compares total widths only, but the kit's MOS model reads the width of
# each finger. Every MOS of a schematic is compared here with its extracted
# fingers, and every resistor and cap_cmim with its drawn counterpart.
# Devices are matched by model and net names, so both netlists must use the
# schematic's names for every net that joins two devices.
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/busrill.toml"
CELLS     = ("pair", "buffer", "divider")
TOLERANCE = 0.005

MOS_MODELS      = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
CAP_MODELS      = {"cap_cmim"}
TERMINALS       = {"mos": 4, "resistor": 3, "cap": 2}

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa]?)")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name:   str
    kind:   str
    model:  str
    nets:   tuple
    params: dict


@dataclass
class Circuit:
    name:    str
    path:    Path
    ports:   tuple
    devices: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        return found


@dataclass
class Part:
    """One schematic device, or the drawn fingers or segments that stand for it."""
    names:  list
    kind:   str
    model:  str
    key:    tuple
    shapes: list              # (width, length) per finger, chain or plate, in m
    label:  str = ""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def statements(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: unreadable ({error.__class__.__name__}: {error})") from error

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def kind_of(model):
    if model in MOS_MODELS:
        return "mos"
    if model in RESISTOR_MODELS:
        return "resistor"
    if model in CAP_MODELS:
        return "cap"
    return None


def device(path, number, tokens):
    words  = [token for token in tokens if "=" not in token]
    pairs  = [token.split("=", 1) for token in tokens if "=" in token]
    name, model, nets = words[0], words[-1], tuple(words[1:-1])
    kind = kind_of(model)
    if kind is None:
        raise NetlistError(f"{path}:{number}: {name}: model {model} is not read by this check")
    if len(nets) != TERMINALS[kind]:
        raise NetlistError(f"{path}:{number}: {name}: {len(nets)} terminals, {model} has {TERMINALS[kind]}")

    params = {}
    for key, text in pairs:
        if key not in ("w", "l", "ng", "m"):
            continue
        try:
            params[key] = value(text)
        except ValueError:
            raise NetlistError(f"{path}:{number}: {name}: unreadable {key}={text}") from None
    for key in ("w", "l"):
        if key not in params or params[key] <= 0:
            raise NetlistError(f"{path}:{number}: {name}: no positive {key}")
    params.setdefault("ng", 1.0)
    params.setdefault("m", 1.0)
    if kind == "mos" and (params["ng"] < 1 or params["ng"] != int(params["ng"])):
        raise NetlistError(f"{path}:{number}: {name}: ng={params['ng']:g} is not a finger count")
    if params["m"] < 1 or params["m"] != int(params["m"]) or (kind != "mos" and params["m"] != 1):
        raise NetlistError(f"{path}:{number}: {name}: multiplier m={params['m']:g} is not read by this check")
    return Device(name, kind, model, nets, params)


def read_netlist(path, cell=None, extracted=False):
    """The subcircuit named cell (the first one if None) of a SPICE file.

    Parasitic C and R elements are skipped in an extracted netlist. Every
    other line must be read, or NetlistError is raised."""
    path = Path(path)
    lines = statements(path)
    if not lines:
        raise NetlistError(f"{path}: empty")

    circuit = None
    done = False
    for number, line in lines:
        # instance names keep their case for the report, the rest is folded
        words = line.split()
        tokens = [words[0]] + [word.lower() for word in words[1:]]
        head = words[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if circuit is None and not done and (cell is None or tokens[1] == cell.lower()):
                circuit = Circuit(tokens[1], path, tuple(t for t in tokens[2:] if "=" not in t))
            continue
        if head == ".ends":
            if circuit is not None:
                done = True
                break
            continue
        if circuit is None:
            continue
        if head[0] == "x":
            circuit.devices.append(device(path, number, tokens))
        elif extracted and head[0] in "cr":
            continue
        else:
            raise NetlistError(f"{path}:{number}: line not read: {line}")

    if circuit is None:
        wanted = f"subcircuit {cell}" if cell else "subcircuit"
        raise NetlistError(f"{path}: no {wanted}")
    if not done:
        raise NetlistError(f"{path}: subcircuit {circuit.name} has no .ends")
    if not circuit.devices:
        raise NetlistError(f"{path}: subcircuit {circuit.name} holds no device")
    return circuit


# -----------------------------------------------------------------------------
# Parts: fingers grouped, segments merged
# -----------------------------------------------------------------------------
def is_dummy(device):
    if device.kind == "mos":
        drain, gate, source, _ = device.nets
        return drain == gate == source
    if device.kind == "resistor":
        return device.nets[0] == device.nets[1]
    return False


def mos_key(model, nets):
    drain, gate, source, bulk = nets
    return ("mos", model, gate, frozenset((drain, source)), bulk)


def close(drawn, wanted):
    return abs(drawn - wanted) <= TOLERANCE * abs(wanted)


def chains(resistors, keep, path, failures, cell):
    """Resistors joined in series through nets outside keep, as one part each.

    A net is passed through only when it touches exactly two resistor ends of
    one model and one bulk net, and no other terminal."""
    ends = {}
    for index, device in enumerate(resistors):
        for net in device.nets[:2]:
            ends.setdefault(net, []).append(index)

    parent = list(range(len(resistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    inner = set()
    for net, members in ends.items():
        if net in keep or len(members) != 2:
            continue
        first, second = (resistors[index] for index in members)
        if (first.model, first.nets[2]) != (second.model, second.nets[2]):
            continue
        inner.add(net)
        parent[root(members[0])] = root(members[1])

    groups = {}
    for index in range(len(resistors)):
        groups.setdefault(root(index), []).append(resistors[index])

    parts = []
    for members in groups.values():
        names = [member.name for member in members]
        outer = [net for member in members for net in member.nets[:2] if net not in inner]
        width = members[0].params["w"]
        if any(not close(member.params["w"], width) for member in members):
            widths = ", ".join(f"{member.name} {um(member.params['w'])}" for member in members)
            failures.append(f"{cell}: {path.name}: segments of unequal width in series ({widths})")
            continue
        if len(outer) != 2:
            failures.append(f"{cell}: {path.name}: resistor loop with no ends ({', '.join(names)})")
            continue
        if outer[0] == outer[1]:
            continue
        length = sum(member.params["l"] for member in members)
        first, last = sorted(outer)
        label = f"{members[0].model} {first}-{last}, {len(members)} segment{'s' * (len(members) > 1)}"
        parts.append(Part(names, "resistor", members[0].model,
                          ("resistor", members[0].model, frozenset(outer), members[0].nets[2]),
                          [(width, length)], label))
    return parts


def parts(circuit, other, failures, cell, drawn):
    """Schematic devices one part each, or drawn fingers grouped by nets."""
    devices = [device for device in circuit.devices if not is_dummy(device)]

    # The schematic's chains are merged as well, through the nets that the
    # extraction does not name (the divider's units between two taps), so a
    # chain is compared by its total length on both sides.
    keep = set(circuit.ports) | other.nets()

    # terminals other than resistor ends hold a net in place
    for device in devices:
        terminals = device.nets[2:] if device.kind == "resistor" else device.nets
        keep.update(terminals)

    result = []
    fingers = {}
    for device in devices:
        if device.kind == "mos":
            count = int(device.params["ng"] * device.params["m"])
            shape = (device.params["w"] / device.params["ng"], device.params["l"])
            key = mos_key(device.model, device.nets)
            if drawn:
                if key not in fingers:
                    drain, gate, source, bulk = device.nets
                    label = f"{device.model} d/s {drain},{source} g {gate} b {bulk}"
                    fingers[key] = Part([], "mos", device.model, key, [], label)
                    result.append(fingers[key])
                fingers[key].names.append(device.name)
                fingers[key].shapes.extend([shape] * count)
            else:
                result.append(Part([device.name], "mos", device.model, key, [shape] * count))
        elif device.kind == "cap":
            key = ("cap", device.model, device.nets)
            shape = (device.params["w"], device.params["l"])
            label = f"{device.model} {device.nets[0]}-{device.nets[1]}"
            result.append(Part([device.name], "cap", device.model, key, [shape], label))

    resistors = [device for device in devices if device.kind == "resistor"]
    result.extend(chains(resistors, keep, circuit.path, failures, cell))
    return result


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
def um(metres):
    return f"{metres * 1e6:.4g}u"


def names(part_list):
    return ", ".join(name for part in part_list for name in part.names)


def compare_one(cell, wanted, drawn):
    failures = []
    name = ", ".join(wanted.names)
    shapes = [shape for part in drawn for shape in part.shapes]
    where = names(drawn)

    if wanted.kind == "mos":
        if len(shapes) != len(wanted.shapes):
            failures.append(f"{cell}: {name}: {len(shapes)} drawn fingers ({where}), schematic ng={len(wanted.shapes)}")
        width, length = wanted.shapes[0]
        widths  = sorted({round(shape[0], 12) for shape in shapes if not close(shape[0], width)})
        lengths = sorted({round(shape[1], 12) for shape in shapes if not close(shape[1], length)})
        if widths:
            failures.append(f"{cell}: {name}: width per finger {', '.join(map(um, widths))} drawn, "
                            f"schematic {um(width)} (w/ng)")
        if lengths:
            failures.append(f"{cell}: {name}: length {', '.join(map(um, lengths))} drawn, schematic {um(length)}")
        return failures

    if len(drawn) != 1:
        failures.append(f"{cell}: {name}: {len(drawn)} drawn {wanted.model} on its nets ({where}), schematic 1")
        return failures
    (width, length), = drawn[0].shapes
    (wanted_width, wanted_length), = wanted.shapes
    total = " total" if wanted.kind == "resistor" else ""
    if not close(width, wanted_width):
        failures.append(f"{cell}: {name}: width {um(width)} drawn ({where}), schematic {um(wanted_width)}")
    if not close(length, wanted_length):
        failures.append(f"{cell}: {name}:{total} length {um(length)} drawn ({where}), schematic {um(wanted_length)}")
    return failures


def listing(shapes):
    return ", ".join(f"{um(width)}/{um(length)}" for width, length in shapes) or "none"


def compare_set(cell, wanted, drawn):
    """Schematic devices that nets and model cannot tell apart, as one set."""
    expected = sorted(shape for part in wanted for shape in part.shapes)
    found    = sorted(shape for part in drawn for shape in part.shapes)
    same = len(expected) == len(found) and all(
        close(a[0], b[0]) and close(a[1], b[1]) for a, b in zip(found, expected))
    if same:
        return []
    return [f"{cell}: {names(wanted)}: same model and nets, compared as a set, drawn "
            f"({names(drawn)}) {listing(found)} against schematic {listing(expected)}"]


def compare(cell, schematic, extracted):
    """Failure lines of one cell, its schematic devices and the parts they form."""
    failures = []
    wanted = parts(schematic, extracted, failures, cell, drawn=False)
    drawn  = parts(extracted, schematic, failures, cell, drawn=True)

    by_key = {}
    for part in wanted:
        by_key.setdefault(part.key, ([], []))[0].append(part)
    for part in drawn:
        by_key.setdefault(part.key, ([], []))[1].append(part)

    for wanted_parts, drawn_parts in by_key.values():
        if not drawn_parts:
            failures.extend(f"{cell}: {', '.join(part.names)}: no drawn counterpart"
                            + (f" ({part.label})" if part.label else "") for part in wanted_parts)
        elif not wanted_parts:
            failures.extend(f"{cell}: drawn {', '.join(part.names)} ({part.label}): no schematic counterpart"
                            for part in drawn_parts)
        elif len(wanted_parts) == 1:
            failures.extend(compare_one(cell, wanted_parts[0], drawn_parts))
        else:
            failures.extend(compare_set(cell, wanted_parts, drawn_parts))
    return failures, len(schematic.devices), len(wanted)


def check_cell(cell, schematic_path, extracted_path):
    try:
        schematic = read_netlist(schematic_path, cell)
        extracted = read_netlist(extracted_path, cell, extracted=True)
    except NetlistError as error:
        return [f"{cell}: {error}"], 0, 0
    return compare(cell, schematic, extracted)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def extract(cells, folder):
    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on the path")
    missing = [cell for cell in cells if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file()]
    if missing:
        raise NetlistError(f"no layout for {', '.join(missing)} in build/gds (make layout)")
    command = ["signoff", "extract", CONFIG, *cells, "--to", str(folder)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise NetlistError(f"{' '.join(command)} exited with {run.returncode}: {run.stderr.strip()}")


def check(cells, folder, schematics=ROOT / "circuits"):
    failures = []
    for cell in cells:
        found, devices, groups = check_cell(cell, Path(schematics) / f"{cell}.sp", Path(folder) / f"{cell}.spice")
        failures.extend(found)
        if not found:
            print(f"{cell}: {devices} schematic devices in {groups} parts match the drawn fingers and segments")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="drawn fingers and segments against the schematics")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--extracted", help="folder of CELL.spice from signoff extract; extracted afresh if left out")
    args = parser.parse_args(argv)

    try:
        if args.extracted:
            failures = check(args.cells, args.extracted)
        else:
            with tempfile.TemporaryDirectory(prefix="fingers_") as folder:
                extract(args.cells, folder)
                failures = check(args.cells, folder)
    except (NetlistError, subprocess.TimeoutExpired) as error:
        failures = [f"fingers: {error}"]

    for line in failures:
        print(f"FAIL {line}")
    print(f"fingers: {len(failures)} failure{'s' * (len(failures) != 1)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
