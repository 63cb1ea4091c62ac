"""Edges, periods, frequency, phase and charge from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


# Input checks

def _check(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"waveform is not numeric: {exc}") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def _edges(edges, name="edges", minimum=2):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} are not numeric: {exc}") from None
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D array of times")
    if edges.size < minimum:
        raise MeasureError(f"{edges.size} {name}, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return edges


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} must be finite")
    return value


def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    return int(cycles)


# Edges and frequency

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge '{edge}'")
    t, v = _check(t, v)
    level = _number(level, "level")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def periods(edges):
    return np.diff(_edges(edges))


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = _edges(edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _nearest(edges, time):
    """Index of the edge nearest to time, which must lie within one local period of it."""
    later = int(np.searchsorted(edges, time))
    candidates = [k for k in (later - 1, later) if 0 <= k < edges.size]
    index = min(candidates, key=lambda k: abs(edges[k] - time))
    local = np.diff(edges[max(index - 1, 0):index + 2]).min()
    if abs(edges[index] - time) > local:
        raise MeasureError(f"no edge within one period of the reference edge at {time:.6g} s")
    return index


def freq_error_ppm(edges, reference, target, cycles=16):
    """Frequency error of an edge train against target, in ppm, over the last reference cycles.

    Whole periods are counted between the edges nearest the first and last reference edge
    of the window, so the result does not depend on where the train sits within a period.
    """
    cycles = _cycles(cycles)
    reference = _edges(reference, "reference edges", cycles + 1)
    edges = _edges(edges, "edges", 2)
    target = _number(target, "target")
    if target <= 0:
        raise MeasureError("target frequency must be positive")

    first = _nearest(edges, reference[-cycles - 1])
    last = _nearest(edges, reference[-1])
    if last <= first:
        raise MeasureError("no whole period between the reference-aligned edges")
    measured = (last - first) / (edges[last] - edges[first])
    return (measured / target - 1.0) * 1e6


# Reference against feedback

def edge_errors(reference, feedback):
    """Reference edge times and t_fb - t_ref to the nearest feedback edge (positive: feedback late).

    A reference edge beyond either end of the feedback train is paired only when its nearest
    feedback edge is within half a reference period, because the run can end before a late
    partner arrives. More than one reference edge beyond that at the end means the feedback
    stopped, which is an error. Inside the train every edge is paired, so a slip reads large.
    """
    reference = _edges(reference, "reference edges", 2)
    feedback = _edges(feedback, "feedback edges", 1)
    half = np.median(np.diff(reference)) / 2
    if np.count_nonzero(reference > feedback[-1] + half) > 1:
        raise MeasureError(f"feedback stops at {feedback[-1]:.6g} s, "
                           "more than one reference edge before the end")

    later = np.minimum(np.searchsorted(feedback, reference), feedback.size - 1)
    after = feedback[later]
    before = feedback[np.maximum(later - 1, 0)]
    nearest = np.where(np.abs(after - reference) <= np.abs(reference - before), after, before)
    errors = nearest - reference

    inside = (reference >= feedback[0]) & (reference <= feedback[-1])
    keep = inside | (np.abs(errors) <= half)
    if not np.any(keep):
        raise MeasureError("no reference edge could be paired with a feedback edge")
    return reference[keep], errors[keep]


def _last_errors(reference, feedback, cycles):
    cycles = _cycles(cycles)
    _, errors = edge_errors(reference, feedback)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} paired reference edges, at least {cycles} needed")
    return errors[-cycles:]


def lock_error(reference, feedback, cycles=16):
    """Largest edge error magnitude over the last reference cycles, in seconds."""
    return float(np.max(np.abs(_last_errors(reference, feedback, cycles))))


def static_phase(reference, feedback, cycles=16):
    """Mean signed edge error over the last reference cycles, in seconds (positive: feedback late)."""
    return float(np.mean(_last_errors(reference, feedback, cycles)))


# Cycle counts

def cycle_counts(edges, reference, offset=0.0):
    """Edges in each window from reference[k] + offset to reference[k+1] + offset.

    Count a signal that is aligned with the reference (the feedback) with an offset of half
    a reference period. Otherwise an edge that wanders across a window boundary counts
    twice in one window and not at all in the next.
    """
    reference = _edges(reference, "reference edges", 2)
    edges = _edges(edges, "edges", 1)
    bounds = reference + _number(offset, "offset")
    return np.diff(np.searchsorted(edges, bounds, side="left"))


def count_error(edges, reference, expected, offset=0.0):
    """Largest difference between the count in any reference window and expected."""
    if isinstance(expected, bool) or not isinstance(expected, (int, np.integer)) or expected < 0:
        raise MeasureError(f"expected count must be a whole number, not {expected!r}")
    counts = cycle_counts(edges, reference, offset)
    return int(np.max(np.abs(counts - int(expected))))


# Charge and power

def integral(t, y, start, stop):
    """Trapezoid integral of y from start to stop, interpolating y at both ends."""
    t, y = _check(t, y)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s is not inside "
                           f"the waveform's {t[0]:.6g}..{t[-1]:.6g} s")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times))


def mean(t, y, start, stop):
    """Time average of y from start to stop."""
    return integral(t, y, start, stop) / (float(stop) - float(start))


def charge(t, current, start, stop):
    """Charge carried by current from start to stop, in coulombs."""
    return integral(t, current, start, stop)


def cycle_charges(t, current, reference):
    """Charge in the cycle around each reference edge that has a neighbour on both sides.

    A cycle runs between the midpoints to the neighbouring reference edges, so the pump
    pulse at each edge falls inside one cycle whichever of reference and feedback leads.
    Returns the reference edge times and the charges.
    """
    reference = _edges(reference, "reference edges", 3)
    middles = (reference[1:] + reference[:-1]) / 2
    charges = np.array([charge(t, current, start, stop)
                        for start, stop in zip(middles[:-1], middles[1:])])
    return reference[1:-1], charges


def pump_charge(t, current, reference, cycles=10):
    """Net charge over the cycles around the last reference edges that have two neighbours."""
    cycles = _cycles(cycles)
    reference = _edges(reference, "reference edges", cycles + 2)
    window = reference[-cycles - 2:]
    return charge(t, current, (window[0] + window[1]) / 2, (window[-2] + window[-1]) / 2)


def power(t, voltage, current, start, stop):
    """Mean power drawn from a supply from start to stop, in watts.

    current is the source's branch current as ngspice gives it (i(vdd)), which is negative
    while the source delivers power, so the sign is turned here. A negative result means
    the current was probed the other way round and is an error.
    """
    try:
        product = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"supply voltage and current do not match: {exc}") from None
    drawn = -mean(t, product, start, stop)
    if drawn < 0:
        raise MeasureError(f"supply absorbs {-drawn:.6g} W on average, check the current's sign")
    return drawn


# Duty cycle and phase

def duty_cycles(rises, falls):
    """Duty cycle in percent of each period from one rising edge to the next."""
    rises = _edges(rises, "rising edges", 2)
    falls = _edges(falls, "falling edges", 1)
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise MeasureError("a period has no falling edge")
    return 100.0 * (falls[index] - rises[:-1]) / np.diff(rises)


def duty_cycle(rises, falls):
    """Mean duty cycle in percent over whole periods."""
    rises = _edges(rises, "rising edges", 2)
    high = duty_cycles(rises, falls) / 100.0 * np.diff(rises)
    return 100.0 * float(np.sum(high)) / (rises[-1] - rises[0])


def duty_limits(rises, falls):
    """Lowest and highest duty cycle of any period, in percent."""
    values = duty_cycles(rises, falls)
    return float(np.min(values)), float(np.max(values))


def phases_deg(reference, other, nominal=90.0):
    """Phase of other after each reference edge, in degrees of that reference period.

    Each period must hold exactly one rising edge of other within 180 degrees of nominal,
    so the phases fall in nominal - 180 up to nominal + 180.
    """
    reference = _edges(reference, "reference edges", 2)
    other = _edges(other, "edges", 1)
    nominal = _number(nominal, "nominal")

    starts = reference[:-1]
    period = np.diff(reference)
    low = starts + (nominal - 180.0) / 360.0 * period
    index = np.searchsorted(other, low, side="left")
    count = np.searchsorted(other, low + period, side="left") - index
    if np.any(count == 0):
        raise MeasureError("a reference period holds no edge of the other signal")
    if np.any(count > 1):
        raise MeasureError("a reference period holds more than one edge of the other signal")
    return 360.0 * (other[index] - starts) / period


def phase_error_deg(reference, other, nominal=90.0):
    """Largest magnitude of phase minus nominal over the reference periods, in degrees."""
    return float(np.max(np.abs(phases_deg(reference, other, nominal) - float(nominal))))
