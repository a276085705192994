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

