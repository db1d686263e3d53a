# Simulator output readers

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
PRINT_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a dict of arrays keyed by vector name and "time".

    Both layouts are accepted: a time and value pair per vector (the default) and
    one shared time column (wr_singlescale). A wr_vecnames header line is checked
    against the names when present.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique and not 'time': {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not lines:
        raise ValueError(f"wrdata file is empty: {path}")

    # Pick the layout from the column count
    count = len(names)
    width = len(lines[0][1])
    if width == 2 * count:
        time_columns = list(range(0, width, 2))
        value_columns = list(range(1, width, 2))
    elif width == count + 1:
        time_columns = [0]
        value_columns = list(range(1, width))
    else:
        raise ValueError(
            f"{path}: {width} columns do not fit {count} vectors "
            f"(expected {2 * count} in pairs or {count + 1} with one time column)"
        )

    # Check the header written by wr_vecnames
    header = lines[0][1]
    if not any(_is_number(token) for token in header):
        expected = [None] * width
        for column in time_columns:
            expected[column] = "time"
        for column, name in zip(value_columns, names):
            expected[column] = name
        if [token.lower() for token in header] != [name.lower() for name in expected]:
            raise ValueError(f"{path}: header {header} does not match {expected}")
        lines = lines[1:]

    # Parse the rows
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in the data")

    # Check that every scale is the same and rising
    time = table[:, time_columns[0]]
    if len(time_columns) == 1 and width >= 4 and width % 2 == 0:
        if all(np.array_equal(table[:, column], time) for column in range(2, width, 2)):
            raise ValueError(f"{path}: holds {width // 2} time and value pairs, not {count} vectors")
    for column in time_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: vectors do not share one time scale")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time falls")

    # Keep the last of rows that print the same time. ngspice takes steps of
    # about 1e-17 s at breakpoints, finer than wrdata prints.
    keep = np.append(np.diff(time) > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")

    waves = {"time": time[keep]}
    for column, name in zip(value_columns, names):
        waves[name] = table[keep, column]
    return waves


def read_prints(text, required=()):
    """Read "name = value" lines of a simulator log into a dict of floats.

    Names are folded to lower case, as ngspice prints them. Lines whose value is
    not a plain number are skipped unless their name is required, and a required
    name that is missing, repeated or unparsable fails.
    """
    if not isinstance(text, str):
        raise ValueError("log text must be a string")
    if isinstance(required, str):
        raise ValueError("required must be a list of names, not one string")
    wanted = {name.lower() for name in required}
    values = {}
    seen = set()

    for number, line in enumerate(text.splitlines(), 1):
        match = PRINT_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        token = match.group(2)

        # Parse the value, ignoring extra fields such as "at="
        value = None
        if re.fullmatch(NUMBER, token):
            value = float(token)
            if not math.isfinite(value):
                value = None
        if name in wanted:
            if value is None:
                raise ValueError(f"line {number}: value of {name} is not a number: {line.strip()!r}")
            if name in seen:
                raise ValueError(f"line {number}: {name} is printed more than once")
            seen.add(name)
        if value is not None:
            values[name] = value

    missing = sorted(wanted - values.keys())
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    return values
