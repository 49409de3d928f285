"""The legal sizes table of hd_template.hpp against the models at every corner."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from legal_table import GRID, MODELS, Box, read_table, template_path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from sim.spice import SPICEINIT, SimulationError, model_library
from sim.spice import read_corners as read_limits

# The models have no bin under W = 0.42 um, so ngspice must refuse this size at every corner.
PAST_LIMIT = ("nfet_01v8", 415, 150)
PAST_LIMIT_MESSAGE = "could not find a valid modelname"

# Near a broken bin ngspice can still run while the on current climbs with L (pfet_01v8_hvt at ss, W = 0.42 um,
# L from 0.35 to 0.53 um, carries more than four times its current at L = 0.3 um). The slack passes the steps of
# up to about ten percent where two bins meet.
SLACK = 1.2


PROBLEM = re.compile(r"(?i)\berror\b|\bfatal\b|\bwarning\b|aborted|could not|too small|singular|stepping failed|not parsed|"
                     r"no such|not available|unable to|interrupted|\bnan\b")


def microns(nanometres):
    return f"{nanometres / 1000:.3f}"


def describe(point):
    device, width, length = point
    return f"{device} W = {microns(width)} um, L = {microns(length)} um"


# inputs

def limits_path():
    return Path(os.environ.get("IBKEEP_LIMITS") or REPOSITORY / "signoff/ibkeep.limits.toml")


def read_corners(path):
    try:
        return read_limits(path)
    except SimulationError as error:
        pytest.fail(str(error))


def tools():
    try:
        library = model_library()
    except SimulationError as error:
        pytest.fail(str(error))
    for tool in ("ngspice", "stdbuf"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    return library


# ngspice

def deck(library, corner, points):
    """One deck for a corner: both devices with driven terminals, then a control loop over the points.

    The last point is the one expected to fail, so it never sets the sizes that the circuit is first read with.
    """
    first = {device: (420, 150) for device in MODELS}
    for device, width, length in reversed(points[:-1]):
        first[device] = (width, length)

    lines = [f"* legal sizes at {corner.name}", f".lib {library} {corner.process}",
             ".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param w_{device}={microns(first[device][0])} l_{device}={microns(first[device][1])}" for device in MODELS]

    # gates start at the on level, so the operating point gives the on current
    lines += ["vdd vdd 0 {vdd}",
              "vgn gn 0 pulse({vdd} 0 20p 20p 20p 200p 500p)",
              "vgp gp 0 pulse(0 {vdd} 20p 20p 20p 200p 500p)",
              "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={w_nfet_01v8} l={l_nfet_01v8}",
              "vdn vdd dn 0",
              "xp dp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w={w_pfet_01v8_hvt} l={l_pfet_01v8_hvt}",
              "vdp dp 0 0",
              ".control"]

    for index, (device, width, length) in enumerate(points):
        letter = device[0]
        lines += [f"echo point {index}",
                  f"alterparam w_{device}={microns(width)}",
                  f"alterparam l_{device}={microns(length)}",
                  "reset",
                  "op",
                  f"let on_current = @m.x{letter}.m{MODELS[device]}[id]",
                  f"echo on_current {index} $&on_current",
                  "tran 5p 1n",
                  f"let peak = maximum(abs(i(vd{letter})))",
                  f"echo peak {index} $&peak",
                  "destroy all",
                  f"echo end {index}"]
    lines += ["echo finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(library, corner, points, folder):
    """Runs the corner's deck in its own folder. Returns the exit code and the log."""
    (folder / "init").mkdir()
    (folder / "init/.spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "legal.sp").write_text(deck(library, corner, points))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder / "init"), "OMP_NUM_THREADS": "1"}

    # Without stdbuf a message on stderr can land in the middle of a printed number.
    with open(folder / "legal.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "legal.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, (folder / "legal.log").read_text(errors="replace")


def number(block, name, index):
    values = re.findall(rf"(?m)^{name} {index} (\S*)\s*$", block)
    if len(values) != 1:
        return None
    try:
        value = float(values[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def on_currents(text):
    """{point index: on current} for every point whose on current was printed as a finite number."""
    found = {}
    for index, value in re.findall(r"(?m)^on_current (\d+) (\S+)\s*$", text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            continue
        if not math.isfinite(found[int(index)]):
            del found[int(index)]
    return found


def problems(text, count):
    """{point index: [what is wrong]} for every point of a log, and the lines outside the points under None."""
    found = {}
    pieces = re.split(r"(?m)^point (\d+)\s*$", text)
    seen = {}
    for position in range(1, len(pieces), 2):
        seen[int(pieces[position])] = pieces[position + 1]

    outside = pieces[0]
    for index in range(count):
        block = seen.get(index)
        if block is None:
            found[index] = ["not reached"]
            continue
        block, separator, rest = block.partition(f"\nend {index}\n")
        outside += rest
        wrong = [line.strip()[:160] for line in block.split("\n") if PROBLEM.search(line)]
        if not separator:
            wrong.append("no end line")
        on_current = number(block, "on_current", index)
        peak = number(block, "peak", index)
        if on_current is None or on_current <= 0:
            wrong.append("no positive on current printed")
        if peak is None or peak <= 0:
            wrong.append("no transient peak current printed")
        if wrong:
            found[index] = wrong

    before = [line.strip()[:160] for line in outside.split("\n") if PROBLEM.search(line)]
    if before:
        found[None] = before
    return found


# tests

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every corner's ngspice run, side by side: {corner name: (corner, points, exit code, log, problems, folder)}."""
    library = tools()
    boxes = read_table(template_path())
    corners = read_corners(limits_path())
    legal = list(dict.fromkeys(point for box in boxes for point in box.points()))
    # The failing size goes last because ngspice drops the circuit when a size has no model.
    points = legal + [PAST_LIMIT]

    # folders are made here because tmp_path_factory is not safe across threads
    folders = [tmp_path_factory.mktemp(f"legal-{corner.name}") for corner in corners]

    def one(corner, folder):
        code, text = simulate(library, corner, points, folder)
        return corner.name, (corner, points, code, text, problems(text, len(points)), folder)

    with ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
        return dict(pool.map(one, corners, folders))


def test_table_reads():
    boxes = read_table(template_path())
    missing = set(MODELS) - {box.device for box in boxes}
    assert not missing, f"no legal sizes for {', '.join(sorted(missing))}"


def test_legal_sizes_run_at_every_corner(runs):
    failures = []
    for name, (corner, points, code, text, found, folder) in runs.items():
        if not re.search(r"(?m)^finished\s*$", text):
            reached = re.findall(r"(?m)^point (\d+)\s*$", text)
            where = describe(points[int(reached[-1])]) if reached else "loading the models"
            failures.append(f"{name}: ngspice stopped at {where} with exit code {code}; see {folder}/legal.log")
        elif code != 0:
            failures.append(f"{name}: ngspice exited with {code}; see {folder}/legal.log")
        if None in found:
            failures.append(f"{name}: {found[None][0]}; see {folder}/legal.log")
        unreached = 0
        for index, point in enumerate(points[:-1]):
            if found.get(index) == ["not reached"]:
                unreached += 1
            elif index in found:
                failures.append(f"{describe(point)} at {name}: {'; '.join(found[index][:2])}; see {folder}/legal.log")
        if unreached:
            failures.append(f"{name}: {unreached} of {len(points) - 1} sizes were never reached")
    assert not failures, "\n".join(failures[:20]) + (f"\n... and {len(failures) - 20} more" if len(failures) > 20 else "")


def test_size_past_the_model_limit_fails(runs):
    for name, (corner, points, code, text, found, folder) in runs.items():
        wrong = found.get(len(points) - 1, [])
        assert any(PAST_LIMIT_MESSAGE in line for line in wrong), \
            f"{describe(PAST_LIMIT)} at {name} should fail with '{PAST_LIMIT_MESSAGE}' but gave {wrong or 'no error'}; see {folder}/legal.log"


def test_on_current_follows_size(runs):
    boxes = read_table(template_path())
    failures = []
    for name, (corner, points, code, text, found, folder) in runs.items():
        currents = on_currents(text)
        position = {point: index for index, point in enumerate(points[:-1])}
        missing = [point for point, index in position.items() if index not in currents]
        if missing:
            failures.append(f"{name}: no on current for {len(missing)} sizes, the first {describe(missing[0])}")
        for box in boxes:
            for small in box.points():
                for large in box.points():
                    first, second = currents.get(position[small]), currents.get(position[large])
                    if first is None or second is None:
                        continue
                    if small[1] == large[1] and small[2] < large[2] and second > SLACK * first:
                        failures.append(f"{describe(large)} at {name} carries {second:.3g} A, more than at L = "
                                        f"{microns(small[2])} um ({first:.3g} A)")
                    if small[2] == large[2] and small[1] < large[1] and second < first / SLACK:
                        failures.append(f"{describe(large)} at {name} carries {second:.3g} A, less than at W = "
                                        f"{microns(small[1])} um ({first:.3g} A)")
    assert not failures, "\n".join(failures)
