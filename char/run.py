"""Characterisation jobs, spread over worker processes that keep their benches open."""

import json
import os
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from multiprocessing.util import Finalize
from pathlib import Path

from sim.bench import Bench
from sim.cell import read_cell
from sim.spice import SimulationError

from .classes import input_classes
from .measure import Runs

# figures that the benches measured for a cell and corner, which the views quote
BENCH_FIGURES = ("switching_point", "leakage", "keeper", "hold", "noise")

# the runs of each bench kept open in a worker process, by cell and corner, so that the models are loaded
# and Z's settling time is calibrated once however the jobs come
_open = {}
MOST_OPEN = 12


def _runs(cell_paths, corner, work):
    """The worker's runs on this cell and corner, and whether their bench was opened for this call."""
    key = (cell_paths, corner.name)
    if key in _open:
        return _open[key], False
    if not _open:
        Finalize(None, close_all, exitpriority=10)
    if len(_open) >= MOST_OPEN:
        _open.pop(next(iter(_open))).bench.close()
    cell = read_cell(*cell_paths)
    # a worker that comes back to a cell and corner opens a new folder, so every run stays on record
    parent = Path(work) / f"worker{os.getpid()}"
    opened = len(list(parent.glob(f"{cell.name}.{corner.name}.*"))) if parent.exists() else 0
    runs = Runs(Bench(cell, corner, parent / f"{cell.name}.{corner.name}.{opened + 1}"))
    _open[key] = runs
    return runs, True


def close_all():
    """Ends every open ngspice session of the worker, which completes each folder's replay.sp."""
    while _open:
        _open.pop(next(iter(_open))).bench.close()


def spent_since(bench, before):
    found = {}
    for kind, (runs, seconds) in bench.spent.items():
        earlier_runs, earlier_seconds = before.get(kind, (0, 0.0))
        if runs != earlier_runs or seconds != earlier_seconds:
            found[kind] = [runs - earlier_runs, seconds - earlier_seconds]
    return found


def job(cell_paths, corner, work, measured, part, pin=None, representative=None, shared=None, low=None):
    """One part of one cell at one corner.

    part "low" searches min_pulse_width_low, which the falling setups are searched after, "main" the CLK
    arcs, min_pulse_width_high and the energies, "class" a class representative's constraints and
    input-to-Z tables in full, and "member" another pin of that class from the representative's brackets
    and tables (shared).
    """
    started = time.monotonic()
    runs, opened = _runs(cell_paths, corner, work)
    bench = runs.bench
    before = {} if opened else {kind: list(value) for kind, value in bench.spent.items()}
    switching = measured["switching_point"]
    leak_low = max(entry["nw"] for entry in measured["leakage"] if entry["clk"] == 0) * 1e-9
    if part == "low":
        bench.kind = "main job"
        representatives = [members[0] for members in input_classes(bench.cell.devices, bench.cell.inputs)]
        result = {"pulse_widths": runs.pulse_width_low(switching, representatives)}
    elif part == "main":
        bench.kind = "main job"
        tables = runs.tables(measured["leakage"])
        result = {"tables": tables, "pulse_widths": runs.pulse_width_high(tables["rise_state"], switching),
                  "foot_energy": runs.foot_energy()}
        bench.kind = "input energies"
        result["pins"] = {"CLK": runs.pin_power("CLK", leak_low)}
    elif part == "class":
        bench.kind = "constraint searches"
        values, brackets = runs.search_constraints(pin, switching, low)
        bench.kind = "input arcs"
        result = {"constraints": {pin: values}, "brackets": {pin: brackets}, "input_arcs": {pin: runs.input_arcs(pin)}}
        bench.kind = "input energies"
        result["pins"] = {pin: runs.pin_power(pin, leak_low)}
    else:
        bench.kind = "class checks"
        values, brackets = runs.search_constraints(pin, switching, low, start=shared["brackets"])
        arcs = runs.input_arcs_of_member(pin, representative, shared["input_arcs"])
        result = {"constraints": {pin: values}, "brackets": {pin: brackets}, "input_arcs": {pin: arcs},
                  "pins": {pin: runs.pin_power_of_member(pin, representative, shared["pins"], leak_low)}}
    label = part if part in ("main", "low") else pin
    result["spent"] = {label: spent_since(bench, before)}
    result["seconds"] = {label: time.monotonic() - started}
    return result


def read_measured(folder, name, corner):
    """What the benches measured for one cell and corner."""
    path = Path(folder) / name / f"{corner}.json"
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read ({error}); run python3 -m benches.report first") from None
    missing = [key for key in (*BENCH_FIGURES, "spent") if key not in found]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return found


def characterise(cells, corners, work, output, jobs, measured_folder):
    """Runs every part of every cell at every corner and writes output/CELL/CORNER.json, with the bench
    figures of measured_folder/CELL/CORNER.json in it."""
    work, output = Path(work), Path(output)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    results, waiting, classes, inputs = {}, [], {}, {}
    for corner in corners:
        for cell_paths in cells:
            cell = read_cell(*cell_paths)
            measured = read_measured(measured_folder, cell.name, corner.name)
            classes[cell.name] = input_classes(cell.devices, cell.inputs)
            inputs[cell.name] = cell.inputs
            results[(cell.name, corner.name)] = {
                "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                "classes": classes[cell.name], "constraints": {}, "brackets": {}, "input_arcs": {}, "pins": {},
                "pulse_widths": {}, "spent": {"benches": measured["spent"]}, "seconds": {}} | \
                {key: measured[key] for key in BENCH_FIGURES}
            waiting.append((cell.name, corner, cell_paths, measured, "low", None, None, None, None))
            waiting.append((cell.name, corner, cell_paths, measured, "main", None, None, None, None))

    # a cell's constraints wait for its min_pulse_width_low, and a class member for its representative, so
    # those go first whenever a worker is free
    priority = {"low": 0, "class": 1, "member": 2, "main": 3}
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        running = {}
        while waiting or running:
            waiting.sort(key=lambda task: priority[task[4]])
            while waiting and len(running) < jobs:
                task = waiting.pop(0)
                name, corner, cell_paths, measured, part, pin, representative, shared, low = task
                future = pool.submit(job, cell_paths, corner, str(work), measured, part, pin, representative, shared,
                                     low)
                running[future] = task
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name, corner, cell_paths, measured, part, pin, _, _, low = running.pop(future)
                try:
                    result = future.result()
                except SimulationError as error:
                    failures.append(f"{name} at {corner.name}, {part} {pin or ''}: {error}")
                    continue
                merged = results[(name, corner.name)]
                for key, value in result.items():
                    if key in ("constraints", "brackets", "input_arcs", "pins", "pulse_widths", "spent", "seconds"):
                        merged[key] |= value
                    else:
                        merged[key] = value
                if part == "low":
                    for members in classes[name]:
                        waiting.append((name, corner, cell_paths, measured, "class", members[0], None, None,
                                        result["pulse_widths"]["low"]))
                elif part == "class":
                    shared = {"brackets": result["brackets"][pin], "input_arcs": result["input_arcs"][pin],
                              "pins": result["pins"][pin]}
                    members = next(members for members in classes[name] if members[0] == pin)
                    for member in members[1:]:
                        waiting.append((name, corner, cell_paths, measured, "member", member, pin, shared, low))
    if failures:
        raise SimulationError("characterisation failed:\n  " + "\n  ".join(failures))

    for (name, corner_name), merged in results.items():
        # pins in the cell's order, whichever job ended first
        order = ["CLK", *[pin for members in classes[name] for pin in members]]
        order.sort(key=lambda pin: -1 if pin == "CLK" else inputs[name].index(pin))
        for key in ("constraints", "brackets", "input_arcs", "pins"):
            merged[key] = {pin: merged[key][pin] for pin in order if pin in merged[key]}
        folder = output / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{corner_name}.json").write_text(json.dumps(merged, indent=1) + "\n")
    return results
