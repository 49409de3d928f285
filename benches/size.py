"""python3 -m benches.size CELL: the sizing bench over the cell's size points, with each point's drawn width."""

import argparse
import json
import os
import shutil
import sys
from dataclasses import asdict
from pathlib import Path

from sim.cell import read_cell
from sim.spice import SimulationError, read_corners

from . import sizing
from .made import made_at
from .parallel import run_all


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m benches.size", description="sizing bench of one cell")
    parser.add_argument("cell", help="cell name, read from BUILD/cells/NAME, BUILD/extracted and cells/NAME")
    parser.add_argument("--points", help="size points (default cells/NAME/sizing.toml)")
    parser.add_argument("--drawn", action="store_true", help="measure the drawn sizes only")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml", help="corners")
    parser.add_argument("--ibkeep", default="build/cmake/ibkeep", help="the generator, for each point's width")
    parser.add_argument("--report", help="text report to write (default BUILD/sizing/NAME.txt)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel workers")
    return parser.parse_args(arguments)


def job(json_path, netlist_path, corners, folder, sizes, strongest, program, spec_text):
    if Path(folder).exists():
        shutil.rmtree(folder)
    cell = read_cell(json_path, netlist_path)
    cell_name = cell.name
    netlist = sizing.read_netlist(netlist_path, cell.name, cell.inputs)
    point = sizing.Sizer(cell, netlist, corners, folder).measure(sizes, strongest)
    if program is not None:
        point.figures["sites"] = sizing.sites(program, sizing.spec_with(spec_text, sizes, f"{cell_name}_point"),
                                              Path(folder) / "draw")
    else:
        point.figures["sites"] = round(cell.width_um / sizing.SITE)
    return point


COLUMNS = [("delay_tt", "CLK-Z tt", 1e12, "ps"), ("delay_ss", "CLK-Z ss", 1e12, "ps"),
           ("precharge_tt", "pre tt", 1e12, "ps"), ("precharge_ss", "pre ss", 1e12, "ps"),
           ("energy_tt", "E tt", 1e15, "fJ"),
           ("leakage_clk0", "leak CLK0", 1e12, "pW"), ("leakage_clk1", "leak CLK1", 1e12, "pW"),
           ("hold_hot", "hold hot", 1e3, "ms"), ("x_hold_hot", "X end", 1, "V"), ("switching_hot", "Vsw hot", 1, "V"),
           ("win_own", "win own", 1, "V"), ("win_strongest", "win strong", 1, "V"), ("sites", "sites", 1, "")]


def table(points):
    header = ["sizes"] + [f"{title} ({unit})" if unit else title for _, title, _, unit in COLUMNS]
    rows = []
    for point in points:
        figures = dict(point.figures)
        figures["win_own"] = sizing.win_margin(figures, "own")
        if "x_win_strongest" in figures:
            figures["win_strongest"] = sizing.win_margin(figures, "strongest")
        row = [point.sizes.label()]
        for key, _, scale, _ in COLUMNS:
            value = figures.get(key)
            if value is None:
                row.append("-" if key != "sites" else "refused")
            elif key == "sites":
                row.append(str(value))
            else:
                row.append(f"{value * scale:.3g}" if scale != 1 else f"{value:.3f}")
        rows.append(row)
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header, *rows])


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    build, name = Path(options.build), options.cell
    try:
        corners = read_corners(options.limits)
        json_path, netlist_path = build / "cells" / name / f"{name}.json", build / "extracted" / f"{name}.spice"
        for path in (json_path, netlist_path):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        cell = read_cell(json_path, netlist_path)
        spec_path = Path("cells") / name / f"{name}.spec"
        spec_text = spec_path.read_text() if spec_path.is_file() else ""
        points_path = Path(options.points or Path("cells") / name / "sizing.toml")
        if options.drawn:
            points = [sizing.Sizes()]
            strongest = sizing.read_points(points_path)[1] if points_path.is_file() else False
            program = None
        else:
            points, strongest = sizing.read_points(points_path)
            program = Path(options.ibkeep)
            if not spec_text:
                raise SimulationError(f"{spec_path} does not exist")
        work = build / "sizing" / "work" / name
        tasks = [(json_path, netlist_path, corners, work / f"point{index}", sizes, strongest, program, spec_text)
                 for index, sizes in enumerate(points)]
        results = run_all(job, tasks, options.jobs, lambda task: task[4].label(), "points")
    except SimulationError as error:
        print(f"benches.size: {error}", file=sys.stderr)
        return 1

    corner_names = " and ".join(corner.name for corner in corners if corner.process in ("tt", "ss"))
    command = "python3 -m benches.size " + " ".join(sys.argv[1:] if arguments is None else arguments)
    commit = made_at()
    how = "at the drawn sizes" if options.drawn else "with device widths scaled (wiring as drawn)"
    text = (f"Sizing bench of {name}, made by {command} at commit {commit} on build/extracted/{name}.spice {how}.\n"
            f"Corners {corner_names}; 5 fF on Z, 100 ps edges, 3 ns clock. Delays are the slowest path; energy is one "
            f"input cycle (two clock periods) with the clock and inputs. Hold: at ss and {sizing.HOLD_TEMP} C "
            f"with {sizing.NOISE} V on the off inputs of every worst off state, for the hold row's window (hold, and X "
            f"at its end); win: the ss switching point less X with the weakest path on "
            f"against the keeper held on (at least {sizing.WIN_MARGIN} V needed).\n\n" + table(results) + "\n")
    stem = f"{name}.drawn" if options.drawn else name
    report = Path(options.report) if options.report else build / "sizing" / f"{stem}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    data = build / "sizing" / f"{stem}.json"
    data.write_text(json.dumps({"command": command, "commit": commit,
                                "points": [{"sizes": asdict(point.sizes), "figures": point.figures}
                                           for point in results]}, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
