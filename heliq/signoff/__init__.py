"""Sign-off runners. Each runs a field tool in its own run folder and returns a result object
holding numbers parsed from the tool's structured output (lyrdb, JSON, ngspice measures)."""
from __future__ import annotations

from pathlib import Path

from ..runs import fresh_dir, run_tool  # noqa: F401  (the runners import them from here)
from ..tech import kit_file


def magicrc() -> Path:
    return kit_file("magicrc")


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]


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

