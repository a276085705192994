"""The bias cell's start-up choices (issue 24): its parameters reject what cannot be built, the chosen
filters are res_xhigh_po with each mirror tapped at its diode, and the designs of
heliq/cells/bias_attempts.py build what they say (filters, taps, the Q-amplifiers' gate resistors)."""
import pytest

from heliq.cell import not_saturated_of
from heliq.cells.bias import FILTERS, R_REF, BiasParams, bias, mirror_res
from heliq.cells.bias_attempts import CHOSEN, CHOSEN_NAME, DESIGNS
from heliq.cells.biquad import BiquadParams, biquad
from heliq.primitives.mos import MosParams
from heliq.primitives.res import xres_for
from heliq.tech import Polarity


@pytest.mark.parametrize("kw, err, msg", [
    (dict(filt=1e6), TypeError, "filt must be XResParams or MosParams"),
    (dict(filt=MosParams(Polarity.N, 0.42, 1.0, 1)), ValueError, "filt: a pseudo-resistor is made of pfets"),
    (dict(taps="gate"), ValueError, r"legal values are \('diode', 'line'\)"),
])
def test_bias_rejects(kw, err, msg):
    with pytest.raises(err, match=msg):
        BiasParams(**kw)


def _lines(net: str) -> dict[str, list[str]]:
    return {ln.split()[0]: ln.split() for ln in net.splitlines() if ln[:1] == "X"}


def test_chosen_filters_and_taps():
    b = _lines(bias(BiasParams()).subckt)
    for f in FILTERS:
        assert b[f"X{f}"][4] == "sky130_fd_pr__res_xhigh_po", f
    assert b["XFNB"][4:] == ["sky130_fd_pr__res_xhigh_po", *xres_for(0.8e6).spice("F", "a", "b", "c")[0].split()[5:]]
    for m in ("XMNB1", "XMNB2", "XMLP1"):
        assert b[m][2] == "IBIAS", m
    for m in ("XMPB1", "XMLN1"):
        assert b[m][2] == "PBIAS", m
    assert BiquadParams() == CHOSEN and DESIGNS[CHOSEN_NAME] == CHOSEN


def test_chained_taps_and_pseudo_filters():
    b = _lines(bias(BiasParams(filt=MosParams(Polarity.P, 0.42, 1.0, 1), taps="line")).subckt)
    for m in ("XMNB1", "XMNB2", "XMLP1"):
        assert b[m][2] == "NBF", m
    for m in ("XMPB1", "XMLN1"):
        assert b[m][2] == "PBF", m
    assert "XFNB" not in b and b["XFNBA"][1:3] == ["IBIAS", "IBIAS"] and b["XFNBB"][1:3] == ["NBF", "NBF"]


@pytest.mark.parametrize("name", list(DESIGNS))
def test_every_design_builds_what_it_says(name):
    net = biquad(DESIGNS[name]).netlist
    pseudo = name.startswith("A:")
    assert ("sky130_fd_pr__res_xhigh_po" in net) != pseudo
    marked = not_saturated_of(net)
    assert ("xfnba" in marked and "xrb1a" in marked) == pseudo
    if not pseudo:
        want = "0.8e6" if "0.8 MOhm" in name else "1e6"
        w = xres_for(float(want))
        assert f"XFNB IBIAS NBF VSS sky130_fd_pr__res_xhigh_po w={w.w:g} l={w.l:g}" in net
        assert ("XMNB1 PBIAS NBF " in net) == ("chained" in name)


@pytest.mark.parametrize("k, w", [(1, 0.69), (1 / 0.6, 0.69), (1.995, 0.69), (2, 1.41), (4.995, 1.41), (5, 5.73),
                                  (40, 5.73)])
def test_mirror_resistor_width_steps_at_each_edge(k, w):
    """A mirror device of k x Iref sits on R_REF / k: 0.69 um wide below k = 2, 1.41 um below 5, 5.73 um
    from 5 (each edge from both sides)."""
    r = mirror_res(k)
    assert r.w == w and r.ohms == pytest.approx(R_REF / k, rel=2e-3)


@pytest.mark.parametrize("k", [0, -1, float("inf"), float("nan"), True, "2"])
def test_mirror_resistor_rejects_an_impossible_current(k):
    with pytest.raises(ValueError, match="legal range is a finite number > 0"):
        mirror_res(k)


def test_bias_resistors_follow_their_currents():
    """The units and the load lines carry Iref, the replica diodes 1 / 0.6 Iref: each on its R_REF / k."""
    p = BiasParams()
    assert p.rnb == p.rpb == p.rlns == p.rlps == mirror_res(1) and p.rbn == p.rbp == mirror_res(1 / 0.6)
