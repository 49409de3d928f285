"""Characterisation runs on one bench: arcs, energy, capacitance, pulse widths and constraints."""

from sim import waves
from sim.bench import ramp, switching_point
from sim.spice import SimulationError
from sim.stimulus import (LEAD, NANO, PICO, SETTLED, clock, dip, edge, held, label, off_states, path_states,
                          pulse)

from .search import least_passing

# table indexes, in ns and pF, as the kit's hd Liberty has them
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)
MIDDLE = 3

# constraint grid: CLK slew by data slew, in ns
CONSTRAINT_SLEWS = (0.01, 0.5)
CHECKS = ("setup_fall", "setup_rise", "hold_rise", "hold_fall")

# A published constraint comes from a bracket no wider than 2 ps or 20 % of its value, whichever is
# smaller, so it still fails 30 % short. Near zero the bracket is kept to 0.1 ps.
TOLERANCE = 2 * PICO
TOLERANCE_SHARE = 0.2
TOLERANCE_FLOOR = 0.1 * PICO
SEARCH_RUNS = 24
FIRST_STEP = 50 * PICO

# a pin's input-to-Z table is its class's when their delays at the middle point agree this closely
ARC_SHARED = 1 * PICO
ARC_SHARED_SHARE = 0.02
# A Z transition shorter than FINE_BELOW is measured again at a FINE_STEP maximum step: at the 10 ps
# step an OR8's 20 ps transition at 0.5 fF came out 2.1 ps long and its delay 0.3 ps, a 34 ps one
# 0.9 ps long and a 58 ps one 0.25 ps, while a 2 ps step came within 0.1 ps of a 1 ps one.
FINE_BELOW = 40 * PICO
FINE_STEP = 2 * PICO
FAR_SLEW = 1.0

# table points at which a class member's input-to-Z arc is held to its representative's
SHARE_CHECKS = ((MIDDLE, MIDDLE), (MIDDLE, 0))
# and its capacitance and energy are its class's when they agree at the fastest slew
ENERGY_SHARED = 0.05

# an input that arrives late or leaves early may slow CLK to Z by this share at most
PUSHOUT = 0.1

# The published min_pulse_width_low is this many times the shortest low time that precharges the cell.
# At the shortest itself Z has only just fallen to 10 % of VDD as CLK rises, so every falling setup,
# searched after that precharge, would ask the input to leave as CLK falls.
LOW_MARGIN = 1.5
# in the falling setup's second history the pin, low through the evaluation before, rises this long after
# CLK falls
LATE_RISE = 0.3 * NANO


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


class Runs:
    """Every measurement of one cell at one corner, on one bench."""

    def __init__(self, bench):
        self.bench = bench
        self.cell = bench.cell
        self.vdd = bench.vdd
        self.settle_per_farad = None
        self.settle_floor = None
        self.references = {}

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

    def evaluate(self, state, slew_ns, load_pf, leak_high=0.0, leak_low=0.0, phases="both"):
        """The rising (evaluate) and falling (precharge) arcs of Z with the inputs held.

        phases "rise" stops the run when CLK falls. phases "fall" starts with CLK high and the cell in its
        evaluated operating point, which a conducting state makes the only one, so the run is half as long.
        """
        length = self.phase(load_pf, slew_ns)
        full = ramp(slew_ns * NANO)
        values = held(state) | {"load": load_pf * 1e-12}
        if phases == "fall":
            fall = LEAD + full / 2
            stop = fall + length
            values |= clock([(fall, slew_ns)], start=1)
        else:
            rise = LEAD + full / 2
            fall = rise + length
            # a run that ends on a breakpoint of the CLK source can stop ngspice with "timestep too small"
            stop = fall - full / 2 + 10 * PICO if phases == "rise" else fall + length
            values |= clock([(rise, slew_ns), (fall, slew_ns)])
        for step in (None, FINE_STEP):
            wave = self.bench.transient(values, stop) if step is None else \
                self.bench.transient(values, stop, step=step, max_step=step)
            found = self.clock_figures(wave, phases, state, rise if phases != "fall" else None, fall, full, stop,
                                       load_pf, slew_ns, leak_high, leak_low)
            if min(found.get("rise_slew", FAR_SLEW), found.get("fall_slew", FAR_SLEW)) >= FINE_BELOW:
                break
        return found

    def clock_figures(self, wave, phases, state, rise, fall, full, stop, load_pf, slew_ns, leak_high, leak_low):
        vdd = self.vdd
        time, z, supply = wave["time"], wave["v(z)"], wave["i(vpwr)"]
        start_low = fall - full / 2
        where = f"({label(state)} high, slew {slew_ns} ns, load {load_pf} pF)"
        found = {}

        if phases != "fall":
            start_high = rise - full / 2
            level_high = waves.value_at(time, z, start_low, "Z")
            if level_high < (1 - 0.02) * vdd:
                raise SimulationError(f"{self.cell.name}: Z reaches only {level_high:.4g} V before CLK falls {where}")
            drawn_high = -waves.charge(time, supply, start_high, start_low, "VPWR current") * vdd
            found |= {"rise_delay": waves.crossing(time, z, vdd / 2, True, start_high, "Z rising") - rise,
                      "rise_slew": waves.transition(time, z, vdd, True, start_high, what="Z rising"),
                      "rise_energy": drawn_high - leak_high * (start_low - start_high) - load_pf * 1e-12 * vdd * vdd}
        if phases != "rise":
            if phases == "fall" and z[0] < (1 - 0.02) * vdd:
                raise SimulationError(f"{self.cell.name}: Z starts at {z[0]:.4g} V, not evaluated {where}")
            if z[-1] > 0.02 * vdd:
                raise SimulationError(f"{self.cell.name}: Z is still {z[-1]:.4g} V at the end of precharge {where}")
            drawn_low = -waves.charge(time, supply, start_low, stop, "VPWR current") * vdd
            found |= {"fall_delay": waves.crossing(time, z, vdd / 2, False, start_low, "Z falling") - fall,
                      "fall_slew": waves.transition(time, z, vdd, False, start_low, what="Z falling"),
                      "fall_energy": drawn_low - leak_low * (stop - start_low)}
        return found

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

        def run(state, slew, load, phases):
            return self.evaluate(state, slew, load, leak_of(1, state), leak_of(0, state), phases)

        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                if fall_state == rise_state:
                    result = run(rise_state, slew, load, "both")
                else:
                    result = run(rise_state, slew, load, "rise") | run(fall_state, slew, load, "fall")
                fast = result if fast_state == fall_state else run(fast_state, slew, load, "fall")
                tables["cell_fall_fastest"][row][column] = fast["fall_delay"] / NANO
                tables["fall_transition_fastest"][row][column] = fast["fall_slew"] / NANO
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

    def pin_power(self, pin, leak_low, slews=SLEWS):
        """Capacitance and energy of one input toggled while CLK is low and the other inputs are low.

        An input starts high and falls before it rises again, so the foot node is already charged through
        its PDN device. The charge that the first rise after an evaluation puts on the foot node is
        foot_energy's.
        """
        result = {"rise_energy": [], "fall_energy": [], "rise_capacitance": [], "fall_capacitance": []}
        for slew in slews:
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

    def pin_power_of_member(self, pin, representative, shared, leak_low):
        """A class member's capacitance and energy: the representative's, when the member's figures at the
        fastest slew agree with them within ENERGY_SHARED, or its own at every slew."""
        first = self.pin_power(pin, leak_low, SLEWS[:1])
        agrees = all(abs(first[key][0] - shared[key][0]) <= ENERGY_SHARED * abs(shared[key][0])
                     for key in ("rise_energy", "fall_energy", "rise_capacitance", "fall_capacitance"))
        found = shared if agrees else self.pin_power(pin, leak_low)
        return found | {"shared_with": representative if agrees else None}

    def input_arc(self, pin, state, slew, load):
        """Z rising after one input rises while CLK is high, with the rest of state on, as (delay, slew).

        CLK rises first with the input low, so X starts from its precharged level as it does in a cycle.
        """
        clock_rise = LEAD + ramp(SLEWS[0] * NANO) / 2
        arrive = clock_rise + ramp(SLEWS[0] * NANO) + 0.3 * NANO
        at = arrive + ramp(slew * NANO) / 2
        values = held(state) | edge(pin, 0, 1, at, slew) | clock([(clock_rise, SLEWS[0])]) | {"load": load * 1e-12}
        stop = at + self.phase(load, slew)
        for step in (None, FINE_STEP):
            wave = self.bench.transient(values, stop) if step is None else \
                self.bench.transient(values, stop, step=step, max_step=step)
            time, z = wave["time"], wave["v(z)"]
            if z[-1] < (1 - 0.02) * self.vdd:
                raise SimulationError(f"{self.cell.name}: Z reaches only {z[-1]:.4g} V after {pin} rises")
            delay = waves.crossing(time, z, self.vdd / 2, True, arrive, "Z rising") - at
            transition = waves.transition(time, z, self.vdd, True, arrive, what="Z rising")
            if transition >= FINE_BELOW:
                break
        return delay, transition

    def input_arc_worst(self, pin, slew, load):
        """The slowest of the pin's paths at one point."""
        worst = None
        for state in path_states(self.cell, pin):
            found = self.input_arc(pin, state, slew, load)
            if worst is None or found[0] > worst[0]:
                worst = found
        return worst

    def input_arcs(self, pin):
        """The 7 by 7 input-to-Z tables of one pin, each point in the slowest of its paths."""
        tables = {"cell_rise": [], "rise_transition": []}
        for slew in SLEWS:
            points = [self.input_arc_worst(pin, slew, load) for load in LOADS]
            tables["cell_rise"].append([delay / NANO for delay, _ in points])
            tables["rise_transition"].append([transition / NANO for _, transition in points])
        return tables

    def input_arcs_of_member(self, pin, representative, shared):
        """A class member's input-to-Z tables: the representative's, when the member's delay and transition
        agree with them at the middle point and at the least load, where the member's own wiring weighs
        most, or its own."""
        agrees, middle = True, None
        for slew_index, load_index in SHARE_CHECKS:
            found = self.input_arc_worst(pin, SLEWS[slew_index], LOADS[load_index])
            if (slew_index, load_index) == (MIDDLE, MIDDLE):
                middle = found[0]
            for value, table in zip(found, ("cell_rise", "rise_transition")):
                theirs = shared[table][slew_index][load_index] * NANO
                if abs(value - theirs) > max(ARC_SHARED, ARC_SHARED_SHARE * theirs):
                    agrees = False
            if not agrees:
                break
        tables = shared if agrees else self.input_arcs(pin)
        if middle is None:
            middle = tables["cell_rise"][MIDDLE][MIDDLE] * NANO
        return tables | {"shared_with": representative if agrees else None, "middle_delay": middle / NANO}

    # energy of the foot node

    def foot_energy(self):
        """Energy drawn from VPWR when every input rises in precharge after an evaluation with every input
        low, less the same rise with the foot and stack nodes already charged.

        The evaluation leaves the foot node discharged, and the first input to rise charges it from X
        through its PDN device. Neither Z's precharge energy (Z did not switch) nor an input's own energy
        (measured with the foot charged) holds that charge, so it goes on CLK's falling edge.
        """
        slew, load = SLEWS[MIDDLE], LOADS[MIDDLE]
        full = ramp(slew * NANO)
        length = self.phase(load, slew)
        rise = LEAD + full / 2
        fall = rise + length
        arrive = fall + full + 0.3 * NANO
        stop = arrive + length
        drawn = []
        for evaluated in (True, False):
            values = {"load": load * 1e-12}
            if evaluated:
                values |= clock([(rise, slew), (fall, slew)])
                for pin in self.cell.inputs:
                    values |= edge(pin, 0, 1, arrive, slew)
            else:
                # CLK stays low, and every input starts high, so the nodes are charged before it falls
                values |= clock([])
                for pin in self.cell.inputs:
                    values |= dip(pin, rise, arrive, slew)
            wave = self.bench.transient(values, stop)
            if max(value for moment, value in zip(wave["time"], wave["v(z)"]) if moment >= arrive - full / 2) \
                    > SETTLED * self.vdd:
                raise SimulationError(f"{self.cell.name}: Z moves while the inputs rise in precharge")
            drawn.append(-waves.charge(wave["time"], wave["i(vpwr)"], arrive - full / 2, stop, "VPWR current")
                         * self.vdd)
        return (drawn[0] - drawn[1]) / PICO

    # constraints

    def reference(self, state, clock_slew, load):
        """CLK to Z with state held, which a late rising or early falling input may slow by PUSHOUT."""
        key = (label(state), clock_slew, load)
        if key not in self.references:
            rise = LEAD + ramp(clock_slew * NANO) / 2
            wave = self.bench.transient(held(state) | clock([(rise, clock_slew)]) | {"load": load * 1e-12},
                                        rise + self.phase(load, clock_slew))
            self.references[key] = waves.crossing(wave["time"], wave["v(z)"], self.vdd / 2, True, 0.0,
                                                  "Z rising") - rise
        return self.references[key]

    def constraint_figure(self, kind, pin, state, clock_slew, data_slew, load, switching, low=None):
        """The figure of one constraint as a function of its value (at most 0 passes), with the range the
        value may take. Every kind passes more easily as its value grows. low, the published
        min_pulse_width_low in ns, sets the falling setup's precharge."""
        vdd = self.vdd
        length = self.phase(load, clock_slew)
        clock_half = ramp(clock_slew * NANO) / 2
        data_half = ramp(data_slew * NANO) / 2
        base = held(state) | {"load": load * 1e-12}
        what = f"{self.cell.name} {pin} {kind} (CLK slew {clock_slew} ns, data slew {data_slew} ns)"

        if kind == "setup_fall":
            # data falls s before CLK rises, in a clocked cell: an evaluation that discharged the stack and
            # foot nodes under the pin, then the shortest precharge the Liberty allows
            if low is None:
                raise SimulationError(f"{what}: no min_pulse_width_low to precharge for")
            precharge = low * NANO
            first = LEAD + clock_half
            fall = first + length
            # the late pin's rise, once CLK's fall and its own ramp have room
            up = fall + max(LATE_RISE, clock_half + data_half)

            def run(setup, late):
                rise = fall + precharge
                values = dict(base)
                if not late:
                    # the whole path high through the evaluation and the precharge
                    values |= edge(pin, 1, 0, rise - setup, data_slew)
                else:
                    # The pin is low through the evaluation and high from late in the precharge. Where its
                    # pulse would not fit, the precharge grows to the shortest that holds it, because a
                    # pin that never rises would pass.
                    rise = max(rise, up + 2 * data_half + setup + PICO)
                    values |= pulse(pin, up, rise - setup, data_slew)
                values |= clock([(first, clock_slew), (fall, clock_slew), (rise, clock_slew)])
                wave = self.bench.transient(values, max(rise, rise - setup + data_half) + length)
                time, z = wave["time"], wave["v(z)"]
                later = [waves.value_at(time, z, rise, "Z")] + [value for moment, value in zip(time, z)
                                                                 if moment > rise]
                return glitch(later, vdd)

            def figure(setup):
                return max(run(setup, False), run(setup, True))
            return figure, -length, precharge + data_half, what

        if kind == "setup_rise":
            # data rises s before CLK rises, from a settled precharge
            reference = self.reference(state, clock_slew, load)

            def figure(setup):
                rise = LEAD + max(clock_half, setup + data_half)
                values = base | clock([(rise, clock_slew)]) | edge(pin, 0, 1, rise - setup, data_slew)
                wave = self.bench.transient(values, max(rise, rise - setup + data_half) + length)
                return pushout(wave["time"], wave["v(z)"], vdd, rise, reference)
            return figure, -length, length + data_half, what

        if kind == "hold_rise":
            # data falls h after CLK rises, and may slow CLK to Z by PUSHOUT at most
            reference = self.reference(state, clock_slew, load)

            def figure(hold):
                rise = LEAD + max(clock_half, -hold + data_half)
                values = base | clock([(rise, clock_slew)]) | edge(pin, 1, 0, rise + hold, data_slew)
                wave = self.bench.transient(values, max(rise, rise + hold + data_half) + length)
                return pushout(wave["time"], wave["v(z)"], vdd, rise, reference)
            return figure, -length, length, what

        if kind == "setup_rise_false":
            # After an evaluation with every input high the stack nodes are discharged. The inputs then
            # take the off state with the pin low, and the pin rises s before the next CLK rise: the
            # function stays false, so Z must stay low and X above the switching point.
            def figure(setup):
                first = LEAD + clock_half
                fall = first + length
                rise = fall + length
                values = clock([(first, clock_slew), (fall, clock_slew), (rise, clock_slew)]) | \
                    {"load": load * 1e-12} | dip(pin, fall, rise - setup, data_slew)
                for other in self.cell.inputs:
                    if other != pin:
                        values |= edge(other, 1, state[other], fall, clock_slew)
                stop = max(rise, rise - setup + data_half) + length
                wave = self.bench.transient(values, stop)
                later = [value for moment, value in zip(wave["time"], wave["v(z)"]) if moment >= rise - clock_half]
                return precharged(later, wave["v(xdut.x)"][-1], switching, vdd)
            return figure, -length, length - 2 * data_half - clock_half - 10 * PICO, what

        # hold_fall: data rises h after CLK falls, with the rest of its path on
        def figure(hold):
            rise = LEAD + clock_half
            high = max(2 * clock_half + 0.3 * NANO, -hold + data_half + 0.2 * NANO)
            fall = rise + high
            values = base | held({pin: 0}) | clock([(rise, clock_slew), (fall, clock_slew)]) | \
                edge(pin, 0, 1, fall + hold, data_slew)
            wave = self.bench.transient(values, max(fall, fall + hold + data_half) + length)
            return precharged(wave["v(z)"], wave["v(xdut.x)"][-1], switching, vdd)
        return figure, -length, length, what

    def search_constraints(self, pin, switching, low, start=None):
        """Setup (falling and rising data), hold_rising and hold_falling of one pin on the 2 by 2 grid, the
        falling setup after a precharge of low, the published min_pulse_width_low in ns.

        Without start, each search begins from the grid points already found, with the last corner guessed
        as the sum of its neighbours' changes. With start, the brackets of another pin of the class, each
        is checked at both ends first, shifted by this pin's own offset at the previous grid point, which
        settles most in two runs. Returns the values in ns and the brackets in s, each the worst over the
        pin's paths and, for the rising setup of a stack input, over the off states with the pin high.
        """
        load = LOADS[MIDDLE]
        values, brackets = {}, {}
        for kind in CHECKS:
            cases = [(kind, state) for state in path_states(self.cell, pin)]
            if kind == "setup_rise":
                # a stack input may also rise late while the function stays false
                cases += [("setup_rise_false", state) for state in off_states(self.cell) if state[pin]]
            table = [[None, None], [None, None]]
            found = [[None, None], [None, None]]
            offset = 0.0
            for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for column, data_slew in enumerate(CONSTRAINT_SLEWS):
                    if start is not None:
                        bad, good = start[kind][row][column]
                        guess, first, step = good + offset, (good + offset, bad + offset), 0.9 * tolerance(good)
                    elif row == 0 and column == 0:
                        guess, first, step = 0.0, (), FIRST_STEP
                    elif row == 1 and column == 1:
                        guess = found[0][1][1] + found[1][0][1] - found[0][0][1]
                        first, step = (), FIRST_STEP / 2
                    else:
                        guess, first, step = found[0][0][1], (), 2 * FIRST_STEP
                    worst = None
                    for case, state in cases:
                        figure, lowest, highest, what = self.constraint_figure(case, pin, state, clock_slew, data_slew,
                                                                               load, switching, low)
                        if case == "setup_rise_false":
                            # a pin that may rise as late as the end of the evaluation sets no bound here
                            outcome = figure(lowest)
                            if outcome is not None and outcome <= 0:
                                continue
                        bracket = least_passing(figure, guess, lowest, highest, tolerance, what, first_step=step,
                                                limit=SEARCH_RUNS, start=first)
                        if worst is None or bracket.good > worst.good:
                            worst = bracket
                    table[row][column] = worst.good / NANO
                    found[row][column] = (worst.bad, worst.good)
                    if start is not None:
                        offset = worst.good - start[kind][row][column][1]
            values[kind] = table
            brackets[kind] = found
        return values, brackets

    # pulse widths

    def pulse_width_figures(self, switching, slew=SLEWS[0]):
        """Figures of a CLK pulse width in a given state. A high pulse must let Z cross 90 % of VDD before
        CLK falls, because a falling-edge flip-flop captures Z there. A low pulse after an evaluation in
        one state must precharge X and the stack nodes, so that the next evaluation in an off state (the
        inputs change as CLK falls) leaves Z low and X above the switching point. The widths are searched
        at the fastest CLK edge, so the pulse can be shorter than any delay of the cell."""
        load = LOADS[MIDDLE]
        length = self.phase(load, slew)
        rise = LEAD + ramp(slew * NANO) / 2

        def high(state, width):
            fall = rise + width
            wave = self.bench.transient(held(state) | clock([(rise, slew), (fall, slew)]) | {"load": load * 1e-12},
                                        fall + length)
            return late_evaluation(wave["time"], wave["v(z)"], self.vdd, fall)

        def low(states, width):
            before, after = states
            fall = rise + length
            again = fall + width
            values = clock([(rise, slew), (fall, slew), (again, slew)]) | {"load": load * 1e-12}
            for pin in self.cell.inputs:
                values |= edge(pin, before[pin], after[pin], fall, slew)
            wave = self.bench.transient(values, again + length)
            later = [value for moment, value in zip(wave["time"], wave["v(z)"])
                     if moment >= again + ramp(slew * NANO) / 2]
            return precharged(later, wave["v(xdut.x)"][-1], switching, self.vdd)

        return {"high": high, "low": low, "length": length, "slew": slew}

    def pulse_width_high(self, rise_state, switching):
        """min_pulse_width_high in the slowest evaluating state."""
        return self.pulse_widths("high", [rise_state], switching)

    def pulse_width_low(self, switching, representatives):
        """min_pulse_width_low: LOW_MARGIN times the shortest low time after an evaluation with every input
        high and then in each off state, checked again after each path through a class representative,
        and searched again where one fails, and no shorter than the slowest constraint CLK edge's ramp."""
        everything = {pin: 1 for pin in self.cell.inputs}
        offs = off_states(self.cell)
        checked = [state for pin in representatives for state in path_states(self.cell, pin)]
        lows = [(everything, off) for off in offs] + [(state, off) for state in checked for off in offs]
        found = self.pulse_widths("low", lows, switching)
        found["least_low"] = found["low"]
        # every pulse the Liberty allows must let the slowest CLK edge of the constraint tables reach ground
        found["low"] = max(LOW_MARGIN * found["least_low"], (ramp(CONSTRAINT_SLEWS[-1] * NANO) + PICO) / NANO)
        return found

    def pulse_widths(self, side, candidates, switching):
        """The least passing pulse width of one side, the worst over the candidate states."""
        figures = self.pulse_width_figures(switching)
        figure = figures[side]
        # below one full ramp the two edges of a pulse would overlap
        shortest = ramp(figures["slew"] * NANO) + PICO
        worst = None
        for state in candidates:
            what = f"{self.cell.name} min_pulse_width_{side} ({describe(state)})"
            if worst is not None:
                # one run at the value found: a state that passes there needs no search
                outcome = figure(state, worst[1].good)
                if outcome is not None and outcome <= 0:
                    continue
            bracket = least_passing(lambda width, state=state: figure(state, width),
                                    figures["length"] if worst is None else worst[1].good, shortest,
                                    figures["length"], tolerance, what, limit=SEARCH_RUNS)
            if worst is None or bracket.good > worst[1].good:
                worst = (state, bracket)
        if side == "high":
            return {"high": worst[1].good / NANO, "high_state": worst[0]}
        return {"low": worst[1].good / NANO, "low_state": worst[0][0], "low_next_state": worst[0][1]}


def describe(state):
    """A state, or an evaluation's state and the next one, for messages."""
    if isinstance(state, tuple):
        return f"{label(state[0])} high, then {label(state[1])} high"
    return f"{label(state)} high"


def tolerance(good):
    """The widest bracket that a published constraint or pulse width may come from."""
    return max(min(TOLERANCE, TOLERANCE_SHARE * abs(good)), TOLERANCE_FLOOR)


# figures on one run's waves: at most 0 passes, None fails without a number

def glitch(z, vdd):
    """How far Z rises past 10 % of VDD."""
    return max(z) - SETTLED * vdd


def pushout(time, z, vdd, rise, reference):
    """CLK to Z past (1 + PUSHOUT) times the reference, or None when Z does not evaluate."""
    if z[-1] < (1 - SETTLED) * vdd:
        return None
    try:
        delay = waves.crossing(time, z, vdd / 2, True, 0.0, "Z rising") - rise
    except SimulationError:
        return None
    return delay - (1 + PUSHOUT) * reference


def precharged(z, x_end, switching, vdd):
    """How far Z rises past 10 % of VDD or X ends below the switching point, whichever is further."""
    return max(max(z) - SETTLED * vdd, switching - x_end)


def late_evaluation(time, z, vdd, clock_fall):
    """Time from CLK's fall to Z's crossing of 90 % of VDD, or None when Z never gets there."""
    try:
        return waves.crossing(time, z, (1 - SETTLED) * vdd, True, 0.0, "Z rising") - clock_fall
    except SimulationError:
        return None
