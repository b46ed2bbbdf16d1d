#!/usr/bin/env python3
# =============================================================================
# make_ctrl.py : ctrl subcircuit from the routed netlist
# =============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "ctrl" / "base" / "6_final.v"
SUBCIRCUIT = ROOT / "circuits" / "ctrl.sp"

PORTS = ["vdd", "vss", "en", "sel1", "sel0", "s04", "s05", "s06", "enb"]
LOGIC_PORTS = {"en": "input", "sel1": "input", "sel0": "input",
               "s04": "output", "s05": "output", "s06": "output", "enb": "output"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
RULE = "* " + "=" * 77


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------
def kit_pins():
    """Pin order of every kit cell, from the kit's SPICE library."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def physical_only(pins):
    return all(pin in SUPPLIES for pin in pins)


# -----------------------------------------------------------------------------
# Routed Verilog netlist
# -----------------------------------------------------------------------------
def read_verilog(path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1 or modules[0][0] != "ctrl":
        raise NetlistError(f"{path}: expected the one module ctrl")
    body = modules[0][2]

    ports = {}
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output"):
            for name in words[1].split(","):
                ports[name.strip()] = words[0]
        elif words[0] == "wire":
            continue
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
            if not match:
                raise NetlistError(f"{path}: cannot read '{statement}'")
            cell, name, body_pins = match.groups()
            pin_pattern = r"\.(\w+)\s*\(([^()]*)\)"
            connections = {pin: net.strip() for pin, net in re.findall(pin_pattern, body_pins)}
            if re.sub(pin_pattern, "", body_pins).strip(" ,") or any(" " in net for net in connections.values()):
                raise NetlistError(f"{path}: cannot read the pins of {name}")
            instances.append((cell, name, connections))

    if ports != LOGIC_PORTS:
        raise NetlistError(f"{path}: ports {sorted(ports)} are not those of ctrl")
    return instances


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def subcircuit(netlist):
    pins = kit_pins()
    rows = []
    renamed = {}
    for cell, name, connections in read_verilog(netlist):
        if cell not in pins:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        if physical_only(pins[cell]):
            continue
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                continue
            if not connections.get(pin):
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
            nodes.append(spice_name(connections[pin]))
        if set(connections) - set(pins[cell]):
            raise NetlistError(f"{name}: pins {sorted(set(connections) - set(pins[cell]))} are not on {cell}")
        if pins[cell][len(nodes):] != list(SUPPLIES):
            raise NetlistError(f"{cell}: supply pins are not last in the kit's pin order")
        rows.append(("x" + spice_name(name), nodes, cell))
        for original in [name] + list(connections.values()):
            if renamed.setdefault(spice_name(original), original) != original:
                raise NetlistError(f"{original} and {renamed[spice_name(original)]} have one SPICE name")

    # columns: name, signal pins, supplies, cell
    name_width = max(len(name) for name, _, _ in rows)
    pin_count = max(len(nodes) for _, nodes, _ in rows)
    pin_widths = [max([len(nodes[column]) for _, nodes, _ in rows if column < len(nodes)]) for column in range(pin_count)]
    body = []
    for name, nodes, cell in sorted(rows):
        padded = [node.ljust(width) for node, width in zip(nodes + [""] * pin_count, pin_widths)]
        body.append(" ".join([name.ljust(name_width)] + padded + list(SUPPLIES.values()) + [cell]))

    lines = [
        RULE,
        "* ctrl.sp : select decoder and enable inverter in kit cells",
        RULE,
        "* Generated by circuits/make_ctrl.py from the routed netlist of flow/run.py.",
        "* Edit rtl/ctrl.sv and run the flow again, not this file.",
        "*",
        "* sel picks the tap while disabled too, so the Miller segment in use is the one",
        "* charged by the disable clamp (code 11 selects 0.4 V).",
        ".subckt ctrl " + " ".join(PORTS),
        "",
    ]
    lines += body + [".ends ctrl"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Verilog view of circuits/ctrl.sp for the logic bench
# -----------------------------------------------------------------------------
def verilog_view(path=SUBCIRCUIT):
    pins = kit_pins()
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    inside = False
    wires = set()
    instances = []
    for line in text.splitlines():
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if words[1:] != ["ctrl"] + PORTS:
                raise NetlistError(f"{path}: ctrl's ports are not {' '.join(PORTS)}")
            inside = True
        elif key == ".ends":
            inside = False
        elif not inside:
            raise NetlistError(f"{path}: '{line.strip()}' outside ctrl")
        elif key.startswith("c"):
            continue
        elif key.startswith("x") and words[-1] in pins and len(words) == len(pins[words[-1]]) + 2:
            cell = words[-1]
            connections = []
            for pin, net in zip(pins[cell], words[1:-1]):
                if pin in SUPPLIES:
                    if net != SUPPLIES[pin]:
                        raise NetlistError(f"{words[0]}: {pin} on {net}")
                    continue
                connections.append(f".{pin}({net})")
                if net not in LOGIC_PORTS:
                    wires.add(net)
            instances.append(f"  {cell} {words[0]} ({', '.join(connections)});")
        else:
            raise NetlistError(f"{path}: cannot read '{line.strip()}'")

    lines = ["// Verilog view of circuits/ctrl.sp, written by circuits/make_ctrl.py",
             "module ctrl (" + ", ".join(LOGIC_PORTS) + ");"]
    lines += [f"  {direction} {name};" for name, direction in LOGIC_PORTS.items()]
    lines += [f"  wire {name};" for name in sorted(wires)]
    lines += instances + ["endmodule"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="ctrl subcircuit from the routed netlist")
    parser.add_argument("netlist", nargs="?", default=NETLIST, help="routed Verilog netlist")
    parser.add_argument("--out", default=SUBCIRCUIT, help="SPICE subcircuit to write")
    parser.add_argument("--verilog", metavar="FILE", help="write the Verilog view of circuits/ctrl.sp instead")
    args = parser.parse_args()
    try:
        if args.verilog:
            Path(args.verilog).write_text(verilog_view())
        else:
            Path(args.out).write_text(subcircuit(args.netlist))
    except (NetlistError, OSError, KeyError) as error:
        sys.exit(f"make_ctrl.py: {error}")


if __name__ == "__main__":
    main()
