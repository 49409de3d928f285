"""The measured results of a cell at a corner, as the view writers read them."""

import math

from sim.cell import CLOCK
from sim.spice import SimulationError

from .measure import CHECKS, CONSTRAINT_SLEWS, LOADS, SLEWS

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy",
          "cell_fall_fastest", "fall_transition_fastest")
PIN_FIGURES = ("rise_capacitance", "fall_capacitance", "rise_energy", "fall_energy")


def check_result(cell, corner, result):
    """Everything the writers read of one corner's result, so a gap names the corner instead of a key."""
    where = f"{cell.name} at {corner}"

    def fail(text):
        raise SimulationError(f"{where}: {text}")

    def get(container, key, path):
        if not isinstance(container, dict) or key not in container:
            fail(f"result has no {path}")
        return container[key]

    def number(value, path):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{path} is {value!r}, not a number")

    def row(value, length, path):
        if not isinstance(value, list) or len(value) != length:
            fail(f"{path} does not hold {length} values")
        for item in value:
            number(item, path)

    def grid(value, rows, columns, path):
        if not isinstance(value, list) or len(value) != rows:
            fail(f"{path} is not {rows} by {columns}")
        for line in value:
            row(line, columns, path)

    def state(value, path):
        if not isinstance(value, dict) or sorted(value) != sorted(cell.inputs) or \
                any(level not in (0, 1) for level in value.values()):
            fail(f"{path} is not a state of the inputs {' '.join(cell.inputs)}")

    if not isinstance(result, dict):
        fail("result is not a table")
    for key in ("vdd", "switching_point"):
        number(get(result, key, key), key)

    leakage = get(result, "leakage", "leakage")
    if not isinstance(leakage, list) or not leakage:
        fail("leakage holds no states")
    for index, entry in enumerate(leakage):
        path = f"leakage[{index}]"
        if get(entry, "clk", f"{path}.clk") not in (0, 1):
            fail(f"{path}.clk is {entry['clk']!r}, not 0 or 1")
        state(get(entry, "state", f"{path}.state"), f"{path}.state")
        number(get(entry, "nw", f"{path}.nw"), f"{path}.nw")
    for level in (0, 1):
        if not any(entry["clk"] == level for entry in leakage):
            fail(f"leakage has no state with CLK {'high' if level else 'low'}")

    tables = get(result, "tables", "tables")
    for key in TABLES:
        grid(get(tables, key, f"tables.{key}"), len(SLEWS), len(LOADS), f"tables.{key}")
    for key in ("rise_state", "fall_state", "fastest_fall_state"):
        state(get(tables, key, f"tables.{key}"), f"tables.{key}")

    widths = get(result, "pulse_widths", "pulse_widths")
    for key in ("high", "low"):
        number(get(widths, key, f"pulse_widths.{key}"), f"pulse_widths.{key}")
        state(get(widths, f"{key}_state", f"pulse_widths.{key}_state"), f"pulse_widths.{key}_state")
    state(get(widths, "low_next_state", "pulse_widths.low_next_state"), "pulse_widths.low_next_state")
    number(get(widths, "least_low", "pulse_widths.least_low"), "pulse_widths.least_low")
    number(get(result, "foot_energy", "foot_energy"), "foot_energy")

    pins = get(result, "pins", "pins")
    for pin in (CLOCK, *cell.inputs):
        measured = get(pins, pin, f"pins.{pin}")
        for key in PIN_FIGURES:
            row(get(measured, key, f"pins.{pin}.{key}"), len(SLEWS), f"pins.{pin}.{key}")

    arcs = get(result, "input_arcs", "input_arcs")
    for pin in cell.inputs:
        measured = get(arcs, pin, f"input_arcs.{pin}")
        for key in ("cell_rise", "rise_transition"):
            grid(get(measured, key, f"input_arcs.{pin}.{key}"), len(SLEWS), len(LOADS), f"input_arcs.{pin}.{key}")

    constraints = get(result, "constraints", "constraints")
    for pin in cell.inputs:
        measured = get(constraints, pin, f"constraints.{pin}")
        for key in CHECKS:
            grid(get(measured, key, f"constraints.{pin}.{key}"), len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS),
                 f"constraints.{pin}.{key}")

    hold = get(result, "hold", "hold")
    for key in ("noise", "hold_s", "x_end", "x_end_quiet", "window_s"):
        number(get(hold, key, f"hold.{key}"), f"hold.{key}")
    state(get(hold, "state", "hold.state"), "hold.state")
    noise = get(result, "noise", "noise")
    number(get(noise, "ung", "noise.ung"), "noise.ung")
    state(get(noise, "state", "noise.state"), "noise.state")
    keeper = get(result, "keeper", "keeper")
    for key in ("x", "inverter_nw"):
        number(get(keeper, key, f"keeper.{key}"), f"keeper.{key}")
