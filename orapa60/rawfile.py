"""Reader for ngspice raw files (binary and ASCII, real and complex, one or more plots)."""

from dataclasses import dataclass, field
from pathlib import Path
import re

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    def key(self, name):
        """Stored name of a vector, or None.

        ngspice writes a let vector of voltage or current type under v(name) or i(name),
        so we look for those forms as well as the plain name.
        """
        name = name.lower()
        for stored in (name, f"v({name})", f"i({name})"):
            if stored in self.vectors:
                return stored
        return None

    def __getitem__(self, name):
        stored = self.key(name)
        if stored is None:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}' "
                               f"(it has {', '.join(self.vectors)})")
        return self.vectors[stored]

    def __contains__(self, name):
        return self.key(name) is not None

    @property
    def scale(self):
        """First vector (time or frequency) as a real array."""
        return np.real(next(iter(self.vectors.values())))


CONTENT = re.compile(rb"\S")
HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "option", "offset")


def read(path):
    """Return every plot of a raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while CONTENT.search(data, position):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def load(path, *names):
    """Return the first plot in the file that holds every named vector."""
    plots = read(path)
    for plot in plots:
        if all(name in plot for name in names):
            return plot
    missing = [name for name in names if name not in plots[0]]
    raise RawFileError(f"{path}: no vector {', '.join(missing)} in plot '{plots[0].name}'")


def _read_plot(data, position, path):
    header = {}
    variables = []

    # header lines up to Binary: or Values:
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header cut short at byte {position}")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.startswith(("\t", " ")) and "variables" in header:
            variables.append(_variable_line(line, path))
            continue
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        if key in ("binary", "values"):
            mode = key
            break
        if key == "variables":
            header["variables"] = True
            continue
        if key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots are not supported")
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        header[key] = value.strip()

    # header checks
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    flags = header["flags"].lower().split()
    if not flags or any(flag not in ("real", "complex", "padded") for flag in flags) \
            or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")
    is_complex = "complex" in flags
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no data")
    if len(variables) != count or [index for index, _ in variables] != list(range(count)):
        raise RawFileError(f"{path}: header lists {len(variables)} variables, "
                           f"expected {count} numbered from 0")

    # values
    if mode == "binary":
        values, position = _binary_values(data, position, points, count, is_complex, path)
    else:
        values, position = _ascii_values(data, position, points, count, is_complex, path)

    vectors = {name: values[:, index] for index, (_, name) in enumerate(variables)}
    plot = Plot(header.get("title", ""), header["plotname"], "complex" if is_complex else "real",
                vectors)
    return plot, position


def _variable_line(line, path):
    words = line.split()
    extras_ok = all("=" in word for word in words[3:])
    if len(words) < 3 or not words[0].isdigit() or not extras_ok:
        raise RawFileError(f"{path}: garbled variable line '{line.strip()[:60]}'")
    if any(word.startswith("dims=") for word in words[3:]):
        raise RawFileError(f"{path}: multi-dimensional vector '{words[1]}' is not supported")
    return int(words[0]), words[1].lower()


def _binary_values(data, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - position < size:
        found = (len(data) - position) // (count * width)
        raise RawFileError(f"{path}: truncated, {found} of {points} points")
    values = np.frombuffer(data, dtype="<c16" if is_complex else "<f8",
                           count=points * count, offset=position)
    position += size
    _next_plot_check(data, position, path)
    return values.reshape(points, count).copy(), position


def _ascii_values(data, position, points, count, is_complex, path):
    end = _next_header(data, position)
    words = data[position:end].decode("latin-1").split()
    expected = points * (count + 1)
    if len(words) < expected or not data[:end].endswith(b"\n"):
        raise RawFileError(f"{path}: truncated, {len(words) // (count + 1)} of {points} points")
    if len(words) > expected:
        raise RawFileError(f"{path}: garbled values, {len(words) - expected} extra words")

    table = np.array(words, dtype=object).reshape(points, count + 1)
    try:
        numbers = table[:, 0].astype(int)
        if is_complex:
            pairs = np.array([word.split(",") for word in table[:, 1:].ravel()], dtype=float)
            values = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(points, count)
        else:
            values = table[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: unparsed value in plot data") from None
    if not np.array_equal(numbers, np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return values, end


def _next_header(data, position):
    found = [data.find(marker, position) for marker in (b"\nTitle:", b"\nPlotname:")]
    found = [index + 1 for index in found if index >= 0]
    return min(found, default=len(data))


def _next_plot_check(data, position, path):
    start = CONTENT.search(data, position)
    if start and not data.startswith((b"Title:", b"Plotname:"), start.start()):
        raise RawFileError(f"{path}: garbled data, unexpected bytes after the last point")
