"""The characteriser's pure functions, checked without ngspice."""

import json
import re
import sys
from pathlib import Path

import pytest

# char and sim are folders at the repository root, not an installed package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import check_rest
from char import compare, cost, liberty, measure, verilog
from sim import bench, cell, spice, stimulus, waves
from sim.spice import SimulationError

NANO = 1e-9
PICO = 1e-12
VDD = 1.8

NAME = "dom_test_1"
PORTS = ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"]


# shared shapes

def straight_ramp(rising=True):
    """A 5 ns ramp between 0 V and VDD from 2 ns to 7 ns, on a 1 ns grid."""
    time = [index * NANO for index in range(11)]
    share = [min(max(index - 2, 0), 5) / 5 for index in range(11)]
    return time, [VDD * value if rising else VDD * (1 - value) for value in share]


def make_cell(function, inputs):
    return cell.Cell(NAME, function, "conventional", 2.3, 2.72, list(inputs), list(PORTS), [],
                     Path("unused.spice"), cell.parse_function(function))


# bench.library_section

def library(tmp_path, body):
    (tmp_path / "models").mkdir(exist_ok=True)
    (tmp_path / "models/fet.spice").write_text("* models\n")
    path = tmp_path / "kit.lib.spice"
    path.write_text(body)
    return path


def test_library_section_copies_params_and_includes(tmp_path):
    path = library(tmp_path, ".lib tt\n.param corner_factor=1\n* note\n.include models/fet.spice\n.endl tt\n"
                             ".lib ss\n.param corner_factor=2\n.endl ss\n")
    found = bench.library_section(path, "tt")
    assert found[1:] == [".param corner_factor=1", f".include {tmp_path / 'models/fet.spice'}"]


def test_library_section_takes_the_whole_name_only(tmp_path):
    path = library(tmp_path, ".lib ss_mm\n.param mismatch=1\n.endl ss_mm\n.lib ss\n.param corner=2\n.endl ss\n")
    assert bench.library_section(path, "ss")[1:] == [".param corner=2"]


@pytest.mark.parametrize("body, message", [
    (".lib tt\n.endl tt\n", "no section ss"),
    (".lib ss\n.param a=1\n", "no .endl"),
    (".lib ss\n.lib other.spice tt\n.endl ss\n", "is not expanded"),
    (".lib ss\n.include models/none.spice\n.endl ss\n", "does not exist"),
    (".lib ss\n.endl ss\n.lib ss\n.endl ss\n", "begins twice")],
    ids=["missing", "open", "nested", "no_file", "twice"])
def test_library_section_refuses(tmp_path, body, message):
    with pytest.raises(SimulationError, match=message):
        bench.library_section(library(tmp_path, body), "ss")


# spice.read_waves

WAVE = (" time v(z) i(vpwr)\n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00\n"
        " 1.00000000e-09  9.00000000e-01 -2.50000000e-05\n"
        " 2.00000000e-09  1.80000000e+00  0.00000000e+00\n")


def test_read_waves_reads_a_transient(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WAVE)
    found = spice.read_waves(path, ["v(z)", "i(vpwr)"])
    assert list(found) == ["time", "v(z)", "i(vpwr)"]
    assert found["time"] == [0.0, 1e-9, 2e-9]
    assert found["v(z)"] == [0.0, 0.9, 1.8]
    assert found["i(vpwr)"] == [0.0, -2.5e-5, 0.0]


def test_read_waves_reads_a_dc_sweep_under_time(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(xdut.x) v(z)\n0 0 1.8\n0.9 0.9 0.9\n1.8 1.8 0\n")
    found = spice.read_waves(path, ["v(xdut.x)", "v(z)"], scale="v-sweep")
    assert found["time"] == [0.0, 0.9, 1.8]
    assert found["v(z)"] == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "empty"),
    ("time v(x)\n0 0\n1e-9 1\n", "columns time v"),
    ("v(z) time\n0 0\n1e-9 1\n", "columns v"),
    ("time v(z)\n0 0\n1e-9\n", ":3: 1 values, expected 2"),
    ("time v(z)\n0 0\n1e-9 1 2\n", ":3: 3 values"),
    ("time v(z)\n0 0\n1.0e-9x 1\n", "'1.0e-9x' is not a number"),
    ("time v(z)\n0 0\n1e-9 nan\n", "nan is not finite"),
    ("time v(z)\n0 0\n1e-9 inf\n", "inf is not finite"),
    ("time v(z)\n0 0\n2e-9 1\n1e-9 1\n", ":4: time falls"),
    ("time v(z)\n0 0\n", "fewer than two"),
    ("time v(z)\n", "fewer than two"),
], ids=["missing", "empty", "wrong_name", "wrong_order", "short_row", "long_row", "not_a_number", "nan", "inf",
        "time_falls", "one_row", "header_only"])
def test_read_waves_refuses(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=re.escape(message)):
        spice.read_waves(path, ["v(z)"])


def test_read_waves_refuses_a_sweep_read_as_a_transient(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(z)\n0 1.8\n1.8 0\n")
    with pytest.raises(SimulationError, match="columns"):
        spice.read_waves(path, ["v(z)"])


# spice.read_corners

CORNERS = """kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
"""


def test_read_corners_keeps_the_file_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS)
    corners = spice.read_corners(path)
    assert [corner.name for corner in corners] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert corners[2] == spice.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    assert isinstance(corners[0].temp, float)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    (CORNERS.replace("vdd = 1.60\n", ""), "ss_100C_1v60 has no vdd"),
    (CORNERS.replace('process = "ss"', 'process = "sx"'), "process 'sx'"),
    (CORNERS.replace('process = "tt"', 'process = "TT"'), "process 'TT'"),
    (CORNERS.replace("[[corner]]", "[[corner]", 1), "cannot be read"),
    ('kit = "sky130"\n', "no [[corner]] tables"),
    ("", "no [[corner]] tables"),
], ids=["missing", "no_vdd", "process_sx", "process_upper_case", "garbled", "no_corners", "empty"])
def test_read_corners_refuses(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=re.escape(message)):
        spice.read_corners(path)


@pytest.mark.parametrize("text", [
    CORNERS.replace("vdd = 1.80", 'vdd = "fast"'),
    '[corner]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n',
], ids=["vdd_text", "single_table"])
def test_read_corners_refuses_a_garbled_value(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_corners(path)


# files that are not text

@pytest.mark.parametrize("reader", ["waves", "corners", "cell", "netlist"])
def test_a_file_that_is_not_text_is_refused(tmp_path, reader):
    path = tmp_path / "garbled"
    path.write_bytes(b"time v(z)\n0 \xff\xfe\n")
    read = {"waves": lambda: spice.read_waves(path, ["v(z)"]),
            "corners": lambda: spice.read_corners(path),
            "cell": lambda: cell.read_cell(path, path),
            "netlist": lambda: cell.subckt_ports(path, NAME)}[reader]
    with pytest.raises(SimulationError):
        read()


# waves.crossing

def test_crossing_interpolates_a_rising_ramp():
    time, rise = straight_ramp()
    assert waves.crossing(time, rise, VDD / 2, True) == pytest.approx(4.5 * NANO, abs=1e-18)
    assert waves.crossing(time, rise, 0.1 * VDD, True) == pytest.approx(2.5 * NANO, abs=1e-18)


def test_crossing_interpolates_a_falling_ramp():
    time, fall = straight_ramp(rising=False)
    assert waves.crossing(time, fall, VDD / 2, False) == pytest.approx(4.5 * NANO, abs=1e-18)
    assert waves.crossing(time, fall, 0.9 * VDD, False) == pytest.approx(2.5 * NANO, abs=1e-18)


def test_crossing_reaches_the_top_but_not_past_it():
    time, rise = straight_ramp()
    assert waves.crossing(time, rise, VDD, True) == pytest.approx(7 * NANO, abs=1e-18)
    with pytest.raises(SimulationError, match="does not rise"):
        waves.crossing(time, rise, VDD + 1e-6, True)


def test_crossing_needs_the_right_sense():
    time, rise = straight_ramp()
    with pytest.raises(SimulationError, match="does not fall"):
        waves.crossing(time, rise, VDD / 2, False)


def test_crossing_honours_start():
    time = [index * NANO for index in range(7)]
    pulses = [0.0, VDD, 0.0, VDD, 0.0, VDD, 0.0]
    assert waves.crossing(time, pulses, VDD / 2, True, 0.0) == pytest.approx(0.5 * NANO)
    assert waves.crossing(time, pulses, VDD / 2, True, 0.4 * NANO) == pytest.approx(0.5 * NANO)
    assert waves.crossing(time, pulses, VDD / 2, True, 0.6 * NANO) == pytest.approx(2.5 * NANO)
    assert waves.crossing(time, pulses, VDD / 2, False, 2.6 * NANO) == pytest.approx(3.5 * NANO)
    with pytest.raises(SimulationError):
        waves.crossing(time, pulses, VDD / 2, True, 4.6 * NANO)


def test_crossing_keeps_a_crossing_between_samples_at_start():
    time = [0.0, 1.0, 2.0, 3.0]
    assert waves.crossing(time, [0.0, 0.5, 1.0, 1.5], 0.25, True, start=0.5) == 0.5


def test_crossing_keeps_a_crossing_on_the_sample_at_start():
    time = [0.0, 1.0, 2.0, 3.0]
    assert waves.crossing(time, [0.0, 0.5, 1.0, 1.5], 0.5, True, start=1.0) == 1.0


# waves.transition

@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_a_straight_ramp_is_six_tenths_of_it(rising):
    time, values = straight_ramp(rising)
    found = waves.transition(time, values, VDD, rising, 0.0)
    assert found == pytest.approx(0.6 * 5 * NANO, abs=1e-18)


def test_transition_fails_on_a_wave_that_stops_short():
    time, rise = straight_ramp()
    half = [min(value, 0.7 * VDD) for value in rise]
    with pytest.raises(SimulationError):
        waves.transition(time, half, VDD, True, 0.0)


# waves.value_at

def test_value_at_interpolates_between_samples():
    time, rise = straight_ramp()
    assert waves.value_at(time, rise, 4.25 * NANO) == pytest.approx(0.45 * VDD)
    assert waves.value_at(time, rise, 4 * NANO) == pytest.approx(0.4 * VDD)
    assert waves.value_at(time, rise, 0.0) == 0.0
    assert waves.value_at(time, rise, 10 * NANO) == VDD


def test_value_at_forgives_a_rounding_error_past_the_end_only():
    time, rise = straight_ramp()
    assert waves.value_at(time, rise, 10 * NANO + 1e-16) == VDD
    with pytest.raises(SimulationError):
        waves.value_at(time, rise, 10 * NANO + 1e-14)
    with pytest.raises(SimulationError):
        waves.value_at(time, rise, -1e-14)


# waves.charge

def test_charge_of_a_constant_current_is_current_times_time():
    time = [index * NANO for index in range(11)]
    current = [2e-3] * len(time)
    assert waves.charge(time, current, 2.5 * NANO, 7.25 * NANO) == pytest.approx(2e-3 * 4.75 * NANO)


def test_charge_interpolates_the_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    assert waves.charge(time, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)
    assert waves.charge(time, [0.0, 1.0, 2.0, 3.0], 0.25, 0.75) == pytest.approx((0.75 ** 2 - 0.25 ** 2) / 2)


def test_charge_forgives_a_rounding_error_past_the_end_only():
    time = [index * NANO for index in range(4)]
    current = [1e-3] * 4
    assert waves.charge(time, current, 0.0, 3 * NANO + 1e-16) == pytest.approx(3e-12)
    with pytest.raises(SimulationError):
        waves.charge(time, current, 0.0, 3 * NANO + 1e-14)


@pytest.mark.parametrize("start, stop", [(-0.5, 2.0), (1.0, 3.5), (4.0, 5.0), (2.0, 2.0), (2.0, 1.0)])
def test_charge_refuses_a_window_outside_the_samples(start, stop):
    with pytest.raises(SimulationError):
        waves.charge([0.0, 1.0, 2.0, 3.0], [1.0] * 4, start, stop)


# cell.parse_function

@pytest.mark.parametrize("text, paths", [
    ("A0 | A1", [("A0",), ("A1",)]),
    ("(A1 & A2) | B1", [("A1", "A2"), ("B1",)]),
    ("A1 & A2 | B1", [("A1", "A2"), ("B1",)]),
    ("A & B & C & D", [("A", "B", "C", "D")]),
    ("((A|B)&C)", [("A", "C"), ("B", "C")]),
    ("(A | B) & (C | D)", [("A", "C"), ("A", "D"), ("B", "C"), ("B", "D")]),
    ("  A  ", [("A",)]),
])
def test_parse_function_lists_the_conducting_paths(text, paths):
    assert cell.parse_function(text) == paths


@pytest.mark.parametrize("text", ["(A | B", "A |", "A &", "", "   ", ")", "A)", "A B", "A | | B", "()", "A - B",
                                  "1A"])
def test_parse_function_refuses(text):
    with pytest.raises(SimulationError):
        cell.parse_function(text)


# cell.read_cell and cell.subckt_ports

def cell_json(**changes):
    data = {
        "cell": NAME, "function": "A | B", "keeper": "conventional", "width_um": "2.300", "height_um": "2.720",
        "pins": [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
                 {"name": "CLK", "direction": "input"}, {"name": "Z", "direction": "output"}],
        "ports": list(PORTS),
        "devices": [{"name": "MN_PDN_A", "role": "pdn", "model": "sky130_fd_pr__nfet_01v8", "drain": "X",
                     "gate": "A", "source": "FOOT", "body": "VNB", "w": "0.42", "l": "0.15", "fingers": "1"},
                    {"name": "MP_PRE", "role": "precharge", "model": "sky130_fd_pr__pfet_01v8_hvt", "drain": "X",
                     "gate": "CLK", "source": "VPWR", "body": "VPB", "w": "0.84", "l": "0.15", "fingers": "2"}],
    }
    return data | changes


def netlist(header=f".subckt {NAME} " + " ".join(PORTS)):
    return f"* {NAME}, extracted by Magic\n{header}\nX0 Z x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"


def write_cell(tmp_path, data=None, text=None):
    json_path, spice_path = tmp_path / f"{NAME}.json", tmp_path / f"{NAME}.spice"
    json_path.write_text(json.dumps(cell_json() if data is None else data))
    spice_path.write_text(netlist() if text is None else text)
    return json_path, spice_path


def test_read_cell_reads_json_and_netlist(tmp_path):
    found = cell.read_cell(*write_cell(tmp_path))
    assert found.name == NAME
    assert found.inputs == ["A", "B"]
    assert found.ports == PORTS
    assert found.paths == [("A",), ("B",)]
    assert found.area == pytest.approx(6.256)
    assert found.devices[1] == cell.Device("MP_PRE", "precharge", "sky130_fd_pr__pfet_01v8_hvt", "X", "CLK",
                                           "VPWR", 0.84, 0.15, 2)


def test_read_cell_takes_the_port_order_of_the_netlist(tmp_path):
    order = ["Z", "VPWR", "VPB", "VNB", "VGND", "CLK", "B", "A"]
    found = cell.read_cell(*write_cell(tmp_path, text=netlist(f".subckt {NAME} " + " ".join(order))))
    assert found.ports == order


@pytest.mark.parametrize("header", [
    f".subckt {NAME} A B CLK VGND VNB VPB VPWR Z",
    f".SUBCKT {NAME} A B CLK VGND VNB VPB VPWR Z",
    f".subckt {NAME} A B CLK\n+ VGND VNB VPB\n+VPWR Z",
    f".subckt {NAME}\n+ A B CLK VGND VNB VPB VPWR Z",
], ids=["one_line", "upper_case", "continued", "all_continued"])
def test_subckt_ports_reads_continuation_lines(tmp_path, header):
    path = tmp_path / "cell.spice"
    path.write_text(netlist(header))
    assert cell.subckt_ports(path, NAME) == PORTS


def test_subckt_ports_picks_the_named_subckt(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt dom_other_1 C CLK Z\n.ends\n" + netlist())
    assert cell.subckt_ports(path, NAME) == PORTS
    with pytest.raises(SimulationError, match="no .subckt dom_none_1"):
        cell.subckt_ports(path, "dom_none_1")


def test_subckt_ports_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SimulationError):
        cell.subckt_ports(tmp_path / "none.spice", NAME)


@pytest.mark.parametrize("header", [
    ".subckt dom_other_1 A B CLK VGND VNB VPB VPWR Z",
    f".subckt {NAME} A B CLK VGND VPB VPWR Z",
    f".subckt {NAME} A B C CLK VGND VNB VPB VPWR Z",
    f".subckt {NAME} A B CLK VGND VNB VPB VPWR Y",
], ids=["other_name", "port_missing", "port_extra", "port_renamed"])
def test_read_cell_refuses_a_netlist_that_does_not_match(tmp_path, header):
    with pytest.raises(SimulationError):
        cell.read_cell(*write_cell(tmp_path, text=netlist(header)))


def test_read_cell_refuses_ports_without_the_clock(tmp_path):
    ports = [port for port in PORTS if port != "CLK"]
    data = cell_json(ports=ports, pins=[pin for pin in cell_json()["pins"] if pin["name"] != "CLK"])
    with pytest.raises(SimulationError, match="no port CLK"):
        cell.read_cell(*write_cell(tmp_path, data, netlist(f".subckt {NAME} " + " ".join(ports))))


@pytest.mark.parametrize("field", ["cell", "function", "keeper", "width_um", "height_um", "pins", "ports",
                                   "devices"])
def test_read_cell_refuses_a_missing_field(tmp_path, field):
    data = cell_json()
    del data[field]
    with pytest.raises(SimulationError):
        cell.read_cell(*write_cell(tmp_path, data))


@pytest.mark.parametrize("change", [
    {"width_um": "wide"},
    {"pins": [{"name": "A"}]},
    {"devices": [{"name": "MN_PDN_A", "role": "pdn"}]},
    {"devices": [cell_json()["devices"][0] | {"fingers": "1.5"}]},
], ids=["width_text", "pin_direction", "device_fields", "fingers_fraction"])
def test_read_cell_refuses_a_garbled_field(tmp_path, change):
    with pytest.raises(SimulationError):
        cell.read_cell(*write_cell(tmp_path, cell_json(**change)))


@pytest.mark.parametrize("text", ['{"cell": "dom_test_1",', "", "[]"], ids=["truncated", "empty", "list"])
def test_read_cell_refuses_garbled_json(tmp_path, text):
    json_path, spice_path = write_cell(tmp_path)
    json_path.write_text(text)
    with pytest.raises(SimulationError):
        cell.read_cell(json_path, spice_path)


@pytest.mark.parametrize("function", ["A | C", "A", "A | B | CLK"])
def test_read_cell_refuses_a_function_on_other_pins(tmp_path, function):
    with pytest.raises(SimulationError, match="function pins"):
        cell.read_cell(*write_cell(tmp_path, cell_json(function=function)))


def test_true_of_needs_a_whole_path():
    found = make_cell("(A1 & A2) | B1", ["A1", "A2", "B1"])
    assert found.true_of({"A1": 1, "A2": 1, "B1": 0})
    assert found.true_of({"A1": 0, "A2": 0, "B1": 1})
    assert not found.true_of({"A1": 1, "A2": 0, "B1": 0})


# measure.slowest

@pytest.mark.parametrize("candidates", [["fast", "slow"], ["slow", "fast"]])
def test_slowest_picks_the_greatest_delay_in_either_order(candidates):
    delays = {"fast": 0.2, "slow": 0.3}
    assert measure.slowest(candidates, delays.get) == ("slow", 0.3)


@pytest.mark.parametrize("candidates", [["first", "second"], ["second", "first"]])
def test_slowest_keeps_the_first_of_a_tie(candidates):
    assert measure.slowest(candidates, lambda name: 0.25) == (candidates[0], 0.25)


@pytest.mark.parametrize("candidates", [["fast", "slow"], ["slow", "fast"]])
def test_fastest_picks_the_least_delay_in_either_order(candidates):
    delays = {"fast": 0.2, "slow": 0.3}
    assert measure.fastest(candidates, delays.get) == ("fast", 0.2)


def test_fastest_refuses_no_candidates():
    with pytest.raises(SimulationError):
        measure.fastest([], lambda name: 0.0)


def test_slowest_refuses_no_candidates():
    with pytest.raises(SimulationError):
        measure.slowest([], lambda name: 0.0)


# measure.tolerance

@pytest.mark.parametrize("good, width", [(300 * PICO, 2 * PICO), (-300 * PICO, 2 * PICO), (5 * PICO, 1 * PICO),
                                         (-5 * PICO, 1 * PICO), (0.2 * PICO, 0.1 * PICO)])
def test_tolerance_is_the_smaller_of_2_ps_and_a_fifth(good, width):
    assert measure.tolerance(good) == pytest.approx(width)


def test_tolerance_turns_at_10_ps():
    assert measure.tolerance(10.01 * PICO) == pytest.approx(2 * PICO)
    assert measure.tolerance(9.99 * PICO) < 2 * PICO


# figures of one run

def evaluating(delay, top=VDD, rise=1 * NANO):
    """Z rising as a 100 ps ramp whose 50 % point comes delay after rise, then holding at top."""
    time = [0.0, rise + delay - 50 * PICO, rise + delay + 50 * PICO, 5 * NANO]
    return time, [0.0, 0.0, top, top]


@pytest.mark.parametrize("delay, passes", [(329 * PICO, True), (331 * PICO, False)])
def test_pushout_passes_up_to_a_tenth_more_than_the_reference(delay, passes):
    time, z = evaluating(delay)
    figure = measure.pushout(time, z, VDD, 1 * NANO, 300 * PICO)
    assert (figure <= 0) is passes


def test_pushout_of_a_z_that_ends_short_of_90_percent_has_no_number():
    time, z = evaluating(200 * PICO, top=0.89 * VDD)
    assert measure.pushout(time, z, VDD, 1 * NANO, 300 * PICO) is None


def test_pushout_of_a_z_that_never_rises_has_no_number():
    assert measure.pushout([0.0, 5 * NANO], [0.0, 0.0], VDD, 1 * NANO, 300 * PICO) is None


@pytest.mark.parametrize("peak, passes", [(0.179, True), (0.181, False)])
def test_glitch_passes_below_a_tenth_of_vdd(peak, passes):
    assert (measure.glitch([0.0, peak, 0.0], VDD) <= 0) is passes


@pytest.mark.parametrize("peak, x_end, passes", [(0.179, 0.86, True), (0.181, 0.86, False), (0.179, 0.84, False)])
def test_precharged_needs_z_low_and_x_above_the_switching_point(peak, x_end, passes):
    assert (measure.precharged([0.0, peak, 0.0], x_end, 0.85, VDD) <= 0) is passes


@pytest.mark.parametrize("fall, passes", [(1.5 * NANO + 1 * PICO, True), (1.5 * NANO - 1 * PICO, False)])
def test_late_evaluation_needs_z_at_90_percent_before_clk_falls(fall, passes):
    # Z crosses 90 % of VDD at 1.5 ns
    time, z = [0.0, 1 * NANO, 1.5 * NANO, 2 * NANO], [0.0, 0.0, 0.9 * VDD, VDD]
    assert (measure.late_evaluation(time, z, VDD, fall) <= 0) is passes


def test_late_evaluation_of_a_z_that_stops_short_has_no_number():
    assert measure.late_evaluation([0.0, 2 * NANO], [0.0, 0.89 * VDD], VDD, 3 * NANO) is None


# check_rest

SWITCHING = 0.85
HIGH_A = {"A": 1, "B": 0}


def rest(conducting, x, z, clock_level=1):
    check_rest(NAME, clock_level, HIGH_A, conducting, x, z, SWITCHING, VDD)


@pytest.mark.parametrize("x, z", [(1.8, 0.0), (SWITCHING + 0.01, 0.1 * VDD)])
def test_check_rest_passes_precharged_x_with_the_pdn_off(x, z):
    rest(False, x, z)
    rest(False, x, z, clock_level=0)


@pytest.mark.parametrize("x", [0.15, SWITCHING])
def test_check_rest_refuses_the_evaluated_state_with_the_pdn_off(x):
    with pytest.raises(SimulationError, match="evaluated state"):
        rest(False, x, VDD)


def test_check_rest_refuses_z_high_with_the_pdn_off():
    with pytest.raises(SimulationError, match="Z rests at"):
        rest(False, VDD, 0.1 * VDD + 0.001)


@pytest.mark.parametrize("x, z", [(0.0, VDD), (SWITCHING - 0.01, 0.9 * VDD)])
def test_check_rest_passes_low_x_with_the_pdn_on(x, z):
    rest(True, x, z)


@pytest.mark.parametrize("x, z", [(VDD, 0.0), (SWITCHING, VDD), (0.0, 0.9 * VDD - 0.001)],
                         ids=["x_high", "x_at_switching", "z_low"])
def test_check_rest_refuses_the_pdn_on_without_evaluation(x, z):
    with pytest.raises(SimulationError, match="PDN conducts"):
        rest(True, x, z)


# measure stimulus and states

def test_leakage_states_lists_low_each_path_and_high():
    found = stimulus.leakage_states(make_cell("(A1 & A2) | B1", ["A1", "A2", "B1"]))
    assert found == [{"A1": 0, "A2": 0, "B1": 0}, {"A1": 1, "A2": 1, "B1": 0}, {"A1": 0, "A2": 0, "B1": 1},
                     {"A1": 1, "A2": 1, "B1": 1}]


def test_leakage_states_drops_repeats():
    assert stimulus.leakage_states(make_cell("A & B", ["A", "B"])) == [{"A": 0, "B": 0}, {"A": 1, "B": 1}]


def test_path_states_raises_one_path_at_a_time():
    found = stimulus.path_states(make_cell("A0 | A1", ["A0", "A1"]))
    assert found == [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]


def test_held_fixes_every_level():
    assert stimulus.held({"A0": 1, "B": 0}) == {"a0_v0": 1, "a0_v1": 1, "a0_v2": 1, "b_v0": 0, "b_v1": 0, "b_v2": 0}


def test_edge_centres_its_ramp_on_the_time():
    found = stimulus.edge("A0", 1, 0, 2 * NANO, 0.06)
    assert found.keys() == {"a0_v0", "a0_v1", "a0_v2", "a0_t", "a0_r"}
    assert (found["a0_v0"], found["a0_v1"], found["a0_v2"]) == (1, 0, 0)
    assert found["a0_r"] == pytest.approx(0.1 * NANO)
    assert found["a0_t"] == pytest.approx(1.95 * NANO)


def test_dip_falls_and_rises_on_its_times():
    found = stimulus.dip("B", 1 * NANO, 3 * NANO, 0.06)
    assert (found["b_v0"], found["b_v1"], found["b_v2"]) == (1, 0, 1)
    assert found["b_t"] == pytest.approx(0.95 * NANO)
    assert found["b_t2"] == pytest.approx(2.95 * NANO)
    assert found["b_r"] == found["b_r2"] == pytest.approx(0.1 * NANO)


def test_clock_turns_edges_into_centred_ramps():
    found = stimulus.clock([(1 * NANO, 0.06), (4 * NANO, 0.6)])
    assert found["clk_c0"] == 0
    assert (found["clk_c1"], found["clk_c2"], found["clk_c3"]) == (1, 0, 0)
    assert found["clk_r1"] == pytest.approx(0.06 * NANO / 0.6)
    assert found["clk_t1"] == pytest.approx(1 * NANO - 0.05 * NANO)
    assert found["clk_r2"] == pytest.approx(1 * NANO)
    assert found["clk_t2"] == pytest.approx(3.5 * NANO)
    assert found["clk_t3"] >= 1.0


def test_clock_without_edges_holds_its_level_far_away():
    found = stimulus.clock([])
    assert [found[f"clk_c{number}"] for number in range(4)] == [0, 0, 0, 0]
    assert all(found[f"clk_t{number}"] >= 1.0 for number in (1, 2, 3))


def test_clock_alternates_three_edges():
    found = stimulus.clock([(1 * NANO, 0.01), (2 * NANO, 0.01), (3 * NANO, 0.01)])
    assert [found[f"clk_c{number}"] for number in range(4)] == [0, 1, 0, 1]
    assert found["clk_t3"] < 3 * NANO


# liberty

def leakage(low, high):
    return [{"clk": 0, "nw": value} for value in low] + [{"clk": 1, "nw": value} for value in high]


@pytest.mark.parametrize("order", [list, lambda entries: entries[::-1]], ids=["forward", "reversed"])
@pytest.mark.parametrize("low, high, level", [
    ([1.0, 3.0], [2.0, 5.0], 0),
    ([4.0, 1.0], [2.0, 3.0], 1),
    ([3.0, 0.5], [1.0, 3.0], 0),
], ids=["low_lower", "high_lower", "tie"])
def test_sleep_level_picks_the_lower_worst(order, low, high, level):
    found, worst = liberty.sleep_level(order(leakage(low, high)))
    assert found == level
    assert worst == {0: max(low), 1: max(high)}


@pytest.mark.parametrize("low, high", [([1.0], []), ([], [1.0]), ([], [])])
def test_sleep_level_needs_both_levels(low, high):
    with pytest.raises(SimulationError):
        liberty.sleep_level(leakage(low, high))


def test_when_names_every_pin():
    assert liberty.when(1, {"A": 1, "B": 0}) == "CLK&A&!B"
    assert liberty.when(0, {"A": 0, "B": 1}) == "!CLK&!A&B"


def test_liberty_function_gates_the_pdn_with_the_clock():
    assert liberty.liberty_function(make_cell("(A1 & A2) | B1", ["A1", "A2", "B1"])) == "CLK&((A1&A2)|B1)"


# verilog.model

def delay_table(middle):
    table = [[0.01 * (row + column) for column in range(7)] for row in range(7)]
    table[measure.MIDDLE][measure.MIDDLE] = middle
    return table


def test_model_writes_the_module_delays_and_checks():
    constraints = {"A": {"setup_fall": [[0.01, 0.02], [0.05, 0.03]], "setup_rise": [[0.1, 0.2], [0.3, 0.4]],
                         "hold_rise": [[-0.01, -0.02], [0.0, -0.03]], "hold_fall": [[0.0, 0.0], [0.0, 0.0]]},
                   "B": {"setup_fall": [[0.01, 0.07], [0.02, 0.03]], "setup_rise": [[0.1, 0.2], [0.3, 0.4]],
                         "hold_rise": [[0.04, -0.02], [0.0, -0.03]], "hold_fall": [[0.0, 0.0], [0.0, 0.0]]}}
    arcs = {pin: {"cell_rise": delay_table(0.067), "rise_transition": delay_table(0.02)} for pin in ("A", "B")}
    result = {"tables": {"cell_rise": delay_table(0.123), "cell_fall": delay_table(0.045)}, "constraints": constraints,
              "input_arcs": arcs}
    lines = verilog.model(make_cell("A | B", ["A", "B"]), result, "tt_025C_1v80", "python3 -m char").splitlines()
    assert f"module {NAME} (A, B, CLK, Z);" in lines
    assert "    assign #(0, 0.045) Z = CLK & (A | B);" in lines
    assert "        (posedge CLK => (Z +: 1'b1)) = (0.123, 0.123);" in lines
    assert "        $setuphold(posedge CLK, negedge A, 0.050, 0.000);" in lines
    assert "        $setuphold(posedge CLK, negedge B, 0.070, 0.040);" in lines


# compare.judge

@pytest.mark.parametrize("published, bad, faults", [
    (-100.0 * PICO, -101.9 * PICO, []),
    (-100.0 * PICO, -102.1 * PICO, ["pessimistic"]),
    (5.0 * PICO, 4.05 * PICO, []),
    (5.0 * PICO, 3.95 * PICO, ["pessimistic"]),
    (5.0 * PICO, 5.0 * PICO, ["optimistic"])],
    ids=["inside_2_ps", "past_2_ps", "inside_a_fifth", "past_a_fifth", "optimistic"])
def test_judge_bounds_the_pessimism(published, bad, faults):
    found = compare.judge(published, bad + 0.1 * PICO, bad, True, True)
    assert [fault.split(":")[0].split(" ")[0] for fault in found] == faults


@pytest.mark.parametrize("holds, breaks, fault", [(False, True, "fails at its value"),
                                                  (True, False, "still passes 30 % short")])
def test_judge_needs_the_runs_at_the_value_and_short_of_it(holds, breaks, fault):
    assert compare.judge(-100.0 * PICO, -100.5 * PICO, -100.6 * PICO, holds, breaks) == [fault]


@pytest.mark.parametrize("published, good, bad", [(float("nan"), 1e-12, 0.0), (1e-12, 0.0, 1e-12), ("1", 1e-12, 0.0)],
                         ids=["nan", "empty", "text"])
def test_judge_refuses_garbled_values(published, good, bad):
    with pytest.raises(SimulationError):
        compare.judge(published, good, bad, True, True)


# cost

def spent_result(cell, corner, classes, spent):
    return {"cell": cell, "corner": corner, "classes": classes, "spent": spent}


def test_totals_keep_model_loads_apart_from_runs():
    result = spent_result("dom_test_1", "tt", [["A"]], {"main": {"main job": [10, 2.0], "model loads": [1, 0.5]},
                                                        "A": {"constraint searches": [20, 3.0]}})
    assert cost.totals(result) == (30, 5.5, 1)


def test_an_unknown_kind_of_work_fails():
    result = spent_result("dom_test_1", "tt", [["A"]], {"main": {"main jobs": [10, 2.0]}})
    with pytest.raises(SimulationError, match="unknown kind"):
        cost.by_kind(result)


def test_unit_costs_against_a_hand_count():
    # one OR3 (one class of three) and one AND2 (two classes): 2 cells, 7 pins with CLK, 3 classes, 2 members
    results = [spent_result("or3", "tt", [["A", "B", "C"]],
                            {"main": {"main job": [1, 10.0], "input energies": [1, 4.0]},
                             "A": {"constraint searches": [1, 6.0], "input arcs": [1, 3.0]},
                             "B": {"class checks": [1, 2.0]}, "C": {"class checks": [1, 4.0]},
                             "benches": {"benches": [1, 5.0], "model loads": [1, 1.0]}}),
               spent_result("and2", "tt", [["A"], ["B"]],
                            {"main": {"main job": [1, 20.0], "input energies": [1, 3.0]},
                             "A": {"constraint searches": [1, 9.0]}, "B": {"constraint searches": [1, 12.0]},
                             "benches": {"benches": [1, 7.0], "model loads": [1, 3.0]}})]
    costs = cost.unit_costs(results, "tt")
    assert costs == pytest.approx({"main": 15.0, "pin": 1.0, "class": 10.0, "member": 3.0, "benches": 6.0,
                                   "loads": 2.0})


def test_unit_costs_need_a_member():
    results = [spent_result("and2", "tt", [["A"], ["B"]], {"main": {"main job": [1, 20.0]}})]
    with pytest.raises(SimulationError, match="no class member"):
        cost.unit_costs(results, "tt")


def test_cost_refuses_a_garbled_result(tmp_path):
    (tmp_path / "char/dom_test_1").mkdir(parents=True)
    (tmp_path / "char/dom_test_1/tt_025C_1v80.json").write_text("{not json")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(SimulationError, match="cannot be read"):
        cost.read(tmp_path, limits)
