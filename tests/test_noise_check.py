"""The noise check's verdict parts on crafted inputs, without the kit (heliq/benches/noise_check.py):
the device-alone current held to noise_check_id_rel_tol (1 %) just past and just inside on each side
of the bench's current and for either sign of current; the devices picked (largest first, until they
carry noise_check_cover of the itemised power at each frequency); the reading of the decks' output
tables; the netlist walk; and the decks' text (which terminal is sensed, which is driven)."""
import math

import numpy as np
import pytest

from heliq.benches.biquad import Control
from heliq.benches.dr import Noise, bench_pars
from heliq.benches.noise_check import (Leaf, NoiseCheck, _by_freq, _pick, _read, alone_body, current_rel, injections,
                                       leaves)
from heliq.spec import limit

D = limit("biquad.dr")
FREQS = (1e6, 30e6)
NFET = "sky130_fd_pr__nfet_01v8"


def _check(id_rel: dict) -> NoiseCheck:
    """A check whose composition matches the bench exactly: only the currents can fail it."""
    return NoiseCheck(FREQS, (6e-11, 3e-11), (6e-11, 3e-11), (0.95, 0.95), (0.95, 0.95), tuple(id_rel), {}, {}, id_rel)


# ---------------------------------------------------------------- the device-alone current (1 %)

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["nfet_current", "pfet_current"])
@pytest.mark.parametrize("ratio, fails", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False),
                                          (1.26, True), (0.74, True)],
                         ids=["above_just_past", "above_just_inside", "below_just_past", "below_just_inside",
                              "above_past_25pc", "below_past_25pc"])
def test_device_alone_current_within_one_percent(ratio, fails, sign):
    """One device alone carries ratio x its current in the circuit, two others exactly theirs: it fails
    past noise_check_id_rel_tol (1 %, not the composition's 25 %) on either side, alone it passes inside."""
    assert D["noise_check_id_rel_tol"] == 0.01
    ib = sign * 2.5e-5
    rel = {"xrm.xmns": current_rel("xrm.xmns", ib, ib * 1.001), "xqn.xm2": current_rel("xqn.xm2", ib, ib * ratio),
           "xgm.xm1": current_rel("xgm.xm1", ib, ib * 0.999)}
    errs = _check(rel).errors()
    assert [e.split(":")[0] for e in errs] == (["xqn.xm2"] if fails else []), errs


@pytest.mark.parametrize("ib, ia", [(None, 1e-5), (1e-5, None), (0.0, 1e-5), (math.nan, 1e-5), (1e-5, math.nan),
                                    (math.inf, 1e-5)])
def test_device_alone_current_missing_raises(ib, ia):
    with pytest.raises(RuntimeError, match="no drain current"):
        current_rel("xrm.xmns", ib, ia)


def test_device_alone_current_of_the_other_sign_fails():
    assert current_rel("d", 1e-5, -1e-5) == pytest.approx(2.0)
    assert _check({"d": current_rel("d", 1e-5, -1e-5)}).errors()


def test_device_alone_current_no_number_fails():
    assert [e.split(":")[0] for e in _check({"a": 0.0, "b": math.nan}).errors()] == ["b"]


# ---------------------------------------------------------------- the devices picked

def _noise(powers: dict[str, tuple[float, float]]) -> Noise:
    """A bench noise whose itemised devices carry these density powers (A^2/Hz) at FREQS, flat around
    each; with a noise source's vector (not a device's total) far above them all, which must not count."""
    f = np.array([1e5, 1e6, 3e7, 1e8])
    comps = {f"m.x1.{d}.m{NFET}": np.sqrt([p1, p1, p2, p2]) for d, (p1, p2) in powers.items()}
    key = next(iter(comps))
    comps[key + ".id"] = np.full(4, 1e-9)
    tot = np.sqrt(np.array([sum(p[0] for p in powers.values())] * 2 + [sum(p[1] for p in powers.values())] * 2))
    return Noise(1e-7, {}, f, tot, comps, 1e3, 75e6, 1e-7, 1e-7, 1e-7)


P4 = {"xa.m1": (0.5, 0.5), "xb.m1": (0.3, 0.3), "xc.m1": (0.15, 0.15), "xd.m1": (0.05, 0.05)}


@pytest.mark.parametrize("order", [1, -1], ids=["given_order", "reversed"])
def test_pick_takes_the_largest_first(order):
    """0.5 + 0.3 + 0.15 of the power reach 0.9: the three largest, largest first, in either input order."""
    powers = dict(list(P4.items())[::order])
    assert _pick(_noise(powers), FREQS, D["noise_check_cover"]) == ["xa.m1", "xb.m1", "xc.m1"]


@pytest.mark.parametrize("top, want", [(0.8999, ["xa.m1", "xb.m1"]), (0.9001, ["xa.m1"])],
                         ids=["just_short_of_cover", "just_past_cover"])
def test_pick_stops_at_the_cover(top, want):
    rest = (1 - top) / 2
    powers = {"xb.m1": (rest * 1.01, rest * 1.01), "xa.m1": (top, top), "xc.m1": (rest * 0.99, rest * 0.99)}
    assert D["noise_check_cover"] == 0.9
    assert _pick(_noise(powers), FREQS, 0.9) == want


def test_pick_adds_what_a_second_frequency_needs():
    """At 30 MHz another device dominates: it joins the devices of 1 MHz, which count towards its cover."""
    powers = dict(P4, **{"xe.m1": (1e-4, 9.0)})
    assert _pick(_noise(powers), FREQS, 0.9) == ["xa.m1", "xb.m1", "xc.m1", "xe.m1"]
    powers = dict(P4, **{"xe.m1": (1e-4, 0.02)})  # a small one at 30 MHz: the 1 MHz devices already cover it
    assert _pick(_noise(powers), FREQS, 0.9) == ["xa.m1", "xb.m1", "xc.m1"]


@pytest.mark.parametrize("bad", [0.0, math.nan], ids=["none_itemised", "no_number"])
def test_pick_without_itemised_noise_raises(bad):
    powers = {"xa.m1": (bad, 0.5), "xb.m1": (bad, 0.5)}
    with pytest.raises(RuntimeError, match="itemises a noise power"):
        _pick(_noise(powers), FREQS, 0.9)


# ---------------------------------------------------------------- the decks' tables

def test_read_refuses_a_short_line(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v x1.n1 0.5\nid m.x1.xm1 1e-5\nv x1.n2 0.6\n")
    assert _read(p, "v", 3) == [["v", "x1.n1", "0.5"], ["v", "x1.n2", "0.6"]]
    p.write_text("v x1.n1 0.5\nv x1.n2\nv x1.n3 0.6\n")  # one line short among good ones
    with pytest.raises(RuntimeError, match="without 3 fields"):
        _read(p, "v", 3)
    with pytest.raises(RuntimeError, match="wrote no"):
        _read(tmp_path / "none.txt", "v", 3)


def _rows(spec):
    return [["z", k, f"{f:.10g}", f"{v:g}"] for k, f, v in spec]


def test_by_freq_in_order():
    got = _by_freq(_rows([("a", 1e6, 1), ("b", 1e6, 3), ("a", 30e6, 2), ("b", 3.00001e7, 4)]), FREQS)
    assert got == {"a": (1.0, 2.0), "b": (3.0, 4.0)}


@pytest.mark.parametrize("spec", [
    [("a", 30e6, 2), ("a", 1e6, 1)],  # out of order
    [("a", 1e6, 1), ("a", 30e6, 2), ("a", 30e6, 3)],  # one value too many
    [("a", 1e6, 1), ("a", 30.01e6, 2)],  # 3.3e-4 off the check frequency
    [("a", 1e6, 1), ("a", 30e6, 2), ("b", 1e6, 3)],  # one device short
], ids=["out_of_order", "one_too_many", "off_frequency", "one_short"])
def test_by_freq_refuses(spec):
    with pytest.raises(RuntimeError):
        _by_freq(_rows(spec), FREQS)


# ---------------------------------------------------------------- the netlist walk

NET = f"""* crafted two-level netlist
.subckt cell a b vss
XM1 a b int vss {NFET} L=0.5 W=1
XR1 int b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.param kept=1
.ends cell
V9 top 0 1
.subckt pair p q vss
X1 p q vss cell
X2 q p vss cell
.ends pair
"""
TOP = "X1 n1 n2 0 pair"


def test_leaves_walk_the_hierarchy():
    """Every kit device under the top instance with its nets mapped through the ports (an internal net
    keeps its path); a dot card inside a subcircuit and a top-level element after a named .ends are
    not devices."""
    lv = leaves(NET, TOP)
    assert list(lv) == ["x1.x1.xm1", "x1.x1.xr1", "x1.x2.xm1", "x1.x2.xr1"]
    assert lv["x1.x1.xm1"].nodes == ("n1", "n2", "x1.x1.int", "0")
    assert lv["x1.x2.xm1"].nodes == ("n2", "n1", "x1.x2.int", "0")
    assert lv["x1.x2.xr1"] == Leaf("x1.x2.xr1", "sky130_fd_pr__res_xhigh_po", ("x1.x2.int", "n1", "0"), ("w=0.35", "l=10"))


@pytest.mark.parametrize("net, msg", [
    (NET.replace("W=1", "W={w}"), "parameter expressions"),
    (NET.replace("L=0.5", "L='2*l'"), "parameter expressions"),
    (NET.replace(".param kept=1", "R9 a b 1k"), "not a kit device"),
    (NET.replace("X2 q p vss cell", "X2 q p cell"), "1 ports|2 nets for 3 ports"),
    (NET.replace("X2 q p vss cell", "X2 q p vss cell m=2"), "instanced with parameters"),
], ids=["brace_expression", "quoted_expression", "ideal_element", "port_count", "subckt_parameter"])
def test_leaves_refuse_what_cannot_be_copied_alone(net, msg):
    with pytest.raises(ValueError, match=msg):
        leaves(net, TOP)


# ---------------------------------------------------------------- the decks' text

LS = [Leaf("x1.xm1", NFET, ("d1", "g1", "s1", "0"), ("L=0.5", "W=1")),
      Leaf("x1.xr1", "sky130_fd_pr__res_high_po_0p35", ("ra", "rb", "0"), ("l=10",))]
V = {"d1": 1.1, "g1": 0.7, "s1": 0.2, "0": 0.0, "ra": 0.9, "rb": 0.4}


def test_injection_across_each_noise_pair():
    """Drain to source for a transistor, end to end for a resistor."""
    assert injections(LS) == ["IJ0 d1 s1 dc 0 ac 0", "IJ1 ra rb dc 0 ac 0"]


def test_alone_deck_senses_the_noise_terminal():
    """Each terminal held at its own op voltage, the second driven (ac 1), the output the current of the
    noise terminal's source (a drain, a resistor's first end), the BSIM instance of the transistor only."""
    body, fets = alone_body(LS, V)
    assert body[:4] == ["VT0_0 t0_0 0 dc 1.1", "VT0_1 t0_1 0 dc 0.7 ac 1", "VT0_2 t0_2 0 dc 0.2", "VT0_3 t0_3 0 dc 0"]
    assert [ln for ln in body if ln.startswith("HO")] == ["HO0 o0 0 VT0_0 1", "HO1 o1 0 VT1_0 1"]
    assert "VT1_1 t1_1 0 dc 0.4 ac 1" in body
    assert fets == [f"m.xd0.m{NFET}"]


def test_bench_pars_drive_each_input_its_own_current():
    """IINN gets the driver model's first DC, IINP its second (unequal, in both orders)."""
    for a, b in ((3e-6, -5e-6), (-5e-6, 3e-6)):
        p = bench_pars(2e-5, Control(0.6, 1.2, 0.45, 1.3, 0.1, 0.2, a, b), {"amp": 1e-5})
        assert (p["iinn"], p["iinp"], p["vcqn"], p["vcqp"], p["von"], p["vop"], p["amp"]) == (a, b, 0.1, 0.2, 0.45, 1.3, 1e-5)
        assert (p["vcn"], p["vcp"], p["iref"]) == (0.6, 1.2, 2e-5)
