"""Hold, noise and leakage of a domino cell on the characterisation bench."""

from pathlib import Path

from sim import waves
from sim.bench import ramp
from sim.inverter import Inverter
from sim.spice import SimulationError
from sim.stimulus import NANO, SETTLED, clock, held, label, leakage_states, off_states

# hold window, and the noise level the characteriser uses for a cell that has no hold row
WINDOW = 10e-3
NOISE = 0.3

PRECHARGE = 2 * NANO
CLOCK_SLEW = 0.1
SETTLE = 3 * NANO
HOLD_STEP = 10e-6
NOISE_START = 10e-9
REST_DRIFT = 0.002
NOISE_RAMP = 100e-6
NOISE_POINTS = 2000


def levels(cell, state, noise, vdd):
    """Input levels as shares of VDD: the state's high inputs at VDD, the others at the noise level."""
    return {pin: 1 if state[pin] else noise / vdd for pin in cell.inputs}


# worst cases

def least(entries, key, what):
    """The entry with the least key; the first one wins a tie."""
    best = None
    for entry in entries:
        if best is None or key(entry) < key(best):
            best = entry
    if best is None:
        raise SimulationError(f"no {what} to choose from")
    return best


def greatest(entries, key, what):
    return least(entries, lambda entry: tuple(-value for value in key(entry)), what)


# hold

def hold_run(bench, state_levels, switching, window):
    """CLK rises after a precharge and stays high for the window with the inputs held at state_levels.
    Returns the time X stays above the switching point (the window if it never falls through), X at the
    end and X just after the edge."""
    rise = PRECHARGE
    values = held(state_levels) | clock([(rise, CLOCK_SLEW)]) | {"load": 1e-15}
    stop = rise + window
    wave = bench.transient(values, stop, probes=("v(xdut.x)",), step=HOLD_STEP, max_step=None)
    time, x = wave["time"], wave["v(xdut.x)"]
    edge_end = rise + ramp(CLOCK_SLEW * NANO) / 2
    start = waves.value_at(time, x, edge_end, "X")
    end = waves.value_at(time, x, stop, "X")
    if start <= switching:
        held_for = 0.0
    else:
        try:
            held_for = waves.crossing(time, x, switching, False, edge_end, "X") - rise
        except SimulationError:
            held_for = window
    return held_for, end, start


def hold(bench, switching, noise=NOISE, window=WINDOW):
    """The hold bench over every off state, reporting the worst (the shortest hold, then the lowest X at the
    end)."""
    cell, vdd = bench.cell, bench.vdd
    entries = []
    for state in off_states(cell):
        held_for, end, start = hold_run(bench, levels(cell, state, noise, vdd), switching, window)
        entries.append({"state": state, "hold_s": held_for, "x_end": end, "x_start": start})
    worst = least(entries, lambda entry: (entry["hold_s"], entry["x_end"]), "off state")
    _, quiet_end, _ = hold_run(bench, {pin: 0 for pin in cell.inputs}, switching, window)
    return {"noise": noise, "window_s": window, "switching_point": switching, "state": worst["state"],
            "hold_s": worst["hold_s"], "x_end": worst["x_end"], "x_end_quiet": quiet_end, "states": entries}


# unity noise gain

def noise_patterns(cell):
    """Every input at the noise level, then each off state with more than none high: its high inputs at
    VDD and the others at the noise level."""
    patterns = [{pin: 0 for pin in cell.inputs}]
    patterns += [state for state in off_states(cell) if any(state.values()) and state not in patterns]
    return patterns


def unity_gain(level, z, what):
    """The first level at which Z rises from below the input level to meet it, by interpolation."""
    below = None
    for index in range(len(level)):
        # Z sits a few uV off zero before the level moves, which is no crossing
        if level[index] <= 0:
            below = None
            continue
        gap = z[index] - level[index]
        if gap < 0:
            below = index
        elif below is not None and below == index - 1:
            before = z[below] - level[below]
            fraction = before / (before - gap)
            return level[below] + fraction * (level[index] - level[below])
    raise SimulationError(f"{what}: Z never rises to meet the input level over the sweep")


def noise(bench, switching, ramp_time=NOISE_RAMP):
    """Level on the pattern's off inputs, with CLK high, at which Z meets it. After a precharge the level
    ramps from 0 to VDD slowly enough to be DC, so the keeper holds X until the PDN wins. A transient
    follows the kept state where a DC sweep or an operating point can land in the evaluated one."""
    cell, vdd = bench.cell, bench.vdd
    entries = []
    for state in noise_patterns(cell):
        values = held(state) | clock([(PRECHARGE, CLOCK_SLEW)]) | {"load": 1e-15}
        for pin in cell.inputs:
            if not state[pin]:
                values |= {f"{pin.lower()}_t": NOISE_START, f"{pin.lower()}_r": ramp_time,
                           f"{pin.lower()}_v1": 1, f"{pin.lower()}_v2": 1}
        ramped_pin = next(pin for pin in cell.inputs if not state[pin]).lower()
        stop = NOISE_START + ramp_time
        wave = bench.transient(values, stop, probes=(f"v({ramped_pin})", "v(z)", "v(xdut.x)"),
                               step=ramp_time / NOISE_POINTS, max_step=None)
        time, level, z, x = wave["time"], wave[f"v({ramped_pin})"], wave["v(z)"], wave["v(xdut.x)"]
        where = f"{cell.name}, noise with {label(state)} high"
        if abs(level[-1] - vdd) > 1e-3:
            raise SimulationError(f"{where}: the level ends at {level[-1]:.4g} V, not at VDD")
        start_x = waves.value_at(time, x, NOISE_START, "X")
        start_z = waves.value_at(time, z, NOISE_START, "Z")
        if start_x <= switching or start_z > SETTLED * vdd:
            raise SimulationError(f"{where}: the ramp starts with X at {start_x:.4g} V and Z at {start_z:.4g} V, "
                                  f"not in the kept state")
        ramped = [index for index, moment in enumerate(time) if moment >= NOISE_START]
        entries.append({"state": state, "ung": unity_gain([level[index] for index in ramped],
                                                          [z[index] for index in ramped], where)})
    worst = least(entries, lambda entry: (entry["ung"],), "noise pattern")
    return {"ung": worst["ung"], "state": worst["state"], "patterns": entries}


def check_rest(name, clock_level, state, conducting, x, z, switching, vdd):
    """X must rest above the switching point unless CLK is high and the PDN conducts, and below it then."""
    where = f"{name}: CLK {'high' if clock_level else 'low'}, {label(state)} high"
    if conducting:
        if x >= switching or z < (1 - SETTLED) * vdd:
            raise SimulationError(f"{where}: X rests at {x:.4g} V and Z at {z:.4g} V, but the PDN conducts")
        return
    if x <= switching:
        raise SimulationError(f"{where}: X rests at {x:.4g} V, below the switching point {switching:.4g} V, "
                              f"so the operating point is the evaluated state")
    if z > SETTLED * vdd:
        raise SimulationError(f"{where}: Z rests at {z:.4g} V with X at {x:.4g} V")


# leakage

def rest(bench, state, clock_level, switching):
    """Leakage with CLK stopped at clock_level, reached through a precharge phase.

    The leakage is an operating point started from where a transient left X and Z. With CLK high and the PDN
    off, X is held only by the keeper and the leakage, and an operating point started near VDD can land in
    the evaluated state (it did for an AO31 with two of its stack's inputs high), so that transient runs for
    the hold bench's whole window, X must have settled by its end, and the operating point must agree.
    """
    cell, vdd = bench.cell, bench.vdd
    where = f"{cell.name}: CLK {clock_level}, {label(state)} high"
    values = held(state) | {"load": 1e-15}
    values |= clock([(PRECHARGE, CLOCK_SLEW)]) if clock_level else clock([])
    conducting = clock_level == 1 and cell.true_of(state)

    kept = clock_level == 1 and not conducting
    if kept:
        stop = PRECHARGE + WINDOW
        wave = bench.transient(values, stop, probes=("v(xdut.x)", "v(z)"), step=HOLD_STEP, max_step=None)
        before = waves.value_at(wave["time"], wave["v(xdut.x)"], PRECHARGE + 0.9 * WINDOW, "X")
        if abs(wave["v(xdut.x)"][-1] - before) > REST_DRIFT:
            raise SimulationError(f"{where}: X still moves from {before:.4g} to {wave['v(xdut.x)'][-1]:.4g} V over "
                                  f"the last tenth of the window")
    else:
        wave = bench.transient(values, PRECHARGE + SETTLE, probes=("v(xdut.x)", "v(z)"))

    # CLK's rise couples X above VDD, and Newton started there can land in the evaluated state, so the start
    # is clamped to the rails
    ended = {"start_x": min(max(wave["v(xdut.x)"][-1], 0.0), vdd), "start_z": min(max(wave["v(z)"][-1], 0.0), vdd)}
    point = bench.operating_point(held(state) | {"clk_c0": clock_level} | ended)
    x, z, current = point["v(xdut.x)"], point["v(z)"], point["i(vpwr)"]
    if kept and abs(x - ended["start_x"]) > REST_DRIFT:
        raise SimulationError(f"{where}: the operating point puts X at {x:.4g} V, but the window ended at "
                              f"{ended['start_x']:.4g} V")

    check_rest(cell.name, clock_level, state, conducting, x, z, switching, vdd)
    power = -current * vdd
    if power < 0:
        raise SimulationError(f"{where}: the supply takes in {-power * 1e9:.4g} nW")
    return {"clk": clock_level, "state": state, "nw": power * 1e9, "x": x, "z": z}


def leak_states(cell):
    """The characteriser's listed states, then each off state that the list does not hold (for a series
    stack, the patterns with all inputs but one high)."""
    states = leakage_states(cell)
    return states + [state for state in off_states(cell) if state not in states]


def leakage(bench, switching):
    """Every state of leak_states at both CLK levels."""
    return [rest(bench, state, clock_level, switching) for clock_level in (0, 1)
            for state in leak_states(bench.cell)]


def worst_leakage(entries):
    """The leakiest state at each CLK level, as {0: entry, 1: entry}."""
    found = {}
    for clock_level in (0, 1):
        found[clock_level] = greatest([entry for entry in entries if entry["clk"] == clock_level],
                                      lambda entry: (entry["nw"],), f"state with CLK at {clock_level}")
    return found


# the keeper's rest

def keeper_rest(bench, leakage):
    """X at rest with CLK high and every input low, and the output inverter's own leakage there in nW, from
    the inverter's devices in a deck of their own."""
    quiet = [entry for entry in leakage if entry["clk"] == 1 and not any(entry["state"].values())]
    if len(quiet) != 1:
        raise SimulationError(f"{bench.cell.name}: {len(quiet)} leakage states with CLK high and every input low")
    x = quiet[0]["x"]
    inverter = Inverter(bench.cell.netlist, bench.cell.name, bench.corner, Path(bench.folder) / "inverter", bench.header)
    loads = bench.spent.setdefault("model loads", [0, 0.0])
    loads[0] += 1
    loads[1] += inverter.session.load_seconds
    try:
        current = inverter.current(x)
    finally:
        inverter.close()
    return {"x": x, "inverter_nw": current * bench.vdd * 1e9}
