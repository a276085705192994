"""The 1.8 V biquad core: netlist rules, parameter checks, the committed operating points and their
views, f0 against an independent transient, the tuning gate on crafted results (one figure of one corner
just past its limit among 15 passing corners, every figure missing or garbled), `make biquad`'s own checks
(the re-simulation's windows, the op bench's setting) and the customer's planted fault (MN3 doubled against
MN5). The committed points re-simulated: tests/test_recheck.py; the search: test_tuning.py; the benches'
reading and the fits: test_fit.py."""
import copy
import dataclasses
import json
import math
import re

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import DRIVE_REL_TOL, Control, run_points, run_step
from heliq.benches.biquad_flow import VIEWS, control_of
from heliq.benches.fit import phase90
from heliq.benches.tuning import corners, tuning_gate
from heliq.cells.biquad import PORTS, BiquadParams, biquad
from heliq.cells.gm35 import Gm35Params
from heliq.primitives.mos import MosParams
from heliq.spec import limit
from heliq.tech import MODEL, Polarity

OPS = json.loads((VIEWS / "operating_points.json").read_text())
TUNING = json.loads((VIEWS / "tuning.json").read_text())
KIT = {MODEL[Polarity.N], MODEL[Polarity.P], MODEL["mim"], MODEL["res_high_po"], MODEL["res_xhigh_po"]}


def _points(corner, temp_c):
    return [p for p in OPS["points"] if (p["corner"], p["temp_c"]) == (corner, temp_c)]


# --- netlists -----------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(ROOT.glob("views/*/*.spice")), ids=lambda p: p.name)
def test_no_ideal_element_inside_a_subckt(path):
    """Inside every .subckt of the committed netlists: only X instances of kit devices or of
    subcircuits defined in the same file (no R, C, L, V, I, E, F, G, H, B, behavioural model)."""
    text = path.read_text()
    defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    inside = False
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = True
        elif t[0].lower() == ".ends":
            inside = False
        elif inside:
            assert t[0][0] in "xX", f"{path.name}: element {t[0]} is not a subcircuit instance"
            model = [w for w in t[1:] if "=" not in w][-1]
            assert model in KIT or model.lower() in defined, f"{path.name}: {t[0]} instances {model}"


def test_biquad_netlist_is_what_the_generator_writes():
    assert (VIEWS / "biquad.spice").read_text() == biquad().netlist, "run `make biquad`"


def test_biquad_ports():
    text = (VIEWS / "biquad.spice").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(".subckt biquad "))
    assert tuple(line.split()[2:]) == PORTS == tuple(OPS["ports"])
    assert PORTS == ("VDD", "VSS", "IINN", "IINP", "IOUTN", "IOUTP", "VCN", "VCP", "VCQN", "VCQP", "IBIAS")


@pytest.mark.parametrize("kw, exc, msg", [
    (dict(qenh=1), TypeError, "qenh must be"),
    (dict(rm=Gm35Params()), TypeError, "rm must be"),
    (dict(cj=3.0), TypeError, "cj must be"),
])
def test_biquad_params_reject(kw, exc, msg):
    with pytest.raises(exc, match=msg):
        BiquadParams(**kw)


def test_gm35_rejects_wrong_polarity():
    with pytest.raises(ValueError, match="mn3 must be polarity N"):
        Gm35Params(mn3=MosParams(Polarity.P, 10.0, 0.5, 16))


# --- the committed results ----------------------------------------------------------------

def test_operating_points_cover_the_spec():
    """The 50 MHz setting at every corner and temperature of the spec; 40 and 65 MHz at three corners."""
    want = set(corners())
    nom, lo, hi = limit("biquad.f0_nominal_hz"), *limit("biquad.tuning.targets_hz")[::2]
    assert {(p["corner"], p["temp_c"]) for p in OPS["points"] if p["setting_hz"] == nom} == want
    assert {(s["corner"], s["temp_c"]) for s in TUNING["corners"]} == want
    for f in (lo, hi):
        at = {(p["corner"], p["temp_c"]) for p in OPS["points"] if p["setting_hz"] == f}
        assert len(at) == 3 and ("tt", 27.0) in at
    keys = {"corner", "temp_c", "vdd_v", "v", "i", "iout_v", "f0_hz", "q", "gain_db", "power_w"}
    for p in OPS["points"]:
        assert keys <= set(p) and set(p["v"]) == {"VCN", "VCP", "VCQN", "VCQP"} and set(p["i"]) == {"IBIAS", "IINN", "IINP"}
        assert set(p["iout_v"]) == {"IOUTN", "IOUTP"} and p["vdd_v"] == limit("pvt.vdd_v")
        assert all(math.isfinite(x) for x in (p["f0_hz"], p["q"], p["gain_db"], p["power_w"]))


def test_committed_views_follow_tuning_json(tmp_path):
    """operating_points.json, tuning.md and headroom.md are what the writers make of tuning.json."""
    from heliq.benches.biquad_flow import write_views

    write_views(TUNING, tmp_path)
    for f in ("operating_points.json", "tuning.md", "headroom.md"):
        assert (tmp_path / f).read_text() == (VIEWS / f).read_text(), f"{f} is stale: run `make biquad`"


def test_every_gate_shortfall_is_in_unmet():
    """Each shortfall of the tuning gate is a 'figure' row of UNMET.md naming its corner in that row."""
    from heliq.checklist import unmet_rows

    rows = [r for r in unmet_rows() if r["kind"] == "figure" and r["block"] == "biquad"]
    for where, figure, _limit, _measured in tuning_gate(TUNING["corners"]):
        assert any(r["figure"].startswith(figure) and where.split(",")[0] in r["figure"] for r in rows), (where, figure)


# --- fresh simulations --------------------------------------------------------------------

# every committed operating point at every corner is re-simulated by the short form of every bench
# (tests/test_recheck.py::test_check_holds_every_figure, heliq/benches/recheck.py)


@needs_kit
def test_f0_cross_checked_by_step_and_phase(test_dir):
    """At tt/27 C, 50 MHz: the step response's ringing and decay (a transient, another deck) and
    the -90 degree point give f0 (and Q) close to the AC fit: a factor of 2 cannot hide."""
    p = next(q for q in _points("tt", 27.0) if q["setting_hz"] == limit("biquad.f0_nominal_hz"))
    c = control_of(p)
    s = run_step(biquad().netlist, "tt", 27.0, p["i"]["IBIAS"], c, test_dir / "biquad" / "step", p["f0_hz"],
                 hold=False)
    chk = limit("biquad.checks")
    assert s.f0_hz == pytest.approx(p["f0_hz"], rel=chk["step_f0_rel"])
    assert s.q == pytest.approx(p["q"], rel=chk["step_q_rel"])
    assert s.final == pytest.approx(10 ** (p["gain_db"] / 20), rel=0.05)
    (pt,) = run_points(biquad().netlist, "tt", 27.0, p["i"]["IBIAS"], [c], test_dir / "biquad" / "p90", hold=False)
    f90 = phase90(pt.freq, pt.h)
    assert f90 == pytest.approx(p["f0_hz"], rel=chk["phase90_f0_rel"])
    # |H(f90)| / |H(0)| is Q for a second-order section
    q90 = abs(np.interp(f90, pt.freq, pt.h)) / abs(pt.h[0])
    assert q90 == pytest.approx(p["q"], rel=chk["phase90_q_rel"])


@needs_kit
def test_power_from_device_currents(test_dir):
    """The reported power (VDD x the VDD source's current, biquad_points.spice) against the op-point
    reader on another deck: VDD x (every transistor whose source or drain sits on VDD or on a poly
    resistor from VDD, plus the reference), the inputs fed the driver model's DC written with the
    point. The drains count since issue 14: the amplifiers' pair and follower draw from VDD through
    nfet drains and a poly load. (The VCQ dividers' ~1 uA from VDD into the control source is left
    out: under the 1 % window.)"""
    from heliq.benches.biquad_flow import OP_BENCH
    from heliq.benches.noise_check import leaves
    from heliq.sizing.oppoint import run_op

    p = next(q for q in _points("tt", 27.0) if q["setting_hz"] == limit("biquad.f0_nominal_hz"))
    c = control_of(p)
    net = biquad().netlist
    ops = run_op(net + OP_BENCH, "tt", 27.0, test_dir / "biquad" / "power",
                 {"vdd": limit("pvt.vdd_v"), "iref": p["i"]["IBIAS"], "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp,
                  "von": c.von, "vop": c.vop, "iinn": c.iinn, "iinp": c.iinp})
    on_vdd = {"vdd"} | {n for lf in leaves(net).values() if "res_" in lf.model and "vdd" in lf.nodes[:2]
                        for n in lf.nodes[:2] if n != "vdd"}
    assert len(on_vdd) > 5  # the degenerated pfet mirrors' sources
    assert not [o.path for o in ops.values() if o.nodes[0] in on_vdd and o.nodes[2] in on_vdd and o.id > 1e-9]
    from_vdd = sum(o.id for o in ops.values() if o.nodes[2] in on_vdd or o.nodes[0] in on_vdd) + p["i"]["IBIAS"]
    assert limit("pvt.vdd_v") * from_vdd == pytest.approx(p["power_w"], rel=0.01)


@needs_kit
def test_planted_fault_mn3_doubled_fails_gain(test_dir):
    """The customer's planted fault: MN3 twice as wide as MN5 halves the p-half's Gm5/Gm3, so the
    gain row fails (the bench at the tt/27 C 50 MHz controls, outputs re-held)."""
    p = next(q for q in _points("tt", 27.0) if q["setting_hz"] == limit("biquad.f0_nominal_hz"))
    good = BiquadParams()
    mn3 = good.gm.mn3
    bad = dataclasses.replace(good, gm=dataclasses.replace(good.gm, mn3=dataclasses.replace(mn3, nf=2 * mn3.nf)))
    assert bad.gm.mn3.w_total == 2 * bad.gm.mn5.w_total
    (f,) = run_points(biquad(bad).netlist, "tt", 27.0, p["i"]["IBIAS"], [Control(p["v"]["VCN"], p["v"]["VCP"])],
                      test_dir / "biquad" / "fault_mn3")
    summary = json.loads(json.dumps(next(s for s in TUNING["corners"] if (s["corner"], s["temp_c"]) == ("tt", 27.0))))
    summary["points"][f"{limit('biquad.f0_nominal_hz'):.0f}"]["gain_db"] = f.gain_db
    assert not limit("biquad.gain_min_db") <= f.gain_db <= limit("biquad.gain_max_db")
    assert any(g[1] == "gain" for g in tuning_gate([summary]))


# --- the gate on crafted results ----------------------------------------------------------

@pytest.mark.parametrize("case", sorted((ROOT / "tests" / "cases" / "tuning_gate").glob("*.json")),
                         ids=lambda p: p.stem)
def test_tuning_gate_at_its_edges(case):
    c = json.loads(case.read_text())
    got = sorted({g[1] for g in tuning_gate(c["corners"])})
    assert got == sorted(c["expect_fail"]), c["what"]


B = limit("biquad")
PASS = json.loads((ROOT / "tests" / "cases" / "tuning_gate" / "pass_every_figure_at_its_limit.json").read_text())["corners"][0]


def every_corner():
    out = []
    for c, t in corners():
        s = copy.deepcopy(PASS)
        s["corner"], s["temp_c"] = c, t
        out.append(s)
    return out


# (figure, where in a summary, a value just past the limit)
PAST = [("f0,min", (), "f0_min_hz", B["f0_min_hz"] * 1.0001), ("f0,max", (), "f0_max_hz", B["f0_max_hz"] * 0.9999),
        ("gain", ("points", "40000000"), "gain_db", B["gain_min_db"] - 1e-4),
        ("gain", ("points", "50000000"), "gain_db", B["gain_max_db"] + 1e-4),
        ("margin", ("points", "65000000"), "min_margin_v", B["margin_min_v"] - 1e-5),
        ("interface DC", ("points", "50000000"), "drive_error", DRIVE_REL_TOL + 1e-6),
        ("power", ("points", "40000000"), "power_w", B["power_max_w"] * 1.0001),
        ("Q by sizing", ("core",), "q", B["q_sizing_min"] - 1e-4), ("Q by sizing", ("core",), "q", B["q_sizing_max"] + 1e-4)]


def _at(s, path):
    for k in path:
        s = s[k]
    return s


@pytest.mark.parametrize("k", [0, 7, 14], ids=lambda k: "corner %d" % k)
@pytest.mark.parametrize("figure, path, key, value", PAST, ids=[f"{p[0]}={p[3]:g}" for p in PAST])
def test_gate_one_corner_just_past_a_limit(figure, path, key, value, k):
    """Fifteen corners at every limit pass; one figure of one corner just past its limit fails, there alone."""
    ss = every_corner()
    assert tuning_gate(ss) == []
    _at(ss[k], path)[key] = value
    got = tuning_gate(ss)
    assert [(g[0].split(",")[0], g[1]) for g in got] == [(f"{ss[k]['corner']}/{ss[k]['temp_c']:g} C", figure)]


MISSING = [("f0,min", (), "f0_min_hz"), ("f0,max", (), "f0_max_hz"), ("gain", ("points", "40000000"), "gain_db"),
           ("margin", ("points", "50000000"), "min_margin_v"), ("interface DC", ("points", "65000000"), "drive_error"),
           ("power", ("points", "40000000"), "power_w"), ("Q by sizing", ("core",), "q")]


@pytest.mark.parametrize("garble", ["missing", None, "0.001", math.nan, math.inf, True],
                         ids=["missing", "None", "a string", "nan", "inf", "bool"])
@pytest.mark.parametrize("figure, path, key", MISSING, ids=[m[0] for m in MISSING])
def test_gate_fails_a_missing_or_garbled_figure(figure, path, key, garble):
    """A figure removed or garbled is the shortfall "not measured" (never a KeyError, never a default)."""
    ss = every_corner()
    row = _at(ss[3], path)
    if garble == "missing":
        del row[key]
    else:
        row[key] = garble
    got = tuning_gate(ss)
    assert [(g[1], g[3]) for g in got] == [(figure, "not measured")]
    assert got[0][0].startswith(f"{ss[3]['corner']}/{ss[3]['temp_c']:g} C")


# --- `make biquad`'s own checks on crafted figures ---------------------------------------------------------
REPRO = [("the same", 1, 1, 0, None, True), ("f0 +0.99 %", 1.0099, 1, 0, None, True),
         ("f0 +1.01 %", 1.0101, 1, 0, None, False), ("f0 -0.99 %", 0.9901, 1, 0, None, True),
         ("f0 -1.01 %", 0.9899, 1, 0, None, False), ("Q +1.9 %", 1, 1.019, 0, None, True),
         ("Q +2.1 %", 1, 1.021, 0, None, False), ("Q -1.9 %", 1, 0.981, 0, None, True),
         ("Q -2.1 %", 1, 0.979, 0, None, False), ("gain +0.099 dB", 1, 1, 0.099, None, True),
         ("gain +0.101 dB", 1, 1, 0.101, None, False), ("gain -0.099 dB", 1, 1, -0.099, None, True),
         ("gain -0.101 dB", 1, 1, -0.101, None, False), ("f0 missing", 1, 1, 0, "f0_hz", False),
         ("Q missing", 1, 1, 0, "q", False), ("gain missing", 1, 1, 0, "gain_db", False)]


@pytest.mark.parametrize("what, f0, q, gain, missing, ok", REPRO, ids=[r[0] for r in REPRO])
def test_reproduced_at_each_window(what, f0, q, gain, missing, ok):
    """The re-simulation of operating_points.json: a fresh f0 within 1 %, Q within 2 %, gain within 0.1 dB
    of the committed one, on each side; a committed figure missing is not reproduced."""
    from types import SimpleNamespace

    from heliq.benches.biquad_flow import reproduced

    committed = {"f0_hz": 50e6, "q": 0.9, "gain_db": -0.2, "setting_hz": 50e6}
    fresh = SimpleNamespace(f0_hz=50e6 * f0, q=0.9 * q, gain_db=-0.2 + gain)
    committed.pop(missing, None)
    assert reproduced(committed, fresh) is ok, what


def test_op_bench_gets_the_setting_s_driver_dc():
    from heliq.benches.biquad_flow import op_pars

    row = {"v": {"VCN": 1.0, "VCP": 0.6, "VCQN": 0.1, "VCQP": 0.2}, "iout_v": {"IOUTN": 0.44, "IOUTP": 1.31},
           "i": {"IBIAS": 1.5e-5, "IINN": 1.1e-4, "IINP": -1.2e-4}}
    p = op_pars(row)
    assert (p["vcn"], p["vcp"], p["vcqn"], p["vcqp"], p["von"], p["vop"]) == (1.0, 0.6, 0.1, 0.2, 0.44, 1.31)
    assert (p["iinn"], p["iinp"], p["iref"]) == (1.1e-4, -1.2e-4, 1.5e-5)
    del row["i"]["IINN"], row["i"]["IINP"]
    i = limit("biquad.interface.drive_ratio") * 1.5e-5
    assert (op_pars(row)["iinn"], op_pars(row)["iinp"]) == (i, -i)


@pytest.mark.parametrize("gdr", [0.0, 2e-3])
def test_corrected_f0_q_shares_the_degeneration(gdr):
    """Eqs. (14)/(15) with gm1 + gmb1 and Gm3 degenerated by the shared gdr (Gm3 alone when gdr is 0)."""
    from types import SimpleNamespace

    from heliq.benches.biquad_flow import _corrected
    from heliq.sizing import paper

    r = SimpleNamespace(gm1=2e-3, gmb1=3e-4, gm3=4e-3, gm5=1e-3, gdr=gdr, c2=1e-12, c3=0.8e-12, c4=0.1e-12, c5=0.05e-12)
    g3 = 4e-3 / (1 + 5e-3 / gdr) if gdr else 4e-3
    f0, q = paper.f0_q(2.3e-3, g3, 1e-12, 0.8e-12, 0.1e-12, 0.05e-12)
    assert _corrected(r) == {"f0_corr_hz": pytest.approx(f0, rel=1e-12), "q_corr": pytest.approx(q, rel=1e-12)}
