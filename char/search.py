"""The least passing value of a simulated figure, found in few runs."""

import math
from dataclasses import dataclass

from sim.spice import SimulationError
from sim.stimulus import PICO

# where a narrowing trial goes, in shares of the tolerance at the passing end
ABOVE_ROOT = 0.4
CLOSING = 0.9

# a secant step in the bracketing phase overshoots the root by this share of the tolerance
OVERSHOOT = 0.5


@dataclass(frozen=True)
class Bracket:
    good: float
    bad: float
    runs: int
    points: list


def passed(number):
    return number is not None and number <= 0


def crossing(first, second):
    """Where the line through two (value, figure) points reaches zero, or None if it cannot be drawn."""
    (first_value, first_number), (second_value, second_number) = first, second
    if first_number is None or second_number is None or first_number == second_number:
        return None
    root = second_value - second_number * (second_value - first_value) / (second_number - first_number)
    return root if math.isfinite(root) else None


def bracketing_step(points, anchor, downward, last_step, first_step, tolerance):
    """How far past the anchor the next bracketing run goes."""
    if last_step is None:
        return first_step
    same = [point for point in points if point[1] is not None and passed(point[1]) == downward]
    if len(same) >= 2:
        root = crossing(same[-2], same[-1])
        if root is not None:
            distance = anchor - root if downward else root - anchor
            step = distance + OVERSHOOT * tolerance(root)
            if distance > 0 and step <= 4 * last_step:
                return step
    return max(2 * last_step, first_step)


def narrowing_trial(good, bad, weights, widths, width_allowed):
    """The next value inside the bracket (bad, good)."""
    # bisect when the far end has no number or two runs have not halved the bracket
    if bad[1] is None or (len(widths) >= 3 and widths[-1] > widths[-3] / 2):
        return (good[0] + bad[0]) / 2

    # Illinois false position, then lean the trial towards the passing side so that a pass just above
    # the root and a fail just below it close the bracket.
    good_weight, bad_weight = weights
    root = good[0] - good_weight * (good[0] - bad[0]) / (good_weight - bad_weight)
    root = min(max(root, bad[0]), good[0])
    if root >= good[0] - width_allowed:
        return max(root - ABOVE_ROOT * width_allowed, good[0] - CLOSING * width_allowed)
    return root + ABOVE_ROOT * width_allowed


def least_passing(figure, guess, lowest, highest, tolerance, what, first_step=20 * PICO, limit=24, start=()):
    """The least value in [lowest, highest] whose figure passes, bracketed to tolerance(good).

    A figure passes when it is a number no greater than zero, and passes more easily as the value grows.
    A figure of None fails without a number to interpolate on.
    """
    points = []
    good = bad = None

    def run(value):
        number = figure(value)
        points.append((value, number))
        return number

    def ps(value):
        return f"{value / PICO:.2f} ps"

    # given values first
    for value in start or (guess,):
        value = min(max(value, lowest), highest)
        if any(value == done for done, _ in points):
            continue
        # a value below a failing run fails too, and one above a passing run passes
        if bad is not None and value <= bad[0] or good is not None and value >= good[0]:
            continue
        if len(points) >= limit:
            raise SimulationError(f"{what}: no bracket after {limit} runs")
        number = run(value)
        if passed(number):
            if good is None or value < good[0]:
                good = (value, number)
        elif bad is None or value > bad[0]:
            bad = (value, number)
    if good is not None and bad is not None and bad[0] > good[0]:
        raise SimulationError(f"{what}: fails at {ps(bad[0])} but passes at {ps(good[0])}, "
                              f"so the figure does not fall with the value")

    # bracketing
    last_step = None
    while good is None or bad is None:
        downward = bad is None
        anchor = good[0] if downward else bad[0]
        if downward and anchor <= lowest:
            raise SimulationError(f"{what}: passes down to {lowest / PICO:.1f} ps, so the search has no bracket")
        if not downward and anchor >= highest:
            raise SimulationError(f"{what}: fails up to {highest / PICO:.1f} ps, so the search has no bracket")
        if len(points) >= limit:
            raise SimulationError(f"{what}: still {'passes' if downward else 'fails'} at {ps(anchor)} "
                                  f"after {limit} runs, with no bracket")

        step = bracketing_step(points, anchor, downward, last_step, first_step, tolerance)
        value = max(anchor - step, lowest) if downward else min(anchor + step, highest)
        last_step = abs(value - anchor)
        number = run(value)
        if passed(number):
            good = (value, number)
        else:
            bad = (value, number)

    # narrowing
    weights = [good[1], bad[1]]
    moved = None
    widths = [good[0] - bad[0]]
    while good[0] - bad[0] > tolerance(good[0]):
        if len(points) >= limit:
            raise SimulationError(f"{what}: bracket still {(good[0] - bad[0]) / PICO:.3g} ps wide "
                                  f"after {limit} runs")

        value = narrowing_trial(good, bad, weights, widths, tolerance(good[0]))
        if not bad[0] < value < good[0]:
            raise SimulationError(f"{what}: the search does not narrow between {ps(bad[0])} and {ps(good[0])}")
        number = run(value)

        # halve the weight of an end kept twice in a row (Illinois)
        end = 0 if passed(number) else 1
        if end == 0:
            good = (value, number)
        else:
            bad = (value, number)
        if moved == end and weights[1 - end] is not None:
            weights[1 - end] /= 2
        weights[end] = number
        moved = end
        widths.append(good[0] - bad[0])

    return Bracket(good=good[0], bad=bad[0], runs=len(points), points=points)
