"""Every sign-off step by name: its runner and its verdict, one place for the CLI and the tests."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from ..spec import limit
from .drc import klayout_drc, latchup_check, magic_drc, npc_check, via_redundancy
from .lef import lef_check
from .lvs import lvs
from .pex import gm_stage_pex

STEPS = ("drc-klayout", "drc-magic", "npc", "vias", "latchup", "lvs", "pex", "lef")
COUNT_LIMIT = {"drc-klayout": "signoff.klayout_drc_max", "drc-magic": "signoff.magic_drc_max",
               "npc": "signoff.npc_check_max", "vias": "signoff.via_redundancy_max",
               "latchup": "signoff.latchup_max"}


def run_step(step: str, gds: Path, cell: str, spice: Path, run_dir: Path, lef: Path | None = None):
    """(result, ok) of one step on a GDS and its schematic netlist; the step "lef" also reads the cell's LEF."""
    if step == "drc-klayout":
        r = klayout_drc(gds, cell, run_dir)
    elif step == "drc-magic":
        r = magic_drc(gds, cell, run_dir)
    elif step == "npc":
        r = npc_check(gds, cell, run_dir)
    elif step == "vias":
        r = via_redundancy(gds, cell, run_dir)
    elif step == "latchup":
        r = latchup_check(gds, cell, run_dir)
    elif step == "lvs":
        r = lvs(gds, cell, spice, run_dir)
        return r, r.match
    elif step == "pex":
        r = gm_stage_pex(gds, spice, run_dir, cell)
        return r, r.ok
    elif step == "lef":
        if lef is None:
            raise ValueError("step lef: no LEF file given")
        r = lef_check(lef, gds, cell, spice)
        return r, r.clean
    else:
        raise ValueError(f"step {step!r}: legal steps are {STEPS}")
    return r, count_ok(step, r.total)


def count_ok(step: str, total: int) -> bool:
    """A counting step's verdict: its total within its own limit (COUNT_LIMIT); a count that is not a
    whole number >= 0 (none read, a garbled one) raises."""
    if step not in COUNT_LIMIT:
        raise ValueError(f"step {step!r} has no count limit: counting steps are {tuple(COUNT_LIMIT)}")
    if not isinstance(total, int) or isinstance(total, bool) or total < 0:
        raise ValueError(f"{step}: count {total!r} is not a whole number >= 0")
    return total <= limit(COUNT_LIMIT[step])


def as_record(result, ok: bool) -> dict:
    """What a step writes to build/<cell>/signoff/<step>.json and the report reads."""
    d = dataclasses.asdict(result)
    d["ok"] = ok
    return d
