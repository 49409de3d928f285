"""The cell's output inverter on its own: its devices copied from the extracted netlist into a small deck."""

from pathlib import Path

from .bench import model_lines, switching_point
from .cell import INVERTER_PORTS, inverter_lines
from .spice import Session, SimulationError, printed, read_waves


class Inverter:
    """An ngspice session on the copied inverter, with X driven by vx."""

    def __init__(self, netlist, cell, corner, folder, header=None):
        self.vdd = corner.vdd
        self.folder = Path(folder)
        lines = [f"* output inverter of {cell}", *model_lines(corner, header)]
        lines += [f".subckt inverter {' '.join(INVERTER_PORTS)}", *inverter_lines(netlist, cell), ".ends",
                  ".param level=0", "vpwr vpwr 0 {vdd}", "vx x 0 {level}",
                  "xinverter vpwr 0 vpwr 0 x z inverter", ".end"]
        self.session = Session(self.folder, "\n".join(lines) + "\n")
        self.session.command(["set wr_singlescale", "set wr_vecnames"])

    def current(self, level):
        """Supply current in A with X at level, drawn from VPWR."""
        text = self.session.command([f"alterparam level={level:.9g}", "reset", "op", "print i(vpwr)", "destroy all"])
        return -printed(text, "i(vpwr)", f"inverter in {self.folder}: operating point")

    def switching_point(self, step=0.001):
        self.session.command(["reset", f"dc vx 0 {self.vdd:g} {step:g}", "wrdata sweep.txt v(x) v(z)", "destroy all"])
        table = read_waves(self.folder / "sweep.txt", ["v(x)", "v(z)"], scale="v-sweep")
        return switching_point(table["v(x)"], table["v(z)"], "inverter on its own")

    def close(self):
        self.session.close()
