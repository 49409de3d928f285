"""The constraint search on stand-in figures, without ngspice."""

import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.search import least_passing, Bracket
from sim.spice import SimulationError

PICO = 1e-12
LOWEST = -1000 * PICO
HIGHEST = 1000 * PICO


def tolerance(good):
    """The characteriser's widest bracket: 20 % of the value, within 0.1 ps and 2 ps."""
    return max(min(2 * PICO, 0.2 * abs(good)), 0.1 * PICO)


def counted(function):
    """A figure that records how often it was run."""
    def figure(value):
        figure.calls += 1
        return function(value)
    figure.calls = 0
    return figure


def linear(root, slope=1e9):
    return counted(lambda value: slope * (root - value))


def search(figure, guess=0.0, **options):
    options.setdefault("tolerance", tolerance)
    return least_passing(figure, guess, options.pop("lowest", LOWEST), options.pop("highest", HIGHEST),
                         what="dom_test setup_rise", **options)


def check(bracket, root, figure):
    assert isinstance(bracket, Bracket)
    assert bracket.bad < root <= bracket.good
    assert bracket.good - bracket.bad <= tolerance(bracket.good)
    assert figure(bracket.good) <= 0 < figure(bracket.bad)
    assert bracket.runs == len(bracket.points)


# smooth figures

def test_linear_converges_near_the_guess():
    root = 300 * PICO
    for offset in range(-20, 21, 2):
        figure = linear(root)
        bracket = search(figure, root + offset * PICO)
        assert figure.calls == bracket.runs <= 6
        check(bracket, root, figure)


def test_points_are_kept_in_run_order():
    figure = linear(300 * PICO)
    bracket = search(figure, 310 * PICO)
    values = [value for value, _ in bracket.points]
    assert values[:2] == pytest.approx([310 * PICO, 290 * PICO])
    assert bracket.points[-1][0] in (bracket.good, bracket.bad)
    assert all(number == figure(value) for value, number in bracket.points)


def test_convex_figure_converges():
    root, peak = 300 * PICO, 1200 * PICO
    figure = counted(lambda value: ((peak - value) / 1e-9) ** 2 - ((peak - root) / 1e-9) ** 2)
    for guess in (-500 * PICO, 0.0, 500 * PICO):
        check(search(figure, guess), root, figure)


def test_concave_figure_converges():
    root, base = 300 * PICO, -1000 * PICO
    figure = counted(lambda value: ((root - base) ** 2 - (value - base) ** 2) / 1e-18)
    for guess in (-500 * PICO, 0.0, 500 * PICO):
        check(search(figure, guess), root, figure)


def test_negative_root():
    root = -150 * PICO
    figure = linear(root)
    check(search(figure, 0.0), root, figure)


# figures without a number

def test_step_with_no_number_on_the_failing_side_bisects():
    root = 300 * PICO
    figure = counted(lambda value: -1.0 if value >= root else None)
    bracket = search(figure, 310 * PICO)
    assert bracket.bad < root <= bracket.good
    assert bracket.good - bracket.bad <= tolerance(bracket.good)
    values = [value for value, _ in bracket.points]
    assert values[:3] == pytest.approx([310 * PICO, 290 * PICO, 300 * PICO])


# no bracket in range

def test_passing_down_to_lowest_has_no_bracket():
    figure = linear(LOWEST - 5 * PICO)
    with pytest.raises(SimulationError, match=r"dom_test setup_rise.*-1000\.0 ps.*no bracket"):
        search(figure)
    assert figure.calls <= 24


def test_failing_up_to_highest_has_no_bracket():
    figure = linear(HIGHEST + 5 * PICO)
    with pytest.raises(SimulationError, match=r"dom_test setup_rise.*1000\.0 ps.*no bracket"):
        search(figure)


def test_root_just_above_lowest_is_found():
    root = LOWEST + 1 * PICO
    figure = linear(root)
    bracket = search(figure)
    check(bracket, root, figure)
    assert all(LOWEST <= value <= HIGHEST for value, _ in bracket.points)


# a bracket that cannot narrow

def test_a_bracket_down_to_the_float_step_does_not_narrow():
    # a zero tolerance halves the bracket of a step until its midpoint is one of its ends
    figure = counted(lambda value: -1.0 if value >= 300 * PICO else None)
    with pytest.raises(SimulationError, match=r"dom_test setup_rise: the search does not narrow"):
        search(figure, tolerance=lambda good: 0.0, limit=500)
    assert figure.calls < 500


# run limit

def test_random_outcome_stops_at_the_limit():
    generator = random.Random(0)
    figure = counted(lambda value: generator.uniform(-1, 1))
    # a zero tolerance is never met, so only the limit ends the search
    with pytest.raises(SimulationError, match=r"dom_test setup_rise: bracket still .* wide after 24 runs"):
        search(figure, tolerance=lambda good: 0.0)
    assert figure.calls == 24


def test_limit_counts_runs():
    root = 300 * PICO
    assert search(linear(root), root + 700 * PICO).runs == 7
    assert search(linear(root), root + 700 * PICO, limit=7).runs == 7
    figure = linear(root)
    with pytest.raises(SimulationError, match="after 6 runs"):
        search(figure, root + 700 * PICO, limit=6)
    assert figure.calls == 6


# given start values

def test_tight_start_takes_two_runs():
    root = 300 * PICO
    figure = linear(root)
    bracket = search(figure, start=(root + 0.5 * PICO, root - 0.5 * PICO))
    assert (bracket.good, bracket.bad, bracket.runs) == (root + 0.5 * PICO, root - 0.5 * PICO, 2)


@pytest.mark.parametrize("start", [(320 * PICO, 310 * PICO), (280 * PICO, 290 * PICO)],
                         ids=["both pass", "both fail"])
def test_wrong_start_still_converges(start):
    root = 300 * PICO
    figure = linear(root)
    check(search(figure, start=start), root, figure)


# tolerance edge

def test_bracket_just_wider_than_tolerance_narrows():
    root = 3 * PICO
    flat = lambda good: 2 * PICO
    bracket = search(linear(root), start=(4.01 * PICO, 2 * PICO), tolerance=flat)
    assert bracket.runs > 2
    assert bracket.good - bracket.bad <= 2 * PICO


def test_bracket_of_exactly_the_tolerance_stops():
    root = 3 * PICO
    flat = lambda good: 2 * PICO
    bracket = search(linear(root), start=(4 * PICO, 2 * PICO), tolerance=flat)
    assert (bracket.good, bracket.bad, bracket.runs) == (4 * PICO, 2 * PICO, 2)


# safe side

def test_good_end_is_never_below_the_root():
    generator = random.Random(1)
    for _ in range(200):
        root = generator.uniform(-900, 900) * PICO
        figure = counted(lambda value, root=root: (root - value) * 1e9 + ((root - value) * 1e9) ** 3)
        bracket = search(figure, generator.uniform(-900, 900) * PICO)
        check(bracket, root, figure)
