"""Reader for ngspice raw files, binary and ascii."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """The file is missing, cut short or not a raw file that we can read."""


class MissingVector(KeyError):
    """A vector that the raw file does not hold."""


class RawPlot(dict):
    """Vectors of one plot by lower-case name, with the scale's name and the header."""

    def __init__(self, vectors, scale, plotname="", title="", flags=()):
        super().__init__(vectors)
        self.scale = scale
        self.plotname = plotname
        self.title = title
        self.flags = tuple(flags)

    def __missing__(self, name):
        raise MissingVector(f"no vector {name!r} in the plot {self.plotname!r}; it has {', '.join(self)}")

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return super().__contains__(name.lower())


# Header keys of ngspice's writer. Any other line in a header is an error.
_KNOWN = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option", "offset"}
_FLAGS = {"real", "complex", "padded", "unpadded"}


def read_raw(path, plot=None):
    """The plot of a raw file whose name contains `plot` (the first one by default).

    Names are lower case. A node voltage written as v(node) is also found as node, and a branch
    current i(name) as name#branch, unless the file already holds that name.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"can't read {path}: {error.strerror}") from None
    if not data:
        raise RawFileError(f"{path} is empty")

    plots, position = [], 0
    while position < len(data):
        if not data[position:].strip():
            break
        found, position = _read_plot(data, position, path)
        plots.append(found)

    if not plots:
        raise RawFileError(f"{path} holds no plot")
    if plot is None:
        return plots[0]
    chosen = [found for found in plots if plot.lower() in found.plotname.lower()]
    if not chosen:
        raise RawFileError(f"{path} has no plot named like {plot!r}: {', '.join(found.plotname for found in plots)}")
    return chosen[0]


def _read_plot(data, position, path):
    header, count, points, flags, names = {}, None, None, (), []

    # header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        try:
            line = data[position:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: a header line is not text, at byte {position}") from None
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: not a header line: {line[:80]!r}")
        if key in ("binary", "values"):
            binary = key == "binary"
            break
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: the variables come before their number")
            names, position = _read_names(data, position, count, path)
            continue
        if key not in _KNOWN:
            raise RawFileError(f"{path}: unknown header line {line[:80]!r}")
        header[key] = value.strip()
        if key == "flags":
            flags = tuple(value.lower().split())
            if not flags or not set(flags) <= _FLAGS:
                raise RawFileError(f"{path}: unknown flags {value.strip()!r}")
        elif key in ("no. variables", "no. points"):
            try:
                number = int(value)
            except ValueError:
                raise RawFileError(f"{path}: {line!r} is not a count") from None
            if number < 0 or key == "no. variables" and number < 1:
                raise RawFileError(f"{path}: {line!r} is not a count")
            if key == "no. variables":
                count = number
            else:
                points = number

    if count is None or points is None or not names:
        raise RawFileError(f"{path}: the header lacks the number of variables or points, or the variables")
    if "flags" not in header:
        raise RawFileError(f"{path}: the header has no flags")
    complex_data = "complex" in flags

    if binary:
        width = 16 if complex_data else 8
        size = count * points * width
        if len(data) - position < size:
            raise RawFileError(f"{path}: cut short, {len(data) - position} bytes of data where {size} are declared")
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position).copy()
        position += size
        if complex_data:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table, position = _read_values(data, position, count, points, complex_data, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: the data hold values that are not finite")

    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index]
        vectors[name] = column.real.copy() if complex_data and index == 0 else column.copy()
    for name in names:
        alias = _alias(name)
        if alias and alias not in vectors:
            vectors[alias] = vectors[name]

    plot = RawPlot(vectors, names[0], header.get("plotname", ""), header.get("title", ""), flags)
    return plot, position


def _read_names(data, position, count, path):
    names = []
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends inside its variables")
        try:
            words = data[position:end].decode("utf-8").split()
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: a variable line is not text") from None
        position = end + 1
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: variable {index} is garbled: {' '.join(words)[:80]!r}")
        name = words[1].lower()
        if name in names:
            raise RawFileError(f"{path}: the variable {name} is there twice")
        names.append(name)
    return names, position


def _read_values(data, position, count, points, complex_data, path):
    # The values section ends where the next plot's title begins, or at the end of the file.
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    try:
        words = data[position:end].decode("utf-8").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the values are not text") from None
    if len(words) != points * (count + 1):
        raise RawFileError(f"{path}: {len(words)} words of values where {points} points of {count} variables are declared")

    table = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered {row[0]!r}")
        for index, word in enumerate(row[1:]):
            table[point, index] = _number(word, complex_data, path)
    return table, end


def _number(word, complex_data, path):
    try:
        if complex_data:
            real, comma, imaginary = word.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: {word[:40]!r} is not a number") from None


def _alias(name):
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return None

