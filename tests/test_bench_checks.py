"""The benches' figures for dom_or8_mk_1 at tt against second simulations and a hand calculation.

These run on what `make` built (build/cells, build/extracted) and need ngspice and the PDK.
"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import benches.measure as benches
from benches.inverter import Inverter
from char.bench import Bench, switching_point
from char.cell import read_cell
from char.measure import held
from char.spice import Session, SimulationError, model_library, read_corners, read_waves

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build"
CELL = "dom_or8_mk_1"
TYPICAL = "tt_025C_1v80"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make first")
    return path


@pytest.fixture(scope="module")
def corner():
    return next(entry for entry in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml") if entry.name == TYPICAL)


@pytest.fixture(scope="module")
def cell():
    return read_cell(built(BUILD / f"cells/{CELL}/{CELL}.json"), built(BUILD / f"extracted/{CELL}.spice"))


@pytest.fixture(scope="module")
def bench(cell, corner, tmp_path_factory):
    opened = Bench(cell, corner, tmp_path_factory.mktemp("bench"))
    yield opened
    opened.close()


@pytest.fixture(scope="module")
def switching(bench):
    return switching_point(*bench.sweep_forced())


def unkept(netlist, folder):
    """A copy of the extracted netlist with the keeper pfet gated by CLK, so the keeper never conducts."""
    lines, changed = [], 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and "pfet" in words[5] and words[2] == "Z" and "keep" in (words[1], words[3]):
            words[2] = "CLK"
            line = " ".join(words)
            changed += 1
        lines.append(line)
    assert changed == 1, f"{changed} keeper pfets in {netlist}"
    copy = folder / netlist.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


# switching point

def test_switching_point_agrees_with_the_inverter_on_its_own(cell, corner, switching, tmp_path):
    inverter = Inverter(cell.netlist, cell.name, corner.vdd, tmp_path, process=corner.process, temp=corner.temp)
    try:
        alone = inverter.switching_point()
    finally:
        inverter.close()
    assert abs(alone - switching) < 0.003
    assert 0.3 * corner.vdd < switching < 0.7 * corner.vdd


# the keeper's rest

def test_rest_by_operating_point_agrees_with_the_end_of_the_quiet_window(bench, switching):
    leakage = benches.leakage(bench, switching)
    rest = benches.keeper_rest(bench, leakage)
    found = benches.hold(bench, switching)
    assert abs(rest["x"] - found["x_end_quiet"]) < 0.005
    # the modified keeper rests X a threshold below VDD, not at it
    assert rest["x"] < bench.vdd - 0.3


def test_inverter_leakage_at_rest_is_most_of_the_cell_leakage(bench, cell, corner, switching, tmp_path):
    leakage = benches.leakage(bench, switching)
    rest = benches.keeper_rest(bench, leakage)
    quiet = next(entry for entry in leakage if entry["clk"] == 1 and not any(entry["state"].values()))
    assert 0.8 * quiet["nw"] < rest["inverter_nw"] <= quiet["nw"]
    inverter = Inverter(cell.netlist, cell.name, corner.vdd, tmp_path, process=corner.process, temp=corner.temp)
    try:
        alone = inverter.current(rest["x"]) * corner.vdd * 1e9
    finally:
        inverter.close()
    assert alone == pytest.approx(rest["inverter_nw"], rel=0.01)


# unity noise gain

def test_unity_noise_gain_brackets_by_operating_point(bench, cell, switching):
    ung = benches.noise(bench, switching)["ung"]
    vdd = bench.vdd
    below = bench.operating_point(held({pin: 0.97 * ung / vdd for pin in cell.inputs}) | {"clk_c0": 1})
    above = bench.operating_point(held({pin: 1.03 * ung / vdd for pin in cell.inputs}) | {"clk_c0": 1})
    assert below["v(z)"] < 0.97 * ung
    assert above["v(z)"] > 1.03 * ung


# hold time against C_X times the margin over the leakage

def second_deck(cell, netlist, corner, noise):
    ports = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CLK": "vpwr", "Z": "z"}
    ports |= {pin: "noise" for pin in cell.inputs}
    return "\n".join([
        f"* X of an unkept {cell.name}, forced",
        f".lib {model_library()} {corner.process}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} level={corner.vdd} top={corner.vdd} bottom=0",
        "vpwr vpwr 0 {vdd}",
        f"vnoise noise 0 {noise}",
        f"xdut {' '.join(ports[port] for port in cell.ports)} {cell.name}",
        "vx xdut.x 0 pwl(0 {level} 1n {level} 2n {bottom})",
        ".end"]) + "\n"


def test_hold_time_matches_charge_over_leakage(cell, corner, tmp_path):
    copy = unkept(cell.netlist, tmp_path)
    bare = read_cell(BUILD / f"cells/{CELL}/{CELL}.json", copy)
    bench = Bench(bare, corner, tmp_path / "bench")
    try:
        switching = switching_point(*bench.sweep_forced())
        found = benches.hold(bench, switching)
    finally:
        bench.close()
    start, hold = found["states"][0]["x_start"], found["hold_s"]
    assert 0 < hold < benches.WINDOW

    session = Session(tmp_path / "second", second_deck(bare, copy, corner, benches.NOISE))
    try:
        session.command(["set wr_singlescale", "set wr_vecnames"])

        # C_X from the charge that a 1 ns ramp of X from the start level to the switching point draws
        session.command([f"alterparam level={start:.6g}", f"alterparam bottom={switching:.6g}", "reset",
                         "tran 1p 2n 0 1p", "wrdata ramp.txt i(vx)", "destroy all"])
        wave = read_waves(tmp_path / "second/ramp.txt", ["i(vx)"])
        time, current = wave["time"], wave["i(vx)"]
        charge = sum((time[k + 1] - time[k]) * (current[k + 1] + current[k]) / 2 for k in range(len(time) - 1)
                     if time[k] >= 1e-9)
        capacitance = abs(charge) / (start - switching)

        # the leakage out of X at five levels between them
        levels = [switching + (start - switching) * k / 4 for k in range(5)]
        leaks = []
        for level in levels:
            text = session.command([f"alterparam level={level:.6g}", f"alterparam bottom={level:.6g}", "reset",
                                    "op", "print i(vx)", "destroy all"])
            value = re.findall(r"(?m)^i\(vx\) = (\S+)\s*$", text)
            assert len(value) == 1, text
            # ngspice gives the current into vx at X; the leakage out of X flows the other way
            leaks.append(-float(value[0]))
    finally:
        session.close()
    assert all(leak > 0 for leak in leaks), leaks

    # t = C_X times the integral of dV / I(V), by the trapezoid rule
    step = (start - switching) / 4
    reciprocal = [1 / leak for leak in leaks]
    hand = capacitance * step * (sum(reciprocal) - (reciprocal[0] + reciprocal[-1]) / 2)
    print(f"hold {hold * 1e6:.4g} us, hand {hand * 1e6:.4g} us, C_X {capacitance * 1e15:.4g} fF, "
          f"leakage {leaks[0] * 1e9:.4g} to {leaks[-1] * 1e9:.4g} nA")
    assert 0.75 < hold / hand < 1.33, (hold, hand, capacitance, leaks)
