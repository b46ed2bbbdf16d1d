# =============================================================================
# test_static_replicas.py : static bench replicas against the buffer netlist
# =============================================================================

import re

import pytest

# replica in benches/static.sp and the buffer device it copies
REPLICAS = {"xhgm": "xgm", "xhtop": "xtop"}
SIZES    = ("w", "l", "ng")
SCALE    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER   = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", re.I)


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def devices(text):
    """Model and sizes of each X instance, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found = {}
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        sizes = {name: value(parameters.get(name, "1")) for name in SIZES}
        found[tokens[0].lower()] = (plain[-1].lower(), sizes)
    return found


def mismatches(buffer_text, bench_text):
    """Replica lines whose model or sizes differ from the buffer's device."""
    buffer, bench = devices(buffer_text), devices(bench_text)
    wrong = []
    for replica, original in REPLICAS.items():
        for name, where in ((original, buffer), (replica, bench)):
            if name not in where:
                raise KeyError(f"no instance {name}")
        if bench[replica] != buffer[original]:
            wrong.append(f"{replica} is {bench[replica]}, {original} is {buffer[original]}")
    return wrong


def read_netlists(root):
    return ((root / "circuits" / "buffer.sp").read_text(),
            (root / "benches" / "static.sp").read_text())


@pytest.fixture
def texts(root_dir):
    return read_netlists(root_dir)


# -----------------------------------------------------------------------------
# The committed netlists
# -----------------------------------------------------------------------------
def test_replicas_match_the_buffer(texts):
    assert mismatches(*texts) == []


def test_replica_sizes_as_read(texts):
    buffer = devices(texts[0])
    assert buffer["xgm"] == ("sg13_lv_nmos", pytest.approx({"w": 1.2e-6, "l": 3e-6, "ng": 1}))
    assert buffer["xpo"] == ("sg13_lv_pmos", pytest.approx({"w": 10e-6, "l": 0.13e-6, "ng": 10}))


# -----------------------------------------------------------------------------
# Changed copies
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("sg13_lv_nmos w=1.2u l=3u", "sg13_lv_nmos w=2.4u l=3u"),
    ("sg13_lv_nmos w=1.2u l=3u", "sg13_lv_nmos w=1.2u l=1.5u"),
    ("sg13_lv_pmos w=2u  l=1u ng=2", "sg13_lv_pmos w=2u  l=1u ng=1"),
    ("sg13_lv_pmos w=2u  l=1u ng=2", "sg13_hv_pmos w=2u  l=1u ng=2"),
])
def test_changed_buffer_device_is_caught(texts, old, new):
    buffer, bench = texts
    lines = buffer.splitlines()
    index = next(n for n, line in enumerate(lines)
                 if line.startswith(("xgm ", "xtop ")) and old in line)
    lines[index] = lines[index].replace(old, new)
    assert len(mismatches("\n".join(lines), bench)) == 1


def test_continued_replica_line_is_read(texts):
    buffer, bench = texts
    bench = bench.replace("sg13_lv_nmos w=1.2u l=3u", "sg13_lv_nmos\n+ w=1.2u l=3u")
    assert mismatches(buffer, bench) == []


def test_missing_device_fails(texts):
    buffer, bench = texts
    without = "\n".join(line for line in buffer.splitlines() if not line.startswith("xtop "))
    with pytest.raises(KeyError, match="no instance xtop"):
        mismatches(without, bench)


def test_unreadable_buffer_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "static.sp").write_text("xhgm a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(FileNotFoundError, match="buffer.sp"):
        read_netlists(tmp_path)
