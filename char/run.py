"""Characterisation jobs: one bench per cell and corner in each worker, with pins split across workers."""

import json
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import benches.measure as benches

from .bench import Bench
from .cell import read_cell
from .measure import Runs
from .spice import SimulationError

# one bench kept open per worker process
_open = {}


def _bench(cell_paths, corner, work):
    key = (cell_paths, corner.name)
    if key in _open:
        return _open[key]
    for bench in _open.values():
        bench.close()
    _open.clear()
    cell = read_cell(*cell_paths)
    folder = Path(work) / f"worker{os.getpid()}" / f"{cell.name}.{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    bench = Bench(cell, corner, folder)
    _open[key] = bench
    return bench


def job(cell_paths, corner, part, work, noise):
    """One part of one cell at one corner: "main" for arcs, leakage, power, pulse widths and the sign-off
    benches, or a pin name."""
    started = time.monotonic()
    bench = _bench(cell_paths, corner, work)
    runs = Runs(bench)
    before = bench.runs
    switching = runs.switching_point()
    if part == "main":
        leakage = benches.leakage(bench, switching)
        leak_low = max(entry["nw"] for entry in leakage if entry["clk"] == 0) * 1e-9
        tables = runs.tables(leakage)
        result = {"switching_point": switching, "leakage": leakage, "tables": tables,
                  "pulse_widths": runs.pulse_widths(tables["rise_state"], switching),
                  "pins": {"CLK": runs.pin_power("CLK", leak_low)}}
        for pin in bench.cell.inputs:
            result["pins"][pin] = runs.pin_power(pin, leak_low)
        result["keeper"] = benches.keeper_rest(bench, leakage)
        result["hold"] = benches.hold(bench, switching, noise)
        result["noise"] = benches.noise(bench, switching)
    else:
        result = {"constraints": {part: runs.constraints(part, switching)},
                  "input_arcs": {part: runs.input_arcs(part)}}
    result["runs"] = {part: bench.runs - before}
    result["seconds"] = {part: time.monotonic() - started}
    return result


def characterise(cells, corners, work, output, jobs, noise):
    """Runs every part of every cell at every corner and writes output/CELL/CORNER.json. noise maps each
    cell to the input level of its hold bench."""
    work, output = Path(work), Path(output)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    tasks = []
    for corner in corners:
        for cell_paths in cells:
            cell = read_cell(*cell_paths)
            for part in ["main", *cell.inputs]:
                tasks.append((cell.name, corner, cell_paths, part, noise[cell.name]))

    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, corner, part, pool.submit(job, cell_paths, corner, part, str(work), level))
                   for name, corner, cell_paths, part, level in tasks]
        failures = []
        for name, corner, part, future in futures:
            try:
                result = future.result()
            except SimulationError as error:
                failures.append(f"{name} at {corner.name}, {part}: {error}")
                continue
            merged = results.setdefault((name, corner.name), {"cell": name, "corner": corner.name, "vdd": corner.vdd,
                                                               "temp": corner.temp, "constraints": {}, "input_arcs": {}, "runs": {},
                                                               "seconds": {}})
            for key, value in result.items():
                if key in ("constraints", "input_arcs", "runs", "seconds"):
                    merged[key] |= value
                else:
                    merged[key] = value
    if failures:
        raise SimulationError("characterisation failed:\n  " + "\n  ".join(failures))

    for (name, corner_name), merged in results.items():
        folder = output / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{corner_name}.json").write_text(json.dumps(merged, indent=1) + "\n")
    return results

