"""Sign-off fuzz (issue 9, item 5): random valid parameter sets of every layout primitive, each drawn
as a cell and signed off clean; the sets that once failed (tests/cases/fuzz/) clean too; the harness
charges every marker to the right set, and a damaged set among good ones fails as itself."""
import json
import random

import pytest

from conftest import needs_kit
from netlist_damage import swap_ports
from heliq import ROOT
from heliq.cells.gm_stage import CENTRED_GRID, GmStageParams, gm_stage
from heliq.fuzz import cases
from heliq.fuzz.array import HALO, SET_GAP, Box, Marker, attribute, lyrdb_markers, place
from heliq.cells.guarded import RingCellParams
from heliq.cells.mos_cell import MosCellParams
from heliq.fuzz.gen import (BUS_H, DEFAULT_SEED, GM_BUS_H, GM_RAIL_H, MIM_WL, MOS_L_RANGE, MOS_NF, MOS_PAD_W,
                            PAIR_DUMMY, PAIR_NF, REGISTRY, TAP_LEN, generate, log_on_grid)
from heliq.primitives.pair import PairParams
from heliq.primitives.ring import W_MAX, W_MIN
from heliq.fuzz.run import ARRAY_NAME, params_from_dict, params_to_dict, sign_off
from heliq.geom import Rect, Shapes
from heliq.primitives.mim import MimParams
from heliq.primitives.mos import MosParams
from heliq.primitives.tap import TapParams
from heliq.tech import GRID, MOS_W_RANGE, Layer, Polarity, rule

N = 20  # sets per primitive in CI; `make fuzz` runs N=100 from the same seed (these are its first 20)
OUT = ROOT / "build" / "test_fuzz"


# ---------------------------------------------------------------- fast: no tools
def test_params_round_trip_exact():
    for prim, entry in REGISTRY.items():
        for c in generate(prim, 5, DEFAULT_SEED).cells:
            d = params_to_dict(c.params)
            assert json.loads(json.dumps(d)) == d
            assert params_from_dict(entry.params, json.loads(json.dumps(d))) == c.params


def test_params_from_dict_refuses_unknown_and_bad():
    with pytest.raises(ValueError, match="no field"):
        params_from_dict(MimParams, {"w": 5.0, "l": 5.0, "area": 25})
    with pytest.raises(ValueError, match="legal values of Polarity"):
        params_from_dict(TapParams, {"polarity": "X", "length": 5.0})


@pytest.mark.parametrize("cls, field, bounds, grid, base", [
    (MosParams, "w_finger", MOS_W_RANGE, GRID, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=2)),
    (MosParams, "l", MOS_L_RANGE, GRID, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=2)),
    (MosParams, "nf", MOS_NF, 1, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=2)),
    (MosParams, "pad_w", MOS_PAD_W, GRID, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=2)),
    (MimParams, "w", MIM_WL, GRID, dict(w=5.0, l=5.0)),
    (TapParams, "length", TAP_LEN, GRID, dict(polarity=Polarity.P, length=5.0)),
    (GmStageParams, "rail_h", GM_RAIL_H, CENTRED_GRID, {}),
    (GmStageParams, "bus_h", GM_BUS_H, CENTRED_GRID, {}),
    (MosCellParams, "bus_h", BUS_H, CENTRED_GRID, dict(device=MosParams(Polarity.N, 1.0, 0.5, 2))),
    (PairParams, "w_finger", MOS_W_RANGE, GRID, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=4)),
    (PairParams, "nf", (2 * PAIR_NF[0], 2 * PAIR_NF[1]), 1, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=4)),
    (PairParams, "n_dummy", PAIR_DUMMY, 1, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=4)),
    (PairParams, "bus_h", BUS_H, CENTRED_GRID, dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=4)),
    (RingCellParams, "width", (W_MIN, W_MAX), CENTRED_GRID, {}),
])
def test_sampler_bounds_are_the_class_bounds(cls, field, bounds, grid, base):
    """Each bound the samplers draw to constructs; one grid step beyond it raises."""
    lo, hi = bounds
    for v, ok in ((lo, True), (hi, True), (lo - grid, False), (hi + grid, False)):
        v = v if grid == 1 else round(v, 4)
        if ok:
            cls(**{**base, field: v})
        else:
            with pytest.raises(ValueError):
                cls(**{**base, field: v})


def test_samples_span_small_and_large():
    rng = random.Random(1)
    vals = [log_on_grid(rng, 0.42, 100.0) for _ in range(400)]
    assert min(vals) < 1.0 and max(vals) > 50.0 and all(0.42 <= v <= 100.0 for v in vals)
    assert all(abs(round(v / GRID) * GRID - v) < 1e-9 for v in vals)


def test_generation_is_repeatable():
    a, b = generate("mim", 10, 7), generate("mim", 10, 7)
    assert [c.params for c in a.cells] == [c.params for c in b.cells]
    assert [c.params for c in generate("mim", 10, 8).cells] != [c.params for c in a.cells]


def _box_cell(name, w, h):
    from heliq.cell import Cell

    sh = Shapes()
    sh.add(Layer.MET1, Rect(0, 0, w, h))
    return Cell(name, None, [], "", sh)


def test_attribution_of_markers():
    """A marker inside set k's box (or sticking out less than HALO) is set k's; one between sets, or
    without geometry, is the array's; placed boxes keep SET_GAP, more than the latch-up distance."""
    placed = place([_box_cell(f"s{i}", 10.0, 5.0) for i in range(4)])
    assert SET_GAP > rule(Layer.DIFF, "latchup", Layer.TAP)
    for a in placed:
        for b in placed:
            if a is not b:
                gx = max(b.box.x0 - a.box.x1, a.box.x0 - b.box.x1)
                gy = max(b.box.y0 - a.box.y1, a.box.y0 - b.box.y1)
                assert max(gx, gy) >= SET_GAP - 1e-9
    b2 = placed[2].box
    inside = Box(b2.x0 + 1, b2.y0 + 1, b2.x0 + 2, b2.y0 + 2)
    edge = Box(b2.x1 - 0.5, b2.y0, b2.x1 + HALO / 2, b2.y0 + 1)  # sticks out a little
    between = Box(b2.x1 + SET_GAP / 2, b2.y0, b2.x1 + SET_GAP / 2 + 1, b2.y0 + 1)
    straddle = Box(placed[0].box.x1 - 1, placed[0].box.y0, placed[1].box.x0 + 1, placed[0].box.y0 + 1)
    per, outside = attribute([inside, edge, between, straddle, None], placed)
    assert per == [0, 0, 2, 0] and outside == 3


def test_lyrdb_marker_geometry(tmp_path):
    """Marker boxes from KLayout's report text: edge pairs, polygons; a marker in another cell is the array's."""
    f = tmp_path / "r.lyrdb"
    f.write_text("""<?xml version="1.0" encoding="utf-8"?><report-database><items>
<item><category>'m1.2'</category><cell>fuzz_array</cell><values>
<value>edge-pair: (54.86,4.86;54.86,7.431)/(54.79,7.31;54.79,4.739)</value></values></item>
<item><category>'x'</category><cell>fuzz_array</cell><values><value>polygon: (1,2;1,3;4,3;4,2)</value>
<value>text: 'why'</value></values></item>
<item><category>'y'</category><cell>other</cell><values><value>box: (0,0;1,1)</value></values></item>
</items></report-database>""")
    assert lyrdb_markers(f, "fuzz_array") == [Marker("m1.2", Box(54.79, 4.739, 54.86, 7.431)),
                                              Marker("x", Box(1, 2, 4, 3)), Marker("y", None)]


@pytest.mark.parametrize("prim", sorted(REGISTRY))
def test_regression_rejected_sets_raise(prim):
    entry = REGISTRY[prim]
    for c in cases.load(prim)[1]:
        with pytest.raises(ValueError, match=c.raises):
            params_from_dict(entry.params, c.params)


# ---------------------------------------------------------------- the fuzz gate (tools)
@pytest.fixture(scope="module")
def fuzzed():
    """Per primitive, once: (generated, results of the random sets, results of the regression sets,
    regression sets refused at construction or failing to draw, the array's result or None)."""
    memo = {}

    def get(prim):
        if prim not in memo:
            entry = REGISTRY[prim]
            g = generate(prim, N, DEFAULT_SEED)
            drawn = {json.dumps(params_to_dict(c.params), sort_keys=True): c.name for c in g.cells}
            reg, bad, names = [], [], []
            for i, c in enumerate(cases.load(prim)[0]):
                key = json.dumps(c.params, sort_keys=True)
                if key in drawn:  # one of the random sets already: signed off once, as that set
                    names.append(drawn[key])
                    continue
                try:
                    p = params_from_dict(entry.params, c.params)
                except ValueError as e:
                    bad.append(f"now refused at construction (move it to 'rejected' in {cases.path(prim)}): "
                               f"{c.note}: {e}")
                    continue
                try:
                    reg.append(entry.draw(p, f"{prim}_reg{i:02d}"))
                    names.append(reg[-1].name)
                except Exception as e:  # noqa: BLE001
                    bad.append(f"fails to draw: {c.note}: {type(e).__name__}: {e}")
            rs = sign_off(g.cells + reg, OUT / prim) if g.cells + reg else []
            by = {r.name: r for r in rs}
            memo[prim] = (g, [by[c.name] for c in g.cells], [by[n] for n in names], bad, by.get(ARRAY_NAME))
        return memo[prim]

    return get


def _why(rs):
    """One line per failing set: name, failed gates, non-zero counts, errors, parameters."""
    return [f"{r.name}: {','.join(r.failed_gates)} {r.by_rule or r.counts} "
            f"{list(r.errors)} {json.dumps(r.params)}" for r in rs if not r.ok]


@needs_kit
@pytest.mark.parametrize("prim", sorted(REGISTRY))
def test_random_valid_sets_sign_off_clean(fuzzed, prim):
    g, rs, _, _, array = fuzzed(prim)
    assert array is None, array
    bad = [f"{f.name}: draw {f.error} {json.dumps(f.params)}" for f in g.draw_failures] + _why(rs)
    assert not bad, f"{len(bad)} of {N} valid sets failed; first ones:\n" + "\n".join(sorted(bad)[:3])


@needs_kit
@pytest.mark.parametrize("prim", sorted(REGISTRY))
def test_sets_that_once_failed_sign_off_clean(fuzzed, prim):
    _, _, reg, bad, array = fuzzed(prim)
    assert array is None, array
    assert not bad + _why(reg), "\n".join(bad + _why(reg))


@needs_kit
def test_damaged_set_fails_as_itself():
    """Five good gm_stage sets; set 1 without NPC, set 2 with one met1 strip 0.07 um from its
    neighbour (m1.2 is 0.14 um), set 4 with GP and GN swapped on its netlist's .subckt line (netgen pairs
    pins by name; the port order is the cell's interface, issue 41). Exactly those three fail, each on its
    own gates."""
    cells = [gm_stage(name=f"dmg_{i}") for i in range(5)]
    cells[4].netlist = swap_ports(cells[4].netlist, "dmg_4", "GP", "GN")
    c1 = cells[1]
    c1.shapes = Shapes([(lay, r) for lay, r in c1.shapes.rects if lay is not Layer.NPC], c1.shapes.labels)
    c2 = cells[2]
    d0, s0 = c2.anchors["mn3_d0"], c2.anchors["mn3_s0"]
    assert d0.x0 - s0.x1 > rule(Layer.MET1, "space")
    c2.shapes.add(Layer.MET1, Rect(round(s0.x1 + 0.07, 4), d0.y0, d0.x0, d0.y1))
    rs = sign_off(cells, OUT / "damaged")
    assert [r.name for r in rs] == [c.name for c in cells], "no marker may fall outside the sets"
    assert rs[0].ok and rs[3].ok, _why(rs)
    assert not rs[1].ok and rs[1].counts["npc"] > 0 and rs[1].counts["klayout"] == 0, rs[1]
    assert not rs[2].ok and rs[2].counts["klayout"] > 0 and rs[2].counts["magic"] > 0 and rs[2].counts["npc"] == 0
    assert not rs[4].ok and rs[4].failed_gates == ("lvs",), rs[4]


def test_committed_report_covers_every_primitive_at_n100():
    """views/fuzz/fuzz.json (`make fuzz N=100`, the default seed): every primitive of the registry,
    100 sets tried, every one clean, and the largest set within the latch-up distance."""
    d = json.loads((ROOT / "views" / "fuzz" / "fuzz.json").read_text())["primitives"]
    assert sorted(d) == sorted(REGISTRY)
    for prim, r in d.items():
        assert r["seed"] == DEFAULT_SEED and r["tried"] == 100, (prim, r["seed"], r["tried"])
        assert r["ok"] and r["clean"] == 100 and not r["failures"], prim
        big = r["largest"]
        far = [v for v in (big["farthest_n_um"], big["farthest_p_um"]) if v is not None]
        assert all(v <= rule(Layer.DIFF, "latchup", Layer.TAP) for v in far), (prim, big)
