"""The family of specs beyond the library: every one is drawn clean or refused by name."""

import re
from pathlib import Path

import pytest

from legal_table import template_path
from refusal_times import search_budget, unroutable_problems, widest_survey

REPOSITORY = Path(__file__).resolve().parent.parent
FAMILY = REPOSITORY / "tests" / "cases" / "family"
CONFIG = REPOSITORY / "signoff" / "family.toml"
HANG = 600  # a net for a hang, far above any run; a spec that reaches it fails

# Specs of classes the generator does not draw yet. Each stays a listed miss in signoff/pending
# until it routes, and then moves into signoff/family.toml.
UNDRAWN = {
    "dom_fam_ao22_mk_pdn084": "ibkeep-gen:split_stacks",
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
        places = [name in listed, name in UNDRAWN]
        assert places.count(True) == 1, f"{name} must be in exactly one of {CONFIG.name} and UNDRAWN"
    for name in listed | set(UNDRAWN):
        assert (FAMILY / f"{name}.spec").is_file(), f"{name} has no spec in {FAMILY}"


def test_every_pending_row_named_here_is_in_the_list():
    pending = (REPOSITORY / "signoff" / "pending").read_text()
    for row in set(UNDRAWN.values()):
        assert re.search(rf"^{re.escape(row)}\s", pending, re.M), f"signoff/pending has no row {row}"


@pytest.fixture(scope="module")
def undrawn(ibkeep, tmp_path_factory):
    """Runs gen once on each undrawn spec; both tests below read the same run."""
    runs = {}

    def run(name):
        if name not in runs:
            output = tmp_path_factory.mktemp("family") / name
            spec = f"tests/cases/family/{name}.spec"
            runs[name] = (spec, output, ibkeep("gen", spec, "-o", output, timeout=HANG))
        return runs[name]

    return run


@pytest.mark.parametrize("name", sorted(UNDRAWN))
def test_an_undrawn_spec_is_refused_by_name(undrawn, name):
    spec, output, result = undrawn(name)
    if result.returncode == 0:
        pytest.fail(f"{name} now draws: move it into {CONFIG.name} and drop its pending row")
    assert result.returncode == 1, result.stderr
    template = template_path().read_text()
    problems = unroutable_problems(result.stderr, spec, name, search_budget(template), widest_survey(template))
    assert not problems, f"{'; '.join(problems)}: {result.stderr}"
    assert not output.exists()


# These are misses: each must draw once the generator draws its class.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the generator does not draw this class yet, see UNDRAWN and signoff/pending")
@pytest.mark.parametrize("name", sorted(UNDRAWN))
def test_an_undrawn_spec_draws(undrawn, name):
    spec, output, result = undrawn(name)
    assert result.returncode == 0, result.stderr
