"""The falling setup's two histories and the published low width, on a stand-in bench."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.measure import CONSTRAINT_SLEWS, LATE_RISE, LOADS, LOW_MARGIN, MIDDLE, NANO, PICO, Runs
from sim.bench import ramp
from sim.spice import SimulationError

VDD = 1.8


class Bench:
    """Z peaks at a set level after CLK's last rise, chosen by the history (A low first: the late one)."""

    def __init__(self, held=0.0, late=0.0, before=0.0):
        self.cell = SimpleNamespace(name="stand_in", inputs=["A", "B"])
        self.vdd = VDD
        self.peaks = {"held": held, "late": late}
        self.before = before
        self.runs = []

    def transient(self, values, stop):
        history = "late" if values["a_v0"] == 0 else "held"
        rise = values["clk_t3"] + values["clk_r3"] / 2
        self.runs.append((history, values))
        time = [0.0, rise - 5 * PICO, rise, rise + 50 * PICO, stop]
        z = [0.0, self.before, 0.0, self.peaks[history], 0.0]
        return {"time": time, "v(z)": z}


def figure_of(bench, low=1.0, data_slew=CONSTRAINT_SLEWS[0]):
    runs = Runs(bench)
    runs.settle_floor, runs.settle_per_farad = 0.5 * NANO, 0.0
    state = {"A": 1, "B": 1}
    return runs.constraint_figure("setup_fall", "A", state, CONSTRAINT_SLEWS[0], data_slew, LOADS[MIDDLE], 0.8, low)


@pytest.mark.parametrize("held, late", [(0.3, 0.1), (0.1, 0.3)])
def test_the_worse_history_sets_the_figure(held, late):
    figure, _, _, _ = figure_of(Bench(held, late))
    assert figure(0.0) == pytest.approx(0.3 - 0.1 * VDD)


def test_both_histories_below_the_limit_pass():
    figure, _, _, _ = figure_of(Bench(0.17, 0.17))
    assert figure(0.0) <= 0
    figure, _, _, _ = figure_of(Bench(0.17, 0.19))
    assert figure(0.0) > 0


def test_z_before_clk_rises_is_not_the_evaluation():
    figure, _, _, _ = figure_of(Bench(0.0, 0.0, before=1.0))
    assert figure(0.0) <= 0


def test_the_precharge_is_the_published_low_width_unless_the_late_pulse_needs_more():
    bench = Bench()
    figure, _, highest, _ = figure_of(bench, low=0.6)
    assert highest == pytest.approx(0.6 * NANO + ramp(CONSTRAINT_SLEWS[0] * NANO) / 2)
    for setup in (-0.1 * NANO, 0.4 * NANO):
        bench.runs.clear()
        figure(setup)
        times = {history: values["clk_t3"] - values["clk_t2"] for history, values in bench.runs}
        assert times["held"] == pytest.approx(0.6 * NANO)
        fits = LATE_RISE + ramp(CONSTRAINT_SLEWS[0] * NANO) + setup + PICO
        assert times["late"] == pytest.approx(max(0.6 * NANO, fits))
    late = next(values for history, values in bench.runs if history == "late")
    assert late["a_t"] + late["a_r"] < late["a_t2"]


def test_a_falling_setup_without_a_low_width_fails():
    with pytest.raises(SimulationError, match="min_pulse_width_low"):
        figure_of(Bench(), low=None)


@pytest.mark.parametrize("least, expected", [(0.3, (ramp(CONSTRAINT_SLEWS[-1] * NANO) + PICO) / NANO),
                                             (0.7, LOW_MARGIN * 0.7)])
def test_the_published_low_width_is_the_greater_of_the_margin_and_the_slow_edge(least, expected):
    cell = SimpleNamespace(name="stand_in", inputs=["A"], paths=[["A"]])
    runs = Runs(SimpleNamespace(cell=cell, vdd=VDD))
    runs.pulse_widths = lambda side, candidates, switching: {"low": least, "low_state": {"A": 1},
                                                             "low_next_state": {"A": 0}}
    found = runs.pulse_width_low(0.8, [])
    assert found["least_low"] == least
    assert found["low"] == pytest.approx(expected)
