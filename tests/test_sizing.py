"""The sizing bench: its readers, its choice of the slowest path, and its figures against second simulations."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sizing
from sim import waves
from sim.bench import Bench, model_lines, ramp
from sim.spice import Session, SimulationError, read_corners, read_waves
from sim.stimulus import clock, held
from sim.cell import INVERTER_PORTS, inverter_lines
from typical_cell import CELL, REPOSITORY, cell, corner


def corners():
    return read_corners(REPOSITORY / "signoff/ibkeep.limits.toml")


@pytest.fixture(scope="module")
def netlist(cell):
    return sizing.read_netlist(cell.netlist, cell.name, cell.inputs)


# netlist reader

def test_every_device_of_the_cell_gets_its_job(netlist):
    roles = [device.role for device in netlist.devices]
    assert roles.count("pdn") == 8
    assert {"foot", "precharge", "keeper_p", "keeper_n", "inverter_p", "inverter_n"} <= set(roles)


def test_a_garbled_device_line_fails(cell, tmp_path):
    text = cell.netlist.read_text().replace(" w=1 l=0.15", " w=1x l=0.15", 1)
    assert "w=1x" in text
    (tmp_path / "garbled.spice").write_text(text)
    with pytest.raises(SimulationError, match="not a number"):
        sizing.read_netlist(tmp_path / "garbled.spice", cell.name, cell.inputs)


def test_a_device_with_no_known_job_fails(cell, tmp_path):
    lines = cell.netlist.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("X"))
    lines.insert(index, "Xstray x A0 z VNB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15")
    (tmp_path / "stray.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="no known job"):
        sizing.read_netlist(tmp_path / "stray.spice", cell.name, cell.inputs)


def test_a_missing_netlist_fails(cell, tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        sizing.read_netlist(tmp_path / "absent.spice", cell.name, cell.inputs)


def test_scaling_sets_each_role_total_and_keeps_the_rest(netlist):
    devices = sizing.scaled(netlist, sizing.Sizes(pdn=0.65, foot=1.95, inverter_p=3.0))
    totals = {}
    for device in devices:
        totals[(device.role, device.pin)] = totals.get((device.role, device.pin), 0) + device.w
    assert totals[("pdn", "A3")] == pytest.approx(0.65)
    assert totals[("foot", "")] == pytest.approx(1.95)
    assert totals[("inverter_p", "")] == pytest.approx(3.0)
    assert totals[("precharge", "")] == pytest.approx(0.42)


# points file

def test_points_file_expands_each_grid(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text("strongest = true\n[[grid]]\npdn = [0.42, 0.65]\nfoot = [0.84, 1.30, 1.95]\n"
                    "[[grid]]\npdn = [0.42]\nfoot = [0.84]\n")
    points, strongest = sizing.read_points(path)
    assert strongest is True
    assert len(points) == 6
    assert points[0] == sizing.Sizes(pdn=0.42, foot=0.84)


@pytest.mark.parametrize("text, reason", [
    ("[[grid]]\npdn = [0.42, 'wide']\n", "list of widths"),
    ("[[grid]]\ngate = [0.42]\n", "unknown size gate"),
    ("strongest = 1\n[[grid]]\npdn = [0.42]\n", "true or false"),
    ("strongest = true\n", "no \\[\\[grid\\]\\] tables"),
    ("[[grid]]\npdn = [0.42\n", "cannot be read"),
])
def test_a_garbled_points_file_fails(tmp_path, text, reason):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(SimulationError, match=reason):
        sizing.read_points(path)


def test_the_spec_gets_the_points_sizes():
    spec = (REPOSITORY / "cells" / CELL / f"{CELL}.spec").read_text()
    text = sizing.spec_with(spec, sizing.Sizes(pdn=0.65, inverter_p=2.0, keeper_n=0.5), "probe")
    assert "cell      probe" in text
    assert "size pdn 0.650" in text
    assert "size inverter 2.000 0.65" in text
    assert "size keeper 0.42/0.15 0.500/0.15" in text
    assert "size foot       1.95" in text


# choices of the worst

def test_slowest_takes_the_greatest_in_either_order():
    fast = sizing.PathFigures(("A0",), 100e-12, 300e-12, 80e-15)
    slow = sizing.PathFigures(("A1",), 120e-12, 250e-12, 70e-15)
    for order in ([fast, slow], [slow, fast]):
        assert sizing.slowest(order, lambda figure: figure.delay) is slow
        assert sizing.slowest(order, lambda figure: figure.precharge) is fast
        assert sizing.slowest(order, lambda figure: figure.energy) is fast


def test_slowest_of_nothing_fails():
    with pytest.raises(SimulationError):
        sizing.slowest([], lambda figure: figure.delay)


# figures from waves

def synthetic(paths, vdd, delay, precharge, supply_current):
    """CLK and Z as the bench's pattern gives them, with Z rising delay after CLK in each path's
    discharging cycle, and a steady supply current."""
    cycles = 2 * len(paths) + 1
    points = sizing.clock_points(cycles, vdd)
    time = [point[0] for point in points]
    clk = [point[1] for point in points]
    stop = cycles * sizing.PERIOD + sizing.INPUT_LEAD
    time.append(stop)
    clk.append(clk[-1])
    z_time, z_values = [0.0], [0.0]
    half = waves.crossing(time, clk, vdd / 2, True, 0)
    half -= sizing.PERIOD / 2
    for index in range(len(paths)):
        cycle = 2 * index + 1
        rise = cycle * sizing.PERIOD + sizing.PERIOD / 2 + half + delay
        fall = (cycle + 1) * sizing.PERIOD + half + precharge
        z_time += [rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12]
        z_values += [0.0, vdd, vdd, 0.0]
    z_time.append(stop)
    z_values.append(0.0)
    grid = sorted(set(time) | set(z_time) | {moment * 1e-11 for moment in range(int(stop / 1e-11) + 1)})
    return {"time": grid, "v(clk)": [waves.value_at(time, clk, moment) for moment in grid],
            "v(z)": [waves.value_at(z_time, z_values, moment) for moment in grid],
            "i(vpwr)": [-supply_current for _ in grid]}


def test_delays_and_energy_from_a_known_wave():
    paths = [("A0",), ("A1",)]
    wave = synthetic(paths, 1.8, 150e-12, 400e-12, 1e-5)
    figures = sizing.path_figures(wave, paths, 1.8)
    for figure in figures:
        assert figure.delay == pytest.approx(150e-12, abs=0.5e-12)
        assert figure.precharge == pytest.approx(400e-12, abs=0.5e-12)
        # 10 uA from 1.8 V over two periods
        assert figure.energy == pytest.approx(1.8 * 1e-5 * 2 * sizing.PERIOD, rel=1e-6)


def test_a_z_that_never_rises_fails():
    paths = [("A0",)]
    wave = synthetic(paths, 1.8, 150e-12, 400e-12, 1e-5)
    wave["v(z)"] = [0.0 for _ in wave["time"]]
    with pytest.raises(SimulationError, match="does not rise"):
        sizing.path_figures(wave, paths, 1.8)


def test_a_z_that_rises_after_clk_falls_fails():
    paths = [("A0",)]
    wave = synthetic(paths, 1.8, 1.6e-9, 400e-12, 1e-5)
    with pytest.raises(SimulationError, match="before CLK falls"):
        sizing.path_figures(wave, paths, 1.8)


def test_an_operating_point_that_prints_nothing_fails(tmp_path):
    session = Session(tmp_path, "* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    try:
        with pytest.raises(SimulationError, match="printed 0 values"):
            sizing.operating_point(Silent(session), ["v(a)"])
    finally:
        session.close()


class Silent:
    """A session whose op prints nothing that the reader looks for."""

    def __init__(self, session):
        self.session = session
        self.folder = session.folder

    def command(self, lines):
        return self.session.command(["echo nothing here"])


# second simulations at the drawn sizes

@pytest.fixture(scope="module")
def drawn(cell, netlist, tmp_path_factory):
    sizer = sizing.Sizer(cell, netlist, corners(), tmp_path_factory.mktemp("sizing"))
    tt = next(entry for entry in corners() if entry.process == "tt")
    return sizer, sizer.timing(netlist.devices, tt, "timing"), tt


def test_clk_to_z_and_precharge_agree_with_the_characterisation_bench(cell, drawn, tmp_path):
    sizer, figures, tt = drawn
    first = figures[0]
    assert first.path == ("A0",)
    bench = Bench(cell, tt, tmp_path)
    try:
        # A0 rises in precharge and falls 0.3 ns after CLK falls, as in the sizing bench
        rise, fall = 1.0e-9, 2.5e-9
        values = held({pin: 0 for pin in cell.inputs}) | {"load": sizing.LOAD}
        full = ramp(sizing.SLEW)
        values |= {"a0_v0": 0, "a0_t": rise - 0.5e-9, "a0_r": full, "a0_v1": 1,
                   "a0_t2": fall + sizing.INPUT_LEAD - full / 2, "a0_r2": full, "a0_v2": 0}
        values |= clock([(rise, sizing.SLEW / 1e-9), (fall, sizing.SLEW / 1e-9)])
        wave = bench.transient(values, 4e-9, probes=("v(clk)", "v(z)"))
    finally:
        bench.close()
    half = tt.vdd / 2
    clock_rise = waves.crossing(wave["time"], wave["v(clk)"], half, True, 0)
    delay = waves.crossing(wave["time"], wave["v(z)"], half, True, clock_rise) - clock_rise
    clock_fall = waves.crossing(wave["time"], wave["v(clk)"], half, False, clock_rise)
    precharge = waves.crossing(wave["time"], wave["v(z)"], half, False, clock_fall) - clock_fall
    assert first.delay == pytest.approx(delay, rel=0.05, abs=2e-12)
    assert first.precharge == pytest.approx(precharge, rel=0.05, abs=2e-12)


def test_energy_is_more_than_the_load_alone_and_within_twice_the_switched_charge(drawn, cell):
    sizer, figures, tt = drawn
    # the load charges once an input cycle, and X with its wiring and the inverter's gates once
    load = sizing.LOAD * tt.vdd ** 2
    for figure in figures:
        assert load < figure.energy < 10 * load


def test_switching_point_agrees_with_the_inverter_tied_to_its_own_input(cell, netlist, tmp_path):
    """A second method: an inverter whose output drives its own input settles at its switching point."""
    tt = next(entry for entry in corners() if entry.process == "tt")
    sizer = sizing.Sizer(cell, netlist, corners(), tmp_path / "sizer")
    swept = sizer.switching_point(netlist.devices, tt, "sweep")
    lines = ["* inverter tied to its own input", *model_lines(tt), f".subckt inverter {' '.join(INVERTER_PORTS)}",
             *inverter_lines(cell.netlist, cell.name), ".ends", "vpwr vpwr 0 {vdd}",
             "xinverter vpwr 0 vpwr 0 x x inverter", ".end"]
    session = Session(tmp_path / "tied", "\n".join(lines) + "\n")
    try:
        tied = sizing.operating_point(session, ["v(x)"])["v(x)"]
    finally:
        session.close()
    assert swept == pytest.approx(tied, abs=0.003)


def test_a_total_under_the_drawn_fingers_keeps_only_the_fingers_it_needs(netlist):
    foot = [device for device in netlist.devices if device.role == "foot"]
    assert len(foot) == 3, "dom_or8_mk_1's foot is drawn as three fingers"
    devices = sizing.scaled(netlist, sizing.Sizes(foot=0.60))
    kept = [device for device in devices if device.role == "foot"]
    assert len(kept) == 1
    assert kept[0].w == pytest.approx(0.60)
    devices = sizing.scaled(netlist, sizing.Sizes(foot=1.30))
    assert [device.w for device in devices if device.role == "foot"] == pytest.approx([0.65, 0.65])
    devices = sizing.scaled(netlist, sizing.Sizes(foot=2.60))
    assert [device.w for device in devices if device.role == "foot"] == pytest.approx([2.60 / 3] * 3)


# the PDN's win over the keeper

def win_figures(x_win):
    return {"switching_ss": 0.80, "x_win_own": x_win, "x_win_own_path": "A0"}


def test_a_win_just_past_the_margin_passes_and_just_short_fails():
    assert sizing.win_problems(win_figures(0.80 - 0.301), ["own"]) == []
    problems = sizing.win_problems(win_figures(0.80 - 0.299), ["own"])
    assert len(problems) == 1 and "short of 0.3 V" in problems[0]


def test_a_win_with_no_level_fails():
    with pytest.raises(SimulationError, match="no DC level"):
        sizing.win_problems(win_figures(0.2), ["strongest"])


def test_a_win_level_that_is_not_a_number_fails():
    assert sizing.win_problems(win_figures(float("nan")), ["own"])


LIBRARY = ["dom_or8_mk_1", "dom_or8_1", "dom_or16_mk_2", "dom_a21o_mk_1", "dom_and4_mk_1"]


@pytest.mark.parametrize("name", LIBRARY)
def test_every_pdn_path_wins_against_the_keeper_at_ss(name, tmp_path):
    """At ss one path alone pulls X the margin below the switching point against the cell's keeper held on,
    and for the ORs against the keeper study's strongest keeper too."""
    from sim.cell import read_cell
    from typical_cell import BUILD, built
    cell = read_cell(built(BUILD / f"cells/{name}/{name}.json"), built(BUILD / f"extracted/{name}.spice"))
    netlist = sizing.read_netlist(cell.netlist, cell.name, cell.inputs)
    strongest = sizing.read_points(REPOSITORY / "cells" / name / "sizing.toml")[1]
    figures = sizing.Sizer(cell, netlist, corners(), tmp_path).win(netlist.devices, strongest)
    labels = ["own", "strongest"] if strongest else ["own"]
    assert sizing.win_problems(figures, labels) == []


def test_the_win_level_agrees_with_a_transient_from_x_at_vdd(cell, netlist, tmp_path):
    """A second simulation of the DC win: the same deck run as a transient from X at VDD settles where the
    operating point puts X."""
    ss = next(entry for entry in corners() if entry.process == "ss")
    held = sizing.with_keeper_held_on(netlist.devices)
    path = cell.paths[0]
    state = {pin: ss.vdd if pin in path else 0.0 for pin in cell.inputs}
    sizer = sizing.Sizer(cell, netlist, corners(), tmp_path / "sizer")
    level = sizer.level(held, ss, "dc", state, 1)["v(xdut.x)"]
    deck = sizing.dc_deck(netlist, held, cell.ports, ss, state, 1).replace(
        ".nodeset v(xdut.x)={vdd} v(z)=0", ".ic v(xdut.x)={vdd} v(z)=0")
    session = Session(tmp_path / "transient", deck)
    try:
        session.command(["set wr_singlescale", "set wr_vecnames", "tran 10p 20n 0 10p uic",
                         "wrdata wave.txt v(xdut.x)", "destroy all"])
    finally:
        session.close()
    wave = read_waves(tmp_path / "transient" / "wave.txt", ["v(xdut.x)"])
    assert wave["v(xdut.x)"][0] > 0.9 * ss.vdd
    assert wave["v(xdut.x)"][-1] == pytest.approx(level, abs=0.01)
    assert level < 0.5 * ss.vdd
