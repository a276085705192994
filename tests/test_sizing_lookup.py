"""The sizing code's lookups on crafted or committed inputs, no simulation: the device-table reader (every point
once, on the grid), the |Vds| interpolation between the NEAREST tabulated biases, the gm/Id lookup on the strong-
inversion branch alone, the -3 dB ratio against its closed form, and the node map and netlist walk of the halves."""
import math

import numpy as np
import pytest

from heliq.cells.biquad import BiquadParams
from heliq.sizing import biquad as sb
from heliq.sizing import chebyshev, devices
from heliq.sizing.oppoint import DeviceOp, logical_lines
from heliq.tech import MODEL, Polarity

# ---------------------------------------------------------------- the sweep's table.txt
GRID = np.round(np.arange(3) * 0.02, 6)


def _row(pol, li, vgs, base):
    """One line: instance xm<li>.m<model>, |Vgs|, then Id (negative, as a pfet prints it) and seven columns."""
    vals = [-base, 2 * base, 3 * base, 0.4, 0.1, 5e-15, 6e-15, 7.77e-15]
    return f"xm{li}.m{MODEL[pol]} {vgs:g} " + " ".join(f"{v:.6g}" for v in vals)


def _table(tmp_path, skip=None, extra=()):
    lines = ["name vgs id gm gds vth vdsat cgg cgd cdd"]
    for pol in Polarity:
        for li in (1, 2):
            for k, v in enumerate(GRID):
                if (pol, li, k) != skip:
                    lines.append(_row(pol, li, v, 1e-6 * (li * 10 + k + 1)))
    f = tmp_path / "table.txt"
    f.write_text("\n".join(lines + list(extra)) + "\n")
    return f


def test_parse_table_puts_every_point_in_its_place(tmp_path):
    t = devices.parse_table(_table(tmp_path), 2, GRID)
    for pol in Polarity:
        a = t[MODEL[pol]]
        assert a.shape == (2, 3, len(devices.COLUMNS))
        for li in (0, 1):
            for k in range(3):
                base = 1e-6 * ((li + 1) * 10 + k + 1)
                assert a[li, k, 0] == pytest.approx(base) and a[li, k, 1] == pytest.approx(2 * base)
                assert a[li, k, 7] == pytest.approx(7.77e-15)


@pytest.mark.parametrize("skip, extra, msg", [
    ((Polarity.N, 2, 1), (), "1 points missing, 0 repeated"),
    (None, (_row(Polarity.P, 1, 0.02, 1e-6),), "0 points missing, 1 repeated"),
    (None, (_row(Polarity.N, 1, 0.03, 1e-6),), "off the grid"),
    (None, (_row(Polarity.N, 3, 0.02, 1e-6),), "off the grid"),
    (None, ("xm1.mnokit 0 1 2 3 4 5 6 7 8",), "unknown model nokit"),
    (None, ("xm1.m" + MODEL[Polarity.N] + " 0 1 2",), "malformed line"),
])
def test_parse_table_refuses_a_missing_repeated_or_stray_point(tmp_path, skip, extra, msg):
    with pytest.raises(RuntimeError, match=msg):
        devices.parse_table(_table(tmp_path, skip, extra), 2, GRID)


# ---------------------------------------------------------------- |Vds| between the tabulated biases
TAB = devices.load(Polarity.N)
AT = dict(corner="tt", temp_c=27.0, vsb_v=0.0, l_um=0.5)


def _curve(vds):
    return TAB.curve(AT["corner"], AT["temp_c"], vds, AT["vsb_v"], AT["l_um"])


@pytest.mark.parametrize("vds", [0.2, 0.5, 0.9])
def test_a_tabulated_vds_is_read_as_it_is(vds):
    got = devices._at_vds(TAB, AT["corner"], AT["temp_c"], vds, AT["vsb_v"], AT["l_um"])
    assert all(np.array_equal(got[k], v, equal_nan=True) for k, v in _curve(vds).items())


@pytest.mark.parametrize("vds, lo, hi", [(0.35, 0.2, 0.5), (0.7, 0.5, 0.9), (0.8, 0.5, 0.9)])
def test_vds_between_is_interpolated_between_its_nearest_neighbours(vds, lo, hi):
    got = devices._at_vds(TAB, AT["corner"], AT["temp_c"], vds, AT["vsb_v"], AT["l_um"])
    a, b, t = _curve(lo), _curve(hi), (vds - lo) / (hi - lo)
    assert np.allclose(got["id_w"], a["id_w"] + t * (b["id_w"] - a["id_w"]), rtol=1e-12, atol=0)
    assert np.all((got["id_w"] - a["id_w"]) * (got["id_w"] - b["id_w"]) <= 0)  # between the two


@pytest.mark.parametrize("vds, vsb, msg", [(0.19, 0.0, "legal range is 0.2..0.9 V"), (0.91, 0.0, "legal range"),
                                           (0.7, 0.4, "legal \\(\\|Vds\\|, Vsb\\) are")])
def test_vds_outside_the_tabulated_span_raises(vds, vsb, msg):
    with pytest.raises(ValueError, match=msg):
        devices._at_vds(TAB, "tt", 27.0, vds, vsb, 0.5)


# ---------------------------------------------------------------- gm/Id on the strong-inversion branch
VGS = np.round(np.arange(11) * 0.1, 6)
# gm/Id along Vgs: a leakage hump at 0.2..0.3 V (20, 15), then the strong-inversion branch falling from 25
HUMP = np.array([5, 10, 20, 15, 25, 22, 18, 14, 10, 7, 5], dtype=float)


@pytest.fixture
def hump_table(monkeypatch):
    id_w = 1e-6 * np.exp(4 * VGS)
    cols = [id_w, HUMP * id_w, 0.01 * id_w, 0.4 + 0 * VGS, 0.1 + VGS / 10, 2e-15 + 0 * VGS, 3e-16 + 0 * VGS,
            4e-16 + 0 * VGS]
    data = np.stack(cols, axis=-1)[None, None]  # one condition, one length
    t = devices.Table(MODEL[Polarity.N], np.array([0.5]), VGS, (devices.Condition("tt", 27.0, 0.5, 0.0),), data, 10.0)
    monkeypatch.setattr(devices, "load", lambda pol: t)
    return id_w


def _lookup(**kw):
    return devices.lookup(Polarity.N, 0.5, "tt", 27.0, 0.5, **{"gm_s": 1e-3, **kw})


@pytest.mark.parametrize("gm_id, vgs", [(15.0, 0.675), (24.0, 0.4 + 0.1 / 3), (6.0, 0.95), (20.0, 0.55)])
def test_lookup_takes_the_strong_inversion_branch(hump_table, gm_id, vgs):
    """gm/Id 15 and 20 also occur on the hump below 0.4 V: the lookup reads the branch above it."""
    pt = _lookup(gm_id=gm_id)
    assert pt.vgs_v == pytest.approx(vgs, abs=1e-12) and pt.gm_id == gm_id
    assert pt.id_a == pytest.approx(1e-3 / gm_id)
    assert pt.w_um == pytest.approx(pt.id_a / (1e-6 * math.exp(4 * vgs)), rel=1e-9)


@pytest.mark.parametrize("gm_id", [4.9, 25.1])
def test_lookup_past_either_end_of_the_branch_raises(hump_table, gm_id):
    with pytest.raises(ValueError, match="legal range is 5..25 1/V"):
        _lookup(gm_id=gm_id)


def test_lookup_by_drain_current(hump_table):
    assert _lookup(id_a=1e-3 / 15).vgs_v == pytest.approx(0.675)
    for bad in (0.0, -1e-4):
        with pytest.raises(ValueError, match="id_a=.*must be > 0"):
            _lookup(id_a=bad)


# ---------------------------------------------------------------- the -3 dB point
def _closed_form(order, ripple_db):
    """|H|^2 = 1 / (1 + eps^2 Tn(w)^2), peak 0 dB (even order): DROP_DB under the peak where
    Tn(w) = sqrt(10^(DROP_DB / 10) - 1) / eps."""
    eps = math.sqrt(10 ** (ripple_db / 10) - 1)
    t = math.sqrt(10 ** (chebyshev.DROP_DB / 10) - 1) / eps
    return math.cosh(math.acosh(t) / order) if t > 1 else 1.0


@pytest.mark.parametrize("order, ripple_db", [(2, 0.1), (2, 1.0), (4, 0.5), (4, 1.0), (6, 0.5), (8, 1.0), (12, 2.0)])
def test_minus3db_ratio_against_its_closed_form(order, ripple_db):
    """Held to 1e-12: the peak found on the grid point alone (not refined) is off by 1e-10..1e-8."""
    assert chebyshev.minus3db_ratio(order, ripple_db) == pytest.approx(_closed_form(order, ripple_db), rel=1e-12)


@pytest.mark.parametrize("order", [2, 4, 6, 8, 10, 12])
def test_minus3db_ratio_at_the_largest_ripple_is_the_band_edge(order):
    assert chebyshev.minus3db_ratio(order, 3.0) == pytest.approx(1.0, abs=1e-12)


# ---------------------------------------------------------------- the halves' node maps
def _op(path, nodes):
    return DeviceOp(path, MODEL[Polarity.N], nodes, 1e-4, 1e-3, 1e-5, 0.0, 0.5, 0.2, 0.8, 0.9, 1e-15, 1e-15, 1e-15,
                    1e-15, 2e-15)


def test_net_names_are_the_last_path_element_or_the_bench_s():
    assert sb._net_name("x1.xcore.n1") == "n1" and sb._net_name("n4") == "n4" and sb._net_name("ion") == "ioutn"


@pytest.mark.parametrize("half, c3", [("n", "c3n"), ("p", "c3p")])
def test_half_node_map_places_each_device_by_its_own_name(half, c3):
    p = BiquadParams()
    ops = {"x1.xmn1": _op("x1.xmn1", ("x1.n1", "x1.vb", "iinn", "0")),
           "x1.xmp1": _op("x1.xmp1", ("x1.n3", "x1.vb", "iinp", "0")),
           "x1.xq.xmx": _op("x1.xq.xmx", ("x1.n4", "x1.xq.a", "0", "0"))}
    nm = sb.half_node_map(ops, p, half)
    own = "x1.xmn1" if half == "n" else "x1.xmp1"
    other = "x1.xmp1" if half == "n" else "x1.xmn1"
    assert (nm.devices[own].role, nm.devices[own].d, nm.devices[own].g, nm.devices[own].s) == ("M1", "1", "0", "2")
    assert nm.devices[other].role == "other" and nm.devices["x1.xq.xmx"].role == "other"
    assert nm.devices["x1.xq.xmx"].d == ("4" if half == "n" else "0")
    assert nm.external == (("1", "0", p.c2.capacitance), ("2", "0", getattr(p, c3).capacitance))


def test_continuation_lines_join_the_line_above():
    text = "* t\nM1 a b\n+ c d\nM2 e f\n+ g\n\n+ h\n"
    assert logical_lines(text, None) == ["M1 a b c d", "M2 e f g h"]


@pytest.mark.parametrize("ratio, word", [(1.021, "fast"), (1.019, "typical"), (1.0, "typical"), (0.981, "typical"),
                                         (0.979, "slow")])
def test_speed_word_just_inside_and_past_the_typical_band(ratio, word):
    assert devices.TYPICAL_BAND == 0.02 and devices.speed_word(ratio) == word


@pytest.mark.parametrize("ratio", [float("nan"), 0.0, -1.0, None])
def test_speed_word_refuses_no_ratio(ratio):
    with pytest.raises(ValueError, match="must be a finite number > 0"):
        devices.speed_word(ratio)
