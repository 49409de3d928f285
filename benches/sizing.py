"""Sizing bench: the extracted cell with its device widths scaled, timed and weighed at each size point."""

import itertools
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from sim import waves
from sim.bench import Bench, model_lines, ramp, switching_point
from sim.cell import CLOCK, OUTPUT
from sim.inverter import Inverter
from sim.spice import Session, SimulationError, printed, pwl, read_waves
from sim.stimulus import NANO

from . import measure

# one clock period, precharge (CLK low) first, and the bench's conditions
PERIOD = 3 * NANO
SLEW = 100e-12
LOAD = 5e-15
INPUT_LEAD = 0.3 * NANO
WINDOW_LEAD = 0.2 * NANO
STEP = 2e-12
SITE = 0.46

# the hold level is read at the slow corner and 125 C with this level on every input
HOLD_TEMP = 125
NOISE = 0.3

# the PDN must pull X this far below the switching point against a keeper held on
WIN_MARGIN = 0.3

# the keeper study's strongest keeper, conventional, W/L 6
STRONGEST_KEEPER = (0.90, 0.15)

ROLES = ("pdn", "foot", "precharge", "keeper_p", "keeper_n", "inverter_p", "inverter_n")

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt))\s+(.*)$")


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    kind: str
    parameters: dict
    role: str = ""
    pin: str = ""

    @property
    def w(self):
        return self.parameters["w"]

    def line(self):
        values = " ".join(f"{key}={value:.6g}" for key, value in self.parameters.items())
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} {values}"


@dataclass
class Netlist:
    """The extracted subckt as header, devices and the rest (wiring capacitance)."""
    cell: str
    header: list
    devices: list
    rest: list
    inputs: list = field(default_factory=list)

    def text(self, devices=None):
        """The subckt with these devices. A node that only wiring capacitance still touches (the modified
        keeper's KEEP once a conventional keeper replaces it) gets a 1 Tohm path to VGND, so DC can solve."""
        devices = self.devices if devices is None else devices
        used = {node for device in devices for node in (device.drain, device.gate, device.source, device.body)}
        used |= set(self.header[-1].split()[2:]) if self.header else set()
        loose = []
        for line in self.rest:
            words = line.split()
            if len(words) >= 4 and words[0].upper().startswith("C"):
                loose += [node for node in words[1:3] if node not in used and node not in loose and node != "0"]
        bleeds = [f"Rbleed_{node} {node} VGND 1e12" for node in loose]
        return "\n".join([*self.header, *(device.line() for device in devices), *bleeds, *self.rest]) + "\n"


def parse_parameters(text, where):
    found = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals:
            raise SimulationError(f"{where}: {word!r} is not key=value")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise SimulationError(f"{where}: {word!r} is not a number") from None
    for needed in ("w", "l"):
        if needed not in found:
            raise SimulationError(f"{where}: no {needed}=")
    return found


def classify(device, inputs):
    """The device's job in a footed domino cell, from its gate and terminals."""
    gate, ends = device.gate, {device.drain.lower(), device.source.lower()}
    nfet = device.kind.startswith("n")
    if nfet and gate in inputs:
        return "pdn"
    if gate == CLOCK and nfet and "vgnd" in ends:
        return "foot"
    if gate == CLOCK and nfet and ends == {"keep", "x"}:
        return "keeper_n"
    if gate == CLOCK and not nfet and ends == {"x", "vpwr"}:
        return "precharge"
    if gate == OUTPUT and not nfet:
        return "keeper_p"
    if gate.lower() == "x":
        return "inverter_n" if nfet else "inverter_p"
    return ""


def read_netlist(path, cell, inputs):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    header, devices, rest, inside, seen = [], [], [], False, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        where = f"{path}:{number}"
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
            header.append(line)
            continue
        if not inside:
            header.append(line)
            continue
        if words and words[0].upper().startswith("X"):
            match = DEVICE.match(line.strip())
            if not match:
                raise SimulationError(f"{where}: device line not read: {line.strip()[:80]}")
            name, drain, gate, source, body, model, kind, parameters = match.groups()
            device = Transistor(name, drain, gate, source, body, model, kind, parse_parameters(parameters, where))
            device.role = classify(device, inputs)
            if not device.role:
                raise SimulationError(f"{where}: {name} (gate {gate}, {drain} to {source}) has no known job")
            device.pin = gate if device.role == "pdn" else ""
            devices.append(device)
            continue
        rest.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    if not seen:
        raise SimulationError(f"{path}: no .subckt {cell}")
    roles = {device.role for device in devices}
    for needed in ("pdn", "foot", "precharge", "keeper_p", "inverter_p", "inverter_n"):
        if needed not in roles:
            raise SimulationError(f"{path}: subckt {cell} has no {needed} device")
    return Netlist(cell, header, devices, rest, list(inputs))


# size points

@dataclass(frozen=True)
class Sizes:
    """Total width of each device in um, with the keeper pfet's length. None keeps the drawn size."""
    pdn: float | None = None
    foot: float | None = None
    precharge: float | None = None
    keeper_p: float | None = None
    keeper_l: float | None = None
    keeper_n: float | None = None
    inverter_p: float | None = None
    inverter_n: float | None = None

    def label(self):
        parts = []
        for key in ("pdn", "foot", "precharge", "keeper_p", "keeper_l", "keeper_n", "inverter_p", "inverter_n"):
            value = getattr(self, key)
            if value is not None:
                parts.append(f"{key}={value:g}")
        return " ".join(parts) or "drawn"


def drawn_sizes(netlist):
    """Total width of each role (each PDN pin apart) as drawn."""
    totals = {}
    for device in netlist.devices:
        key = (device.role, device.pin)
        totals[key] = totals.get(key, 0.0) + device.w
    return totals


# widest finger of one device, as the generator splits them
FINGER = {"nfet_01v8": 0.65, "pfet_01v8_hvt": 1.00}


def scaled(netlist, sizes):
    """The devices with each role's fingers scaled so the role's total is the point's width. A total that
    needs fewer fingers than were drawn keeps only as many as the generator would draw, because a finger
    scaled below the least width has no model. Diffusion areas scale with the width and perimeters grow by
    twice the change, as for a wider contact strip."""
    groups = {}
    for device in netlist.devices:
        groups.setdefault((device.role, device.pin), []).append(device)
    kept = {}
    for key, members in groups.items():
        target = getattr(sizes, key[0])
        count = len(members)
        if target is not None:
            count = min(count, max(1, math.ceil(target / FINGER[members[0].kind] - 1e-9)))
        kept[key] = members[:count]
    devices = []
    for device in netlist.devices:
        key = (device.role, device.pin)
        if device not in kept[key]:
            continue
        target = getattr(sizes, device.role)
        parameters = dict(device.parameters)
        if target is not None:
            factor = target / sum(member.w for member in kept[key])
            old = parameters["w"]
            new = old * factor
            parameters["w"] = new
            for name in ("ad", "as"):
                if name in parameters:
                    parameters[name] *= factor
            for name in ("pd", "ps"):
                if name in parameters and parameters[name] > 0:
                    parameters[name] += 2 * (new - old)
        if device.role == "keeper_p" and sizes.keeper_l is not None:
            parameters["l"] = sizes.keeper_l
        devices.append(replace(device, parameters=parameters))
    return devices


def with_keeper(devices, keeper):
    """The devices with the keeper replaced by a conventional pfet of keeper (W, L) from VPWR to X."""
    width, length = keeper
    kept = [device for device in devices if device.role not in ("keeper_p", "keeper_n")]
    body = next(device.body for device in devices if device.role == "precharge")
    strongest = Transistor("Xstrongest_keeper", "x", OUTPUT, "VPWR", body, "sky130_fd_pr__pfet_01v8_hvt",
                           "pfet_01v8_hvt", {"ad": 0.29 * width, "pd": 2 * (width + 0.29), "as": 0.29 * width,
                                             "ps": 2 * (width + 0.29), "w": width, "l": length},
                           role="keeper_p")
    return kept + [strongest]


def with_keeper_held_on(devices):
    """The keeper pfet's gate taken off Z onto its own node, which the bench ties low."""
    return [replace(device, gate="keeper_gate") if device.role == "keeper_p" else device for device in devices]


# stimulus

def clock_points(cycles, vdd):
    """CLK low for the first half of each period and high for the second, edges with the bench's slew."""
    full = ramp(SLEW)
    points = [(0, 0)]
    for cycle in range(cycles):
        rise = cycle * PERIOD + PERIOD / 2
        fall = (cycle + 1) * PERIOD
        points += [(rise - full / 2, 0), (rise + full / 2, vdd), (fall - full / 2, vdd), (fall + full / 2, 0)]
    return points


def input_points(pin, paths, vdd):
    """Path k's pins rise in the precharge of cycle 2k + 1 and fall in the precharge of cycle 2k + 2."""
    full = ramp(SLEW)
    points = [(0, 0)]
    for index, path in enumerate(paths):
        if pin not in path:
            continue
        rise = (2 * index + 1) * PERIOD + INPUT_LEAD
        fall = (2 * index + 2) * PERIOD + INPUT_LEAD
        points += [(rise - full / 2, 0), (rise + full / 2, vdd), (fall - full / 2, vdd), (fall + full / 2, 0)]
    return points


def transient_deck(netlist, devices, ports, corner, paths):
    vdd = corner.vdd
    cycles = 2 * len(paths) + 1
    lines = [f"* sizing bench for {netlist.cell} at {corner.name}", *model_lines(corner),
             netlist.text(devices), "vpwr vpwr 0 {vdd}", f"vclk clk 0 {pwl(clock_points(cycles, vdd))}"]
    for pin in netlist.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(input_points(pin, paths, vdd))}")
    connections = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", CLOCK: "clk", OUTPUT: "z"}
    connections |= {pin: pin.lower() for pin in netlist.inputs}
    lines += [f"xdut {' '.join(connections[port] for port in ports)} {netlist.cell}", f"cload z 0 {LOAD:g}",
              ".end"]
    return "\n".join(lines) + "\n", cycles


def dc_deck(netlist, devices, ports, corner, levels, clock_level, temp=None):
    """CLK and the inputs held, X started at VDD, the keeper's own gate node tied low."""
    vdd = corner.vdd
    lines = [f"* sizing bench DC for {netlist.cell} at {corner.name}", *model_lines(corner)]
    if temp is not None:
        lines = [line for line in lines if not line.startswith(".temp")] + [f".temp {temp}"]
    lines += [netlist.text(devices), "vpwr vpwr 0 {vdd}", f"vclk clk 0 {clock_level * vdd:.6g}"]
    for pin in netlist.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {levels[pin]:.6g}")
    connections = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", CLOCK: "clk", OUTPUT: "z"}
    connections |= {pin: pin.lower() for pin in netlist.inputs}
    lines += [f"xdut {' '.join(connections[port] for port in ports)} {netlist.cell}", "vkeeper xdut.keeper_gate 0 0",
              f"cload z 0 {LOAD:g}", ".nodeset v(xdut.x)={vdd} v(z)=0", ".end"]
    return "\n".join(lines) + "\n"


# measurements

@dataclass
class PathFigures:
    path: tuple
    delay: float
    precharge: float
    energy: float


def path_figures(wave, paths, vdd):
    """CLK to Z rise in each path's discharging cycle, CLK fall to Z fall after it, and the energy of the
    input cycle from the precharge before it to the same point two periods on."""
    time, clk, z = wave["time"], wave["v(clk)"], wave["v(z)"]
    power = [vdd * -current for current in wave["i(vpwr)"]]
    for name, values in wave.items():
        if name.startswith("i(v") and name != "i(vpwr)":
            source = "v(" + name[3:]
            power = [total - level * current for total, level, current in zip(power, wave[source], values)]
    found = []
    half = vdd / 2
    for index, path in enumerate(paths):
        cycle = 2 * index + 1
        rise = cycle * PERIOD + PERIOD / 2
        fall = (cycle + 1) * PERIOD
        what = f"path {'&'.join(path)}"
        clock_rise = waves.crossing(time, clk, half, True, rise - PERIOD / 4, f"CLK ({what})")
        z_rise = waves.crossing(time, z, half, True, clock_rise, f"Z ({what})")
        if z_rise > fall:
            raise SimulationError(f"Z does not rise before CLK falls ({what})")
        clock_fall = waves.crossing(time, clk, half, False, fall - PERIOD / 4, f"CLK ({what})")
        z_fall = waves.crossing(time, z, half, False, clock_fall, f"Z ({what})")
        if z_fall > fall + PERIOD / 2:
            raise SimulationError(f"Z does not fall before CLK rises again ({what})")
        start = cycle * PERIOD + WINDOW_LEAD
        energy = waves.charge(time, power, start, start + 2 * PERIOD, f"power ({what})")
        found.append(PathFigures(path, z_rise - clock_rise, z_fall - clock_fall, energy))
    return found


def slowest(figures, key):
    """The figure with the greatest key; the first one wins a tie."""
    worst = None
    for figure in figures:
        if worst is None or key(figure) > key(worst):
            worst = figure
    if worst is None:
        raise SimulationError("no figures to choose from")
    return worst


def operating_point(session, probes):
    text = session.command(["op", f"print {' '.join(probes)}", "destroy all"])
    return {probe: printed(text, probe, f"operating point in {session.folder}") for probe in probes}


@dataclass
class Point:
    sizes: Sizes
    figures: dict


class Sizer:
    """Runs the bench on one cell's extracted netlist in its own folder."""

    def __init__(self, cell, netlist, corners, folder):
        self.cell = cell
        self.netlist = netlist
        self.ports = cell.ports
        self.paths = cell.paths
        self.corners = {corner.process: corner for corner in corners}
        self.folder = Path(folder)
        for process in ("tt", "ss"):
            if process not in self.corners:
                raise SimulationError(f"no {process} corner among {', '.join(self.corners)}")

    def session(self, name, deck):
        return Session(self.folder / name, deck)

    def timing(self, devices, corner, name):
        deck, cycles = transient_deck(self.netlist, devices, self.ports, corner, self.paths)
        session = self.session(name, deck)
        probes = ["v(clk)", "v(z)", "i(vpwr)", "i(vclk)"] + [f"v({pin.lower()})" for pin in self.netlist.inputs] \
            + [f"i(v{pin.lower()})" for pin in self.netlist.inputs]
        try:
            session.command(["set wr_singlescale", "set wr_vecnames",
                             f"tran {STEP:g} {cycles * PERIOD + INPUT_LEAD:.12g} 0 {STEP:g}",
                             f"wrdata wave.txt {' '.join(probes)}", "destroy all"])
        finally:
            session.close()
        return path_figures(read_waves(self.folder / name / "wave.txt", probes), self.paths, corner.vdd)

    def level(self, devices, corner, name, levels, clock_level, temp=None):
        session = self.session(name, dc_deck(self.netlist, devices, self.ports, corner, levels, clock_level, temp))
        try:
            return operating_point(session, ["v(xdut.x)", "i(vpwr)"])
        finally:
            session.close()

    def written(self, devices, name):
        path = self.folder / name / "scaled.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.netlist.text(devices))
        return path

    def switching_point(self, devices, corner, name):
        inverter = Inverter(self.written(devices, name), self.netlist.cell, corner, self.folder / name)
        try:
            return inverter.switching_point()
        finally:
            inverter.close()

    def bench(self, devices, corner, name):
        """The benches' own deck on the scaled netlist, for leakage and hold as the spec rows measure them."""
        cell = replace(self.cell, netlist=self.written(devices, name))
        return Bench(cell, corner, self.folder / name / "bench")

    def measure(self, sizes, strongest=False):
        devices = scaled(self.netlist, sizes)
        tt, ss = self.corners["tt"], self.corners["ss"]
        figures = {}

        # delay, precharge and energy
        for corner in (tt, ss):
            found = self.timing(devices, corner, f"timing_{corner.process}")
            worst = slowest(found, lambda figure: figure.delay)
            figures[f"delay_{corner.process}"] = worst.delay
            figures[f"delay_path_{corner.process}"] = "&".join(worst.path)
            figures[f"precharge_{corner.process}"] = slowest(found, lambda figure: figure.precharge).precharge
            figures[f"energy_{corner.process}"] = slowest(found, lambda figure: figure.energy).energy

        # worst leakage at each CLK level, as the leak rows take it
        bench = self.bench(devices, tt, "leak")
        try:
            switching = switching_point(*bench.sweep_forced())
            worst = measure.worst_leakage(measure.leakage(bench, switching))
        finally:
            bench.close()
        for clock_level in (0, 1):
            figures[f"leakage_clk{clock_level}"] = worst[clock_level]["nw"] * 1e-9

        # hold at the slow corner and 125 C, as the hot hold row takes it
        bench = self.bench(devices, replace(ss, temp=HOLD_TEMP), "hold")
        try:
            switching = switching_point(*bench.sweep_forced())
            hold = measure.hold(bench, switching, NOISE)
        finally:
            bench.close()
        figures["switching_hot"] = switching
        figures["hold_hot"] = hold["hold_s"]
        figures["x_hold_hot"] = hold["x_end"]

        figures |= self.win(devices, strongest)
        return Point(sizes, figures)

    def win(self, devices, strongest=False):
        """X at ss with the weakest PDN path on against the keeper held on, beside the switching point."""
        ss = self.corners["ss"]
        figures = {"switching_ss": self.switching_point(devices, ss, "switching_ss")}
        keepers = [("own", with_keeper_held_on(devices))]
        if strongest:
            keepers.append(("strongest", with_keeper_held_on(with_keeper(devices, STRONGEST_KEEPER))))
        for label, held in keepers:
            levels = []
            for index, path in enumerate(self.paths):
                state = {pin: ss.vdd if pin in path else 0.0 for pin in self.netlist.inputs}
                levels.append((self.level(held, ss, f"win_{label}_{index}", state, 1)["v(xdut.x)"], path))
            level, path = slowest(levels, lambda entry: entry[0])
            figures[f"x_win_{label}"] = level
            figures[f"x_win_{label}_path"] = "&".join(path)
        return figures


def win_margin(figures, label):
    """Switching point less X with the weakest path on against the keeper; at least WIN_MARGIN passes."""
    return figures["switching_ss"] - figures[f"x_win_{label}"]


def win_problems(figures, labels):
    """One line for each keeper against which the PDN wins by less than WIN_MARGIN."""
    problems = []
    for label in labels:
        if f"x_win_{label}" not in figures or "switching_ss" not in figures:
            raise SimulationError(f"no DC level against the {label} keeper")
        margin = win_margin(figures, label)
        if not margin >= WIN_MARGIN:
            problems.append(f"against the {label} keeper X settles at {figures[f'x_win_{label}']:.3f} V with "
                            f"{figures[f'x_win_{label}_path']} on, {margin:.3f} V below the switching point "
                            f"{figures['switching_ss']:.3f} V, short of {WIN_MARGIN} V")
    return problems


# size points in the spec and the drawn width

SPEC_SIZES = {"pdn": "pdn", "foot": "foot", "precharge": "precharge", "inverter": ("inverter_p", "inverter_n")}


def spec_with(spec_text, sizes, name):
    """The spec with the point's sizes in its size lines and the cell renamed."""
    lines = []
    for line in spec_text.splitlines():
        words = line.split()
        if words[:1] == ["cell"]:
            line = f"cell      {name}"
        elif words[:1] == ["size"] and len(words) >= 3:
            what = words[1]
            if what in ("pdn", "foot", "precharge") and getattr(sizes, what) is not None:
                line = f"size {what} {getattr(sizes, what):.3f}"
            elif what == "inverter" and len(words) == 4:
                wp = words[2] if sizes.inverter_p is None else f"{sizes.inverter_p:.3f}"
                wn = words[3] if sizes.inverter_n is None else f"{sizes.inverter_n:.3f}"
                line = f"size inverter {wp} {wn}"
            elif what == "keeper":
                first = words[2].split("/")
                width = first[0] if sizes.keeper_p is None else f"{sizes.keeper_p:.3f}"
                length = (first[1] if len(first) > 1 else "0.15") if sizes.keeper_l is None else f"{sizes.keeper_l:.3f}"
                rest = words[3:]
                if rest and sizes.keeper_n is not None:
                    second = rest[0].split("/")
                    rest = [f"{sizes.keeper_n:.3f}/{second[1] if len(second) > 1 else '0.15'}"]
                line = " ".join(["size keeper", f"{width}/{length}", *rest])
        lines.append(line)
    return "\n".join(lines) + "\n"


DRAWN = re.compile(r": (\d+) sites, ")


def sites(program, spec_text, folder):
    """Width in sites that ibkeep gen draws for the spec, or None when it refuses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spec = folder / "point.spec"
    spec.write_text(spec_text)
    try:
        result = subprocess.run([str(program), "gen", str(spec), "-o", str(folder / "views")], capture_output=True,
                                text=True)
    except OSError as error:
        raise SimulationError(f"{program} cannot be started: {error}") from None
    if result.returncode == 1:
        return None
    if result.returncode != 0:
        raise SimulationError(f"{spec}: ibkeep gen exited with {result.returncode}: {result.stderr.strip()[:200]}")
    match = DRAWN.search(result.stdout)
    if not match:
        raise SimulationError(f"{spec}: ibkeep gen printed no width: {result.stdout.strip()[:200]}")
    return int(match.group(1))


# points file

def read_points(path):
    """Every size point of the file's [[grid]] tables, each the product of its lists, in order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    unknown = set(table) - {"strongest", "grid"}
    if unknown:
        raise SimulationError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    strongest = table.get("strongest", False)
    if not isinstance(strongest, bool):
        raise SimulationError(f"{path}: strongest must be true or false")
    grids = table.get("grid", [])
    if not isinstance(grids, list) or not grids:
        raise SimulationError(f"{path}: no [[grid]] tables")
    fields = Sizes.__dataclass_fields__
    points = []
    for number, grid in enumerate(grids, start=1):
        if not isinstance(grid, dict):
            raise SimulationError(f"{path}: grid {number} is not a table")
        for key, values in grid.items():
            if key not in fields:
                raise SimulationError(f"{path}: grid {number}: unknown size {key}")
            if not isinstance(values, list) or not values or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) and 0.1 <= value <= 20
                    for value in values):
                raise SimulationError(f"{path}: grid {number}: {key} must be a list of widths from 0.1 to 20 um")
        keys = list(grid)
        for values in itertools.product(*(grid[key] for key in keys)):
            point = Sizes(**{key: float(value) for key, value in zip(keys, values)})
            if point not in points:
                points.append(point)
    return points, strongest
