"""Classes of equivalent inputs found from the PDN graph."""

import math
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char.classes import input_classes, pdn_devices
from sim.cell import Device
from sim.spice import SimulationError


def nfet(name, drain, gate, source, width=0.42, length=0.15, fingers=1):
    return Device(name, "pdn", "sky130_fd_pr__nfet_01v8", drain, gate, source, width, length, fingers)


def classes_of(function):
    devices = pdn_devices(function)
    inputs = []
    for device in devices:
        if device.gate not in inputs:
            inputs.append(device.gate)
    return input_classes(devices, inputs)


# functions

def test_or8_is_one_class():
    pins = [f"A{index}" for index in range(8)]
    assert classes_of(" | ".join(pins)) == [pins]


def test_or16_is_one_class_and_quick():
    pins = [f"A{index}" for index in range(16)]
    start = time.perf_counter()
    found = classes_of(" | ".join(pins))
    assert time.perf_counter() - start < 0.1
    assert found == [pins]


def test_and4_stack_keeps_every_position():
    assert classes_of("A1 & A2 & A3 & A4") == [["A1"], ["A2"], ["A3"], ["A4"]]


def test_ao21_has_three_classes():
    assert classes_of("(A1 & A2) | B1") == [["A1"], ["A2"], ["B1"]]


def test_oa22_pairs_each_or():
    assert classes_of("(A1 | A2) & (B1 | B2)") == [["A1", "A2"], ["B1", "B2"]]


def test_parallel_stacks_pair_by_position():
    assert classes_of("(A1 & A2) | (B1 & B2)") == [["A1", "B1"], ["A2", "B2"]]


# sizes

def test_wider_or_input_stands_alone():
    devices = pdn_devices("A | B | C | D")
    devices[2].width = 0.84
    assert input_classes(devices, ["A", "B", "C", "D"]) == [["A", "B", "D"], ["C"]]


@pytest.mark.parametrize("drawn, together", [
    ([nfet("MA0", "X", "A", "FOOT", 0.21), nfet("MA1", "X", "A", "FOOT", 0.21)], True),
    ([nfet("MA", "X", "A", "FOOT", 0.21, fingers=2)], True),
    ([nfet("MA0", "X", "A", "FOOT"), nfet("MA1", "X", "A", "FOOT")], False),
    ([nfet("MA", "X", "A", "FOOT", fingers=2)], False),
])
def test_fingers_count_by_merged_width(drawn, together):
    devices = drawn + [nfet("MB", "X", "B", "FOOT")]
    expected = [["A", "B"]] if together else [["A"], ["B"]]
    assert input_classes(devices, ["A", "B"]) == expected


# drawing and order

def test_order_of_inputs_picks_representatives():
    devices = pdn_devices("(A1 & A2) | (B1 & B2)")
    assert input_classes(devices, ["A1", "A2", "B1", "B2"]) == [["A1", "B1"], ["A2", "B2"]]
    assert input_classes(devices, ["B2", "B1", "A2", "A1"]) == [["B2", "A2"], ["B1", "A1"]]


def test_swapped_drain_and_source_change_nothing():
    devices = pdn_devices("(A1 & A2) | (B1 & B2)")
    devices[1].drain, devices[1].source = devices[1].source, devices[1].drain
    assert input_classes(devices, ["A1", "A2", "B1", "B2"]) == [["A1", "B1"], ["A2", "B2"]]


def test_pdn_devices_draws_series_from_the_top():
    ends = [(device.drain, device.gate, device.source) for device in pdn_devices("(A1 | A2) & B & C")]
    assert ends == [("X", "A1", "N1"), ("X", "A2", "N1"), ("N1", "B", "N2"), ("N2", "C", "FOOT")]


def test_pdn_devices_refuses_a_broken_function():
    with pytest.raises(SimulationError, match="unbalanced"):
        pdn_devices("(A & B | C")


# garbled graphs

GARBLED = {
    "no device": ([], ["A"], "no PDN device"),
    "keeper only": ([Device("MK", "keeper", "sky130_fd_pr__pfet_01v8", "X", "Z", "VPWR", 0.42, 1.0, 1)], ["A"],
                    "no PDN device"),
    "stray gate": ([nfet("MA", "X", "A", "FOOT"), nfet("MC", "X", "C", "FOOT")], ["A"], "gate C is not an input"),
    "unused input": ([nfet("MA", "X", "A", "FOOT")], ["A", "B"], "input B gates no PDN device"),
    "repeated input": ([nfet("MA", "X", "A", "FOOT")], ["A", "A"], "listed twice"),
    "no top": ([nfet("MA", "Y", "A", "FOOT")], ["A"], "touches net X"),
    "no bottom": ([nfet("MA", "X", "A", "Y")], ["A"], "touches net FOOT"),
    "shorted device": ([nfet("MA", "X", "A", "FOOT"), nfet("MB", "X", "B", "X")], ["A", "B"],
                       "both ends on net X"),
    "dangling net": ([nfet("MA", "X", "A", "FOOT"), nfet("MB", "X", "B", "N1")], ["A", "B"], "N1 is dangling"),
    "top cut off": ([nfet("MA", "X", "A", "N1"), nfet("MB", "N1", "B", "X"), nfet("MC", "FOOT", "C", "N2"),
                     nfet("MD", "N2", "D", "FOOT")], ["A", "B", "C", "D"], "does not connect X to FOOT"),
    "floating part": ([nfet("MA", "X", "A", "FOOT"), nfet("MB", "N1", "B", "N2"), nfet("MC", "N2", "C", "N1")],
                      ["A", "B", "C"], "MB .* is not connected to X"),
    "stub": ([nfet("MA", "X", "A", "FOOT"), nfet("MB", "X", "B", "N1"), nfet("MC", "N1", "C", "X")],
             ["A", "B", "C"], "MB .* lies on no path"),
    "zero width": ([nfet("MA", "X", "A", "FOOT", width=0.0)], ["A"], "width 0.0 is not a positive"),
    "infinite width": ([nfet("MA", "X", "A", "FOOT", width=math.inf)], ["A"], "width inf"),
    "text width": ([nfet("MA", "X", "A", "FOOT", width="0.42")], ["A"], "width '0.42'"),
    "nan length": ([nfet("MA", "X", "A", "FOOT", length=math.nan)], ["A"], "length nan"),
    "negative fingers": ([nfet("MA", "X", "A", "FOOT", fingers=-1)], ["A"], "fingers -1"),
}


@pytest.mark.parametrize("devices, inputs, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_graph_is_refused(devices, inputs, message):
    with pytest.raises(SimulationError, match=message):
        input_classes(devices, inputs)
