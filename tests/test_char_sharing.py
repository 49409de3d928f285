"""A class member shares its representative's input-to-Z tables only where it agrees at every check point."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.measure import LOADS, MIDDLE, NANO, PICO, SLEWS, Runs


def representative_tables(delay, transition):
    return {"cell_rise": [[delay / NANO for _ in LOADS] for _ in SLEWS],
            "rise_transition": [[transition / NANO for _ in LOADS] for _ in SLEWS]}


class Member:
    """A member whose arc at each (slew, load) point is given, and whose own tables are marked."""

    def __init__(self, points):
        self.points = points
        self.asked = []

    def input_arc_worst(self, pin, slew, load):
        self.asked.append((slew, load))
        return self.points.get((slew, load), (100 * PICO, 20 * PICO))

    def input_arcs(self, pin):
        return {"cell_rise": "own", "rise_transition": "own"}


def share(points):
    member = Member(points)
    result = Runs.input_arcs_of_member(member, "A7", "A0", representative_tables(100 * PICO, 20 * PICO))
    return result, member


def test_a_member_that_agrees_everywhere_shares():
    result, member = share({})
    assert result["shared_with"] == "A0"
    assert (SLEWS[MIDDLE], LOADS[0]) in member.asked


def test_a_transition_off_at_the_least_load_gets_its_own_tables():
    result, _ = share({(SLEWS[MIDDLE], LOADS[0]): (100 * PICO, 22.5 * PICO)})
    assert result["shared_with"] is None
    assert result["cell_rise"] == "own"


# the allowance is the greater of 1 ps and 2 %, so 2 ps at 100 ps
@pytest.mark.parametrize("delay", [97.9 * PICO, 102.1 * PICO])
def test_a_delay_just_past_the_allowance_either_way_gets_its_own_tables(delay):
    result, _ = share({(SLEWS[MIDDLE], LOADS[MIDDLE]): (delay, 20 * PICO)})
    assert result["shared_with"] is None


def test_a_delay_just_inside_the_allowance_shares():
    result, _ = share({(SLEWS[MIDDLE], LOADS[MIDDLE]): (101.9 * PICO, 20 * PICO)})
    assert result["shared_with"] == "A0"
