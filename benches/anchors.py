"""python3 -m benches.anchors: delay, energy, leakage and area of the kit's own OR, AND and AO logic."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sim import waves
from sim.bench import model_lines, ramp
from sim.cell import subckt_ports as read_ports
from sim.spice import Session, SimulationError, printed, pwl, read_corners, read_waves

from .made import made_at

REPOSITORY = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"
LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# bench conditions, the same as the domino sizing bench's
LOAD = 5e-15
SLEW = 100e-12
STEP = 2e-12

# input edge times (50 % points) and the energy window, which covers one input cycle
RISE = 1e-9
GAP = 3e-9
WINDOW_LEAD = 0.1e-9
WINDOW = 2 * GAP
STOP = RISE - WINDOW_LEAD + WINDOW + 0.1e-9

# ngspice's default gmin puts 1 pS across every junction, which at tt is most of a small cell's leakage, so
# leakage is also given with gmin at 1 fS
GMIN = 1e-12
DEVICE_GMIN = 1e-15

# the output must be this close to a rail, as a share of VDD, before the next edge and at the window's end
SETTLED = 0.01

OUTPUT = "x"


# anchors

@dataclass(frozen=True)
class Anchor:
    """Kit cells wired into one circuit. Each instance is (cell, {port: net}), nets in lower case, with the
    anchor's inputs on nets named after them and its output on x."""
    name: str
    instances: tuple
    inputs: tuple
    sides: dict

    def cells(self):
        return sorted({cell for cell, _ in self.instances})


def kit_cell(name):
    return f"{KIT}__{name}"


def or_sides(inputs):
    return {pin: [{other: 0 for other in inputs if other != pin}] for pin in inputs}


def or_tree(name, width):
    """or4_1 cells on the inputs, four at a time, into an or2_1 (two of them) or an or4_1 (four)."""
    inputs = tuple(f"A{index}" for index in range(width))
    leaves = width // 4
    instances = []
    for leaf in range(leaves):
        ports = {port: f"a{4 * leaf + offset}" for offset, port in enumerate("ABCD")}
        instances.append((kit_cell("or4_1"), ports | {"X": f"n{leaf}"}))
    root = {2: "or2_1", 4: "or4_1"}[leaves]
    ports = {port: f"n{leaf}" for leaf, port in enumerate("ABCD"[:leaves])}
    instances.append((kit_cell(root), ports | {"X": OUTPUT}))
    return Anchor(name, tuple(instances), inputs, or_sides(inputs))


def single(name, inputs, sides):
    ports = {pin: pin.lower() for pin in inputs} | {"X": OUTPUT}
    return Anchor(name, ((kit_cell(name), ports),), tuple(inputs), sides)


ANCHORS = (
    or_tree("or8_tree", 8),
    or_tree("or16_tree", 16),
    single("a21o_1", ("A1", "A2", "B1"),
           {"A1": [{"A2": 1, "B1": 0}], "A2": [{"A1": 1, "B1": 0}],
            "B1": [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]}),
    single("and4_1", ("A", "B", "C", "D"),
           {pin: [{other: 1 for other in "ABCD" if other != pin}] for pin in "ABCD"}),
)


def anchor_named(name):
    for anchor in ANCHORS:
        if anchor.name == name:
            return anchor
    raise SimulationError(f"no anchor {name}; the anchors are {', '.join(anchor.name for anchor in ANCHORS)}")


# extraction and area

def extract(cells, folder, config="signoff/ibkeep.toml", program="signoff"):
    """Magic extractions of the kit cells through signoff, into a folder emptied first so no stale netlist
    is read. Returns {cell: (path, ports)}."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [program, "extract", str(config), *cells, "--to", str(folder)]
    try:
        result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise SimulationError(f"{program} cannot be started: {error}") from None
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited with {result.returncode}: "
                              f"{(result.stderr or result.stdout).strip()[-300:]}")
    return {name: (folder / f"{name}.spice", subckt_ports(folder / f"{name}.spice", name)) for name in cells}


def subckt_ports(path, name):
    """Ports of the .subckt line of name, which must have the kit's supply pins."""
    ports = read_ports(path, name)
    lines = Path(path).read_text().splitlines()
    missing = {"VGND", "VNB", "VPB", "VPWR", "X"} - set(ports)
    if missing:
        raise SimulationError(f"{path}: {name} has no {', '.join(sorted(missing))} port")
    if not any(line.split()[:1] == [".ends"] for line in lines):
        raise SimulationError(f"{path}: {name} has no .ends")
    return ports


def lef_sizes(path, cells):
    """{cell: (width, height)} in um from the SIZE lines of the LEF's macros."""
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    sizes = {}
    for name in cells:
        macro = re.search(rf"(?ms)^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text)
        if not macro:
            raise SimulationError(f"{path}: no MACRO {name}")
        size = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1))
        if len(size) != 1:
            raise SimulationError(f"{path}: MACRO {name} has {len(size)} SIZE lines")
        try:
            width, height = float(size[0][0]), float(size[0][1])
        except ValueError:
            raise SimulationError(f"{path}: MACRO {name} has SIZE {' BY '.join(size[0])}") from None
        if not (width > 0 and height > 0):
            raise SimulationError(f"{path}: MACRO {name} has SIZE {width} BY {height}")
        sizes[name] = (width, height)
    return sizes


def area(anchor, sizes):
    return sum(sizes[name][0] * sizes[name][1] for name, _ in anchor.instances)


# deck and runs

def deck(anchor, corner, netlists, models=None):
    """The anchor with a PWL source on every input, VPWR and VPB on one source, and the load on x."""
    lines = [f"* {anchor.name} of {KIT} at {corner.name}",
             *(model_lines(corner) if models is None else models)]
    lines += [f".include {netlists[name][0]}" for name in anchor.cells()]
    lines.append(f"vpwr vpwr 0 {corner.vdd:g}")
    for pin in anchor.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(held(0, corner.vdd))}")
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    for index, (name, ports) in enumerate(anchor.instances):
        ports = supplies | ports
        order = netlists[name][1]
        unknown = set(ports) - set(order)
        if unknown:
            raise SimulationError(f"{name} has no port {', '.join(sorted(unknown))}")
        unwired = [port for port in order if port not in ports]
        if unwired:
            raise SimulationError(f"{name} port {', '.join(unwired)} is not wired in {anchor.name}")
        lines.append(f"x{index} {' '.join(ports[port] for port in order)} {name}")
    lines += [f"cload {OUTPUT} 0 {LOAD:g}", ".end"]
    return "\n".join(lines) + "\n"


def held(level, vdd):
    """A source held at level (0 or 1), with the same five points as a pulse so alter can replace it."""
    return pulse(level, level, vdd)


def pulse(first, second, vdd):
    """From first to second at RISE and back at RISE + GAP, straight ramps with the bench's slew."""
    full = ramp(SLEW)
    return [(0, first * vdd), (RISE - full / 2, first * vdd), (RISE + full / 2, second * vdd),
            (RISE + GAP - full / 2, second * vdd), (RISE + GAP + full / 2, first * vdd)]


def probes(inputs):
    return [f"v({OUTPUT})", "i(vpwr)", *(f"v({pin.lower()})" for pin in inputs),
            *(f"i(v{pin.lower()})" for pin in inputs)]


class Runner:
    """One ngspice session on one deck, in its own folder."""

    def __init__(self, folder, deck_text, inputs, vdd, program="ngspice"):
        self.folder = Path(folder)
        self.inputs = tuple(inputs)
        self.vdd = vdd
        self.session = Session(self.folder, deck_text, program=program)
        self.session.command(["set wr_singlescale", "set wr_vecnames"])

    def sources(self, levels, moving=None):
        """alter commands for every input: the moving one pulses high, the others held at their levels."""
        lines = []
        for pin in self.inputs:
            if pin != moving and pin not in levels:
                raise SimulationError(f"{self.folder}: no level for {pin}")
            points = pulse(0, 1, self.vdd) if pin == moving else held(levels[pin], self.vdd)
            values = " ".join(repr(float(value)) for point in points for value in point)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        return lines

    def cycle(self, pin, levels):
        """One transient with pin rising at RISE and falling GAP later. Returns the waves."""
        names = probes(self.inputs)
        wave_file = self.folder / "wave.txt"
        if wave_file.exists():
            wave_file.unlink()
        self.session.command([*self.sources(levels, pin), f"tran {STEP:g} {STOP:.12g} 0 {STEP:g}",
                              f"wrdata wave.txt {' '.join(names)}", "destroy all"])
        return read_cycle(wave_file, self.inputs)

    def leakage(self, gmin=None):
        """VPWR power in W with every input low, from the operating point, at ngspice's own gmin or the one
        given."""
        probe = "i(vpwr)"
        setting = [] if gmin is None else [f"option gmin={gmin:g}"]
        restore = [] if gmin is None else [f"option gmin={GMIN:g}"]
        text = self.session.command([*self.sources({pin: 0 for pin in self.inputs}), *setting, "op",
                                     f"print {probe}", "destroy all", *restore])
        return -self.vdd * printed(text, probe, f"operating point in {self.folder}")

    def close(self):
        self.session.close()


def read_cycle(path, inputs):
    """The waves of one cycle's transient, which must reach STOP."""
    wave = read_waves(path, probes(inputs))
    if wave["time"][-1] < STOP - 1e-15:
        raise SimulationError(f"{path}: transient ends at {wave['time'][-1]:.4g} s, short of {STOP:.4g} s")
    return wave


# figures

def delays(wave, pin, vdd, what):
    """Input to output 50 % delays (rise, fall) of one cycle. The output must settle before each next edge."""
    time, source, output = wave["time"], wave[f"v({pin.lower()})"], wave[f"v({OUTPUT})"]
    half = vdd / 2
    full = ramp(SLEW)

    start = waves.value_at(time, output, RISE - full / 2, f"{OUTPUT} ({what})")
    if start > SETTLED * vdd:
        raise SimulationError(f"{OUTPUT} ({what}) is at {start:.4g} V before {pin} rises")
    input_rise = waves.crossing(time, source, half, True, 0, f"{pin} ({what})")
    rise = waves.crossing(time, output, half, True, input_rise, f"{OUTPUT} ({what})") - input_rise

    top = waves.value_at(time, output, RISE + GAP - full / 2, f"{OUTPUT} ({what})")
    if top < (1 - SETTLED) * vdd:
        raise SimulationError(f"{OUTPUT} ({what}) reaches only {top:.4g} V before {pin} falls")
    input_fall = waves.crossing(time, source, half, False, input_rise, f"{pin} ({what})")
    fall = waves.crossing(time, output, half, False, input_fall, f"{OUTPUT} ({what})") - input_fall

    end = waves.value_at(time, output, window()[1], f"{OUTPUT} ({what})")
    if end > SETTLED * vdd:
        raise SimulationError(f"{OUTPUT} ({what}) is still at {end:.4g} V at the end of the cycle")
    return rise, fall


def window():
    start = RISE - WINDOW_LEAD
    return start, start + WINDOW


def cycle_energy(wave, inputs, vdd, what="cycle"):
    """Energy drawn from VPWR and delivered by every input source over the window, in J. ngspice gives a
    source's current into its positive node, so a source that delivers power has a negative current."""
    power = [-vdd * current for current in wave["i(vpwr)"]]
    for pin in inputs:
        level, current = wave[f"v({pin.lower()})"], wave[f"i(v{pin.lower()})"]
        power = [total - volts * amps for total, volts, amps in zip(power, level, current)]
    start, stop = window()
    return waves.charge(wave["time"], power, start, stop, f"power ({what})")


def side_label(levels):
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))


def slowest(edges):
    """The edge with the greatest delay. Ties go by input, sense and side levels, so the order of the list
    never matters."""
    if not edges:
        raise SimulationError("no edges to choose from")
    return max(edges, key=lambda edge: (edge["delay_s"], edge["input"], edge["sense"], edge["sides"]))


def span(edges, sense):
    values = [edge["delay_s"] for edge in edges if edge["sense"] == sense]
    if not values:
        raise SimulationError(f"no {sense} edges")
    return min(values), max(values)


def measure(anchor, corner, netlists, folder, program="ngspice"):
    """Every edge, the first input's cycle energy and the leakage of one anchor at one corner."""
    started = time.monotonic()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    runner = Runner(folder, deck(anchor, corner, netlists), anchor.inputs, corner.vdd, program)
    edges, energy = [], None
    try:
        for pin in anchor.inputs:
            for levels in anchor.sides[pin]:
                what = f"{anchor.name} {pin} with {side_label(levels) or 'no side inputs'} at {corner.name}"
                wave = runner.cycle(pin, levels)
                rise, fall = delays(wave, pin, corner.vdd, what)
                for sense, delay in (("rise", rise), ("fall", fall)):
                    edges.append({"input": pin, "sides": side_label(levels), "sense": sense, "delay_s": delay})
                if energy is None:
                    energy = {"input": pin, "sides": side_label(levels), "window_s": list(window()),
                              "energy_j": cycle_energy(wave, anchor.inputs, corner.vdd, what)}
        leakage = runner.leakage()
        device_leakage = runner.leakage(DEVICE_GMIN)
    finally:
        runner.close()
    for value in (leakage, device_leakage):
        if not value > 0:
            raise SimulationError(f"{anchor.name} at {corner.name}: leakage is {value:.4g} W")
    return {"anchor": anchor.name, "corner": corner.name, "edges": edges, "rise_s": span(edges, "rise"),
            "fall_s": span(edges, "fall"), "slowest": slowest(edges), "energy": energy, "leakage_w": leakage,
            "device_leakage_w": device_leakage,
            "seconds": time.monotonic() - started}


# report

def conditions():
    start, stop = window()
    return {"load_f": LOAD, "slew_20_80_s": SLEW, "ramp_s": ramp(SLEW), "step_s": STEP, "input_rise_s": RISE,
            "input_fall_s": RISE + GAP, "energy_window_s": [start, stop], "gmin_s": GMIN,
            "device_gmin_s": DEVICE_GMIN}


def table(corner, results, anchors, areas, command):
    start, stop = window()
    lines = [f"Written by {command}",
             "",
             f"Kit anchors at {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C), measured on "
             f"signoff's Magic extraction of the {KIT} layouts.",
             f"Every input edge is a straight ramp of {SLEW * 1e12:g} ps from 20 to 80 % and the output drives "
             f"{LOAD * 1e15:g} fF.",
             "Delays are 50 % to 50 %, from every input with the other inputs set to let it through.",
             f"Energy is one cycle of the first input (rise at {RISE * 1e9:g} ns, fall {GAP * 1e9:g} ns later), "
             f"drawn from VPWR and the input sources from {start * 1e9:g} to {stop * 1e9:g} ns.",
             f"Leakage is VPWR power with every input low, at ngspice's default gmin of {GMIN * 1e12:g} pS. The "
             f"device column is the same operating point with gmin at {DEVICE_GMIN * 1e15:g} fS, because the "
             "default gmin adds a current across every reverse-biased junction.",
             "Areas are the LEF sizes of the cells.",
             ""]
    header = ["anchor", "area um2", "rise ps", "fall ps", "slowest edge ps", "energy fJ", "leakage pW",
              "device pW"]
    rows = []
    for anchor in anchors:
        result = results[anchor.name]
        worst = result["slowest"]
        edge = f"{worst['input']} {worst['sense']} {worst['delay_s'] * 1e12:.1f}"
        if len(anchor.sides[worst["input"]]) > 1:
            edge += f" ({worst['sides']})"
        rise, fall = result["rise_s"], result["fall_s"]
        rows.append([anchor.name, f"{areas[anchor.name]:.2f}", f"{rise[0] * 1e12:.1f}-{rise[1] * 1e12:.1f}",
                     f"{fall[0] * 1e12:.1f}-{fall[1] * 1e12:.1f}", edge, f"{result['energy']['energy_j'] * 1e15:.2f}",
                     f"{result['leakage_w'] * 1e12:.1f}", f"{result['device_leakage_w'] * 1e12:.1f}"])
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, *rows]:
        cells = [text.ljust(width) if column in (0, 4) else text.rjust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    lines += ["", "The anchors are made of these kit cells:"]
    for anchor in anchors:
        names = [name.removeprefix(f"{KIT}__") for name, _ in anchor.instances]
        lines.append(f"  {anchor.name.ljust(max(len(entry.name) for entry in anchors))}  {', '.join(names)}")
    return "\n".join(lines) + "\n"


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m benches.anchors", description="kit anchor figures")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--config", default="signoff/ibkeep.toml", help="sign-off configuration for the extraction")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml", help="corners")
    parser.add_argument("--reports", default="doc/reports", help="folder of the text reports")
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1), help="parallel ngspice workers")
    parser.add_argument("--anchors", nargs="+", default=[anchor.name for anchor in ANCHORS], help="anchor names")
    return parser.parse_args(arguments)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    options = parse(arguments)
    command = " ".join(["python3 -m benches.anchors", *arguments])
    build = Path(options.build)
    started = time.monotonic()
    try:
        if options.jobs < 1:
            raise SimulationError(f"--jobs {options.jobs} is not a number of workers")
        anchors = [anchor_named(name) for name in options.anchors]
        corners = [corner for corner in read_corners(options.limits) if corner.name in CORNERS]
        missing = set(CORNERS) - {corner.name for corner in corners}
        if missing:
            raise SimulationError(f"{options.limits} has no corner {', '.join(sorted(missing))}")
        cells = sorted({name for anchor in anchors for name in anchor.cells()})
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SimulationError("PDK_ROOT is not set")
        lef = Path(root) / LEF
        sizes = lef_sizes(lef, cells)
        areas = {anchor.name: area(anchor, sizes) for anchor in anchors}
        netlists = extract(cells, build / "anchors" / "extract", options.config)

        results, failures = {}, []
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            futures = [(anchor, corner, pool.submit(measure, anchor, corner, netlists,
                                                    build / "anchors" / "runs" / corner.name / anchor.name))
                       for corner in corners for anchor in anchors]
            for anchor, corner, future in futures:
                try:
                    results.setdefault(corner.name, {})[anchor.name] = future.result()
                except SimulationError as error:
                    failures.append(f"{anchor.name} at {corner.name}: {error}")
        if failures:
            raise SimulationError("anchors failed:\n  " + "\n  ".join(failures))
    except SimulationError as error:
        print(f"benches.anchors: {error}", file=sys.stderr)
        return 1

    figures = {"command": command, "commit": made_at(), "kit": KIT, "lef": str(lef), "conditions": conditions(),
               "cells": {name: {"netlist": str(netlists[name][0]), "ports": netlists[name][1],
                                "width_um": sizes[name][0], "height_um": sizes[name][1]} for name in cells},
               "anchors": {anchor.name: {"instances": [[name, ports] for name, ports in anchor.instances],
                                         "inputs": list(anchor.inputs), "area_um2": areas[anchor.name],
                                         "sides": anchor.sides}
                           for anchor in anchors},
               "corners": {corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                         "anchors": results[corner.name]} for corner in corners}}
    path = build / "anchors" / "anchors.json"
    path.write_text(json.dumps(figures, indent=1) + "\n")
    reports = Path(options.reports)
    reports.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        report = reports / f"anchors_{corner.name}.txt"
        report.write_text(table(corner, results[corner.name], anchors, areas, command))
        print(f"wrote {report}")
    print(f"wrote {path}")
    seconds = sum(result["seconds"] for found in results.values() for result in found.values())
    print(f"{len(corners) * len(anchors)} anchor runs, {seconds:.1f} s of ngspice work, "
          f"{time.monotonic() - started:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
