"""The fuzz harness's verdicts on crafted runs, no tool run: each marker charged to the set whose box holds it (the
array's when none does), each gate failing alone on either set, a run that failed or never covered a set being no
count (never zero), LVS and the ring check failing alone, and the device-less LVS on crafted netlists."""
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from heliq.fuzz import run
from heliq.fuzz.array import ARRAY_TOP, HALO, SHARD_MIN_RECTS, Box, Marker, Placed, owner
from heliq.fuzz.run import ARRAY_NAME, GATES, SetResult, count_failures, set_ok, verdicts
from heliq.signoff.drc import DeckGroup, DrcResult
from heliq.signoff.lvs import ExtractResult
from heliq.tech import Polarity


@dataclasses.dataclass(frozen=True)
class P:
    w: float = 1.0


@dataclasses.dataclass(frozen=True)
class RingP:
    rings: tuple = ("p",)


BOX = {0: Box(20, 20, 30, 30), 1: Box(60, 20, 70, 30)}
INSIDE = {i: Box(b.x0 + 1, b.y0 + 1, b.x0 + 2, b.y0 + 2) for i, b in BOX.items()}
BETWEEN = Box(45, 20, 46, 21)


def _lyrdb(path: Path, markers) -> Path:
    items = "".join(f"<item><category>'{rule}'</category><cell>{ARRAY_TOP}</cell><values><value>box: "
                    f"({b.x0},{b.y0};{b.x1},{b.y1})</value></values></item>" for rule, b in markers)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?><report-database><items>{items}</items>'
                    "</report-database>")
    return path


def _scene(tmp_path, marks=None, errors=None, lvs=(True, True), rings=None, covered=(0, 1)):
    """Two sets, a (index 0) and b (1), in one array per gate; marks: gate -> [(rule, box)]; errors: gate -> text;
    rings: per set, the ring job's value (None: no ring job) when the set has guard rings."""
    marks, errors = marks or {}, errors or {}
    cells = [SimpleNamespace(name="a", params=P() if not rings else RingP()),
             SimpleNamespace(name="b", params=P() if not rings else RingP())]
    placed = [Placed(n, BOX[i], 0.0, 0.0) for i, n in enumerate("ab") if i in covered]
    arrays = {"t": (list(covered), placed)}
    done = {}
    for g in GATES:
        ms = marks.get(g, [])
        if g == "magic":
            value = (len(ms), [Marker(r, b) for r, b in ms])
        elif g == "klayout":  # the kit deck: one report per group, the markers in the last group's
            groups = {"feol": DeckGroup(83, 0, str(_lyrdb(tmp_path / "feol.lyrdb", []))),
                      "offgrid": DeckGroup(75, len(ms), str(_lyrdb(tmp_path / "offgrid.lyrdb", ms)))}
            value = DrcResult(g, len(ms), {}, str(tmp_path), groups)
        else:
            value = DrcResult(g, len(ms), {}, str(_lyrdb(tmp_path / f"{g}.lyrdb", ms)))
        done[f"{g}:t"] = run._Job(f"{g}:t", None, (), 0.0, value, errors.get(g, ""))
    for c, m in zip(cells, lvs):
        done[f"lvs:{c.name}"] = run._Job(f"lvs:{c.name}", None, (), 0.0, m, "" if m is not None else "no json")
    for c, v in zip(cells, rings or ()):
        if v is not None:
            done[f"ring:{c.name}"] = run._Job(f"ring:{c.name}", None, (), 0.0, v, "")
    return verdicts(cells, done, arrays, tmp_path)


def test_clean_sets_pass(tmp_path):
    rs = _scene(tmp_path)
    assert [r.name for r in rs] == ["a", "b"] and all(r.ok for r in rs)
    assert rs[0].counts == {g: 0 for g in GATES} and rs[0].by_rule == {} and rs[0].failed_gates == ()


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("k", [0, 1])
def test_a_marker_fails_the_set_that_holds_it_alone(tmp_path, gate, k):
    rs = _scene(tmp_path, {gate: [("r.1", INSIDE[k])]})
    assert len(rs) == 2 and not rs[k].ok and rs[1 - k].ok
    assert rs[k].counts[gate] == 1 and rs[k].failed_gates == (gate,) and rs[k].by_rule == {f"{gate}: r.1": 1}
    assert rs[1 - k].counts[gate] == 0


@pytest.mark.parametrize("gate", GATES)
def test_a_marker_in_no_set_fails_the_array(tmp_path, gate):
    """One gate with a marker between the sets (the others with none): the array's result is added and fails."""
    rs = _scene(tmp_path, {gate: [("z.9", BETWEEN), ("a.1", BETWEEN)]})
    assert [r.name for r in rs] == ["a", "b", ARRAY_NAME] and rs[0].ok and rs[1].ok
    arr = rs[2]
    assert not arr.ok and arr.counts == {g: 2 if g == gate else 0 for g in GATES}
    assert list(arr.by_rule) == [f"{gate}: a.1", f"{gate}: z.9"]


def test_by_rule_is_sorted(tmp_path):
    rs = _scene(tmp_path, {"klayout": [("z.1", INSIDE[0]), ("a.1", INSIDE[0])], "npc": [("m", INSIDE[0])]})
    assert list(rs[0].by_rule) == ["klayout: a.1", "klayout: z.1", "npc: m"] and rs[0].counts["klayout"] == 2


@pytest.mark.parametrize("gate", GATES)
def test_a_run_that_failed_is_no_count_of_its_sets(tmp_path, gate):
    rs = _scene(tmp_path, errors={gate: "RuntimeError: no report"})
    for r in rs:
        assert not r.ok and r.counts[gate] is None and r.failed_gates == (gate,)
        assert r.errors == (f"{gate}: RuntimeError: no report",)


@pytest.mark.parametrize("k", [0, 1])
def test_a_set_no_run_covered_has_no_count(tmp_path, k):
    """A set left out of every array is never counted clean."""
    rs = _scene(tmp_path, covered=(1 - k,))
    assert rs[1 - k].ok and not rs[k].ok
    assert all(rs[k].counts[g] is None for g in GATES) and rs[k].failed_gates == GATES
    assert all(any(e.startswith(f"{g}: no run") for e in rs[k].errors) for g in GATES)


@pytest.mark.parametrize("k", [0, 1])
def test_lvs_mismatch_or_error_fails_its_set_alone(tmp_path, k):
    for m in (False, None):
        lvs = [True, True]
        lvs[k] = m
        rs = _scene(tmp_path, lvs=lvs)
        assert not rs[k].ok and rs[1 - k].ok and rs[k].failed_gates == ("lvs",) and not rs[k].lvs_match


@pytest.mark.parametrize("k", [0, 1])
def test_ring_failure_or_missing_ring_run_fails_its_set_alone(tmp_path, k):
    assert all(r.ok and r.counts["ring"] == 0 for r in _scene(tmp_path, rings=[0, 0]))
    for v in (1, None):
        rings = [0, 0]
        rings[k] = v
        rs = _scene(tmp_path, rings=rings)
        assert not rs[k].ok and rs[1 - k].ok and rs[k].failed_gates == ("ring",)
        assert rs[k].counts["ring"] == v


@pytest.mark.parametrize("counts, failed", [
    ({g: 0 for g in GATES}, []),
    ({**{g: 0 for g in GATES}, "npc": 1}, ["npc"]),
    ({**{g: 0 for g in GATES}, "klayout": None}, ["klayout"]),
    ({g: 0 for g in GATES if g != "vias"}, ["vias"]),  # a gate left out
    ({**{g: 0 for g in GATES}, "ring": 1}, ["ring"]),
    ({**{g: 0 for g in GATES}, "ring": 0}, []),
    ({g: 1 for g in GATES}, list(GATES)),
])
def test_count_failures_and_set_ok(counts, failed):
    assert count_failures(counts) == failed
    assert set_ok(True, (), counts) == (not failed)
    assert not set_ok(False, (), {g: 0 for g in GATES}) and not set_ok(True, ("x",), {g: 0 for g in GATES})
    r = SetResult("s", {}, counts, True, set_ok(True, (), counts))
    assert list(r.failed_gates) == failed and r.ok == (not failed)


@pytest.mark.parametrize("gate", [*GATES, "ring"])
def test_each_gate_is_held_to_its_own_limit(monkeypatch, gate):
    """With a different limit per spec key, a count at its gate's limit passes and one over fails (every limit
    is 0 in the spec, where a gate keyed to another's limit cannot be told)."""
    fake = {k: 10 * (i + 1) for i, k in enumerate(sorted(set(run.GATE_LIMIT.values())))}
    monkeypatch.setattr(run, "limit", lambda k: fake[k])
    own = fake[run.GATE_LIMIT[gate]]
    base = {g: 0 for g in GATES}
    assert count_failures({**base, gate: own}) == [] and count_failures({**base, gate: own + 1}) == [gate]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("out, owned", [(HALO - 0.01, True), (HALO + 0.01, False)])
def test_a_marker_sticking_out_of_its_set_just_inside_or_past_the_halo(side, out, owned):
    b = BOX[0]
    m = {"left": Box(b.x0 - out, b.y0 + 1, b.x0 + 1, b.y0 + 2), "right": Box(b.x1 - 1, b.y0 + 1, b.x1 + out, b.y0 + 2),
         "bottom": Box(b.x0 + 1, b.y0 - out, b.x0 + 2, b.y0 + 1), "top": Box(b.x0 + 1, b.y1 - 1, b.x0 + 2, b.y1 + out)}
    placed = [Placed("a", BOX[0], 0, 0), Placed("b", BOX[1], 0, 0)]
    assert owner(m[side], placed) == (0 if owned else None)
    assert owner(INSIDE[1], placed) == 1 and owner(None, placed) is None


def test_magic_drc_boxes_scaled_and_counted(tmp_path, monkeypatch):
    """Magic's boxes in um (its scale), one marker each; boxes that do not add up to its total raise."""
    import json

    import gdstk
    from heliq.fuzz import array

    lib = gdstk.Library()
    lib.new_cell("top").add(gdstk.rectangle((0, 0), (1, 1)))
    gds = tmp_path / "t.gds"
    lib.write_gds(str(gds))
    for want in (None, "2 boxes for a total of 3"):
        d = {"style": "drc(full)", "scale_um": 0.005, "total": 3, "rules": [{"rule": "w (met1.1)", "count": 2, "boxes": [[0, 0, 10, 20],
                                                                                                   [100, 0, 110, 2]]},
                                                     {"rule": "s", "count": 1, "boxes": [[2, 2, 4, 4]]}]}
        if want:
            d["rules"].pop()

        def fake(script, run_dir, log, env, _d=d):
            (tmp_path / "run" / "drc.json").write_text(json.dumps(_d))
        monkeypatch.setattr(array, "run_magic", fake)
        if want:
            with pytest.raises(RuntimeError, match=want):
                array.magic_drc_boxes(gds, "top", tmp_path / "run")
            continue
        n, ms = array.magic_drc_boxes(gds, "top", tmp_path / "run")
        assert n == 3 and ms == [Marker("w (met1.1)", Box(0, 0, 0.05, 0.1)),
                                 Marker("w (met1.1)", Box(0.5, 0, 0.55, 0.01)), Marker("s", Box(0.01, 0.01, 0.02, 0.02))]


def test_markers_beyond_the_report_s_own_are_the_array_s(tmp_path):
    """A KLayout total larger than its markers: the rest are markers without a place (the array's). The kit deck's
    markers come from every group's report (one run per group), our own checks' from their one report."""
    f = _lyrdb(tmp_path / "r.lyrdb", [("m1.2", INSIDE[0])])
    ms = run._markers("npc", DrcResult("k", 3, {}, str(f)))
    assert ms[0] == Marker("m1.2", INSIDE[0]) and ms[1:] == [Marker("counted beyond its markers", None)] * 2
    assert run._markers("npc", DrcResult("k", 0, {}, str(f))) == ms[:1]
    assert run._markers("magic", (1, ms[:1])) == ms[:1]
    g = _lyrdb(tmp_path / "g.lyrdb", [("m1_OFFGRID", INSIDE[0])])
    groups = {"beol": DeckGroup(78, 1, str(f)), "offgrid": DeckGroup(75, 1, str(g))}
    assert run._markers("klayout", DrcResult("k", 3, {}, str(tmp_path), groups)) == \
        [Marker("m1.2", INSIDE[0]), Marker("m1_OFFGRID", INSIDE[0]), Marker("counted beyond its markers", None)]


def test_shard_count():
    assert run.shard_count([10, 20], 4) == 1
    assert run.shard_count([SHARD_MIN_RECTS] * 3, 2) == 2
    assert run.shard_count([SHARD_MIN_RECTS] * 3, 8) == 3


# ---------------------------------------------------------------- LVS of one set
NET = """* x
.subckt other A
M1 a b c d nfet
.ends other
.subckt c A B
* a comment line
XM1 A B nfet
+ w=1
.param x=1
.ends c
R1 a b 1
"""


def test_devices_of_one_subckt(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text(NET)
    assert run._devices(f, "c") == ["XM1 A B nfet"]
    assert run._devices(f, "other") == ["M1 a b c d nfet"]
    assert run._devices(f, "nokit") == []


def _sub(tmp_path, name, ports, body=""):
    f = tmp_path / f"{name}_{len(list(tmp_path.iterdir()))}.spice"
    f.write_text(f".subckt {name} {' '.join(ports)}\n{body}.ends {name}\n")
    return f


@pytest.mark.parametrize("ext_ports, ext_body, want", [
    (("VDD", "VSS"), "", True),
    (("VSS", "VDD"), "", False),  # the same ports in another order: a parent instancing by position crosses them
    (("VSS",), "", False),
    (("VDD",), "", False),
    (("VDD", "VSS", "X"), "", False),
    (("VDD", "VSS"), "XM1 VDD VSS nfet\n", False),  # Magic found a device the netlist does not have
])
def test_lvs_of_a_set_without_devices(tmp_path, monkeypatch, ext_ports, ext_body, want):
    sch = _sub(tmp_path, "tap", ("VDD", "VSS"))
    ext = _sub(tmp_path, "tap", ext_ports, ext_body)
    monkeypatch.setattr(run, "extract", lambda *a, **k: ExtractResult(ext, "tap", ext_ports, "ngspice()"))
    monkeypatch.setattr(run, "lvs", lambda *a: pytest.fail("netgen run on a cell without devices"))
    assert run.lvs_set(tmp_path / "g.gds", "tap", sch, tmp_path / "run") is want


@pytest.mark.parametrize("match", [True, False])
def test_lvs_of_a_set_with_devices_is_netgen_s(tmp_path, monkeypatch, match):
    sch = _sub(tmp_path, "c", ("A", "B"), "XM1 A B nfet\n")
    monkeypatch.setattr(run, "lvs", lambda *a: SimpleNamespace(match=match))
    assert run.lvs_set(tmp_path / "g.gds", "c", sch, tmp_path / "run") is match


# ---------------------------------------------------------------- parameters from plain dicts
@dataclasses.dataclass(frozen=True)
class Tup:
    pols: tuple[Polarity, ...] = ()
    pol: Polarity | None = None
    inner: tuple[P, ...] = ()


def test_params_from_dict_builds_tuple_and_optional_members():
    d = {"pols": ["N", "P"], "pol": "P", "inner": [{"w": 2.0}, {"w": 3.0}]}
    want = Tup((Polarity.N, Polarity.P), Polarity.P, (P(2.0), P(3.0)))
    assert run.params_from_dict(Tup, d) == want and run.params_to_dict(want) == d
    assert run.params_from_dict(Tup, {"pol": None}) == Tup()
