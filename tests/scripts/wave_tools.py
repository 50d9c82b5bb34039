# Waveform writing and result parsing for the script tests

import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wave(path, columns):
    """Write columns (name to array, scale first) the way wrdata does."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


class Result:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def figure(self, name):
        assert self.returncode == 0, self.stderr
        assert name in self.figures, self.stdout
        return self.figures[name]
