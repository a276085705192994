"""The Q-enhancement amplifiers (issue 14): parameters that cannot be built raise with the legal range,
every design's cell has the amplifier ports, and the benches gate every amplifier device but the
triode and pseudo-resistors its .subckt names (the chosen design's bias mirror and follower included)."""
import dataclasses

import pytest

from heliq.benches.biquad import saturated_devices
from heliq.cell import not_saturated_of
from heliq.cells.attempts import DESIGNS
from heliq.cells.biquad import BiquadParams, QEnhParams, biquad
from heliq.cells.qamp import PORTS
from heliq.cells.bias import mirror_res
from heliq.cells.qamp_cs import QampSteerParams
from heliq.cells.qamp_dpt import AMP_N, NOT_SATURATED, QampDptParams
from heliq.primitives.mim import MimParams
from heliq.primitives.mos import MosParams
from heliq.tech import Polarity


@pytest.mark.parametrize("kw, err, msg", [
    (dict(kp=0), ValueError, "legal range is integers 1..40"), (dict(kf=41), ValueError, "legal range is integers 1..40"),
    (dict(kr=True), ValueError, "legal range"), (dict(rl=1e3), TypeError, "rl must be ResParams"),
    (dict(cc=None), TypeError, "cc must be MimParams"), (dict(cp=3.0), TypeError, "cp must be MimParams or None"),
    (dict(mp=MosParams(Polarity.P, 10.0, 0.3, 4)), ValueError, "mp"),
    (dict(rb=1e6), TypeError, "rb must be XResParams or MosParams"),
    (dict(rb=MosParams(Polarity.N, 0.42, 1.0, 1)), ValueError, "rb: a pseudo-resistor is made of pfets"),
])
def test_dpt_rejects(kw, err, msg):
    with pytest.raises(err, match=msg):
        QampDptParams(**kw)


def test_qenh_rejects_a_non_amplifier():
    with pytest.raises(TypeError, match="amp_n must be an amplifier"):
        QEnhParams(amp_n=MimParams(10.0, 10.0))


@pytest.mark.parametrize("name", list(DESIGNS))
def test_every_design_builds_with_the_amplifier_ports(name):
    q = DESIGNS[name].qenh
    for a in (q.amp_n, q.amp_p):
        assert a.circuit("x").ports == PORTS
    assert ".subckt biquad " in biquad(DESIGNS[name]).netlist


def test_chosen_amplifier_devices_are_gated():
    """Every transistor of both amplifiers is gated but MT (triode) and the pseudo-resistors: the bias
    mirror MQB, the pair, its sinks, the replica and the follower's sink carry a margin."""
    net = biquad(BiquadParams()).netlist
    assert not_saturated_of(net) >= set(NOT_SATURATED)
    gated = {d.rsplit(".", 1)[0] for d in saturated_devices(net)}
    for amp in ("xqn", "xqp"):
        for dev in ("xmqb", "xm1", "xm2", "xms1", "xms2", "xmf", "xmfs"):
            assert f"x1.{amp}.{dev}" in gated, (amp, dev)
        assert f"x1.{amp}.xmt" not in gated


def test_halves_have_their_own_controls():
    net = biquad(BiquadParams()).netlist
    lines = {ln.split()[0]: ln.split() for ln in net.splitlines() if ln.startswith(("XQN ", "XQP "))}
    assert lines["XQN"][1:7] == ["VDD", "VSS", "N1", "QON", "VCQN", "NBF"]
    assert lines["XQP"][1:7] == ["VDD", "VSS", "N3", "QOP", "VCQP", "NBF"]
    assert dataclasses.replace(AMP_N).circuit("y").subckt.count("\n.ends y") == 1


def _res_line(subckt: str, name: str) -> list[str]:
    return next(ln.split() for ln in subckt.splitlines() if ln.startswith(f"X{name} "))


@pytest.mark.parametrize("k", [1, 2, 4, 5, 8])
def test_amplifier_sinks_sit_on_the_mirror_resistor_of_their_current(k):
    """Each sink and the replica's mirror on NBIAS / PBIAS: R_REF / k on the width of k's band (k on
    both sides of the steps at 2 and 5), in both amplifier designs."""
    want = mirror_res(k).spice("R", "a", "b", "c")[0].split()[4:]
    dpt = QampDptParams(kp=k, kf=k, kr=k).circuit("x").subckt
    for r in ("RS1", "RS2", "RFS", "RQB"):
        assert _res_line(dpt, r)[4:] == want, (r, k)
    cs = QampSteerParams(k_pair=k).circuit("y").subckt
    assert _res_line(cs, "RS1")[4:] == _res_line(cs, "RS2")[4:] == want
