"""Reductions of simulator output"""

import math
import re

import numpy as np


class MeasurementError(ValueError):
    """Simulator output that cannot give the figure asked for."""


VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#\[\]]*)\s*=\s*(\S+)\s*$")


def parse_values(text, required=()):
    """Return the ``name = value`` lines of ngspice output as a dict of floats."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            name, token = match.group(1).lower(), match.group(2)
            try:
                values[name] = float(token)
            except ValueError:
                raise MeasurementError(f"{name} = {token} is not a number") from None
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise MeasurementError(f"missing from the output: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return values


def read_columns(path, columns):
    """Read a wrdata file of real vectors into an array of shape (rows, columns)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return table


def as_curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("x and y must be one-dimensional and of equal length")
    if len(x) < 2:
        raise MeasurementError("a curve needs at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a curve holds a value that is not finite")
    return x, y


def crossing(x, y, level=0.0):
    """Return x where y first crosses level, interpolated linearly."""
    x, y = as_curve(x, y)
    above = y - level
    for index in range(len(x) - 1):
        first, second = above[index], above[index + 1]
        if first == 0.0:
            return float(x[index])
        if first * second < 0.0:
            return float(x[index] + (x[index + 1] - x[index]) * first / (first - second))
    if above[-1] == 0.0:
        return float(x[-1])
    raise MeasurementError(f"the curve never reaches {level:g}")


def slope(x, y):
    """Return the least-squares slope dy/dx."""
    x, y = as_curve(x, y)
    spread = x - x.mean()
    denominator = float(np.dot(spread, spread))
    if denominator == 0.0:
        raise MeasurementError("all x values are equal")
    return float(np.dot(spread, y - y.mean()) / denominator)


def slope_at(x, y, point, half_width):
    """Return the slope of y over the points within half_width of x = point."""
    x, y = as_curve(x, y)
    near = np.abs(x - point) <= half_width
    if np.count_nonzero(near) < 2:
        raise MeasurementError(f"fewer than two points within {half_width:g} of {point:g}")
    return slope(x[near], y[near])


def integrate_density(frequency, density):
    """Integrate a power spectral density (units^2/Hz) over frequency.

    Each interval is taken as a power law between its end points, which is exact for
    flat and 1/f densities on any grid.
    """
    frequency, density = as_curve(frequency, density)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError("a power density is negative")
    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        s1, s2 = density[index], density[index + 1]
        if s1 == 0.0 or s2 == 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1.0) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)
    return total


def rms(frequency, density):
    return math.sqrt(integrate_density(frequency, density))


def worst(values, target=0.0):
    """Return the value farthest from target."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    return max(values, key=lambda value: abs(value - target))
