from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    variables: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.variables:
            known = ", ".join(self.variables)
            raise RawFileError(f"no variable {name!r} in plot {self.name!r}; known: {known}")
        return self.variables[key]

    def __contains__(self, name):
        return name.lower() in self.variables


# header keys written by ngspice; 'Command' and 'Option' carry nothing we need
KNOWN_KEYS = {"title", "date", "command", "option", "plotname", "flags",
              "no. variables", "no. points", "dimensions", "variables",
              "binary", "values"}


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("ascii", errors="replace").rstrip("\r"), end + 1


def _parse_header(data, position, path):
    header = {}
    names = []
    while position < len(data):
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key not in KNOWN_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        value = value.strip()

        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                line, position = _next_line(data, position)
                fields = line.split()
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line {line!r}")
                names.append(fields[1].lower())
            header["names"] = names
            continue

        if key in ("binary", "values"):
            header["format"] = key
            return header, position

        header[key] = value
    raise RawFileError(f"{path}: header ends without 'Binary:' or 'Values:'")


def _header_int(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: missing header line {key!r}")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: bad {key!r} value {header[key]!r}") from None


def _read_binary(data, position, count, points, is_complex, path):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if position + size > len(data):
        raise RawFileError(f"{path}: binary data truncated, expected {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _parse_number(text, is_complex, path):
    try:
        if is_complex:
            real, _, imaginary = text.partition(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad value {text!r}") from None


def _read_ascii(data, position, count, points, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    tokens = []
    while len(tokens) < points * (count + 1) and position < len(data):
        line, next_position = _next_line(data, position)
        if ":" in line:
            break
        tokens.extend(line.split())
        position = next_position
    if len(tokens) < points * (count + 1):
        raise RawFileError(f"{path}: ascii data truncated, expected {points} points of {count} variables")
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point index {row[0]!r} where {point} was expected")
        for column, text in enumerate(row[1:]):
            table[point, column] = _parse_number(text, is_complex, path)
    return table, position


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while data[position:].strip():
        header, position = _parse_header(data, position, path)
        count = _header_int(header, "no. variables", path)
        points = _header_int(header, "no. points", path)
        names = header.get("names")
        if count <= 0 or not names:
            raise RawFileError(f"{path}: plot has no variables")
        if points <= 0:
            raise RawFileError(f"{path}: plot has no points")
        if "flags" not in header:
            raise RawFileError(f"{path}: missing header line 'Flags'")
        is_complex = "complex" in header["flags"].lower()

        if header["format"] == "binary":
            table, position = _read_binary(data, position, count, points, is_complex, path)
        else:
            table, position = _read_ascii(data, position, count, points, is_complex, path)
        if not np.all(np.isfinite(table)):
            raise RawFileError(f"{path}: NaN or infinite values in plot {header.get('plotname', '')!r}")

        variables = {name: table[:, column].copy() for column, name in enumerate(names)}
        plots.append(Plot(header.get("title", ""), header.get("plotname", ""), variables))
    return plots


def load(path):
    return read_raw(path)[-1]
