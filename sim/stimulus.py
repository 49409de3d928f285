"""Stimulus for the bench: CLK edges, held inputs, input edges and input states."""

from .bench import FAR, ramp
from .spice import SimulationError

NANO = 1e-9
PICO = 1e-12

# a wave counts as settled or as disturbed at 10 % of VDD from a rail
SETTLED = 0.1

LEAD = 0.3 * NANO

# off states are found by enumerating every input pattern
MOST_INPUTS = 20


def clock(edges, start=0):
    """CLK parameters for up to three edges, each (time of the 50 % point, slew), from the start level."""
    level = start
    values = {"clk_c0": level}
    for number in (1, 2, 3):
        if number <= len(edges):
            at, slew = edges[number - 1]
            full = ramp(slew * NANO)
            level = 1 - level
            values |= {f"clk_t{number}": at - full / 2, f"clk_r{number}": full, f"clk_c{number}": level}
        else:
            values |= {f"clk_t{number}": FAR + number, f"clk_r{number}": 1e-11, f"clk_c{number}": level}
    return values


def held(state):
    """Input parameters that hold every pin at its level in state."""
    values = {}
    for pin, level in state.items():
        values |= {f"{pin.lower()}_v0": level, f"{pin.lower()}_v1": level, f"{pin.lower()}_v2": level}
    return values


def edge(pin, before, after, at, slew):
    """One input edge with its 50 % point at the given time."""
    full = ramp(slew * NANO)
    name = pin.lower()
    return {f"{name}_v0": before, f"{name}_v1": after, f"{name}_v2": after, f"{name}_t": at - full / 2,
            f"{name}_r": full}


def dip(pin, fall, rise, slew):
    """An input that starts high, falls and rises again, with 50 % points at fall and rise."""
    full = ramp(slew * NANO)
    name = pin.lower()
    return edge(pin, 1, 0, fall, slew) | {f"{name}_v2": 1, f"{name}_t2": rise - full / 2, f"{name}_r2": full}


def pulse(pin, rise, fall, slew):
    """An input that starts low, rises and falls again, with 50 % points at rise and fall."""
    full = ramp(slew * NANO)
    name = pin.lower()
    return edge(pin, 0, 1, rise, slew) | {f"{name}_v2": 0, f"{name}_t2": fall - full / 2, f"{name}_r2": full}


def states_of(cell, paths):
    return [{pin: int(any(pin in path for path in chosen)) for pin in cell.inputs} for chosen in paths]


def label(state):
    high = [pin for pin, level in state.items() if level]
    return "&".join(high) if high else "none"


def path_states(cell, pin=None):
    """One state per conducting path (through pin, if given), with that path's pins high and the rest low."""
    return states_of(cell, [[path] for path in cell.paths if pin is None or pin in path])


def leakage_states(cell):
    """Every input low, each path alone, and every input high."""
    states = [{pin: 0 for pin in cell.inputs}] + path_states(cell) + [{pin: 1 for pin in cell.inputs}]
    unique = []
    for state in states:
        if state not in unique:
            unique.append(state)
    return unique


def off_states(cell):
    """Input states with the PDN off that no other such state contains: each keeps as many inputs high as
    it can. For an OR that is every input low; for a series stack, each pattern with all inputs but one
    high."""
    pins = cell.inputs
    if len(pins) > MOST_INPUTS:
        raise SimulationError(f"{cell.name}: {len(pins)} inputs, more than the {MOST_INPUTS} the bench enumerates")
    masks = [sum(1 << pins.index(pin) for pin in path) for path in cell.paths]

    def conducts(mask):
        return any(path & mask == path for path in masks)

    found = []
    for mask in range(1 << len(pins)):
        if conducts(mask):
            continue
        if any(not conducts(mask | 1 << bit) for bit in range(len(pins)) if not mask >> bit & 1):
            continue
        found.append({pin: mask >> bit & 1 for bit, pin in enumerate(pins)})
    if not found:
        raise SimulationError(f"{cell.name}: no input state leaves the PDN off")
    return found
