"""The 1.8 V biquad core: netlist rules, parameter checks, the committed operating points and their
views, f0 against an independent transient, the tuning gate on crafted results, and the customer's
planted fault (MN3 doubled against MN5). The committed points re-simulated: tests/test_recheck.py."""
import dataclasses
import json
import math
import re

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control, run_points, run_step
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
