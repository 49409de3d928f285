"""python3 -m char.compare: every published constraint of the cells at one corner against a full search of
each pin, with the run at the value and 30 % short of it."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sim.bench import Bench
from sim.cell import read_cell
from sim.spice import SimulationError, read_corners
from sim.stimulus import NANO, PICO, path_states

from .measure import CHECKS, CONSTRAINT_SLEWS, LOADS, MIDDLE, TOLERANCE, TOLERANCE_SHARE, Runs
from .search import least_passing

# the full search brackets every value to 0.1 ps, well inside the published tolerance
FINE = 0.1 * PICO
FINE_RUNS = 40


def shorter(value):
    """30 % less margin: every constraint passes more easily as it grows."""
    return value - 0.3 * abs(value)


def judge(published, good, bad, holds, breaks_short):
    """The faults of one published value against the full search's bracket (bad, good) of its pin, with
    the runs at the value and 30 % short of it. An empty list passes."""
    for name, value in (("published", published), ("good", good), ("bad", bad)):
        if not isinstance(value, float) or value != value:
            raise SimulationError(f"{name} value {value!r} is not a number")
    if not bad < good:
        raise SimulationError(f"the full search's bracket ({bad / PICO:.2f}, {good / PICO:.2f}) ps is empty")
    faults = []
    allowed = min(TOLERANCE, TOLERANCE_SHARE * abs(published))
    if published <= bad:
        faults.append(f"optimistic: the pin fails at {bad / PICO:.2f} ps")
    # the pin's own boundary lies between bad and good, so only published - bad bounds the pessimism
    if published - bad > allowed:
        faults.append(f"pessimistic by up to {(published - bad) / PICO:.2f} ps, past {allowed / PICO:.2f} ps")
    if not holds:
        faults.append("fails at its value")
    if not breaks_short:
        faults.append("still passes 30 % short")
    return faults


def job(json_path, netlist, corner, folder, measured, published, pin):
    """The full search of one pin at the middle load, and the runs at each published value."""
    cell = read_cell(json_path, netlist)
    bench = Bench(cell, corner, Path(folder))
    runs = Runs(bench)
    rows = []
    try:
        for kind in CHECKS:
            for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for column, data_slew in enumerate(CONSTRAINT_SLEWS):
                    value = published[kind][row][column] * NANO
                    worst = None
                    outcomes = []
                    for state in path_states(cell, pin):
                        figure, lowest, highest, what = runs.constraint_figure(
                            kind, pin, state, clock_slew, data_slew, LOADS[MIDDLE], measured["switching_point"],
                            measured["pulse_widths"]["low"])
                        bracket = least_passing(figure, value, lowest, highest, lambda good: FINE, what,
                                                limit=FINE_RUNS)
                        if worst is None or bracket.good > worst.good:
                            worst = bracket
                        at_value, short = figure(value), figure(shorter(value))
                        outcomes.append((at_value is not None and at_value <= 0, short is None or short > 0))
                    holds = all(outcome[0] for outcome in outcomes)
                    breaks = any(outcome[1] for outcome in outcomes)
                    rows.append({"pin": pin, "kind": kind, "clock_slew": clock_slew, "data_slew": data_slew,
                                 "published": value, "good": worst.good, "bad": worst.bad, "holds": holds,
                                 "breaks_short": breaks,
                                 "faults": judge(value, worst.good, worst.bad, holds, breaks)})
    finally:
        bench.close()
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.compare", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="ss_100C_1v60")
    parser.add_argument("--build", default="build")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--output", help="file for the whole report, faults included; the exit status says whether "
                                         "every value holds")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    build = Path(options.build)
    started = time.monotonic()
    try:
        corners = [corner for corner in read_corners(options.limits) if corner.name == options.corner]
        if not corners:
            raise SimulationError(f"{options.limits}: no corner {options.corner}")
        tasks = []
        for name in options.cells:
            json_path, netlist = build / "cells" / name / f"{name}.json", build / "extracted" / f"{name}.spice"
            path = build / "char" / name / f"{options.corner}.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise SimulationError(f"{path}: cannot be read: {error}") from None
            cell = read_cell(json_path, netlist)
            for pin in cell.inputs:
                if pin not in result.get("constraints", {}):
                    raise SimulationError(f"{path}: no constraints of {pin}")
                published = result["constraints"][pin]
                folder = build / "compare" / f"{name}.{pin}"
                tasks.append((name, (json_path, netlist, corners[0], folder, result, published, pin)))
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            futures = [(name, pool.submit(job, *task)) for name, task in tasks]
            found = [(name, row) for name, future in futures for row in future.result()]
    except SimulationError as error:
        print(f"char.compare: {error}", file=sys.stderr)
        return 1

    lines = [f"Published constraints at {options.corner} against a full search of each pin to {FINE / PICO:.1f} ps,",
             f"written by python3 -m char.compare {' '.join(options.cells)} --corner {options.corner}",
             "(values in ps, CLK and data slews in ns, pessimism is the published value less the full search's "
             "passing end)", "",
             f"{'cell':14s} {'pin':4s} {'kind':11s} {'slews':9s} {'published':>10s} {'full':>9s} {'pessimism':>10s}  "
             "verdict"]
    failed = 0
    for name, row in found:
        verdict = "; ".join(row["faults"]) or "holds, fails 30 % short"
        failed += bool(row["faults"])
        slews = f"{row['clock_slew']:g}/{row['data_slew']:g}"
        lines.append(f"{name:14s} {row['pin']:4s} {row['kind']:11s} {slews:9s} {row['published'] / PICO:10.2f} "
                     f"{row['good'] / PICO:9.2f} {(row['published'] - row['good']) / PICO:10.2f}  {verdict}")
    worst = max((row["published"] - row["good"]) / PICO for _, row in found)
    lines += ["", f"{len(found)} values, {failed} with a fault, greatest pessimism {worst:.2f} ps"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    print(f"in {time.monotonic() - started:.0f} s")
    if options.output:
        staged = Path(options.output).with_suffix(".partial")
        staged.write_text(text)
        os.replace(staged, options.output)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
