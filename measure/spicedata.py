import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _columns(names, path):
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames before wrdata)")

    # a complex vector is two adjacent columns of one name
    vectors = []
    index = 0
    while index < len(names):
        name = names[index]
        if any(name == seen for seen, _ in vectors):
            raise MeasureError(f"{path}: vector '{name}' appears twice (set wr_singlescale before wrdata)")
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        vectors.append((name, width))
        index += width
    return vectors, len(names)


def read(path, names=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")
    vectors, count = _columns(lines[0][1], path)
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows below the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != count:
            raise MeasureError(f"{path}, line {number}: {len(fields)} columns where the header names {count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: a value is NaN or infinite")
        rows.append(row)
    table = np.array(rows)

    data = {}
    column = 0
    for name, width in vectors:
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
        column += width

    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(data)})")
    return data
