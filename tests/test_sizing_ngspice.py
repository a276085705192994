"""The op-point reader and the device tables against independent ngspice analyses.

Each check uses another analysis or deck than the code under test: gm against the slope of a
DC sweep, Cgg against an AC input admittance, the table lookup against a fresh op point, the
committed table against a fresh sweep."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.primitives.mos import MosParams
from heliq.runs import read_measures, run_tool, setup_spice, spiceinit
from heliq.sizing import devices
from heliq.sizing.oppoint import run_op, transistors
from heliq.spec import limit
from heliq.tech import GRID, MODEL, Polarity

CASES = ROOT / "tests" / "cases"
PAIR = CASES / "two_fets.spice"


def _deck(run: Path, deck: str, corner: str, temp_c: float, names) -> dict[str, float]:
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for f in (deck, PAIR.name):
        shutil.copy(CASES / f, run / f)
    (run / "setup.spice").write_text(setup_spice(corner, temp_c))
    spiceinit(run)
    run_tool(["ngspice", "-b", deck], run, "ngspice.log")
    return read_measures(run / "meas.txt", names)


def test_netlist_walk_finds_hierarchical_devices():
    fets = transistors(PAIR.read_text())
    assert fets == [("x1.xmn", MODEL[Polarity.N], ("dn", "gn", "0", "0")),
                    ("x1.xmp", MODEL[Polarity.P], ("dp", "gp", "vdd", "vdd"))]


@needs_kit
@pytest.mark.parametrize("corner, temp_c", [("tt", 27.0), ("ss", 125.0)])
def test_op_gm_against_dc_slope(test_dir, corner, temp_c):
    ops = run_op(PAIR, corner, temp_c, test_dir / "sizing" / f"op_{corner}{temp_c:g}")
    m = _deck(test_dir / "sizing" / f"slope_{corner}{temp_c:g}", "gm_dc_slope.spice", corner, temp_c,
              ("gm_n", "gm_p"))
    tol = limit("sizing.gm_vs_dc_slope_tol")
    assert ops["x1.xmn"].gm == pytest.approx(m["gm_n"], rel=tol)
    assert ops["x1.xmp"].gm == pytest.approx(m["gm_p"], rel=tol)
    for op in ops.values():  # both biased in saturation, every capacitance a positive number
        assert op.sat_margin > 0.3 and min(op.cgs, op.cgd, op.cdb, op.csb) > 0


@needs_kit
@pytest.mark.parametrize("corner, temp_c", [("ff", -40.0)])
def test_op_cgg_against_ac_admittance(test_dir, corner, temp_c):
    ops = run_op(PAIR, corner, temp_c, test_dir / "sizing" / "op_cgg")
    m = _deck(test_dir / "sizing" / "cgg_ac", "cgg_ac.spice", corner, temp_c, ("cgg_n", "cgg_p"))
    tol = limit("sizing.cgg_vs_ac_tol")
    assert ops["x1.xmn"].cgg == pytest.approx(m["cgg_n"], rel=tol)
    assert ops["x1.xmp"].cgg == pytest.approx(m["cgg_p"], rel=tol)


@pytest.mark.parametrize("kw, exc, msg", [
    (dict(corner="nokit"), ValueError, "corner 'nokit': legal values"),
    (dict(temp_c=200.0), ValueError, "legal range is -40..125"),
    (dict(netlist=""), ValueError, "empty netlist"),
    (dict(netlist="V1 a 0 1\nR1 a 0 1k\n"), ValueError, "holds no sky130"),
])
def test_op_bad_input(test_dir, kw, exc, msg):
    a = dict(netlist=PAIR, corner="tt", temp_c=27.0, run_dir=test_dir / "sizing" / "bad")
    a.update(kw)
    with pytest.raises(exc, match=msg):
        run_op(**a)


# --- device tables ------------------------------------------------------------------------

def test_tables_follow_the_spec():
    """The committed tables hold exactly the spec's grid and conditions, and stay small."""
    want = [(c.corner, c.temp_c, c.vds_v, c.vsb_v) for c in devices.conditions()]
    assert len(want) == len(limit("pvt.corners")) * len(limit("pvt.temps_c")) + len(limit("devices.tt_extra"))
    total = 0
    for p in Polarity:
        t = devices.load(p)
        assert [(c.corner, c.temp_c, c.vds_v, c.vsb_v) for c in t.conds] == want
        assert list(t.l_um) == limit("devices.l_um")
        assert np.allclose(t.vgs, devices.vgs_grid())
        assert t.data.shape == (len(want), len(t.l_um), len(t.vgs), len(devices.COLUMNS))
        assert np.isfinite(t.data).all()
        total += (devices.TABLE_DIR / f"{MODEL[p]}.npz").stat().st_size
    assert total < 600 * 1024


def test_sf_fs_labelled_by_measurement():
    # Tool facts: the kit's sf behaves as fast nfet / slow pfet, fs the mirror (the lib's comment
    # says the opposite). The label comes from the tables, so the tables must show it.
    assert devices.corner_label("sf") == "nfet fast, pfet slow"
    assert devices.corner_label("fs") == "nfet slow, pfet fast"
    assert devices.corner_label("ss", -40.0) == "nfet slow, pfet slow"


@pytest.mark.parametrize("kw, msg", [
    (dict(l_um=0.3), "l_um=0.3: legal values are"),
    (dict(corner="nokit"), "corner 'nokit' at 27.0 C is not tabulated"),
    (dict(corner="ss", temp_c=-40.0, vds_v=0.9), "legal \\(\\|Vds\\|, Vsb\\) are \\[\\(0.5, 0.0\\)\\]"),
    (dict(vds_v=1.2), "legal range is 0.2..0.9 V"),
    (dict(gm_id=80.0), "gm/Id=80 1/V .* legal range is"),
    (dict(gm_id=0.5), "gm/Id=0.5 1/V .* legal range is"),
])
def test_lookup_raises_outside_table(kw, msg):
    a = dict(polarity=Polarity.N, l_um=0.5, corner="tt", temp_c=27.0, vds_v=0.5, gm_s=1e-3, gm_id=10.0)
    a.update(kw)
    with pytest.raises(ValueError, match=msg):
        devices.lookup(**a)


@needs_kit
@pytest.mark.parametrize("pol, corner, temp_c, l_um, gm, i_d", [
    (Polarity.N, "tt", 27.0, 0.5, 2e-3, 200e-6),
    (Polarity.P, "tt", 27.0, 0.5, 1e-3, 100e-6),
    (Polarity.N, "ss", 125.0, 1.0, 1e-3, 80e-6),
    (Polarity.P, "ss", 125.0, 0.15, 1.5e-3, 150e-6),
])
def test_lookup_against_fresh_op(test_dir, pol, corner, temp_c, l_um, gm, i_d):
    """W and |Vgs| from the table for a target gm at given L and Id; a new op point of that device
    (fingers near the table's 5 um) gives that gm and Id within the spec's tolerance."""
    vds = limit("devices.vds_v")
    pt = devices.lookup(pol, l_um, corner, temp_c, vds, gm_s=gm, id_a=i_d)
    nf = max(1, round(pt.w_um / limit("devices.w_finger_um")))
    wf = round(pt.w_um / nf / GRID) * GRID
    mos = MosParams(pol, wf, l_um, nf)
    params = dict(pol=1 if pol is Polarity.N else -1, wf=wf, nf=nf, l=l_um, vgs=pt.vgs_v, vds=vds,
                  **mos.sd_geometry())
    ops = run_op(CASES / "lookup_bench.spice", corner, temp_c,
                 test_dir / "sizing" / f"lookup_{pol.name}_{corner}{temp_c:g}", params)
    op = ops["xmn" if pol is Polarity.N else "xmp"]
    scale = wf * nf / pt.w_um  # the finger snapped to the grid
    tol = limit("devices.lookup_gm_tol")
    assert op.gm == pytest.approx(gm * scale, rel=tol)
    assert op.id == pytest.approx(i_d * scale, rel=tol)
    assert op.cgg == pytest.approx(pt.cgg_f * scale, rel=2 * tol)


@needs_kit
def test_table_not_stale(test_dir):
    """One condition regenerated now equals the committed table (a stale table fails)."""
    cond = devices.Condition("tt", 27.0, limit("devices.vds_v"), 0.0)
    fresh = devices.run_condition(cond, test_dir / "sizing" / "stale")
    w = limit("devices.w_finger_um") * limit("devices.nf")
    per_w = np.array([c.endswith("_w") for c in devices.COLUMNS])
    for p in Polarity:
        t = devices.load(p)
        got = t.data[t.cond_index(cond.corner, cond.temp_c, cond.vds_v, cond.vsb_v)]
        new = np.where(per_w, fresh[MODEL[p]] / w, fresh[MODEL[p]])
        assert np.allclose(got, new, rtol=limit("devices.stale_rtol"), atol=0), f"{MODEL[p]}: run `make devices`"


def test_tables_md_not_stale():
    from heliq.views.devices_md import devices_md

    assert (devices.TABLE_DIR / "tables.md").read_text() == devices_md(), "run `make devices`"
