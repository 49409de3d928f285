"""Measurements on sampled waveforms: crossings, slews and charge."""

from .spice import SimulationError

# Liberty's slew thresholds, as shares of VDD
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


def crossing(time, values, level, rising, start=0.0, what="signal"):
    """First time after start at which values cross level in the given sense, by linear interpolation."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found = time[index - 1] + fraction * (time[index] - time[index - 1])
            if found >= start:
                return found
    sense = "rise" if rising else "fall"
    raise SimulationError(f"{what} does not {sense} through {level:.4g} V after {start * 1e9:.4g} ns")


def transition(time, values, vdd, rising, start, lower=SLEW_LOWER, upper=SLEW_UPPER, what="signal"):
    """Time from the lower to the upper threshold (or the reverse when falling), after start."""
    if rising:
        first = crossing(time, values, lower * vdd, True, start, what)
        second = crossing(time, values, upper * vdd, True, first, what)
    else:
        first = crossing(time, values, upper * vdd, False, start, what)
        second = crossing(time, values, lower * vdd, False, first, what)
    return second - first


def value_at(time, values, when, what="signal"):
    if time[-1] < when <= time[-1] + 1e-15:
        when = time[-1]
    if not time[0] <= when <= time[-1]:
        raise SimulationError(f"{what} has no sample at {when * 1e9:.4g} ns")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            fraction = (when - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def charge(time, current, start, stop, what="current"):
    """Integral of current from start to stop by the trapezoid rule, with the ends interpolated."""
    # ngspice can end a run a rounding error short of its stop time
    if time[-1] < stop <= time[-1] + 1e-15:
        stop = time[-1]
    if not (time[0] <= start < stop <= time[-1]):
        raise SimulationError(f"{what} is not sampled over {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    points = [(start, value_at(time, current, start, what))]
    points += [(moment, value) for moment, value in zip(time, current) if start < moment < stop]
    points.append((stop, value_at(time, current, stop, what)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
