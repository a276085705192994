"""The two-stage bench (benches/biquad_chain.spice, heliq/benches/chain.py): the chain gate on
crafted results just inside and just past each limit, a missing figure failing; at tt/27 C the
committed 50 MHz setting kept by a biquad driven by an identical biquad; and the crafted interface
faults (stage 1 fed no driver DC; the Milestone 1 sinks of 2 I) failing the margin or f0 gate."""
import dataclasses
import json

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control, driver_dc, iref, run_points
from heliq.benches.biquad_flow import VIEWS, control_of
from heliq.benches.chain import chain_gate, run_chain
from heliq.cells.biquad import BiquadParams, biquad
from heliq.primitives.res import res_for
from heliq.spec import limit

CASES = ROOT / "tests" / "cases" / "chain_gate"


def _kind(figure: str) -> str:
    return figure.split()[0]  # "margin x2.xrm.xmns" -> "margin", "devices of x2" -> "devices"


# --- the gate on crafted results ----------------------------------------------------------

@pytest.mark.parametrize("path", sorted(CASES.glob("*.json")), ids=lambda p: p.stem)
def test_gate_on_crafted_results(path):
    case = json.loads(path.read_text())
    got = chain_gate(case["chain"], case["single"])
    assert sorted({_kind(g[1]) for g in got}) == sorted(case["expect_fail"]), got
    assert path.stem.startswith("pass_") == (not case["expect_fail"])


def test_the_required_cases_are_there():
    """Each limit just inside and just past on each side, the margin, a missing figure."""
    have = {p.stem for p in CASES.glob("*.json")}
    for fig, inside, past in (("f0", "0.99pct", "1.01pct"), ("q", "1.99pct", "2.01pct"), ("gain", "0.099dB", "0.101dB")):
        for side in ("plus", "minus"):
            assert {f"pass_{fig}_{side}_{inside}", f"fail_{fig}_{side}_{past}"} <= have
    assert {"fail_margin_49mV_x1", "fail_margin_49mV_x2", "fail_missing_stage2_q", "fail_missing_margin"} <= have


def test_tolerances_the_cases_assume():
    """The crafted cases sit 0.01 % / 0.001 dB from these limits: they move with them, or fail here."""
    t = limit("biquad.interface")
    assert (t["f0_rel_tol"], t["q_rel_tol"], t["gain_tol_db"], limit("biquad.margin_min_v")) == (0.01, 0.02, 0.1, 0.05)


@pytest.mark.parametrize("kw, msg", [
    (dict(control=Control(0.9, 1.9)), "legal range is 0..1.8 V"),
    (dict(i_ref=2e-3), "legal range is 0..1 mA"),
    (dict(drive=(5e-3, 0.0)), "within \\+-1 mA"),
    (dict(corner="xx"), "legal values are"),
])
def test_run_chain_rejects(tmp_path, kw, msg):
    args = dict(netlist="", corner="tt", temp_c=27.0, i_ref=15e-6, control=Control(0.9, 0.6), run_dir=tmp_path / "r")
    args.update(kw)
    with pytest.raises(ValueError, match=msg):
        run_chain(**args)


# --- the chain simulated --------------------------------------------------------------------

def _p50():
    """The committed tt/27 C point of the 50 MHz setting."""
    ops = json.loads((VIEWS / "operating_points.json").read_text())
    (p,) = [p for p in ops["points"] if (p["corner"], p["temp_c"], p["setting_hz"]) == ("tt", 27.0,
                                                                                          limit("biquad.f0_nominal_hz"))]
    return p


@pytest.fixture(scope="module")
def tt50(test_dir):
    """The single-stage bench and the chain at the committed tt/27 C 50 MHz setting."""
    p = _p50()
    c, i = control_of(p), p["i"]["IBIAS"]
    assert i == pytest.approx(iref(p["bias_step"], 27.0))
    (single,) = run_points(biquad().netlist, "tt", 27.0, i, [c], test_dir / "chain" / "single_tt27")
    chain = run_chain(biquad().netlist, "tt", 27.0, i, c, test_dir / "chain" / "chain_tt27")
    return single, chain


@needs_kit
def test_chain_keeps_the_single_stage_figures(tt50):
    single, chain = tt50
    assert chain_gate(chain, single) == []
    # the bench is what it says: the driver model's DC into stage 1 (the stage's own output DC, as the
    # points bench found it: near the nominal drive_ratio x Iref), each stage's power its own
    c = control_of(_p50())
    assert (chain.drive_n, chain.drive_p) == pytest.approx((c.iinn, c.iinp), rel=1e-6)
    assert (chain.drive_n, chain.drive_p) == pytest.approx(driver_dc(chain.iref_a), rel=0.05)
    # and stage 1 hands stage 2 the DC it was fed: the chain's fixed point
    assert (chain.link_n, chain.link_p) == pytest.approx((chain.drive_n, chain.drive_p), rel=0.01)
    assert all(s.power_w > 0 for s in chain.stages) and len(chain.devices) == 2 * len(single.margins)
    # stage 1's transfer is the current INTO stage 2: opposite in sign to the current into its outputs
    assert chain.stages[0].h[0].real < 0 < single.h[0].real


def _milestone1_sinks() -> BiquadParams:
    """MNS / MPS sized as in Milestone 1, for no driver DC: fingers x 2/3 (1.8 I of the 2.7 I they must
    take), their degeneration x 3/2."""
    p = BiquadParams()
    rm = p.rm
    assert rm.mns.nf % 3 == 0 and rm.mps.nf % 3 == 0
    rm = dataclasses.replace(
        rm, mns=dataclasses.replace(rm.mns, nf=rm.mns.nf * 2 // 3), mps=dataclasses.replace(rm.mps, nf=rm.mps.nf * 2 // 3),
        rns=res_for(rm.rns.ohms * 1.5, rm.rns.w, rm.rns.n), rps=res_for(rm.rps.ohms * 1.5, rm.rps.w, rm.rps.n))
    return dataclasses.replace(p, rm=rm)


@needs_kit
@pytest.mark.parametrize("fault", ["no_driver_dc", "milestone1_sinks"])
def test_interface_fault_fails_the_gate(tt50, test_dir, fault):
    """Stage 1 fed 0 A DC (so stage 2 is fed what a stage fed nothing gives), or the Milestone 1
    chain: both stages with the sinks sized for no driver DC and stage 1 fed none (its interface
    said DC 0): the gate reports a margin or an f0 shortfall. (The 2 I sinks with stage 1 fed the
    nominal DC would not do: in a straight chain a stage gives (MNS - MN1) less what it takes, so
    stage 2 lands back on the nominal point while stage 1 runs at 0.1 I; stage 1's margins hold.)"""
    single, _ = tt50
    p = _p50()
    net = biquad(_milestone1_sinks()).netlist if fault == "milestone1_sinks" else biquad().netlist
    drive = (0.0, 0.0)
    chain = run_chain(net, "tt", 27.0, p["i"]["IBIAS"], control_of(p), test_dir / "chain" / fault, drive=drive)
    got = chain_gate(chain, single)
    assert {_kind(g[1]) for g in got} & {"margin", "f0"}, got
