import math
from collections.abc import Mapping
from numbers import Real


class ParetoError(ValueError):
    pass


# CHECKED VALUES

def _keys(objectives):
    if isinstance(objectives, str) or not objectives:
        raise ParetoError(f"objectives must be a non-empty list of key names, not {objectives!r}")
    return list(objectives)


def _numbers(point, keys, label):
    if not isinstance(point, Mapping):
        raise ParetoError(f"{label} is a {type(point).__name__}, not a table")
    values = []
    for key in keys:
        if key not in point:
            raise ParetoError(f"{label} has no {key}")
        value = point[key]
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ParetoError(f"{label} has {key} = {value!r}, not a finite number")
        values.append(value)
    return values


# DOMINANCE

# Pereira-Arroyo et al., "Multi-objective Optimization of MCML Circuits Using a Genetic
# Algorithm", section 3.1. Every objective is minimised.
def _dominates(left, right):
    no_worse = all(x <= y for x, y in zip(left, right))
    return no_worse and any(x < y for x, y in zip(left, right))


def dominates(a, b, objectives):
    keys = _keys(objectives)
    return _dominates(_numbers(a, keys, "point a"), _numbers(b, keys, "point b"))


def front(points, objectives):
    keys = _keys(objectives)
    rows = [_numbers(point, keys, f"point {index}") for index, point in enumerate(points)]
    kept = []
    for i, (point, row) in enumerate(zip(points, rows)):
        if not any(_dominates(other, row) for j, other in enumerate(rows) if j != i):
            kept.append(point)
    return kept


# EVEN SPREAD

def spread(points, key, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ParetoError(f"count must be a whole number of at least 1, not {count!r}")
    values = [_numbers(point, [key], f"point {index}")[0] for index, point in enumerate(points)]
    order = sorted(range(len(points)), key=values.__getitem__)
    if len(order) <= count:
        return [points[i] for i in order]

    # A single pick is the least, the fastest design when the key is a delay
    chosen = [order[0]] if count == 1 else [order[0], order[-1]]
    low, high = values[order[0]], values[order[-1]]
    for step in range(1, count - 1):
        target = low + (high - low) * step / (count - 1)
        free = [i for i in order if i not in chosen]
        chosen.append(min(free, key=lambda i: abs(values[i] - target)))
    return [points[i] for i in order if i in chosen]
