"""The kit and the tools that every view, sign-off and test needs, checked before any of them runs.

`python3 -m heliq.kit` prints the kit folder and the tools it found and exits 0, or prints one line for each thing
missing (PDK_ROOT unset, its folder or the kit's folder absent, PDK naming another kit, a kit file the flows read
absent or empty, a tool not on PATH) and exits 2. It imports the standard library and heliq.tech alone, so the
Makefile's `kit` target runs it with the base Python before the venv is made: `make` and `make test` stop there.
tests/conftest.py runs the same check before the first test and ends the session on a miss. There is no mode that
runs the tests without the kit: a run that checked no layout and no circuit is not a pass.
"""
from __future__ import annotations

import os
import shutil
import sys

from .tech import KIT_FILES, KitError, kit_file, kit_name, pdk_root

# Every tool a flow or test runs, with what it does here.
TOOLS = {
    "klayout": "KLayout DRC, the NPC, via and latch-up checks, the ring check, the layout pictures",
    "magic": "Magic DRC, extraction for LVS, RC extraction",
    "netgen": "LVS",
    "ngspice": "every simulation: sizing, benches, the PEX re-simulation",
}


def problems(env=None) -> list[str]:
    """One line for each thing missing; an empty list when the kit and every tool are there."""
    env = dict(os.environ) if env is None else dict(env)
    out = []
    try:
        root, name = pdk_root(env), kit_name(env)
    except KitError as e:
        out.append(str(e))
        root = name = None
    if root is not None:
        kit_dir = root / name
        if not root.is_dir():
            out.append(f"kit folder PDK_ROOT={root} does not exist")
        elif not kit_dir.is_dir():
            out.append(f"kit {name} is missing: no folder {kit_dir} (PDK_ROOT={root})")
        else:
            for key in KIT_FILES:
                f = kit_file(key, env)
                if not f.is_file():
                    out.append(f"kit file {f} is missing ({key})")
                elif f.stat().st_size == 0:
                    out.append(f"kit file {f} is empty ({key})")
    path = env.get("PATH", "")
    for tool, use in TOOLS.items():
        if shutil.which(tool, path=path) is None:
            out.append(f"tool {tool} is not on PATH (it runs {use})")
    return out


def found(env=None) -> str:
    """The kit folder and each tool's path, for the log of a run that passed the check."""
    env = dict(os.environ) if env is None else dict(env)
    tools = ", ".join(f"{t} {shutil.which(t, path=env.get('PATH', ''))}" for t in TOOLS)
    return f"kit {pdk_root(env) / kit_name(env)} ({len(KIT_FILES)} files read); tools: {tools}"


def main() -> int:
    p = problems()
    if p:
        for line in p:
            print(f"kit check FAILED: {line}", file=sys.stderr)
        print("kit check FAILED: no view, sign-off, simulation or test runs without the kit and the tools",
              file=sys.stderr)
        return 2
    print(f"kit check: {found()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
