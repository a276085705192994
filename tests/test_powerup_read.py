"""The power-up bench's (heliq/benches/powerup.py) inputs and outputs on crafted text, no simulation:
the node list of a small crafted netlist (which nets count, which do not), the pseudo-resistor rule,
the settle time (a node that leaves its band after entering it, samples past t_stop, each side of the
band), the output files read back (the spec's settle_tol_v at its edges, a missing value, a short or
garbled wave file, a run that ended early) and the solver options written to the deck."""
import math

import numpy as np
import pytest

from heliq.benches.biquad import Control
from heliq.benches.powerup import (PowerupResult, is_pseudo_resistor, options_line, powerup_gate, powerup_nodes,
                                   read_output, run_end, settle_time)
from heliq.spec import limit

S = limit("biquad.powerup")
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# --- which nodes ----------------------------------------------------------------------------

BIAS = f"""* crafted: a bias cell, a biquad with one net of each kind
.subckt bias VDD VSS IBIAS NBF
XMB1 IBIAS IBIAS VSS VSS {NFET} L=1 W=1 nf=1
XMB2 NBF IBIAS VSS VSS {NFET} L=1 W=1 nf=1
.ends bias
"""
BODY = f"""XM1 IOUTN NBF IINN VSS {NFET} L=1 W=1 nf=1
XM2 D2 G2 VSS VSS {NFET} L=1 W=1 nf=1
XM3 D2 D2 VDD VDD {PFET} L=1 W=1 nf=1
XM4 VBQ VBQ VDD VDD {PFET} L=1 W=1 nf=1
XM5 IOUTP VBQ VSS VSS {NFET} L=1 W=1 nf=1
XPRA P1 P1 P2 VSS {NFET} L=1 W=1 nf=1
XQQ G2 G2 W W {PFET} L=1 W=1 nf=1
XM6 W G2 VSS VSS {NFET} L=1 W=1 nf=1
XM7 D2 GZ VSS VSS {NFET} L=1 W=1 nf=1
"""
HEAD = ".subckt biquad VDD VSS IINN IINP IOUTN IOUTP VCN VCP VCQN VCQP IBIAS\n"
NETLIST = BIAS + HEAD + "XBIAS VDD VSS IBIAS NBF bias\n" + BODY + ".ends biquad\n"
# ibias, nbf: the bias instance's nets; p1, p2: a pseudo-resistor by name (XPR*), its channel on nets
# nothing else drives; g2, w: one by shape (a diode pfet, body on source, off the rails) whose source
# W another device drains; gz: gates only; vbq: a named line (a diode's drain). Not: d2 (drains and a
# diode pfet on VDD, which is no pseudo-resistor), iinn (a source), and the rails and driven pins.
WANT = ["ibias", "x1.g2", "x1.gz", "x1.nbf", "x1.p1", "x1.p2", "x1.vbq", "x1.w"]


def test_nodes_of_a_crafted_netlist_exactly():
    """Each rule brings its nets and no other net: a drain is a channel net, a named line is found by
    its leaf name, a pseudo-resistor by the leaf of its path; sorted."""
    assert powerup_nodes(NETLIST) == WANT


def test_a_bias_instance_outside_the_biquad_does_not_count():
    """A bias instance after `.ends biquad` (top level) is not the biquad's: no bias lines to prove."""
    net = BIAS + HEAD + BODY + ".ends biquad\nXTOPB vdd 0 ibias nbf bias\n"
    with pytest.raises(ValueError, match="no 'bias' cell"):
        powerup_nodes(net)
    assert powerup_nodes(BIAS + HEAD + BODY + "XBIAS VDD VSS IBIAS NBF bias m=1\n.ends biquad\n") == WANT


@pytest.mark.parametrize("path, model, nodes, want", [
    ("x1.xbias.xfa", NFET, ("a", "b", "c", "d"), True),  # by name, XF*
    ("x1.xq.xpr3", NFET, ("a", "b", "c", "d"), True),  # by name, XPR*
    ("xf1.xbias.xm1", NFET, ("a", "b", "c", "d"), False),  # only the leaf's name counts
    ("x1.xm1", PFET, ("n1", "n1", "n2", "n2"), True),  # by shape
    ("x1.xm1", PFET, ("n1", "n1", "vdd", "vdd"), False),  # a diode pfet on the rail
    ("x1.xm1", NFET, ("n1", "n1", "n2", "n2"), False),  # an nfet
    ("x1.xm1", PFET, ("n1", "n3", "n2", "n2"), False),  # not diode-connected
    ("x1.xm1", PFET, ("n1", "n1", "n2", "n3"), False),  # body off its source
])
def test_pseudo_resistor_rule(path, model, nodes, want):
    assert is_pseudo_resistor(path, model, nodes) is want


# --- the settle time ------------------------------------------------------------------------

T = np.arange(0.0, 303.0, 1.0)  # s, to t_sim = 302 past t_stop = 300
TOL = 5e-3


def _wave(segments: list[tuple[float, float, float]]) -> np.ndarray:
    """0 V except v on [t0, t1) for each (t0, t1, v)."""
    v = np.zeros_like(T)
    for t0, t1, x in segments:
        v[(T >= t0) & (T < t1)] = x
    return v


@pytest.mark.parametrize("segments, want", [
    ([], 0.0),  # in its band from the start
    ([(0, 50, 0.3)], 50.0),  # in at 50 s, for good
    ([(0, 50, 0.3), (150, 161, 0.3)], 161.0),  # in at 50 s, out again 150-160 s: settled at 161 (item 2)
    ([(0, 50, -0.3), (150, 161, 1.01 * TOL)], 161.0),  # out again just past the band, above
    ([(0, 50, 0.3), (150, 161, -1.01 * TOL)], 161.0),  # and below
    ([(0, 50, 0.3), (150, 161, 0.99 * TOL)], 50.0),  # just inside, above
    ([(0, 50, 0.3), (150, 161, -0.99 * TOL)], 50.0),  # and below
    ([(0, 50, 0.3), (250, 301, 0.3)], math.inf),  # out at t_stop: not settled
    ([(0, 50, 0.3), (300, 301, 0.3)], math.inf),  # out at t_stop alone
    ([(0, 50, 0.3), (301, 303, 0.3)], 50.0),  # out only past t_stop (the shortened last step): ignored
], ids=["always_in", "in_for_good", "leaves_again", "again_past_above", "again_past_below", "again_inside_above",
        "again_inside_below", "out_at_the_end", "out_at_t_stop", "out_past_t_stop"])
def test_settle_time_is_when_the_node_enters_its_band_for_good(segments, want):
    assert settle_time(T, _wave(segments), 0.0, TOL, 300.0) == want


# --- the output read back ---------------------------------------------------------------------

NODES = ["x1.nbf", "x1.pbf"]
T_STOP, T_SIM = 300.0, 302.0


def _write(d, ops=(0.7, 0.6), ends=(0.7, 0.6), tlast="3.020000e+02", wave=None, skip=()):
    """powerup.txt as the deck prints it; the wave file: time and one column per node."""
    lines = ["* biquad power-up bench"]
    lines += [x for n, op in zip(NODES, ops) for x in (f"node {n}", f"op = {op}") if f"op {n}" not in skip]
    for n, ce in zip(NODES, ends):
        lines.append(f"node {n}")
        lines += [f"{k} = {ce}" for k in ("c0", "c1", "ce") if f"{k} {n}" not in skip]
    if tlast is not None:
        lines.append(f"tlast = {tlast}")
    (d / "powerup.txt").write_text("\n".join(lines) + "\n")
    if wave is None:
        wave = np.column_stack([T, np.full_like(T, ops[0]), np.full_like(T, ops[1])])
    (d / "wave.txt").write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in wave))


def _read(d):
    """What read_output gives and the gate's verdict on it."""
    found, t_end = read_output(d / "powerup.txt", d / "wave.txt", NODES, T_STOP, T_SIM)
    res = PowerupResult("tt", 27.0, Control(0.9, 0.6), 15e-6, 0.0, 0.0, tuple(NODES), T_STOP, t_end, 0.0, found)
    return found, t_end, powerup_gate(res)


def test_output_read_back(tmp_path):
    """Every value where the deck printed it; NBF out by 5.1 mV before 100 s settles at 100 s, PBF off by
    4.9 mV before 200 s is in its band (settle_tol_v, 5 mV) from the start; the run ended at t_sim."""
    assert S["settle_tol_v"] == 5e-3
    wave = np.column_stack([T, np.where(T < 100, 0.7051, 0.7), np.where(T < 200, 0.6049, 0.6)])
    _write(tmp_path, wave=wave)
    found, t_end, errs = _read(tmp_path)
    assert t_end == T_STOP and errs == []
    assert (found["x1.nbf"].op_v, found["x1.nbf"].tran_v, found["x1.nbf"].checks_v) == (0.7, 0.7, (0.7, 0.7))
    assert found["x1.nbf"].settle_s == 100.0 and found["x1.pbf"].settle_s == 0.0
    assert found["x1.pbf"].op_v == 0.6


@pytest.mark.parametrize("case", ["op", "c0", "c1", "ce"])
def test_a_missing_value_fails_its_node(tmp_path, case):
    _write(tmp_path, skip=(f"{case} x1.pbf",))
    assert [e.split(":")[0] for e in _read(tmp_path)[2]] == ["x1.pbf"]


@pytest.mark.parametrize("rows, cols, ok", [(3, 3, True), (2, 3, False), (303, 2, False), (303, 4, False)])
def test_a_short_or_misshaped_wave_file_fails_every_node(tmp_path, rows, cols, ok):
    """Three rows are a wave (the settle time is read from it); two rows, or a column missing or too
    many, leave every node without a settle time: each fails."""
    wave = np.column_stack([T, *(np.full_like(T, 0.65) for _ in range(cols - 1))])[-rows:]
    _write(tmp_path, ops=(0.65, 0.65), ends=(0.65, 0.65), wave=wave)
    errs = _read(tmp_path)[2]
    assert (errs == []) == ok, errs
    if not ok:
        assert sorted(e.split(":")[0] for e in errs) == NODES


def test_no_wave_file_fails_every_node(tmp_path):
    _write(tmp_path)
    (tmp_path / "wave.txt").unlink()
    assert sorted(e.split(":")[0] for e in _read(tmp_path)[2]) == NODES


@pytest.mark.parametrize("tlast, t_end", [("3.020000e+02", T_STOP), ("1.500000e+02", 150.0), ("2.999e+02", 299.9),
                                          ("nan", math.nan), (None, math.nan)])
def test_where_the_run_ended(tmp_path, tlast, t_end):
    """A run that reached t_sim ended at t_stop; one that stopped short, or printed no end, fails."""
    _write(tmp_path, tlast=tlast)
    got, errs = _read(tmp_path)[1:]
    assert got == t_end or (math.isnan(got) and math.isnan(t_end))
    assert (errs == []) == (t_end == T_STOP), errs
    assert run_end(T_SIM, T_STOP, T_SIM) == T_STOP and run_end(150.0, T_STOP, T_SIM) == 150.0


def test_no_output_file_raises(tmp_path):
    with pytest.raises(RuntimeError, match="wrote no"):
        read_output(tmp_path / "powerup.txt", tmp_path / "wave.txt", NODES, T_STOP, T_SIM)


def test_solver_options_are_the_specs():
    assert options_line("gear") == f".options method=gear reltol={S['reltol']:g} gmin={S['gmin']:g}\n"
    assert (S["reltol"], S["gmin"]) == (1e-5, 1e-12)
