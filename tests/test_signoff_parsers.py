"""The sign-off parsers on crafted tool output, no tool run: each count read from its own field, each term of
a verdict failing alone, a missing or garbled count raising (never read as zero), each limit just past and just
inside on each side."""
import copy

import pytest

from heliq.signoff import layer_spec, need
from heliq.signoff import steps
from heliq.signoff.drc import LATCHUP_LAYERS, latchup_result, lyrdb_counts, magic_drc_result
from heliq.signoff.lvs import lvs_result, misplaced_ports, subckt_ports
from heliq.signoff.ring import LAYERS as RING_LAYERS, ring_result
from heliq.tech import Layer, rule

LU = rule(Layer.DIFF, "latchup", Layer.TAP)  # um


# ---------------------------------------------------------------- KLayout report databases
def _lyrdb(tmp_path, items: str | None):
    f = tmp_path / "r.lyrdb"
    body = "" if items is None else f"<items>{items}</items>"
    f.write_text(f'<?xml version="1.0" encoding="utf-8"?><report-database><categories/>{body}</report-database>')
    return f


def _item(cat):
    return f"<item><category>'{cat}'</category><cell>c</cell><values><value>box: (0,0;1,1)</value></values></item>"


def test_lyrdb_counts_each_item_by_its_category(tmp_path):
    f = _lyrdb(tmp_path, _item("m1.2") * 3 + _item("npc.own.1"))
    assert lyrdb_counts(f) == {"m1.2": 3, "npc.own.1": 1}
    assert lyrdb_counts(_lyrdb(tmp_path, "")) == {}  # KLayout's clean report: an empty <items>


def test_lyrdb_without_items_section_raises(tmp_path):
    """A report that lost its <items> section is no count of zero."""
    with pytest.raises(RuntimeError, match="no <items> section"):
        lyrdb_counts(_lyrdb(tmp_path, None))


# ---------------------------------------------------------------- latch-up JSON
def _lu(n=(2.0, 0, 2), p=(3.0, 0, 2)):
    return {k: {"farthest_um": f, "violations": v, "diffusions": d} for k, (f, v, d) in (("LU.2", n), ("LU.3", p))}


def test_latchup_reports_n_from_lu2_and_p_from_lu3():
    for a, b in ((2.0, 3.0), (3.0, 2.0)):
        r = latchup_result(_lu(n=(a, 0, 2), p=(b, 0, 2)), LU, "x")
        assert (r.total, r.farthest_n_um, r.farthest_p_um, r.limit_um) == (0, a, b, LU)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("far, viol, total", [
    (LU + 0.01, 1, 1),  # just past the rule: one region beyond, fails
    (LU + 0.01, 3, 3),
    (LU, 0, 0),  # at the rule: passes
    (LU - 0.01, 0, 0),
    (None, 2, 3),  # no tap of the other kind at all: its regions and one more
    (0.0, 0, 0),  # no diffusion of this kind
])
def test_latchup_total_at_the_rule_for_each_kind(kind, far, viol, total):
    diffs = 0 if far == 0.0 else 2
    d = _lu(**{kind: (far, viol, diffs)})
    assert latchup_result(d, LU).total == total


@pytest.mark.parametrize("kind", ["n", "p"])
def test_latchup_diffusion_without_any_tap_fails_even_with_no_region_counted(kind):
    assert latchup_result(_lu(**{kind: (None, 0, 1)}), LU).total == 1
    assert latchup_result(_lu(**{kind: (None, 0, 0)}), LU).total == 0


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("far, viol", [(LU + 0.01, 0), (LU, 1), (LU - 1.0, 2)])
def test_latchup_farthest_and_count_that_disagree_raise(kind, far, viol):
    """A distance past the rule with no region beyond it (or the reverse) is no pass."""
    with pytest.raises(RuntimeError, match="inconsistent"):
        latchup_result(_lu(**{kind: (far, viol, 2)}), LU)


@pytest.mark.parametrize("path", [("LU.2",), ("LU.3",)] + [(k, f) for k in ("LU.2", "LU.3")
                                                            for f in ("violations", "diffusions", "farthest_um")])
def test_latchup_missing_figure_raises(path):
    d = _lu()
    if len(path) == 1:
        del d[path[0]]
    else:
        del d[path[0]][path[1]]
    with pytest.raises(RuntimeError, match=f"no '{path[-1]}'"):
        latchup_result(d, LU)


# ---------------------------------------------------------------- Magic DRC JSON
FULL = {"style": "drc(full)"}  # the spec's style (heliq.signoff.drc.magic_style; tests/test_drc_groups.py)


def test_magic_drc_counts_by_rule_and_total():
    d = FULL | {"total": 3, "rules": [{"rule": "a (met1.2)", "count": 2, "boxes": []}, {"rule": "b", "count": 1}]}
    r = magic_drc_result(d, "x")
    assert (r.total, r.by_rule, r.clean, steps.count_ok("drc-magic", r.total)) == (3, {"a (met1.2)": 2, "b": 1},
                                                                                     False, False)
    assert (r.style, r.tool) == ("drc(full)", "magic drc(full)")
    assert magic_drc_result(FULL | {"total": 0, "rules": []}).clean


@pytest.mark.parametrize("d, msg", [
    (FULL | {"rules": []}, "no 'total'"),
    (FULL | {"total": 0}, "no 'rules'"),
    (FULL | {"total": 1, "rules": [{"rule": "a"}]}, "no 'count'"),
    (FULL | {"total": 2, "rules": [{"rule": "a", "count": 1}]}, "count 1 errors, its total is 2"),
    (FULL | {"total": 1, "rules": [{"rule": "a", "count": 2}]}, "count 2 errors, its total is 1"),
    (FULL | {"total": 2, "rules": [{"rule": "a", "count": 1}, {"rule": "a", "count": 1}]}, "twice"),
    ({"total": 0, "rules": []}, "no 'style'"),
    ({"style": "drc(fast)", "total": 0, "rules": []}, "ran style 'drc\\(fast\\)'"),
])
def test_magic_drc_missing_or_inconsistent_raises(d, msg):
    with pytest.raises(RuntimeError, match=msg):
        magic_drc_result(d)


# ---------------------------------------------------------------- ring check JSON
RING_OK = {"closed_loops": 1, "width_violations": 0, "contact_gaps": 0, "metal_closed": True, "nwell_uncovered": 0,
           "min_width_um": 0.62, "contact_gap_um": 0.46}


@pytest.mark.parametrize("field, value, total", [
    (None, None, 0), ("closed_loops", 0, 1), ("closed_loops", 2, 0), ("width_violations", 2, 2),
    ("contact_gaps", 1, 1), ("metal_closed", False, 1), ("nwell_uncovered", 3, 3)])
def test_ring_each_term_fails_alone(field, value, total):
    d = dict(RING_OK)
    if field:
        d[field] = value
    r = ring_result(d, "x")
    assert r.total == total
    assert (r.closed_loops, r.width_violations, r.contact_gaps, r.metal_closed, r.nwell_uncovered,
            r.min_width_um, r.contact_gap_um) == tuple(d[k] for k in RING_OK)


@pytest.mark.parametrize("field", sorted(RING_OK))
def test_ring_missing_figure_raises(field):
    d = {k: v for k, v in RING_OK.items() if k != field}
    with pytest.raises(RuntimeError, match=f"no '{field}'"):
        ring_result(d)


# ---------------------------------------------------------------- the layers the check scripts read
@pytest.mark.parametrize("pairs", [LATCHUP_LAYERS, RING_LAYERS], ids=["latchup", "ring"])
def test_layer_spec_names_each_layer_and_datatype(pairs):
    got = {}
    for part in layer_spec(pairs).split(","):
        name, ld = part.split(":")
        got[name] = tuple(int(x) for x in ld.split("/"))
    assert got == {n: l.gds for n, l in pairs}
    assert layer_spec([("diff", Layer.DIFF)]) == "diff:65/20"  # the kit's diff drawing layer


def test_need_names_what_is_missing():
    assert need({"a": 0}, "a", "x") == 0
    with pytest.raises(RuntimeError, match="x has no 'b'"):
        need({"a": 0}, "b", "x")


# ---------------------------------------------------------------- netgen JSON
GOOD = {"name": ["c", "c"], "devices": [[["nfet", 2], ["pfet", 3]], [["nfet", 2], ["pfet", 3]]], "nets": [9, 9],
        "badnets": [], "badelements": [], "pins": [["A", "B", "C"], ["A", "B", "C"]]}
SUB = {"pins": [["1", "2"], ["1", "2"]]}  # netgen lists its sub-comparisons first


def _lvs(top, ports=("A", "B", "C"), layout=None):
    """The verdict on a crafted comparison; the layout's .subckt line is the schematic's unless given."""
    return lvs_result([SUB, {"name": ["x", "x"], "nets": [1, 2]}, top], "c", ports,
                      ports if layout is None else layout, "r")


def test_lvs_clean_match_reports_each_side():
    r = _lvs(GOOD)
    assert r.match and r.devices_layout == r.devices_schematic == {"nfet": 2, "pfet": 3}
    assert (r.nets_layout, r.bad_nets, r.bad_elements, r.property_errors, r.unmatched_pins) == (9, 0, 0, 0, ())
    assert r.ports_layout == r.ports_schematic == ("A", "B", "C") and r.misplaced_ports == ()


@pytest.mark.parametrize("side", [0, 1])
def test_lvs_device_count_differing_on_either_side_fails(side):
    top = copy.deepcopy(GOOD)
    top["devices"][side][0][1] = 3
    r = _lvs(top)
    assert not r.match
    assert (r.devices_layout, r.devices_schematic)[side] == {"nfet": 3, "pfet": 3}
    assert (r.devices_layout, r.devices_schematic)[1 - side] == {"nfet": 2, "pfet": 3}


@pytest.mark.parametrize("nets", [[9, 8], [8, 9]])
def test_lvs_net_count_differing_either_way_fails(nets):
    r = _lvs(dict(GOOD, nets=nets))
    assert not r.match and (r.nets_layout, r.nets_schematic) == tuple(nets)


@pytest.mark.parametrize("key, field", [("badnets", "bad_nets"), ("badelements", "bad_elements"),
                                        ("properties", "property_errors")])
def test_lvs_each_error_list_fails_alone(key, field):
    r = _lvs(dict(GOOD, **{key: [["x", "y"]]}))
    assert not r.match and getattr(r, field) == 1


def test_lvs_unmatched_pins_fail_and_are_listed_sorted():
    r = _lvs(dict(GOOD, pins=[["A", "(no matching pin)", "C"], ["A", "B", "C"]]))
    assert not r.match and r.unmatched_pins == ("B",)
    r = _lvs(dict(GOOD, pins=[["C", "B", "A"], ["A", "B", "C"]]))  # only B sits at the same index
    assert not r.match and r.unmatched_pins == ("A", "C")
    r = _lvs(dict(GOOD, pins=[["A", "C"], ["A", "C"]]))  # a schematic port netgen lists on neither side
    assert not r.match and r.unmatched_pins == ("B",)


@pytest.mark.parametrize("layout, sch, misplaced", [
    (("B", "A", "C"), ("A", "B", "C"), ("A", "B")),  # two swapped, netgen's pins all paired by name
    (("A", "B", "C"), ("B", "A", "C"), ("A", "B")),  # the same the other way round
    (("A", "C", "B"), ("A", "B", "C"), ("B", "C")),  # the last two
    (("C", "A", "B"), ("A", "B", "C"), ("A", "B", "C")),  # each one place on
    (("A", "B", "C", "D"), ("A", "B", "C"), ("D",)),  # a port the layout has beyond the schematic's
    (("A", "B", "C"), ("A", "B", "C", "D"), ("D",)),  # a schematic port the layout lacks
    (("A", "X", "C"), ("A", "B", "C"), ("B", "X")),  # another name at one place
])
def test_lvs_port_order_differing_fails_with_netgen_s_pins_matched(layout, sch, misplaced):
    """netgen pairs pins by name: its JSON reads clean. The .subckt lines differ in order (or in a port):
    the verdict fails and names the ports standing where the lines differ."""
    top = dict(GOOD, pins=[list(sch), list(sch)])
    assert _lvs(top, sch).match  # the same top, the same line on both sides: a match
    r = _lvs(top, sch, layout)
    assert not r.match and r.misplaced_ports == misplaced
    assert (r.ports_layout, r.ports_schematic) == (layout, sch)
    assert r.unmatched_pins == () and r.property_errors == 0


def test_misplaced_ports_is_empty_exactly_when_the_lines_are_equal():
    for a, b in [((), ()), (("A",), ("A",)), (("A", "B"), ("A", "B"))]:
        assert misplaced_ports(a, b) == ()
    for a, b in [(("A",), ()), (("A", "B"), ("B", "A")), (("A", "A"), ("A",)), (("A", "B"), ("A", "b"))]:
        assert misplaced_ports(a, b) and misplaced_ports(b, a) == misplaced_ports(a, b)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("entry, why", [(["nfet", 1], "listed twice")] + [
    (e, "is not \\[model") for e in (["nokit_fet", "2"], ["nokit_fet", -1], ["nokit_fet", True], ["nokit_fet"],
                                     "nokit_fet")])
def test_lvs_device_list_garbled_or_twice_raises(side, entry, why):
    """A model listed twice on either side (the later would hide the earlier), or an entry that is not
    [model, whole count >= 0], raises: never read as a count. The garbled entries name a model of their own, so
    that each raises by its own fault and not as a model listed twice."""
    top = copy.deepcopy(GOOD)
    top["devices"][side].append(entry)
    with pytest.raises(RuntimeError, match=why):
        _lvs(top)


def test_lvs_properties_in_another_form_count_as_an_error():
    r = _lvs(dict(GOOD, properties={"nfet:1": "w"}))
    assert not r.match and r.property_errors == 1


@pytest.mark.parametrize("key", ["badnets", "badelements", "devices", "nets"])
def test_lvs_missing_count_raises(key):
    """netgen writes these always: one missing is an incomplete output, never zero errors."""
    with pytest.raises(RuntimeError, match=f"no '{key}'"):
        _lvs({k: v for k, v in GOOD.items() if k != key})


def test_lvs_without_the_cell_s_comparison_raises():
    with pytest.raises(RuntimeError, match="no comparison of c"):
        lvs_result([SUB, dict(GOOD, name=["d", "d"])], "c", ("A",), ("A",))


def test_subckt_ports_read_continuation_lines(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text("* x\n.subckt other P Q\n.ends\n.subckt c A B\n+ C D\n+ E w=1\nM1 A B C D nfet\n+ F\n.ends c\n")
    assert subckt_ports(f, "c") == ("A", "B", "C", "D", "E")
    assert subckt_ports(f, "other") == ("P", "Q")
    with pytest.raises(ValueError, match="no .subckt nokit"):
        subckt_ports(f, "nokit")
    with pytest.raises(FileNotFoundError):
        subckt_ports(tmp_path / "nokit.spice", "c")


# ---------------------------------------------------------------- the counting steps' verdicts
@pytest.mark.parametrize("step", sorted(steps.COUNT_LIMIT))
def test_count_ok_at_its_own_limit(monkeypatch, step):
    """Each step reads its own limit key: with a different limit per key, the count at the limit passes and
    one over fails (every limit is 0 in the spec, where 0 passes and 1 fails)."""
    assert steps.count_ok(step, 0) and not steps.count_ok(step, 1)
    fake = {k: 10 * (i + 1) for i, k in enumerate(sorted(steps.COUNT_LIMIT.values()))}
    monkeypatch.setattr(steps, "limit", lambda k: fake[k])
    own = fake[steps.COUNT_LIMIT[step]]
    assert steps.count_ok(step, own) and not steps.count_ok(step, own + 1)


@pytest.mark.parametrize("total", [None, -1, 1.5, True, "0"])
def test_count_ok_refuses_a_garbled_count(total):
    with pytest.raises(ValueError, match="not a whole number"):
        steps.count_ok("npc", total)
    with pytest.raises(ValueError, match="no count limit"):
        steps.count_ok("lvs", 0)


@pytest.mark.parametrize("ok", [True, False])
def test_as_record_keeps_the_verdict_and_every_figure(ok):
    from heliq.signoff.drc import DeckGroup, DrcResult

    assert steps.as_record(DrcResult("t", 2, {"a": 2}, "r"), ok) == {"tool": "t", "total": 2, "by_rule": {"a": 2},
                                                                     "report": "r", "groups": {}, "style": "",
                                                                     "ok": ok}
    g = DrcResult("k", 1, {"m1_OFFGRID": 1}, "d", {"offgrid": DeckGroup(75, 1, "o.lyrdb")})
    assert steps.as_record(g, ok)["groups"] == {"offgrid": {"rules": 75, "violations": 1, "report": "o.lyrdb"}}


class _R:
    def __init__(self, **kw):
        self.__dict__.update(kw)


@pytest.mark.parametrize("step", steps.STEPS)
def test_run_step_verdict_of_each_step(monkeypatch, step):
    """run_step passes a step's result on its own verdict: a count over its limit, no LVS match, a PEX failure."""
    for good in (True, False):
        fake = _R(total=0 if good else 1, match=good, ok=good, clean=good)
        for name in ("klayout_drc", "magic_drc", "npc_check", "via_redundancy", "latchup_check", "lvs",
                     "gm_stage_pex", "lef_check"):
            monkeypatch.setattr(steps, name, lambda *a, _f=fake: _f)
        assert steps.run_step(step, "g", "c", "s", "d", "l") == (fake, good)
    with pytest.raises(ValueError, match="legal steps"):
        steps.run_step("nokit", "g", "c", "s", "d")
    with pytest.raises(ValueError, match="no LEF"):
        steps.run_step("lef", "g", "c", "s", "d")
