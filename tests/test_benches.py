"""The benches' state lists, worst-case picks, row reader and figure reading, without ngspice."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from benches import measure
from sim.rows import read_rows
from sim.cell import Cell, parse_function
from sim.spice import SimulationError

FAKE = REPOSITORY / "tests/cases/benches/fake_ngspice"


def make_cell(function, inputs, name="dom_test_1"):
    ports = [*inputs, "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"]
    return Cell(name, function, "modified", 3.68, 2.72, list(inputs), ports, [], Path("unused.spice"),
                parse_function(function))


def high(states):
    return sorted(sorted(pin for pin, level in state.items() if level) for state in states)


# off states

def test_an_or_has_one_off_state_with_every_input_low():
    assert high(measure.off_states(make_cell("A0 | A1 | A2", ["A0", "A1", "A2"]))) == [[]]


def test_a_series_stack_leaves_one_input_low_in_each_off_state():
    cell = make_cell("A & B & C & D", ["A", "B", "C", "D"])
    assert high(measure.off_states(cell)) == [["A", "B", "C"], ["A", "B", "D"], ["A", "C", "D"], ["B", "C", "D"]]


def test_a21o_keeps_one_input_of_the_pair_high():
    cell = make_cell("(A1 & A2) | B1", ["A1", "A2", "B1"])
    assert high(measure.off_states(cell)) == [["A1"], ["A2"]]


def test_oa22_keeps_one_pair_high():
    cell = make_cell("(A1 | A2) & (B1 | B2)", ["A1", "A2", "B1", "B2"])
    assert high(measure.off_states(cell)) == [["A1", "A2"], ["B1", "B2"]]


def test_sixteen_inputs_are_enumerated_and_twenty_one_refused():
    pins = [f"A{index}" for index in range(16)]
    assert high(measure.off_states(make_cell(" | ".join(pins), pins))) == [[]]
    pins = [f"A{index}" for index in range(21)]
    with pytest.raises(SimulationError, match="21 inputs"):
        measure.off_states(make_cell(" | ".join(pins), pins))


def test_noise_patterns_add_the_off_states_with_inputs_high():
    assert high(measure.noise_patterns(make_cell("A0 | A1", ["A0", "A1"]))) == [[]]
    assert high(measure.noise_patterns(make_cell("A & B", ["A", "B"]))) == [[], ["A"], ["B"]]


def test_leak_states_add_the_off_states_that_the_list_lacks():
    assert high(measure.leak_states(make_cell("A0 | A1", ["A0", "A1"]))) == [[], ["A0"], ["A0", "A1"], ["A1"]]
    cell = make_cell("A & B & C", ["A", "B", "C"])
    assert high(measure.leak_states(cell)) == [[], ["A", "B"], ["A", "B", "C"], ["A", "C"], ["B", "C"]]


def test_levels_put_the_noise_on_the_low_inputs():
    cell = make_cell("A & B", ["A", "B"])
    assert measure.levels(cell, {"A": 1, "B": 0}, 0.3, 1.5) == {"A": 1, "B": pytest.approx(0.2)}


# worst picks

@pytest.mark.parametrize("values, expected", [((2.0, 1.0), 1.0), ((1.0, 2.0), 1.0)])
def test_least_takes_the_smaller_in_either_order(values, expected):
    assert measure.least([{"v": value} for value in values], lambda entry: (entry["v"],), "entry")["v"] == expected


@pytest.mark.parametrize("values, expected", [((2.0, 1.0), 2.0), ((1.0, 2.0), 2.0)])
def test_greatest_takes_the_larger_in_either_order(values, expected):
    assert measure.greatest([{"v": value} for value in values], lambda entry: (entry["v"],), "entry")["v"] == expected


def test_a_tie_goes_to_the_first_and_nothing_fails():
    entries = [{"v": 1.0, "name": "first"}, {"v": 1.0, "name": "second"}]
    assert measure.least(entries, lambda entry: (entry["v"],), "entry")["name"] == "first"
    assert measure.greatest(entries, lambda entry: (entry["v"],), "entry")["name"] == "first"
    with pytest.raises(SimulationError, match="no entry"):
        measure.least([], lambda entry: (entry["v"],), "entry")


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_worst_leakage_is_the_largest_at_each_clock_level(order):
    entries = [{"clk": 0, "nw": 0.06}, {"clk": 0, "nw": 0.08}, {"clk": 1, "nw": 16.5}, {"clk": 1, "nw": 1.6}]
    worst = measure.worst_leakage([entries[index] for index in order])
    assert (worst[0]["nw"], worst[1]["nw"]) == (0.08, 16.5)


def test_worst_leakage_needs_both_clock_levels():
    with pytest.raises(SimulationError, match="CLK at 1"):
        measure.worst_leakage([{"clk": 0, "nw": 0.06}])


# unity noise gain

def test_unity_gain_interpolates_where_z_meets_the_level():
    level = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    z = [1e-6, 0.0, 0.0, 0.1, 0.6, 1.8]
    # Z - level goes from -0.2 at 0.3 V to +0.2 at 0.4 V
    assert measure.unity_gain(level, z, "cell") == pytest.approx(0.35)


def test_z_above_a_zero_level_at_the_start_is_not_a_crossing():
    assert measure.unity_gain([0.0, 0.1, 0.2], [1e-6, 0.05, 0.3], "cell") == pytest.approx(0.1 + 0.1 * 0.05 / 0.15)


def test_z_just_short_of_the_level_everywhere_fails():
    level = [0.0, 0.5, 1.0, 1.5, 1.8]
    z = [value - 0.001 for value in level]
    with pytest.raises(SimulationError, match="never rises"):
        measure.unity_gain(level, z, "cell")


# hold, on a bench that returns set waveforms

class FakeBench:
    def __init__(self, cell, waves, vdd=1.8):
        self.cell, self.vdd, self.waves, self.runs = cell, vdd, list(waves), []

    def transient(self, values, stop, probes, step, max_step):
        self.runs.append(values)
        time, x = self.waves.pop(0)
        return {"time": time, "v(xdut.x)": x}


def wave(start, end, falls_at=None, stop=2e-9 + 0.01):
    """X from start to end, falling through 0.8 V at falls_at if given."""
    if falls_at is None:
        return [0.0, 2.1e-9, stop], [1.8, start, end]
    return [0.0, 2.1e-9, falls_at - 1e-6, falls_at + 1e-6, stop], [1.8, start, 0.9, 0.7, end]


def test_hold_is_the_time_from_clk_rise_to_the_crossing():
    bench = FakeBench(make_cell("A0 | A1", ["A0", "A1"]), [wave(1.8, 0.0, falls_at=2e-9 + 5e-6), wave(1.3, 1.3)])
    found = measure.hold(bench, 0.8)
    assert found["hold_s"] == pytest.approx(5e-6, rel=1e-3)
    assert found["x_end_quiet"] == 1.3
    assert bench.runs[0]["a0_v0"] == pytest.approx(0.3 / 1.8)
    assert bench.runs[1]["a0_v0"] == 0


def test_hold_that_never_crosses_is_the_whole_window():
    bench = FakeBench(make_cell("A0", ["A0"]), [wave(1.8, 1.2), wave(1.3, 1.3)])
    assert measure.hold(bench, 0.8)["hold_s"] == measure.WINDOW


def test_x_below_the_switching_point_after_the_edge_holds_for_nothing():
    bench = FakeBench(make_cell("A0", ["A0"]), [wave(0.79, 0.0), wave(1.3, 1.3)])
    assert measure.hold(bench, 0.8)["hold_s"] == 0.0


@pytest.mark.parametrize("first, second", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_hold_reports_the_shortest_off_state_in_either_order(first, second):
    cell = make_cell("A & B", ["A", "B"])
    bench = FakeBench(cell, [wave(1.8, 0.0, falls_at=2e-9 + first), wave(1.8, 0.0, falls_at=2e-9 + second),
                             wave(1.3, 1.3)])
    found = measure.hold(bench, 0.8)
    assert found["hold_s"] == pytest.approx(3e-6, rel=1e-3)
    assert found["state"] == measure.off_states(cell)[0 if first < second else 1]


# unity noise gain on a bench that returns a set ramp

class RampBench(FakeBench):
    def transient(self, values, stop, probes, step=None, max_step=None):
        self.runs.append(values)
        time, level, z, x = self.waves.pop(0)
        return {"time": time, probes[0]: level, "v(z)": z, "v(xdut.x)": x}


def ramp_wave(start_x, start_z, end_level=1.8):
    time = [0.0, measure.NOISE_START, measure.NOISE_START + 50e-6, measure.NOISE_START + 100e-6]
    return time, [0.0, 0.0, 0.9, end_level], [0.0, start_z, 1.8, 1.8], [1.8, start_x, 0.0, 0.0]


def test_noise_reads_the_crossing_of_the_ramp():
    bench = RampBench(make_cell("A0", ["A0"]), [ramp_wave(1.3, 0.0)])
    # no sample has Z below a level above 0 V, so the crossing is never seen and the bench fails
    with pytest.raises(SimulationError, match="never rises"):
        measure.noise(bench, 0.8)
    time, level, z, x = ramp_wave(1.3, 0.0)
    time.insert(2, measure.NOISE_START + 25e-6)
    level.insert(2, 0.45)
    z.insert(2, 0.0)
    x.insert(2, 1.2)
    bench = RampBench(make_cell("A0", ["A0"]), [(time, level, z, x)])
    # Z - level is -0.45 V at 0.45 V and +0.9 V at 0.9 V
    assert measure.noise(bench, 0.8)["ung"] == pytest.approx(0.45 + 0.45 * 0.45 / 1.35)
    assert (bench.runs[0]["a0_v0"], bench.runs[0]["a0_v1"], bench.runs[0]["a0_r"]) == (0, 1, measure.NOISE_RAMP)


@pytest.mark.parametrize("start_x, start_z, message", [(0.79, 0.0, "not in the kept state"),
                                                        (1.3, 0.19, "not in the kept state")])
def test_noise_refuses_a_ramp_that_starts_outside_the_kept_state(start_x, start_z, message):
    bench = RampBench(make_cell("A0", ["A0"]), [ramp_wave(start_x, start_z)])
    with pytest.raises(SimulationError, match=message):
        measure.noise(bench, 0.8)


def test_noise_refuses_a_ramp_that_stops_short_of_vdd():
    bench = RampBench(make_cell("A0", ["A0"]), [ramp_wave(1.3, 0.0, end_level=1.7)])
    with pytest.raises(SimulationError, match="not at VDD"):
        measure.noise(bench, 0.8)


# leakage at rest, on a bench that returns a set window and operating point

class RestBench(FakeBench):
    def __init__(self, cell, window_end, drift, point_x):
        stop = 2e-9 + measure.WINDOW
        time = [0.0, 2e-9 + 0.9 * measure.WINDOW, stop]
        super().__init__(cell, [(time, [1.8, window_end + drift, window_end])])
        self.point_x = point_x

    def transient(self, values, stop, probes, step=None, max_step=None):
        time, x = self.waves.pop(0)
        return {"time": time, "v(xdut.x)": x, "v(z)": [0.0] * len(time)}

    def operating_point(self, values):
        self.runs.append(values)
        return {"v(xdut.x)": self.point_x, "v(z)": 0.0, "i(vpwr)": -1e-9}


def test_kept_rest_is_the_operating_point_started_where_the_window_ended():
    bench = RestBench(make_cell("A0", ["A0"]), 1.33, 0.0019, 1.3301)
    found = measure.rest(bench, {"A0": 0}, 1, 0.8)
    assert found["nw"] == pytest.approx(1.8)
    assert bench.runs[0]["start_x"] == 1.33


def test_kept_rest_still_moving_at_the_end_of_the_window_fails():
    with pytest.raises(SimulationError, match="still moves"):
        measure.rest(RestBench(make_cell("A0", ["A0"]), 1.33, 0.0021, 1.33), {"A0": 0}, 1, 0.8)


@pytest.mark.parametrize("point_x", [1.3279, 1.3321])
def test_an_operating_point_away_from_the_window_end_fails(point_x):
    with pytest.raises(SimulationError, match="window ended"):
        measure.rest(RestBench(make_cell("A0", ["A0"]), 1.33, 0.0, point_x), {"A0": 0}, 1, 0.8)


# stated rows

ROWS = '''
[[spec]]
name = "hold_dom_test_1_ms"
figure = "hold_dom_test_1.hold_ms"
min = 10
at = {noise = 0.3}

[[spec]]
name = "hold_dom_test_1_hot_ms"
figure = "hold_dom_test_1.hold_ms"
min = 10
corners = ["ss_100C_1v60"]
at = {noise = 0.3, temp = 125}

[[spec]]
name = "ung_dom_test_1_v"
figure = "noise_dom_test_1.ung_v"
min = 0.35

[[spec]]
name = "leak_dom_test_1_high_nw"
figure = "leak_dom_test_1.high_nw"
max = 25
'''


def test_rows_are_read_by_kind(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(ROWS)
    rows = read_rows(path, "dom_test_1")
    assert sorted(rows) == ["hold", "hold_hot", "leak_high", "ung"]
    assert (rows["hold"].bound, rows["hold"].noise, rows["hold"].corners) == (10.0, 0.3, ())
    assert (rows["hold_hot"].temp, rows["hold_hot"].corners) == (125.0, ("ss_100C_1v60",))
    assert rows["leak_high"].bound == 25.0
    assert read_rows(path, "dom_other_1") == {}


@pytest.mark.parametrize("change, message", [
    (("min = 0.35", "max = 0.35"), "must give min alone"),
    (("min = 0.35", "min = 0.35\nmax = 1"), "must give min alone"),
    (('figure = "noise_dom_test_1.ung_v"', 'figure = "noise_dom_test_1.ung"'), "has figure"),
    (("at = {noise = 0.3}\n", "\n"), "states no noise level"),
    (("at = {noise = 0.3}\n", "at = {noise = [0.3, 0.4]}\n"), "must be one value"),
    (("min = 0.35", 'min = "high"'), "is not a number"),
    (("[[spec]]\nname = \"ung", "[[spec]]\nname = \"ung_dom_test_1_v\"\nfigure = \"noise_dom_test_1.ung_v\"\n"
      "min = 1\n[[spec]]\nname = \"ung"), "given 2 times"),
    (("[[spec]]", "[[spec"), "cannot be read"),
])
def test_a_bad_row_fails(tmp_path, change, message):
    path = tmp_path / "config.toml"
    path.write_text(ROWS.replace(*change, 1))
    with pytest.raises(SimulationError, match=message):
        read_rows(path, "dom_test_1")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_rows(tmp_path / "none.toml", "dom_test_1")


# the command that signoff runs, against a stand-in ngspice

@pytest.fixture
def project(tmp_path):
    build = tmp_path / "build/cells/dom_test_1"
    build.mkdir(parents=True)
    (build / "dom_test_1.json").write_text(
        '{"cell": "dom_test_1", "function": "A", "keeper": "modified", "width_um": "2.76", "height_um": "2.72",'
        ' "pins": [{"name": "A", "direction": "input"}, {"name": "CLK", "direction": "input"}],'
        ' "ports": ["A", "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"], "devices": []}')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dom_test_1 A CLK VGND VNB VPB VPWR Z\n"
                       "X0 VPWR x Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       "X1 VGND x Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X2 x A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt",
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_NOISE": "0.3",
                    "PYTHONPATH": str(REPOSITORY)}
    return tmp_path, environment


def run_hold(project, mode, **changes):
    folder, environment = project
    environment = environment | {"FAKE_NGSPICE": mode} | changes
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "benches", "hold", "dom_test_1", "--build", str(folder / "build"),
                           "--ngspice", str(FAKE)], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_a_good_answer_prints_the_figures(project):
    done = run_hold(project, "good")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["hold_ms"] == "10"
    assert float(figures["switching_v"]) == pytest.approx(0.9, abs=1e-6)
    assert float(figures["x_end_v"]) == pytest.approx(1.5, abs=1e-3)
    assert figures["noise_v"] == "0.3"


@pytest.mark.parametrize("mode, message", [("missing", "wave.txt: cannot be read"), ("garbled", "'1.8.1'"),
                                           ("short", "short of"), ("unconverged", "too small")])
def test_a_bad_answer_fails_and_prints_no_figure(project, mode, message):
    done = run_hold(project, mode)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("changes, message", [({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
                                              ({"SIGNOFF_NOISE": None}, "SIGNOFF_NOISE is not set"),
                                              ({"SIGNOFF_VDD": "1.8V"}, "not a float"),
                                              ({"SIGNOFF_NOISE": "nan"}, "not a finite number")])
def test_a_missing_or_garbled_setting_fails(project, changes, message):
    done = run_hold(project, "good", **changes)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
