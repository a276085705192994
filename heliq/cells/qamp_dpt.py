"""qamp_dpt: a Q-enhancement amplifier made of a linearised nfet differential pair whose gain VCQ sets
through a triode device between the pair's sources (Wu & Hsu, JSSC 1996, section III-C: a positive-gain
wideband voltage amplifier with a Miller capacitor CM on the Rm node; CM lives in the biquad).

    IN --CC--> A = gate of M1                      VDD ---RL--- O1 (--CP-- VSS)
               A <--RB1-- VB                                    |
    VB --RB2--> B = gate of M2 (held by the MOS cap XCB)        M2 (drain O1, gate B, source S2)
    M1: drain VDD, gate A, source S1                            MF (nfet follower): gate O1, source OUT
    S1 -- MS1 (mirror sink on RS1) -- VSS                       OUT -- MFS (mirror sink on RFS) -- VSS
    S2 -- MS2 (mirror sink on RS2) -- VSS
    S1 --RD-- S2            (fixed poly: the gain at VCQ = 0)
    S1 --MT-- S2            (nfet triode, gate VG: the gain rises with VCQ)
    VDD --RG1-- VG --RG2-- VCQ     (VG = (VDD + VCQ) / 2),   S1 --CB1-- VG --CB2-- S2 (bootstrap)
    PBIAS -- MQB (pfet mirror on RQB) -- VB = gate-drain of MR (replica of M1) -- RR -- VSS

What and why:
- Non-inverting: a rise at A raises M1's current and lowers M2's, so O1 (M2's drain) rises. The
  input is AC-coupled (CC) and both gates sit at VB from a replica diode MR whose source rides on RR,
  so the pair's sources sit at a fixed level above the sinks' need at every corner (the probes'
  DC-coupled inputs were dead at ss/-40 C). The gates' bias paths RB1 / RB2 are res_xhigh_po of
  1 MOhm (issue 24: pseudo-resistors of GOhm left the gates off their bias for seconds after power-up;
  1 MOhm into CC puts the input's high-pass corner near 0.2 MHz, far below f0).
- Each source has its own mirror sink, so the element between the sources carries signal only
  (no DC): its resistance sets the transconductance 1 / (2 / gm + R_deg) and the gain
  RL / (2 / gm + R_deg), and noise on VG (which modulates MT) reaches the output only through
  mismatch.
- RD (fixed) alone sets the gain at VCQ = 0, low enough that the amplifier damps its node (the
  follower's output resistance in series with CM is a loss): Q at VCQ = 0 is under 0.7 with the
  amplifier on. MT in parallel lowers R_deg as VCQ raises VG, so the gain (and Q) only rise.
- VG's divider is high-ohmic poly (res_high_po: it carries its thermal noise in the model); the
  bootstrap capacitors CB1 / CB2 make VG follow the sources' common-mode swing at signal
  frequencies, so MT's Vgs does not move with the signal (without them a probe measured HD2
  20-40 %).
- RL is a poly load (no excess noise, linear); CP places the pole with RL near f0, so the
  amplifier's lag makes CM a negative conductance on the node. RL's drop is kept small enough that
  the follower MF and its sink MFS stay saturated at ff/125 C (the probe's 12 kOhm at 40 uA left the
  follower's sink 27 mV out of saturation there).
- The nfet follower MF gives the ~1 mS output conductance CM needs (a 6 kOhm output only followed
  the node: Q max 1.6).

Sizing steps (measured; amplifier alone into CM on an ideal node, then the biquad's q_row, tt/27 C
unless named, each amplifier's power without the bench's reference):
- Pair 8/0.15 (the probe's): the pair's flicker noise dominated even at 10 MHz (28 nV/rtHz at the
  output, gain 1.95): the pair is 10/0.3 x4 (N1 amp, 30 uA a side) and 10/0.3 x8 (N3 amp, 60 uA).
- Wide pair in weak inversion: with PTAT current its gm (and the top gain, RL gm / 2) hardly moves
  with corner: top gain 2.0-2.17 (N1) and 1.83-2.01 (N3) over tt/27, ss/-40, ff/125, fs/125, ss/125,
  against 1.06-1.46 with a 20 um pair; the spread moves to the triode's turn-on (mid VCQ).
- RD 100 kOhm (N1) / 50 kOhm (N3): gain 0.08 at VCQ = 0; Q 0.53 there (halves 0.65 / 0.42). RD
  10 kOhm (gain 0.4) left Q at 0.86: the follower's ~1.6 kOhm in series with CM is the damping.
- RL's drop ~0.4 V and a follower of 10/0.5 x2 (L 0.5: lower Vth than 0.3): the follower's sink kept
  50 mV at fs/125 C with a 10/0.3 follower, ~80 mV with this one (amplifier alone: +30 mV).
- CM 0.895 pF (N1, 21 x 21 um) / 2.74 pF (N3, two 26 x 26 um units): CM 1.07 / 1.58 pF gave halves' Q 8.5 / 3.1 at VCQ =
  1.8 V; 0.81 / 1.96 pF gave 4.2 / 3.7 (tt/27) and 2.98 / 2.71 (ff/125 C). Then the halves at VCQ = 0
  (see AMP_P): CM_n 1.07 pF (23 x 23 um) lowers the n-half's Q there to ~0.59-0.63, away from the
  0.7 edge at the cold corners (0.69 at ss/-40 C with 0.895 pF), and the N3 amplifier's fixed
  resistor of 9 kOhm brings the p-half onto it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Circuit, subckt_text
from ..primitives.mim import MimParams
from ..primitives.mos import MosParams, check_mos, pseudo_resistor
from ..primitives.res import ResParams, XResParams, res_for, xres_for
from ..tech import Polarity
from .bias import R_REF, mirror_res
from .qamp import PORTS

# triode by design (MT); pseudo-resistor gate biases (RB1, RB2 as two diode pfets each), when used
NOT_SATURATED = ("xmt",)
PSEUDO = ("xrb1a", "xrb1b", "xrb2a", "xrb2b")
UNIT_N_W = 6.0  # um: the NBIAS mirror unit (nfet 6/1 x1, Iref on R_REF)
UNIT_P_W = 30.0  # um: the PBIAS mirror unit (pfet 10/1 x3, Iref on R_REF)


def sink(k: int) -> MosParams:
    """An NBIAS mirror device carrying k x Iref: the unit's L, k x its width (k fingers of 6 um)."""
    return MosParams(Polarity.N, UNIT_N_W, 1.0, k)


@dataclass(frozen=True)
class QampDptParams:
    """Devices of one differential-pair Q-enhancement amplifier (W per finger um, L um, fingers)."""

    # defaults: the N1 (n-half) amplifier; AMP_P below is the N3 one (per-half sizing)
    mp: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 10.0, 0.3, 4))  # M1 = M2, the pair
    kp: int = 2  # each pair device's sink carries kp x Iref (NBIAS mirror: kp x 6/1 on R_REF / kp)
    rl: ResParams = field(default_factory=lambda: res_for(13e3, 1.41))  # load on M2's drain (O1)
    cp: MimParams | None = field(default_factory=lambda: MimParams(6.0, 6.0))  # pole cap O1 to VSS (None: none)
    rd: ResParams = field(default_factory=lambda: res_for(100e3, 0.35, 2))  # fixed degeneration S1-S2
    mt: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 4.0, 0.5, 1))  # triode S1-S2 on VG
    rg: ResParams = field(default_factory=lambda: ResParams(0.35, 200.0, 5))  # each half of VG's divider
    cb: MimParams = field(default_factory=lambda: MimParams(10.0, 10.0))  # bootstrap S1-VG and S2-VG, each
    mf: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 10.0, 0.5, 2))  # follower (L 0.5: lower Vth)
    kf: int = 2  # follower's sink carries kf x Iref
    # replica diode: the pair's current density at kr x Iref (W_mr / W_mp = kr / kp), so V(S) = V(RR)
    mr: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 10.0, 0.3, 2))
    kr: int = 1  # replica branch carries kr x Iref (PBIAS mirror: kr x 10/1 x3 on R_REF / kr)
    rr: ResParams = field(default_factory=lambda: res_for(28e3, 0.69))  # under the replica: the sources' level
    # the gates' bias resistors (A and B to VB): res_xhigh_po, or a pfet pseudo-resistor's half (the issue-14 design)
    rb: XResParams | MosParams = field(default_factory=lambda: xres_for(1e6))
    cc: MimParams = field(default_factory=lambda: MimParams(20.0, 20.0))  # AC coupling IN to A
    mcb: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 10.0, 2.0, 2))  # MOS cap on B

    def __post_init__(self):
        check_mos(self, ("mp", Polarity.N), ("mt", Polarity.N), ("mf", Polarity.N), ("mr", Polarity.N),
                  ("mcb", Polarity.N))
        if isinstance(self.rb, MosParams):
            if self.rb.polarity is not Polarity.P:
                raise ValueError("rb: a pseudo-resistor is made of pfets")
        elif not isinstance(self.rb, XResParams):
            raise TypeError(f"rb must be XResParams or MosParams (a pseudo-resistor half), got {type(self.rb).__name__}")
        for name in ("rl", "rd", "rg", "rr"):
            if not isinstance(getattr(self, name), ResParams):
                raise TypeError(f"{name} must be ResParams, got {type(getattr(self, name)).__name__}")
        for name in ("cb", "cc"):
            if not isinstance(getattr(self, name), MimParams):
                raise TypeError(f"{name} must be MimParams, got {type(getattr(self, name)).__name__}")
        if self.cp is not None and not isinstance(self.cp, MimParams):
            raise TypeError(f"cp must be MimParams or None, got {type(self.cp).__name__}")
        for name in ("kp", "kf", "kr"):
            k = getattr(self, name)
            if not isinstance(k, int) or isinstance(k, bool) or not 1 <= k <= 40:
                raise ValueError(f"{name}={k!r}: legal range is integers 1..40 (units of Iref)")

    def circuit(self, name: str) -> Circuit:
        return qamp_dpt(self, name)


def _mim(name: str, p: MimParams, a: str, b: str) -> str:
    return f"X{name} {a} {b} {p.model} W={p.w:g} L={p.l:g} m=1"


def _gate_bias(p: QampDptParams, name: str, a: str, b: str) -> list[str]:
    if isinstance(p.rb, XResParams):
        return p.rb.spice(name, a, b, "VSS")
    return pseudo_resistor(p.rb, name, a, b)


def qamp_dpt(p: QampDptParams | None = None, name: str = "qamp_dpt") -> Circuit:
    p = p or QampDptParams()
    mqb = MosParams(Polarity.P, 10.0, 1.0, 3 * p.kr)
    body = [
        # replica: VB = Vgs(MR) + V(RR), the pair's gate level
        mqb.spice("MQB", "VB", "PBIAS", "SQB", "VDD"), *mirror_res(p.kr).spice("RQB", "SQB", "VDD", "VSS"),
        p.mr.spice("MR", "VB", "VB", "SR", "VSS"), *p.rr.spice("RR", "SR", "VSS", "VSS"),
        # input coupling and gate biases
        _mim("CC", p.cc, "IN", "A"),
        *_gate_bias(p, "RB1", "A", "VB"),
        *_gate_bias(p, "RB2", "B", "VB"),
        p.mcb.spice("CB", "VSS", "B", "VSS", "VSS"),
        # the pair, its sinks, the load
        p.mp.spice("M1", "VDD", "A", "S1", "VSS"),
        p.mp.spice("M2", "O1", "B", "S2", "VSS"),
        sink(p.kp).spice("MS1", "S1", "NBIAS", "SS1", "VSS"), *mirror_res(p.kp).spice("RS1", "SS1", "VSS", "VSS"),
        sink(p.kp).spice("MS2", "S2", "NBIAS", "SS2", "VSS"), *mirror_res(p.kp).spice("RS2", "SS2", "VSS", "VSS"),
        *p.rl.spice("RL", "VDD", "O1", "VSS"),
        # the gain: fixed poly in parallel with the triode on VG = (VDD + VCQ) / 2, bootstrapped
        *p.rd.spice("RD", "S1", "S2", "VSS"),
        p.mt.spice("MT", "S1", "VG", "S2", "VSS"),
        *p.rg.spice("RG1", "VDD", "VG", "VSS"), *p.rg.spice("RG2", "VG", "VCQ", "VSS"),
        _mim("CB1", p.cb, "VG", "S1"), _mim("CB2", p.cb, "VG", "S2"),
        # follower
        p.mf.spice("MF", "VDD", "O1", "OUT", "VSS"),
        sink(p.kf).spice("MFS", "OUT", "NBIAS", "SFS", "VSS"), *mirror_res(p.kf).spice("RFS", "SFS", "VSS", "VSS"),
    ]
    if p.cp is not None:
        body.append(_mim("CP", p.cp, "O1", "VSS"))
    head = [f"{name}: Q-enhancement amplifier, AC-coupled nfet differential pair with a poly + VCQ-triode "
            "degeneration, poly load and nfet follower (generated by heliq from QampDptParams; do not edit)"]
    pseudo = PSEUDO if isinstance(p.rb, MosParams) else ()
    return Circuit(name, p, PORTS, subckt_text(name, PORTS, head, body, NOT_SATURATED + pseudo))


# The N3 (p-half) amplifier: twice the pair's current and width (the N3 side's noise reaches the output
# ~1.8x more strongly than the N1 side's), half the load, a wider triode, and a fixed resistor of 9 kOhm
# that puts the p-half's Q at VCQ = 0 on the n-half's (its larger CM damps more at the same gain):
# with 50 kOhm the halves sat at 0.65 / 0.42 (tt/27 C), their HD2 no longer cancelled (DR at VCQ = 0
# 45.0 dB, HD2 0.99 % at 27 uA rms) and a chain's stage 2 moved the sum's Q by up to +6.5 %; 9 kOhm
# with CM_n 1.07 pF gave 0.594 / 0.596 and 53.3 dB there (tt/27 C; 0.58 / 0.58 at ff/125 C, 0.63 /
# 0.62 at ss/-40 C; issue 14, with the pseudo-resistor bias: views/biquad/dr.md holds the figures now).
AMP_N = QampDptParams()
AMP_P = QampDptParams(mp=MosParams(Polarity.N, 10.0, 0.3, 8), kp=4, rl=res_for(6.7e3, 1.41),
                      rd=res_for(9e3, 0.69, 1), cc=MimParams(25.0, 25.0), mt=MosParams(Polarity.N, 8.0, 0.5, 1),
                      cp=MimParams(8.0, 8.0))
