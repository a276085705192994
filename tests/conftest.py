"""Shared fixtures: one good gm_stage built once per session into build/test/ (its own run folder).

Before the first test the session runs the kit and tool check (heliq.kit) and ends with exit 3, naming what is
missing, when it fails: no test is skipped for want of a kit. After the last test, a skipped or xfailed test fails
the session: nothing here may be skipped.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from heliq import ROOT
from heliq.cells.gm_stage import gm_stage

KIT_EXIT = 3  # the session's exit status when the kit check fails

# Marks a test that runs a tool or reads the kit. It skips nothing: the session does not start without them.
needs_kit = pytest.mark.needs_kit


def pytest_configure(config):
    config.addinivalue_line("markers", "needs_kit: runs a field tool or reads the kit (checked before any test)")


def pytest_sessionstart(session):
    from heliq.kit import problems

    missing = problems()
    if missing:
        pytest.exit("kit check FAILED, no test ran:\n" + "\n".join(f"kit check FAILED: {m}" for m in missing),
                    returncode=KIT_EXIT)


_NOT_RUN: list[str] = []


def _not_run(report) -> None:
    """A skipped test or module, or one marked xfail (failing or not), is recorded as not run."""
    if hasattr(report, "wasxfail"):
        _NOT_RUN.append(f"{report.nodeid}: marked xfail ({report.outcome})")
    elif report.skipped:
        why = report.longrepr[2] if isinstance(report.longrepr, tuple) else str(report.longrepr)
        _NOT_RUN.append(f"{report.nodeid}: skipped: {why}")


pytest_runtest_logreport = _not_run
pytest_collectreport = _not_run


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN and session.exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    for line in _NOT_RUN:
        terminalreporter.write_line(f"NOT RUN, counted as a failure: {line}", red=True)


def fresh_build_dir(name: str) -> Path:
    """build/<name>/, emptied: one run folder per test module that needs its own."""
    d = ROOT / "build" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def table_rows(readme: Path) -> list[list[str]]:
    """Every row of a case folder's README tables as its cells, header rows included, separator rows left out;
    a README without a table raises."""
    rows = [[c.strip() for c in ln.strip()[1:-1].split("|")] for ln in Path(readme).read_text().splitlines()
            if ln.startswith("| ") and ln.rstrip().endswith("|")]
    rows = [r for r in rows if not all(set(c) <= set("-: ") for c in r)]
    if not rows:
        raise ValueError(f"{readme} holds no table of cases")
    return rows


def case_rows(readme: Path, suffix: str) -> dict[str, list[str]]:
    """{file name: the other cells of its row} from a case folder's README table (table_rows), rows whose first
    cell is a file ending in `suffix`; a file named twice or no such row at all raises."""
    out: dict[str, list[str]] = {}
    for cells in table_rows(readme):
        if re.fullmatch(rf"\S+{re.escape(suffix)}", cells[0]):
            if cells[0] in out:
                raise ValueError(f"fixture table row not read (file named twice): {cells}")
            out[cells[0]] = cells[1:]
    if not out:
        raise ValueError(f"{readme} holds no table of cases")
    return out


def case_table(readme: Path, suffix: str, good: str, bad: str, column: int = 1) -> dict[str, bool]:
    """{file name: its expected verdict is `good`} from a case folder's README table (case_rows): the verdict is
    the first word of the row's `column` (1: the cell after the file, | file | expected | why |); a row of another
    verdict raises."""
    out = {}
    for name, cells in case_rows(readme, suffix).items():
        words = cells[column - 1].split() if len(cells) >= column else []
        if not words or words[0] not in (good, bad):
            raise ValueError(f"fixture table row of {name} not read: {cells}")
        out[name] = words[0] == good
    return out


@pytest.fixture(scope="session")
def test_dir() -> Path:
    return fresh_build_dir("test")


@pytest.fixture(scope="session")
def cell():
    return gm_stage()


@pytest.fixture(scope="session")
def good(cell, test_dir):
    """The good layout, its schematic netlist and its LEF, written once."""
    from heliq.cell import lef_text

    gds = cell.write_gds(test_dir / "good" / "gm_stage.gds")
    sp = test_dir / "good" / "gm_stage.spice"
    sp.write_text(cell.netlist)
    (test_dir / "good" / "gm_stage.lef").write_text(lef_text(cell))
    return gds, sp


@pytest.fixture(scope="session")
def signoff_results(good, test_dir):
    """Every sign-off step on the good layout, run once: {step: (result, ok)}."""
    from heliq.signoff.steps import STEPS, run_step

    return {s: run_step(s, good[0], "gm_stage", good[1], test_dir / f"good_{s}", good[1].with_suffix(".lef"))
            for s in STEPS}

