"""The family of specs beyond the library: every one is drawn clean or refused by name."""

import re
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
FAMILY = REPOSITORY / "tests" / "cases" / "family"
CONFIG = REPOSITORY / "signoff" / "family.toml"

# Specs of classes the generator does not draw yet. Each stays a listed miss in signoff/pending
# until it routes, and then moves into signoff/family.toml.
UNDRAWN = {
    "dom_fam_and4_foot160": "ibkeep-gen:uneven_fingers",
    "dom_fam_oa22": "ibkeep-gen:oa22_unroutable",
    "dom_fam_or2_mk_invn084": "ibkeep-gen:split_inverter_nfet",
    "dom_fam_or2_mk_invn130": "ibkeep-gen:adjacent_gate_pads",
    "dom_fam_or4_foot195": "ibkeep-gen:adjacent_gate_pads",
}

# Specs that gen draws and ibkeep check passes, while the kit's KLayout deck finds npc.2 in the
# GDS that Magic writes from them. They stay out of the configuration until the NPC model holds.
DRAWN_WITH_NPC_GAP = {
    "dom_fam_ao21_mk_kw100": "ibkeep-gen:npc_magic_bridge",
    "dom_fam_or3_mk_invp300": "ibkeep-gen:npc_magic_bridge",
}


def configured():
    text = CONFIG.read_text()
    names = re.findall(r'"(dom_fam_\w+)"', text)
    assert names, f"{CONFIG} lists no cells"
    return names


def specs():
    found = sorted(path.stem for path in FAMILY.glob("*.spec"))
    assert found, f"no specs in {FAMILY}"
    return found


def test_every_family_spec_is_configured_or_listed_undrawn():
    listed = set(configured())
    for name in specs():
        places = [name in listed, name in UNDRAWN, name in DRAWN_WITH_NPC_GAP]
        assert places.count(True) == 1, f"{name} must be in exactly one of {CONFIG.name}, UNDRAWN and DRAWN_WITH_NPC_GAP"
    for name in listed | set(UNDRAWN) | set(DRAWN_WITH_NPC_GAP):
        assert (FAMILY / f"{name}.spec").is_file(), f"{name} has no spec in {FAMILY}"


def test_every_pending_row_named_here_is_in_the_list():
    pending = (REPOSITORY / "signoff" / "pending").read_text()
    for row in set(UNDRAWN.values()) | set(DRAWN_WITH_NPC_GAP.values()):
        assert re.search(rf"^{re.escape(row)}\s", pending, re.M), f"signoff/pending has no row {row}"


@pytest.fixture(scope="module")
def undrawn(ibkeep, tmp_path_factory):
    """Runs gen once on each undrawn spec; both tests below read the same run."""
    runs = {}

    def run(name):
        if name not in runs:
            output = tmp_path_factory.mktemp("family") / name
            spec = f"tests/cases/family/{name}.spec"
            runs[name] = (spec, output, ibkeep("gen", spec, "-o", output, timeout=300))
        return runs[name]

    return run


@pytest.mark.parametrize("name", sorted(UNDRAWN))
def test_an_undrawn_spec_is_refused_by_name(undrawn, name):
    spec, output, result = undrawn(name)
    if result.returncode == 0:
        pytest.fail(f"{name} now draws: move it into {CONFIG.name} and drop its pending row")
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith(f"{spec}: {name} is unroutable"), result.stderr
    assert "no views written" in result.stderr
    assert not output.exists()


# These are misses: each must draw once its generator class is built.
@pytest.mark.xfail(strict=True, reason="generator class not built yet, see UNDRAWN and signoff/pending")
@pytest.mark.parametrize("name", sorted(UNDRAWN))
def test_an_undrawn_spec_draws(undrawn, name):
    spec, output, result = undrawn(name)
    assert result.returncode == 0, result.stderr


# The miss itself: our check passes these although the deck does not. When the NPC model covers
# Magic's bridges, ibkeep check or gen must turn them down, or they must draw clean and join the
# configuration.
@pytest.mark.xfail(strict=True, reason="NPC model leaves out Magic's bridges, see signoff/pending")
@pytest.mark.parametrize("name", sorted(DRAWN_WITH_NPC_GAP))
def test_a_drawing_with_an_npc_gap_is_not_passed(ibkeep, tmp_path, name):
    output = tmp_path / name
    result = ibkeep("gen", f"tests/cases/family/{name}.spec", "-o", output, timeout=300)
    assert result.returncode == 0, result.stderr
    check = ibkeep("check", output)
    assert check.returncode != 0, check.stdout
