"""Parameter validation: impossible values raise at construction, naming the legal range."""
import dataclasses

import pytest

from heliq.cells.gm_stage import GmStageParams, gm_stage
from heliq.primitives.mim import MimParams
from heliq.primitives.mos import MosParams
from heliq.primitives.tap import TapParams
from heliq.tech import Polarity


@pytest.mark.parametrize("kw, msg", [
    (dict(w_finger=0.3), "legal range is 0.42..100"),
    (dict(w_finger=150.0), "legal range is 0.42..100"),
    (dict(w_finger=1.003), "off the 0.005 um grid"),
    (dict(l=0.1), "legal range is 0.15..26.88"),
    (dict(l=26.885), "legal range is 0.15..26.88"),
    (dict(l=0.502), "off the 0.005 um grid"),
    (dict(nf=0), "legal range is integers 1..200"),
    (dict(nf=2.0), "legal range is integers 1..200"),
    (dict(nf=201), "legal range is integers 1..200"),
    (dict(pad_w=0.1), "legal range is 0.3..5"),
])
def test_mos_rejects(kw, msg):
    base = dict(polarity=Polarity.N, w_finger=1.0, l=0.5, nf=2)
    base.update(kw)
    with pytest.raises(ValueError, match=msg):
        MosParams(**base)


def test_mos_rejects_untyped_polarity():
    with pytest.raises(TypeError):
        MosParams("n", 1.0, 0.5, 2)


@pytest.mark.parametrize("w, l, msg", [(1.0, 5.0, "legal range is 2..30"), (5.0, 31.0, "legal range is 2..30"),
                                       (5.001, 5.0, "off the 0.005 um grid")])
def test_mim_rejects(w, l, msg):
    with pytest.raises(ValueError, match=msg):
        MimParams(w, l)


def test_tap_rejects():
    with pytest.raises(ValueError, match="legal range is 0.65..1000"):
        TapParams(Polarity.P, 0.5)


def test_gm_stage_rejects_wrong_polarity():
    with pytest.raises(ValueError, match="mn3 must be polarity N"):
        GmStageParams(mn3=MosParams(Polarity.P, 2.5, 0.5, 4))


@pytest.mark.parametrize("kw", [dict(rail_h=0.5), dict(rail_h=3.01), dict(bus_h=3.01)])
def test_gm_stage_rejects_rail_and_bus(kw):
    """Above 3 um a met1 rail or bus would need m1.3b's 0.28 um to the strip ends beside it."""
    with pytest.raises(ValueError, match=r"legal range is 0.[58]..3 um"):
        GmStageParams(**kw)


def test_mos_rejects_a_row_longer_than_drawn_in_one_piece():
    with pytest.raises(ValueError, match="legal range is 1..23 fingers at this length"):
        MosParams(Polarity.N, 1.0, 20.0, 24)
    assert MosParams(Polarity.N, 1.0, 20.0, 23).diff_len <= 500


def test_params_are_frozen():
    p = GmStageParams()
    with pytest.raises(dataclasses.FrozenInstanceError):
        p.bus_h = 1.0  # type: ignore[misc]


def test_mos_sd_geometry_matches_drawing():
    """ad/as/pd/ps in the netlist are those of the drawn regions (nf=4: 3 source, 2 drain strips)."""
    p = MosParams(Polarity.N, 2.5, 0.5, 4)
    g = p.sd_geometry()
    assert g["as"] == pytest.approx(3 * 0.29 * 2.5)
    assert g["ad"] == pytest.approx(2 * 0.29 * 2.5)
    assert g["pd"] == pytest.approx(2 * 2 * (0.29 + 2.5))


def test_netlist_from_params():
    c = gm_stage(GmStageParams(mn3=MosParams(Polarity.N, 3.0, 0.5, 4)))
    assert "XMN3 OUT GN SN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4" in c.netlist
    assert c.netlist.splitlines()[1] == ".subckt gm_stage VDD VSS GP GN VCP VCN OUT"


@pytest.mark.parametrize("kw", [dict(rail_h=0.805), dict(bus_h=0.505)])
def test_gm_stage_rejects_half_grid_centred_lengths(kw):
    """The tap row and the pins sit centred on the rails and buses: their heights need 0.01 um."""
    with pytest.raises(ValueError, match="off the 0.01 um grid"):
        GmStageParams(**kw)


def test_every_valid_parameter_set_draws():
    """30 random parameter sets inside every declared range and grid (fixed seed): each draws
    without an error after construction (geometry only; the sign-off of random sets is issue 9's fuzz)."""
    import random

    from heliq.primitives.mim import MimParams

    rng = random.Random(20261216)

    def on(lo, hi, grid=0.005):
        return round(rng.randrange(round(lo / grid), round(hi / grid) + 1) * grid, 3)

    for _ in range(30):
        devs = {n: MosParams(pol, on(0.42, 10), on(0.15, 2), rng.randint(1, 8))
                for n, pol in (("mpr", Polarity.P), ("mp3", Polarity.P), ("mn3", Polarity.N), ("mnr", Polarity.N))}
        p = GmStageParams(**devs, c_fixed=MimParams(on(2, 30), on(2, 30)), rail_h=on(0.8, 3, 0.01),
                          bus_h=on(0.5, 3, 0.01))
        c = gm_stage(p)
        assert c.pins and c.netlist
