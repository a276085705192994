"""LVS alone fails a schematic whose .subckt line has two ports swapped (netgen pairs pins by name and reads
it clean; the verdict also compares the two .subckt lines, heliq.signoff.lvs.misplaced_ports) and one whose
device W or L lies just past the kit's netgen tolerance, above or below; it matches the controls just
inside the tolerance. Held for:
- the cases of shared/cases/c-lvs-ports-sizes (copied to tests/fixtures/c-lvs-ports-sizes, verdicts from its
  README's table) against the GDS the generator writes for gm_stage;
- the same five changes derived here from the committed netlist (views/gm_stage/gm_stage.spice);
- the generic set of netlist_damage.lvs_copies on the committed gm_stage and on one set of every primitive
  that the fuzz sign-off signs off in LVS (heliq.fuzz.gen.REGISTRY, each ring kind): the set with the fewest
  shapes among the first DRAWS drawn from the default seed. The tap has one port and no device, so neither
  kind of damage exists for it; its port rule (lvs_set without devices) is held in test_fuzz_verdicts.py.
Every copy is written by the test from a good netlist; nothing in the product is switched.
"""
from __future__ import annotations

import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import case_table, fresh_build_dir, needs_kit
from netlist_damage import INSIDE, PAST, device_lines, kit_tolerances, lvs_copies, scale_size, swap_ports
from heliq import ROOT
from heliq.cells.guarded import KINDS
from heliq.fuzz.gen import DEFAULT_SEED, REGISTRY, generate
from heliq.runs import jobs
from heliq.signoff.lvs import lvs, subckt_ports

pytestmark = needs_kit

FIXTURE = ROOT / "tests" / "fixtures" / "c-lvs-ports-sizes"
NETLIST = ROOT / "views" / "gm_stage" / "gm_stage.spice"
DRAWS = 4  # fuzz sets drawn per primitive to pick the smallest from (every ring kind is among them)
# the five cases of the issue, derived from today's netlist: (fixture stem, change, LVS must match)
ISSUE_CASES = (
    ("gm_stage_ports_swapped", ("swap", "GP", "GN"), False),
    ("gm_stage_ports_swapped_vc", ("swap", "VCP", "VCN"), False),
    ("gm_stage_mp3_w_plus1.1pct", ("size", "XMP3", "W", 1.1), False),
    ("gm_stage_mn3_l_plus1.2pct", ("size", "XMN3", "L", 1.2), False),
    ("gm_stage_mp3_w_plus0.9pct_control", ("size", "XMP3", "W", 0.9), True),
)


def fixture_table() -> dict[str, bool]:
    """{file name: LVS must match} from the fixture README's table (| file | expected | why |)."""
    return case_table(FIXTURE / "README.md", ".spice", "match", "mismatch")


def issue_copy(text: str, change: tuple) -> str:
    """One of ISSUE_CASES's changes made to the gm_stage netlist `text`."""
    if change[0] == "swap":
        return swap_ports(text, "gm_stage", change[1], change[2])
    _, dev, key, k = change
    tol = kit_tolerances()[dict(device_lines(text, "gm_stage"))[dev]][key.lower()]
    return scale_size(text, "gm_stage", dev, key, 1 + k * tol, bug=k > 1)


def _body(text: str) -> list[str]:
    """The netlist without its first line (the line that says the change)."""
    return text.splitlines()[1:]


# ---------------------------------------------------------------- the fixture and the rule, no tool run
def test_fixture_table_names_every_copy_and_one_control():
    table = fixture_table()
    assert sorted(table) == sorted(p.name for p in FIXTURE.glob("*.spice"))
    assert sorted(table) == sorted(f"{s}.spice" for s, *_ in ISSUE_CASES)
    assert {f"{s}.spice": m for s, _, m in ISSUE_CASES} == table


def test_fixture_copies_are_the_changes_derived_from_today_s_netlist():
    """Each fixture file, less its first line, is the copy this test derives from the committed netlist
    with the kit's tolerance: the fixtures were made from this netlist. When the netlist changes, this
    fails and says so: derive the five changes again (shared/cases/c-lvs-ports-sizes/README.md)."""
    text = NETLIST.read_text()
    for stem, change, _ in ISSUE_CASES:
        got = (FIXTURE / f"{stem}.spice").read_text()
        assert _body(got) == _body(issue_copy(text, change)), f"{stem}: re-derive it from {NETLIST.name}"
        first = got.splitlines()[0]
        assert first.startswith("* Control (not a bug)" if "control" in stem else "* Deliberate test bug"), first


def test_kit_tolerance_is_read_for_every_model_the_cells_use():
    """Each model in a signed-off cell's netlist has its W and L tolerance in the kit's setup, each a
    relative tolerance above 0 and below 10 % (a 1 % one is what the issue's cases are built on)."""
    tol = kit_tolerances()
    models = {m for c in _cells() for m in re.findall(r"\bsky130_fd_pr__\w+", c[1])}
    assert models
    for m in sorted(models):
        assert set(tol[m]) >= {"w", "l"} and all(0 < tol[m][k] < 0.1 for k in ("w", "l")), (m, tol.get(m))
    # the README's figure: 1 % on W and L for the MOSFETs and the MIM capacitor
    for m in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"):
        assert tol[m] == {"w": 0.01, "l": 0.01}, (m, tol[m])


def test_kit_tolerance_reader_refuses_a_garbled_setup(tmp_path):
    f = tmp_path / "nokit_setup.tcl"
    f.write_text('set devices {}\nlappend devices m1\nforeach dev $devices {\n'
                 '    property "-circuit1 $dev" tolerance {l 0.01} {w 0.01}\n'
                 '    property "-circuit2 $dev" tolerance {l 0.01} {w 0.02}\n}\n')
    with pytest.raises(ValueError, match="differ"):
        kit_tolerances(f)
    f.write_text('set devices {m1}\nforeach dev $devices {\n    property "-circuit1 $dev" tolerance l 0.01\n}\n')
    with pytest.raises(ValueError, match="without"):
        kit_tolerances(f)


def test_damaged_copies_change_one_thing_each():
    """Every generic copy of the committed netlist differs from it in one line, says its change first,
    and the sizes sit PAST / INSIDE x the tolerance on the side named."""
    text = NETLIST.read_text()
    copies = lvs_copies(text, "gm_stage", kit_tolerances())
    assert copies.pop("clean") == (text, True)
    assert len(copies) == 10
    ref = text.splitlines()
    for name, (t, must_match) in copies.items():
        body = _body(t)
        assert len(body) == len(ref) and sum(a != b for a, b in zip(body, ref)) == 1, name
        assert t.startswith("* Control (not a bug)" if must_match else "* Deliberate test bug"), name
        m = re.search(r"\(([+-]\d+\.\d+) %\)", t.splitlines()[0])
        if m:
            side = 1 if "_up_" in name else -1
            assert float(m.group(1)) == pytest.approx(side * (INSIDE if must_match else PAST), abs=0.005), name


# ---------------------------------------------------------------- LVS on each copy (tools)
@functools.cache
def _cells() -> tuple[tuple[str, str, object], ...]:
    """(cell name, netlist text, Cell or None) of every cell signed off in LVS here: the committed gm_stage
    (None: its GDS is conftest's `good`) and the smallest of the first DRAWS sets of each fuzzed primitive
    with devices (each ring kind)."""
    out = [("gm_stage", NETLIST.read_text(), None)]
    for prim in sorted(REGISTRY):
        cells = sorted(generate(prim, DRAWS, DEFAULT_SEED).cells, key=lambda c: (len(c.shapes.rects), c.name))
        groups = [[c for c in cells if c.params.kind == k] for k in KINDS] if prim == "ring" else [cells]
        for g in groups:
            if not g:
                raise ValueError(f"{prim}: a ring kind missing from the first {DRAWS} draws")
            c = g[0]
            if device_lines(c.netlist, c.name):
                out.append((c.name, c.netlist, c))
    return tuple(out)


@pytest.fixture(scope="module")
def verdicts(good):
    """{(cell, case): LvsResult} of every copy: the fixture files, the issue's five derived, and lvs_copies
    of each cell; the runs go in parallel (heliq.runs.jobs), each in its own folder."""
    out_dir = fresh_build_dir("test_lvs_damage")
    runs = []
    for f in sorted(FIXTURE.glob("*.spice")):
        runs.append((("fixture", f.name), good[0], "gm_stage", f))
    text = NETLIST.read_text()
    for stem, change, _ in ISSUE_CASES:
        p = out_dir / "issue" / f"{stem}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(issue_copy(text, change))
        runs.append((("issue", stem), good[0], "gm_stage", p))
    tol = kit_tolerances()
    for name, netlist, cell in _cells():
        d = out_dir / name
        d.mkdir(parents=True, exist_ok=True)
        gds = good[0] if cell is None else cell.write_gds(d / f"{name}.gds")
        for case, (t, _) in lvs_copies(netlist, name, tol).items():
            (d / f"{case}.spice").write_text(t)
            runs.append(((name, case), gds, name, d / f"{case}.spice"))

    def one(run):
        key, gds, name, sp = run
        return key, lvs(gds, name, sp, out_dir / "runs" / "_".join(key))

    with ThreadPoolExecutor(jobs()) as ex:
        return dict(ex.map(one, runs))


def _cause_ok(r, swapped: tuple[str, ...] | None) -> bool:
    """A failing copy fails for its own change: a swap by exactly its two ports misplaced (no property
    error), a size by a property error (no port misplaced)."""
    if swapped is not None:
        return r.misplaced_ports == tuple(sorted(swapped)) and r.property_errors == 0
    return r.property_errors >= 1 and r.misplaced_ports == ()


@pytest.mark.parametrize("name", sorted(fixture_table()))
def test_fixture_case_verdict(verdicts, name):
    """shared/cases/c-lvs-ports-sizes: each file's verdict as its README's table says."""
    r = verdicts[("fixture", name)]
    assert r.match is fixture_table()[name], r
    if not r.match:
        change = next(c for stem, c, _ in ISSUE_CASES if f"{stem}.spice" == name)
        assert _cause_ok(r, change[1:] if change[0] == "swap" else None), r


@pytest.mark.parametrize("stem, change, must_match", ISSUE_CASES, ids=[c[0] for c in ISSUE_CASES])
def test_issue_case_derived_from_the_committed_netlist(verdicts, stem, change, must_match):
    r = verdicts[("issue", stem)]
    assert r.match is must_match, r
    if not must_match:
        assert _cause_ok(r, change[1:] if change[0] == "swap" else None), r


def test_every_signed_off_cell_fails_each_damaged_copy_and_matches_its_controls(verdicts):
    """For every cell (the committed gm_stage and one set of each fuzzed primitive): the clean netlist
    and the copies inside the tolerance match; both port swaps and the four sizes past it fail, each by
    its own term. All wrong verdicts are listed at once."""
    cells = {k[0] for k in verdicts if k[0] not in ("fixture", "issue")}
    assert "gm_stage" in cells and len(cells) == len(_cells())
    wrong = []
    for (name, case), r in sorted(verdicts.items()):
        if name in ("fixture", "issue"):
            continue
        must_match = case == "clean" or case.endswith("_inside")
        swapped = tuple(case.split("_")[1:]) if case.startswith("swap_") else None
        if r.match is not must_match or (not must_match and not _cause_ok(r, swapped)):
            wrong.append(f"{name} {case}: match {r.match}, misplaced {r.misplaced_ports}, "
                         f"property errors {r.property_errors}, ports {r.ports_layout} vs {r.ports_schematic}")
    assert not wrong, "\n".join(wrong)
    sizes = {f"{k}_{side}_{how}" for k in "WL" for side in ("up", "down") for how in ("past", "inside")}
    for name in cells:
        cases = [c for n, c in verdicts if n == name]
        assert "clean" in cases and any(c.startswith("swap_") for c in cases), (name, cases)
        assert {"_".join(c.rsplit("_", 3)[1:]) for c in cases if c != "clean" and not c.startswith("swap_")} \
            == sizes, (name, cases)


@pytest.mark.parametrize("garble", ["renamed", "no ports"])
def test_layout_netlist_garbled_raises_or_fails(verdicts, garble, tmp_path):
    """The verdict reads the extracted layout's .subckt line: with the cell's line renamed the check cannot
    run and raises; with its ports cut from the line LVS fails (every port misplaced), never a match."""
    from heliq.signoff.lvs import netgen_lvs

    ext = ROOT / "build" / "test_lvs_damage" / "runs" / "gm_stage_clean" / "extract" / "gm_stage.lvs.spice"
    lines = ext.read_text().splitlines()
    i = next(j for j, ln in enumerate(lines) if ln.split()[:2] == [".subckt", "gm_stage"])
    lines[i] = ".subckt nokit" + lines[i][len(".subckt gm_stage"):] if garble == "renamed" else ".subckt gm_stage"
    bad = tmp_path / "gm_stage.lvs.spice"
    bad.write_text("\n".join(lines) + "\n")
    if garble == "renamed":
        with pytest.raises((RuntimeError, ValueError)):
            netgen_lvs(bad, NETLIST, "gm_stage", tmp_path / "netgen")
    else:
        r = netgen_lvs(bad, NETLIST, "gm_stage", tmp_path / "netgen")
        assert not r.match and r.ports_layout == () and r.misplaced_ports == tuple(sorted(r.ports_schematic))
