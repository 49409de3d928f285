"""The output folder of `ibkeep gen`: what it may replace, what it refuses, and what it leaves behind."""

import hashlib
import os
import resource
import shutil
import signal
import stat
import subprocess
import tempfile
from pathlib import Path

import pytest

from conftest import BINARY

REPOSITORY = Path(__file__).resolve().parent.parent
BASE = Path("tests/cases/spec/base.spec")
CELL = "dom_or2_1"
VIEWS = sorted(f"{CELL}.{extension}" for extension in ("cdl", "check", "json", "lef", "mag"))
NOBODY = 65534


def snapshot(folder):
    """Every entry under folder with its kind, and the hash of each file's bytes."""
    found = {}
    for top, folders, files in os.walk(folder):
        for name in folders + files:
            path = Path(top) / name
            key = str(path.relative_to(folder))
            if path.is_symlink():
                found[key] = "link " + os.readlink(path)
            elif path.is_dir():
                found[key] = "folder"
            else:
                found[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def shown(result):
    return f"exit {result.returncode}\nstdout: {result.stdout!r}\nstderr: {result.stderr!r}"


def assert_refused(result, output, reason):
    assert result.returncode == 2, shown(result)
    assert result.stdout == "", shown(result)
    assert result.stderr == f"ibkeep: {output}: {reason}\n", shown(result)


def assert_written(result):
    assert result.returncode == 0, shown(result)
    assert result.stderr == "", shown(result)
    assert len(result.stdout.splitlines()) == 1 and result.stdout.startswith(f"{CELL}: "), shown(result)


def run_in(folder, *arguments, prefix=(), limit_size=None):
    """Runs the binary from folder, optionally under a prefix such as setpriv or a file size limit."""
    def limit():
        # Python ignores SIGXFSZ and the child gets the default back, which would kill it at the limit.
        signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
        resource.setrlimit(resource.RLIMIT_FSIZE, (limit_size, limit_size))

    return subprocess.run([*prefix, str(BINARY), *map(str, arguments)], cwd=folder, capture_output=True, text=True,
                          errors="replace", timeout=60, preexec_fn=limit if limit_size is not None else None)


def unprivileged():
    """Command prefix that drops root, as permission bits do not stop root; empty when not root."""
    if os.geteuid() != 0:
        return []
    setpriv = shutil.which("setpriv")
    if setpriv is None:
        pytest.fail("running as root and setpriv (util-linux) is missing, so permissions cannot be tested")
    return [setpriv, f"--reuid={NOBODY}", f"--regid={NOBODY}", "--clear-groups"]


def give_away(folder):
    if os.geteuid() == 0:
        for top, folders, files in os.walk(folder):
            for name in [top, *(Path(top) / entry for entry in folders + files)]:
                os.lchown(name, NOBODY, NOBODY)


@pytest.fixture(scope="session")
def earlier_views(ibkeep, tmp_path_factory):
    folder = tmp_path_factory.mktemp("earlier") / CELL
    result = ibkeep("gen", BASE, "-o", folder)
    assert_written(result)
    assert sorted(path.name for path in folder.iterdir()) == VIEWS
    return folder


@pytest.fixture
def views(earlier_views, tmp_path):
    folder = tmp_path / "views"
    shutil.copytree(earlier_views, folder)
    return folder


@pytest.fixture
def shared_folder():
    """A folder under the system temp folder, which the unprivileged user can reach (tmp_path is private)."""
    folder = Path(tempfile.mkdtemp(prefix="ibkeep-outputs-"))
    folder.chmod(0o755)
    yield folder
    for top, folders, _ in os.walk(folder):
        for name in folders:
            (Path(top) / name).chmod(0o755)
    folder.chmod(0o755)
    shutil.rmtree(folder)


# views written
def test_first_write(ibkeep, earlier_views, tmp_path):
    before = snapshot(tmp_path)
    result = ibkeep("gen", BASE, "-o", tmp_path / "views")
    assert_written(result)
    after = snapshot(tmp_path)
    expected = dict(before, views="folder")
    expected.update({f"views/{name}": value for name, value in snapshot(earlier_views).items()})
    assert after == expected


def test_first_write_makes_parents(ibkeep, earlier_views, tmp_path):
    result = ibkeep("gen", BASE, "-o", tmp_path / "a" / "b" / "views")
    assert_written(result)
    expected = {"a": "folder", "a/b": "folder", "a/b/views": "folder"}
    expected.update({f"a/b/views/{name}": value for name, value in snapshot(earlier_views).items()})
    assert snapshot(tmp_path) == expected


def test_replace_earlier_views(ibkeep, earlier_views, views, tmp_path):
    (views / f"{CELL}.mag").write_text("magic\n")
    result = ibkeep("gen", BASE, "-o", views)
    assert_written(result)
    expected = {"views": "folder"}
    expected.update({f"views/{name}": value for name, value in snapshot(earlier_views).items()})
    assert snapshot(tmp_path) == expected


def test_replace_views_of_another_cell(ibkeep, earlier_views, tmp_path):
    folder = tmp_path / "views"
    folder.mkdir()
    for name in VIEWS:
        (folder / name.replace(CELL, "dom_or3_1")).write_text("older\n")
    result = ibkeep("gen", BASE, "-o", folder)
    assert_written(result)
    assert snapshot(folder) == snapshot(earlier_views)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["views"]


@pytest.mark.parametrize("kept", [[], [f"{CELL}.check"]], ids=["empty", "one_view"])
def test_replace_partial_folder(ibkeep, earlier_views, tmp_path, kept):
    folder = tmp_path / "views"
    folder.mkdir()
    for name in kept:
        (folder / name).write_text("older\n")
    assert_written(ibkeep("gen", BASE, "-o", folder))
    assert snapshot(folder) == snapshot(earlier_views)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["views"]


@pytest.mark.parametrize("slashes", ["/", "//"], ids=["slash", "two_slashes"])
def test_trailing_slash_replaces(ibkeep, views, tmp_path, slashes):
    before = snapshot(tmp_path)
    assert_written(ibkeep("gen", BASE, "-o", f"{views}{slashes}"))
    assert snapshot(tmp_path) == before


def test_trailing_slash_first_write(ibkeep, earlier_views, tmp_path):
    assert_written(ibkeep("gen", BASE, "-o", f"{tmp_path / 'views'}/"))
    expected = {"views": "folder"}
    expected.update({f"views/{name}": value for name, value in snapshot(earlier_views).items()})
    assert snapshot(tmp_path) == expected


# refusals of the path
def test_file_as_target(ibkeep, tmp_path):
    target = tmp_path / "target.txt"
    target.write_text("notes\n")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", target), target, "is a file, not a folder")
    assert snapshot(tmp_path) == before


def test_link_as_target(ibkeep, views, tmp_path):
    link = tmp_path / "link"
    link.symlink_to(views.name)
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", link), link, "is a symbolic link, not a folder")
    assert snapshot(tmp_path) == before


def test_path_under_file(ibkeep, tmp_path):
    somefile = tmp_path / "somefile"
    somefile.write_text("notes\n")
    before = snapshot(tmp_path)
    for output in (somefile / "out", somefile / "deeper" / "out"):
        assert_refused(ibkeep("gen", BASE, "-o", output), output, f"{somefile} is not a folder")
    assert snapshot(tmp_path) == before


def test_spec_folder_of_a_cell(tmp_path):
    """gen cell/dom_or8_1.spec -o cell, with the committed views beside the spec."""
    shutil.copytree(REPOSITORY / "cells" / "dom_or8_1", tmp_path / "cell")
    before = snapshot(tmp_path)
    result = run_in(tmp_path, "gen", "cell/dom_or8_1.spec", "-o", "cell")
    assert_refused(result, "cell", "holds the spec cell/dom_or8_1.spec")
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("slash", ["", "/"], ids=["plain", "slash"])
def test_spec_own_folder(ibkeep, tmp_path, slash):
    own = tmp_path / "own"
    own.mkdir()
    spec = own / "base.spec"
    shutil.copy(REPOSITORY / BASE, spec)
    before = snapshot(tmp_path)
    output = f"{own}{slash}"
    assert_refused(ibkeep("gen", spec, "-o", output), output, f"holds the spec {spec}")
    assert snapshot(tmp_path) == before


def test_spec_below_target(ibkeep, tmp_path):
    spec = tmp_path / "top" / "cell" / "base.spec"
    spec.parent.mkdir(parents=True)
    shutil.copy(REPOSITORY / BASE, spec)
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", spec, "-o", tmp_path / "top"), tmp_path / "top", f"holds the spec {spec}")
    assert snapshot(tmp_path) == before


def test_spec_named_like_a_view(ibkeep, views, tmp_path):
    spec = views / f"{CELL}.check"
    shutil.copy(REPOSITORY / BASE, spec)
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", spec, "-o", views), views, f"holds the spec {spec}")
    assert snapshot(tmp_path) == before


def test_spec_through_link(ibkeep, views, tmp_path):
    """The spec is given by a link outside the folder, and its file inside is named like a view."""
    shutil.copy(REPOSITORY / BASE, views / f"{CELL}.check")
    link = tmp_path / "link.spec"
    link.symlink_to(views / f"{CELL}.check")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", link, "-o", views), views, f"holds the spec {link}")
    assert snapshot(tmp_path) == before


def test_extra_file(ibkeep, views, tmp_path):
    (views / "notes.txt").write_text("keep me\n")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", views), views, "holds notes.txt, which gen does not write")
    assert snapshot(tmp_path) == before


def test_extra_folder(ibkeep, views, tmp_path):
    (views / "runs").mkdir()
    (views / "runs" / f"{CELL}.mag").write_text("keep me\n")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", views), views, "holds runs, which gen does not write")
    assert snapshot(tmp_path) == before


def test_view_named_link(ibkeep, views, tmp_path):
    (tmp_path / "elsewhere.mag").write_text("keep me\n")
    (views / f"{CELL}.mag").unlink()
    (views / f"{CELL}.mag").symlink_to(tmp_path / "elsewhere.mag")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", views), views, f"holds {CELL}.mag, which gen does not write")
    assert snapshot(tmp_path) == before


def test_views_of_two_cells(ibkeep, views, tmp_path):
    shutil.copy(views / f"{CELL}.lef", views / "dom_or3_1.lef")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", views), views, f"holds views of both {CELL} and dom_or3_1")
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("name", [".mag", f"{CELL}.spice", f"{CELL}.mag.bak", "dom-or2.mag"])
def test_names_gen_does_not_write(ibkeep, views, tmp_path, name):
    (views / name).write_text("keep me\n")
    before = snapshot(tmp_path)
    assert_refused(ibkeep("gen", BASE, "-o", views), views, f"holds {name}, which gen does not write")
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("ending", [".", ".."])
def test_path_ending_in_dots(ibkeep, views, tmp_path, ending):
    before = snapshot(tmp_path)
    output = f"{views}/{ending}"
    assert_refused(ibkeep("gen", BASE, "-o", output), output, f"ends in '{ending}', give the folder by its own name")
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("output", [".", "..", "./", "../"], ids=["dot", "dotdot", "dot_slash", "dotdot_slash"])
def test_dot_from_views(earlier_views, tmp_path, output):
    """Run from inside earlier views, as `-o .` once left ..tmpNNN in the parent."""
    folder = tmp_path / "work" / "views"
    shutil.copytree(earlier_views, folder)
    before = snapshot(tmp_path)
    ending = output.rstrip("/")
    result = run_in(folder, "gen", REPOSITORY / BASE, "-o", output)
    assert_refused(result, output, f"ends in '{ending}', give the folder by its own name")
    assert snapshot(tmp_path) == before


def test_empty_path(earlier_views, tmp_path):
    folder = tmp_path / "work"
    shutil.copytree(earlier_views, folder / "views")
    before = snapshot(tmp_path)
    result = run_in(folder, "gen", REPOSITORY / BASE, "-o", "")
    assert_refused(result, "", "the output path is empty")
    assert snapshot(tmp_path) == before


def test_root_folder(ibkeep):
    assert_refused(ibkeep("gen", BASE, "-o", "/"), "/", "is the root folder")


def test_refused_before_spec_is_read(ibkeep, tmp_path):
    target = tmp_path / "target.txt"
    target.write_text("notes\n")
    result = ibkeep("gen", "tests/cases/spec/absent.spec", "-o", target)
    assert_refused(result, target, "is a file, not a folder")


def test_refused_before_routing(ibkeep, tmp_path):
    """dom_or8_mk_1 takes over a second to place and route, and a refusal must not wait for it."""
    target = tmp_path / "target.txt"
    target.write_text("notes\n")
    result = ibkeep("gen", "cells/dom_or8_mk_1/dom_or8_mk_1.spec", "-o", target, timeout=0.5)
    assert_refused(result, target, "is a file, not a folder")


# permissions, as an unprivileged user
def test_folder_read_only(earlier_views, shared_folder):
    shutil.copytree(earlier_views, shared_folder / "views")
    shutil.copy(REPOSITORY / BASE, shared_folder / "base.spec")
    give_away(shared_folder)
    (shared_folder / "views").chmod(0o555)
    before = snapshot(shared_folder)
    result = run_in(shared_folder, "gen", "base.spec", "-o", "views", prefix=unprivileged())
    assert_refused(result, "views", "the folder is not writable")
    assert snapshot(shared_folder) == before


@pytest.mark.parametrize("output", ["views", "new/views"], ids=["replace", "new"])
def test_parent_read_only(earlier_views, shared_folder, output):
    shutil.copytree(earlier_views, shared_folder / "views")
    shutil.copy(REPOSITORY / BASE, shared_folder / "base.spec")
    give_away(shared_folder)
    shared_folder.chmod(0o555)
    before = snapshot(shared_folder)
    result = run_in(shared_folder, "gen", "base.spec", "-o", output, prefix=unprivileged())
    assert_refused(result, output, ". is not writable")
    assert snapshot(shared_folder) == before


def test_folder_writable_as_user(earlier_views, shared_folder):
    """Just inside the check above: the same folders, writable, are replaced."""
    shutil.copytree(earlier_views, shared_folder / "views")
    shutil.copy(REPOSITORY / BASE, shared_folder / "base.spec")
    give_away(shared_folder)
    result = run_in(shared_folder, "gen", "base.spec", "-o", "views", prefix=unprivileged())
    assert_written(result)
    assert sorted(path.name for path in shared_folder.iterdir()) == ["base.spec", "views"]
    assert sorted(path.name for path in (shared_folder / "views").iterdir()) == VIEWS


def root_only():
    if os.geteuid() != 0:
        pytest.fail("a folder owned by another user needs root to set up")


def test_sticky_parent(earlier_views, shared_folder):
    root_only()
    shutil.copytree(earlier_views, shared_folder / "views")
    shutil.copy(REPOSITORY / BASE, shared_folder / "base.spec")
    (shared_folder / "views").chmod(0o777)
    shared_folder.chmod(0o1777)
    before = snapshot(shared_folder)
    result = run_in(shared_folder, "gen", "base.spec", "-o", "views", prefix=unprivileged())
    assert_refused(result, "views", "belongs to another user in the sticky folder .")
    assert snapshot(shared_folder) == before


def test_sticky_folder(earlier_views, shared_folder):
    root_only()
    shutil.copytree(earlier_views, shared_folder / "views")
    shutil.copy(REPOSITORY / BASE, shared_folder / "base.spec")
    os.lchown(shared_folder, NOBODY, NOBODY)
    (shared_folder / "views").chmod(stat.S_ISVTX | 0o777)
    before = snapshot(shared_folder)
    result = run_in(shared_folder, "gen", "base.spec", "-o", "views", prefix=unprivileged())
    assert_refused(result, "views", f"holds {VIEWS[0]}, which belongs to another user in a sticky folder")
    assert snapshot(shared_folder) == before


# failed writes leave nothing behind
FILE_SIZE_LIMIT = 1000


def test_failed_write_keeps_old_views(earlier_views, views, tmp_path):
    assert (earlier_views / f"{CELL}.cdl").stat().st_size < FILE_SIZE_LIMIT < (earlier_views / f"{CELL}.mag").stat().st_size
    before = snapshot(tmp_path)
    result = run_in(REPOSITORY, "gen", BASE, "-o", views, limit_size=FILE_SIZE_LIMIT)
    assert_refused(result, views, f"cannot write {CELL}.mag: File too large")
    assert snapshot(tmp_path) == before


def test_failed_write_removes_new_parents(earlier_views, tmp_path):
    output = tmp_path / "a" / "b" / "views"
    result = run_in(REPOSITORY, "gen", BASE, "-o", output, limit_size=FILE_SIZE_LIMIT)
    assert_refused(result, output, f"cannot write {CELL}.mag: File too large")
    assert snapshot(tmp_path) == {}
