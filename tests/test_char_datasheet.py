"""The datasheet page, on a small two-input cell with made-up results."""

import sys
from pathlib import Path

import pytest

# char is a folder at the repository root, not an installed package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim.rows import Row
from sim.cell import Cell, Device, parse_function
from char.datasheet import datasheet
from sim.spice import SimulationError

NAME = "dom_test_1"
COMMAND = f"python3 -m char {NAME}"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
STATES = ({"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1})
LOW_LEAKAGE = (0.0111, 0.0222, 0.0333, 0.0444)
HIGH_LEAKAGE = (1.11, 0.0555, 0.0666, 0.0777)


# fixture

def make_cell():
    devices = [Device("MN_PDN_A", "pdn", "sky130_fd_pr__nfet_01v8", "X", "A", "FOOT", 0.42, 0.15, 1),
               Device("MN_PDN_B", "pdn", "sky130_fd_pr__nfet_01v8", "X", "B", "FOOT", 0.42, 0.15, 1),
               Device("MN_FOOT", "foot", "sky130_fd_pr__nfet_01v8", "FOOT", "CLK", "VGND", 0.84, 0.15, 2),
               Device("MP_PRE", "precharge", "sky130_fd_pr__pfet_01v8_hvt", "X", "CLK", "VPWR", 0.42, 0.15, 1),
               Device("MP_KEEP", "keeper", "sky130_fd_pr__pfet_01v8_hvt", "X", "Z", "VPWR", 0.42, 0.15, 1),
               Device("MP_INV", "inverter", "sky130_fd_pr__pfet_01v8_hvt", "Z", "X", "VPWR", 1.0, 0.15, 1),
               Device("MN_INV", "inverter", "sky130_fd_pr__nfet_01v8", "Z", "X", "VGND", 0.42, 0.15, 1)]
    ports = ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"]
    return Cell(NAME, "A | B", "conventional", 3.68, 2.72, ["A", "B"], ports, devices, Path("unused.spice"),
                parse_function("A | B"))


def grid(base):
    """7 by 7 in ns or pJ, with a distinct value at every point."""
    return [[base + row * 0.01 + column * 0.001 for column in range(7)] for row in range(7)]


def make_result(low=LOW_LEAKAGE, high=HIGH_LEAKAGE):
    leakage = [{"clk": level, "state": dict(state), "nw": value, "x": 1.8, "z": 0.0}
               for level, values in ((0, low), (1, high)) for state, value in zip(STATES, values)]
    pin = {"rise_capacitance": [0.0012] * 7, "fall_capacitance": [0.0015] * 7,
           "rise_energy": [0.001] * 7, "fall_energy": [0.001] * 7}
    constraint = {"setup_fall": [[-0.1, -0.05], [-0.2, -0.15]], "setup_rise": [[0.02, 0.21], [0.01, 0.07]],
                  "hold_rise": [[0.1, 0.3], [0.2, 0.25]], "hold_fall": [[-0.06, -0.19], [-0.1, -0.18]]}
    return {"vdd": 1.8, "temp": 25.0, "switching_point": 0.82, "leakage": leakage,
            "tables": {"cell_rise": grid(0.2), "rise_transition": grid(0.1), "cell_fall": grid(0.4),
                       "fall_transition": grid(0.09), "rise_energy": grid(0.03), "fall_energy": grid(0.02),
                       "cell_fall_fastest": grid(0.35), "fall_transition_fastest": grid(0.09),
                       "rise_state": {"A": 1, "B": 0}, "fall_state": {"A": 1, "B": 1},
                       "fastest_fall_state": {"A": 0, "B": 1}},
            "pulse_widths": {"high": 0.2168, "low": 0.384, "least_low": 0.256, "high_state": {"A": 1, "B": 0},
                             "low_state": {"A": 1, "B": 1}, "low_next_state": {"A": 0, "B": 0}},
            "foot_energy": 0.0049,
            "pins": {"CLK": pin, "A": pin, "B": pin},
            "constraints": {"A": constraint, "B": constraint},
            "input_arcs": {pin: {"cell_rise": grid(0.15), "rise_transition": grid(0.1)} for pin in ("A", "B")},
            "hold": {"noise": 0.3, "window_s": 0.01, "hold_s": 0.01, "x_end": 1.7912, "x_end_quiet": 1.7999,
                     "state": {"A": 0, "B": 0}},
            "noise": {"ung": 0.8123, "state": {"A": 0, "B": 0}},
            "keeper": {"x": 1.7999, "inverter_nw": 0.0123}}


def results(**leakage):
    return {corner: make_result(**leakage) for corner in CORNERS}


def table(page, *header):
    """Rows of the list-table whose header starts with these cells, header row first."""
    found, rows = [], None
    for line in page.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            found.append(rows)
        elif rows is not None and line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    matches = [rows for rows in found if tuple(rows[0][:len(header)]) == header]
    assert len(matches) == 1, f"{len(matches)} tables start with {header}"
    return matches[0]


# page

def test_page_names_the_cell_and_the_command():
    page = datasheet(make_cell(), results(), COMMAND)
    lines = page.splitlines()
    assert lines[0] == f".. written by {COMMAND}"
    assert lines[2:4] == [NAME, "=" * len(NAME)]
    assert "conventional keeper and drive strength 1" in page


def test_every_input_has_its_rows():
    page = datasheet(make_cell(), results(), COMMAND)
    pins = table(page, "Pin", "Direction")
    assert [row[0] for row in pins[1:]] == ["A", "B", "CLK", "Z"]
    assert pins[1][2:] == ["1.50"] * 3
    constraints = table(page, "Pin", "Corner")
    assert [row[0] for row in constraints[1:] if row[0]] == ["A", "B"]
    assert constraints[1][2:] == ["-50.0", "210.0", "300.0", "-60.0"]


def test_delays_and_energy_are_at_the_middle_point():
    rows = {row[0]: row[2:] for row in table(datasheet(make_cell(), results(), COMMAND), "Quantity", "Unit")}
    assert rows["CLK rise to Z rise (evaluate)"] == ["233.0"] * 3
    assert rows["CLK fall to Z fall (precharge)"] == ["433.0"] * 3
    assert rows["Energy per cycle"] == ["116.00"] * 3
    assert rows["Minimum CLK pulse width low"] == ["384.0"] * 3


def test_every_leakage_state_has_a_row():
    rows = table(datasheet(make_cell(), results(), COMMAND), "CLK", "High inputs")[1:]
    expected = [[level, high, f"{value:.3g}", f"{value:.3g}", f"{value:.3g}"]
                for level, values in (("low", LOW_LEAKAGE), ("high", HIGH_LEAKAGE))
                for high, value in zip(("none", "A", "B", "all"), values)]
    assert rows == expected


# the level with the lower mean is the other one in each case, so only the worst state decides
@pytest.mark.parametrize("low, high, level, worst", [
    ((0.1, 0.1, 0.1, 9.0), (5.0, 5.0, 5.0, 5.0), "CLK high", ["9.00", "5.00"]),
    ((5.0, 5.0, 5.0, 5.0), (0.1, 0.1, 0.1, 9.0), "CLK low", ["5.00", "9.00"]),
])
def test_sleep_state_is_the_level_with_the_lower_worst(low, high, level, worst):
    rows = table(datasheet(make_cell(), results(low=low, high=high), COMMAND), "Corner", "Worst, CLK low (nW)")
    assert rows[1:] == [[corner, *worst, level] for corner in CORNERS]


def rows_of(**bounds):
    """Stated rows as benches.rows.read_rows gives them."""
    names = {"hold": ("hold_dom_test_1_ms", ()), "hold_hot": ("hold_dom_test_1_hot_ms", ("ss_100C_1v60",)),
             "ung": ("ung_dom_test_1_v", ()), "leak_low": ("leak_dom_test_1_low_nw", ()),
             "leak_high": ("leak_dom_test_1_high_nw", ())}
    return {kind: Row(names[kind][0], bound, names[kind][1], 0.3 if kind.startswith("hold") else None,
                      125.0 if kind == "hold_hot" else None) for kind, bound in bounds.items()}


def test_stated_values_are_quoted_from_the_rows():
    page = datasheet(make_cell(), results(), COMMAND, rows_of(hold=10, hold_hot=10, ung=0.35, leak_high=25))
    rows = table(page, "Quantity", "Stated")[1:]
    assert rows == [["Hold time, 0.3 V on the off inputs (ms)", "at least 10.0", "every corner"],
                    ["Hold time, 0.3 V on the off inputs (ms)", "at least 10.0", "ss_100C_1v60 at 125 C"],
                    ["Unity noise gain (V)", "at least 0.350", "every corner"],
                    ["Leakage, CLK stopped low, worst state (nW)", "not stated yet", ""],
                    ["Leakage, CLK stopped high, worst state (nW)", "at most 25.0", "every corner"]]


def test_measured_hold_and_noise_per_corner():
    rows = {row[0]: row[1:] for row in table(datasheet(make_cell(), results(), COMMAND), "Bench figure")}
    assert rows["Hold time (ms)"] == ["10.000"] * 3
    assert rows["X at the end of the window (V)"] == ["1.791"] * 3
    assert rows["Unity noise gain (V)"] == ["0.812"] * 3


def test_a_row_with_another_noise_level_is_refused():
    rows = rows_of(hold=10)
    rows["hold"] = Row("hold_dom_test_1_ms", 10, (), 0.25, None)
    with pytest.raises(SimulationError, match="0.25 V of noise"):
        datasheet(make_cell(), results(), COMMAND, rows)


def test_a_modified_keeper_is_set_beside_its_rival():
    cell = make_cell()
    modified = Cell("dom_test_mk_1", cell.function, "modified", cell.width_um, cell.height_um, cell.inputs,
                    cell.ports, cell.devices, cell.netlist, cell.paths)
    mine = results()
    for result in mine.values():
        result["keeper"] = {"x": 1.3291, "inverter_nw": 5.95}
        result["noise"]["ung"] = 0.4853
    page = datasheet(modified, mine, COMMAND, {}, (cell, results()))
    rows = table(page, "Quantity", "Cell")[1:]
    assert rows[0] == ["X at rest (V)", "dom_test_mk_1", "1.329", "1.329", "1.329"]
    assert rows[1] == ["X at rest (V)", NAME, "1.800", "1.800", "1.800"]
    assert rows[2] == ["Inverter leakage at rest (nW)", "dom_test_mk_1", "5.95", "5.95", "5.95"]
    assert rows[3] == ["Inverter leakage at rest (nW)", NAME, "0.0123", "0.0123", "0.0123"]
    assert rows[4][:3] == ["Unity noise gain (V)", "dom_test_mk_1", "0.485"]


# refused results

def drop(*keys):
    def change(result):
        for key in keys[:-1]:
            result = result[key]
        del result[keys[-1]]
    return change


def shorten(result):
    result["tables"]["cell_rise"].pop()


@pytest.mark.parametrize("change", [drop("pulse_widths"), drop("foot_energy"), drop("pulse_widths", "low_state"),
                                    drop("pulse_widths", "least_low"), drop("tables", "cell_fall"), drop("pins", "B"),
                                    drop("constraints", "A", "hold_fall"), drop("switching_point"),
                                    drop("input_arcs", "B"), drop("hold", "x_end"), drop("noise", "ung"),
                                    drop("keeper", "inverter_nw"), shorten])
def test_a_broken_result_names_its_corner(change):
    broken = results()
    change(broken["ss_100C_1v60"])
    with pytest.raises(SimulationError, match=f"{NAME} at ss_100C_1v60"):
        datasheet(make_cell(), broken, COMMAND)
