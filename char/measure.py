"""Characterisation runs on one bench: arcs, energy, capacitance, leakage, pulse widths and constraints."""

from . import waves
from .bench import FAR, ramp, switching_point
from .spice import SimulationError

NANO = 1e-9
PICO = 1e-12

# table indexes, in ns and pF, as the kit's hd Liberty has them
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)
MIDDLE = 3

# constraint grid: CLK slew by data slew, in ns
CONSTRAINT_SLEWS = (0.01, 0.5)
CONSTRAINT_STEPS = 8

# a wave counts as settled or as disturbed at 10 % of VDD from a rail
SETTLED = 0.1
# a rising input that arrives late may slow CLK to Z by this share at most
RISE_PUSHOUT = 0.1

LEAD = 0.3 * NANO


# stimulus

def clock(edges):
    """CLK parameters for up to three edges, each (time of the 50 % point, slew), starting low."""
    level = 0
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


def slowest(candidates, delay_of):
    """The candidate with the greatest delay; the first one wins a tie."""
    best = None
    for candidate in candidates:
        delay = delay_of(candidate)
        if best is None or delay > best[1]:
            best = (candidate, delay)
    if best is None:
        raise SimulationError("no side state to choose from")
    return best


def fastest(candidates, delay_of):
    """The candidate with the least delay; the first one wins a tie."""
    candidate, delay = slowest(candidates, lambda item: -delay_of(item))
    return candidate, -delay


def boundary(passes, guess, lowest, highest, what, first_step=20 * PICO, resolution=1 * PICO,
             relative=0.01, steps=CONSTRAINT_STEPS, widenings=8):
    """The least value that passes, for a test that passes from some value upward.

    From the guess the step doubles until the outcome changes, at most widenings times and never past
    lowest or highest, then bisection halves the bracket until it is under the resolution (or the relative
    share of the value, if that is wider), at most steps times. The passing end is returned, so the value
    errs on the safe side.
    """
    if passes(guess):
        good, step = guess, first_step
        for _ in range(widenings):
            trial = max(good - step, lowest)
            if not passes(trial):
                bad = trial
                break
            if trial == lowest:
                raise SimulationError(f"{what}: passes down to {lowest / PICO:.1f} ps, so the search has no bracket")
            good, step = trial, 2 * step
        else:
            raise SimulationError(f"{what}: still passes after {widenings} widenings from {guess / PICO:.1f} ps")
    else:
        bad, step = guess, first_step
        for _ in range(widenings):
            trial = min(bad + step, highest)
            if passes(trial):
                good = trial
                break
            if trial == highest:
                raise SimulationError(f"{what}: fails up to {highest / PICO:.1f} ps, so the search has no bracket")
            bad, step = trial, 2 * step
        else:
            raise SimulationError(f"{what}: still fails after {widenings} widenings from {guess / PICO:.1f} ps")

    def narrow():
        return good - bad <= max(resolution, relative * abs(good))

    for _ in range(steps):
        if narrow():
            break
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    if not narrow():
        raise SimulationError(f"{what}: bracket still {(good - bad) / PICO:.2f} ps wide after {steps} steps")
    return good


def least_passing(passes, guess, lowest, highest, what):
    """A coarse search to 8 ps from the guess and a fine one from its result, so the bisection never has
    to span a wide bracket within its step count."""
    coarse = boundary(passes, guess, lowest, highest, what + ", coarse", resolution=8 * PICO, relative=0.0)
    return boundary(passes, coarse, lowest, highest, what, first_step=4 * PICO)


class Runs:
    """Every measurement of one cell at one corner, on one bench."""

    def __init__(self, bench):
        self.bench = bench
        self.cell = bench.cell
        self.vdd = bench.vdd
        self.settle_per_farad = None
        self.settle_floor = None

    # timing windows

    def calibrate(self):
        """Settling time of Z against load, from two long runs at the fastest and the heaviest load.

        Every later window is sized from these and checked again at its end, so a window that is too short
        fails rather than giving a delay.
        """
        state = path_states(self.cell)[0]
        found = []
        for load in (LOADS[0], LOADS[-1]):
            # 100 ns a pF is longer than the weakest output stage needs
            window = 4 * NANO + 100 * NANO * load
            rise = LEAD + ramp(SLEWS[-1] * NANO)
            fall = rise + window
            wave = self.bench.transient(held(state) | clock([(rise, SLEWS[-1]), (fall, SLEWS[-1])]) |
                                        {"load": load * 1e-12}, fall + window)
            time, z = wave["time"], wave["v(z)"]
            up = waves.crossing(time, z, (1 - 0.02) * self.vdd, True, rise, "Z rising")
            down = waves.crossing(time, z, 0.02 * self.vdd, False, fall, "Z falling")
            found.append(max(up - rise, down - fall))
        light, heavy = found
        self.settle_floor = light
        self.settle_per_farad = max(0.0, (heavy - light) / ((LOADS[-1] - LOADS[0]) * 1e-12))

    def phase(self, load_pf, slew_ns):
        """Length of one CLK phase that lets Z settle at this load after an edge of this slew."""
        if self.settle_per_farad is None:
            self.calibrate()
        settle = self.settle_floor + self.settle_per_farad * load_pf * 1e-12
        return ramp(slew_ns * NANO) + 1.5 * settle + 0.3 * NANO

    # operating points

    def switching_point(self):
        x, z = self.bench.sweep_forced()
        return switching_point(x, z, f"{self.cell.name} output inverter")

    # arcs

    def evaluate(self, state, slew_ns, load_pf, leak_high=0.0, leak_low=0.0):
        """One CLK pulse with the inputs held: the rising (evaluate) and falling (precharge) arcs of Z."""
        length = self.phase(load_pf, slew_ns)
        full = ramp(slew_ns * NANO)
        rise = LEAD + full / 2
        fall = rise + length
        stop = fall + length
        wave = self.bench.transient(held(state) | clock([(rise, slew_ns), (fall, slew_ns)]) |
                                    {"load": load_pf * 1e-12}, stop)
        time, z, supply = wave["time"], wave["v(z)"], wave["i(vpwr)"]
        vdd = self.vdd
        start_high, start_low = rise - full / 2, fall - full / 2

        level_high = waves.value_at(time, z, start_low, "Z")
        if level_high < (1 - 0.02) * vdd:
            raise SimulationError(f"{self.cell.name}: Z reaches only {level_high:.4g} V before CLK falls "
                                  f"({label(state)} high, slew {slew_ns} ns, load {load_pf} pF)")
        if z[-1] > 0.02 * vdd:
            raise SimulationError(f"{self.cell.name}: Z is still {z[-1]:.4g} V at the end of precharge")

        up = waves.crossing(time, z, vdd / 2, True, start_high, "Z rising")
        down = waves.crossing(time, z, vdd / 2, False, start_low, "Z falling")
        drawn_high = -waves.charge(time, supply, start_high, start_low, "VPWR current") * vdd
        drawn_low = -waves.charge(time, supply, start_low, stop, "VPWR current") * vdd
        return {
            "rise_delay": up - rise,
            "rise_slew": waves.transition(time, z, vdd, True, start_high, what="Z rising"),
            "fall_delay": down - fall,
            "fall_slew": waves.transition(time, z, vdd, False, start_low, what="Z falling"),
            "rise_energy": drawn_high - leak_high * (start_low - start_high) - load_pf * 1e-12 * vdd * vdd,
            "fall_energy": drawn_low - leak_low * (stop - start_low),
        }

    def tables(self, leakage):
        """7 by 7 tables of both arcs, each in the slowest side state at the middle grid point, and of the
        precharge arc in the fastest state too, which a hold check at a flip-flop capturing Z needs."""
        middle = (SLEWS[MIDDLE], LOADS[MIDDLE])
        paths = path_states(self.cell)
        everything = {pin: 1 for pin in self.cell.inputs}
        fall_candidates = paths + ([everything] if everything not in paths else [])

        measured = {}

        def at_middle(state):
            key = label(state)
            if key not in measured:
                measured[key] = self.evaluate(state, *middle)
            return measured[key]

        rise_state, _ = slowest(paths, lambda state: at_middle(state)["rise_delay"])
        fall_state, _ = slowest(fall_candidates, lambda state: at_middle(state)["fall_delay"])
        fast_state, _ = fastest(fall_candidates, lambda state: at_middle(state)["fall_delay"])

        def leak_of(clock_level, state):
            for entry in leakage:
                if entry["clk"] == clock_level and entry["state"] == state:
                    return entry["nw"] * 1e-9
            raise SimulationError(f"{self.cell.name}: no leakage for CLK {clock_level}, {label(state)} high")

        tables = {key: [[0.0] * len(LOADS) for _ in SLEWS] for key in
                  ("cell_rise", "rise_transition", "rise_energy", "cell_fall", "fall_transition", "fall_energy",
                   "cell_fall_fastest", "fall_transition_fastest")}
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                result = self.evaluate(rise_state, slew, load, leak_of(1, rise_state), leak_of(0, rise_state))
                if fast_state == rise_state:
                    fast = result
                else:
                    fast = self.evaluate(fast_state, slew, load, leak_of(1, fast_state), leak_of(0, fast_state))
                tables["cell_fall_fastest"][row][column] = fast["fall_delay"] / NANO
                tables["fall_transition_fastest"][row][column] = fast["fall_slew"] / NANO
                if fall_state != rise_state:
                    other = self.evaluate(fall_state, slew, load, leak_of(1, fall_state), leak_of(0, fall_state))
                    for key in ("fall_delay", "fall_slew", "fall_energy"):
                        result[key] = other[key]
                tables["cell_rise"][row][column] = result["rise_delay"] / NANO
                tables["rise_transition"][row][column] = result["rise_slew"] / NANO
                tables["rise_energy"][row][column] = result["rise_energy"] / PICO
                tables["cell_fall"][row][column] = result["fall_delay"] / NANO
                tables["fall_transition"][row][column] = result["fall_slew"] / NANO
                tables["fall_energy"][row][column] = result["fall_energy"] / PICO
        return {"rise_state": rise_state, "fall_state": fall_state, "fastest_fall_state": fast_state,
                "rise_candidates": {label(state): measured[label(state)]["rise_delay"] / NANO for state in paths},
                "fall_candidates": {label(state): measured[label(state)]["fall_delay"] / NANO
                                    for state in fall_candidates}} | tables

    # pins

    def pin_power(self, pin, leak_low):
        """Capacitance and energy of one input toggled while CLK is low and the other inputs are low.

        An input starts high and falls before it rises again, so the foot node is already charged through
        its PDN device. The charge that the first rise after an evaluation puts on the foot node is counted
        in the precharge energy of Z instead.
        """
        result = {"rise_energy": [], "fall_energy": [], "rise_capacitance": [], "fall_capacitance": []}
        for slew in SLEWS:
            full = ramp(slew * NANO)
            start = LEAD
            turn = start + full + 0.5 * NANO
            stop = turn + full + 0.5 * NANO
            first, second = start + full / 2, turn + full / 2
            if pin == "CLK":
                values = clock([(first, slew), (second, slew)])
                probe = "i(vclk)"
                rise_window, fall_window = (start, turn), (turn, stop)
            else:
                values = dip(pin, first, second, slew)
                probe = f"i(v{pin.lower()})"
                rise_window, fall_window = (turn, stop), (start, turn)
            wave = self.bench.transient(values | {"load": LOADS[MIDDLE] * 1e-12}, stop,
                                        ("v(clk)", "v(z)", "v(xdut.x)", "i(vpwr)", probe))
            time = wave["time"]
            if max(wave["v(z)"]) > SETTLED * self.vdd:
                raise SimulationError(f"{self.cell.name}: Z moves while {pin} toggles with the other inputs low")
            into_rise = -waves.charge(time, wave[probe], *rise_window, f"{pin} current")
            into_fall = waves.charge(time, wave[probe], *fall_window, f"{pin} current")
            drawn_rise = -waves.charge(time, wave["i(vpwr)"], *rise_window, "VPWR current") * self.vdd
            drawn_fall = -waves.charge(time, wave["i(vpwr)"], *fall_window, "VPWR current") * self.vdd
            result["rise_capacitance"].append(into_rise / self.vdd / PICO)
            result["fall_capacitance"].append(into_fall / self.vdd / PICO)
            result["rise_energy"].append((drawn_rise - leak_low * (rise_window[1] - rise_window[0])) / PICO)
            result["fall_energy"].append((drawn_fall - leak_low * (fall_window[1] - fall_window[0])) / PICO)
        return result

    def input_arcs(self, pin):
        """Z rising after one input rises while CLK is high, with the rest of the pin's path on.

        CLK rises first with the input low, so X starts from its precharged level as it does in a cycle.
        """
        states = path_states(self.cell, pin)
        tables = {"cell_rise": [], "rise_transition": []}
        clock_rise = LEAD + ramp(SLEWS[0] * NANO) / 2
        arrive = clock_rise + ramp(SLEWS[0] * NANO) + 0.3 * NANO
        for slew in SLEWS:
            delays, slews = [], []
            for load in LOADS:
                worst = None
                at = arrive + ramp(slew * NANO) / 2
                for state in states:
                    values = held(state) | edge(pin, 0, 1, at, slew) | clock([(clock_rise, SLEWS[0])]) | \
                        {"load": load * 1e-12}
                    wave = self.bench.transient(values, at + self.phase(load, slew))
                    time, z = wave["time"], wave["v(z)"]
                    if z[-1] < (1 - 0.02) * self.vdd:
                        raise SimulationError(f"{self.cell.name}: Z reaches only {z[-1]:.4g} V after {pin} rises")
                    delay = waves.crossing(time, z, self.vdd / 2, True, arrive, "Z rising") - at
                    if worst is None or delay > worst[0]:
                        worst = (delay, waves.transition(time, z, self.vdd, True, arrive, what="Z rising"))
                delays.append(worst[0] / NANO)
                slews.append(worst[1] / NANO)
            tables["cell_rise"].append(delays)
            tables["rise_transition"].append(slews)
        return tables

    # pulse widths

    def pulse_width_tests(self, rise_state, switching):
        """Pass tests of a CLK pulse width: Z must evaluate fully in a high pulse, and a low pulse must
        precharge X so that the next evaluation with every input low leaves Z low."""
        # the fastest CLK edge, so the pulse can be shorter than any delay of the cell
        slew, load = SLEWS[0], LOADS[MIDDLE]
        length = self.phase(load, slew)

        def high_works(width):
            rise = LEAD + ramp(slew * NANO) / 2
            fall = rise + width
            wave = self.bench.transient(held(rise_state) | clock([(rise, slew), (fall, slew)]) |
                                        {"load": load * 1e-12}, fall + length)
            return max(wave["v(z)"]) >= (1 - SETTLED) * self.vdd

        def low_works(width):
            rise = LEAD + ramp(slew * NANO) / 2
            fall = rise + length
            again = fall + width
            values = clock([(rise, slew), (fall, slew), (again, slew)]) | {"load": load * 1e-12}
            for pin in self.cell.inputs:
                values |= edge(pin, rise_state[pin], 0, fall, slew)
            wave = self.bench.transient(values, again + length)
            after = [value for moment, value in zip(wave["time"], wave["v(z)"])
                     if moment >= again + ramp(slew * NANO) / 2]
            return max(after) <= SETTLED * self.vdd and wave["v(xdut.x)"][-1] > switching

        return {"high": high_works, "low": low_works, "length": length, "slew": slew}

    def pulse_widths(self, rise_state, switching):
        tests = self.pulse_width_tests(rise_state, switching)
        # below one full ramp the two edges of a pulse would overlap
        shortest = ramp(tests["slew"] * NANO) + PICO
        high = least_passing(tests["high"], tests["length"], shortest, tests["length"],
                             f"{self.cell.name} min_pulse_width_high")
        low = least_passing(tests["low"], tests["length"], shortest, tests["length"],
                            f"{self.cell.name} min_pulse_width_low")
        return {"high": high / NANO, "low": low / NANO}

    # constraints

    def constraints(self, pin, switching):
        """Setup (falling and rising data), hold_rising and hold_falling of one pin on the 2 by 2 grid.

        Each search starts from the value found at the previous grid point, so most brackets take two or
        three runs before the bisection.
        """
        load = LOADS[MIDDLE]
        states = path_states(self.cell, pin)
        found = {}
        for kind in ("setup_fall", "setup_rise", "hold_rise", "hold_fall"):
            table = [[None, None], [None, None]]
            for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for column, data_slew in enumerate(CONSTRAINT_SLEWS):
                    if column:
                        guess = table[row][column - 1] * NANO
                    else:
                        guess = table[row - 1][0] * NANO if row else 0.0
                    values = [self.constraint(kind, pin, state, clock_slew, data_slew, load, switching, guess)
                              for state in states]
                    table[row][column] = max(values) / NANO
            found[kind] = table
        return found

    def constraint(self, kind, pin, state, clock_slew, data_slew, load, switching, guess):
        """The least value of one constraint that still passes. Every kind passes more easily as it grows."""
        passes, lowest, highest, what = self.constraint_test(kind, pin, state, clock_slew, data_slew, load,
                                                             switching)
        return least_passing(passes, guess, lowest, highest, what)

    def constraint_test(self, kind, pin, state, clock_slew, data_slew, load, switching):
        """The pass test of one constraint, with the range its value may take."""
        vdd = self.vdd
        length = self.phase(load, clock_slew)
        clock_half = ramp(clock_slew * NANO) / 2
        data_half = ramp(data_slew * NANO) / 2
        base = held(state) | {"load": load * 1e-12}
        what = f"{self.cell.name} {pin} {kind} (CLK slew {clock_slew} ns, data slew {data_slew} ns)"

        if kind in ("setup_fall", "setup_rise"):
            # data moves s before CLK rises
            def run(setup):
                rise = LEAD + max(clock_half, setup + data_half)
                before, after = (1, 0) if kind == "setup_fall" else (0, 1)
                values = base | clock([(rise, clock_slew)]) | edge(pin, before, after, rise - setup, data_slew)
                return rise, self.bench.transient(values, max(rise, rise - setup + data_half) + length)

            if kind == "setup_fall":
                # Z must stay below 10 % of VDD
                def passes(setup):
                    return max(run(setup)[1]["v(z)"]) <= SETTLED * vdd
            else:
                # CLK to Z may grow by 10 % at most
                rise = LEAD + clock_half
                wave = self.bench.transient(base | clock([(rise, clock_slew)]), rise + length)
                reference = waves.crossing(wave["time"], wave["v(z)"], vdd / 2, True, 0.0, "Z rising") - rise

                def passes(setup):
                    rise, wave = run(setup)
                    if wave["v(z)"][-1] < (1 - SETTLED) * vdd:
                        return False
                    delay = waves.crossing(wave["time"], wave["v(z)"], vdd / 2, True, 0.0, "Z rising") - rise
                    return delay <= (1 + RISE_PUSHOUT) * reference
            return passes, -length, length + data_half, what

        if kind == "hold_rise":
            # data falls h after CLK rises; Z must still reach within 10 % of VDD
            def passes(hold):
                rise = LEAD + max(clock_half, -hold + data_half)
                values = base | clock([(rise, clock_slew)]) | edge(pin, 1, 0, rise + hold, data_slew)
                wave = self.bench.transient(values, max(rise, rise + hold + data_half) + length)
                return wave["v(z)"][-1] >= (1 - SETTLED) * vdd
            return passes, -length, length, what

        # hold_fall: data rises h after CLK falls, with the rest of its path on; Z must stay within 10 % of
        # ground and X must end precharged
        def passes(hold):
            rise = LEAD + clock_half
            high = max(2 * clock_half + 0.3 * NANO, -hold + data_half + 0.2 * NANO)
            fall = rise + high
            values = base | held({pin: 0}) | clock([(rise, clock_slew), (fall, clock_slew)]) | \
                edge(pin, 0, 1, fall + hold, data_slew)
            wave = self.bench.transient(values, max(fall, fall + hold + data_half) + length)
            return max(wave["v(z)"]) <= SETTLED * vdd and wave["v(xdut.x)"][-1] > switching
        return passes, -length, length, what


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
