# the legal sizes table of src/hd_template.hpp, as the tests read it
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}
GRID = 5

ROW = re.compile(r"\{\s*Device::(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\}\s*,?")
DECLARATION = re.compile(r"(?:inline\s+)?(?:static\s+)?constexpr\s+std::array<\s*LegalSize\s*,\s*(\d+)\s*>\s+legal_sizes\s*=?\s*\{\{?")
CLOSING = re.compile(r"\}?\}\s*;")

@dataclass(frozen=True)
class Box:
    device: str
    width_min: int
    width_max: int
    length_min: int
    length_max: int

    def points(self):
        """The four corners and the middle of each edge, on the grid."""
        widths = (self.width_min, middle(self.width_min, self.width_max), self.width_max)
        lengths = (self.length_min, middle(self.length_min, self.length_max), self.length_max)
        found = [(self.device, width, length) for width in widths for length in lengths
                 if width != widths[1] or length != lengths[1]]
        return list(dict.fromkeys(found))


def middle(low, high):
    return (low + high) // 2 // GRID * GRID


def template_path():
    return Path(os.environ.get("IBKEEP_TEMPLATE") or REPOSITORY / "src/hd_template.hpp")


def read_table(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist")
    lines = path.read_text().split("\n")
    begin = [number for number, line in enumerate(lines) if "// legal sizes begin" in line]
    end = [number for number, line in enumerate(lines) if "// legal sizes end" in line]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        pytest.fail(f"{path} needs exactly one '// legal sizes begin' line followed by one '// legal sizes end' line")

    boxes, declared = [], None
    for number in range(begin[0] + 1, end[0]):
        text = lines[number].split("//")[0].strip()
        where = f"{path}:{number + 1}"
        if not text or CLOSING.fullmatch(text):
            continue
        declaration = DECLARATION.fullmatch(text)
        if declaration:
            declared = int(declaration[1])
            continue
        rows = ROW.findall(text)
        if not rows or ROW.sub("", text).strip():
            pytest.fail(f"{where}: cannot read {lines[number].strip()!r}")
        for device, *text_sizes in rows:
            sizes = list(map(int, text_sizes))
            box = Box(device, *sizes)
            if device not in MODELS:
                pytest.fail(f"{where}: no model is known for Device::{device}")
            if any(size % GRID for size in sizes):
                pytest.fail(f"{where}: {box} is off the {GRID} nm grid")
            if box.width_min > box.width_max or box.length_min > box.length_max:
                pytest.fail(f"{where}: {box} has a minimum above its maximum")
            boxes.append(box)

    if not boxes:
        pytest.fail(f"{path} has no rows between the legal sizes markers")
    # A shorter list than the array's size would be padded with zero rows by the compiler.
    if declared is not None and declared != len(boxes):
        pytest.fail(f"{path}: legal_sizes is declared with {declared} rows but {len(boxes)} are written")
    return boxes
