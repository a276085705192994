"""The paper's equations, the Chebyshev sections and the node sums, each against a value it did
not compute itself: the customer's text (Wu & Hsu 1996, the probe note), or a closed-form derivation
written in the test."""
import math

import pytest

from heliq.sizing import chebyshev, paper
from heliq.sizing.oppoint import DeviceOp, NodeMap, Placement, device_ops, node_quantities


# --- the customer's reference cases -------------------------------------------------------

def test_f0_q_from_eq30():
    # Wu & Hsu eq. (30), voltage biquad: H(s) = -1.521e18/(s^2 + 1.189e9 s + 1.543e18);
    # the paper states f0 = 197.7 MHz and Q = 1.044 for it.
    f0, q = paper.f0_q_from_coeffs(1.0, 1.189e9, 1.543e18)
    assert f0 == pytest.approx(197.7e6, rel=5e-4)
    assert q == pytest.approx(1.044, abs=1.5e-3)


def test_f0_q_simplified_paper_hand_calculation():
    # Paper, section III-A: C2 3.6 pF, C3 2.43 pF, gm1 2.4 mS, Gm3 5.25 mS give by eqs. (19)/(20)
    # "about 191 MHz" and Q "about 1.2149".
    f0, q = paper.f0_q_simplified(2.4e-3, 5.25e-3, 3.6e-12, 2.43e-12)
    assert f0 == pytest.approx(191e6, rel=3e-3)
    assert q == pytest.approx(1.2149, abs=1e-3)


def test_f0_q_full_reduces_to_simplified():
    # With C4 = C5 = 0, eqs. (14)/(15) are eqs. (19)/(20) (paper: "since C2 >> C4, C3 >> C5").
    a = paper.f0_q(2.4e-3, 5.25e-3, 3.6e-12, 2.43e-12)
    b = paper.f0_q_simplified(2.4e-3, 5.25e-3, 3.6e-12, 2.43e-12)
    assert a == pytest.approx(b, rel=1e-12)
    # and C4 = C5 = 27.4 fF (the paper's values) lowers f0 by about 1.3 %: a closed-form value
    # A = 3.6274 * 2.4574 + 2.43 * 0.0274 = 8.9810 pF^2, w0 = sqrt(1.26e-5 / 8.9810e-24) = 1.18446e9
    f0, _ = paper.f0_q(2.4e-3, 5.25e-3, 3.6e-12, 2.43e-12, 0.0274e-12, 0.0274e-12)
    assert f0 == pytest.approx(1.18446e9 / (2 * math.pi), rel=1e-4)


def test_chebyshev_sections_paper():
    # Paper eq. (30) (the 4th-order 0.5 dB handbook form) and the probe note: Q 2.94 at
    # 1.0313 x the ripple edge, Q 0.705 at 0.597 x the edge, highest Q first.
    s = chebyshev.sections(4, 0.5, 1.0, "edge")
    assert len(s) == 2
    (f1, q1), (f2, q2) = s
    assert f1 == pytest.approx(1.0313, abs=1e-4) and q1 == pytest.approx(2.94, abs=5e-3)
    assert f2 == pytest.approx(0.597, abs=5e-4) and q2 == pytest.approx(0.705, abs=5e-4)


def test_chebyshev_minus3db():
    # Probe note: the -3 dB point (3 dB under the passband peak) is 1.0928 x the ripple edge;
    # with it at 50 MHz the sections are 47.2 MHz / Q 2.94 and 27.3 MHz / Q 0.705.
    assert chebyshev.minus3db_ratio(4, 0.5) == pytest.approx(1.0928, abs=1e-4)
    (f1, q1), (f2, q2) = chebyshev.sections(4, 0.5, 50e6, "-3dB")
    assert f1 == pytest.approx(47.2e6, rel=1e-3) and f2 == pytest.approx(27.3e6, rel=1e-3)


def test_fm_qm_hand_case():
    # Closed-form derivation, eqs. (16)/(17) at Q = 1: fM = f0 sqrt(1 - 1/2) = f0 / sqrt(2) = 70.711 MHz
    # for f0 = 100 MHz; QM = 1 / sqrt(1 - 1/4) = 2 / sqrt(3) = 1.15470.
    fm, qm = paper.fm_qm(100e6, 1.0)
    assert fm == pytest.approx(70.7107e6, rel=1e-5)
    assert qm == pytest.approx(1.154701, rel=1e-6)


def test_gm_for_round_trip():
    gm1, gm3 = paper.gm_for(50e6, 0.85, 1.3e-12, 6.3e-12)
    f0, q = paper.f0_q_simplified(gm1, gm3, 1.3e-12, 6.3e-12)
    assert f0 == pytest.approx(50e6, rel=1e-12) and q == pytest.approx(0.85, rel=1e-12)


def test_gm_degenerated_hand_case():
    # eq. (2): gm 6 mS, gdr 40 mS -> 6 / (1 + 0.15) = 5.2174 mS
    assert paper.gm_degenerated(6e-3, 40e-3) == pytest.approx(5.2174e-3, rel=1e-4)


# --- bad input ----------------------------------------------------------------------------

@pytest.mark.parametrize("call, msg", [
    (lambda: paper.f0_q(2e-3, 5e-3, 3e-12, 2e-12, c4=-1e-15), "cannot be negative"),
    (lambda: paper.f0_q_simplified(2e-3, 5e-3, -3e-12, 2e-12), "must be a finite number > 0"),
    (lambda: paper.gm_for(50e6, 0.0, 1e-12, 1e-12), "q=0.0"),
    (lambda: paper.gm_for(50e6, -1.0, 1e-12, 1e-12), "q=-1.0"),
    (lambda: paper.fm_qm(50e6, 0.7), "no gain peak"),
    (lambda: paper.f0_q_from_coeffs(1.0, -1e9, 1e18), "a1"),
    (lambda: chebyshev.sections(3, 0.5, 1e6), "even integers"),
    (lambda: chebyshev.sections(4, 0.5, 1e6, "center"), "legal values"),
    (lambda: NodeMap({}, external=(("1", "0", -1e-15),)), "must be >= 0"),
    (lambda: Placement("M9", "1", "0", "2", "0"), "legal values"),
    (lambda: Placement("M1", "7", "0", "2", "0"), "legal paper nodes"),
])
def test_bad_input_raises(call, msg):
    with pytest.raises(ValueError, match=msg):
        call()


# --- the node sums on a crafted case ----------------------------------------------------

def _op(name, gm=0.0, gds=0.0, cgs=0.0, cgd=0.0, cdb=0.0, csb=0.0):
    f = 1e-15
    return DeviceOp(name, "sky130_fd_pr__nfet_01v8", ("a", "b", "c", "d"), 1e-4, gm, gds, 0.0, 0.5, 0.2, 0.8, 0.9,
                    cgs * f, cgd * f, cdb * f, csb * f, (cgs + cgd) * f)


# Fig. 1 devices with made-up values (fF; mS), and where each terminal sits (paper nodes, 0 = AC ground):
#   name  role  d g s b   cgs cgd cdb csb   gm  gds
HAND = [
    ("mn1", "M1", "1", "0", "2", "0", 10, 1, 2, 3, 1.0, 0),
    ("mp1", "M1", "3", "0", "2", "0", 20, 2, 4, 6, 1.4, 0),
    ("mp2", "M2", "1", "0", "0", "0", 5, .5, 1, 0, 0, 0),
    ("mn2", "M2", "3", "0", "0", "0", 5, .5, 1, 0, 0, 0),
    ("mp3", "M3", "2", "1", "4", "0", 30, 3, 7, 9, 3.0, 0),
    ("mn3", "M3", "2", "3", "5", "0", 15, 1.5, 3, 4, 3.0, 0),
    ("mp5", "M5", "6", "1", "4", "0", 30, 3, 7, 9, 3.0, 0),
    ("mn5", "M5", "6", "3", "5", "0", 15, 1.5, 3, 4, 3.0, 0),
    ("mpr", "MR", "4", "0", "0", "0", 40, 4, 8, 0, 0, 20.0),
    ("mnr", "MR", "5", "0", "0", "0", 20, 2, 6, 0, 0, 20.0),
]


def test_node_sums_hand_case():
    ops = {h[0]: _op(h[0], gm=h[10] * 1e-3, gds=h[11] * 1e-3, cgs=h[6], cgd=h[7], cdb=h[8], csb=h[9]) for h in HAND}
    nmap = NodeMap({h[0]: Placement(*h[1:6]) for h in HAND},
                   external=(("1", "0", 100e-15), ("3", "0", 100e-15), ("2", "0", 100e-15)))  # C_fixed x 3
    r = node_quantities(ops, nmap)
    f = 1e-15
    # C2 (node 1/3): Cgd+Cdb of MN1 (1+2), MP1 (2+4), MP2 (.5+1), MN2 (.5+1); Cgs of MP3, MN3, MP5, MN5
    # (30+15+30+15); C_fixed at 1 and 3 (200)  = 302 fF. The Gm sources (4/5) count as ground, as in the paper.
    assert r.c2 == pytest.approx(302 * f)
    # C3 (node 2): Cgs+Csb of MN1 (10+3), MP1 (20+6); Cdb of MP3 (7), MN3 (3); C_fixed (100) = 149 fF
    assert r.c3 == pytest.approx(149 * f)
    assert r.c4 == pytest.approx(4.5 * f)  # Cgd of MP5 + MN5
    assert r.c5 == pytest.approx(4.5 * f)  # Cgd of MP3 + MN3
    assert r.c6 == pytest.approx(10 * f)  # Cdb of MP5 + MN5
    assert (r.gm1, r.gm3, r.gm5, r.gdr) == pytest.approx((2.4e-3, 6e-3, 6e-3, 40e-3))
    # Gm3 = 6 / (1 + 6/40) = 5.21739 mS; gain Gm5/Gm3 = 1
    assert r.gm3_eff == pytest.approx(5.21739e-3, rel=1e-5) and r.gain == pytest.approx(1.0)
    # eq. (14): A = (302+4.5)(149+4.5) + 149*4.5 = 47718.25 fF^2, w0 = sqrt(2.4e-3*5.21739e-3/A)
    #   = 1.61990e10 rad/s -> 2.57816 GHz; eq. (15): Q = sqrt(153.5/306.5 * 5.21739/2.4) = 1.04342
    assert r.f0_hz == pytest.approx(2.57816e9, rel=1e-5) and r.q == pytest.approx(1.04342, rel=1e-5)
    # eqs. (19)/(20): sqrt(2.4e-3*5.21739e-3/(302f*149f))/2pi = 2.65495 GHz, Q = sqrt(149*5.21739/(302*2.4)) = 1.03564
    assert r.f0_simplified_hz == pytest.approx(2.65495e9, rel=1e-5)
    assert r.q_simplified == pytest.approx(1.03564, rel=1e-5)


def test_node_sums_refuse_unmapped_device():
    ops = {h[0]: _op(h[0], gm=1e-3, gds=1e-3) for h in HAND}
    nmap = NodeMap({h[0]: Placement(*h[1:6]) for h in HAND[1:]})
    with pytest.raises(ValueError, match="unmapped devices \\['mn1'\\]"):
        node_quantities(ops, nmap)


def test_op_reader_raises_on_missing_value():
    fets = [("x1.xmn", "sky130_fd_pr__nfet_01v8", ("d", "g", "0", "0"))]
    raw = {f"@m.x1.xmn.msky130_fd_pr__nfet_01v8[{p}]": [1e-3] for p in
           ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds", "cgs", "cgd", "cgso", "cgdo", "cgg", "cgbo",
            "capbd")}  # capbs left out
    with pytest.raises(RuntimeError, match="ngspice gave no capbs"):
        device_ops(raw, fets)
