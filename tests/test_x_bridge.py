"""The cell that the fault mcon_on_x damages has a met1 bridge on X that hangs on one mcon at each end."""

import json
import shutil
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CELL = "dom_or8_1"


def bridge_mcons(data):
    return [index for index, shape in enumerate(data["shapes_nm"]) if shape["layer"] == "viali" and shape["net"] == "X"]


@pytest.fixture(scope="module")
def drawn(ibkeep, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bridge") / CELL
    result = ibkeep("gen", f"cells/{CELL}/{CELL}.spec", "-o", folder)
    assert result.returncode == 0, result.stderr
    return folder


def test_x_of_the_fault_cell_has_a_met1_bridge(drawn):
    data = json.loads((drawn / f"{CELL}.json").read_text())
    assert len(bridge_mcons(data)) >= 2, f"{CELL} has no met1 bridge on X, so the fault mcon_on_x is a miss"
    assert any(shape["layer"] == "metal1" and shape["net"] == "X" for shape in data["shapes_nm"])


@pytest.mark.parametrize("which", [0, -1])
def test_dropping_either_end_of_the_bridge_opens_x(ibkeep, drawn, tmp_path, which):
    copy = tmp_path / CELL
    shutil.copytree(drawn, copy)
    path = copy / f"{CELL}.json"
    data = json.loads(path.read_text())
    mcons = bridge_mcons(data)
    del data["shapes_nm"][mcons[which]]
    path.write_text(json.dumps(data))
    result = ibkeep("check", copy)
    assert result.returncode == 1
    assert "open: X" in result.stdout


def test_the_drawn_cell_checks_clean(ibkeep, drawn):
    result = ibkeep("check", drawn)
    assert result.returncode == 0, result.stdout
