# Reader for ngspice wrdata files

import math
from pathlib import Path

import numpy as np

from rfmeasure import MeasureError


class WrdataError(MeasureError):
    pass


class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            available = " ".join(self.columns) or "none"
            raise WrdataError(f"{self.path}: no column named {name} (columns: {available})")
        return self.columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise WrdataError(f"{self.path}: column {name} is complex, a real vector is expected")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise WrdataError(
                f"{self.path}: column {name} is real, a complex vector "
                "(real and imaginary columns) is expected")
        return values


def _header(path, line):
    names = [name.lower() for name in line.split()]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WrdataError(f"{path}: line 1 is not a header of column names (found {name!r})")
    return names


def _groups(path, names):
    # Keep the first column on its own: it is the scale, and in operating-point output it is a
    # stray value that can share its name with the vector that follows.
    groups = [(names[0], [0])]
    seen = set()
    index = 1
    while index < len(names):
        name = names[index]
        paired = index + 1 < len(names) and names[index + 1] == name
        columns = [index, index + 1] if paired else [index]
        if name in seen:
            raise WrdataError(f"{path}: column name {name} appears more than once")
        seen.add(name)
        groups.append((name, columns))
        index += len(columns)
    return groups


def _rows(path, lines, width):
    # Parse in one go and fall back to a row-by-row scan only to name a fault
    try:
        data = np.loadtxt([line for _, line in lines], dtype=float, comments=None, ndmin=2)
        if data.shape[1] == width and np.all(np.isfinite(data)):
            return data
    except ValueError:
        pass
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise WrdataError(
                f"{path}: line {number} has {len(fields)} fields, the header names {width}")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise WrdataError(
                    f"{path}: line {number} has a non-numeric field {field!r}") from None
            if not math.isfinite(value):
                raise WrdataError(f"{path}: line {number} has a non-finite value {field!r}")
    raise WrdataError(f"{path}: data rows could not be read")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: input file is missing")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: input file is empty")

    # Parse the header and group complex pairs
    names = _header(path, lines[0][1])
    groups = _groups(path, names)
    if len(lines) < 2:
        raise WrdataError(f"{path}: input file has a header but no data rows")

    # Convert every row, checking field count and numbers
    data = _rows(path, lines[1:], len(names))

    # Collect vectors by name
    columns = {}
    for name, indices in groups[1:]:
        if len(indices) == 2:
            columns[name] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            columns[name] = data[:, indices[0]]
    columns.setdefault(names[0], data[:, 0])
    return Table(path, columns)
