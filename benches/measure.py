"""Hold, noise and leakage of a domino cell on the characterisation bench."""

from char import waves
from char.bench import ramp
from char.measure import NANO, SETTLED, check_rest, clock, held, label, leakage_states
from char.spice import SimulationError

# hold window, and the noise level the characteriser uses for a cell that has no hold row
WINDOW = 10e-3
NOISE = 0.3

PRECHARGE = 2 * NANO
CLOCK_SLEW = 0.1
SETTLE = 3 * NANO
HOLD_STEP = 10e-6
NOISE_STEP = 0.001
MOST_INPUTS = 20


# input states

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
    wave = bench.transient(values, stop, probes=("v(xdut.x)", "v(clk)"), step=HOLD_STEP, max_step=None)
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
    """The hold bench over every off state, with the worst (shortest hold, then lowest X) first."""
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
        gap = z[index] - level[index]
        if gap < 0:
            below = index
        elif below is not None and below == index - 1:
            before = z[below] - level[below]
            fraction = before / (before - gap)
            return level[below] + fraction * (level[index] - level[below])
    raise SimulationError(f"{what}: Z never rises to meet the input level over the sweep")


def noise(bench, switching, step=NOISE_STEP):
    """DC level on the pattern's off inputs, with CLK high, at which Z equals it. The sweep starts in the
    kept state and follows it, so the keeper holds X until the PDN wins."""
    cell, vdd = bench.cell, bench.vdd
    entries = []
    for state in noise_patterns(cell):
        values = held(state) | {"clk_c0": 1} | {f"{pin.lower()}_n": 0 if state[pin] else 1 for pin in cell.inputs}
        sweep = bench.sweep_noise(values, step)
        level, z, x = sweep["time"], sweep["v(z)"], sweep["v(xdut.x)"]
        where = f"{cell.name}, noise with {label(state)} high"
        if level[0] != 0 or abs(level[-1] - vdd) > step / 2:
            raise SimulationError(f"{where}: the sweep runs from {level[0]:.4g} to {level[-1]:.4g} V, not 0 to VDD")
        if x[0] <= switching or z[0] > SETTLED * vdd:
            raise SimulationError(f"{where}: the sweep starts with X at {x[0]:.4g} V and Z at {z[0]:.4g} V, "
                                  f"not in the kept state")
        entries.append({"state": state, "ung": unity_gain(level, z, where)})
    worst = least(entries, lambda entry: (entry["ung"],), "noise pattern")
    return {"ung": worst["ung"], "state": worst["state"], "patterns": entries}


# leakage

def rest(bench, state, clock_level, switching):
    """Operating point with CLK stopped at clock_level, started from where a precharge phase left X and Z."""
    values = held(state) | {"load": 1e-15}
    values |= clock([(PRECHARGE, CLOCK_SLEW)]) if clock_level else clock([])
    wave = bench.transient(values, PRECHARGE + SETTLE, probes=("v(xdut.x)", "v(z)"))

    # CLK's rise couples X above VDD, and Newton started there can land in the evaluated state at ss, so the
    # start is clamped to the rails
    start = {"start_x": min(max(wave["v(xdut.x)"][-1], 0.0), bench.vdd),
             "start_z": min(max(wave["v(z)"][-1], 0.0), bench.vdd)}
    point = bench.operating_point(held(state) | {"clk_c0": clock_level} | start)
    x, z = point["v(xdut.x)"], point["v(z)"]
    conducting = clock_level == 1 and bench.cell.true_of(state)
    check_rest(bench.cell.name, clock_level, state, conducting, x, z, switching, bench.vdd)
    power = -point["i(vpwr)"] * bench.vdd
    if power < 0:
        raise SimulationError(f"{bench.cell.name}: CLK {clock_level}, {label(state)} high: the supply takes in "
                              f"{-power * 1e9:.4g} nW")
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
    """X at rest with CLK high and every input low, and the output inverter's own leakage there in nW."""
    quiet = [entry for entry in leakage if entry["clk"] == 1 and not any(entry["state"].values())]
    if len(quiet) != 1:
        raise SimulationError(f"{bench.cell.name}: {len(quiet)} leakage states with CLK high and every input low")
    x = quiet[0]["x"]
    point = bench.operating_point({"inverter_x": x}, probes=("i(vpinverter)",))
    return {"x": x, "inverter_nw": -point["i(vpinverter)"] * bench.vdd * 1e9}
