"""The characterisation testbench: one deck per cell and corner, driven by parameters."""

import re
from pathlib import Path

from .waves import SLEW_LOWER, SLEW_UPPER
from .cell import CLOCK, OUTPUT
from .spice import Session, SimulationError, model_library, read_waves

STEP = 10e-12
FAR = 1.0

RAMP_PER_SLEW = 1 / (SLEW_UPPER - SLEW_LOWER)



def ramp(slew):
    """Full-swing duration of a straight ramp with this 20 to 80 % slew."""
    return slew * RAMP_PER_SLEW


def model_lines(corner, header=None):
    """Models, temperature and vdd of the corner, or signoff's header, which gives all three."""
    if header is None:
        return [f".lib {model_library()} {corner.process}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return [f".include {Path(header).resolve()}"]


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
        self.session = Session(folder, self.deck(nodeset), program=program)
        self.session.command(["set wr_singlescale", "set wr_vecnames"])
        self.values = {}

    def deck(self, nodeset):
        cell, corner = self.cell, self.corner
        clock = {"c0": 0, "t1": 1e-9, "r1": 1e-11, "c1": 0, "t2": 2e-9, "r2": 1e-11, "c2": 0, "t3": 3e-9,
                 "r3": 1e-11, "c3": 0}
        lines = [f"* {cell.name} at {corner.name}, characterisation bench", *model_lines(corner, self.header)]
        lines += [f".include {cell.netlist.resolve()}",
                  ".param load=1f force=0 forced=0 start_x={vdd} start_z=0",
                  ".param " + " ".join(f"clk_{key}={value:g}" for key, value in clock.items())]
        lines.append("vclk clk 0 pwl(0 {clk_c0*vdd} {clk_t1} {clk_c0*vdd} {clk_t1+clk_r1} {clk_c1*vdd} "
                     "{clk_t2} {clk_c1*vdd} {clk_t2+clk_r2} {clk_c2*vdd} {clk_t3} {clk_c2*vdd} "
                     "{clk_t3+clk_r3} {clk_c3*vdd})")
        for pin in cell.inputs:
            name = node(pin)
            lines.append(f".param {name}_v0=0 {name}_v1=0 {name}_v2=0 {name}_t=1n {name}_r=10p "
                         f"{name}_t2={FAR:g} {name}_r2=10p")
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

    def set(self, values):
        """Parameters for the next run. Unnamed inputs are held low."""
        merged = {f"clk_{key}": 0 for key in ("c0", "c1", "c2", "c3")} | {"force": 0, "forced": 0,
                                                                       "start_x": self.vdd, "start_z": 0}
        for pin in self.cell.inputs:
            merged |= {f"{node(pin)}_v0": 0, f"{node(pin)}_v1": 0, f"{node(pin)}_v2": 0, f"{node(pin)}_t": 1e-9,
                       f"{node(pin)}_r": 1e-11, f"{node(pin)}_t2": FAR, f"{node(pin)}_r2": 1e-11}
        merged |= values
        lines = [f"alterparam {key}={value:.9g}" for key, value in merged.items() if self.values.get(key) != value]
        self.values |= merged
        return lines

    def transient(self, values, stop, probes=("v(clk)", "v(z)", "v(xdut.x)", "i(vpwr)"), step=STEP, max_step=STEP):
        """A transient to stop. A max_step of None leaves the step to ngspice, for long windows where nothing
        switches."""
        self.runs += 1
        limit = "" if max_step is None else f" 0 {max_step:g}"
        lines = self.set(values) + ["reset", f"tran {step:g} {stop:.12g}{limit}",
                                    f"wrdata wave.txt {' '.join(probes)}", "destroy all"]
        self.session.command(lines)
        result = read_waves(self.folder / "wave.txt", list(probes))
        if result["time"][-1] < stop - 1e-15:
            raise SimulationError(f"{self.cell.name} at {self.corner.name}: transient ends at "
                                  f"{result['time'][-1]:.4g} s, short of {stop:.4g} s")
        return result

    def operating_point(self, values, probes=("v(xdut.x)", "v(z)", "i(vpwr)")):
        self.runs += 1
        lines = self.set(values) + ["reset", "op", f"print {' '.join(probes)}", "destroy all"]
        text = self.session.command(lines)
        found = {}
        for probe in probes:
            matches = re.findall(rf"(?m)^{re.escape(probe)} = (\S+)\s*$", text)
            if len(matches) != 1:
                raise SimulationError(f"{self.cell.name} at {self.corner.name}: operating point printed "
                                      f"{len(matches)} values for {probe}")
            try:
                found[probe] = float(matches[0])
            except ValueError:
                raise SimulationError(f"{self.cell.name} at {self.corner.name}: {probe} = {matches[0]!r}") from None
        return found

    def sweep_forced(self, step=0.002):
        """DC sweep of X through the switch with CLK low, returning (x, z) samples."""
        self.runs += 1
        lines = self.set({"force": 1}) + [
            "reset", f"dc vxforce 0 {self.vdd:g} {step:g}", "wrdata sweep.txt v(xdut.x) v(z)", "destroy all"]
        self.session.command(lines)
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
