"""The characterised figures of dom_or8_mk_1 at tt against second simulations and hand calculations.

These run on what `make` built (build/char, build/extracted) and need ngspice and the PDK.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import benches.measure as benches
from char.measure import CHECKS, CONSTRAINT_SLEWS, LOADS, LOW_MARGIN, MIDDLE, NANO, PICO, SLEWS, Runs, tolerance
from sim.bench import Bench, library_section, ramp
from sim.cell import read_cell
from sim.spice import SPICEINIT, SimulationError, model_library, printed, read_corners
from typical_cell import BUILD, CELL, REPOSITORY, TYPICAL, bench, built, cell, corner


# sky130 nfet_01v8: toxe = 4.148 nm, so Cox = 3.9 * 8.854e-12 / 4.148e-9 F/m2
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e15 / 1e12


@pytest.fixture(scope="module")
def result():
    return json.loads(built(BUILD / f"char/{CELL}/{TYPICAL}.json").read_text())


# second simulation: a plain ngspice deck with its own measures

def instance(cell):
    """The cell's instance line, VPWR and VPB on vpwr, the bulk and ground on 0, every pin on its own node."""
    ports = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CLK": "clk", "Z": "z"}
    ports |= {pin: pin for pin in cell.inputs}
    return f"xdut {' '.join(ports[port] for port in cell.ports)} {cell.name}"


def batch(folder, name, deck):
    """What ngspice prints for folder/name.sp in batch mode, with signoff's start-up file and one thread."""
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init), "OMP_NUM_THREADS": "1"}
    return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL).stdout


def second_deck(cell, corner, result, folder):
    """One batch deck: the CLK-high leakage of the all-low state by DC, and one CLK pulse at the middle point."""
    tables = result["tables"]
    fall_state = tables["fall_state"]
    slew = SLEWS[MIDDLE] * 1e-9
    load = LOADS[MIDDLE] * 1e-12
    full = slew / 0.6
    rise, fall, stop = 1e-9, 4e-9, 7e-9
    sources = []
    for pin in cell.inputs:
        sources.append(f"v{pin} {pin} 0 {{vdd*{fall_state[pin]}*pulsed}}")
    return "\n".join([
        f"* second simulation of {cell.name}",
        f".lib {model_library()} {corner.process}",
        f".include {cell.netlist.resolve()}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} pulsed=0 high=1",
        "vpwr vpwr 0 {vdd}",
        f"vclk clk 0 pwl(0 {{vdd*high}} {rise - full / 2:.6e} {{vdd*high}} {rise + full / 2:.6e} {{vdd}} "
        f"{fall - full / 2:.6e} {{vdd}} {fall + full / 2:.6e} 0)",
        *sources,
        instance(cell),
        f"cload z 0 {load:.6e}",
        ".nodeset v(xdut.x)={vdd} v(z)=0",
        ".control",
        "op",
        f"let leak = -i(vpwr) * {corner.vdd}",
        "echo leak_nw $&leak",
        "echo x_rest $&v(xdut.x)",
        "alterparam pulsed=1",
        "alterparam high=0",
        "reset",
        f"tran 10p {stop:.6e} 0 10p",
        f"meas tran precharge trig v(clk) val={corner.vdd / 2} fall=1 targ v(z) val={corner.vdd / 2} fall=1",
        f"meas tran high_charge integ i(vpwr) from={rise - full / 2:.6e} to={fall - full / 2:.6e}",
        f"meas tran low_charge integ i(vpwr) from={fall - full / 2:.6e} to={stop:.6e}",
        "echo precharge_delay $&precharge",
        "echo high_charge $&high_charge",
        "echo low_charge $&low_charge",
        ".endc",
        ".end"]) + "\n", (rise - full / 2, fall - full / 2, stop)


@pytest.fixture(scope="module")
def second(cell, corner, result, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    deck, windows = second_deck(cell, corner, result, folder)
    stdout = batch(folder, "second", deck)
    values = {}
    for name in ("leak_nw", "x_rest", "precharge_delay", "high_charge", "low_charge"):
        found = re.findall(rf"(?m)^{name} (\S+)\s*$", stdout)
        assert len(found) == 1, f"{name} not printed once by the second simulation:\n{stdout[-2000:]}"
        values[name] = float(found[0])
        assert math.isfinite(values[name])
    return values, windows


def test_leakage_of_one_state_against_a_dc_run(second, result):
    values, _ = second
    listed = [entry for entry in result["leakage"] if entry["clk"] == 1 and not any(entry["state"].values())]
    assert len(listed) == 1
    assert values["leak_nw"] * 1e9 == pytest.approx(listed[0]["nw"], rel=0.01)
    assert values["x_rest"] == pytest.approx(listed[0]["x"], abs=0.005)


def test_clock_fall_arc_against_a_separate_transient(second, result):
    values, _ = second
    table = result["tables"]["cell_fall"][MIDDLE][MIDDLE] * NANO
    assert abs(values["precharge_delay"] - table) <= max(2 * PICO, 0.02 * table)


def test_switching_energy_against_a_separate_transient(second, result, corner):
    values, (start_high, start_low, stop) = second
    tables = result["tables"]
    load = LOADS[MIDDLE] * 1e-12
    leak = {entry["clk"]: entry["nw"] * 1e-9 for entry in result["leakage"]
            if entry["state"] == tables["fall_state"]}
    rise = -values["high_charge"] * corner.vdd - leak[1] * (start_low - start_high) - load * corner.vdd ** 2
    fall = -values["low_charge"] * corner.vdd - leak[0] * (stop - start_low)
    assert rise == pytest.approx(tables["rise_energy"][MIDDLE][MIDDLE] * PICO, rel=0.05)
    assert fall == pytest.approx(tables["fall_energy"][MIDDLE][MIDDLE] * PICO, rel=0.05)


def test_switching_energy_against_c_vdd_squared(result, corner):
    # at the heaviest load the supply's energy while Z rises is mostly C * VDD^2 of the load
    load = LOADS[-1] * 1e-12
    internal = result["tables"]["rise_energy"][MIDDLE][-1] * PICO
    total = internal + load * corner.vdd ** 2
    assert 1.0 < total / (load * corner.vdd ** 2) < 1.3


def test_input_capacitance_against_gate_area(cell, result):
    device = next(device for device in cell.devices if device.gate == "A0")
    gate = COX_FF_PER_UM2 * device.width * device.length
    wiring = 0.0
    for line in cell.netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw") and "A0" in words[1:3]:
            wiring += float(words[3]) * 1e15
    measured = max(result["pins"]["A0"]["rise_capacitance"][0], result["pins"]["A0"]["fall_capacitance"][0]) * 1e3
    assert 0.65 < measured / (gate + wiring) < 1.5


# stand-ins for the entries that signoff's arcs check does not simulate

def shorter(value):
    """30 % less margin: every constraint passes more easily as it grows."""
    return value - 0.3 * abs(value)


def passed(figure):
    return figure is not None and figure <= 0


@pytest.fixture(scope="module")
def member():
    """A5 of dom_or8_1 at tt, which is not its class's representative, with its bench and result."""
    name = "dom_or8_1"
    found = read_cell(built(BUILD / f"cells/{name}/{name}.json"), built(BUILD / f"extracted/{name}.spice"))
    outcome = json.loads(built(BUILD / f"char/{name}/{TYPICAL}.json").read_text())
    return found, outcome


@pytest.fixture(scope="module")
def member_bench(member, corner, tmp_path_factory):
    opened = Bench(member[0], corner, tmp_path_factory.mktemp("member"))
    yield opened
    opened.close()


def constraint_runs(runs, cell, result, pin, kind):
    state = {name: int(name == pin) for name in cell.inputs}
    figure, _, _, _ = runs.constraint_figure(kind, pin, state, CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0],
                                             LOADS[MIDDLE], result["switching_point"], result["pulse_widths"]["low"])
    value = result["constraints"][pin][kind][0][0] * NANO
    return figure, value


@pytest.mark.parametrize("kind", CHECKS)
def test_constraint_holds_at_its_value_and_breaks_short_of_it(bench, result, cell, kind):
    figure, value = constraint_runs(Runs(bench), cell, result, "A0", kind)
    assert passed(figure(value))
    assert not passed(figure(shorter(value)))


@pytest.mark.parametrize("kind", CHECKS)
def test_a_class_member_holds_at_its_value_and_breaks_short_of_it(member, member_bench, kind):
    found, outcome = member
    assert ["A5"] != [members[0] for members in outcome["classes"] if "A5" in members]
    figure, value = constraint_runs(Runs(member_bench), found, outcome, "A5", kind)
    assert passed(figure(value))
    assert not passed(figure(shorter(value)))


@pytest.mark.parametrize("kind", CHECKS)
def test_constraint_bracket_passes_at_its_good_end_and_fails_just_past_it(bench, result, cell, kind):
    # the published value is the passing end of a bracket no wider than the tolerance
    figure, value = constraint_runs(Runs(bench), cell, result, "A0", kind)
    bad, good = result["brackets"]["A0"][kind][0][0]
    assert good == pytest.approx(value, abs=1e-15)
    assert 0 < good - bad <= tolerance(good) + 1e-15
    assert not passed(figure(bad))


def test_hold_rising_is_bounded_by_the_clock_to_z_push_out(bench, result, cell):
    # at the published hold the input falls while X discharges, and CLK to Z may grow by 10 % at most
    runs = Runs(bench)
    state = {name: int(name == "A0") for name in cell.inputs}
    reference = runs.reference(state, CONSTRAINT_SLEWS[0], LOADS[MIDDLE])
    figure, value = constraint_runs(runs, cell, result, "A0", "hold_rise")
    assert -0.1 * reference <= figure(value) <= 0


def test_pulse_widths_hold_and_break_short_of_them(bench, result, cell):
    runs = Runs(bench)
    widths = result["pulse_widths"]
    figures = runs.pulse_width_figures(result["switching_point"])
    states = {"high": widths["high_state"], "low": (widths["low_state"], widths["low_next_state"])}
    slowest_edge = (ramp(CONSTRAINT_SLEWS[-1] * NANO) + PICO) / NANO
    assert widths["low"] == pytest.approx(max(LOW_MARGIN * widths["least_low"], slowest_edge))
    for side, key in (("high", "high"), ("low", "least_low")):
        value = widths[key] * NANO
        assert passed(figures[side](states[side], value))
        assert not passed(figures[side](states[side], value - tolerance(value)))
        assert not passed(figures[side](states[side], 0.7 * value))


def test_pulse_width_low_holds_at_the_slowest_constraint_clock_edge(bench, result):
    # the published low width, which the falling setups are searched after, also precharges the cell
    # when CLK's edges take the constraint tables' 0.5 ns
    runs = Runs(bench)
    widths = result["pulse_widths"]
    figure = runs.pulse_width_figures(result["switching_point"], CONSTRAINT_SLEWS[-1])["low"]
    assert passed(figure((widths["low_state"], widths["low_next_state"]), widths["low"] * NANO))


def test_pulse_width_low_is_taken_after_every_input_high(bench, result, cell):
    runs = Runs(bench)
    widths = result["pulse_widths"]
    figures = runs.pulse_width_figures(result["switching_point"])
    assert widths["low_state"] == {name: 1 for name in cell.inputs}
    assert widths["low_next_state"] == {name: 0 for name in cell.inputs}
    one_high = {name: int(name == "A3") for name in cell.inputs}
    assert passed(figures["low"]((one_high, widths["low_next_state"]), widths["least_low"] * NANO))


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    """dom_fam_ao31_mk at ss on its extracted netlist, ((A1 & A2 & A3) | B1) with the modified keeper."""
    name = "dom_fam_ao31_mk"
    folder = tmp_path_factory.mktemp("stack")
    built(BUILD / f"family/{name}/{name}.json")
    done = subprocess.run(["signoff", "extract", "signoff/family.toml", name, "--to", str(folder)], cwd=REPOSITORY,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    slow = next(entry for entry in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml")
                if entry.name == "ss_100C_1v60")
    opened = Bench(read_cell(BUILD / f"family/{name}/{name}.json", folder / f"{name}.spice"), slow, folder / "bench")
    yield opened
    opened.close()


def test_pulse_width_low_takes_the_worst_off_state_of_a_stack(stack):
    # after every input high, the cell needs a longer low time before an evaluation with A1 and A2 high
    # than before one with every input low, because the stack nodes must charge again
    runs = Runs(stack)
    switching = runs.switching_point()
    inputs = stack.cell.inputs
    widths = runs.pulse_width_low(switching, ["A1", "B1"])
    figure = runs.pulse_width_figures(switching)["low"]
    quiet = {pin: 0 for pin in inputs}
    least = widths["least_low"] * NANO
    assert widths["low_next_state"] != quiet
    assert not passed(figure((widths["low_state"], widths["low_next_state"]), least - 10 * PICO))
    assert passed(figure((widths["low_state"], quiet), least - 10 * PICO))


def test_a_stack_input_rising_late_with_the_function_false_shares_charge_and_keeps_z_low(stack):
    # A1 rises at the end of the evaluation with A2 high and A3 low, after an evaluation that discharged
    # the stack nodes: X shares its charge with them but stays above the switching point
    runs = Runs(stack)
    switching = runs.switching_point()
    state = {"A1": 1, "A2": 1, "A3": 0, "B1": 0}
    figure, lowest, _, _ = runs.constraint_figure("setup_rise_false", "A1", state, CONSTRAINT_SLEWS[0],
                                                  CONSTRAINT_SLEWS[0], LOADS[MIDDLE], switching)
    waves = []
    transient = stack.transient
    stack.transient = lambda *arguments, **options: waves.append(transient(*arguments, **options)) or waves[-1]
    try:
        assert passed(figure(lowest))
    finally:
        stack.transient = transient
    wave = waves[-1]
    late = [value for moment, value in zip(wave["time"], wave["v(xdut.x)"]) if moment > 0.6 * wave["time"][-1]]
    assert switching < min(late) < stack.vdd - 0.1


# the falling setup in a clocked cell, by a deck of its own

# the block's clock: a 3.0 ns period, so a 1.5 ns evaluation and a 1.5 ns precharge before the edge
HALF_PERIOD = 1.5e-9


def clocked_setup_deck(cell, corner, setup, clock_slew, data_slew, pin, precharge=HALF_PERIOD):
    """pin falls setup before the second CLK rise. held=1: the evaluation before has the whole path high
    and pin stays high. held=0: pin is low in that evaluation and rises 0.3 ns into the precharge, or once
    CLK's fall and its own ramp fit, with the precharge made long enough to hold its pulse. The rest of
    pin's path is high and every other input low. Z's peak is taken from CLK's rise at 50 %."""
    clock_full, data_full = clock_slew * 1e-9 / 0.6, data_slew * 1e-9 / 0.6
    first = 0.5e-9
    fall = first + HALF_PERIOD
    up = fall + max(0.3e-9, (clock_full + data_full) / 2)
    again = {1: fall + precharge, 0: max(fall + precharge, up + data_full + setup + 1e-12)}
    # with the path held the rise is only a placeholder, put where it cannot cross the fall
    rising = {1: min(up, again[1] - setup - data_full - 1e-12), 0: up}
    path = next(path for path in cell.paths if pin in path)
    lines = [f"* {cell.name} {pin} falling setup after a clocked evaluation", f".lib {model_library()} {corner.process}",
             f".include {cell.netlist.resolve()}", f".temp {corner.temp}",
             f".param vdd={corner.vdd} held=1 again={again[1]:.6e} rising={rising[1]:.6e}",
             "vpwr vpwr 0 {vdd}",
             f"vclk clk 0 pwl(0 0 {first - clock_full / 2:.6e} 0 {first + clock_full / 2:.6e} {{vdd}} "
             f"{fall - clock_full / 2:.6e} {{vdd}} {fall + clock_full / 2:.6e} 0 {{again-{clock_full / 2:.6e}}} 0 "
             f"{{again+{clock_full / 2:.6e}}} {{vdd}})",
             f"v{pin} {pin} 0 pwl(0 {{vdd*held}} {{rising-{data_full / 2:.6e}}} {{vdd*held}} "
             f"{{rising+{data_full / 2:.6e}}} {{vdd}} "
             f"{{again-{setup + data_full / 2:.6e}}} {{vdd}} {{again-{setup - data_full / 2:.6e}}} 0)"]
    for name in cell.inputs:
        if name != pin:
            lines.append(f"v{name} {name} 0 {{vdd*{int(name in path)}}}")
    lines += [instance(cell), f"cload z 0 {LOADS[MIDDLE]}p", ".control"]
    for held in (1, 0):
        stop = again[held] + HALF_PERIOD
        lines += [f"alterparam held={held}", f"alterparam again={again[held]:.6e}",
                  f"alterparam rising={rising[held]:.6e}", "reset",
                  f"tran 2p {stop:.6e} 0 2p", f"meas tran peak{held} max v(z) from={again[held]:.6e} to={stop:.6e}",
                  f"echo peak{held} = $&peak{held}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# the cases in which the falling setup, searched from a settled precharge, let Z rise past 10 % of VDD
# at the block's clock: cell, pin, corner, CLK slew and data slew
CLOCKED_CASES = [("dom_and4_mk_1", "A", "tt_025C_1v80", 1, 0), ("dom_and4_mk_1", "A", "ss_100C_1v60", 1, 0),
                 ("dom_and4_mk_1", "A", "ff_n40C_1v95", 1, 0), ("dom_and4_mk_1", "D", "ss_100C_1v60", 0, 0),
                 ("dom_or16_mk_2", "A0", "ss_100C_1v60", 1, 0), ("dom_a21o_mk_1", "A2", "ss_100C_1v60", 1, 0),
                 ("dom_or8_mk_1", "A7", "ss_100C_1v60", 1, 0)]


def clocked_peaks(cell, corner, setup, clock_slew, data_slew, pin, folder):
    """Z's peak from the second CLK rise as a share of VDD, with the path held (1) and the pin rising late (0)."""
    stdout = batch(folder, "clocked", clocked_setup_deck(cell, corner, setup, clock_slew, data_slew, pin))
    return {held: printed(stdout, f"peak{held}", "the clocked deck") / corner.vdd for held in (1, 0)}


@pytest.mark.parametrize("name, pin, corner_name, row, column", CLOCKED_CASES)
def test_falling_setup_holds_after_a_clocked_evaluation(name, pin, corner_name, row, column, tmp_path):
    # the pin at its published falling setup, after an evaluation that left its stack and foot nodes
    # discharged and the block's 1.5 ns precharge: Z stays below 10 % of VDD
    found = read_cell(built(BUILD / f"cells/{name}/{name}.json"), built(BUILD / f"extracted/{name}.spice"))
    outcome = json.loads(built(BUILD / f"char/{name}/{corner_name}.json").read_text())
    corner = next(entry for entry in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml")
                  if entry.name == corner_name)
    setup = outcome["constraints"][pin]["setup_fall"][row][column] * NANO
    peaks = clocked_peaks(found, corner, setup, CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column], pin, tmp_path)
    assert max(peaks.values()) < 0.1, f"Z peaks at {peaks[1]:.1%} (path held) and {peaks[0]:.1%} (pin rising late)"


def test_the_clocked_deck_sees_the_settled_setup_fail(corner, tmp_path):
    # dom_and4_mk_1's A at -143.7 ps, its falling setup when it was searched from a settled precharge
    name = "dom_and4_mk_1"
    found = read_cell(built(BUILD / f"cells/{name}/{name}.json"), built(BUILD / f"extracted/{name}.spice"))
    peaks = clocked_peaks(found, corner, -143.7 * PICO, CONSTRAINT_SLEWS[1], CONSTRAINT_SLEWS[0], "A", tmp_path)
    assert min(peaks.values()) > 0.3


# the 10 ps time step of every run

@pytest.mark.xfail(reason="listed miss ibkeep-char:step_bias: a constraint searched at the 10 ps step can be up "
                          "to 0.9 ps short of the same search at a 1 ps step", strict=False)
def test_constraints_hold_at_a_1_ps_step(result, cell, corner, tmp_path):
    fine = Bench(cell, corner, tmp_path)
    coarse_transient = fine.transient
    fine.transient = lambda values, stop, probes=("v(clk)", "v(z)", "v(xdut.x)", "i(vpwr)"), step=None, max_step=None: \
        coarse_transient(values, stop, probes, step=1e-12, max_step=1e-12)
    try:
        runs = Runs(fine)
        failed = []
        for kind in CHECKS:
            for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for column, data_slew in enumerate(CONSTRAINT_SLEWS):
                    state = {name: int(name == "A0") for name in cell.inputs}
                    figure, _, _, _ = runs.constraint_figure(kind, "A0", state, clock_slew, data_slew, LOADS[MIDDLE],
                                                             result["switching_point"], result["pulse_widths"]["low"])
                    value = result["constraints"]["A0"][kind][row][column] * NANO
                    if not passed(figure(value)):
                        failed.append(f"{kind} {clock_slew}/{data_slew}")
    finally:
        fine.close()
    assert not failed


# the foot node's charge, which CLK's fall_power holds

def foot_deck(cell, corner, stop, arrive, full):
    """Every input rises in precharge, after an evaluation with every input low (evaluated=1) or with the
    inputs high before it (evaluated=0)."""
    rise, fall = 0.3e-9 + full / 2, 2.5e-9
    lines = [f"* foot energy of {cell.name}", f".lib {model_library()} {corner.process}",
             f".include {cell.netlist.resolve()}", f".temp {corner.temp}", f".param vdd={corner.vdd} evaluated=1",
             "vpwr vpwr 0 {vdd}",
             f"vclk clk 0 pwl(0 0 {rise - full / 2:.6e} 0 {rise + full / 2:.6e} {{vdd*evaluated}} "
             f"{fall - full / 2:.6e} {{vdd*evaluated}} {fall + full / 2:.6e} 0)"]
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 {{vdd*(1-evaluated)}} {rise - full / 2:.6e} {{vdd*(1-evaluated)}} "
                     f"{rise + full / 2:.6e} 0 {arrive - full / 2:.6e} 0 {arrive + full / 2:.6e} {{vdd}})")
    lines += [instance(cell), f"cload z 0 {LOADS[MIDDLE]}p", ".control"]
    for evaluated in (1, 0):
        lines += [f"alterparam evaluated={evaluated}", "reset", f"tran 10p {stop:.6e} 0 10p",
                  f"meas tran charge{evaluated} integ i(vpwr) from={arrive - full / 2:.6e} to={stop:.6e}",
                  f"echo charge{evaluated} $&charge{evaluated}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_foot_energy_against_a_separate_transient(cell, corner, result, tmp_path):
    full = SLEWS[MIDDLE] * 1e-9 / 0.6
    arrive, stop = 3.2e-9, 5.5e-9
    stdout = batch(tmp_path, "foot", foot_deck(cell, corner, stop, arrive, full))
    charges = {}
    for evaluated in (1, 0):
        found = re.findall(rf"(?m)^charge{evaluated} (\S+)\s*$", stdout)
        assert len(found) == 1, stdout[-2000:]
        charges[evaluated] = float(found[0])
    energy = -(charges[1] - charges[0]) * corner.vdd
    # a foot node of a few fF charged by about a volt: several fJ
    assert 2e-15 < energy < 20e-15
    assert energy == pytest.approx(result["foot_energy"] * PICO, rel=0.05)


def test_clk_fall_power_holds_the_foot_energy(result):
    library = (BUILD / f"lib/ibkeep__{TYPICAL}.lib").read_text()
    group = library[library.index(f'cell ("{CELL}")'):]
    clock = group[group.index('pin ("CLK")'):]
    falling = clock[clock.index("fall_power"):]
    values = [float(value) for value in re.search(r'values \("([^"]+)"\)', falling).group(1).split(",")]
    measured = result["pins"]["CLK"]["fall_energy"]
    assert values == pytest.approx([value + result["foot_energy"] for value in measured], abs=1e-6)


# the model library as the deck copies it

def test_copied_library_section_gives_the_same_operating_point(corner, tmp_path):
    body = ["vdd d 0 1.8", "xn z d 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "xp z d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "vdrain vdd 0 1.8", "rload d z 10k",
            ".control", "op", "print v(z) i(vdd)", ".endc", ".end"]
    found = {}
    for name, models in (("lib", [f".lib {model_library()} {corner.process}"]),
                         ("copied", library_section(model_library(), corner.process))):
        stdout = batch(tmp_path, name, "\n".join([f"* {name}", *models, f".temp {corner.temp}", *body]) + "\n")
        found[name] = re.findall(r"(?m)^(v\(z\)|i\(vdd\)) = (\S+)", stdout)
        assert len(found[name]) == 2, stdout[-2000:]
    assert found["lib"] == found["copied"]


def test_clk_high_rest_state_started_in_the_evaluated_state_is_caught(cell, corner, tmp_path):
    # The keeper and inverter latch has two solutions with the PDN off. An operating point started with
    # X low and Z high settles in the evaluated one, which the leakage procedure must refuse. The
    # first layout of this cell landed there from zero too; the one drawn for pin access does not at
    # tt, so the start is planted here.
    bench = Bench(cell, corner, tmp_path)
    planted = bench.operating_point
    bench.operating_point = lambda values, **rest: planted(values | {"start_x": 0.0, "start_z": corner.vdd}, **rest)
    try:
        runs = Runs(bench)
        with pytest.raises(SimulationError, match="operating point puts X at 0"):
            benches.leakage(bench, runs.switching_point())
    finally:
        bench.close()


def test_views_leave_the_generator_folder_alone(cell, tmp_path):
    # ibkeep gen refuses a folder that holds files it did not write, so no view may land in build/cells
    for name, source in ((f"cells/{CELL}/{CELL}.json", BUILD / f"cells/{CELL}/{CELL}.json"),
                         (f"extracted/{CELL}.spice", cell.netlist)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes(source.read_bytes())
    for corner in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml"):
        target = tmp_path / f"char/{CELL}/{corner.name}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(built(BUILD / f"char/{CELL}/{corner.name}.json").read_bytes())

    done = subprocess.run([sys.executable, "-m", "char", CELL, "--reuse", "--build", str(tmp_path)], cwd=REPOSITORY,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / f"cells/{CELL}").iterdir()) == [f"{CELL}.json"]
    assert (tmp_path / f"verilog/{CELL}.v").is_file()
    assert (tmp_path / f"doc/cells/{CELL}.rst").is_file()
    assert len(list((tmp_path / "lib").glob("ibkeep__*.lib"))) == 3
