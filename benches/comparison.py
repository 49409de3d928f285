"""python3 -m benches.comparison: the central cells beside the kit logic they replace, as doc/comparison.rst."""

import argparse
import json
import re
import sys
from pathlib import Path

from sim.spice import SimulationError

# each central cell, the kit anchor it replaces, and its targets at tt (CLK to Z in ps, area in um2)
CELLS = {
    "dom_or8_mk_1": ("or8_tree", 140, 21.27),
    "dom_or8_1": ("or8_tree", 140, 21.27),
    "dom_or16_mk_2": ("or16_tree", 145, 37.54),
    "dom_a21o_mk_1": ("a21o_1", 179, None),
    "dom_and4_mk_1": ("and4_1", 225, None),
}

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None


def drawn(build, name):
    data = read_json(Path(build) / "sizing" / f"{name}.drawn.json")
    try:
        points = data["points"]
        if len(points) != 1:
            raise SimulationError(f"{name}: {len(points)} drawn points, expected one")
        return data["command"], data["commit"], points[0]["figures"]
    except (KeyError, TypeError) as error:
        raise SimulationError(f"{name}: drawn figures lack {error}") from None


def misses(name, figures, area):
    """Targets of the cell that its drawn figures do not meet, one line each."""
    _, delay_target, area_target = CELLS[name]
    found = []
    delay = figures["delay_tt"] * 1e12
    if not delay <= delay_target:
        found.append(f"{name}_delay: CLK to Z {delay:.1f} ps at tt, target {delay_target} ps")
    if area_target is not None and not area <= area_target + 0.005:
        found.append(f"{name}_area: {area:.2f} um2, target {area_target:.2f} um2")
    return found


def pending_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    return set(re.findall(r"(?m)^(\S+)\s", text))


def rst_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def page(build, anchors):
    conditions = anchors["conditions"]
    rows, sources, found = [], [], []
    for name, (anchor, delay_target, area_target) in CELLS.items():
        command, commit, figures = drawn(build, name)
        sites = figures["sites"]
        area = sites * 0.46 * 2.72
        sources.append(commit)
        found += misses(name, figures, area)
        target = f"{delay_target} ps" + (f", {area_target:.2f} um2" if area_target else "")
        rows.append([name, f"{figures['delay_tt'] * 1e12:.0f}", f"{figures['delay_ss'] * 1e12:.0f}",
                     f"{figures['precharge_tt'] * 1e12:.0f}", f"{figures['energy_tt'] * 1e15:.1f}",
                     f"{figures['leakage_clk0'] * 1e12:.1f}", f"{figures['leakage_clk1'] * 1e12:.0f}",
                     f"{area:.2f} ({sites})", target])
        for corner in CORNERS[:1]:
            kit = anchors["corners"][corner]["anchors"][anchor]
            ss = anchors["corners"]["ss_100C_1v60"]["anchors"][anchor]
            rows.append([f"  kit {anchor}",
                         f"{kit['rise_s'][1] * 1e12:.0f} / {kit['fall_s'][1] * 1e12:.0f}",
                         f"{ss['rise_s'][1] * 1e12:.0f} / {ss['fall_s'][1] * 1e12:.0f}", "",
                         f"{kit['energy']['energy_j'] * 1e15:.1f}", f"{kit['leakage_w'] * 1e12:.1f}", "",
                         f"{anchors['anchors'][anchor]['area_um2']:.2f}", ""])
    header = ["cell", "delay tt (ps)", "delay ss (ps)", "precharge tt (ps)", "energy tt (fJ)",
              "leak CLK low (pW)", "leak CLK high (pW)", "area um2 (sites)", "target"]
    text = f"""Central cells beside the kit
============================

Written by ``python3 -m benches.comparison``; do not edit. The domino figures come from the sizing bench on
the netlists that ``signoff extract`` writes, at the drawn sizes (``make sizing``, which runs
``python3 -m benches.size CELL --drawn`` for each cell, at {', '.join(sorted(set(sources)))}). The kit rows
come from ``{anchors['command']}`` at {anchors.get('commit', 'an unrecorded commit')}, on signoff's extraction
of the kit's own layouts.

Every input and CLK edge is a ramp of {conditions['slew_20_80_s'] * 1e12:.0f} ps from 20 to 80 %, and Z or X drives
{conditions['load_f'] * 1e15:.0f} fF. A domino delay is CLK rise to Z rise on its slowest path, and its precharge
delay is CLK fall to Z fall. Its energy is one input cycle of its most costly path (two clock periods of 3 ns,
one evaluating and one not), from VPWR, CLK and the inputs. The kit rows give the slowest rising and the slowest
falling input-to-X delay over every input, and the energy of one rise and fall of the first input from VPWR
and the inputs. Our leakage is the worst state at each CLK level, and the kit's is every input low, both at
ngspice's default gmin. The area of a domino cell is its width in sites times 0.46 by 2.72 um.

{rst_table(header, rows)}

Targets not met
---------------

"""
    text += "\n".join(f"* {line}" for line in found) + "\n" if found else "Every target is met.\n"
    return text, found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.comparison")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", default="doc/comparison.rst")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        anchors = read_json(Path(options.build) / "anchors" / "anchors.json")
        text, found = page(options.build, anchors)
        listed = pending_rows(options.pending)
        unlisted = [line for line in found if f"ibkeep-cells:{line.split(':')[0]}" not in listed]
        if unlisted:
            raise SimulationError("targets missed with no row in signoff/pending:\n  " + "\n  ".join(unlisted))
    except (SimulationError, KeyError, TypeError) as error:
        print(f"benches.comparison: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
