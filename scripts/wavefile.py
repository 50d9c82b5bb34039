# Shared reading and reporting for the waveform measurement scripts

import math
import os
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
QUANTITY = re.compile(r"(" + NUMBER.pattern + r")([fpnum]?)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class WaveError(Exception):
    pass


# Argument types

def quantity(text):
    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def window(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise ValueError(f"window must be START,STOP: {text!r}")
    start, stop = quantity(parts[0]), quantity(parts[1])
    if not stop > start:
        raise ValueError(f"window stop must follow its start: {text!r}")
    return start, stop


def figure_name(text):
    if not NAME.fullmatch(text):
        raise ValueError(f"not a figure name: {text!r}")
    return text


# Reading

def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR") or "."
    return os.path.join(folder, path)


def parse_number(field, where):
    if not NUMBER.fullmatch(field):
        raise WaveError(f"{where}: not a number: {field!r}")
    value = float(field)
    if not math.isfinite(value):
        raise WaveError(f"{where}: number out of range: {field!r}")
    return value


def load(path, columns):
    """Read a wrdata file and return its scale and the named columns."""
    full = resolve(path)
    try:
        with open(full) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {full}: {error.strerror}")

    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise WaveError(f"{full}: empty file")

    header = numbered[0][1]
    if any(NUMBER.fullmatch(name) for name in header):
        raise WaveError(f"{full}: no header line of vector names")
    names = [name.lower() for name in header]

    positions = []
    for column in columns:
        count = names.count(column.lower())
        if count != 1:
            problem = "absent" if count == 0 else "ambiguous"
            raise WaveError(f"{full}: column {column!r} {problem}; header has {' '.join(header)}")
        positions.append(names.index(column.lower()))

    rows = []
    line_numbers = [number for number, _ in numbered[1:]]
    for number, fields in numbered[1:]:
        where = f"{full}:{number}"
        if len(fields) != len(header):
            raise WaveError(f"{where}: {len(fields)} fields, header has {len(header)}")
        rows.append([parse_number(field, where) for field in fields])
    if not rows:
        raise WaveError(f"{full}: no data rows")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = line_numbers[int(np.argmax(steps <= 0)) + 1]
        raise WaveError(f"{full}:{bad}: {header[0]} does not increase")
    return time, [data[:, position] for position in positions]


def span(time, values, limits, minimum=3):
    start, stop = limits
    inside = (time >= start) & (time <= stop)
    count = int(np.count_nonzero(inside))
    if count < minimum:
        raise WaveError(f"window {start:g}..{stop:g} s holds {count} points, need {minimum}")
    return values[inside]


# Reporting

def report(figures):
    """Print name = value lines, all or none."""
    for name, value in figures:
        if not math.isfinite(value):
            raise WaveError(f"{name} is not finite: {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except WaveError as error:
        script = os.path.basename(sys.argv[0])
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
