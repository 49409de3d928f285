"""ngspice sessions, corners and the waveform files they write."""

import math
import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the start-up lines that signoff gives its own ngspice runs
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

PROBLEM = re.compile(r"(?i)\berror\b|\bfatal\b|\bwarning\b|aborted|could not|too small|singular|stepping failed|"
                     r"not parsed|no such|not available|unable to|interrupted|\bnan\b|unknown|undefined")


# The kit's ss and ff models have bins with a negative Eta0, which BSIM4 reports on every load.
MODEL_NOTES = re.compile(r"(?i)^\s*warning: eta0 = -?[0-9.e+-]+ is negative\.?\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_tables(path, key):
    """The [[key]] tables of a TOML file, in their order; none is an empty list."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SimulationError(f"{path}: {key} must be [[{key}]] tables")
    return entries


def read_corners(path):
    """Corners of the locked limits file, in its order."""
    entries = read_tables(path, "corner")
    corners = []
    for entry in entries:
        missing = {"name", "process", "vdd", "temp"} - entry.keys()
        if missing:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(sorted(missing))}")
        if entry["process"] not in PROCESSES:
            raise SimulationError(f"{path}: corner {entry['name']} has process {entry['process']!r}, "
                                  f"not one of {', '.join(PROCESSES)}")
        for key, low, high in (("vdd", 0.5, 5.0), ("temp", -60, 200)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise SimulationError(f"{path}: corner {entry['name']} has {key} = {value!r}, "
                                      f"not a number from {low} to {high}")
        if entry["name"] in [corner.name for corner in corners]:
            raise SimulationError(f"{path}: corner {entry['name']} is given twice")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise SimulationError(f"{path}: no [[corner]] tables")
    return corners


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SimulationError(f"{library} does not exist")
    return library


class Session:
    """One ngspice process in pipe mode, holding one deck with its models loaded once.

    Every command batch ends with an echo of a serial number, and the reply is read up to that line, so a
    batch never mixes with the next one.
    """

    def __init__(self, folder, deck, name="deck.sp", program="ngspice"):
        started = time.monotonic()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "init").mkdir(exist_ok=True)
        (self.folder / "init/.spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (self.folder / name).write_text(deck)
        self.serial = 0
        self.log = open(self.folder / "session.log", "w")

        # replay.sp is the deck with every batch in a .control block, for ngspice -b
        self.replay = open(self.folder / "replay.sp", "w")
        body = [line for line in deck.splitlines() if line.strip().lower() != ".end"]
        self.replay.write("\n".join(body) + "\n.control\n")
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder / "init"), "OMP_NUM_THREADS": "1"}
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", program, "-p"], cwd=self.folder,
                                            env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        except OSError as error:
            raise SimulationError(f"{program} cannot be started: {error}") from None
        self.command([f"source {name}"], allowed=re.compile(r"(?i)warning: .*(gmin|source) stepping"))
        self.load_seconds = time.monotonic() - started

        # a start-up file that ngspice did not find would leave it multi-threaded and with other defaults
        reply = self.command(["echo start-up $ngbehavior $num_threads"])
        if reply.strip() != "start-up hsa 1":
            raise SimulationError(f"ngspice in {self.folder} did not read its start-up file: {reply.strip()[:200]}")

    def command(self, lines, allowed=None, replay=None):
        """Sends lines, returns what ngspice printed for them. Any problem line fails the batch.

        replay, if given, stands for lines in replay.sp: the same commands in a form that needs no earlier
        batch, so one run can be cut out and rerun alone.
        """
        self.serial += 1
        started = time.monotonic()
        mark = f"@@batch {self.serial} done"
        text = "\n".join(lines) + f"\necho {mark}\n"
        self.log.write(text)
        if not (lines and lines[0].startswith("source ")):
            self.replay.write(f"* batch {self.serial}\n" + "\n".join(lines if replay is None else replay) + "\n")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice in {self.folder} has stopped") from None

        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                raise SimulationError(f"ngspice in {self.folder} stopped before the end of batch {self.serial}: "
                                      + " | ".join(l.strip() for l in reply[-5:]))
            if line.rstrip("\n") == mark:
                break
            reply.append(line)
        self.log.write("".join(reply))
        self.log.write(f"@@batch {self.serial} took {time.monotonic() - started:.3f} s\n")
        self.log.flush()

        for line in reply:
            # a command line echoed by the prompt is not output
            if re.match(r"^ngspice \d+ ->", line):
                continue
            if MODEL_NOTES.match(line):
                continue
            if PROBLEM.search(line) and not (allowed and allowed.search(line)):
                raise SimulationError(f"ngspice in {self.folder}: {line.strip()[:200]}")
        return "".join(line for line in reply if not re.match(r"^ngspice \d+ ->", line))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()
        self.replay.write(".endc\n.end\n")
        self.replay.close()


def printed(text, probe, what):
    """The one value that ngspice printed for probe (a line "probe = value"). None, two, a word that is not
    a number or a value that is not finite fails."""
    matches = re.findall(rf"(?m)^{re.escape(probe)} = (\S+)\s*$", text)
    if len(matches) != 1:
        raise SimulationError(f"{what} printed {len(matches)} values for {probe}")
    try:
        value = float(matches[0])
    except ValueError:
        raise SimulationError(f"{what}: {probe} = {matches[0]!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what}: {probe} = {matches[0]}")
    return value


def pwl(points):
    """A PWL source's value from (time, level) points."""
    return "pwl(" + " ".join(f"{moment:.12g} {level:.6g}" for moment, level in points) + ")"


def read_waves(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": [...], name: [...]} for the given names, in their order, whatever the scale is called
    (v-sweep for a DC sweep). A missing file, a header that does not match, a short row, an unparsed or
    non-finite number, or a scale that falls fails. Repeated points are kept, as ngspice writes them at
    breakpoints.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None
    if not lines:
        raise SimulationError(f"{path}: empty")

    header = lines[0].split()
    expected = [scale, *names]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise SimulationError(f"{path}:1: columns {' '.join(header)}, expected {' '.join(expected)}")

    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise SimulationError(f"{path}:{number}: {len(words)} values, expected {len(expected)}")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise SimulationError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: {word} is not finite")
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise SimulationError(f"{path}: fewer than two time points")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise SimulationError(f"{path}:{index + 2}: {scale} falls from {time[index - 1]} to {time[index]}")
    return {"time": time, **{name: column for name, column in zip(names, columns[1:])}}
