"""Result tables that the benches write from ngspice's .control section."""

import math


class TableError(ValueError):
    pass


def read(path, columns):
    """Rows of a whitespace table whose first line names its columns, as dicts of floats."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines:
        raise TableError(f"{path}: empty")

    header, rows = lines[0], []
    if missing := [name for name in columns if name not in header]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise TableError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            row = {name: float(word) for name, word in zip(header, words)}
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise TableError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def write(path, columns, rows):
    """A whitespace table that read() takes back: the column names, then each row's values in that order."""
    with open(path, "w") as out:
        out.write(" ".join(columns) + "\n")
        for row in rows:
            out.write(" ".join(f"{row[name]:.10g}" for name in columns) + "\n")
