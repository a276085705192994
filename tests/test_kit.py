"""The kit and tool check (heliq.kit) and the session's own rules (tests/conftest.py).

Issue 37: with no kit, an unknown kit or a tool off PATH, `make test` and `.ci/run` must fail naming what is missing,
before any test runs; a skipped test must fail the session. The cases of shared/cases/c-nokit (copied to
tests/fixtures/c-nokit/README.md) run here on a copy of the tree as a fresh clone has it (no venv, no build/).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from heliq import ROOT
from heliq.kit import TOOLS, problems
from heliq.tech import KIT, KIT_FILES, KitError, kit_file

from conftest import KIT_EXIT

CASES = ROOT / "tests" / "cases" / "kit"
FIXTURE = ROOT / "tests" / "fixtures" / "c-nokit" / "README.md"
CASE_SECONDS = 60  # shared/cases/c-nokit: each command ends within a minute


def _env(**kw) -> dict[str, str]:
    """The session's environment without make's and the venv's variables, with kw set (None removes a name)."""
    e = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "VIRTUAL_ENV")}
    for k, v in kw.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return e


def _path_without(tools, shim: Path) -> str:
    """PATH with the named tools gone and every other command of their folders kept (through a folder of links)."""
    shim.mkdir(parents=True, exist_ok=True)
    dirs = os.environ["PATH"].split(os.pathsep)
    held = {d for d in dirs if any((Path(d) / t).exists() for t in tools)}
    for d in held:
        for f in Path(d).iterdir():
            if f.name not in tools and not (shim / f.name).exists():
                (shim / f.name).symlink_to(f)
    path = os.pathsep.join([str(shim)] + [d for d in dirs if d not in held])
    assert all(shutil.which(t, path=path) is None for t in tools)
    return path


def _fake_kit(root: Path, skip: str | None = None, empty: str | None = None) -> Path:
    """A PDK_ROOT whose sky130A holds a link to each real kit file, less `skip`, with `empty` an empty file."""
    for key, parts in KIT_FILES.items():
        f = root / KIT / Path(*parts)
        f.parent.mkdir(parents=True, exist_ok=True)
        if key == empty:
            f.write_text("")
        elif key != skip:
            f.symlink_to(kit_file(key))
    return root


# ---- the check itself, on crafted environments -----------------------------------------------------------------

def test_the_kit_and_tools_of_this_machine_pass():
    assert problems() == []


@pytest.mark.parametrize("name", ["nokit", ""])
def test_an_unknown_kit_name_fails_naming_it(name):
    p = problems(_env(PDK=name))
    assert len(p) == 1 and f"kit {name!r} (PDK={name})" in p[0]
    with pytest.raises(KitError, match=f"kit {name!r}"):
        kit_file("ngspice_lib", _env(PDK=name))


def test_pdk_unset_reads_the_kit_the_project_is_drawn_for():
    assert problems(_env(PDK=None)) == []
    assert kit_file("ngspice_lib", _env(PDK=None)).parent.parent.parent.name == KIT


def test_pdk_root_unset_fails_naming_it():
    p = problems(_env(PDK_ROOT=None))
    assert len(p) == 1 and "PDK_ROOT is not set" in p[0]
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_file("magicrc", _env(PDK_ROOT=None))


def test_a_kit_folder_that_does_not_exist_fails_naming_it(tmp_path):
    p = problems(_env(PDK_ROOT=str(tmp_path / "gone")))
    assert p == [f"kit folder PDK_ROOT={tmp_path / 'gone'} does not exist"]


def test_an_empty_kit_folder_fails_naming_the_kit_folder(tmp_path):
    p = problems(_env(PDK_ROOT=str(tmp_path)))
    assert len(p) == 1 and str(tmp_path / KIT) in p[0] and "missing" in p[0]


def test_a_fake_kit_with_every_file_passes(tmp_path):
    assert problems(_env(PDK_ROOT=str(_fake_kit(tmp_path)))) == []


@pytest.mark.parametrize("key", sorted(KIT_FILES))
def test_one_kit_file_missing_fails_naming_it_alone(tmp_path, key):
    p = problems(_env(PDK_ROOT=str(_fake_kit(tmp_path, skip=key))))
    assert p == [f"kit file {tmp_path / KIT / Path(*KIT_FILES[key])} is missing ({key})"]


@pytest.mark.parametrize("key", sorted(KIT_FILES))
def test_one_kit_file_empty_fails_naming_it_alone(tmp_path, key):
    p = problems(_env(PDK_ROOT=str(_fake_kit(tmp_path, empty=key))))
    assert p == [f"kit file {tmp_path / KIT / Path(*KIT_FILES[key])} is empty ({key})"]


def test_a_kit_file_key_not_in_the_table_raises():
    with pytest.raises(KeyError, match="known files"):
        kit_file("no_such_file")


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_one_tool_off_path_fails_naming_it_alone(tmp_path, tool):
    p = problems(_env(PATH=_path_without([tool], tmp_path / "bin")))
    assert len(p) == 1 and p[0].startswith(f"tool {tool} is not on PATH")


def test_every_tool_off_path_fails_naming_each(tmp_path):
    p = problems(_env(PATH=_path_without(list(TOOLS), tmp_path / "bin")))
    assert [ln.split()[1] for ln in p] == list(TOOLS)


def test_a_tool_that_is_not_executable_fails(tmp_path):
    path = _path_without(["ngspice"], tmp_path / "bin")
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n")  # no execute bit
    p = problems(_env(PATH=path))
    assert len(p) == 1 and p[0].startswith("tool ngspice is not on PATH")


def test_every_tool_the_code_runs_is_checked():
    """Each command list in heliq/ starts with a tool of TOOLS (a new tool must join the check)."""
    ran = set()
    for f in (ROOT / "heliq").rglob("*.py"):
        ran |= set(re.findall(r'\[\s*"([A-Za-z0-9_.-]+)",\s*"-', f.read_text()))
    assert ran and ran <= set(TOOLS), sorted(ran - set(TOOLS))


def test_the_kit_is_read_through_kit_file_alone():
    """No module but heliq/tech.py names a path inside the kit or reads PDK_ROOT: every kit file is checked."""
    pat = re.compile(r"libs\.(tech|ref)|[\"']PDK(_ROOT)?[\"']")
    named = [str(f.relative_to(ROOT)) for f in list((ROOT / "heliq").rglob("*.py")) + list((ROOT / "flow").iterdir())
             if f.is_file() and f.name != "tech.py" and pat.search(f.read_text())]
    assert named == []


# ---- the command line: base Python, no third-party import ---------------------------------------------------------

def _kit_cli(env) -> subprocess.CompletedProcess:
    # -S: no site-packages, so the check runs as it does before the venv exists
    return subprocess.run([sys.executable, "-S", "-m", "heliq.kit"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_the_command_passes_and_names_the_kit_and_each_tool():
    r = _kit_cli(_env())
    assert r.returncode == 0, r.stderr
    assert f"{os.environ['PDK_ROOT']}/{KIT}" in r.stdout and all(f"{t} /" in r.stdout for t in TOOLS)


def test_the_command_fails_on_nokit_naming_it():
    r = _kit_cli(_env(PDK="nokit"))
    assert r.returncode == 2 and r.stdout == ""
    assert any("kit check FAILED" in ln and "'nokit'" in ln for ln in r.stderr.splitlines())


# ---- the test session: the check before the first test, no test skipped ---------------------------------------

def _pytest(case: str, env) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(CASES / case)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("kw, named", [({"PDK": "nokit"}, "'nokit'"), ({"PDK_ROOT": None}, "PDK_ROOT is not set")])
def test_the_session_stops_before_any_test_without_the_kit(kw, named):
    r = _pytest("passes.py", _env(**kw))
    assert r.returncode == KIT_EXIT, r.stdout
    assert named in r.stdout and "passed" not in r.stdout


def test_the_session_stops_before_any_test_with_a_tool_off_path(tmp_path):
    r = _pytest("passes.py", _env(PATH=_path_without(["netgen"], tmp_path / "bin")))
    assert r.returncode == KIT_EXIT and "tool netgen is not on PATH" in r.stdout and "passed" not in r.stdout


@pytest.mark.parametrize("case, status, named", [
    ("passes.py", 0, None),
    ("skips.py", 1, "skips.py::test_planted_skip"),
    ("skipif.py", 1, "skipif.py::test_planted_skipif"),
    ("xfails.py", 1, "xfails.py::test_planted_xfail"),
    ("xpasses.py", 1, "xpasses.py::test_planted_xpass"),
    ("module_skip.py", 1, "module_skip.py"),
    ("one_skip.py", 1, "one_skip.py::test_planted_skip_among_passes"),
])
def test_a_test_not_run_fails_the_session(case, status, named):
    r = _pytest(case, _env())
    assert r.returncode == status, r.stdout
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("NOT RUN, counted as a failure:")]
    assert [named in ln for ln in lines] == ([True] if named else [])


# ---- shared/cases/c-nokit: the commands on a copy of the tree as a fresh clone has it --------------------------

def _fresh_tree(dest: Path) -> Path:
    """The tracked and new files of the work tree (what a clone of it gets), without .venv, build/ or ignored files."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split("\0")
    for rel in filter(None, files):
        src = ROOT / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
    return dest


def _case(cmd: list[str], env, tree: Path) -> tuple[subprocess.CompletedProcess, float]:
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=tree, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r, time.monotonic() - t0


def test_the_fixture_lists_the_three_commands_run_here():
    rows = [ln for ln in FIXTURE.read_text().splitlines() if ln.startswith("| `")]
    assert [re.match(r"\| `([^`]*)`", ln).group(1) for ln in rows] == [
        "PDK=nokit make test", "PDK_ROOT=<an empty folder> bash .ci/run", "make test"]
    assert all("non-zero exit" in ln for ln in rows)


@pytest.mark.parametrize("case", ["nokit", "empty_root", "all_tools"] + [f"tool_{t}" for t in sorted(TOOLS)])
def test_c_nokit_case_fails_fast_naming_what_is_missing(tmp_path, case):
    tree = _fresh_tree(tmp_path / "clone")
    home = tmp_path / "home"
    home.mkdir()
    env = _env(HOME=str(home), CI="true")
    if case == "nokit":
        cmd, env["PDK"], named = ["make", "test"], "nokit", ["'nokit'"]
    elif case == "empty_root":
        (tmp_path / "empty").mkdir()
        cmd, env["PDK_ROOT"], named = ["bash", ".ci/run"], str(tmp_path / "empty"), [f"{tmp_path / 'empty'}/{KIT}"]
    else:
        tools = list(TOOLS) if case == "all_tools" else [case.removeprefix("tool_")]
        cmd, env["PATH"] = ["make", "test"], _path_without(tools, tmp_path / "bin")
        named = [f"tool {t} is not on PATH" for t in tools]
    r, seconds = _case(cmd, env, tree)
    out = r.stdout + r.stderr
    assert r.returncode != 0, out[-2000:]
    failed = [ln for ln in out.splitlines() if ln.startswith("kit check FAILED")]
    assert all(any(n in ln for ln in failed) for n in named), out[-2000:]
    assert seconds < CASE_SECONDS
    assert not (tree / ".venv").exists() and not (tree / "build").exists()  # stopped before set-up and any test
