"""Shared fixtures: one good gm_stage built once per session into build/test/ (its own run folder)."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from heliq import ROOT
from heliq.cells.gm_stage import gm_stage

TOOLS = ("klayout", "magic", "netgen", "ngspice")


def kit_present() -> bool:
    from heliq.tech import pdk_path

    return pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc").exists() and all(shutil.which(t) for t in TOOLS)


needs_kit = pytest.mark.skipif(not kit_present(), reason="nokit")


def fresh_build_dir(name: str) -> Path:
    """build/<name>/, emptied: one run folder per test module that needs its own."""
    d = ROOT / "build" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def test_dir() -> Path:
    return fresh_build_dir("test")


@pytest.fixture(scope="session")
def cell():
    return gm_stage()


@pytest.fixture(scope="session")
def good(cell, test_dir):
    """The good layout and its schematic netlist, written once."""
    gds = cell.write_gds(test_dir / "good" / "gm_stage.gds")
    sp = test_dir / "good" / "gm_stage.spice"
    sp.write_text(cell.netlist)
    return gds, sp


@pytest.fixture(scope="session")
def signoff_results(good, test_dir):
    """Every sign-off step on the good layout, run once: {step: (result, ok)}."""
    from heliq.signoff.steps import STEPS, run_step

    return {s: run_step(s, good[0], "gm_stage", good[1], test_dir / f"good_{s}") for s in STEPS}

