"""The spec reader: accepted specs, refusals with file, line and reason, and views left alone."""

import hashlib
import os
import re
import shutil
import time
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
    "length_keeper_016": [f"MP_KEEP {PFET} w=0.42 l=0.16 fingers 0.42"],
    "foot_065": [f"MN_FOOT {NFET} w=0.65 l=0.15 fingers 0.65"],
    "nested": [f"{CELL}: (A0 & A1) | (A2 & (A3 | A4)), conventional keeper",
               f"MN_PDN_A4 {NFET} w=0.42 l=0.15 fingers 0.42"],
    "pin_size_used": [f"MN_PDN_A0 {NFET} w=0.42 l=0.15 fingers 0.42",
                      f"MN_PDN_A1 {NFET} w=0.63 l=0.15 fingers 0.63"],
    "pin_near_reserved": [f"{CELL}: CLKB | XA | Z0 | SLEEPY | VPWR1, conventional keeper"],
    # PDN devices carry their own prefix, so a pin may share a name with another device
    "pin_device_inv": [f"MN_PDN_INV {NFET} w=0.42 l=0.15 fingers 0.42",
                       f"MN_INV {NFET} w=0.42 l=0.15 fingers 0.42"],
    "nesting_16": [f"{CELL}: A0 | A1, conventional keeper"],
    "inputs_16": [f"MN_PDN_A15 {NFET} w=0.42 l=0.15 fingers 0.42"],
    # 36 precharge fingers with the keeper and inverter take 38 sites, and a margin site at each side
    "width_precharge_36": [f"MP_PRE {PFET} w=36 l=0.15 fingers " + " ".join(["1"] * 36)],
    # two PDN fingers, 35 foot fingers and the inverter nfet, the same 40 sites
    "width_foot_2275": [f"MN_FOOT {NFET} w=22.75 l=0.15 fingers " + " ".join(["0.65"] * 35)],
    "pin_name_40": [f"MN_PDN_P012345678901234567890123456789012345678 {NFET} w=0.42 l=0.15 fingers 0.42"],
    "cell_name_40": ["dom_or2_xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx: A0 | A1, conventional keeper"],
    # names the netlist once took for inner nodes
    "pin_f": [f"MN_PDN_F {NFET} w=0.42 l=0.15 fingers 0.42"],
    "pin_n1": [f"{CELL}: (A0 & A1) | N1, conventional keeper"],
    "pin_s": [f"MN_PDN_S {NFET} w=0.42 l=0.15 fingers 0.42"],
    "pin_k": [f"MN_PDN_K {NFET} w=0.42 l=0.15 fingers 0.42"],
}

# specs the reader refuses: line of the refusal and words of its reason
REFUSED = {
    "paren_open": (3, ["unbalanced parentheses", "not closed", "at column 21"]),
    "paren_close": (3, ["unbalanced parentheses", "without '('", "at column 18"]),
    "function_tab": (3, ["without '('", "at column 17"]),
    "empty_group": (3, ["empty group", "at column 17"]),
    "pin_repeated": (3, ["pin A0", "twice", "at column 16"]),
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
    "length_keeper_0155": (8, ["L 0.155 um", "off the 0.005 um grid", "steps of 0.01 um"]),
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
    "nesting_17": (3, ["nested deeper than 16", "at column 27"]),
    "inputs_17": (3, ["more than 16 inputs", "at column 97"]),
    "inputs_64": (3, ["more than 16 inputs", "at column 97"]),
    "width_precharge_36005": (7, ["pfet row needs at least 41 sites", "widest cell is 40 sites"]),
    "width_foot_22755": (6, ["nfet row needs at least 41 sites", "widest cell is 40 sites"]),
    "width_pdn_9999995": (5, ["nfet row needs at least 30775 sites"]),
    "pin_underscore": (3, ["pin _ ", "begin with a letter"]),
    "pin_underscore_a": (3, ["pin _A ", "begin with a letter"]),
    "pin_name_41": (3, ["pin P0123456789012345678901234567890123456789 ", "longer than 40 characters"]),
    "cell_name_41": (2, ["cell dom_or2_", "longer than 40 characters"]),
    "cell_name_250": (2, ["cell aaaa", "longer than 40 characters"]),
    "cell_underscore": (2, ["cell _dom_or2_1 ", "begin with a letter"]),
    "cell_vpwr": (2, ["cell VPWR ", "named like"]),
    "cell_x": (2, ["cell x ", "named like"]),
    "cell_a0": (3, ["cell A0 ", "pin A0"]),
    "cell_a1_case": (3, ["cell a1 ", "pin A1"]),
}

# Pins that clash with the cell's own nets. ngspice and netgen read the CDL without regard to
# case, so a0 is A0 and keep is the modified keeper's node KEEP there.
CLASHES = {
    "pin_foot": (3, ["pin FOOT ", "named like"]),
    "pin_keep": (3, ["pin keep ", "named like"]),
    "pin_pdn": (3, ["pin pdn ", "named like"]),
    "pin_inverter": (3, ["pin Inverter ", "named like"]),
    "pin_stack": (3, ["pin Stack ", "named like"]),
    "pin_ser1": (3, ["pin SER1 ", "named like"]),
    "pin_case_repeated": (3, ["a0"]),
}

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OR8 = Path("tests/cases/limits/or8_least.spec")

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
    past = top + 2 * GRID  # the next L, since L moves in steps of 0.01 um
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


# limits on specs written at run time
def with_line(source, number, text, path):
    lines = (REPOSITORY / source).read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_deep_nesting_is_refused_without_a_crash(ibkeep, views, tmp_path):
    deep = with_line(BASE, 3, "function  " + "(" * 40000 + "A0" + ")" * 40000 + " | A1", tmp_path / "deep.spec")
    assert_refused(ibkeep, deep, 3, ["nested deeper than 16", "at column 27"], views)


@pytest.mark.parametrize("number, text, line, words", [
    (7, "size precharge  42", 7, ["pfet row needs at least 46 sites"]),
    (5, "size pdn        9999.995", 5, ["nfet row needs at least 123085 sites"]),
    (3, "function  " + " | ".join(f"A{i}" for i in range(64)), 3, ["more than 16 inputs"]),
], ids=["precharge_42", "pdn_9999995", "inputs_64"])
def test_or8_past_the_limits(ibkeep, views, tmp_path, number, text, line, words):
    assert (REPOSITORY / OR8).read_text().splitlines()[number - 1].split()[:2] == text.split()[:2]
    spec = with_line(OR8, number, text, tmp_path / "or8.spec")
    start = time.monotonic()
    assert_refused(ibkeep, spec, line, words, views)
    assert time.monotonic() - start < 5, f"{spec} took {time.monotonic() - start:.1f} s to refuse"


# line ends
@pytest.mark.parametrize("end", ["\n", "\r\n", "\r"], ids=["lf", "crlf", "cr"])
def test_line_ends(ibkeep, views, tmp_path, end):
    def converted(name):
        path = tmp_path / f"{name}.spec"
        path.write_bytes(end.join((REPOSITORY / case(name)).read_text().splitlines()).encode() + end.encode())
        return path

    assert_accepted(ibkeep, converted("base"), ACCEPTED["base"])
    assert_refused(ibkeep, converted("width_pdn_0415"), *REFUSED["width_pdn_0415"], views)
    assert_refused(ibkeep, converted("paren_close"), *REFUSED["paren_close"], views)


def test_mixed_line_ends(ibkeep, views, tmp_path):
    lines = (REPOSITORY / case("width_precharge_0415")).read_text().splitlines()
    mixed = tmp_path / "mixed.spec"
    mixed.write_bytes(b"".join(line.encode() + end for line, end in zip(lines, [b"\r", b"\r\n", b"\n"] * 4)))
    assert_refused(ibkeep, mixed, *REFUSED["width_precharge_0415"], views)


# A read that fails must never pass for an empty file. /proc/self/mem is a regular file, and a
# read at offset 0 fails with EIO because nothing is mapped there.
def test_failed_read(ibkeep, views):
    unreadable = Path("/proc/self/mem")
    assert unreadable.is_file(), f"{unreadable} is not a regular file on this machine"
    assert_refused(ibkeep, unreadable, 0, ["cannot be read: Input/output error"], views)


# names
def kit_input_pins():
    if not KIT_LEF.is_file():
        pytest.fail(f"{KIT_LEF} does not exist")
    pins, pin = set(), None
    for line in KIT_LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and len(words) > 1:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "INPUT"] and pin:
            pins.add(pin)
        elif words[:1] == ["END"] and words[1:2] == [pin]:
            pin = None
    if not pins:
        pytest.fail(f"{KIT_LEF} has no input pins")
    return sorted(pins)


def test_every_kit_input_pin_is_accepted(ibkeep, views, tmp_path):
    pins = kit_input_pins()
    assert {"S", "S0", "S1", "D1", "C1", "CLK_N", "SLEEP_B", "CLK", "SLEEP"} <= set(pins), pins
    for pin in pins:
        spec = with_line(BASE, 3, f"function  {pin}", tmp_path / f"pin_{pin}.spec")
        if pin in ("CLK", "SLEEP"):
            assert_refused(ibkeep, spec, 3, [f"pin {pin} ", "named like"], views)
        else:
            assert_accepted(ibkeep, spec, [f"MN_PDN_{pin} {NFET} w=0.42 l=0.15 fingers 0.42"])


def test_inner_nodes_apart_from_pins(ibkeep, tmp_path):
    """Pins named like the old inner nodes F, K, S and N1 draw as nets of their own."""
    spec = with_line(BASE, 3, "function  (S & K) | (F & N1)", tmp_path / "inner.spec")
    lines = spec.read_text().splitlines()
    lines[3], lines[7] = "keeper    modified", "size keeper     0.42 0.42"
    spec.write_text("\n".join(lines) + "\n")
    folder = tmp_path / "views" / CELL
    result = ibkeep("gen", spec, "-o", folder)
    assert result.returncode == 0, result.stderr

    cdl = (folder / f"{CELL}.cdl").read_text().splitlines()
    assert cdl[1].split() == [".SUBCKT", CELL, "S", "K", "F", "N1", "CLK", "VGND", "VNB", "VPB", "VPWR", "Z"]
    nets = {net for line in cdl if line.startswith("X") for net in line.split()[1:5]}
    assert nets == {"S", "K", "F", "N1", "SER1", "SER2", "X", "Z", "FOOT", "KEEP", "CLK", "VPWR", "VGND", "VPB",
                    "VNB"}, nets
    for pin in ("S", "K", "F", "N1"):
        gates = [line.split()[0] for line in cdl if line.startswith("X") and line.split()[2] == pin]
        assert gates == [f"XMN_PDN_{pin}"], f"{pin} drives {gates}"
        assert not any(pin in (line.split()[1], line.split()[3]) for line in cdl if line.startswith("X"))

    check = ibkeep("check", folder)
    assert check.returncode == 0, check.stdout + check.stderr
