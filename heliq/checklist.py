"""The customer's brief as a checklist (spec/checklist.toml): per item, built or not, and UNMET.md held to it.

An item is built when each proof path matches a file that git keeps (tracked, or new and not ignored:
never build/) and each named test "tests/test_x.py::test_y" is a function of that file. UNMET.md lists
every item not built; a built item is no "not built" / "stretch" row; a "figure" row is a measured
shortfall of a built figure item, and must be a shortfall of a gate over the committed results at every
corner it names (a row stands only while its own item and corner fall short), each shortfall named by a row.
"""
from __future__ import annotations

import ast
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

CHECKLIST = ROOT / "spec" / "checklist.toml"
UNMET = ROOT / "UNMET.md"
KINDS = ("figure", "deliverable", "stretch")
ROW_KINDS = ("figure", "not built", "stretch")
COLUMNS = ["id", "kind", "block", "figure", "limit", "measured", "why"]


@dataclass(frozen=True)
class Item:
    id: str
    kind: str
    text: str
    proof: tuple[str, ...]
    keys: tuple[str, ...] = ()

    def __post_init__(self):
        if not re.fullmatch(r"[a-z0-9_]+\.[a-z0-9_]+", self.id):
            raise ValueError(f"id {self.id!r}: want group.name, lower case, digits and _")
        if self.kind not in KINDS:
            raise ValueError(f"{self.id}: kind {self.kind!r} is not one of {KINDS}")
        if not self.text or not self.proof:
            raise ValueError(f"{self.id}: needs a text and at least one proof")
        if bool(self.keys) != (self.kind != "deliverable"):
            raise ValueError(f"{self.id}: a figure or stretch item names its limits.toml keys, a deliverable none")
        for p in self.proof:
            path = p.split("::")[0]
            if path.startswith(("/", "build/")) or ".." in Path(path).parts or (
                    "::" in p and not (path.endswith(".py") and p.split("::")[-1])):
                raise ValueError(f"{self.id}: proof {p!r} must be a committed path (not build/) or file.py::test")


def items(path: Path = CHECKLIST) -> list[Item]:
    with open(path, "rb") as f:
        out = [Item(d["id"], d["kind"], d["text"], tuple(d["proof"]), tuple(d.get("keys", ())))
               for d in tomllib.load(f)["item"]]
    ids = [i.id for i in out]
    if len(set(ids)) != len(ids):
        raise ValueError(f"{path}: ids twice: {sorted({i for i in ids if ids.count(i) > 1})}")
    return out


def kept_files(root: Path = ROOT) -> set[str]:
    """The files git keeps: tracked, or new and not ignored (build/ and other generated output are not)."""
    try:
        r = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                           capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):  # no git here: every file outside the generated folders
        skip = {"build", ".venv", ".git"}
        return {p.relative_to(root).as_posix() for p in root.rglob("*")
                if p.is_file() and not skip & set(p.relative_to(root).parts)}
    return {f for f in r.stdout.decode().split("\0") if f and (root / f).is_file()}


def _tests_in(path: Path) -> set[str]:
    tree = ast.parse(path.read_text())
    out = set()
    for n in tree.body:
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out.add(n.name)
        elif isinstance(n, ast.ClassDef):
            out |= {f"{n.name}::{m.name}" for m in n.body if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return out


def missing(item: Item, root: Path = ROOT, files: set[str] | None = None) -> list[str]:
    """The proofs of an item that do not exist (empty: built)."""
    files = kept_files(root) if files is None else files
    out = []
    for p in item.proof:
        path, _, test = p.partition("::")
        if test:
            if path not in files:
                out.append(f"{p} (no file {path})")
            elif re.sub(r"\[.*\]$", "", test) not in _tests_in(root / path):
                out.append(f"{p} (no such test)")
        elif not any(m.relative_to(root).as_posix() in files for m in root.glob(path)):
            out.append(p)
    return out


def unmet_rows(text: str | None = None) -> list[dict]:
    """UNMET.md's table, one dict per row keyed by COLUMNS; 'ids' holds the id cell split at commas."""
    text = UNMET.read_text() if text is None else text
    rows, header = [], None
    for ln in text.splitlines():
        if not ln.startswith("|"):
            continue
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if header is None:
            header = t
            if header != COLUMNS:
                raise ValueError(f"UNMET.md's columns are {header}, want {COLUMNS}")
        elif not all(re.fullmatch(r":?-+:?", c) for c in t):  # the |---| line; a row of empty cells is read
            if len(t) != len(COLUMNS):
                raise ValueError(f"UNMET.md row with {len(t)} cells, want {len(COLUMNS)}: {ln}")
            r = dict(zip(COLUMNS, t))
            rows.append({**r, "ids": [i.strip() for i in r["id"].split(",") if i.strip()]})
    return rows


def unmet_errors(its: list[Item], rows: list[dict], root: Path = ROOT) -> list[str]:
    """UNMET.md against the checklist: every item not built is a row, a built item is no 'not built' or
    'stretch' row, a 'figure' row belongs to a built figure item, every row's ids are on the checklist."""
    files = kept_files(root)
    by = {i.id: i for i in its}
    built = {i.id: not missing(i, root, files) for i in its}
    errs = []
    for r in rows:
        if r["kind"] not in ROW_KINDS:
            errs.append(f"row '{r['figure']}': kind {r['kind']!r} is not one of {ROW_KINDS}")
        if not r["ids"]:
            errs.append(f"row '{r['figure']}': no id")
        for i in r["ids"]:
            it = by.get(i)
            if it is None:
                errs.append(f"row '{r['figure']}': id {i} is not on the checklist")
            elif r["kind"] in ("not built", "stretch") and built[i]:
                errs.append(f"{i}: built (every proof exists) but still a '{r['kind']}' row of UNMET.md: stale")
            elif (r["kind"] == "stretch") != (it.kind == "stretch"):
                errs.append(f"{i}: a {it.kind} item in a '{r['kind']}' row")
            elif r["kind"] == "figure" and (it.kind != "figure" or not built[i]):
                errs.append(f"{i}: a 'figure' row is a measured shortfall of a built figure item; this one is "
                            f"{'not built' if not built[i] else it.kind}")
    listed = {i for r in rows if r["kind"] in ("not built", "stretch") for i in r["ids"]}
    for i in its:
        if not built[i.id] and i.id not in listed:
            errs.append(f"{i.id}: not built (missing {', '.join(missing(i, root, files))}) and no row of UNMET.md")
    return errs


CORNER = re.compile(r"\b([a-z]{2})/(-?\d+(?:\.\d+)?) C\b")
VALUE = re.compile(r"(-?\d+(?:\.\d+)?)(?: (dB|mV|mW|MHz))?")


def _corners(text: str) -> list[str]:
    """The corners a cell names, in order: 'tt/27 C', ..."""
    return [f"{c}/{float(t):g} C" for c, t in CORNER.findall(text)]


def gate_value(measured: str) -> tuple[float, str] | None:
    """The value a gate prints in its measured text (after the last ': ', where the setting is named
    first): the first number and its unit, e.g. 'VCQ 1.80/1.80: 3.012 mW' -> (3.012, 'mW')."""
    m = VALUE.search(measured.rsplit(": ", 1)[-1])
    return None if m is None else (float(m.group(1)), m.group(2) or "")


def row_values(row: dict) -> dict[str, tuple[float, str]] | None:
    """A 'figure' row's measured cell read against the corners its figure cell names: one value per
    corner, in that order, 'v1 / v2 / ... unit' (the unit once, at the end). None when it cannot be read."""
    corners = _corners(row["figure"])
    parts = [p.strip() for p in row["measured"].split(" / ")]
    unit = ""
    m = re.fullmatch(r"(-?\d+(?:\.\d+)?) (dB|mV|mW|MHz)", parts[-1]) if parts else None
    if m:
        parts[-1], unit = m.group(1), m.group(2)
    if not corners or len(parts) != len(corners) or not all(re.fullmatch(r"-?\d+(?:\.\d+)?", p) for p in parts):
        return None
    return {c: (float(p), unit) for c, p in zip(corners, parts)}


def _short_at(shortfalls: list[tuple[str, str, str, str]]) -> dict[tuple[str, str], list[str]]:
    """The shortfalls (where, figure, limit, measured) of the gates by (figure, corner): the corner is the
    first part of where ('tt/27 C' of 'tt/27 C, 65 MHz setting'); the measured texts in the gates' order."""
    by: dict[tuple[str, str], list[str]] = {}
    for where, fig, _l, measured in shortfalls:
        by.setdefault((fig, where.split(",")[0].strip()), []).append(measured)
    return by


def _row_figure(row: dict, by: dict[tuple[str, str], list[str]]) -> str | None:
    """The figure of the shortfalls that a 'figure' row's figure cell starts with ('<figure> (...)'), or None."""
    return next((f for f, _c in by if row["figure"].startswith(f"{f} (")), None)


def corner_errors(figs: list[dict], by: dict[tuple[str, str], list[str]]) -> list[str]:
    """A row of UNMET.md stands only while its own figure falls short at its own corners: each 'figure' row
    (figs) names at least one corner, and every corner it names is a shortfall of its figure there (a row
    that names a met corner beside a short one fails); each shortfall (by: _short_at) is a row of its
    figure that names its corner."""
    errs = []
    for r in figs:
        cs = _corners(r["figure"])
        if not cs:
            errs.append(f"{r['id']}: figure row '{r['figure']}' names no corner (tt/27 C, ...): no shortfall can "
                        f"hold it")
        fig = _row_figure(r, by)
        errs += [f"{r['id']}: names {c} but the gates find no shortfall of '{r['figure']}' there: stale"
                 for c in cs if (fig, c) not in by]
    for fig, c in sorted(by):
        if not any(r["figure"].startswith(f"{fig} (") and c in _corners(r["figure"]) for r in figs):
            errs.append(f"{c}: {fig} falls short and no figure row of UNMET.md names {c}")
    return errs


def figure_row_errors(rows: list[dict], shortfalls: list[tuple[str, str, str, str]]) -> list[str]:
    """UNMET.md's 'figure' rows against the shortfalls (where, figure, limit, measured) of the gates over the
    committed results, both ways (corner_errors): every corner a row names falls short, every shortfall
    is named."""
    return corner_errors([r for r in rows if r["kind"] == "figure"], _short_at(shortfalls))


def figure_value_errors(rows: list[dict], shortfalls: list[tuple[str, str, str, str]]) -> list[str]:
    """UNMET.md's 'figure' rows against the shortfalls of the gates (over fresh results, issue 39): the
    corners both ways as figure_row_errors (corner_errors), and at each corner the value the gate prints
    (gate_value) in the row's measured cell (row_values); a row whose measured cell cannot be read fails."""
    by = _short_at(shortfalls)
    figs = [r for r in rows if r["kind"] == "figure"]
    errs = []
    for r in figs:
        vals = row_values(r)
        if vals is None:
            errs.append(f"{r['id']}: figure row '{r['figure']}': its measured cell '{r['measured']}' does not give one "
                        f"value per corner named (v1 / v2 / ... unit)")
            continue
        fig = _row_figure(r, by)
        for c, v in vals.items():
            got = [gate_value(m) for m in by.get((fig, c), [])]
            if got and v not in got:
                errs.append(f"{r['id']}: {c} reads {v[0]:g} {v[1]}, the gate measures "
                            f"{' or '.join(f'{g[0]:g} {g[1]}' for g in got if g)}")
    return errs + corner_errors(figs, by)


def status_text(root: Path = ROOT) -> str:
    """Per item: built, or not built and what is missing."""
    files = kept_files(root)
    its = items()
    lines = []
    for i in its:
        m = missing(i, root, files)
        lines.append(f"{'built    ' if not m else 'NOT BUILT'} {i.kind:11s} {i.id:24s} {i.text}"
                     + (f"\n{'':47s}missing: {', '.join(m)}" if m else ""))
    n = sum(not missing(i, root, files) for i in its)
    return "\n".join(lines + [f"checklist: {n} of {len(its)} items built"])
