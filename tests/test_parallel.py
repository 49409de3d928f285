"""Bench jobs across workers: results in order, and any failure fails the run with every failure named."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.parallel import run_all
from sim.spice import SimulationError


def square(value):
    if value < 0:
        raise SimulationError(f"{value} is negative")
    return value * value


def test_results_come_back_in_task_order():
    assert run_all(square, [(3,), (1,), (2,)], 2, lambda task: str(task[0]), "squares") == [9, 1, 4]


def test_every_failure_is_named_and_fails_the_run():
    with pytest.raises(SimulationError) as caught:
        run_all(square, [(-1,), (2,), (-3,)], 2, lambda task: f"task {task[0]}", "squares")
    text = str(caught.value)
    assert text.startswith("squares failed")
    assert "task -1: -1 is negative" in text and "task -3: -3 is negative" in text
