"""Figures computed from what the benches write: linearity fit and start-up delay."""
import math


class MeasureError(ValueError):
    pass


def read_columns(path, columns):
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers, got {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def linearity(points):
    """Least-squares line f = k*I through the origin and the relative error of each point.

    Returns (k, worst signed error in percent, errors in percent)."""
    if len(points) < 2:
        raise MeasureError("a fit needs at least two points")
    for current, frequency in points:
        if not (current > 0 and frequency > 0):
            raise MeasureError(f"point ({current}, {frequency}) is not positive")
    slope = sum(i * f for i, f in points) / sum(i * i for i, _ in points)
    errors = [100.0 * (f - slope * i) / (slope * i) for i, f in points]
    worst = max(errors, key=abs)
    return slope, worst, errors


def crossings(times, values, level):
    """Interpolated crossing times of level, each with +1 for a rising and -1 for a falling edge."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value columns")
    edges = []
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise MeasureError(f"time does not increase at sample {index}")
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            edges.append((time, 1 if after >= 0 else -1))
    return edges


def startup_delay(times, values, level, supply_instant, settled_periods=4, tolerance=0.1):
    """Delay from the supply instant to the first edge whose next two half periods are within
    tolerance of their steady-state values, taken from the last settled_periods periods."""
    edges = crossings(times, values, level)
    need = 2 * settled_periods + 1
    if len(edges) < need + 3:
        raise MeasureError(f"only {len(edges)} edges: too few to find the steady state")
    tail = edges[-need:]
    steady = {1: [], -1: []}
    for (start, sense), (end, _) in zip(tail, tail[1:]):
        steady[sense].append(end - start)
    steady = {sense: sorted(spans)[len(spans) // 2] for sense, spans in steady.items()}
    for index in range(len(edges) - 2):
        start, sense = edges[index]
        if start < supply_instant:
            continue
        first = edges[index + 1][0] - start
        second = edges[index + 2][0] - edges[index + 1][0]
        if (abs(first / steady[sense] - 1) <= tolerance
                and abs(second / steady[-sense] - 1) <= tolerance):
            return start - supply_instant
    raise MeasureError("no edge after the supply instant is followed by two settled half periods")
