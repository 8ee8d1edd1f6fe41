# ------------------------------------------------------------------
# waves.py: ngspice wrdata records on a uniform grid
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

STEP = 5e-12


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def _fault(path, names, lines):
    """The first line that does not parse, as an error to raise."""
    for number, line in lines:
        fields = line.split()
        if len(fields) != len(names):
            return ValueError(f"{path}: line {number}: {len(fields)} values, "
                              f"expected {len(names)}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                return ValueError(f"{path}: line {number}: non-numeric value "
                                  f"'{field}'")
    return ValueError(f"{path}: unreadable data rows")


def read(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line)
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    number, header = lines[0]
    names = header.split()
    if names[0] != "time":
        raise ValueError(f"{path}: line {number}: first column is "
                         f"'{names[0]}', expected a header that starts "
                         f"with 'time'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: line {number}: repeated column "
                         f"{', '.join(repeated)}")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    try:
        table = np.loadtxt([line for _, line in rows], ndmin=2, comments=None)
    except ValueError:
        raise _fault(path, names, rows) from None
    if table.shape[1] != len(names):
        raise _fault(path, names, rows)
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise ValueError(f"{path}: line {number}: NaN or infinite value")
    data = {name: table[:, index] for index, name in enumerate(names)}

    # Near breakpoints ngspice takes steps far below a femtosecond, which
    # print as equal times unless the deck sets numdgt=15 before wrdata.
    rising = np.diff(data["time"]) > 0
    if not rising.all():
        first = int(np.argmin(rising)) + 1
        raise ValueError(f"{path}: line {rows[first][0]}: time does not "
                         f"increase (a deck must set numdgt=15 before wrdata)")
    return data


# ------------------------------------------------------------------
# Resampling
# ------------------------------------------------------------------

def resample(data, step=STEP, source="record"):
    """Every column linearly interpolated onto time[0] + k * step."""
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError(f"{source}: time must have two or more "
                         f"increasing points")
    count = int(math.floor((time[-1] - time[0]) / step + 1e-6)) + 1
    grid = time[0] + step * np.arange(count)
    return {name: grid if name == "time" else np.interp(grid, time, values)
            for name, values in data.items()}


def load(path, columns=(), step=STEP):
    """read(path), checked for the named columns, on a uniform grid."""
    data = read(path)
    missing = [name for name in columns if name not in data]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)} "
                         f"(columns are {' '.join(data)})")
    return resample(data, step, source=str(path))
