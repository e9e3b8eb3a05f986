# ngspice raw file reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points", "variables")


class RawFileError(ValueError):
    pass


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list
    vectors: dict

    def __getitem__(self, name):
        for key, values in self.vectors.items():
            if key.lower() == name.lower():
                return values
        raise RawFileError(f"plot '{self.plotname}' has no vector '{name}' "
                           f"(it has {', '.join(self.names)})")

    def __contains__(self, name):
        return name.lower() in (key.lower() for key in self.vectors)


def read_raw(path, plot=None):
    """Read one plot, chosen by index or plot name when the file holds several."""
    plots = read_all(path)
    if plot is None:
        if len(plots) != 1:
            names = ", ".join(p.plotname for p in plots)
            raise RawFileError(f"{path}: holds {len(plots)} plots ({names}), choose one")
        return plots[0]
    if isinstance(plot, str) and plot.lstrip("-").isdigit():
        plot = int(plot)
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: no plot {plot} among {len(plots)}")
        return plots[plot]
    matches = [p for p in plots if p.plotname.lower() == str(plot).lower()]
    if len(matches) != 1:
        raise RawFileError(f"{path}: {len(matches)} plots named '{plot}'")
    return matches[0]


def read_all(path):
    data = Path(path).read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty file")
    plots, position = [], 0
    while position < len(data):
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected data after plot {len(plots)}")
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots)}: {error}") from None
        plots.append(plot)
    return plots


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("header ends before Binary: or Values:")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data, position):
    fields, names = {}, []
    while True:
        line, position = _next_line(data, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawFileError(f"unparsable header line '{line}'")
        if key in ("binary", "values"):
            return fields, names, key, position
        if key in fields:
            raise RawFileError(f"repeated header field '{key}'")
        fields[key] = value.strip()

        # Collect the indented variable lines
        if key == "variables":
            while data[position:position + 1] in (b"\t", b" "):
                line, position = _next_line(data, position)
                names.append(_parse_variable(line, len(names)))


def _parse_variable(line, index):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawFileError(f"bad variable line '{line.strip()}', expected index {index}")
    return parts[1]


def _count(fields, key):
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"bad '{key}' value '{fields[key]}'") from None
    if value < 1:
        raise RawFileError(f"'{key}' must be at least 1, not {value}")
    return value


def _read_plot(data, position):
    fields, names, kind, position = _read_header(data, position)

    # Check the header against itself
    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise RawFileError(f"missing header field(s): {', '.join(missing)}")
    count, points = _count(fields, "no. variables"), _count(fields, "no. points")
    if len(names) != count:
        raise RawFileError(f"header declares {count} variables but lists {len(names)}")
    if len({name.lower() for name in names}) != count:
        raise RawFileError("duplicate variable names")
    flags = fields["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or "unpadded" in flags:
        raise RawFileError(f"unsupported flags '{fields['flags']}'")
    is_complex = flags[0] == "complex"

    # Read the values
    if kind == "binary":
        table, position = _read_binary(data, position, points, count, is_complex)
    else:
        table, position = _read_ascii(data, position, points, count, is_complex)
    if not np.all(np.isfinite(table)):
        point, column = np.argwhere(~np.isfinite(table))[0]
        raise RawFileError(f"non-finite value in '{names[column]}' at point {point}")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return RawPlot(fields["title"], fields["plotname"], fields["flags"], names, vectors), position


def _read_binary(data, position, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    chunk = data[position:position + size]
    if len(chunk) < size:
        raise RawFileError(f"binary data holds {len(chunk)} of {size} bytes")
    values = np.frombuffer(chunk, dtype="<f8").reshape(points, count, width)
    table = values[..., 0] + 1j * values[..., 1] if is_complex else values[..., 0]
    return table, position + size


def _read_ascii(data, position, points, count, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    block = data[position:end]
    if not block.endswith(b"\n"):
        raise RawFileError("ASCII data ends inside a line")
    tokens = block.decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawFileError(f"ASCII data holds {len(tokens)} of {expected} entries")
    rows = [tokens[row * (count + 1):(row + 1) * (count + 1)] for row in range(points)]
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise RawFileError(f"point index '{row[0]}' where {point} was expected")
        table[point] = [_parse_value(token, is_complex) for token in row[1:]]
    return table, end


def _parse_value(token, is_complex):
    try:
        if not is_complex:
            return float(token)
        real, imaginary = token.split(",")
        return complex(float(real), float(imaginary))
    except ValueError:
        raise RawFileError(f"non-numeric value '{token}'") from None
