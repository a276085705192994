"""Sign-off runners. Each runs a field tool in its own run folder and returns a result object
holding numbers parsed from the tool's structured output (lyrdb, JSON, ngspice measures)."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..tech import pdk_path


def run_tool(cmd: list[str], cwd: Path, log_name: str, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run one tool, its output to a log in the run folder; never parse that log for a verdict."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(env or {})
    with open(cwd / log_name, "w") as log:
        return subprocess.run(cmd, cwd=cwd, env=e, stdout=log, stderr=subprocess.STDOUT, check=False)


def fresh_dir(path: Path) -> Path:
    path = Path(path).resolve()
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def magicrc() -> Path:
    return pdk_path("libs.tech", "magic", "sky130A.magicrc")


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
