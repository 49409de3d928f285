"""The benches' figures for dom_or8_mk_1 at tt against second simulations and a hand calculation.

These run on what `make` built (build/cells, build/extracted) and need ngspice and the PDK.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import benches.measure as benches
from sim.inverter import Inverter
from sim.bench import Bench, switching_point
from sim.cell import read_cell
from sim.stimulus import held
from sim.spice import Session, model_library, read_waves
from typical_cell import BUILD, CELL, REPOSITORY, bench, built, cell, corner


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
    inverter = Inverter(cell.netlist, cell.name, corner, tmp_path)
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


def test_inverter_leakage_at_rest_is_most_of_the_cell_leakage(bench, switching):
    # the inverter on its own against the whole cell's operating point in that state
    leakage = benches.leakage(bench, switching)
    rest = benches.keeper_rest(bench, leakage)
    quiet = next(entry for entry in leakage if entry["clk"] == 1 and not any(entry["state"].values()))
    assert 0.8 * quiet["nw"] < rest["inverter_nw"] <= quiet["nw"]


# unity noise gain

def test_unity_noise_gain_brackets_by_held_levels(bench, cell, switching):
    # the level steps from 0 to 3 % either side of the gain and is held for 20 us, from the kept state
    ung = benches.noise(bench, switching)["ung"]
    ends = []
    for level in (0.97 * ung, 1.03 * ung):
        values = {f"clk_c{number}": 1 for number in range(4)} | {"load": 1e-15}
        for pin in cell.inputs:
            values |= {f"{pin.lower()}_t": 10e-9, f"{pin.lower()}_r": 1e-9, f"{pin.lower()}_v1": level / bench.vdd,
                       f"{pin.lower()}_v2": level / bench.vdd}
        wave = bench.transient(values, 20e-6, probes=("v(z)",), step=10e-9, max_step=None)
        ends.append(wave["v(z)"][-1])
    assert ends[0] < 0.97 * ung
    assert ends[1] > 1.03 * ung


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


# the benches on family specs with series stacks

FAMILY = ("dom_fam_ao31_mk", "dom_fam_ao22_mk")


@pytest.fixture(scope="module")
def family_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("family")
    for name in FAMILY:
        built(BUILD / f"family/{name}/{name}.json")
    done = subprocess.run(["signoff", "extract", "signoff/family.toml", *FAMILY, "--to", str(folder)], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", FAMILY)
@pytest.mark.parametrize("bench_name", ["hold", "noise", "leak"])
def test_benches_run_on_series_stacks(name, bench_name, family_netlists, corner, tmp_path):
    # an operating point with A1 and A2 of dom_fam_ao31_mk high once landed in the evaluated state
    header = tmp_path / "header.spice"
    header.write_text(f".lib {model_library()} {corner.process}\n.temp {corner.temp}\n.param vdd={corner.vdd}\n")
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    (build / "cells" / name).symlink_to(BUILD / "family" / name)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(family_netlists / f"{name}.spice"),
                                "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                                "SIGNOFF_VDD": str(corner.vdd), "SIGNOFF_TEMP": str(corner.temp),
                                "SIGNOFF_NOISE": "0.3", "PYTHONPATH": str(REPOSITORY)}
    done = subprocess.run([sys.executable, "-m", "benches", bench_name, name, "--build", str(build)],
                          cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    if bench_name == "hold":
        assert float(figures["hold_ms"]) == 10
    elif bench_name == "noise":
        assert 0.5 < float(figures["ung_v"]) < corner.vdd
    else:
        assert 0 < float(figures["low_nw"]) and 0 < float(figures["high_nw"])
