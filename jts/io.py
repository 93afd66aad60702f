"""Readers for the benches' text output.

ngspice writes transient data with `set wr_singlescale`, `set wr_vecnames` and
`wrdata FILE v(a) v(b) ...`: one line of vector names (`time v(a) v(b)`), then
one row of numbers per time point. The small tables of the command benches
(`temp_c freq_hz`, ...) use the same layout: a header of names, then rows.
Lines that start with '#' are comments (a generated table names its generator
there). Every fault raises InputError naming the file and, where it has one,
the line.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import InputError


@dataclass(frozen=True)
class Table:
    """Columns of numbers read from one file, by name (names in lower case)."""

    path: str
    names: tuple
    data: dict
    lines: np.ndarray  # the file's line number of each row, for messages

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise InputError(
                f"{self.path}: no column '{name}' (columns: {', '.join(self.names)})"
            )
        return self.data[key]

    def __len__(self):
        return len(self.lines)


def _content_lines(path):
    """(line number, text) of every line that is neither blank nor a comment."""
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{path}: no such file")
    text = p.read_text(encoding="utf-8", errors="replace")
    lines = [(i + 1, s) for i, s in enumerate(text.splitlines())
             if s.strip() and not s.lstrip().startswith("#")]
    if not lines:
        raise InputError(f"{path}: empty file (no header, no data)")
    return lines


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _header(path, lines):
    lineno, text = lines[0]
    names = tuple(s.lower() for s in text.split())
    if any(_is_number(s) for s in names):
        raise InputError(
            f"{path}:{lineno}: no header line of column names "
            "(ngspice: set wr_vecnames before wrdata)"
        )
    dup = sorted({s for s in names if names.count(s) > 1})
    if dup:
        raise InputError(
            f"{path}:{lineno}: column name repeated: {', '.join(dup)} "
            "(ngspice: set wr_singlescale before wrdata)"
        )
    return names


def _rows(path, names, lines):
    """The numbers of every data row, as an array of shape (rows, columns)."""
    width = len(names)
    tokens = []
    for lineno, text in lines:
        row = text.split()
        if len(row) != width:
            raise InputError(
                f"{path}:{lineno}: {len(row)} values in a row, the header names {width}"
            )
        tokens.extend(row)
    try:
        values = np.array(tokens, dtype=float)
    except ValueError:
        _raise_first_non_numeric(path, names, lines)
    values = values.reshape(len(lines), width)
    bad = ~np.isfinite(values)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise InputError(
            f"{path}:{lines[r][0]}: {values[r, c]} (not a finite number) "
            f"in column '{names[c]}'"
        )
    return values


def _raise_first_non_numeric(path, names, lines):
    for lineno, text in lines:
        for col, token in enumerate(text.split()):
            if not _is_number(token):
                raise InputError(
                    f"{path}:{lineno}: non-numeric value '{token}' in column '{names[col]}'"
                )
    raise InputError(f"{path}: rows could not be read as numbers")


def read_table(path, columns=(), min_rows=1):
    """Read a header-and-rows table; `columns` must all be present."""
    path = str(path)
    lines = _content_lines(path)
    names = _header(path, lines)
    body = lines[1:]
    if len(body) < min_rows:
        raise InputError(f"{path}: {len(body)} data rows, at least {min_rows} needed")
    values = _rows(path, names, body)
    table = Table(path, names, {n: values[:, i] for i, n in enumerate(names)},
                  np.array([n for n, _ in body]))
    for name in columns:
        table[name]  # raises InputError naming the missing column
    return table


def read_wrdata(path, columns=()):
    """Read an ngspice wrdata file (single scale, vector names).

    The first column must be `time` and strictly increasing; `columns` are the
    vectors the caller will use and must all be present.
    """
    path = str(path)
    table = read_table(path, columns, min_rows=2)
    if table.names[0] != "time":
        raise InputError(
            f"{path}: first column is '{table.names[0]}', not 'time' "
            "(ngspice: a transient written with set wr_singlescale)"
        )
    _check_time_increasing(table)
    return table


def _check_time_increasing(table):
    t = table.data["time"]
    step = np.diff(t)
    if (step <= 0).any():
        k = int(np.flatnonzero(step <= 0)[0])
        raise InputError(
            f"{table.path}:{table.lines[k + 1]}: time {t[k + 1]:.9g} s is not after "
            f"{t[k]:.9g} s on line {table.lines[k]} (time must increase strictly)"
        )
