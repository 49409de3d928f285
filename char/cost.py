"""python3 -m char.cost: runs and ngspice seconds of the last characterisation, by kind of work, with a
projection for the library's nine cells."""

import argparse
import json
import sys
from pathlib import Path

from sim.spice import SimulationError, read_corners

from .classes import input_classes, pdn_devices

KINDS = ("main job", "input energies", "input arcs", "constraint searches", "class checks", "benches",
         "model loads")

# the library's cells and their PDN functions, for the projection
LIBRARY = {
    "dom_or8_mk_1": "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7",
    "dom_or8_1": "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7",
    "dom_or16_mk_2": " | ".join(f"A{index}" for index in range(16)),
    "dom_a21o_mk_1": "(A1 & A2) | B1",
    "dom_and4_mk_1": "A & B & C & D",
    "dom_or4_mk_1": "A0 | A1 | A2 | A3",
    "dom_or8_mk_4": "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7",
    "dom_or8_ss_1": "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7",
    "dom_or8_stk_1": "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7",
}

# what the plan gives characterisation, in CPU seconds
BUDGET = 36 * 60


def totals(result):
    """Runs, ngspice seconds and model loads of one cell at one corner."""
    runs = seconds = loads = 0
    for kinds in result["spent"].values():
        for kind, (count, spent) in kinds.items():
            if kind == "model loads":
                loads += count
            else:
                runs += count
            seconds += spent
    return runs, seconds, loads


def by_kind(result):
    found = {kind: [0, 0.0] for kind in KINDS}
    for kinds in result["spent"].values():
        for kind, (count, spent) in kinds.items():
            if kind not in found:
                raise SimulationError(f"{result['cell']} at {result['corner']}: unknown kind of work {kind!r}")
            found[kind][0] += count
            found[kind][1] += spent
    return found


def read(build, limits):
    results = []
    corners = [corner.name for corner in read_corners(limits)]
    folders = sorted(path for path in (Path(build) / "char").iterdir() if path.is_dir() and path.name != "work")
    if not folders:
        raise SimulationError(f"{build}/char holds no characterised cell")
    for folder in folders:
        for corner in corners:
            path = folder / f"{corner}.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise SimulationError(f"{path}: cannot be read: {error}") from None
            for key in ("spent", "classes", "cell", "corner"):
                if key not in result:
                    raise SimulationError(f"{path}: no {key}")
            results.append(result)
    return results, corners


def unit_costs(results, corner):
    """Seconds a corner for a cell's main job, each pin's energies, a class, a class member, a cell's
    benches and model loads, as measured."""
    chosen = [result for result in results if result["corner"] == corner]
    summed = {kind: 0.0 for kind in KINDS}
    cells = pins = classes = members = 0
    for result in chosen:
        for kind, (_, spent) in by_kind(result).items():
            summed[kind] += spent
        cells += 1
        inputs = sum(len(members) for members in result["classes"])
        pins += inputs + 1
        classes += len(result["classes"])
        members += inputs - len(result["classes"])
    if not members:
        raise SimulationError(f"no class member was characterised at {corner}, so their cost is not known")
    return {"main": summed["main job"] / cells, "pin": summed["input energies"] / pins,
            "class": (summed["constraint searches"] + summed["input arcs"]) / classes,
            "member": summed["class checks"] / members, "benches": summed["benches"] / cells,
            "loads": summed["model loads"] / cells}


def projection(results, corners):
    """CPU seconds for the library's cells at every corner, from the measured unit costs."""
    total = 0.0
    for corner in corners:
        costs = unit_costs(results, corner)
        for function in LIBRARY.values():
            devices = pdn_devices(function)
            inputs = sorted({device.gate for device in devices}, key=function.index)
            classes = input_classes(devices, inputs)
            total += costs["main"] + costs["benches"] + costs["loads"] + (len(inputs) + 1) * costs["pin"] + \
                len(classes) * costs["class"] + (len(inputs) - len(classes)) * costs["member"]
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.cost", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build")
    parser.add_argument("--limits", default="signoff/ibkeep.limits.toml")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        results, corners = read(options.build, options.limits)
        kinds = {kind: [0, 0.0] for kind in KINDS}
        for result in results:
            for kind, (count, spent) in by_kind(result).items():
                kinds[kind][0] += count
                kinds[kind][1] += spent
        projected = projection(results, corners)
    except SimulationError as error:
        print(f"char.cost: {error}", file=sys.stderr)
        return 1

    cells = sorted({result["cell"] for result in results})
    print(f"characterisation of {' '.join(cells)} at {len(corners)} corners")
    print(f"{'kind':22s} {'runs':>7s} {'ngspice s':>10s}")
    for kind, (count, spent) in kinds.items():
        print(f"{kind:22s} {count:7d} {spent:10.1f}" + (" (loads, not runs)" if kind == "model loads" else ""))
    runs = sum(count for kind, (count, _) in kinds.items() if kind != "model loads")
    seconds = sum(spent for _, spent in kinds.values())
    print(f"{'total':22s} {runs:7d} {seconds:10.1f}")
    print(f"projection for the {len(LIBRARY)} library cells: {projected:.0f} CPU s ({projected / 60:.1f} CPU min, "
          f"budget {BUDGET / 60:.0f} CPU min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
