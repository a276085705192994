"""views/<cell>/signoff.md and `python -m heliq report` on crafted step records, no tool run: each row judges its
own record against its own limit (each PEX figure its own delta, just past and just inside on each side), each
figure is printed on its own side, and the report's exit status fails when any one step fails."""
import json

import pytest

import heliq.__main__ as cli
from heliq.signoff.pex import FIGURES, pex_failures
from heliq.signoff.steps import STEPS
from heliq.spec import limit
from heliq.views.signoff_md import LEF_TERMS, PEX_ROWS, signoff_md

PEX = limit("gm_stage.pex")
SCH = {"gm": 0.7e-3, "g": 5.0e-6, "c": 220e-15}


def _records(**deltas) -> dict:
    """Every step passing, the spine's kind of figures; PEX extracted = schematic x (1 + delta) per figure."""
    r = {s: {"total": 0, "ok": True} for s in ("drc-klayout", "drc-magic", "npc", "vias")}
    r["drc-klayout"] |= {"tool": "klayout sky130A_mr.drc", "groups": {
        g: {"rules": 10 + i, "violations": 0, "report": f"{g}.lyrdb"}
        for i, g in enumerate(limit("signoff.klayout_drc_groups"))}}
    r["drc-magic"]["style"] = limit("signoff.magic_drc_style")
    r["latchup"] = {"total": 0, "ok": True, "farthest_n_um": 2.116, "farthest_p_um": 2.906, "limit_um": 15.0}
    r["lvs"] = {"match": True, "ok": True, "devices_layout": {"n": 2, "p": 3}, "devices_schematic": {"n": 2, "p": 3},
                "nets_layout": 9, "nets_schematic": 9, "property_errors": 0, "unmatched_pins": [],
                "misplaced_ports": []}
    r["lef"] = {"ok": True, "pins_lef": list("ABC"), "pins_gds": list("ABC")} | {k: [] for k, _ in LEF_TERMS}
    x = {"ok": True, "fp_sch": 3.9e6, "fp_ext": 3.4e6, "extract_style": limit("signoff.magic_extract_style")}
    for name, v in SCH.items():
        x[f"{name}_sch"], x[f"{name}_ext"] = v, v * (1 + deltas.get(name, 0.0))
    r["pex"] = x
    return r


def _rows(md: str) -> dict[str, list[str]]:
    """gate -> [figure, limit, result] of the report's table."""
    out = {}
    for ln in md.splitlines():
        if ln.startswith("| ") and not ln.startswith("| gate"):
            cells = [c.strip() for c in ln.strip("|").split("|")]
            out[cells[0]] = cells[1:]
    return out


def _pex_row(md, name):
    what = next(w for n, w, *_ in PEX_ROWS if n == name)
    return _rows(md)[f"{what}, extracted vs schematic"]


@pytest.mark.parametrize("name", [r[0] for r in PEX_ROWS])
@pytest.mark.parametrize("sign", [1, -1])
def test_pex_row_at_its_own_limit_on_each_side(name, sign):
    """A delta 0.1 % past the figure's own limit fails its row alone, 0.1 % inside passes; the limits differ
    (5 / 10 / 15 %), so a row judged by another figure's limit fails here."""
    key = next(k for n, *_, k in PEX_ROWS if n == name)
    assert key == f"{name}_delta_max"
    for past, verdict in ((0.001, "FAIL"), (-0.001, "pass")):
        md = signoff_md("gm_stage", _records(**{name: sign * (PEX[key] + past)}))
        assert _pex_row(md, name)[1:] == [f"±{PEX[key] * 100:g} %", verdict]
        others = [n for n in SCH if n != name]
        assert all(_pex_row(md, n)[2] == "pass" for n in others)


def test_pex_row_prints_extracted_then_schematic():
    for d in (0.02, -0.02):
        fig = _pex_row(signoff_md("gm_stage", _records(gm=d)), "gm")[0]
        ext, sch = 0.7 * (1 + d), 0.7
        assert fig == f"{ext:.4f} mS vs {sch:.4f} mS ({d * 100:+.2f} %)"


def test_each_gate_row_judges_its_own_record():
    """One step failing: its row alone says FAIL."""
    names = {"drc-klayout": "KLayout DRC", "drc-magic": "Magic DRC", "npc": "poly contacts", "vias": "vias between",
             "latchup": "diffusion to tap", "lvs": "LVS", "pex": "pole at OUT", "lef": "LEF read back"}
    assert set(names) == set(STEPS)
    for step, head in names.items():
        r = _records()
        r[step]["ok"] = False
        if step == "lvs":
            r[step]["match"] = False
        if step == "lef":
            r[step]["size"] = ["SIZE off"]
        rows = _rows(signoff_md("gm_stage", r))
        bad = [g for g, c in rows.items() if c[2] in ("FAIL", "MISMATCH")]
        assert len(bad) == 1 and bad[0].startswith(head), (step, bad)


def test_figures_are_printed_on_their_own_side():
    r = _records()
    r["latchup"].update(farthest_n_um=1.5, farthest_p_um=7.25, total=0)
    r["lvs"].update(devices_layout={"n": 4, "p": 3}, nets_layout=8, misplaced_ports=["GN", "GP"])
    rows = _rows(signoff_md("gm_stage", r))
    assert rows["diffusion to tap of the other kind (own check, LU.2 / LU.3)"][0] == "n 1.5 um, p 7.25 um, 0 beyond"
    assert rows["LVS (Magic extraction, netgen JSON)"][0] == ("devices 7/5, nets 8/9, property errors 0, "
                                                             "unmatched pins 0, ports out of order 2")
    assert rows["pole at OUT (G / 2 pi C), reported"][0] == "3.400 MHz vs 3.900 MHz (-12.82 %)"


def test_pex_gate_and_report_rows_read_the_same_limit_per_figure():
    assert [(n, k) for n, k, *_ in FIGURES] == [(n, k) for n, *_, k in PEX_ROWS]


@pytest.mark.parametrize("key", ["gm_sch", "gm_ext", "g_sch", "g_ext", "c_sch", "c_ext", "fp_sch"])
def test_pex_gate_missing_figure_raises(key):
    m = {f"{n}_{s}": v for n, v in SCH.items() for s in ("sch", "ext")} | {"fp_sch": 3.9e6, "fp_ext": 3.4e6}
    assert pex_failures(m) == []
    del m[key]
    with pytest.raises(KeyError, match=key):
        pex_failures(m)


# ---------------------------------------------------------------- python -m heliq report
@pytest.fixture
def cell_dirs(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "VIEWS", tmp_path / "views")
    (tmp_path / "views" / "gm_stage").mkdir(parents=True)
    d = tmp_path / "build" / "gm_stage" / "signoff"
    d.mkdir(parents=True)
    return d


def _write(d, records):
    for s, v in records.items():
        (d / f"{s}.json").write_text(json.dumps(v))


def test_report_exits_0_only_when_every_step_passes(cell_dirs, tmp_path):
    _write(cell_dirs, _records())
    assert cli.report("gm_stage") == 0
    assert (tmp_path / "views" / "gm_stage" / "signoff.md").read_text() == signoff_md("gm_stage", _records())
    for step in STEPS:
        r = _records()
        r[step]["ok"] = False
        if step == "lef":
            r[step]["missing"] = ["X: no PIN"]
        _write(cell_dirs, r)
        assert cli.report("gm_stage") == 1, step


def test_report_refuses_a_missing_step_record(cell_dirs):
    r = _records()
    del r["npc"]
    _write(cell_dirs, r)
    with pytest.raises(SystemExit, match="npc.json: run the sign-off steps first"):
        cli.report("gm_stage")


@pytest.mark.parametrize("ok, status", [(True, 0), (False, 1)])
def test_a_step_s_exit_status_and_record_follow_its_verdict(cell_dirs, capsys, ok, status):
    from heliq.signoff.drc import DrcResult

    assert cli._save("gm_stage", "npc", DrcResult("npc check", 0 if ok else 1, {}, "r"), ok) == status
    rec = json.loads((cell_dirs / "npc.json").read_text())
    assert rec["ok"] is ok and rec["total"] == (0 if ok else 1)
    assert ("PASS" if ok else "FAIL") in capsys.readouterr().out


def test_lvs_row_without_the_port_order_term_raises():
    """An LVS record written before the port order was judged (no 'misplaced_ports') is refused, never
    printed as 0 ports out of order."""
    r = _records()
    del r["lvs"]["misplaced_ports"]
    with pytest.raises(RuntimeError, match="no 'misplaced_ports'"):
        signoff_md("gm_stage", r)


def test_lef_row_prints_each_term_on_its_own_place():
    """Each term of the LEF check counted in its own place; one term alone failing fails the row; the pin counts
    on their own sides."""
    for i, (key, label) in enumerate(LEF_TERMS):
        r = _records()
        r["lef"].update({key: ["a", "b"][: 1 + i % 2], "ok": False, "pins_gds": list("ABCD")})
        row = _rows(signoff_md("gm_stage", r))["LEF read back against the GDS and the schematic (own check)"]
        fig, lim, verdict = row
        assert fig.startswith("pins 3 (GDS 4), ") and f"{label} {1 + i % 2}" in fig
        assert (lim, verdict) == ("0 each", "FAIL")
        assert all(f"{other} 0" in fig for k, other in LEF_TERMS if k != key)


@pytest.mark.parametrize("key", [k for k, _ in LEF_TERMS] + ["ok", "pins_lef", "pins_gds"])
def test_lef_row_without_a_term_raises(key):
    r = _records()
    del r["lef"][key]
    with pytest.raises(RuntimeError, match=f"no '{key}'"):
        signoff_md("gm_stage", r)


@pytest.mark.parametrize("ok, terms", [(True, ["X: no PIN"]), (False, [])])
def test_lef_row_whose_verdict_disagrees_with_its_terms_raises(ok, terms):
    r = _records()
    r["lef"].update(ok=ok, missing=terms)
    with pytest.raises(RuntimeError, match="ok is"):
        signoff_md("gm_stage", r)
