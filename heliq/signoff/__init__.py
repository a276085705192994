"""Sign-off runners. Each runs a field tool in its own run folder and returns a result object
holding numbers parsed from the tool's structured output (lyrdb, JSON, ngspice measures)."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import ROOT
from ..runs import fresh_dir, run_tool  # noqa: F401  (the runners import them from here)
from ..tech import kit_file

MAGIC_RC = ROOT / "flow" / "magic_rc.tcl"  # reads the kit's magicrc as one script
MAGIC_RUN = ROOT / "flow" / "magic_run.tcl"  # runs one flow script, then writes the DONE file


def run_magic(script: Path, run_dir: Path, log_name: str, env: dict[str, str]) -> subprocess.CompletedProcess:
    """Magic (no display) on one flow script in `run_dir`, through flow/magic_rc.tcl and flow/magic_run.tcl, with
    the script's `env`. Magic exits 0 whatever happens: the run counts as finished only when the driver wrote
    its DONE file, after the kit's magicrc and the whole script ran without an error (else ToolStopped)."""
    done = Path(run_dir).resolve() / "magic.done"
    return run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(MAGIC_RUN)], run_dir, log_name,
                    {**env, "HELIQ_MAGICRC": str(kit_file("magicrc")), "HELIQ_SCRIPT": str(Path(script).resolve()),
                     "HELIQ_DONE": str(done)}, done=done)


def klayout_cmd(script: Path, gds: Path, cell: str, extra: dict[str, str]) -> list[str]:
    """klayout in batch mode on one deck or script, with the layout, its top cell and `extra` as -rd variables."""
    cmd = ["klayout", "-b", "-r", str(script), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={cell}"]
    for k, v in extra.items():
        cmd += ["-rd", f"{k}={v}"]
    return cmd


def run_own_check(script: Path, gds: Path, cell: str, run_dir: Path, extra: dict[str, str]) -> None:
    """KLayout on one of our own check scripts (flow/), whose last line writes the file named by -rd done: a run
    that stops with an error part-way (exit status 1) or ends itself early (no done file) raises ToolStopped."""
    done = Path(run_dir).resolve() / "klayout.done"
    run_tool(klayout_cmd(script, gds, cell, {**extra, "done": str(done)}), run_dir, "klayout.log", done=done)


def layer_spec(layers) -> str:
    """The `layers` argument of a KLayout check script: name:layer/datatype for each (name, Layer) pair."""
    return ",".join(f"{n}:{l.gds[0]}/{l.gds[1]}" for n, l in layers)


def need(d: dict, key: str, what: str):
    """d[key], or raise naming the key and the output it is missing from (a missing count is no zero)."""
    if not isinstance(d, dict) or key not in d:
        raise RuntimeError(f"{what} has no {key!r}: the check's output is incomplete")
    return d[key]


def check_gds(gds: Path, cell: str) -> Path:
    """The GDS exists and holds the cell; else raise before any run folder is touched."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS file {gds}")
    names = sorted(gdstk.read_rawcells(str(gds)))
    if cell not in names:
        raise ValueError(f"cell {cell!r} is not in {gds}: it holds {names}")
    return gds

