from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def load(path, required_names=(), min_rows=2):
    path = Path(path)
    text = read_text(path)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    names = [name.lower() for name in lines[0][1].split()]
    for name in names:
        if _is_number(name):
            raise MeasureError(f"{path}: first line must name the columns, found the number {name}")
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"{path}: column {name} appears twice")
        seen.add(name)
    missing = [name for name in required_names if name.lower() not in seen]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (has {' '.join(names)})")

    # BODY
    fields = []
    for number, line in lines[1:]:
        row = line.split()
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields where the header names {len(names)}")
        fields.extend(row)
    if len(lines) - 1 < min_rows:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, at least {min_rows} needed")
    try:
        data = np.array(fields, dtype=float).reshape(-1, len(names))
    except ValueError:
        _garbled(path, lines[1:], names)
        raise MeasureError(f"{path}: unreadable numbers") from None
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{lines[row + 1][0]}: {data[row, column]} in column {names[column]}")

    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: column {names[0]} is not in ascending order")
    return {name: data[:, column] for column, name in enumerate(names)}


def _garbled(path, lines, names):
    for number, line in lines:
        for name, field in zip(names, line.split()):
            if not _is_number(field):
                raise MeasureError(f"{path}:{number}: garbled number {field!r} in column {name}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
