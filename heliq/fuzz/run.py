"""Sign-off of many parameter sets at once (heliq.fuzz.array): KLayout kit DRC, NPC, vias and latch-up
on flat arrays of the sets, Magic DRC on chunks of them, LVS per set; every count against its limit
in spec/limits.toml (signoff.*_max). A check that wrote no output fails every set it covered; a
marker that lies in no set's box is the array's: sign_off() then appends a failing ARRAY_NAME result.
"""
from __future__ import annotations

import dataclasses
import enum
import json
import time
import types
import typing
from concurrent.futures import ThreadPoolExecutor
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import Cell
from ..runs import fresh_dir, jobs
from ..signoff.drc import klayout_drc, latchup_check, npc_check, via_redundancy
from ..signoff.lvs import extract, lvs, misplaced_ports, subckt_ports
from ..spec import limit
from .array import (ARRAY_TOP, MAGIC_CHUNK_RECTS, SHARD_MIN_RECTS, Marker, chunks, lyrdb_markers, magic_drc_boxes,
                    owner, place, shards, write_array)

GATES = ("klayout", "magic", "npc", "vias", "latchup")
GATE_LIMIT = {"klayout": "signoff.klayout_drc_max", "magic": "signoff.magic_drc_max", "npc": "signoff.npc_check_max",
              "vias": "signoff.via_redundancy_max", "latchup": "signoff.latchup_max", "ring": "signoff.ring_check_max"}
RUNNER = {"klayout": klayout_drc, "magic": magic_drc_boxes, "npc": npc_check, "vias": via_redundancy,
          "latchup": latchup_check}
# rough cost of a run (start-up s, shapes per s) measured here: only to start the longest runs first. klayout's was
# measured with the kit deck run once with every group; it now runs once per group (issue 51), not re-measured.
COST = {"klayout": (4.0, 4400), "magic": (1.1, 3000), "npc": (2.0, 30000), "vias": (2.0, 30000),
        "latchup": (2.0, 2500), "lvs": (0.5, 10000)}
ARRAY_NAME = "(array)"


# ---------------------------------------------------------------- parameters <-> plain dicts
def params_to_dict(obj) -> dict:
    """A frozen params dataclass as a JSON-able dict (nested dataclasses as dicts, enums by name)."""
    if not dataclasses.is_dataclass(obj) or isinstance(obj, type):
        raise TypeError(f"not a dataclass instance: {obj!r}")
    return {f.name: _plain(getattr(obj, f.name)) for f in dataclasses.fields(obj)}


def _plain(v):
    if dataclasses.is_dataclass(v) and not isinstance(v, type):
        return params_to_dict(v)
    if isinstance(v, enum.Enum):
        return v.name
    if isinstance(v, (list, tuple)):
        return [_plain(x) for x in v]
    if v is None or isinstance(v, (bool, int, float, str)):
        return v
    raise TypeError(f"{type(v).__name__} value {v!r} has no plain form")


def params_from_dict(cls: type, d: dict):
    """The params object of `cls` from params_to_dict's form: params_from_dict(type(p), params_to_dict(p)) == p.
    Fields left out take their defaults; an unknown key raises ValueError; the class's own checks run."""
    if not isinstance(d, dict):
        raise TypeError(f"{cls.__name__}: expected a dict, got {type(d).__name__}")
    unknown = sorted(set(d) - {f.name for f in dataclasses.fields(cls)})
    if unknown:
        raise ValueError(f"{cls.__name__} has no field(s) {unknown}")
    hints = typing.get_type_hints(cls)
    return cls(**{k: _build(hints[k], v) for k, v in d.items()})


def _build(tp, v):
    origin = typing.get_origin(tp)
    if origin in (typing.Union, types.UnionType):
        args = [a for a in typing.get_args(tp) if a is not type(None)]
        return None if v is None else _build(args[0], v) if len(args) == 1 else v
    if origin is tuple:
        args = typing.get_args(tp)
        return tuple(_build(args[0], x) for x in v) if args else tuple(v)
    if isinstance(tp, type) and dataclasses.is_dataclass(tp):
        return params_from_dict(tp, v)
    if isinstance(tp, type) and issubclass(tp, enum.Enum):
        if v not in tp.__members__:
            raise ValueError(f"{v!r}: legal values of {tp.__name__} are {list(tp.__members__)}")
        return tp[v]
    return v


# ---------------------------------------------------------------- results
@dataclass(frozen=True)
class SetResult:
    name: str
    params: dict  # params_to_dict of the set's params ({} for the array)
    counts: dict  # gate -> markers charged to this set (None: the check wrote no output)
    lvs_match: bool
    ok: bool
    errors: tuple[str, ...] = ()  # checks that wrote no output, and why
    by_rule: dict = field(default_factory=dict)  # "gate: rule" -> markers charged to this set

    @property
    def failed_gates(self) -> tuple[str, ...]:
        return tuple(count_failures(self.counts) + ([] if self.lvs_match else ["lvs"]))


def count_failures(counts: dict) -> list[str]:
    """The gates whose count fails: every gate of GATES and any other counted (ring), each against its own
    limit (GATE_LIMIT); a gate with no count (None: its check wrote no output; or left out) fails."""
    gates = [*GATES, *(g for g in counts if g not in GATES)]
    return [g for g in gates if counts.get(g) is None or counts[g] > limit(GATE_LIMIT[g])]


def set_ok(match: bool, errors, counts: dict) -> bool:
    """A set passes when LVS matches, no check failed to run and no gate's count fails (count_failures)."""
    return bool(match) and not errors and not count_failures(counts)


def _devices(spice: Path, name: str) -> list[str]:
    """Device lines of one .subckt (anything but comments, continuations and dot-lines)."""
    out, on = [], False
    for ln in Path(spice).read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            on = len(t) > 1 and t[1] == name
        elif t and t[0].lower() == ".ends":
            on = False
        elif on and t and t[0][0] not in "*+.":
            out.append(ln)
    return out


def ring_set(gds: Path, cell: Cell, run_dir: Path) -> int:
    """Failures of the ring check summed over a cell's guard rings (cells.guarded: params.rings, the
    transistor's outline as anchor "inner"), each ring checked at its own drawn width."""
    from ..signoff.ring import ring_check

    return sum(ring_check(gds, cell.name, Path(run_dir) / r.polarity.value, r.polarity, cell.anchors["inner"],
                          r.width).total for r in cell.params.rings)


def lvs_set(gds: Path, name: str, spice: Path, run_dir: Path) -> bool:
    """LVS of one set (signoff.lvs: netgen's verdict and the port order). netgen does not compare a cell
    without devices ("has no elements and/or nodes. Not checked", and no comparison in its JSON): such a
    cell matches when Magic extracts no device either and the same ports in the same order."""
    if _devices(spice, name):
        return lvs(gds, name, spice, run_dir).match
    ex = extract(gds, name, Path(run_dir) / "extract", "lvs")
    return not _devices(ex.spice, name) and not misplaced_ports(ex.ports, subckt_ports(spice, name))


@dataclass
class _Job:
    key: str
    fn: typing.Callable
    args: tuple
    cost: float
    value: object = None
    error: str = ""
    seconds: float = 0.0


def _run(job: _Job) -> _Job:
    t = time.monotonic()
    try:
        job.value = job.fn(*job.args)
    except Exception as e:  # noqa: BLE001 - a check that fails to run is a failure of its sets, kept
        job.error = f"{type(e).__name__}: {e}"
    job.seconds = round(time.monotonic() - t, 2)
    return job


def _cost(tool: str, rects: int) -> float:
    s, rate = COST[tool]
    return s + rects / rate


def _markers(gate: str, value) -> list[Marker]:
    """Markers of one array check; what its result counts beyond them has no place (the array's)."""
    if gate == "magic":
        return value[1]
    # the kit deck: one report per rule group (klayout_drc), our own checks one report
    paths = [Path(g.report) for g in value.groups.values()] if gate == "klayout" else [Path(value.report)]
    ms = [m for p in paths for m in lyrdb_markers(p, ARRAY_TOP)]
    return ms + [Marker("counted beyond its markers", None)] * max(0, value.total - len(ms))


# ---------------------------------------------------------------- sign-off of a list of sets
def sign_off(cells: list[Cell], run_dir: Path) -> list[SetResult]:
    """Every gate on every set, tool runs in parallel up to heliq.runs.jobs(), each in its own folder
    under run_dir (emptied first). One result per cell in order, then one named ARRAY_NAME if any
    marker fell outside every set's box."""
    if not cells:
        raise ValueError("no cells to sign off")
    names = [c.name for c in cells]
    if len(set(names)) != len(names) or ARRAY_TOP in names:
        raise ValueError(f"set names must be unique and not {ARRAY_TOP!r}: {names}")
    run_dir = fresh_dir(run_dir)
    sizes = [len(c.shapes.rects) for c in cells]
    groups = [(f"k{k}", idx, GATES[:1] + GATES[2:]) for k, idx in enumerate(shards(sizes, shard_count(sizes, jobs())))]
    groups += [(f"m{k}", idx, ("magic",)) for k, idx in enumerate(chunks(sizes, MAGIC_CHUNK_RECTS))]
    todo, arrays = [], {}
    for tag, idx, gates in groups:
        sub = [cells[i] for i in idx]
        placed = place(sub)
        gds = write_array(sub, placed, run_dir / "arrays" / tag / f"{ARRAY_TOP}.gds")
        (gds.parent / "placement.json").write_text(json.dumps(
            [dict(dataclasses.asdict(p), index=i) for i, p in zip(idx, placed)], indent=1))
        arrays[tag] = (idx, placed)
        rects = sum(sizes[i] for i in idx)
        todo += [_Job(f"{g}:{tag}", RUNNER[g], (gds, ARRAY_TOP, run_dir / g / tag), _cost(g, rects)) for g in gates]
    for c, n in zip(cells, sizes):
        d = run_dir / "sets" / c.name
        sp = d / f"{c.name}.spice"
        c.write_gds(d / f"{c.name}.gds")
        sp.write_text(c.netlist)
        todo.append(_Job(f"lvs:{c.name}", lvs_set, (d / f"{c.name}.gds", c.name, sp, run_dir / "lvs" / c.name),
                         _cost("lvs", n)))
        if hasattr(c.params, "rings"):  # a guard-ring cell: its own continuity check, per set
            todo.append(_Job(f"ring:{c.name}", ring_set, (d / f"{c.name}.gds", c, run_dir / "ring" / c.name), 3.0))
    todo.sort(key=lambda j: -j.cost)  # longest first
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        done = {j.key: j for j in ex.map(_run, todo)}
    (run_dir / "jobs.json").write_text(json.dumps({"wall_s": round(time.monotonic() - t0, 1), "jobs": jobs(),
                                                   "runs": {k: {"seconds": j.seconds, "error": j.error}
                                                            for k, j in done.items()}}, indent=1))
    return verdicts(cells, done, arrays, run_dir)


def shard_count(sizes: list[int], n_jobs: int) -> int:
    """How many KLayout arrays: one per worker once each gets SHARD_MIN_RECTS shapes; at least one, at
    most n_jobs."""
    return min(n_jobs, max(1, sum(sizes) // SHARD_MIN_RECTS))


def verdicts(cells: list, done: dict[str, _Job], arrays: dict, run_dir: Path) -> list[SetResult]:
    """Every finished run charged to its sets: an array check's markers to the set whose box holds each
    (the array's when none does), a run that failed to all its sets as no count and an error. A set that
    no run of a gate covered has no count of it (None), never zero; a set with guard rings and no ring
    run likewise. One result per cell in order, then one named ARRAY_NAME when any marker fell outside
    every set's box."""
    per: dict[str, list] = {g: [None] * len(cells) for g in GATES}
    outside = {g: 0 for g in GATES}
    rules, outside_rules = [Counter() for _ in cells], Counter()
    errors: list[list[str]] = [[] for _ in cells]
    for key, j in done.items():
        gate, tag = key.split(":", 1)
        if gate in ("lvs", "ring"):
            continue
        idx, placed = arrays[tag]
        if j.error:
            for i in idx:
                per[gate][i] = None
                errors[i].append(f"{gate}: {j.error}")
            continue
        for i in idx:
            if not any(e.startswith(f"{gate}: ") for e in errors[i]):
                per[gate][i] = 0
        for m in _markers(gate, j.value):
            k = owner(m.box, placed)
            if k is None:
                outside[gate] += 1
                outside_rules[f"{gate}: {m.rule}"] += 1
            elif per[gate][idx[k]] is not None:
                per[gate][idx[k]] += 1
                rules[idx[k]][f"{gate}: {m.rule}"] += 1
    results = []
    for i, c in enumerate(cells):
        lj = done[f"lvs:{c.name}"]
        if lj.error:
            errors[i].append(f"lvs: {lj.error}")
        for g in GATES:
            if per[g][i] is None and not any(e.startswith(f"{g}: ") for e in errors[i]):
                errors[i].append(f"{g}: no run covered this set")
        counts = {g: per[g][i] for g in GATES}
        rj = done.get(f"ring:{c.name}")
        if rj is not None or hasattr(c.params, "rings"):
            err = rj.error if rj is not None else "no run covered this set"
            counts["ring"] = None if err else int(rj.value)
            if err:
                errors[i].append(f"ring: {err}")
        match = bool(not lj.error and lj.value)
        ok = set_ok(match, errors[i], counts)
        results.append(SetResult(c.name, params_to_dict(c.params), counts, match, ok, tuple(errors[i]),
                                 dict(sorted(rules[i].items()))))
    if any(outside.values()):
        results.append(SetResult(ARRAY_NAME, {}, outside, True, False,
                                 (f"markers outside every set's box; see {run_dir / 'arrays'}",),
                                 dict(sorted(outside_rules.items()))))
    return results
