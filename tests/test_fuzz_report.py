"""The fuzz report and its helpers on crafted inputs, no tool run: the least / median / greatest area and the
largest set on unequal inputs in both orders, the pass / fail counts and the exit status, the first failure and
the most frequent refusals; the samplers' bounds and the array's grouping and frame."""
import random
from types import SimpleNamespace

import gdstk
import pytest

from heliq import ROOT
from heliq.cell import Cell
from heliq.fuzz import flow, gen
from heliq.fuzz.array import (FRAME, LARGEST_SPACING, HALO, SET_GAP, chunks, lyrdb_markers, place, shards,
                              write_array)
from heliq.fuzz.gen import DrawFailure, Generated, log_int, log_on_grid, reason_text
from heliq.fuzz.report import PrimitiveReport, _um, areas, markdown, summarize
from heliq.fuzz.run import ARRAY_NAME, GATES, SetResult
from heliq.geom import Rect, Shapes
from heliq.tech import RULES, Layer


def _cell(name, w, h):
    return SimpleNamespace(name=name, bbox=SimpleNamespace(w=w, h=h))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_areas_least_median_greatest_in_any_order(order):
    cells = [[_cell("a", 1, 1), _cell("b", 2, 2), _cell("c", 3, 3)][i] for i in order]
    assert areas(SimpleNamespace(cells=cells)) == {"min": 1.0, "median": 4.0, "max": 9.0}
    assert areas(SimpleNamespace(cells=[])) == {}


@pytest.mark.parametrize("big", [0, 1])
def test_largest_set_is_the_greatest_area_in_either_order(monkeypatch, tmp_path, big):
    import heliq.signoff.drc as drc

    cells = [_cell("s0", 2, 2), _cell("s1", 2, 2)]
    cells[big] = _cell(f"s{big}", 10, 3)
    seen = []

    def fake(gds, name, run_dir):
        seen.append(name)
        return SimpleNamespace(farthest_n_um=1.25, farthest_p_um=None)
    monkeypatch.setattr(drc, "latchup_check", fake)
    got = flow.largest(SimpleNamespace(cells=cells), tmp_path)
    assert got == {"name": f"s{big}", "area_um2": 30.0, "farthest_n_um": 1.25, "farthest_p_um": None}
    assert seen == [f"s{big}"] and flow.largest(SimpleNamespace(cells=[]), tmp_path) == {}


def _set(name, ok, gates=()):
    counts = {g: (1 if g in gates else 0) for g in GATES}
    return SetResult(name, {"w": 1}, counts, "lvs" not in gates, ok, (), {f"{g}: r": 1 for g in gates if g != "lvs"})


def _gen(n_cells=3, draw_failures=()):
    return Generated("mim", 7, [_cell(f"mim_{i:03d}", 1, 1) for i in range(n_cells)], 2, {"w: legal range": 2},
                     list(draw_failures))


def test_summary_counts_clean_and_failed_sets():
    rep = summarize(_gen(), [_set("mim_000", True), _set("mim_001", True), _set("mim_002", True)], 1.0)
    assert (rep.tried, rep.clean, rep.failures, rep.ok) == (3, 3, [], True)
    rs = [_set("mim_002", False, ("npc",)), _set("mim_000", True), _set("mim_001", False, ("klayout", "lvs"))]
    rep = summarize(_gen(), rs, 1.0)
    assert (rep.tried, rep.clean, rep.ok) == (3, 1, False)
    assert [(f["name"], f["gates"]) for f in rep.failures] == [("mim_001", ["klayout", "lvs"]), ("mim_002", ["npc"])]


def test_summary_fails_on_array_markers_or_a_draw_failure():
    ok = [_set(f"mim_{i:03d}", True) for i in range(3)]
    arr = SetResult(ARRAY_NAME, {}, {g: (2 if g == "magic" else 0) for g in GATES}, True, False)
    rep = summarize(_gen(), ok + [arr], 1.0)
    assert (rep.clean, rep.array_markers, rep.failures, rep.ok) == (3, {"magic": 2}, [], False)
    rep = summarize(_gen(), ok + [SetResult(ARRAY_NAME, {}, {g: 0 for g in GATES}, True, False)], 1.0)
    assert (rep.array_markers, rep.ok) == ({}, True)
    g = _gen(3, [DrawFailure("mim_003", {"w": 9}, "ValueError: x")])
    rep = summarize(g, ok, 1.0)
    assert (rep.tried, rep.clean, rep.ok) == (4, 3, False) and rep.failures[0]["gates"] == ["draw"]


def _report(failures=(), why=None):
    return PrimitiveReport("mim", 7, 4, 9, why or {}, 4 - len(failures), list(failures))


def test_markdown_first_failure_gate_counts_and_most_frequent_refusals():
    fs = [{"name": "mim_001", "gates": ["klayout", "npc"], "params": {"w": 1}, "counts": {"npc": 1}, "errors": []},
          {"name": "mim_003", "gates": ["npc"], "params": {"w": 3}, "counts": {"npc": 2}, "errors": ["E"]}]
    md = markdown([_report(fs, {"a": 1, "b": 5, "c": 3, "d": 4})])
    assert "Failing sets per gate: klayout 1, npc 2." in md
    assert "First failure: `mim_001`, gates klayout, npc, counts {\"npc\": 1}." in md
    assert "Rejected at construction, most often: b (5); d (4); c (3)." in md
    assert "| mim | 7 | 4 | 9 | 2 | 2 |" in md
    assert "Every set clean." in markdown([_report()])


def test_um_tells_no_diffusion_from_no_tap():
    assert (_um(0.0), _um(None), _um(2.5)) == ("no such diffusion", "no tap", "2.50")


@pytest.mark.parametrize("oks, status", [((True, True), 0), ((True, False), 1), ((False, True), 1)])
def test_fuzz_exit_status_fails_when_any_primitive_fails(monkeypatch, oks, status):
    prims = list(gen.REGISTRY)[:2]
    reps = {p: PrimitiveReport(p, 1, 2, 0, {}, 2 if ok else 1) for p, ok in zip(prims, oks)}
    monkeypatch.setattr(flow, "fuzz_primitive", lambda p, n, seed: reps[p])
    monkeypatch.setattr(flow, "write_report", lambda r: (ROOT / "views" / "fuzz" / "fuzz.md", ROOT / "x.json"))
    assert flow.main(2, 1, prims, keep=False) == status
    with pytest.raises(SystemExit, match="unknown primitive\\(s\\) \\['nokit'\\]"):
        flow.main(2, 1, ["nokit"], keep=False)


def test_failure_kind_drops_numbers_and_sorts_rules():
    f = {"gates": ["klayout"], "by_rule": {"klayout: m1.2": 2, "klayout: li.1": 1}, "errors": ["l=4.5 um: bad 3.2"]}
    assert flow.failure_kind(f) == (("klayout",), ("klayout: li.1", "klayout: m1.2"), ("l: bad #",))


def test_the_first_failure_of_each_kind_is_kept(monkeypatch):
    kept = []
    monkeypatch.setattr(flow.cases, "keep", lambda prim, new: kept.extend(new) or new)
    fs = [{"name": n, "gates": g, "params": {"w": i}, "by_rule": {}, "errors": []}
          for i, (n, g) in enumerate((("mim_001", ["npc"]), ("mim_002", ["npc"]), ("mim_003", ["lvs"])))]
    flow.keep_failures(_report(fs))
    assert [c.params for c in kept] == [{"w": 0}, {"w": 2}]


# ---------------------------------------------------------------- samplers
def test_reason_text_reads_the_first_line():
    assert reason_text("l=44.7 um: legal range 0.15..100\nsecond line 3") == "l: legal range #..#"
    assert reason_text("") == ""


@pytest.mark.parametrize("lo, hi", [(1, 3), (10, 12), (3, 200)])
def test_log_int_stays_in_range_and_reaches_both_ends(lo, hi):
    rng = random.Random(5)
    vals = [log_int(rng, lo, hi) for _ in range(2000)]
    assert min(vals) == lo and max(vals) == hi
    if lo >= 10:  # log-uniform over a narrow range of large values: about a third of the draws each
        assert vals.count(lo) < 1000


@pytest.mark.parametrize("lo, hi", [(0.4234, 1.0), (0.42, 0.9987), (0.4234, 0.4361)])
def test_log_on_grid_stays_inside_bounds_off_the_grid(lo, hi):
    rng = random.Random(3)
    vals = [log_on_grid(rng, lo, hi) for _ in range(500)]
    assert lo <= min(vals) and max(vals) <= hi


def test_gen_sets_names_the_first_draw_failure(monkeypatch):
    g = _gen(1, [DrawFailure("mim_001", {}, "E1"), DrawFailure("mim_002", {}, "E2")])
    monkeypatch.setattr(gen, "generate", lambda *a: g)
    with pytest.raises(RuntimeError, match="mim_001 failed to draw \\(E1\\)"):
        gen.gen_sets("mim", 3, 1)


# ---------------------------------------------------------------- the array
def test_halo_exceeds_the_largest_spacing_rule():
    spacing = [r.value for k, r in RULES.items() if k[1] in ("space", "enc", "enc1", "ext")]
    assert LARGEST_SPACING == max(spacing) > min(spacing) and HALO > LARGEST_SPACING and 2 * HALO < SET_GAP


def test_shards_balance_largest_first_in_original_order():
    assert shards([5, 1, 4, 2, 3], 2) == [[0, 1, 3], [2, 4]]  # 5, 4, 3 (to 4), 2 (to 5), 1 (to the first of 7, 7)
    assert shards([1, 2, 3], 1) == [[0, 1, 2]]
    assert shards([1, 2], 3) == [[1], [0]]  # the largest to the first group; empty groups left out
    assert shards([3, 3], 0) == [[0, 1]]


def test_chunks_hold_at_most_max_size():
    assert chunks([4, 4, 3, 9, 1], 8) == [[0, 1], [2], [3], [4]]
    assert chunks([1, 1, 1], 3) == [[0, 1, 2]]


def _box_cell(name, w, h):
    sh = Shapes()
    sh.add(Layer.MET1, Rect(0, 0, w, h))
    return Cell(name, None, [], "", sh)


def test_place_puts_ceil_sqrt_n_sets_a_row():
    placed = place([_box_cell(f"s{i}", 5.0, 5.0) for i in range(5)])
    rows = sorted({p.box.y0 for p in placed})
    assert len(rows) == 2 and [p.box.y0 for p in placed].count(rows[0]) == 3


@pytest.mark.parametrize("sizes", [((10.0, 4.0), (3.0, 12.0)), ((3.0, 12.0), (10.0, 4.0))])
def test_array_frame_lies_beyond_every_set(tmp_path, sizes):
    cells = [_box_cell(f"s{i}", w, h) for i, (w, h) in enumerate(sizes)]
    placed = place(cells)
    gds = write_array(cells, placed, tmp_path / "a.gds")
    top = gdstk.read_gds(str(gds)).cells[0]
    frame = [p.bounding_box() for p in top.polygons if p.bounding_box()[1][0] - p.bounding_box()[0][0] == FRAME]
    x1, y1 = max(frame, key=lambda b: b[1][0])[1]
    assert x1 == pytest.approx(max(p.box.x1 for p in placed) + SET_GAP)
    assert y1 == pytest.approx(max(p.box.y1 for p in placed) + SET_GAP)


def test_lyrdb_markers_without_items_raise(tmp_path):
    f = tmp_path / "r.lyrdb"
    f.write_text('<?xml version="1.0" encoding="utf-8"?><report-database></report-database>')
    with pytest.raises(RuntimeError, match="no <items> section"):
        lyrdb_markers(f)
