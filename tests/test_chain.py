"""The two-stage bench (benches/biquad_chain.spice, heliq/benches/chain.py): the chain gate on
crafted results just inside and just past each limit, a missing figure failing; at tt/27 C the
committed 50 MHz setting kept by a biquad driven by an identical biquad; and the crafted interface
faults (stage 1 fed no driver DC; the Milestone 1 sinks of 2 I) failing the margin or f0 gate. Without a
simulation: the bench's parameters, its output files read back (each value where the deck printed it, a
missing value, margin or AC point and controls off by more than the printed digits raising), each
stage reported as itself and stage 2 judged in either order, the limit each shortfall names."""
import dataclasses
import json

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control, driver_dc, iref, run_points
from heliq.benches.biquad_flow import VIEWS, control_of
from heliq.benches.chain import OP_FIELDS, _read, chain_gate, chain_params, run_chain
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


# --- the bench's inputs and outputs on crafted text ---------------------------------------------

DEVS = ["x1.xrm.xmns.msky130_fd_pr__nfet_01v8", "x1.xgm.xmp5.msky130_fd_pr__pfet_01v8",
        "x2.xrm.xmns.msky130_fd_pr__nfet_01v8", "x2.xgm.xmp5.msky130_fd_pr__pfet_01v8"]
CTRL = Control(0.9, 0.6, von=0.45, vop=1.3, vcqn=0.1, vcqp=0.2)
# every op field a value of its own: (name, value) in the deck's order
OPV = dict(zip(OP_FIELDS, (0.9, 0.6, 0.1, 0.2, 1.1e-3, 1.2e-3, 0.41, 1.31, 0.42, 1.32, 61e-6, -62e-6, 63e-6, -64e-6,
                           0.43, 1.33, 65e-6, -66e-6)))


def _lowpass(f0: float, q: float, gain: float = 1.0) -> tuple[np.ndarray, np.ndarray]:
    """A second-order lowpass over the bench's sweep."""
    b = limit("biquad.bench")
    f = np.logspace(np.log10(b["f_start_hz"]), np.log10(b["f_stop_hz"]), 8 * b["points_per_decade"] + 1)
    s = 1j * f / f0
    return f, gain / (s * s + s / q + 1)


def _write_run(d, op=None, margins=None, rows=(161, 161), cols=7, n_op=len(OP_FIELDS)):
    """op.txt (the op line's first n_op values, margin lines) and ac_1 / ac_2.txt (50 / 51 MHz) as
    the deck writes them."""
    vals = {**OPV, **(op or {})}
    lines = ["op " + " ".join(f"{vals[k]:.6g}" for k in OP_FIELDS[:n_op])] if n_op else []
    m = {dv: 0.1 + 0.01 * k for k, dv in enumerate(DEVS)} if margins is None else margins
    lines += [f"m {dv} {v:g}" for dv, v in m.items()]
    (d / "op.txt").write_text("\n".join(lines) + "\n")
    for k, (f0, n) in enumerate(zip((50e6, 51e6), rows), start=1):
        f, h = _lowpass(f0, 0.85)
        data = np.column_stack([f, h.real, h.imag, 2 * h.real, 2 * h.imag, 2 * h.real, 2 * h.imag])[:n, :cols]
        np.savetxt(d / f"ac_{k}.txt", data)


def test_chain_params_feed_each_input_its_own_drive():
    p = chain_params(15e-6, CTRL, (61e-6, -58e-6))
    assert (p["iinn"], p["iinp"], p["iref"], p["vdd"]) == (61e-6, -58e-6, 15e-6, limit("pvt.vdd_v"))
    assert (p["vcn"], p["vcp"], p["vcqn"], p["vcqp"], p["vnset"], p["vpset"]) == (0.9, 0.6, 0.1, 0.2, 0.45, 1.3)


def test_output_read_back(tmp_path):
    """Each op field where the deck printed it, each stage's own margins, power and transfer."""
    _write_run(tmp_path)
    r = _read(tmp_path, "tt", 27.0, 15e-6, CTRL, DEVS)
    assert (r.drive_n, r.drive_p, r.link_n, r.link_p, r.out_n, r.out_p, r.hold_n, r.hold_p) == \
        (65e-6, -66e-6, 61e-6, -62e-6, 63e-6, -64e-6, 0.43, 1.33)
    assert r.devices == ("x1.xgm.xmp5", "x1.xrm.xmns", "x2.xgm.xmp5", "x2.xrm.xmns")
    s1, s2 = r.stages
    assert (s1.power_w, s1.v_iinn, s1.v_iinp) == (1.1e-3, 0.41, 1.31)
    assert (s2.power_w, s2.v_iinn, s2.v_iinp) == (1.2e-3, 0.42, 1.32)
    assert s1.margins == {"x1.xrm.xmns": 0.1, "x1.xgm.xmp5": 0.11}
    assert s2.margins == {"x2.xrm.xmns": 0.12, "x2.xgm.xmp5": 0.13}
    assert s1.f0_hz == pytest.approx(50e6, rel=1e-4) and s2.f0_hz == pytest.approx(51e6, rel=1e-4)


BAD = {"no op line": dict(n_op=0), "a missing op value": dict(n_op=len(OP_FIELDS) - 1),
       "a missing margin": dict(margins={dv: 0.1 for dv in DEVS[1:]}),
       "vcn 30 uV high": dict(op={"vcn": 0.90003}), "vcn 30 uV low": dict(op={"vcn": 0.89997}),
       "vcp 30 uV high": dict(op={"vcp": 0.60003}), "vcp 30 uV low": dict(op={"vcp": 0.59997}),
       "19 AC points": dict(rows=(161, 19)), "6 AC columns": dict(cols=6)}


@pytest.mark.parametrize("what", list(BAD))
def test_output_that_cannot_be_read_raises(tmp_path, what):
    """A missing value, margin or AC point, or a run at controls more than the 6 printed digits
    (20 uV) from those asked: the read raises, never passes."""
    _write_run(tmp_path, **BAD[what])
    with pytest.raises(RuntimeError):
        _read(tmp_path, "tt", 27.0, 15e-6, CTRL, DEVS)


@pytest.mark.parametrize("op", [{"vcn": 0.90001}, {"vcn": 0.89999}, {"vcp": 0.60001}, {"vcp": 0.59999}], ids=str)
def test_controls_within_the_printed_digits_pass(tmp_path, op):
    _write_run(tmp_path, op=op, rows=(161, 20))
    assert len(_read(tmp_path, "tt", 27.0, 15e-6, CTRL, DEVS).stages[1].freq) == 20


@pytest.mark.parametrize("order", [0, 1])
def test_stage2_is_judged_and_each_stage_reported_as_itself(tmp_path, order):
    """Stages at 50 and 51 MHz, in either order: the figures name each stage its own; the gate holds
    stage 2 (not stage 1) to the single stage; the row's least margin is the least of both stages."""
    from heliq.benches.chain import chain_figures
    from heliq.benches.iflow import chain_record

    _write_run(tmp_path)
    r = _read(tmp_path, "tt", 27.0, 15e-6, CTRL, DEVS)
    if order:
        r = dataclasses.replace(r, stages=r.stages[::-1])
    c = chain_figures(r)
    f1, f2 = (51e6, 50e6) if order else (50e6, 51e6)
    assert c["stage1"]["f0_hz"] == pytest.approx(f1, rel=1e-4) and c["stage2"]["f0_hz"] == pytest.approx(f2, rel=1e-4)
    assert c["margins"] == {"x1.xrm.xmns": 0.1, "x1.xgm.xmp5": 0.11, "x2.xrm.xmns": 0.12, "x2.xgm.xmp5": 0.13}
    single = {"f0_hz": f2, "q": c["stage2"]["q"], "gain_db": c["stage2"]["gain_db"]}
    assert chain_gate(r, single) == []
    assert [g[1] for g in chain_gate(r, {**single, "f0_hz": f1})] == ["f0"]
    row = chain_record({"corner": "tt", "temp_c": 27.0, "points": {"50000000": {**single, "i": {}}}}, 50e6, r)
    assert (row["min_margin_device"], row["min_margin_v"]) == ("x1.xrm.xmns", 0.1)
    assert row["stage2"]["f0_hz"] == pytest.approx(f2, rel=1e-4)


def test_shortfalls_name_their_own_limit():
    """Each figure's shortfall states its own tolerance: f0 1 %, Q 2 %, gain 0.1 dB, measured or missing."""
    single = {"f0_hz": 50e6, "q": 0.85, "gain_db": -0.13}
    c = json.loads((CASES / "pass_margin_51mV_everywhere.json").read_text())["chain"]
    off = {**c, "stage2": {**c["stage2"], "f0_hz": 51e6, "q": 0.9, "gain_db": 0.0}}
    want = {"f0": "single-stage +-1 %", "Q": "single-stage +-2 %", "gain": "single-stage +-0.1 dB"}
    assert {g[1]: g[2] for g in chain_gate(off, single)} == want
    gone = {**c, "stage2": {"power_w": 1e-3}}
    assert {g[1]: g[2] for g in chain_gate(gone, single)} == want
    zero = chain_gate(c, {**single, "f0_hz": 0.0, "q": 0.0})  # no single-stage figure to compare with
    assert sorted(g[1] for g in zero) == ["Q", "f0"] and all(g[3].startswith("missing") for g in zero)
