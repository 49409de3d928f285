"""python3 -m char: characterise cells and write Liberty, Verilog and datasheets."""

import argparse
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from sim.cell import read_cell
from sim.rows import read_rows
from sim.spice import SimulationError, read_corners

from .cost import totals
from .datasheet import datasheet
from .liberty import library
from .results import check_result
from .run import characterise
from .verilog import model

TYPICAL = "tt_025C_1v80"


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m char", description="characterise ibkeep cells")
    parser.add_argument("cells", nargs="+", help="cell names, read from BUILD/cells/NAME and BUILD/extracted")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml", help="corners")
    parser.add_argument("--config", default="signoff/ibkeep.toml",
                        help="sign-off configuration, whose [[spec]] rows give the stated hold, noise and leakage")
    parser.add_argument("--measured", default=None,
                        help="folder of the bench figures, MEASURED/NAME/CORNER.json (default BUILD/benches)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    parser.add_argument("--reuse", action="store_true",
                        help="write the views from BUILD/char/NAME/CORNER.json without simulating")
    return parser.parse_args(arguments)


def rival(cell, cells, results, corners):
    """The conventional-keeper cell of the same function and drive that a modified-keeper datasheet compares
    against, with its results, or None."""
    if cell.keeper != "modified":
        return None
    drive = cell.name.rsplit("_", 1)[-1]
    for other in cells:
        if other.keeper == "conventional" and other.function == cell.function and \
                other.name.rsplit("_", 1)[-1] == drive:
            return other, {corner.name: results[(other.name, corner.name)] for corner in corners}
    return None


def read_results(build, names, corners):
    results = {}
    for name in names:
        for corner in corners:
            path = build / "char" / name / f"{corner.name}.json"
            try:
                results[(name, corner.name)] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise SimulationError(f"{path}: cannot be read: {error}") from None
    return results


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    build = Path(options.build)
    command = "python3 -m char " + " ".join(options.cells)
    started = time.monotonic()
    try:
        corners = read_corners(options.limits)
        if TYPICAL not in [corner.name for corner in corners]:
            raise SimulationError(f"{options.limits}: no corner {TYPICAL} for the Verilog delays")
        paths = [(build / "cells" / name / f"{name}.json", build / "extracted" / f"{name}.spice")
                 for name in options.cells]
        for json_path, netlist in paths:
            for path in (json_path, netlist):
                if not path.is_file():
                    raise SimulationError(f"{path} does not exist")
        cells = [read_cell(*pair) for pair in paths]
        rows = {cell.name: read_rows(options.config, cell.name) for cell in cells}

        if options.reuse:
            results = read_results(build, options.cells, corners)
        else:
            results = characterise([(str(a), str(b)) for a, b in paths], corners, build / "char" / "work",
                                   build / "char", options.jobs,
                                   Path(options.measured) if options.measured else build / "benches")

        for cell in cells:
            for corner in corners:
                check_result(cell, corner.name, results[(cell.name, corner.name)])

        # every view is written to a staging folder first, and moved into place only when all are written
        staging = Path(tempfile.mkdtemp(prefix=".char.", dir=build))
        try:
            written = []
            for corner in corners:
                text = library(corner, cells, [results[(cell.name, corner.name)] for cell in cells], command)
                written.append((staging / f"ibkeep__{corner.name}.lib", build / "lib" / f"ibkeep__{corner.name}.lib",
                                text))
            for cell in cells:
                text = model(cell, results[(cell.name, TYPICAL)], TYPICAL, command)
                written.append((staging / f"{cell.name}.v", build / "verilog" / f"{cell.name}.v", text))
                text = datasheet(cell, {corner.name: results[(cell.name, corner.name)] for corner in corners}, command,
                                 rows[cell.name], rival(cell, cells, results, corners))
                written.append((staging / f"{cell.name}.rst", build / "doc" / "cells" / f"{cell.name}.rst", text))
            for staged, _, text in written:
                staged.write_text(text)
            for staged, target, _ in written:
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(staged, target)
        finally:
            shutil.rmtree(staging, ignore_errors=True)
    except SimulationError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    for (name, corner_name), result in results.items():
        runs, seconds, loads = totals(result)
        print(f"{name} {corner_name}: {runs} runs and {loads} model loads, {seconds:.1f} s of ngspice work")
    if options.reuse:
        print(f"wrote the views of {len(cells)} cells from the stored results")
    else:
        print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
