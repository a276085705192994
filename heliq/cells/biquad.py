"""biquad: Wu & Hsu's current-mode lowpass biquad (JSSC 1996, Fig. 1) at 1.8 V on SKY130.

Children: bias (mirrors, replica CG biases), rm_stage (split push-pull CG input stage), gm35
(Gm3 feedback / Gm5 output on triode degeneration), and MIM capacitors: C2 on each Rm output
(N1, N3), C3 on each input half (IINN, IINP), Cj from IINN to IINP (none by default), and the
Q-enhancement circuit of each half (`qenh`): a qamp on N1 and one on N3, each with its Miller
capacitor CM from the node to the amplifier's output, both tuned by VCQ.

Ports: VDD VSS IINN IINP IOUTN IOUTP VCN VCP VCQ IBIAS.
- Interface (a straight chain, IOUTN -> next IINN, IOUTP -> next IINP): each input takes the DC an
  identical driver gives (about 10 x Iref: MP5 sources it into IINN, MN5 sinks it from IINP) and each
  output gives that DC to the next stage's input, held at that input's DC voltage. The benches model
  the driver by two named DC sources set to the stage's own output DC (see benches/biquad_points.spice).
- The AC input current goes half into IINN and half into IINP; the output current is the sum of the
  currents out of IOUTN and IOUTP.
- VCN tunes the p-half (MNR), VCP the n-half (MPR); both independent.
- IBIAS: reference current in (PTAT, 15 uA x step x T/300 K at the nominal sizes; see bias).

Q is set by sizing: per half Q/w0 = C3/gm1 (probe note; eq. 15 with eq. 14), so C3 and the CG
device fix Q at the 50 MHz setting and Vcn/Vcp move f0 (and Q with it, as sqrt(Gm3)). The first
sizing (C3 = 6.3 pF on both halves) gave Q ~0.6 at 50 MHz; C3 is 8.9 pF on the n-half and
10.1 pF on the p-half (whose CG pfet has the larger gm/C ratio) for Q 0.74-0.88 at 50 MHz over the
corners. f0 falls as 1/sqrt(C3), so MNR is 16 um wide (4 um at first): the p-half's top end at
ss/-40 C rose from ~64 to ~70 MHz.

Milestone 2 (the interface, quiet bias, I1 = 0.7 I): C3 is 7.04 pF on the n-half and 6.40 pF on the
p-half (22 and 20 units of 0.32 pF) and MN3 = MN5 are 240 um, chosen for the dynamic range at the Q
set by sizing (measured at each DR corner's 50 MHz setting, 10 MHz tone):
- the distortion is dynamic and falls as C3 rises (the input nodes swing less): C3 6.3 pF on both
  halves gave 49.4-50.1 dB, 7.6 pF 52.7-54.7 dB, but Q 1.07 at ss/-40 C (the window is 0.7-1.0);
- the halves' HD2 are of opposite sign and cancel in the sum when equal: with MN3 = MN5 = 160 um the
  p-half's was 3.1 % against the n-half's 2.0 % (tt/27 C, 70 uA peak in); 240 um brought it to 1.8 %
  and the sum's THD from 0.92 to 0.53 %; 120 um made it 3.9 %;
- C3 7.04 / 6.40 pF puts both halves' Q under 1.0 at ss/-40 C (the highest-Q corner) and gave
  52.4-52.6 dB at the four DR corners (views/biquad/dr.md holds the committed figures).

No Cj (the probe joined the halves with ~10 pF): with the CG gates bypassed (see bias) each half
is a clean biquad of its own, tuned by its own control, and the halves sum at the output. A 10 pF
Cj added a differential mode between the halves (a pole pair near 30 MHz, Q ~0.9, tt/27 C) that
any mismatch between the halves excites: it showed as a slow tail in the step response. Without
it the tuning search is one-dimensional per half and lands both halves on the same f0.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Circuit, subckt_text
from ..primitives.mim import MimBank, MimParams
from .bias import BiasParams, bias
from .gm35 import Gm35Params, gm35
from .qamp import PORTS as AMP_PORTS
from .qamp_dpt import AMP_N, AMP_P
from .rm_stage import RmStageParams, rm_stage

PORTS = ("VDD", "VSS", "IINN", "IINP", "IOUTN", "IOUTP", "VCN", "VCP", "VCQN", "VCQP", "IBIAS")
UNIT = MimParams(25.0, 25.0)  # 1.265 pF
C3_UNIT = MimParams(12.5, 12.5)  # 0.320 pF: C3 in finer steps (it sets Q and, with it, the dynamic range)


@dataclass(frozen=True)
class QEnhParams:
    """The Q-enhancement circuit of each half: an amplifier on the Rm node and its Miller capacitor."""

    # each amplifier is any parameter object with circuit(name) -> Circuit of the ports AMP_PORTS; the
    # designs tried for issue 14 stand side by side in heliq/cells/attempts.py (views/biquad/dr_attempts.md)
    amp_n: object = field(default_factory=lambda: AMP_N)  # on N1 (n-half): the differential-pair amplifier
    amp_p: object = field(default_factory=lambda: AMP_P)  # on N3 (p-half): the same, twice the pair's current
    # Miller caps (see qamp_dpt for the steps): N1 to amp_n's out 1.07 pF, N3 to amp_p's out 2.74 pF
    # (the N3 amplifier's node needs more CM for the same Q at VCQ = VDD)
    cm_n: MimBank = field(default_factory=lambda: MimBank(MimParams(23.0, 23.0), 1))
    cm_p: MimBank = field(default_factory=lambda: MimBank(MimParams(26.0, 26.0), 2))

    def __post_init__(self):
        for name in ("amp_n", "amp_p"):
            if not callable(getattr(getattr(self, name), "circuit", None)):
                raise TypeError(f"{name} must be an amplifier's parameters (with circuit(name)), got "
                                f"{type(getattr(self, name)).__name__}")
        for name in ("cm_n", "cm_p"):
            if not isinstance(getattr(self, name), MimBank):
                raise TypeError(f"{name} must be MimBank, got {type(getattr(self, name)).__name__}")


@dataclass(frozen=True)
class BiquadParams:
    """The whole biquad: its children's parameters and its capacitors."""

    rm: RmStageParams = field(default_factory=RmStageParams)  # Rm input stage
    gm: Gm35Params = field(default_factory=Gm35Params)  # Gm3/Gm5 stages
    bias: BiasParams = field(default_factory=BiasParams)  # mirrors and replica biases
    c2: MimBank = field(default_factory=lambda: MimBank(UNIT, 1))  # on N1 and on N3, each to VSS
    c3n: MimBank = field(default_factory=lambda: MimBank(C3_UNIT, 22))  # on IINN to VSS: with MN1, the n-half's Q
    c3p: MimBank = field(default_factory=lambda: MimBank(C3_UNIT, 20))  # on IINP to VSS: with MP1, the p-half's Q
    cj: MimBank | None = None  # IINN (top) to IINP (bottom); None: the halves run independent
    qenh: QEnhParams | None = field(default_factory=QEnhParams)  # Q-enhancement; None: none (VCQ unused)

    def __post_init__(self):
        for name, cls in (("rm", RmStageParams), ("gm", Gm35Params), ("bias", BiasParams), ("c2", MimBank),
                          ("c3n", MimBank), ("c3p", MimBank), ("cj", (MimBank, type(None))),
                          ("qenh", (QEnhParams, type(None)))):
            if not isinstance(getattr(self, name), cls):
                raise TypeError(f"{name} must be {cls}, got {type(getattr(self, name)).__name__}")

    @property
    def mirror_ratio(self) -> float:
        """I (the Rm loads' current) over the reference current: MN2 over the nfet mirror unit."""
        return self.rm.mn2.w_total / self.bias.mnb.w_total * self.bias.mnb.l / self.rm.mn2.l


def biquad(p: BiquadParams | None = None, name: str = "biquad") -> Circuit:
    p = p or BiquadParams()
    b, r, g = bias(p.bias), rm_stage(p.rm), gm35(p.gm)
    body = [
        f"XBIAS VDD VSS IBIAS NBF PBF NL PL VBN1 VBP1 {b.name}",
        f"XRM VDD VSS IINN IINP N1 N3 VBN1 VBP1 NL NBF PL PBF {r.name}",
        f"XGM VDD VSS N1 N3 VCP VCN IINN IINP IOUTN IOUTP {g.name}",
        p.c2.spice("C2N", "N1", "VSS"),
        p.c2.spice("C2P", "N3", "VSS"),
        p.c3n.spice("C3N", "IINN", "VSS"),
        p.c3p.spice("C3P", "IINP", "VSS"),
    ]
    if p.cj is not None:
        body.append(p.cj.spice("CJ", "IINN", "IINP"))
    children = [b, r, g]
    if p.qenh is not None:
        q = p.qenh
        an, ap = q.amp_n.circuit("qamp_n"), q.amp_p.circuit("qamp_p")
        for a in (an, ap):
            if a.ports != AMP_PORTS:
                raise ValueError(f"{a.name}: ports {a.ports}, every Q-enhancement amplifier has {AMP_PORTS}")
        body += [f"XQN VDD VSS N1 QON VCQN NBF PBF {an.name}", f"XQP VDD VSS N3 QOP VCQP NBF PBF {ap.name}",
                 q.cm_n.spice("CMN", "N1", "QON"), q.cm_p.spice("CMP", "N3", "QOP")]
        children += [an, ap]
    head = [f"{name}: tunable current-mode lowpass biquad, Wu & Hsu (JSSC 1996) at 1.8 V "
            "(generated by heliq from BiquadParams; do not edit)",
            "Interface (a straight chain: IOUTN -> next IINN, IOUTP -> next IINP; spec [biquad.interface]):",
            "  IINN takes DC from its driver: an identical stage's IOUTN sources about 10 x Iref (MP5) into it;",
            "  IINP gives DC to its driver: an identical stage's IOUTP sinks about 10 x Iref (MN5) from it;",
            "  IOUTN sources, IOUTP sinks that DC into / from a next stage's IINN (0.28-0.60 V) / IINP (1.15-1.51 V).",
            "  The AC input current goes half into IINN and half into IINP; the output current is the sum of",
            "  the currents out of IOUTN and IOUTP. The first stage of a chain is fed that DC by its driver.",
            "VCN tunes the p-half, VCP the n-half, VCQ the Q-enhancement amplifiers on N1 and N3 (off at 0 V).",
            "IBIAS: reference current into the pin (PTAT, 15 uA x step x T/300 K at the nominal sizes)."]
    return Circuit(name, p, PORTS, subckt_text(name, PORTS, head, body), tuple(children))
