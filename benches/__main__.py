"""python3 -m benches BENCH CELL: one of signoff's spec benches, run in $SIGNOFF_DIR on $SIGNOFF_NETLIST."""

import argparse
import math
import os
import sys
from pathlib import Path

from sim.bench import Bench, switching_point
from sim.cell import read_cell
from sim.spice import Corner, SimulationError

from . import measure

BENCHES = ("hold", "noise", "leak")


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m benches", description="ibkeep sign-off benches")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("cell")
    parser.add_argument("--build", default="build", help="build folder, holding cells/NAME/NAME.json")
    parser.add_argument("--ngspice", default="ngspice", help="simulator program (default ngspice)")
    return parser.parse_args(arguments)


def setting(name, convert=str, missing="so this is not a run of signoff"):
    """One of signoff's SIGNOFF_ variables; a missing or unreadable one fails."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None or text == "":
        raise SimulationError(f"SIGNOFF_{name} is not set, {missing}")
    try:
        value = convert(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name} is {text!r}, not a {convert.__name__}") from None
    if isinstance(value, float) and not math.isfinite(value):
        raise SimulationError(f"SIGNOFF_{name} is {text!r}, not a finite number")
    return value


def corner():
    return Corner(setting("CORNER"), setting("PROCESS"), setting("VDD", float), setting("TEMP", float))


def figures(bench_name, bench, switching):
    """The figures that the bench prints, as (name, value) pairs, in signoff's units."""
    if bench_name == "hold":
        noise = setting("NOISE", float, "so the hold row gives no at = {noise = ...}")
        found = measure.hold(bench, switching, noise)
        return [("hold_ms", found["hold_s"] * 1e3), ("switching_v", switching), ("x_end_v", found["x_end"]),
                ("x_end_quiet_v", found["x_end_quiet"]), ("noise_v", noise)]
    if bench_name == "noise":
        return [("ung_v", measure.noise(bench, switching)["ung"])]
    worst = measure.worst_leakage(measure.leakage(bench, switching))
    return [("low_nw", worst[0]["nw"]), ("high_nw", worst[1]["nw"])]


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    bench = None
    try:
        folder = Path(setting("DIR"))
        netlist = Path(setting("NETLIST"))
        header = Path(setting("HEADER"))
        json_path = Path(options.build) / "cells" / options.cell / f"{options.cell}.json"
        for path in (json_path, netlist, header):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        cell = read_cell(json_path, netlist)
        bench = Bench(cell, corner(), folder / "bench", header=header, program=options.ngspice)
        x, z = bench.sweep_forced()
        switching = switching_point(x, z, f"{cell.name} output inverter")
        found = figures(options.bench, bench, switching)
    except SimulationError as error:
        print(f"benches: {options.bench} of {options.cell}: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            bench.close()
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
