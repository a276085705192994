"""Sign-off runners. Each runs a field tool in its own run folder and returns a result object
holding numbers parsed from the tool's structured output (lyrdb, JSON, ngspice measures)."""
from __future__ import annotations

from pathlib import Path

from ..runs import fresh_dir, run_tool  # noqa: F401  (the runners import them from here)
from ..tech import pdk_path


def magicrc() -> Path:
    return pdk_path("libs.tech", "magic", "sky130A.magicrc")


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
