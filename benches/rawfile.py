"""Reading an ngspice binary raw file (one real transient plot) and finding edges in it."""

import numpy as np


def read(path):
    """{vector name (lower case): numpy array} of the first plot of an ngspice binary raw file."""
    data = open(path, "rb").read()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode("latin-1").split("\n")
    count = points = None
    names, in_vars = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: a complex plot, not a transient")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: unreadable raw header")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size < count * points:  # a run cut short writes fewer points than the header says
        points = body.size // count
    table = body[:count * points].reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def sample(t, v, times):
    """v at the given times, by linear interpolation."""
    return np.interp(times, t, v)
