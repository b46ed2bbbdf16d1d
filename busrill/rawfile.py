# =============================================================================
# rawfile.py : reader for ngspice raw files
# =============================================================================

import re
from dataclasses import dataclass

import numpy as np


class RawFileError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Vector names
# -----------------------------------------------------------------------------
def _key(name):
    text = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", text)
    if voltage:
        return voltage.group(1).strip()
    current = re.fullmatch(r"i\(([^,()]+)\)", text)
    if current:
        return current.group(1).strip() + "#branch"
    return text


@dataclass
class Plot:
    path: str
    title: str
    date: str
    plotname: str
    flags: str
    names: list
    types: list
    data: np.ndarray

    @property
    def is_complex(self):
        return self.flags == "complex"

    @property
    def points(self):
        return self.data.shape[1]

    @property
    def scale(self):
        return self.data[0]

    def _index(self, name):
        keys = [_key(n) for n in self.names]
        wanted = _key(name)
        if wanted in keys:
            return keys.index(wanted)

        # A bare name may be a current vector (let x = i(v1) is written as i(x))
        if not wanted.endswith("#branch") and wanted + "#branch" in keys:
            return keys.index(wanted + "#branch")
        return None

    def __contains__(self, name):
        return self._index(name) is not None

    def vector(self, name):
        index = self._index(name)
        if index is None:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}'"
                f" (has {', '.join(self.names)})")
        return self.data[index]

    __getitem__ = vector


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------
_HEADER_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):(.*)")


class _Cursor:
    def __init__(self, path, blob):
        self.path = path
        self.blob = blob
        self.pos = 0

    def fail(self, what):
        raise RawFileError(f"{self.path}: {what}")

    def at_end(self):
        return not self.blob[self.pos:].strip()

    def skip_space(self):
        while self.pos < len(self.blob) and self.blob[self.pos] in b" \t\r\n":
            self.pos += 1

    def line(self, what):
        if self.pos >= len(self.blob):
            self.fail(f"truncated file: ends before {what}")
        end = self.blob.find(b"\n", self.pos)

        # A last line without its newline may be a number cut short, so the
        # file is refused rather than read with a wrong final value
        if end < 0:
            self.fail(f"truncated file: last line ends without a newline in {what}")
        raw = self.blob[self.pos:end]
        self.pos = end + 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            self.fail(f"garbled file: non-text bytes where {what} was expected")


def _count(cursor, fields, key):
    if key not in fields:
        cursor.fail(f"garbled header: no '{key}:' line")
    text = fields[key].strip()
    if not re.fullmatch(r"\d+", text):
        cursor.fail(f"garbled header: '{key}: {text}' is not a count")
    return int(text)


def _header(cursor, number):
    first = cursor.line("'Title:'")
    if not first.startswith("Title:"):
        cursor.fail(f"garbled header: plot {number} does not start with 'Title:'"
                    f" (found {first[:40]!r})")
    fields = {"Title": first[len("Title:"):].strip()}

    while True:
        text = cursor.line("'Variables:'")
        match = _HEADER_LINE.fullmatch(text)
        if not match:
            cursor.fail(f"garbled header line {text[:40]!r}")
        key = match.group(1).strip()
        if key == "Variables":
            break
        fields[key] = match.group(2).strip()

    flags = fields.get("Flags", "").lower().split()
    if not flags:
        cursor.fail("garbled header: no 'Flags:' line")
    if len(flags) != 1 or flags[0] not in ("real", "complex"):
        cursor.fail(f"unknown flags '{fields['Flags']}' (expected real or complex)")
    if "Plotname" not in fields:
        cursor.fail("garbled header: no 'Plotname:' line")
    count = _count(cursor, fields, "No. Variables")
    points = _count(cursor, fields, "No. Points")
    if count == 0:
        cursor.fail("header declares no variables")
    if points == 0:
        cursor.fail(f"plot '{fields['Plotname']}' has zero points")

    names, types = [], []
    for index in range(count):
        text = cursor.line(f"variable {index}")

        # ngspice separates the fields with tabs, and the noise contributions
        # of OSDI devices have spaces in their names ('nr1_body 1/f noise')
        parts = [part.strip() for part in text.strip().split("\t")]
        if len(parts) < 3:
            parts = text.split()
        if len(parts) < 3 or parts[0] != str(index) or not parts[1] or not parts[2]:
            cursor.fail(f"garbled variable line {text[:40]!r}"
                        f" (expected variable {index} of {count})")
        names.append(parts[1])
        types.append(parts[2].split()[0])

    text = cursor.line("'Binary:' or 'Values:'").strip()
    if text not in ("Binary:", "Values:"):
        cursor.fail(f"no 'Binary:' or 'Values:' line after the variables"
                    f" (found {text[:40]!r})")

    return fields, flags[0], names, types, points, text == "Binary:"


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------
def _binary(cursor, count, points, is_complex):
    width = 2 if is_complex else 1
    need = 8 * width * count * points
    have = len(cursor.blob) - cursor.pos
    if have < need:
        cursor.fail(f"truncated binary data: {have} of {need} bytes")
    values = np.frombuffer(cursor.blob, dtype="<f8", count=width * count * points,
                           offset=cursor.pos).reshape(points, count, width)
    cursor.pos += need
    if is_complex:
        return values[:, :, 0] + 1j * values[:, :, 1]
    return values[:, :, 0].copy()


def _number(cursor, token, point):
    try:
        return float(token)
    except ValueError:
        cursor.fail(f"garbled value {token[:40]!r} at point {point}")


def _ascii(cursor, count, points, is_complex):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    tokens = []
    point = 0
    while point < points:
        if cursor.pos >= len(cursor.blob):
            cursor.fail(f"truncated ASCII data: {point} of {points} points")
        tokens += cursor.line("data").split()
        if len(tokens) < count + 1:
            continue
        if len(tokens) > count + 1:
            cursor.fail(f"garbled ASCII data at point {point}")
        if tokens[0] != str(point):
            cursor.fail(f"garbled ASCII data: point {point} is labelled {tokens[0][:20]!r}")
        for index, token in enumerate(tokens[1:]):
            if is_complex:
                parts = token.split(",")
                if len(parts) != 2:
                    cursor.fail(f"garbled complex value {token[:40]!r} at point {point}")
                values[point, index] = complex(_number(cursor, parts[0], point),
                                               _number(cursor, parts[1], point))
            else:
                values[point, index] = _number(cursor, token, point)
        tokens = []
        point += 1
    return values


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def read_plots(path):
    path = str(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    cursor = _Cursor(path, blob)
    if cursor.at_end():
        cursor.fail("empty file")

    plots = []
    while not cursor.at_end():
        cursor.skip_space()
        fields, flags, names, types, points, binary = _header(cursor, len(plots) + 1)
        is_complex = flags == "complex"
        if binary:
            values = _binary(cursor, len(names), points, is_complex)
        else:
            values = _ascii(cursor, len(names), points, is_complex)
        data = values.T.copy()

        # ngspice -r leaves the imaginary half of the AC frequency scale
        # unset, so drop it before the NaN check
        if is_complex and types[0] == "frequency":
            data[0] = data[0].real

        if not np.all(np.isfinite(data)):
            bad = names[int(np.argwhere(~np.isfinite(data))[0][0])]
            cursor.fail(f"NaN or infinite value in vector '{bad}'"
                        f" of plot '{fields['Plotname']}'")

        plots.append(Plot(path=path, title=fields["Title"], date=fields.get("Date", ""),
                          plotname=fields["Plotname"], flags=flags, names=names,
                          types=types, data=data))
    return plots


def read_plot(path):
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected exactly one")
    return plots[0]
