"""What the characteriser reads of a cell: the generator's JSON and the extracted netlist."""

import itertools
import json
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError

CLOCK = "CLK"
OUTPUT = "Z"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Device:
    name: str
    role: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int


@dataclass
class Cell:
    name: str
    function: str
    keeper: str
    width_um: float
    height_um: float
    inputs: list
    ports: list
    devices: list
    netlist: Path
    paths: list

    @property
    def area(self):
        return round(self.width_um * self.height_um, 4)

    def true_of(self, state):
        """The PDN conducts for this input state ({pin: 0 or 1})."""
        return any(all(state[pin] for pin in path) for path in self.paths)


# function

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|()]))")


def parse_tree(text):
    """Series-parallel PDN expression to its tree: ("pin", name), ("&", parts) or ("|", parts).

    A chain of one operator is one node, so A & B & C is one stack of three.
    """
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise SimulationError(f"function {text!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def chain(index, operator, below):
        parts = []
        while True:
            part, index = below(index)
            parts.extend(part[1] if part[0] == operator else [part])
            if index >= len(tokens) or tokens[index] != operator:
                break
            index += 1
        return (parts[0] if len(parts) == 1 else (operator, parts)), index

    def expression(index):
        return chain(index, "|", term)

    def term(index):
        return chain(index, "&", factor)

    def factor(index):
        if index >= len(tokens):
            raise SimulationError(f"function {text!r} ends early")
        token = tokens[index]
        if token == "(":
            tree, index = expression(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise SimulationError(f"function {text!r}: unbalanced parentheses")
            return tree, index + 1
        if token in "&|)":
            raise SimulationError(f"function {text!r}: {token!r} where a pin was expected")
        return ("pin", token), index + 1

    tree, index = expression(0)
    if index != len(tokens):
        raise SimulationError(f"function {text!r}: {tokens[index]!r} after the end")
    return tree


def parse_function(text):
    """Series-parallel PDN expression to its conducting paths, each a tuple of pins in series.

    An OR of paths is their union and an AND is every pairing of its operands' paths, so the result lists
    every way X can reach the foot with the fewest inputs high.
    """
    def paths(tree):
        kind, body = tree
        if kind == "pin":
            return [(body,)]
        if kind == "|":
            return [path for part in body for path in paths(part)]
        found = [()]
        for part in body:
            found = [left + right for left, right in itertools.product(found, paths(part))]
        return found

    return paths(parse_tree(text))


# files

def subckt_ports(netlist, name):
    """Port order of the netlist's .subckt NAME line, with continuation lines."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{netlist}: cannot be read: {error}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise SimulationError(f"{netlist}: no .subckt {name}")


def read_cell(json_path, netlist):
    json_path = Path(json_path)
    try:
        data = json.loads(json_path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{json_path}: cannot be read: {error}") from None

    try:
        name = data["cell"]
        inputs = [pin["name"] for pin in data["pins"] if pin["direction"] == "input" and pin["name"] != CLOCK]
        devices = [Device(device["name"], device["role"], device["model"], device["drain"], device["gate"],
                          device["source"], float(device["w"]), float(device["l"]), int(device["fingers"]))
                   for device in data["devices"]]
        cell = Cell(name, data["function"], data["keeper"], float(data["width_um"]), float(data["height_um"]),
                    inputs, list(data["ports"]), devices, Path(netlist), parse_function(data["function"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{json_path}: missing or unreadable field {error}") from None

    ports = subckt_ports(netlist, name)
    if sorted(ports) != sorted(cell.ports):
        raise SimulationError(f"{netlist}: ports {' '.join(ports)} differ from {json_path}'s {' '.join(cell.ports)}")
    cell.ports = ports
    for needed in (CLOCK, OUTPUT, *SUPPLIES):
        if needed not in ports:
            raise SimulationError(f"{netlist}: .subckt {name} has no port {needed}")
    used = {pin for path in cell.paths for pin in path}
    if used != set(inputs):
        raise SimulationError(f"{json_path}: function pins {' '.join(sorted(used))} differ from the inputs "
                              f"{' '.join(sorted(inputs))}")
    return cell


# the ports of a subckt that holds the output inverter's devices as the extracted netlist names them
INVERTER_PORTS = ("VPWR", "VGND", "VPB", "VNB", "x", "Z")


def inverter_lines(netlist, cell):
    """Device lines of the subckt whose gate is X and that have Z on the drain or source."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except (OSError, ValueError) as error:
        raise SimulationError(f"{netlist}: cannot be read: {error}") from None
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate, source = words[1:4]
        if gate.lower() == "x" and "Z" in (drain, source):
            found.append(line)
    models = [re.search(r"sky130_fd_pr__(\w+)", line) for line in found]
    kinds = {model.group(1)[0] for model in models if model}
    if kinds != {"n", "p"}:
        raise SimulationError(f"{netlist}: subckt {cell} has no inverter of X driving Z (found {len(found)} devices)")
    return found
