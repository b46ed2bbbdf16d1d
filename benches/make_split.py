#!/usr/bin/env python3
# =============================================================================
# make_split.py : types out the split-supply copy of the wiring for the iq bench
# =============================================================================
# The iq bench compares the top cell's supply current with the sum of each
# block's own supply branch. The split copy is written from the wiring cell
# circuits/busrill_open.sp, with its loop port pairs tied as circuits/busrill.sp
# ties them, so there is one source of the wiring. Every element that touches
# vdd gets its own supply net vdd_NAME, fed by a zero-volt source vsplit_NAME,
# and the divider's vout pin is fed through vtap_div, so that each current can
# be read in the bench. tests/test_split.py fails when the committed file is
# not what this script writes from the present circuits.
#
#   python3 benches/make_split.py          writes benches/busrill_split.sp
#   python3 benches/make_split.py --check  exits 1 if that file is stale
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OPEN = ROOT / "circuits" / "busrill_open.sp"
TOP = ROOT / "circuits" / "busrill.sp"
OUT = ROOT / "benches" / "busrill_split.sp"

SUPPLY = "vdd"
# element and pin net that is fed through its own source from vout
DIVERTED = {"xdiv": "vout"}
# nets the bench provides, by the top cell's port name
BENCH_NETS = {"vdd": "vdd_s", "vss": "0", "vref": "vref_s", "ibias": "ibias_s",
              "en": "en_s", "sel1": "sel1_s", "sel0": "sel0_s", "vout": "vout_s"}
RULE = "* " + "=" * 77


class SplitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def _lines(text):
    """Logical lines, continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Ports and element lines of subcircuit name."""
    ports, body, inside = None, [], False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise SplitError(f"subcircuit {name} is defined twice")
            ports, inside = [w.lower() for w in words[2:]], True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            if head.startswith("."):
                raise SplitError(f"{name}: cannot split a '{words[0]}' line")
            body.append(words)
    if ports is None:
        raise SplitError(f"no subcircuit {name}")
    if inside:
        raise SplitError(f"subcircuit {name} has no .ends")
    return ports, body


def _node_count(words):
    """Number of node fields of an element line (x, r, c, l, v, i)."""
    kind = words[0][0].lower()
    if kind == "x":
        fields = [w for w in words[1:] if "=" not in w]
        if len(fields) < 2:
            raise SplitError(f"instance {words[0]} has no nodes")
        return len(fields) - 1
    if kind in "rclvi":
        return 2
    raise SplitError(f"element {words[0]}: only x, r, c, l, v and i lines are split")


def tied_ports(top_text):
    """The open cell's ports mapped to the top cell's nets, from its xcore line."""
    top_ports, body = subckt(top_text, "busrill")
    cores = [w for w in body if w[-1].lower() == "busrill_open"]
    if len(cores) != 1:
        raise SplitError(f"busrill holds {len(cores)} busrill_open instances, expected 1")
    return top_ports, [w.lower() for w in cores[0][1:-1]]


# -----------------------------------------------------------------------------
# Split copy
# -----------------------------------------------------------------------------
def netlist(open_text, top_text):
    open_ports, body = subckt(open_text, "busrill_open")
    top_ports, core_nets = tied_ports(top_text)
    if len(core_nets) != len(open_ports):
        raise SplitError(f"xcore has {len(core_nets)} nodes, busrill_open {len(open_ports)} ports")
    if sorted(top_ports) != sorted(BENCH_NETS):
        raise SplitError(f"busrill ports {top_ports} are not {sorted(BENCH_NETS)}")
    # an open port becomes the top net it is tied to; a top port keeps its name
    renamed = dict(zip(open_ports, core_nets))

    supplies, diverted, elements = [], [], []
    for words in body:
        name = words[0].lower()
        count = _node_count(words)
        nodes = [renamed.get(n.lower(), n.lower()) for n in words[1:1 + count]]
        if SUPPLY in nodes:
            branch = f"{SUPPLY}_{name[1:] if name[0] == 'x' else name}"
            nodes = [branch if n == SUPPLY else n for n in nodes]
            supplies.append((name, branch))
        if name in DIVERTED:
            pin = DIVERTED[name]
            if pin not in nodes:
                raise SplitError(f"{name} has no {pin} node to feed through vtap_div")
            nodes = [f"{pin}_div" if n == pin else n for n in nodes]
            diverted.append((name, pin))
        elements.append(" ".join([words[0]] + nodes + words[1 + count:]))
    missing = set(DIVERTED) - {name for name, _ in diverted}
    if missing:
        raise SplitError(f"busrill_open has no {', '.join(sorted(missing))}")
    if not supplies:
        raise SplitError(f"no element of busrill_open touches {SUPPLY}")

    ports = [branch for _, branch in supplies] + [p for p in top_ports if p != SUPPLY]
    ports += [f"{pin}_div" for _, pin in diverted]
    lines = [
        RULE,
        "* busrill_split.sp : busrill with one supply branch per block, for the iq bench",
        RULE,
        "* Generated by benches/make_split.py from circuits/busrill_open.sp and",
        "* circuits/busrill.sp; edit those or the generator, not this file.",
        f".subckt busrill_split {' '.join(ports)}",
    ]
    lines += elements
    lines += [".ends busrill_split", "",
              "* fixture: one zero-volt source per supply branch (vsplit_NAME, current into",
              "* the block) and one into the divider (vtap_div), from the bench's nets",
              "* " + ", ".join(f"{v}" for k, v in BENCH_NETS.items() if v != "0")
              + " (" + BENCH_NETS[SUPPLY] + " from a source of its own)"]
    sources = []
    for name, branch in supplies:
        source = f"vsplit_{branch[len(SUPPLY) + 1:]}"
        lines.append(f"{source} {BENCH_NETS[SUPPLY]} {branch} 0")
        sources.append(source)
    for name, pin in diverted:
        lines.append(f"vtap_div {BENCH_NETS[pin]} {pin}_div 0")
        sources.append("vtap_div")
    nets = [branch for _, branch in supplies] + [BENCH_NETS[p] for p in top_ports if p != SUPPLY]
    nets += [f"{pin}_div" for _, pin in diverted]
    lines.append(f"xsplit {' '.join(nets)} busrill_split")
    lines.append(".save " + " ".join(f"i({s})" for s in sources))
    return "\n".join(lines) + "\n"


def generate():
    return netlist(OPEN.read_text(), TOP.read_text())


def main(arguments):
    text = generate()
    if arguments == ["--check"]:
        if not OUT.exists() or OUT.read_text() != text:
            print(f"{OUT.relative_to(ROOT)} is stale: run python3 benches/make_split.py",
                  file=sys.stderr)
            return 1
        return 0
    if arguments:
        print("usage: make_split.py [--check]", file=sys.stderr)
        return 2
    OUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
