"""Measurements on Retsnap's simulated waveforms and sweeps."""

import math

import numpy as np

# A figure that cannot be measured is printed as a value that fails its row.
FAIL_TIME_NS = 1.0e3
FAIL_COUNT = 999
FAIL_FRACTION = 99.0


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, as {name: (t, v)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    found = {}
    for index, name in enumerate(names):
        time, value = table[:, 2 * index], table[:, 2 * index + 1]
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{path}: {name} holds a value that is not a number")
        found[name] = (time, value)
    return found


# EDGES

def crossing(time, value, level, edge, after=0.0, before=math.inf):
    """First time in (after, before) where value crosses level going up ('rise') or down ('fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("a waveform needs at least two points of time and value")
    below = value < level
    hits = np.nonzero(below[:-1] & ~below[1:] if edge == "rise" else ~below[:-1] & below[1:])[0]
    for index in hits:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
        if after < when < before:
            return when
    return None


def level_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    return float(np.interp(when, time, value))


def read_access(wl, sao, saob, data, vdd, start, stop):
    """Word line rise to the first of SAO or SAOB falling, in seconds, within one read.

    Returns (seconds, side) where side is the bit read. A read in which neither output falls, or
    the side that falls disagrees with the data, gives (None, side or None).
    """
    half = vdd / 2
    wl_rise = crossing(*wl, half, "rise", start, stop)
    if wl_rise is None:
        return None, None
    fall_sao = crossing(*sao, half, "fall", wl_rise, stop)
    fall_saob = crossing(*saob, half, "fall", wl_rise, stop)
    if fall_sao is None and fall_saob is None:
        return None, None
    if fall_saob is None or fall_sao is not None and fall_sao < fall_saob:
        first, bit = fall_sao, 0
    else:
        first, bit = fall_saob, 1
    if bit != data:
        return None, bit
    return first - wl_rise, bit


def pulse_width(time, value, level, after=0.0, before=math.inf):
    """Rise and fall of the first high pulse through level in (after, before), as (rise, fall).

    A pulse that does not both rise and fall inside the span gives None."""
    rise = crossing(time, value, level, "rise", after, before)
    if rise is None:
        return None
    fall = crossing(time, value, level, "fall", rise, before)
    if fall is None:
        return None
    return rise, fall


def write_cross(time, q, qb, written, after, before=math.inf):
    """First time in (after, before) where a cell being written with the bit written has q = qb."""
    split = np.asarray(q, float) - np.asarray(qb, float)
    return crossing(time, split, 0.0, "rise" if written else "fall", after, before)


def cross_fraction(pulse, cross):
    """Share of a write pulse (rise, fall) that passes before the cell crosses over at cross.

    A cell that crosses only after the pulse has ended gives more than 1. A write whose pulse
    or crossing is missing, or that crossed before the pulse, gives FAIL_FRACTION."""
    if pulse is None or cross is None or not pulse[0] < cross:
        return FAIL_FRACTION
    return (cross - pulse[0]) / (pulse[1] - pulse[0])


def edge_gap(first_edge, second_edge):
    """Time from one edge to the next; a missing edge fails."""
    if first_edge is None or second_edge is None:
        raise MeasureError("an edge of the gap is missing")
    return second_edge - first_edge


def highest(waves, names):
    """Highest level that any of the named waves reaches, as (level, name, time)."""
    if not names:
        raise MeasureError("no wave was named for the peak")
    best = None
    for name in names:
        if name not in waves:
            raise MeasureError(f"{name} was not saved")
        time, value = (np.asarray(part, float) for part in waves[name])
        if value.size == 0 or time.size != value.size:
            raise MeasureError(f"{name} has no matching points of time and value")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} holds a value that is not a number")
        index = int(np.argmax(value))
        if best is None or value[index] > best[0]:
            best = (float(value[index]), name, float(time[index]))
    return best


# STATIC NOISE MARGIN

def butterfly_snm(forward, backward):
    """Static noise margin of a butterfly, the side of the largest square in the smaller lobe.

    forward is (x, y) of the half-cell that drives qb from q (y = f(x)); backward is (y, x) of
    the half-cell that drives q from qb, as swept: its input first. Both curves are rotated by
    45 degrees, so each lobe's square side is the largest horizontal gap between them along a
    line x - y = c. A cell with fewer than three crossings is monostable, and its margin is 0.
    """
    x1, y1 = (np.asarray(part, float) for part in forward)
    y2, x2 = (np.asarray(part, float) for part in backward)
    for part in (x1, y1, x2, y2):
        if part.size < 3 or not np.all(np.isfinite(part)):
            raise MeasureError("a transfer curve needs three or more finite points")
    if x1.size != y1.size or x2.size != y2.size:
        raise MeasureError("a transfer curve has unequal input and output lengths")
    c1, c2 = x1 - y1, x2 - y2
    order1, order2 = np.argsort(c1), np.argsort(c2)
    low, high = max(c1.min(), c2.min()), min(c1.max(), c2.max())
    if not high > low:
        raise MeasureError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, c2[order2], x2[order2]) - np.interp(grid, c1[order1], x1[order1])
    # Curves that meet at the rails close their lobes there, but the overlap of the two sweeps
    # stops a few mV short of the rail, so a gap within 1% of the swing counts as a crossing.
    tolerance = max(1e-4, 0.01 * (x1.max() - x1.min()))
    sign = np.sign(np.where(np.abs(gap) < tolerance, 0.0, gap))
    nonzero = np.nonzero(sign)[0]
    changes = [index for index, following in zip(nonzero[:-1], nonzero[1:]) if sign[index] != sign[following]]
    ends = [0] * bool(sign[0] == 0) + [gap.size - 1] * bool(sign[-1] == 0)
    crossings = sorted(ends + changes)
    if len(crossings) < 3:
        return 0.0
    inner = gap[crossings[0]:crossings[-1] + 1]
    if not (inner > 0).any() or not (inner < 0).any():
        return 0.0
    return float(min(inner.max(), -inner.min()))


# SEARCH

def bisect(function, low, high, target, steps=24):
    """x in [low, high] where a monotonic function reaches target, in a fixed number of steps."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if f_low * f_high > 0:
        raise MeasureError(f"the target {target:g} is not bracketed by [{low:g}, {high:g}]")
    for _ in range(steps):
        middle = math.sqrt(low * high) if low > 0 and high / low > 4 else (low + high) / 2
        f_middle = function(middle) - target
        if f_middle == 0:
            return middle
        if f_middle * f_low < 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return (low + high) / 2


# COUNTS

def bit_errors(expected, read, width=16):
    """Bits that differ between two words."""
    if expected is None or read is None:
        raise MeasureError("a word is missing")
    return bin((expected ^ read) & ((1 << width) - 1)).count("1")


def counted(value, expected_checks, made_checks):
    """A count figure holds only when every check it expected was made."""
    if made_checks != expected_checks:
        return FAIL_COUNT
    return value


# CURRENT

def _summed(time, currents, start, stop):
    """Time and the sum of the supply currents, for a window that must lie inside the run."""
    if not currents:
        raise MeasureError("no supply current was given")
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the current window lies outside the run")
    return time, np.sum([np.asarray(one, float) for one in currents], axis=0)


def average_current(time, currents, period, start, cycles):
    """Time average of the sum of supply currents over whole cycles from start.

    currents is a list of arrays of current drawn from each supply (A, positive into the
    circuit). The window must lie inside the run and hold a whole number of cycles.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasureError("the window needs a whole number of cycles, one or more")
    stop = start + cycles * period
    time, total = _summed(time, currents, start, stop)
    grid = np.linspace(start, stop, 2000 * cycles + 1)
    sampled = np.interp(grid, time, total)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def charge(time, currents, start, stop):
    """Charge drawn from the supplies from start to stop (C), the sum of the currents integrated.

    currents is a list of arrays of current drawn from each supply (A, positive into the circuit)."""
    if not stop > start:
        raise MeasureError("the charge window is empty")
    time, total = _summed(time, currents, start, stop)
    grid = np.linspace(start, stop, 2001)
    # The grid alone can step over a spike of a few ps, so the run's own points are added.
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(grid, inside)
    return float(np.trapezoid(np.interp(grid, time, total), grid))


def charge_by_kind(time, currents, cycles):
    """Mean charge of each kind of cycle, from (kind, start, stop) spans, as {kind: C}."""
    if not cycles:
        raise MeasureError("no cycle was given")
    found = {}
    for kind, start, stop in cycles:
        found.setdefault(kind, []).append(charge(time, currents, start, stop))
    return {kind: sum(values) / len(values) for kind, values in found.items()}


def settled(time, value, window, limit):
    """Whether a level moved less than limit (V/s) over the last window (s) of a run."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[-1] - time[0] < window:
        raise MeasureError("the run is shorter than the settling window")
    begin = level_at(time, value, time[-1] - window)
    slope = abs(value[-1] - begin) / window
    return slope <= limit, slope
