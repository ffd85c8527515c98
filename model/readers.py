# ============================================================================
# readers.py : settings and column files of the corner folder
# ============================================================================

import math

import numpy as np


class ModelError(Exception):
    pass


def _lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    numbered = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if line:
            numbered.append((number, line))
    if not numbered:
        raise ModelError(f"{path}: no data")
    return numbered


# ----------------------------------------------------------------------------
# name = value
# ----------------------------------------------------------------------------
class Settings:
    """Values of a `name = value` file, each read once by its kind."""

    def __init__(self, path, values):
        self.path   = path
        self.values = values

    def text(self, name):
        if name not in self.values:
            raise ModelError(f"{self.path}: no value for {name}")
        return self.values[name]

    def number(self, name):
        text = self.text(name)
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{self.path}: {name} = '{text}' is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{self.path}: {name} = {text} is not finite")
        return value

    def integer(self, name):
        value = self.number(name)
        if value != int(value):
            raise ModelError(f"{self.path}: {name} = {self.text(name)} is not a whole number")
        return int(value)


def read_settings(path):
    values = {}
    for number, line in _lines(path):
        if "=" not in line:
            raise ModelError(f"{path} line {number}: '{line}' is not name = value")
        name, value = (part.strip() for part in line.split("=", 1))
        if not name or not value or " " in name:
            raise ModelError(f"{path} line {number}: '{line}' is not name = value")
        if name in values:
            raise ModelError(f"{path} line {number}: {name} is given twice")
        values[name] = value
    return Settings(path, values)


# ----------------------------------------------------------------------------
# Columns under a header line
# ----------------------------------------------------------------------------
def read_columns(path, names):
    """The named columns of a whitespace table whose first line is its header.

    Returns a dict of name -> float array. Every row must have a finite
    number in every column of the header.
    """
    numbered = _lines(path)
    header_line, header = numbered[0]
    header = header.split()
    if len(set(header)) != len(header):
        raise ModelError(f"{path} line {header_line}: repeated column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path} line {header_line}: no column {', '.join(missing)} "
                         f"(header: {' '.join(header)})")
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number}: '{line}' holds a field that is not a number")
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_grid(path, names, step_ps, first_ps=None):
    """Columns of a table whose time_ps column lies on a uniform grid."""
    columns = read_columns(path, ["time_ps"] + list(names))
    times   = columns["time_ps"]
    start   = times[0] if first_ps is None else first_ps
    expected = start + step_ps * np.arange(len(times))
    off = np.flatnonzero(np.abs(times - expected) > 1e-3)
    if len(off):
        row = int(off[0])
        raise ModelError(f"{path}: row {row + 1} at {times[row]} ps is off the {step_ps} ps grid "
                         f"from {start} ps")
    return columns
