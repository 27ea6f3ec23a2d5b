# Generated start files

import math


class StartFileError(ValueError):
    """A start file line that can't be read."""


def read_start_file(path):
    """Node voltages of a start file: one node and its voltage a line, comments after '*'."""
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise StartFileError(f"{path}: cannot read the line {line!r}") from None
        if not math.isfinite(value):
            raise StartFileError(f"{path}: {fields[0]} is {value}")
        found[fields[0]] = value
    return found
