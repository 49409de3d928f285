"""The kit anchor bench: reading, picking, figures against hand calculations and one real run."""

import math
import os
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from benches import anchors
from sim.bench import ramp
from sim.spice import SimulationError, read_corners

WORK = REPOSITORY / "build" / "anchors" / "tests"


def corner(name):
    found = [entry for entry in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml") if entry.name == name]
    assert len(found) == 1, f"no corner {name}"
    return found[0]


def wave_file(path, rows, inputs=("A",)):
    path.write_text(" ".join(["time", *anchors.probes(inputs)]) + "\n"
                    + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# ngspice output that is missing or garbled

def test_a_wave_file_with_a_non_number_fails(tmp_path):
    path = wave_file(tmp_path / "wave.txt", [[0, 0, 0, 0, 0], [anchors.STOP, "0.9x", 0, 0, 0]])
    with pytest.raises(SimulationError, match="not a number"):
        anchors.read_cycle(path, ("A",))


def test_a_wave_file_that_stops_short_or_is_missing_fails(tmp_path):
    path = wave_file(tmp_path / "wave.txt", [[0, 0, 0, 0, 0], [anchors.STOP / 2, 0, 0, 0, 0]])
    with pytest.raises(SimulationError, match="short of"):
        anchors.read_cycle(path, ("A",))
    with pytest.raises(SimulationError, match="cannot be read"):
        anchors.read_cycle(tmp_path / "none.txt", ("A",))


@pytest.mark.parametrize("text", ["", "v(x) = 1.0\n", "i(vpwr) = abc\n", "i(vpwr) = nan\n",
                                  "i(vpwr) = -1e-11\ni(vpwr) = -2e-11\n"])
def test_an_operating_point_print_that_is_missing_or_garbled_fails(text):
    with pytest.raises(SimulationError):
        anchors.printed(text, "i(vpwr)", "op")


def test_an_operating_point_print_is_read():
    assert anchors.printed("Reference value : 0\ni(vpwr) = -2.82171e-11\n", "i(vpwr)", "op") == -2.82171e-11


def test_a_missing_macro_subckt_or_tool_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO kit__a\n  SIZE 1.38 BY 2.72 ;\nEND kit__a\n")
    assert anchors.lef_sizes(lef, ["kit__a"]) == {"kit__a": (1.38, 2.72)}
    with pytest.raises(SimulationError, match="no MACRO kit__b"):
        anchors.lef_sizes(lef, ["kit__b"])
    netlist = tmp_path / "kit__a.spice"
    netlist.write_text(".subckt kit__a A VGND VNB VPB VPWR\n.ends kit__a\n")
    with pytest.raises(SimulationError, match="no X port"):
        anchors.subckt_ports(netlist, "kit__a")
    with pytest.raises(SimulationError, match="cannot be started"):
        anchors.extract(["kit__a"], tmp_path / "extract", program=str(tmp_path / "no_signoff"))


# picking the worst

def test_the_slowest_edge_does_not_depend_on_the_order():
    fast = {"input": "A3", "sides": "", "sense": "fall", "delay_s": 707e-12}
    slow = {"input": "A0", "sides": "", "sense": "fall", "delay_s": 809e-12}
    assert anchors.slowest([fast, slow]) is slow
    assert anchors.slowest([slow, fast]) is slow
    rise = {"input": "A0", "sides": "", "sense": "rise", "delay_s": 225e-12}
    assert anchors.span([slow, rise, fast], "fall") == (707e-12, 809e-12)
    assert anchors.span([fast, rise, slow], "fall") == (707e-12, 809e-12)
    with pytest.raises(SimulationError):
        anchors.slowest([])


# figures against a hand calculation

def test_delays_on_a_synthetic_wave():
    vdd = 1.8
    full = ramp(anchors.SLEW)
    rise_at, fall_at = anchors.RISE, anchors.RISE + anchors.GAP
    time = [0, rise_at - full / 2, rise_at + full / 2, rise_at + 0.2e-9 - 50e-12, rise_at + 0.2e-9 + 50e-12,
            fall_at - full / 2, fall_at + full / 2, fall_at + 0.5e-9 - 50e-12, fall_at + 0.5e-9 + 50e-12,
            anchors.STOP]
    source = [0, 0, vdd, vdd, vdd, vdd, 0, 0, 0, 0]
    output = [0, 0, 0, 0, vdd, vdd, vdd, vdd, 0, 0]
    wave = {"time": time, "v(a)": source, "v(x)": output}
    rise, fall = anchors.delays(wave, "A", vdd, "synthetic")
    assert rise == pytest.approx(200e-12, abs=0.1e-12)
    assert fall == pytest.approx(500e-12, abs=0.1e-12)

    # an inverted output is high before the input rises, so it is refused rather than timed
    with pytest.raises(SimulationError, match="before A rises"):
        anchors.delays(wave | {"v(x)": [vdd - level for level in output]}, "A", vdd, "inverted")


def test_energy_and_leakage_of_resistors_and_a_capacitor_by_hand():
    """VPWR feeds 1 Mohm for the whole window. The input ramps charge 10 fF through 5 kohm and discharge it
    again, so the stored energy comes back and the source pays only the resistor's loss on each edge, which
    for a ramp of length T and tau = RC is C V^2 (tau / T) (1 - (tau / T) (1 - exp(-T / tau)))."""
    vdd, resistance, capacitance, series = 1.8, 1e6, 10e-15, 5e3
    deck = "\n".join(["* hand check of the anchor energy", f"vpwr vpwr 0 {vdd}", f"rpwr vpwr 0 {resistance:g}",
                      f"va a 0 {anchors.pwl(anchors.held(0, vdd))}", f"ra a node {series:g}",
                      f"cnode node 0 {capacitance:g}", "rx x 0 1k", ".end"]) + "\n"
    runner = anchors.Runner(WORK / "hand", deck, ("A",), vdd)
    try:
        wave = runner.cycle("A", {})
        leakage = runner.leakage()
    finally:
        runner.close()

    start, stop = anchors.window()
    share = series * capacitance / ramp(anchors.SLEW)
    edge_loss = capacitance * vdd ** 2 * share * (1 - share * (1 - math.exp(-1 / share)))
    supply = vdd ** 2 / resistance * (stop - start)
    assert 2 * edge_loss == pytest.approx(13.82e-15, rel=0.001)
    assert anchors.cycle_energy(wave, ("A",), vdd) == pytest.approx(supply + 2 * edge_loss, rel=0.005, abs=0)
    assert leakage == pytest.approx(vdd ** 2 / resistance, rel=1e-6, abs=0)


# the kit's own cells

def test_tree_areas_come_from_the_kit_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    lef = Path(root) / anchors.LEF
    for name, expected in (("or8_tree", 21.27), ("or16_tree", 37.54)):
        anchor = anchors.anchor_named(name)
        assert anchors.area(anchor, anchors.lef_sizes(lef, anchor.cells())) == pytest.approx(expected, abs=0.005)


def test_and4_at_tt_from_its_extracted_layout():
    anchor = anchors.anchor_named("and4_1")
    netlists = anchors.extract(anchor.cells(), WORK / "extract")
    assert netlists[anchors.kit_cell("and4_1")][1] == ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"]
    result = anchors.measure(anchor, corner("tt_025C_1v80"), netlists, WORK / "and4_1")
    assert len(result["edges"]) == 8
    for edge in result["edges"]:
        assert 30e-12 < edge["delay_s"] < 1e-9, edge
    assert result["slowest"]["delay_s"] == max(result["rise_s"][1], result["fall_s"][1])
    assert 1e-15 < result["energy"]["energy_j"] < 1e-12
    assert 0 < result["device_leakage_w"] < result["leakage_w"] < 1e-9
