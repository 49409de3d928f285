"""One-page datasheet of a cell in reStructuredText, from its results at every corner."""

import math
import re

from sim.cell import CLOCK, OUTPUT
from sim.spice import SimulationError

from .liberty import sleep_level
from .measure import CONSTRAINT_SLEWS, LOADS, LOW_MARGIN, MIDDLE, SLEWS
from .results import CHECKS, check_result

SITE = 0.46
MODEL_PREFIX = "sky130_fd_pr__"

# numbers

def fixed(value, decimals):
    text = f"{value:.{decimals}f}"
    return text.lstrip("-") if float(text) == 0 else text


def ps(nanoseconds):
    return fixed(nanoseconds * 1e3, 1)


def femto(pico):
    return fixed(pico * 1e3, 2)


def significant(value, digits=3):
    """Three significant digits without an exponent, as leakage spans 0.01 nW to hundreds."""
    value = float(f"{value:.{digits - 1}e}")
    if value == 0:
        return "0"
    return fixed(value, max(digits - 1 - math.floor(math.log10(abs(value))), 0))


def um(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


# layout of the page

def heading(text, mark):
    return ["", text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *rows]:
        for position, text in enumerate(cells):
            lead = "   * -" if position == 0 else "     -"
            lines.append(f"{lead} {text}" if text != "" else lead)
    return lines


def high_inputs(cell, state):
    high = [pin for pin in cell.inputs if state[pin]]
    if not high:
        return "none"
    if len(high) == len(cell.inputs) and len(high) > 1:
        return "all"
    return ", ".join(high)


def per_corner(cell, corners, states):
    """One phrase for the input state of an arc, split by corner only where the corners differ."""
    phrases = [f"{'every input' if names == 'all' else names} high" for names in
               (high_inputs(cell, state) for state in states)]
    if len(set(phrases)) == 1:
        return phrases[0]
    return ", ".join(f"{phrase} at {corner}" for phrase, corner in zip(phrases, corners))


def leakage_key(cell, entry):
    return entry["clk"], tuple(entry["state"][pin] for pin in cell.inputs)


# page

def datasheet(cell, results, command, stated_rows=None, rival=None):
    """reStructuredText of the cell's datasheet. results maps each corner name to its result, in corner order.
    stated_rows are the stated values (benches.rows.read_rows), and rival is a (cell, results) pair of the
    conventional-keeper cell that a modified-keeper cell is compared with."""
    if not results:
        raise SimulationError(f"{cell.name}: no corner results")
    corners = list(results)
    for corner in corners:
        check_result(cell, corner, results[corner])
    every = [results[corner] for corner in corners]

    leakage = []
    for corner, result in zip(corners, every):
        found = {leakage_key(cell, entry): entry["nw"] for entry in result["leakage"]}
        if leakage and found.keys() != leakage[0].keys():
            raise SimulationError(f"{cell.name} at {corner}: leakage states differ from those at {corners[0]}")
        leakage.append(found)

    sleep = [sleep_level(result["leakage"]) for result in every]

    lines = [f".. written by {command}", ""]
    lines += [cell.name, "=" * len(cell.name), ""]

    drive = re.search(r"_(\d+)$", cell.name)
    strength = f" and drive strength {drive.group(1)}" if drive else ""
    lines += [f"{cell.name} is a footed domino cell with a {cell.keeper} keeper{strength}. While {CLOCK} is low "
              f"the foot is off and the dynamic node X is precharged high, so {OUTPUT} is low, and while {CLOCK} is "
              f"high {OUTPUT} evaluates the function below."]

    # function
    lines += heading("Function", "-")
    lines += [".. code-block:: text", "", f"   {OUTPUT} = {CLOCK} & ({' '.join(cell.function.split())})", ""]
    lines += [f"Inputs change while {CLOCK} is low. They must be set up before {CLOCK} rises and held as the table "
              f"below gives, because X does not recover from a discharge until the next precharge. An input that "
              f"rises while {CLOCK} is high still makes {OUTPUT} rise, and Liberty gives that arc too."]

    # pins
    lines += heading("Pins", "-")
    lines += [f"Input capacitance is in fF, the larger of the rise and fall values at the fastest input slew "
              f"({SLEWS[0]:g} ns), as in the Liberty files. VPWR, VGND, VPB and VNB are the supply and body "
              f"pins, as in the hd cells.", ""]
    rows = []
    for pin in (*cell.inputs, CLOCK):
        direction = "input (clock)" if pin == CLOCK else "input"
        capacitance = [max(result["pins"][pin]["rise_capacitance"][0], result["pins"][pin]["fall_capacitance"][0])
                       for result in every]
        rows.append([pin, direction, *[femto(value) for value in capacitance]])
    rows.append([OUTPUT, "output", *[""] * len(corners)])
    lines += list_table(["Pin", "Direction", *corners], rows)

    # size and devices
    lines += heading("Size and devices", "-")
    sites = round(cell.width_um / SITE)
    lines += [f"The cell is {cell.width_um:.2f} um wide ({sites} sites of {SITE} um) and {cell.height_um:.2f} um "
              f"high, an area of {cell.area:g} um2. W is the total width of a device over all its fingers.", ""]
    rows = [[device.name, device.role, device.model.removeprefix(MODEL_PREFIX), um(device.width), um(device.length),
             str(device.fingers)] for device in cell.devices]
    lines += list_table(["Device", "Role", "Model", "W (um)", "L (um)", "Fingers"], rows, (20, 16, 28, 12, 12, 12))

    # timing and energy
    lines += heading("Timing and energy", "-")
    lines += [f"Delays, transitions and energy are given at a {CLOCK} slew of {SLEWS[MIDDLE]:.4f} ns and a load of "
              f"{LOADS[MIDDLE]:.4f} pF, which is index {MIDDLE} of both axes of the 7 by 7 Liberty tables. Delays are "
              f"taken from 50 % of {CLOCK} to 50 % of {OUTPUT}, and transitions from 20 % to 80 % of VDD. The "
              f"evaluate arc is measured with "
              f"{per_corner(cell, corners, [result['tables']['rise_state'] for result in every])} and the precharge "
              f"arc with {per_corner(cell, corners, [result['tables']['fall_state'] for result in every])}, the "
              f"slowest input state of each. The fastest precharge, which bounds the hold margin of a flip-flop "
              f"capturing {OUTPUT}, is measured with "
              f"{per_corner(cell, corners, [result['tables']['fastest_fall_state'] for result in every])}.", ""]
    lines += [f"Energy per cycle is the internal energy of one evaluate and one precharge with {OUTPUT} switching "
              f"(rise_energy plus fall_energy). Leakage and the energy that charges the load are not included. "
              f"After an evaluation that leaves {OUTPUT} low the foot node is discharged, and the first input to "
              f"rise in the precharge charges it again. That foot energy is added to every entry of {CLOCK}'s "
              f"fall_power. {CLOCK} must stay high until {OUTPUT} has crossed 90 % of VDD, and low until X is "
              f"precharged after an evaluation with every input high. Both pulse widths are found with the fastest "
              f"{CLOCK} edge ({SLEWS[0]:g} ns) at the same load. The low width given is {LOW_MARGIN:g} times the "
              f"one found, and no less than both ramps of a {CONSTRAINT_SLEWS[-1]:g} ns {CLOCK} edge, and the "
              f"falling setups hold after a precharge that short.", ""]

    def middle(key, scale):
        return [scale(result["tables"][key][MIDDLE][MIDDLE]) for result in every]

    rows = [[f"{CLOCK} rise to {OUTPUT} rise (evaluate)", "ps", *middle("cell_rise", ps)],
            [f"{OUTPUT} rise transition", "ps", *middle("rise_transition", ps)],
            [f"{CLOCK} fall to {OUTPUT} fall (precharge)", "ps", *middle("cell_fall", ps)],
            [f"{OUTPUT} fall transition", "ps", *middle("fall_transition", ps)],
            [f"{CLOCK} fall to {OUTPUT} fall, fastest state", "ps", *middle("cell_fall_fastest", ps)],
            ["Energy per cycle", "fJ", *[femto(result["tables"]["rise_energy"][MIDDLE][MIDDLE] +
                                               result["tables"]["fall_energy"][MIDDLE][MIDDLE]) for result in every]],
            ["Foot energy, on CLK's fall", "fJ", *[femto(result["foot_energy"]) for result in every]],
            [f"Minimum {CLOCK} pulse width high", "ps", *[ps(result["pulse_widths"]["high"]) for result in every]],
            [f"Minimum {CLOCK} pulse width low", "ps", *[ps(result["pulse_widths"]["low"]) for result in every]]]
    lines += list_table(["Quantity", "Unit", *corners], rows)

    # setup and hold
    lines += heading("Setup and hold", "-")
    slews = " and ".join(f"{slew:g}" for slew in CONSTRAINT_SLEWS)
    lines += [f"Each value is in ps and is the largest of its 2 by 2 table, over {CLOCK} and data slews of {slews} ns, "
              f"at the same load. A negative setup lets the input change after {CLOCK} rises, and a negative hold "
              f"lets it change before the {CLOCK} edge.", ""]
    lines += ["- Setup, data falls: how long before CLK rises an input may fall without Z rising past 10 % of VDD, "
              "after an evaluation that discharged the nodes under it and the shortest precharge.",
              "- Setup, data rises: how long before CLK rises an input must rise so that CLK to Z grows by 10 % at "
              "most.",
              "- Hold after CLK rise: how long after CLK rises a falling input must stay high so that CLK to Z grows "
              "by 10 % at most.",
              "- Hold after CLK fall: how long after CLK falls a rising input must stay low so that Z stays low and "
              "X precharges.", ""]
    rows = []
    for pin in cell.inputs:
        for position, (corner, result) in enumerate(zip(corners, every)):
            measured = result["constraints"][pin]
            worst = [ps(max(max(line) for line in measured[key])) for key in CHECKS]
            rows.append([pin if position == 0 else "", corner, *worst])
    lines += list_table(["Pin", "Corner", "Setup, data falls", "Setup, data rises", "Hold after CLK rise",
                         "Hold after CLK fall"], rows, (8, 20, 18, 18, 18, 18))

    # leakage
    lines += heading("Leakage", "-")
    lines += [f"Leakage is in nW, for every listed input state with {CLOCK} held low and held high.", ""]
    rows = []
    for entry in every[0]["leakage"]:
        key = leakage_key(cell, entry)
        rows.append(["high" if entry["clk"] else "low", high_inputs(cell, entry["state"]),
                     *[significant(found[key]) for found in leakage]])
    lines += list_table([CLOCK, "High inputs", *corners], rows)
    lines += ["", f"The clock should be stopped in the sleep state, the {CLOCK} level whose worst state leaks less. "
              f"A tie goes to {CLOCK} low.", ""]
    rows = [[corner, significant(worst[0]), significant(worst[1]),
             f"{CLOCK} {'high' if level else 'low'}"]
            for corner, (level, worst) in zip(corners, sleep)]
    lines += list_table(["Corner", f"Worst, {CLOCK} low (nW)", f"Worst, {CLOCK} high (nW)", "Sleep state"], rows)

    # switching point
    lines += heading("Output inverter", "-")
    lines += [f"The switching point is the level of X at which the output inverter's output equals its input, "
              f"with {CLOCK} low.", ""]
    rows = [["Switching point (V)", *[fixed(result["switching_point"], 3) for result in every]],
            ["Share of VDD (%)", *[fixed(100 * result["switching_point"] / result["vdd"], 1) for result in every]]]
    lines += list_table(["Quantity", *corners], rows)

    # hold, noise and stated values
    lines += hold_and_noise(cell, corners, every, stated_rows or {}, rival)

    return "\n".join(lines) + "\n"


def stated(row, unit_word, corners_word):
    if row is None:
        return ["not stated yet", ""]
    return [f"{unit_word} {significant(row.bound)}", corners_word(row)]


def hold_and_noise(cell, corners, every, rows, rival):
    hold = [result["hold"] for result in every]
    noise_levels = sorted({entry["noise"] for entry in hold})
    windows = sorted({entry["window_s"] for entry in hold})
    if len(noise_levels) != 1 or len(windows) != 1:
        raise SimulationError(f"{cell.name}: the hold bench ran with more than one noise level or window")
    noise, window = noise_levels[0], windows[0] * 1e3
    lines = heading("Hold time and noise margin", "-")
    lines += [f"The hold bench precharges X, raises {CLOCK} and holds it high for {window:g} ms with the PDN in "
              f"its worst off state and {noise:g} V on every off input. The hold time is how long X stays above "
              f"the switching point, so a full window means that the keeper holds X. The bench also gives X at the "
              f"end of the window with every input at 0 V. The noise margin is the unity noise gain, the input "
              f"level, ramped slowly with {CLOCK} high from the kept state, at which {OUTPUT} rises to meet it. "
              f"Where an off state has inputs high, those stay at VDD while the level goes on the others, and the "
              f"lowest result counts.", ""]

    def corners_word(row):
        where = ", ".join(row.corners) if row.corners else "every corner"
        return f"{where} at {significant(row.temp)} C" if row.temp is not None else where

    hold_row, hot_row = rows.get("hold"), rows.get("hold_hot")
    for row in (hold_row, hot_row):
        if row is not None and row.noise != noise:
            raise SimulationError(f"{cell.name}: spec row {row.name} states {row.noise:g} V of noise, but the "
                                  f"hold bench ran with {noise:g} V")
    lines += ["The stated values below are those that sign-off holds the cell to, after extraction.", ""]
    table = [[f"Hold time, {noise:g} V on the off inputs (ms)", *stated(hold_row, "at least", corners_word)],
             [f"Hold time, {noise:g} V on the off inputs (ms)", *stated(hot_row, "at least", corners_word)],
             ["Unity noise gain (V)", *stated(rows.get("ung"), "at least", corners_word)],
             [f"Leakage, {CLOCK} stopped low, worst state (nW)", *stated(rows.get("leak_low"), "at most",
                                                                         corners_word)],
             [f"Leakage, {CLOCK} stopped high, worst state (nW)", *stated(rows.get("leak_high"), "at most",
                                                                          corners_word)]]
    lines += list_table(["Quantity", "Stated", "Where"], table)

    lines += ["", "Measured at each corner's own temperature:", ""]
    table = [["Hold time (ms)", *[fixed(entry["hold_s"] * 1e3, 3) for entry in hold]],
             ["X at the end of the window (V)", *[fixed(entry["x_end"], 3) for entry in hold]],
             ["X at the end, every input at 0 V (V)", *[fixed(entry["x_end_quiet"], 3) for entry in hold]],
             ["Unity noise gain (V)", *[fixed(result["noise"]["ung"], 3) for result in every]]]
    lines += list_table(["Bench figure", *corners], table)

    if rival is not None:
        other, other_results = rival
        missing = [corner for corner in corners if corner not in other_results]
        if missing:
            raise SimulationError(f"{cell.name}: {other.name} has no results at {', '.join(missing)}")
        for corner in corners:
            check_result(other, corner, other_results[corner])
        lines += heading("Modified keeper against the conventional one", "-")
        lines += [f"The modified keeper's series nfet stops conducting once X is within a threshold of VDD, so "
                  f"while {CLOCK} is high and the PDN is off X rests near VDD minus that threshold. The output "
                  f"inverter's pfet is then partly on. The table gives that resting level (every input low), the "
                  f"inverter's own leakage there (its devices copied from the extracted netlist, with X driven at "
                  f"the resting level) and the noise margin, beside {other.name}, which has a conventional keeper "
                  f"and the same function.", ""]
        table = []
        for label, key, decimals in (("X at rest (V)", "x", 3), ("Inverter leakage at rest (nW)", "inverter_nw", None)):
            for name, found in ((cell.name, every), (other.name, [other_results[corner] for corner in corners])):
                values = [result["keeper"][key] for result in found]
                table.append([label, name, *[fixed(value, decimals) if decimals else significant(value)
                                             for value in values]])
        for name, found in ((cell.name, every), (other.name, [other_results[corner] for corner in corners])):
            table.append(["Unity noise gain (V)", name, *[fixed(result["noise"]["ung"], 3) for result in found]])
        lines += list_table(["Quantity", "Cell", *corners], table)
    return lines
