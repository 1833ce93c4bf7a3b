import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def canonical(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


class Wrdata:
    """Vectors of one file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale. Every other vector takes one column, or two
    adjacent columns of the same name (real, imaginary) when it is complex.
    A name is found with or without v() or i(), so v(out) also finds out
    and i(vprobe) finds vprobe#branch.
    """

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise WrdataError(f"{self.path}: cannot read ({error.strerror})") from None

        lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
        if not lines:
            raise WrdataError(f"{self.path}: empty file")
        header_number, header = lines[0]
        if is_number(header[0]):
            raise WrdataError(f"{self.path}: no header of vector names (set wr_vecnames)")
        if len(lines) < 2:
            raise WrdataError(f"{self.path}: no data rows")

        table = np.empty((len(lines) - 1, len(header)))
        for row, (number, fields) in enumerate(lines[1:]):
            if len(fields) != len(header):
                raise WrdataError(
                    f"{self.path}:{number}: {len(fields)} columns where the header has {len(header)}"
                )
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WrdataError(f"{self.path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise WrdataError(f"{self.path}:{number}: NaN or infinite value")
            table[row] = values

        self.scale = canonical(header[0])
        self.columns = {self.scale: table[:, 0]}
        self.ambiguous = set()

        # group the remaining columns into vectors
        column = 1
        while column < len(header):
            width = 1
            while column + width < len(header) and header[column + width] == header[column]:
                width += 1
            if width > 2:
                raise WrdataError(f"{self.path}: {width} adjacent columns named {header[column]}")
            name = canonical(header[column])
            values = table[:, column] if width == 1 else table[:, column] + 1j * table[:, column + 1]
            if name == self.scale and np.array_equal(values.real, self.columns[name]):
                pass  # the scale listed again, as 'wrdata FILE all' does
            elif name in self.columns:
                self.ambiguous.add(name)
            else:
                self.columns[name] = values
            column += width

    @property
    def names(self):
        return list(self.columns)

    def vector(self, name):
        key = canonical(name)
        if key in self.ambiguous:
            raise WrdataError(f"{self.path}: vector {name} appears more than once")
        if key not in self.columns:
            raise WrdataError(f"{self.path}: no vector {name}")
        return self.columns[key]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise WrdataError(f"{self.path}: vector {name} is complex where a real one is expected")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise WrdataError(f"{self.path}: vector {name} is real where a complex one is expected")
        return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
