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


def steady_period(edges, settled_periods=4):
    """Whole period of the steady state: the median of the last settled_periods periods."""
    need = 2 * settled_periods + 1
    if len(edges) < need:
        raise MeasureError(f"only {len(edges)} edges: too few to find the steady state")
    tail = edges[-need:]
    spans = sorted(later[0] - earlier[0] for earlier, later in zip(tail, tail[2:]))
    return spans[len(spans) // 2]


def first_period_error(times, values, level, instant, settled_periods=4):
    """Signed error in percent of the first whole period after instant (from the first edge to
    the next edge of the same sense) against the steady whole period."""
    edges = crossings(times, values, level)
    after = [edge for edge in edges if edge[0] >= instant]
    if len(after) < 3:
        raise MeasureError(f"only {len(after)} edges after the instant: no whole period")
    steady = steady_period(edges, settled_periods)
    return 100.0 * ((after[2][0] - after[0][0]) / steady - 1)


def first_crossing(times, values, level, sense):
    """Time of the first crossing of level in the given sense (+1 rising, -1 falling)."""
    for time, edge_sense in crossings(times, values, level):
        if edge_sense == sense:
            return time
    raise MeasureError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level}")


def glitches(times, values, high, instant, shortest):
    """Output pulses after instant that a counter could miscount, and the time the output takes
    to settle.

    A pulse is the time between two successive crossings of high/2; each that ends after instant
    and is shorter than shortest counts. A runt, the output leaving a rail by more than a tenth
    of high and coming back without crossing high/2, counts whatever its width. The settling
    time is the last crossing of a tenth, a half or nine tenths of high after instant, less
    instant, and 0 when there is none. Returns (count, settling time)."""
    if not high > 0:
        raise MeasureError("the high level must be positive")
    events = []
    for name, fraction in (("low", 0.1), ("mid", 0.5), ("high", 0.9)):
        events += [(time, name, sense) for time, sense in crossings(times, values, fraction * high)]
    events.sort()
    count = 0
    middle = [event for event in events if event[1] == "mid"]
    for (start, _, _), (end, _, _) in zip(middle, middle[1:]):
        if end > instant and end - start < shortest:
            count += 1
    # a runt leaves the high band falling and re-enters it rising, or the low band rising and
    # falling, with no crossing of the middle between
    for (_, name, sense), (end, next_name, next_sense) in zip(events, events[1:]):
        if end > instant and name == next_name and (name, sense, next_sense) in (("high", -1, 1), ("low", 1, -1)):
            count += 1
    late = [time for time, _, _ in events if time > instant]
    return count, (max(late) - instant if late else 0.0)
