"""Short Z transitions are measured at a fine step, and agree with runs made at a finer one."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.measure import FINE_BELOW, LOADS, SLEWS, Runs
from sim.bench import Bench
from sim.stimulus import path_states
from typical_cell import cell, corner


class Finer(Bench):
    """The bench with every transient at a 0.25 ps maximum step."""

    def transient(self, values, stop, probes=("v(clk)", "v(z)", "v(xdut.x)", "i(vpwr)"), step=None, max_step=None):
        return super().transient(values, stop, probes, 0.25e-12, 0.25e-12)


@pytest.fixture(scope="module")
def both(cell, corner, tmp_path_factory):
    usual = Bench(cell, corner, tmp_path_factory.mktemp("usual"))
    finer = Finer(cell, corner, tmp_path_factory.mktemp("finer"))
    yield Runs(usual), Runs(finer)
    usual.close()
    finer.close()


def test_an_input_arc_at_the_least_load_agrees_with_a_finer_run(both):
    usual, finer = both
    delay, transition = usual.input_arc_worst("A0", SLEWS[2], LOADS[0])
    assert transition < FINE_BELOW, "the point must be one that the fine step serves"
    fine_delay, fine_transition = finer.input_arc_worst("A0", SLEWS[2], LOADS[0])
    assert transition == pytest.approx(fine_transition, abs=0.3e-12)
    assert delay == pytest.approx(fine_delay, abs=0.3e-12)


def test_the_clock_arc_at_the_least_load_agrees_with_a_finer_run(both, cell):
    usual, finer = both
    state = path_states(cell)[0]
    found = usual.evaluate(state, SLEWS[0], LOADS[0])
    fine = finer.evaluate(state, SLEWS[0], LOADS[0])
    assert found["rise_slew"] < FINE_BELOW
    for key in ("rise_slew", "fall_slew", "rise_delay", "fall_delay"):
        assert found[key] == pytest.approx(fine[key], abs=0.3e-12), key
