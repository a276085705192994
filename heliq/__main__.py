"""Command line of the Heliq generator: `python -m heliq <step> [<cell>]`. The Makefile chains these steps.

Layout steps, for a laid-out cell only (CELLS, the same as the Makefile's): `views` (netlist, LEF, GDS), `png`,
the sign-off steps (drc-klayout, drc-magic, npc, vias, latchup, lvs, pex; lef: the written LEF read back
against the written GDS and the schematic), `report`. A sign-off step writes
build/<cell>/signoff/<step>.json for its laid-out cell and exits 1 when its gate fails, or, writing no record,
when a tool of it did not finish (an exit status other than 0, or no done file written as the run's last act).
The biquad and its blocks are netlists (heliq/cells: Circuits) with no layout yet: no GDS, no LEF and no sign-off
of them (UNMET.md).
Netlist and simulation steps, no cell:
`python -m heliq devices`: the gm/Id device tables in views/devices/.
`python -m heliq biquad [--netlist-only]`: the biquad's netlist, tuning over every corner and its views.
`python -m heliq qtuning`: Q by VCQN / VCQP at 50 MHz, stability, the halves and DR at Q 0.7 / 3 (after `biquad`).
`python -m heliq attempts`: the Q-enhancement amplifier designs side by side (after `biquad`).
`python -m heliq dr`: the dynamic range at VCQ = 0 at the DR corners (after `biquad`).
`python -m heliq interface`: the two-stage chain at every corner and setting, the power-up transients.
`python -m heliq startup`: start-up after power-up at every corner and ramp, the lines' time constants,
drift under signal, the bias-line filter designs side by side (after `biquad` and `dr`).
`python -m heliq recheck`: CI's short form: every committed figure of the spec table re-simulated from its
committed setting, held against the committed value and the spec (exits 1 on a miss; `make test` runs it too).
`python -m heliq spec`: each limit beside the customer's figure (exits 1 if one is eased), then the
checklist of the brief, built or not.
`python -m heliq fuzz [--n N] [--seed S] [--only prim,...]`: N random valid parameter sets per layout
primitive signed off in DRC and LVS (views/fuzz/fuzz.md); exits 1 when any set fails.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import ROOT
from .cell import lef_text
from .cells.gm_stage import gm_stage
from .signoff.steps import STEPS
from .tech import kit_file

CELLS = {"gm_stage": gm_stage}
BUILD = ROOT / "build"
VIEWS = ROOT / "views"


def paths(cell: str) -> dict[str, Path]:
    return {"gds": BUILD / cell / f"{cell}.gds", "spice": VIEWS / cell / f"{cell}.spice",
            "lef": VIEWS / cell / f"{cell}.lef", "png": BUILD / cell / f"{cell}.png",
            "signoff": BUILD / cell / "signoff", "runs": BUILD / "runs", "report": VIEWS / cell / "signoff.md"}


def write_views(cell: str) -> None:
    c = CELLS[cell]()
    p = paths(cell)
    p["spice"].parent.mkdir(parents=True, exist_ok=True)
    p["spice"].write_text(c.netlist)
    p["lef"].write_text(lef_text(c))
    c.write_gds(p["gds"])
    print(f"{cell}: wrote {p['spice'].relative_to(ROOT)}, {p['lef'].relative_to(ROOT)}, {p['gds'].relative_to(ROOT)}")


def _save(cell: str, step: str, result, ok: bool) -> int:
    from .signoff.steps import as_record

    p = paths(cell)["signoff"]
    p.mkdir(parents=True, exist_ok=True)
    d = as_record(result, ok)
    (p / f"{step}.json").write_text(json.dumps(d, indent=1, default=str) + "\n")
    shown = json.dumps({k: v for k, v in d.items() if k != "report"}, default=str)
    print(f"{cell} {step}: {'PASS' if ok else 'FAIL'} {shown}")
    return 0 if ok else 1


def signoff_step(step: str, cell: str) -> int:
    """Run one sign-off step and write its record. The last record is removed first: a step whose tool did not
    finish (heliq.runs.ToolStopped) writes none, says so and exits 1, and no earlier pass stays behind."""
    from .runs import ToolStopped
    from .signoff.steps import run_step

    p = paths(cell)
    (p["signoff"] / f"{step}.json").unlink(missing_ok=True)
    try:
        r, ok = run_step(step, p["gds"], cell, p["spice"], p["runs"] / step / cell, p["lef"])
    except ToolStopped as e:
        print(f"{cell} {step}: FAIL, not judged: {e}")
        return 1
    return _save(cell, step, r, ok)


def png(cell: str) -> int:
    p = paths(cell)
    lyp = kit_file("klayout_lyp")
    cmd = ["klayout", "-zz", "-r", str(ROOT / "flow" / "layout_png.py"), "-rd", f"gds={p['gds']}",
           "-rd", f"png={p['png']}", "-rd", f"lyp={lyp}"]
    subprocess.run(cmd, check=True)
    if not p["png"].exists():
        return 1
    print(f"{cell}: wrote {p['png'].relative_to(ROOT)}")
    return 0


def report(cell: str) -> int:
    from .views.signoff_md import signoff_md

    p = paths(cell)
    r = {}
    for step in STEPS:
        f = p["signoff"] / f"{step}.json"
        if not f.exists():
            raise SystemExit(f"missing {f}: run the sign-off steps first")
        r[step] = json.loads(f.read_text())
    p["report"].write_text(signoff_md(cell, r))
    print(f"{cell}: wrote {p['report'].relative_to(ROOT)}")
    return 0 if all(v["ok"] for v in r.values()) else 1


def devices() -> int:
    from .views.devices_md import write_devices_md
    from .sizing.devices import generate

    for path in generate():
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} KiB)")
    print(f"wrote {write_devices_md().relative_to(ROOT)}")
    return 0


def biquad(netlist_only: bool) -> int:
    from .benches.biquad_flow import write_netlist

    print(f"wrote {write_netlist().relative_to(ROOT)}")
    if netlist_only:
        return 0
    return _flow("biquad_flow", ("operating_points.json", "tuning.json", "tuning.md", "headroom.md",
                                 "plots/tuning.png"), "tuning")


def _flow(module: str, files: tuple[str, ...], label: str) -> int:
    """Run a biquad flow (heliq.benches.<module>.flow), list the views it wrote and its gate's
    shortfalls (each must be a row of UNMET.md)."""
    import importlib

    m = importlib.import_module(f".benches.{module}", __package__)
    gate = m.flow()
    for f in files:
        print(f"wrote {(m.VIEWS / f).relative_to(ROOT)}")
    for g in gate:
        print(f"biquad {label} gate: " + (g if isinstance(g, str) else " | ".join(g)))
    print(f"biquad {label} gate: {len(gate)} shortfalls (each must be a row of UNMET.md)")
    return 0


def qtuning() -> int:
    return _flow("qflow", ("q_tuning.json", "q_tuning.md", "plots/q_tuning.png"), "Q/DR")


def attempts() -> int:
    return _flow("attempts", ("dr_attempts.json", "dr_attempts.md"), "amplifier designs")


def dr() -> int:
    return _flow("drflow", ("dr.json", "dr.md"), "DR")


def interface() -> int:
    return _flow("iflow", ("interface.json", "interface.md"), "interface")


def startup() -> int:
    return _flow("suflow", ("startup.json", "startup.md", "plots/startup.png"), "start-up")


def recheck() -> int:
    """The short form of every bench against the committed results (heliq.benches.recheck): the summary and
    every miss; exit 1 on a miss."""
    from .benches import recheck as r
    from .benches.recheck_gates import misses, summary
    from .cells.biquad import biquad as biquad_cell

    res = r.load()
    fresh = r.run(biquad_cell().netlist, res)
    found = misses(res, r.fresh_results(res, fresh), fresh)
    print(summary(res, fresh, found))
    return 1 if found else 0


FLOWS = ("devices", "biquad", "qtuning", "attempts", "dr", "interface", "startup", "recheck", "spec", "fuzz")
LAYOUT_STEPS = ("views", "png", *STEPS, "report")


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m heliq", description=__doc__,
                                 epilog=f"laid-out cells (CELLS): {', '.join(CELLS)}",
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=[*LAYOUT_STEPS, *FLOWS])
    ap.add_argument("cell", nargs="?", help=f"a laid-out cell, for the layout steps: {', '.join(CELLS)}")
    ap.add_argument("--netlist-only", action="store_true", help="biquad: write the netlist alone")
    ap.add_argument("--n", type=int, default=100, help="fuzz: parameter sets per primitive")
    ap.add_argument("--seed", type=int, default=None, help="fuzz: generator seed (default heliq.fuzz.gen.DEFAULT_SEED)")
    ap.add_argument("--only", default="", help="fuzz: comma-separated primitives (default: every one)")
    return ap


def help_prose() -> str:
    """The prose of the help text (description, epilog, each argument's help), one paragraph each; the usage
    line and the list of choices are left out (they are names, not claims)."""
    ap = parser()
    return "\n\n".join([ap.description or "", ap.epilog or "", *(a.help for a in ap._actions if a.help)])


def parse(argv=None) -> argparse.Namespace:
    """The arguments, or exit 2 naming what is wrong: a layout step needs a laid-out cell (a block of the
    biquad is a netlist with no layout, and says so), a netlist or simulation step takes none."""
    ap = parser()
    a = ap.parse_args(argv)
    if a.step in LAYOUT_STEPS:
        if a.cell is None:
            ap.error(f"step {a.step} needs a laid-out cell: {', '.join(CELLS)}")
        if a.cell not in CELLS:
            ap.error(f"{a.cell!r} has no layout: the laid-out cells are {', '.join(CELLS)}; the biquad and its "
                     f"blocks are netlists (heliq/cells), their layout is not built (UNMET.md)")
    elif a.cell is not None:
        ap.error(f"step {a.step} takes no cell (it got {a.cell!r})")
    return a


def main(argv=None) -> int:
    a = parse(argv)
    if a.step == "fuzz":
        from .fuzz.flow import main as fuzz
        from .fuzz.gen import DEFAULT_SEED

        return fuzz(a.n, DEFAULT_SEED if a.seed is None else a.seed, [p for p in a.only.split(",") if p] or None)
    if a.step == "devices":
        return devices()
    if a.step == "biquad":
        return biquad(a.netlist_only)
    if a.step == "qtuning":
        return qtuning()
    if a.step == "attempts":
        return attempts()
    if a.step == "dr":
        return dr()
    if a.step == "interface":
        return interface()
    if a.step == "startup":
        return startup()
    if a.step == "recheck":
        return recheck()
    if a.step == "spec":
        from .checklist import status_text
        from .spec import pin_errors, table_text

        print(table_text())
        print("\n== the customer's brief, item by item (spec/checklist.toml; not built: rows of UNMET.md) ==")
        print(status_text())
        return 1 if pin_errors() else 0
    if a.step == "views":
        write_views(a.cell)
        return 0
    if a.step == "png":
        return png(a.cell)
    if a.step == "report":
        return report(a.cell)
    return signoff_step(a.step, a.cell)


if __name__ == "__main__":
    sys.exit(main())
