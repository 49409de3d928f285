"""The ngspice session and the operating-point reader against a stand-in that answers badly."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim.bench import Bench
from sim.cell import Cell, Device
from sim.spice import Corner, SimulationError

FAKE = Path(__file__).resolve().parent / "cases/char/fake_ngspice"


@pytest.fixture
def cell(tmp_path):
    netlist = tmp_path / "dom_fake_1.spice"
    netlist.write_text(".subckt dom_fake_1 A CLK VGND VNB VPB VPWR Z\n"
                       "X0 VPWR x Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       "X1 VGND x Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    devices = [Device("MN_PDN_A", "pdn", "sky130_fd_pr__nfet_01v8", "X", "A", "FOOT", 0.42, 0.15, 1)]
    return Cell("dom_fake_1", "A", "modified", 2.76, 2.72, ["A"], ["A", "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"],
                devices, netlist, [("A",)])


@pytest.fixture
def corner():
    return Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def bench_with(mode, cell, corner, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    library = tmp_path / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    return Bench(cell, corner, tmp_path / "run", program=str(FAKE))


def test_a_good_answer_is_read(cell, corner, tmp_path, monkeypatch):
    bench = bench_with("good", cell, corner, tmp_path, monkeypatch)
    try:
        point = bench.operating_point({})
    finally:
        bench.close()
    assert point == {"v(xdut.x)": 1.5, "v(z)": 0.0, "i(vpwr)": -1e-11}


@pytest.mark.parametrize("mode, message", [("garbled", "1.2.3"), ("missing", "0 values for v\\(xdut.x\\)"),
                                           ("error", "no such vector"), ("crash", "stopped")])
def test_a_bad_answer_fails(mode, message, cell, corner, tmp_path, monkeypatch):
    bench = bench_with(mode, cell, corner, tmp_path, monkeypatch)
    try:
        with pytest.raises(SimulationError, match=message):
            bench.operating_point({})
    finally:
        bench.close()


def test_a_start_up_file_not_read_fails(cell, corner, tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="start-up file"):
        bench_with("no_start_up", cell, corner, tmp_path, monkeypatch)


def test_a_missing_program_fails(cell, corner, tmp_path, monkeypatch):
    bench_with("good", cell, corner, tmp_path, monkeypatch).close()
    with pytest.raises(SimulationError, match="stopped"):
        Bench(cell, corner, tmp_path / "other", program=str(tmp_path / "no_such_ngspice"))
