"""Reader for ngspice raw files."""

import pathlib
import re

import numpy

from .errors import MeasureError

KNOWN_FLAGS = {"real", "complex", "padded"}
DATA_MARKERS = ("Binary:", "Values:")
BRANCH = re.compile(r"^i\((.+)\)$")
NODE = re.compile(r"^v\((.+)\)$")


class Plot:
    """One plot of a raw file, with its vectors as columns."""

    def __init__(self, path, number, name, names, values):
        self.path = path
        self.number = number
        self.name = name
        self.names = names
        self.values = values
        self._columns = {}
        for column, vector in enumerate(names):
            self._columns.setdefault(_key(vector), column)

    @property
    def is_complex(self):
        return numpy.iscomplexobj(self.values)

    @property
    def points(self):
        return self.values.shape[0]

    def describe(self):
        return f"{self.path}: plot {self.number} ({self.name})"

    def vector(self, name):
        """Return a copy of the vector with this name, in any case."""
        for candidate in _aliases(_key(name)):
            if candidate in self._columns:
                return self.values[:, self._columns[candidate]].copy()
        raise MeasureError(
            f"{self.describe()} has no vector {name!r} (it holds {', '.join(self.names)})")


def read(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such raw file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not data.strip():
        raise MeasureError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
        position = _skip_space(data, position)
        if position == len(data):
            return plots


def read_plot(path, number=None):
    """Read one plot, counted from 1; without a number the file must hold one plot."""
    plots = read(path)
    if number is None:
        if len(plots) > 1:
            names = ", ".join(f"{plot.number} ({plot.name})" for plot in plots)
            raise MeasureError(f"{path}: holds {len(plots)} plots ({names}), so a plot number must be given")
        return plots[0]
    if not 1 <= number <= len(plots):
        raise MeasureError(f"{path}: has no plot {number} (it holds {len(plots)})")
    return plots[number - 1]


def _key(name):
    return "".join(name.split()).lower()


def _aliases(key):
    names = [key]
    branch = BRANCH.match(key)
    node = NODE.match(key)
    if branch:
        names.append(f"{branch.group(1)}#branch")
    elif key.endswith("#branch"):
        names.append(f"i({key[:-len('#branch')]})")
    elif node:
        names.append(node.group(1))
    elif "(" not in key:
        names.append(f"v({key})")
    return names


def _skip_space(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _line(path, data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled raw file, {where} holds bytes that are not text") from None
    return text.rstrip("\r"), end + 1


def _count(path, fields, key, number):
    if key not in fields:
        raise MeasureError(f"{path}: garbled header of plot {number}, no {key!r} line")
    text = fields[key]
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{path}: garbled header of plot {number}, {key!r} reads {text!r}")
    return int(text)


def _read_plot(path, data, position, number):
    fields, names, marker, position = _read_header(path, data, position, number)
    plot_name = fields.get("Plotname")
    if not plot_name:
        raise MeasureError(f"{path}: garbled header of plot {number}, no 'Plotname' line")
    points = _count(path, fields, "No. Points", number)

    # Check the flags
    flags = set(fields.get("Flags", "").lower().split())
    unknown = flags - KNOWN_FLAGS
    if unknown or len(flags & {"real", "complex"}) != 1:
        raise MeasureError(
            f"{path}: garbled header of plot {number}, 'Flags' reads {fields.get('Flags', '')!r}")
    is_complex = "complex" in flags

    # Read the values
    label = f"plot {number} ({plot_name})"
    if marker == "Binary:":
        values, position = _binary_values(path, data, position, label, points, len(names), is_complex)
    else:
        values, position = _ascii_values(path, data, position, label, points, names, is_complex)

    # Reject NaN and infinity
    finite = numpy.isfinite(values)
    if not finite.all():
        point, column = numpy.argwhere(~finite)[0]
        raise MeasureError(
            f"{path}: {label} holds a value that is not finite in {names[column]} at point {point}")

    return Plot(path, number, plot_name, names, values), position


def _read_header(path, data, position, number):
    where = f"the header of plot {number}"
    line, position = _line(path, data, position, where)
    if not line.startswith("Title:"):
        if number == 1:
            raise MeasureError(f"{path}: not an ngspice raw file, the first line reads {line[:40]!r}")
        raise MeasureError(f"{path}: unexpected data after plot {number - 1}")

    fields = {}
    names = None
    while True:
        if position >= len(data):
            raise MeasureError(f"{path}: header of plot {number} ends without a Binary or Values line")
        line, position = _line(path, data, position, where)
        if line in DATA_MARKERS:
            break
        if line == "Variables:":
            names, position = _read_variables(path, data, position, number, fields)
            continue
        key, colon, value = line.partition(":")
        if not colon or not key.strip() or key != key.lstrip():
            raise MeasureError(f"{path}: garbled header of plot {number}, line {line[:60]!r}")
        fields[key.strip()] = value.strip()

    if names is None:
        raise MeasureError(f"{path}: garbled header of plot {number}, no 'Variables' list")
    return fields, names, line, position


def _read_variables(path, data, position, number, fields):
    count = _count(path, fields, "No. Variables", number)
    if count == 0:
        raise MeasureError(f"{path}: garbled header of plot {number}, it lists no variables")
    names = []
    for index in range(count):
        if position >= len(data):
            raise MeasureError(f"{path}: header of plot {number} ends inside its variable list")
        line, position = _line(path, data, position, f"the variable list of plot {number}")
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise MeasureError(
                f"{path}: garbled header of plot {number}, variable {index} reads {line[:60]!r}")
        names.append(parts[1])
    return names, position


def _binary_values(path, data, position, label, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        raise MeasureError(
            f"{path}: {label} is truncated, {available} of {size} data bytes "
            f"({available // (count * width)} of {points} points)")

    # Read little-endian doubles, the host order of ngspice on x86 and ARM
    values = numpy.frombuffer(data, "<f8", points * count * (2 if is_complex else 1), position)
    if is_complex:
        pairs = values.reshape(points, count, 2)
        values = pairs[..., 0] + 1j * pairs[..., 1]
    else:
        values = values.reshape(points, count).copy()
    return values, position + size


def _ascii_values(path, data, position, label, points, names, is_complex):
    values = numpy.empty((points, len(names)), complex if is_complex else float)
    for point in range(points):
        for column, name in enumerate(names):
            position = _skip_space(data, position)
            if position >= len(data):
                raise MeasureError(f"{path}: {label} is truncated, it ends at point {point} of {points}")
            line, position = _line(path, data, position, f"the values of {label}")
            tokens = line.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise MeasureError(
                        f"{path}: garbled values in {label}, point {point} starts {line[:60]!r}")
                tokens = tokens[1:]
            if len(tokens) != 1:
                raise MeasureError(
                    f"{path}: garbled values in {label}, {name} at point {point} reads {line[:60]!r}")
            values[point, column] = _number(path, tokens[0], label, name, point, is_complex)
    return values, position


def _number(path, text, label, name, point, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasureError(
            f"{path}: garbled values in {label}, {name} at point {point} reads {text[:40]!r}") from None
