"""The spec reader: accepted specs, refusals with file, line and reason, and views left alone."""

import hashlib
import shutil
from pathlib import Path

import pytest

from legal_table import GRID, MODELS, read_table, template_path

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/spec")
BASE = CASES / "base.spec"
CELL = "dom_or2_1"
VIEWS = {f"{CELL}.{extension}" for extension in ("mag", "lef", "cdl", "json", "check")}

NFET = MODELS["nfet_01v8"]
PFET = MODELS["pfet_01v8_hvt"]

# specs inside every limit, with lines that `ibkeep spec` must print
ACCEPTED = {
    "base": [f"MN_PDN_A0 {NFET} w=0.42 l=0.15 fingers 0.42",
             f"MP_PRE {PFET} w=0.42 l=0.15 fingers 0.42",
             f"MN_FOOT {NFET} w=0.84 l=0.15 fingers 0.42 0.42"],
    "grid_0425": [f"MN_PDN_A0 {NFET} w=0.425 l=0.15 fingers 0.425"],
    "length_015": [f"MN_PDN_A0 {NFET} w=0.42 l=0.15 fingers 0.42"],
    "foot_065": [f"MN_FOOT {NFET} w=0.65 l=0.15 fingers 0.65"],
    "nested": [f"{CELL}: (A0 & A1) | (A2 & (A3 | A4)), conventional keeper",
               f"MN_PDN_A4 {NFET} w=0.42 l=0.15 fingers 0.42"],
    "pin_size_used": [f"MN_PDN_A0 {NFET} w=0.42 l=0.15 fingers 0.42",
                      f"MN_PDN_A1 {NFET} w=0.63 l=0.15 fingers 0.63"],
    "pin_near_reserved": [f"{CELL}: CLKB | XA | Z0 | SLEEPY | VPWR1, conventional keeper"],
    # PDN devices carry their own prefix, so a pin may share a name with another device
    "pin_device_inv": [f"MN_PDN_INV {NFET} w=0.42 l=0.15 fingers 0.42",
                       f"MN_INV {NFET} w=0.42 l=0.15 fingers 0.42"],
    "pin_device_foot": [f"MN_PDN_FOOT {NFET} w=0.42 l=0.15 fingers 0.42",
                        f"MN_FOOT {NFET} w=0.84 l=0.15 fingers 0.42 0.42"],
}

# specs the reader refuses: line of the refusal and words of its reason
REFUSED = {
    "paren_open": (3, ["unbalanced parentheses", "not closed"]),
    "paren_close": (3, ["unbalanced parentheses", "without '('"]),
    "empty_group": (3, ["empty group"]),
    "pin_repeated": (3, ["pin A0", "twice"]),
    "pin_vpwr": (3, ["pin VPWR", "named like"]),
    "pin_vgnd": (3, ["pin vgnd", "named like"]),
    "pin_vdd": (3, ["pin Vdd", "named like"]),
    "pin_clk": (3, ["pin Clk", "named like"]),
    "pin_z": (3, ["pin z", "named like"]),
    "pin_x": (3, ["pin X", "named like"]),
    "pin_sleep": (3, ["pin sleep", "named like"]),
    "statement_unknown": (4, ["unknown statement", "kepper"]),
    "statement_repeated": (10, ["'size pdn'", "repeats line 5"]),
    "width_pdn_0415": (5, ["W 0.415 um", "least W of 0.42 um"]),
    "width_precharge_0415": (7, ["W 0.415 um", "least W of 0.42 um"]),
    "grid_04225": (5, ["0.4225 um", "0.005 um grid"]),
    "grid_0423": (5, ["0.423 um", "0.005 um grid"]),
    "grid_length": (8, ["0.153 um", "0.005 um grid"]),
    "length_0145": (5, ["L 0.145 um", "under 0.15 um"]),
    "length_keeper_0145": (8, ["L 0.145 um", "under 0.15 um"]),
    "length_foot_long": (6, ["foot", "only keepers"]),
    "length_inverter_long": (9, ["inverter pfet", "only keepers"]),
    "foot_0655": (6, ["W 0.655 um", "no fingers"]),
    "foot_070": (6, ["W 0.7 um", "no fingers"]),
    "missing_cell": (10, ["no cell"]),
    "missing_function": (10, ["no function"]),
    "missing_keeper": (10, ["no keeper"]),
    "missing_foot": (10, ["foot", "needed"]),
    "keeper_count_modified": (8, ["modified keeper", "2 sizes"]),
    "keeper_count_conventional": (8, ["conventional keeper", "1 size"]),
    "sleep_without_keeper": (10, ["'size sleep'", "keeper sleep"]),
    "sleep_keeper_without_size": (10, ["sleep keeper", "'size sleep'"]),
    "pin_size_unused": (10, ["pin A2", "does not use"]),
    "empty": (1, ["no cell"]),
}

# Pins that clash with the cell's own nets. ngspice and netgen read the CDL without regard to
# case, so a0 is A0 and f is the foot node F there.
CLASHES = {
    "pin_internal_f": (3, ["pin F"]),
    "pin_internal_n1": (3, ["pin N1"]),
    "pin_case_repeated": (3, ["a0"]),
}

def microns(nanometres):
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


def snapshot(folder):
    found = {}
    for path in sorted(folder.rglob("*")):
        name = str(path.relative_to(folder))
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
    return found


def case(name):
    return CASES / f"{name}.spec"


def assert_accepted(ibkeep, spec, lines):
    result = ibkeep("spec", spec)
    assert result.returncode == 0 and result.stderr == "", f"{spec} refused: {result.stderr}"
    printed = [line.strip() for line in result.stdout.splitlines()]
    for line in lines:
        assert line in printed, f"{spec}: no line '{line}' in\n{result.stdout}"


def assert_refused(ibkeep, spec, line, words, views):
    """Both commands refuse with one FILE:LINE: REASON line, and the folder around DIR keeps its bytes."""
    before = snapshot(views.parent)
    for command in (["spec", spec], ["gen", spec, "-o", views]):
        result = ibkeep(*command)
        shown = f"ibkeep {' '.join(map(str, command))} exited {result.returncode}\n" \
                f"stdout: {result.stdout!r}\nstderr: {result.stderr!r}"
        assert result.returncode == 2, shown
        assert result.stdout == "", shown
        assert result.stderr.endswith("\n") and len(result.stderr.splitlines()) == 1, shown
        prefix = f"{spec}:{line}: "
        assert result.stderr.startswith(prefix), shown
        reason = result.stderr[len(prefix):]
        for word in words:
            assert word in reason, shown
    assert snapshot(views.parent) == before, f"{spec}: views in {views} changed"


@pytest.fixture(scope="session")
def earlier_views(ibkeep, tmp_path_factory):
    folder = tmp_path_factory.mktemp("earlier") / CELL
    result = ibkeep("gen", BASE, "-o", folder)
    if result.returncode != 0 or {path.name for path in folder.iterdir()} != VIEWS:
        pytest.fail(f"ibkeep gen {BASE} did not write {sorted(VIEWS)}: {result.stderr}")
    return folder


@pytest.fixture
def views(earlier_views, tmp_path):
    folder = tmp_path / "out" / CELL
    shutil.copytree(earlier_views, folder)
    return folder


# case files
def test_every_case_file_is_listed():
    listed = set(ACCEPTED) | set(REFUSED) | set(CLASHES)
    present = {path.stem for path in (REPOSITORY / CASES).glob("*.spec")}
    assert present == listed


@pytest.mark.parametrize("name", sorted((set(ACCEPTED) | set(REFUSED) | set(CLASHES)) - {"base", "empty"}))
def test_case_differs_from_base_in_one_line(name):
    base = (REPOSITORY / BASE).read_text().splitlines()
    lines = (REPOSITORY / case(name)).read_text().splitlines()
    assert len(lines) == len(base)
    assert sum(1 for ours, theirs in zip(lines, base) if ours != theirs) == 1


def test_empty_case_is_empty():
    assert (REPOSITORY / case("empty")).stat().st_size == 0


# accepted specs
def test_base_draws(earlier_views):
    assert {path.name for path in earlier_views.iterdir()} == VIEWS


@pytest.mark.parametrize("name", sorted(ACCEPTED))
def test_accepted(ibkeep, name):
    assert_accepted(ibkeep, case(name), ACCEPTED[name])


# refusals
@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(ibkeep, views, name):
    line, words = REFUSED[name]
    assert_refused(ibkeep, case(name), line, words, views)


@pytest.mark.parametrize("name", sorted(CLASHES))
def test_pin_clash_refused(ibkeep, views, name):
    line, words = CLASHES[name]
    assert_refused(ibkeep, case(name), line, words, views)


def test_missing_file(ibkeep, views):
    missing = CASES / "absent.spec"
    assert not (REPOSITORY / missing).exists()
    assert_refused(ibkeep, missing, 0, ["cannot be read"], views)


def test_folder_as_spec(ibkeep, views):
    assert_refused(ibkeep, CASES, 0, ["cannot be read"], views)


@pytest.mark.parametrize("byte", [b"\x00", b"\xff"], ids=["0x00", "0xff"])
def test_garbled_file(ibkeep, views, tmp_path, byte):
    lines = (REPOSITORY / BASE).read_bytes().split(b"\n")
    lines[2] = lines[2].replace(b"| ", b"|" + byte + b" ")
    garbled = tmp_path / "garbled.spec"
    garbled.write_bytes(b"\n".join(lines))
    assert_refused(ibkeep, garbled, 3, ["garbled"], views)


# keeper length at the top of its device's box in the legal sizes table
@pytest.mark.parametrize("device", sorted(MODELS))
def test_keeper_length_limit(ibkeep, views, tmp_path, device):
    rows = read_table(template_path())
    ours = [row for row in rows if row.device == device]
    assert ours, f"no {device} row in the legal sizes table"
    highest = max(ours, key=lambda row: row.length_max)
    width, top = highest.width_min, highest.length_max
    past = top + GRID
    assert not any(row.width_min <= width <= row.width_max and row.length_min <= past <= row.length_max for row in ours), \
        f"the table has a {device} box above L = {microns(top)} um"

    # the nfet keeper is the modified keeper's second device
    pfet = next(row for row in rows if row.device == "pfet_01v8_hvt")
    def spec(length, name):
        lines = (REPOSITORY / BASE).read_text().splitlines()
        size = f"{microns(width)}/{microns(length)}"
        if device == "nfet_01v8":
            lines[3] = "keeper    modified"
            size = f"{microns(pfet.width_min)}/{microns(pfet.length_min)} {size}"
        lines[7] = f"size keeper     {size}"
        path = tmp_path / f"{name}.spec"
        path.write_text("\n".join(lines) + "\n")
        return path

    instance = "MN_KEEP" if device == "nfet_01v8" else "MP_KEEP"
    assert_accepted(ibkeep, spec(top, "keeper_top"),
                    [f"{instance} {MODELS[device]} w={microns(width)} l={microns(top)} fingers {microns(width)}"])
    assert_refused(ibkeep, spec(past, "keeper_past"), 8, [f"L {microns(past)} um", "no fingers"], views)
