# dom_or8_mk_1 at tt as make built it, and its fixtures, for the checks against second simulations
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build"
CELL = "dom_or8_mk_1"
TYPICAL = "tt_025C_1v80"

sys.path.insert(0, str(REPOSITORY))

from sim.bench import Bench
from sim.cell import read_cell
from sim.spice import read_corners


@pytest.fixture(scope="module")
def corner():
    return typical_corner()


@pytest.fixture(scope="module")
def cell():
    return built_cell()


@pytest.fixture(scope="module")
def bench(cell, corner, tmp_path_factory):
    opened = Bench(cell, corner, tmp_path_factory.mktemp("bench"))
    yield opened
    opened.close()


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make first")
    return path


def typical_corner():
    return next(entry for entry in read_corners(REPOSITORY / "signoff/ibkeep.limits.toml") if entry.name == TYPICAL)


def built_cell():
    return read_cell(built(BUILD / f"cells/{CELL}/{CELL}.json"), built(BUILD / f"extracted/{CELL}.spice"))
