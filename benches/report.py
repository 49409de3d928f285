"""python3 -m benches.report CELL ...: every bench figure of each cell at every corner, for the views."""

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from sim.bench import Bench, switching_point
from sim.cell import read_cell
from sim.rows import read_rows
from sim.spice import SimulationError, read_corners

from . import measure
from .parallel import run_all


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m benches.report", description="bench figures for the views")
    parser.add_argument("cells", nargs="+", help="cell names, read from BUILD/cells/NAME and BUILD/extracted")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml", help="corners")
    parser.add_argument("--config", default="signoff/ibkeep.toml",
                        help="sign-off configuration, whose hold row gives the noise level on the off inputs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    return parser.parse_args(arguments)


def job(json_path, netlist, corner, folder, noise):
    """Switching point, leakage of every state, the keeper's rest, hold and noise of one cell at one corner."""
    started = time.monotonic()
    cell = read_cell(json_path, netlist)
    if Path(folder).exists():
        shutil.rmtree(folder)
    bench = Bench(cell, corner, Path(folder))
    try:
        bench.kind = "benches"
        x, z = bench.sweep_forced()
        switching = switching_point(x, z, f"{cell.name} output inverter")
        leakage = measure.leakage(bench, switching)
        result = {"cell": cell.name, "corner": corner.name, "switching_point": switching, "leakage": leakage,
                  "keeper": measure.keeper_rest(bench, leakage), "hold": measure.hold(bench, switching, noise),
                  "noise": measure.noise(bench, switching)}
    finally:
        bench.close()
    result["spent"] = bench.spent
    result["seconds"] = time.monotonic() - started
    return result


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    build = Path(options.build)
    try:
        corners = read_corners(options.limits)
        tasks = []
        for name in options.cells:
            json_path, netlist = build / "cells" / name / f"{name}.json", build / "extracted" / f"{name}.spice"
            for path in (json_path, netlist):
                if not path.is_file():
                    raise SimulationError(f"{path} does not exist")
            rows = read_rows(options.config, name)
            noise = rows["hold"].noise if "hold" in rows else measure.NOISE
            for corner in corners:
                tasks.append((json_path, netlist, corner, build / "benches" / "work" / f"{name}.{corner.name}", noise))

        results = run_all(job, tasks, options.jobs, lambda task: f"{task[0].parent.name} at {task[2].name}",
                          "benches")
    except SimulationError as error:
        print(f"benches.report: {error}", file=sys.stderr)
        return 1

    for result in results:
        path = build / "benches" / result["cell"] / f"{result['corner']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
    for result in results:
        runs = sum(runs for kind, (runs, _) in result["spent"].items() if kind != "model loads")
        seconds = sum(seconds for _, seconds in result["spent"].values())
        print(f"{result['cell']} {result['corner']}: {runs} runs, {seconds:.1f} s of ngspice work with model loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
