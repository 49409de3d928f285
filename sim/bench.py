"""The characterisation testbench: one deck per cell and corner, driven by parameters."""

import time
from pathlib import Path

from .waves import SLEW_LOWER, SLEW_UPPER
from .cell import CLOCK, OUTPUT
from .spice import Session, SimulationError, model_library, printed, read_waves

STEP = 10e-12
FAR = 1.0

# parameters that only a reset of the circuit puts into effect
RESET_PARAMETERS = ("force", "forced", "start_x", "start_z")
# parameters that keep their last value when a run does not name them
CARRIED = ("load", "clk_t1", "clk_r1", "clk_t2", "clk_r2", "clk_t3", "clk_r3")

RAMP_PER_SLEW = 1 / (SLEW_UPPER - SLEW_LOWER)



def ramp(slew):
    """Full-swing duration of a straight ramp with this 20 to 80 % slew."""
    return slew * RAMP_PER_SLEW


def model_lines(corner, header=None):
    """Models, temperature and vdd of the corner, or signoff's header, which gives all three."""
    if header is None:
        return [*library_section(model_library(), corner.process), f".temp {corner.temp}",
                f".param vdd={corner.vdd}"]
    return [f".include {Path(header).resolve()}"]


def library_section(library, section):
    """The lines of one .lib section of the kit's model library, with its includes made absolute.

    ngspice takes about 7 s to load a corner through .lib, and 0.3 s to load the same files named one by
    one, so the section is copied into the deck instead. Only .param and .include lines are expected there.
    """
    library = Path(library)
    try:
        lines = library.read_text().splitlines()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{library}: cannot be read: {error}") from None
    found, inside = [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            if inside or found:
                raise SimulationError(f"{library}:{number}: section {section} begins twice")
            inside = True
            found.append(f"* {library} section {section}")
            continue
        if not inside:
            continue
        if keyword == ".endl":
            inside = False
            continue
        if keyword.startswith("*"):
            continue
        if keyword == ".param":
            found.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise SimulationError(f"{library}:{number}: {path} does not exist")
            found.append(f".include {path}")
        else:
            raise SimulationError(f"{library}:{number}: {words[0]} in section {section} is not expanded")
    if inside:
        raise SimulationError(f"{library}: section {section} has no .endl")
    if not found:
        raise SimulationError(f"{library}: no section {section}")
    return found


def node(pin):
    return pin.lower()


class Bench:
    """The extracted cell with a source on every input, a load on Z and a switch that can force X."""

    def __init__(self, cell, corner, folder, nodeset=True, program="ngspice", header=None):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = folder
        self.header = header
        self.runs = 0
        # runs and ngspice seconds by kind of work, which the characteriser's cost report adds up
        self.kind = "main job"
        self.defaults = self.initial()
        self.session = Session(folder, self.deck(nodeset), program=program)
        self.spent = {"model loads": [1, self.session.load_seconds]}
        self.session.command(["set wr_singlescale", "set wr_vecnames"])
        # the parameters as the runs have set them, those ngspice holds, and the sources it holds
        self.state = dict(self.defaults)
        self.values = dict(self.defaults)
        self.held = self.sources(self.state)

    def initial(self):
        """The deck's parameters."""
        found = {"load": 1e-15, "force": 0, "forced": 0, "start_x": self.vdd, "start_z": 0}
        found |= {"clk_c0": 0, "clk_t1": 1e-9, "clk_r1": 1e-11, "clk_c1": 0, "clk_t2": 2e-9, "clk_r2": 1e-11,
                  "clk_c2": 0, "clk_t3": 3e-9, "clk_r3": 1e-11, "clk_c3": 0}
        for pin in self.cell.inputs:
            name = node(pin)
            found |= {f"{name}_v0": 0, f"{name}_v1": 0, f"{name}_v2": 0, f"{name}_t": 1e-9, f"{name}_r": 1e-11,
                      f"{name}_t2": FAR, f"{name}_r2": 1e-11}
        return found

    def deck(self, nodeset):
        cell, corner = self.cell, self.corner
        lines = [f"* {cell.name} at {corner.name}, characterisation bench", *model_lines(corner, self.header)]
        lines += [f".include {cell.netlist.resolve()}",
                  ".param " + " ".join(f"{key}={value:.9g}" for key, value in self.defaults.items())]
        lines.append("vclk clk 0 pwl(0 {clk_c0*vdd} {clk_t1} {clk_c0*vdd} {clk_t1+clk_r1} {clk_c1*vdd} "
                     "{clk_t2} {clk_c1*vdd} {clk_t2+clk_r2} {clk_c2*vdd} {clk_t3} {clk_c2*vdd} "
                     "{clk_t3+clk_r3} {clk_c3*vdd})")
        for pin in cell.inputs:
            name = node(pin)
            lines.append(f"v{name} {name} 0 pwl(0 {{{name}_v0*vdd}} {{{name}_t}} {{{name}_v0*vdd}} "
                         f"{{{name}_t+{name}_r}} {{{name}_v1*vdd}} {{{name}_t2}} {{{name}_v1*vdd}} "
                         f"{{{name}_t2+{name}_r2}} {{{name}_v2*vdd}})")

        connections = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", CLOCK: "clk", OUTPUT: "z"}
        connections |= {pin: node(pin) for pin in cell.inputs}
        lines += ["vpwr vpwr 0 {vdd}",
                  f"xdut {' '.join(connections[port] for port in cell.ports)} {cell.name}",
                  "cload z 0 {load}",
                  # X is forced only to find the inverter's switching point; off, the switch is 1e15 ohm
                  "sforce xdut.x xforce force 0 forcing",
                  "vforce force 0 {force}",
                  "vxforce xforce 0 {forced}",
                  ".model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
        if nodeset:
            lines.append(".nodeset v(xdut.x)={start_x} v(z)={start_z}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    # runs

    def merged(self, values):
        """Every parameter of the next run. The load and CLK's edge times carry over from the last run, and
        unnamed inputs are held low."""
        return {key: value for key, value in self.defaults.items() if key not in CARRIED} | values

    def sources(self, state):
        """The PWL points of every source and the load's value, as the deck's expressions give them."""
        vdd = self.vdd
        found = {"vclk": [0, state["clk_c0"] * vdd]}
        for number in (1, 2, 3):
            found["vclk"] += [state[f"clk_t{number}"], state[f"clk_c{number - 1}"] * vdd,
                              state[f"clk_t{number}"] + state[f"clk_r{number}"], state[f"clk_c{number}"] * vdd]
        for pin in self.cell.inputs:
            name = node(pin)
            found[f"v{name}"] = [0, state[f"{name}_v0"] * vdd, state[f"{name}_t"], state[f"{name}_v0"] * vdd,
                                 state[f"{name}_t"] + state[f"{name}_r"], state[f"{name}_v1"] * vdd,
                                 state[f"{name}_t2"], state[f"{name}_v1"] * vdd,
                                 state[f"{name}_t2"] + state[f"{name}_r2"], state[f"{name}_v2"] * vdd]
        found["cload"] = state["load"]
        return found

    def set(self, values):
        """Commands that set up the next run, and the same run for replay.sp as every parameter and a reset.

        A reset costs about a third of a short transient, so when only the sources and the load change they
        are altered in place. The switch and the nodeset take parameters, which need the reset.
        """
        self.state |= self.merged(values)
        whole = [f"alterparam {key}={value:.9g}" for key, value in self.state.items()] + ["reset"]
        wanted = self.sources(self.state)
        if any(self.state[key] != self.values[key] for key in RESET_PARAMETERS):
            lines = [f"alterparam {key}={value:.9g}" for key, value in self.state.items()
                     if self.values[key] != value] + ["reset"]
            self.values = dict(self.state)
        else:
            lines = []
            for name, points in wanted.items():
                if self.held[name] == points:
                    continue
                if name == "cload":
                    lines.append(f"alter cload c = {points!r}")
                else:
                    lines.append(f"alter @{name}[pwl] = [ {' '.join(repr(float(value)) for value in points)} ]")
        self.held = wanted
        return lines, whole

    def run(self, values, commands):
        """One run: the parameters, then the commands. Returns what ngspice printed."""
        self.runs += 1
        started = time.monotonic()
        changed, whole = self.set(values)
        try:
            return self.session.command(changed + commands, replay=whole + commands)
        finally:
            spent = self.spent.setdefault(self.kind, [0, 0.0])
            spent[0] += 1
            spent[1] += time.monotonic() - started

    def transient(self, values, stop, probes=("v(clk)", "v(z)", "v(xdut.x)", "i(vpwr)"), step=STEP, max_step=STEP):
        """A transient to stop. A max_step of None leaves the step to ngspice, for long windows where nothing
        switches."""
        limit = "" if max_step is None else f" 0 {max_step:g}"
        self.run(values, [f"tran {step:g} {stop:.12g}{limit}", f"wrdata wave.txt {' '.join(probes)}", "destroy all"])
        result = read_waves(self.folder / "wave.txt", list(probes))
        if result["time"][-1] < stop - 1e-15:
            raise SimulationError(f"{self.cell.name} at {self.corner.name}: transient ends at "
                                  f"{result['time'][-1]:.4g} s, short of {stop:.4g} s")
        return result

    def operating_point(self, values, probes=("v(xdut.x)", "v(z)", "i(vpwr)")):
        text = self.run(values, ["op", f"print {' '.join(probes)}", "destroy all"])
        what = f"{self.cell.name} at {self.corner.name}: operating point"
        return {probe: printed(text, probe, what) for probe in probes}

    def sweep_forced(self, step=0.002):
        """DC sweep of X through the switch with CLK low, returning (x, z) samples."""
        self.run({"force": 1}, [f"dc vxforce 0 {self.vdd:g} {step:g}", "wrdata sweep.txt v(xdut.x) v(z)", "destroy all"])
        table = read_waves(self.folder / "sweep.txt", ["v(xdut.x)", "v(z)"], scale="v-sweep")
        return table["v(xdut.x)"], table["v(z)"]

    def close(self):
        self.session.close()


def switching_point(x, z, what="inverter"):
    """X at which the inverter's output equals its input, by interpolation on a sweep of rising X."""
    for index in range(1, len(x)):
        before = z[index - 1] - x[index - 1]
        after = z[index] - x[index]
        if before > 0 >= after:
            fraction = before / (before - after)
            return x[index - 1] + fraction * (x[index] - x[index - 1])
    raise SimulationError(f"{what}: output never falls through its input over the sweep")
