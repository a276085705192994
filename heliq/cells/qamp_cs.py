"""qamp_cs: a Q-enhancement amplifier whose gain VCQ sets by steering current, not by biasing:
a fixed-gain degenerated nfet pair whose signal current a Gilbert quad steers into a constant-current
load (a Gilbert-cell variable-gain amplifier), then an nfet source follower that drives CM.

    IN -- CC (MIM) -- A1 --+                       VDD ---- RL ---- LN ---- MF (follower) -- OUT
                           |                       VDD ---- RLD --- LD          |
                  M1A (gate A1)  M1B (gate A2, on the MOS cap CG)             MFS (sink, on VBF)
                   X1 |   S1 -- RS -- S2  | X2
                 M3A (QA) -> LD          M3C (QA) -> LN        steering quad (4 x nfet)
                 M3B (QB) -> LN          M3D (QB) -> LD
                 MS1 (k Iref) on S1      MS2 (k Iref) on S2    NBIAS mirror sinks on R_REF / k
    PBIAS -- MQR -- VBQ = diode MR on RLIFT (the pair's replica) == PR1 / PR2 (pseudo-R) ==> A1, A2
    VDD -- RTOP -- VQB (sunk by MQS); VCQ -- RDA1 -- QA -- RDA2 -- VQB;  VSS -- RDB1 -- QB -- RDB2 -- VQB
    PBIAS -- MQF -- VBF = diode MFD on RFD: the follower sink's own reference (MFS = 9 x MFD)

How it works: the pair's drain currents are I0 + i and I0 - i with i = v_in / (RS + 2/gm). Each goes to
one half of the quad; the load LN takes a fraction a of X2's current and 1 - a of X1's, so it carries
a DC current of exactly I0 at every VCQ (its DC drop, and the follower's output level, do not move
with VCQ) and a signal (2a - 1) i: the gain runs from about -0.3 at VCQ = 0 (QB sits a little above
QA there: more damping, Q 0.61 at tt/27 C) through 0 to its maximum at VCQ = VDD, monotonic by
construction (a is monotonic in QA - QB = 0.15 VCQ - 20 mV; the dividers are resistor ratios).
The amplifier is on at every VCQ: VCQ moves where its current goes, never how much flows.

Why each choice (measured with a deck of the amplifier alone, IN at its DC level, OUT on 1.3 pF, and
in the biquad with heliq.benches.qtuning.q_row; build/runs/ampB):
- Steered current instead of a VCQ-biased triode degeneration: the landed amplifier's Q(VCQ) dipped
  and its devices left saturation while it turned on; here every device keeps >= 78 mV of margin at
  every VCQ at tt/27 C and Q rises 0.61 -> 5.02 over VCQ 0 -> 1.8 V, every one of the 19 points up.
- Dummy load RLD on the dump side (M3A, M3D): with those drains on VDD the quad's DIBL favoured
  them (12.6 uA of 61 uA leaked to VDD at ff/125 C) and the gain at 125 C fell to 1.2 against 1.65
  at tt; with equal drain loads and L 0.25 um the split is symmetric.
- Divider ratio 0.15 (QA - QB = 0.27 V at VCQ = VDD): at 0.10 the steering stayed incomplete at
  125 C (2a - 1 = 0.86 against 0.97 at -40 C) and Q at VCQ = VDD was 1.99 at ff/125 C against 3.58 at
  tt. Q near its top is steep in the gain (gain 1.5 -> 2 took an ideal amplifier from Q 2.2 to 7.2),
  so the gain must hold over corners: amplifier gain at 1 MHz, VCQ = VDD: 1.65 (ss/-40) .. 1.81 (tt)
  .. 1.87 (ff/125). Its phase at 50 MHz is -30 deg (a pole near 90 MHz from RL and the follower's
  gate; no pole capacitor needed, `cp` stays None).
- The divider's common mode rises with VCQ (QA goes up 0.27 V), and the quad's common source X with
  it: VQB (RTOP 4 kOhm on 5 uA + the dividers' current) puts X at 0.65-0.72 V at VCQ = 0 so the pair
  keeps >= 50 mV at 125 C, and RL = 10.5 kOhm leaves the quad >= 76 mV at VCQ = VDD, ff/125 C, where
  the load drop is largest (I0 x RL, PTAT: 0.69 V at 125 C).
- RLIFT 69 kOhm: the pair's sources sit at Ir x RLIFT (0.27 V at -40 C, 0.37 at 27, 0.53 at 125: PTAT,
  as the sinks' need is), leaving the sinks >= 54 mV at ss/-40 and the pair >= 50 mV at fs/125.
- The follower's sink has its own reference (MFD on RFD, 0.07 V of degeneration): an NBIAS mirror sink
  (0.15-0.2 V on its resistor) left it -10 to -72 mV out of saturation at 125 C, where LN is lowest.
- QA and QB are held by 10 pF MOS capacitors: unfiltered, the dividers' thermal noise (45 kOhm
  Thevenin, 27 nV/sqrt(Hz)) steered the current and set the input noise at 125 C (37 nV/sqrt(Hz)).
- The replica VQB, VBQ and VBF lines carry common-mode only (both quad gates, both pair gates) or
  sit behind pseudo-resistors, so their noise is rejected or filtered.
Noise (input-referred at 50 MHz, VCQ = VDD): 16.6 nV/sqrt(Hz) at tt/27 C, 15 at -40 C, 19.5 at
125 C: the pair (~6 nV each), RS, the sinks' differential part (~i_n x RS) and the load side (RL and
the sinks' common part reach LN whatever the split; referred to the input they scale as
1 / (Gm (2a - 1))). At the Q = 3 point the steering is incomplete and the quad adds its share.
In the biquad (CM 1.25 pF on N1, 2 x 1.15 pF on N3, tt/27 C, heliq.benches.dr): DR 53.1 dB at Q = 0.7
(VCQ 0.20, 232 nA, 1 % THD at 105 uA rms) but 40.9 dB at Q = 3 (VCQ 1.24, 507 nA, 55.9 uA rms, HD2 0.43 %,
HD3 0.88 %): the N3 amplifier's pair (135-145 nA each), its sinks (112 nA) and quad (81 nA) lead the
noise, and the pair's linear range (Gm x 127 mV = 30 uA of I0 = 45 uA) the distortion. 0.27 mW an
amplifier at tt/27 C, 0.36 mW at ff/125 C (biquad 2.91 mW there).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Circuit, subckt_text
from ..primitives.mim import MimParams
from ..primitives.mos import MosParams, check_mos, pseudo_resistor
from ..primitives.res import ResParams, res_for
from ..tech import Polarity
from .bias import R_REF, mirror_res
from .qamp import PORTS

# pseudo-resistors (diode pairs) carry no saturation margin by design
NOT_SATURATED = ("xpr1a", "xpr1b", "xpr2a", "xpr2b")


def _nmirror(k: int) -> tuple[MosParams, ResParams]:
    """An nfet mirror device on NBIAS carrying k x Iref: k units of 6/1 on R_REF / k."""
    return MosParams(Polarity.N, 6.0, 1.0, k), mirror_res(k)


@dataclass(frozen=True)
class QampSteerParams:
    """Devices of one steered degenerated-pair amplifier (W per finger um, L um, fingers)."""

    k_pair: int = 3  # each pair source's sink carries k_pair x Iref (NBIAS mirror units 6/1 on R_REF / k)
    m1: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 2.0, 0.25, 16))  # input pair, each side
    mr: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 3.0, 0.25, 1))  # pair replica (gate bias)
    rlift: ResParams = field(default_factory=lambda: res_for(69e3, 0.35, 2))  # under MR: the pair sources' level
    mqr: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 10.0, 1.0, 1))  # pfet mirror into MR (1/3 unit)
    rqr: ResParams = field(default_factory=lambda: res_for(R_REF * 3, 0.69))  # MQR's degeneration
    rs: ResParams = field(default_factory=lambda: res_for(2.0e3, 1.41))  # fixed degeneration between the sources
    m3: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 4.0, 0.25, 4))  # steering quad, each device
    rtop: ResParams = field(default_factory=lambda: res_for(4e3, 0.69))  # VDD to VQB (the quad's gate level)
    mqs: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 2.0, 1.0, 1))  # VQB's sink (1/3 NBIAS unit)
    rqs: ResParams = field(default_factory=lambda: res_for(R_REF * 3, 0.69))  # MQS's degeneration
    rd1a: ResParams = field(default_factory=lambda: res_for(425e3, 0.35, 3))  # divider A: VCQ to the tap QA
    rd2a: ResParams = field(default_factory=lambda: res_for(75e3, 0.35))  # divider A: QA to VQB
    rd1b: ResParams = field(default_factory=lambda: res_for(431.25e3, 0.35, 3))  # divider B: VSS to the tap QB
    rd2b: ResParams = field(default_factory=lambda: res_for(68.75e3, 0.35))  # divider B: QB to VQB
    rl: ResParams = field(default_factory=lambda: res_for(10.5e3, 0.69))  # load, VDD to LN
    cp: MimParams | None = None  # pole cap, LN to VSS
    mf: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 5.0, 0.15, 4))  # source follower
    mqf: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 10.0, 1.0, 1))  # pfet mirror (1/3 unit) into MFD
    rqf: ResParams = field(default_factory=lambda: res_for(R_REF * 3, 0.69))  # MQF's degeneration
    mfd: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 4.0, 1.0, 1))  # follower sink's diode
    rfd: ResParams = field(default_factory=lambda: res_for(13.5e3, 0.69))  # MFD's degeneration
    mfs: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 4.0, 1.0, 9))  # follower sink (9 x MFD)
    rfs: ResParams = field(default_factory=lambda: res_for(1.5e3, 1.41))  # MFS's degeneration (RFD / 9)
    mpr: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 0.42, 1.0, 1))  # pseudo-resistor half
    cc: MimParams = field(default_factory=lambda: MimParams(20.0, 20.0))  # AC coupling IN to the pair's gate
    cg: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 5.0, 2.0, 4))  # MOS cap on the other gate
    cq: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 10.0, 4.0, 15))  # MOS cap on QA and on QB

    def __post_init__(self):
        check_mos(self, ("m1", Polarity.N), ("mr", Polarity.N), ("mqr", Polarity.P), ("m3", Polarity.N),
                  ("mf", Polarity.N), ("mpr", Polarity.P), ("cg", Polarity.N), ("cq", Polarity.N), ("mqs", Polarity.N), ("mqf", Polarity.P), ("mfd", Polarity.N), ("mfs", Polarity.N))
        for name in ("k_pair",):
            v = getattr(self, name)
            if not isinstance(v, int) or isinstance(v, bool) or not 1 <= v <= 20:
                raise ValueError(f"{name}={v!r}: legal range is integers 1..20")
        for name in ("rlift", "rqr", "rs", "rtop", "rqs", "rd1a", "rd2a", "rd1b", "rd2b", "rl", "rqf", "rfd", "rfs"):
            if not isinstance(getattr(self, name), ResParams):
                raise TypeError(f"{name} must be ResParams, got {type(getattr(self, name)).__name__}")
        if not isinstance(self.cc, MimParams):
            raise TypeError(f"cc must be MimParams, got {type(self.cc).__name__}")
        if self.cp is not None and not isinstance(self.cp, MimParams):
            raise TypeError(f"cp must be MimParams or None, got {type(self.cp).__name__}")
        # the follower sink mirrors MFD: same L, and the degeneration in the inverse ratio of the widths
        if self.mfs.l != self.mfd.l:
            raise ValueError(f"mfs.l={self.mfs.l} must equal mfd.l={self.mfd.l} (a mirror)")
        k = self.mfs.w_total / self.mfd.w_total
        if abs(self.rfd.ohms / self.rfs.ohms / k - 1) > 0.05:
            raise ValueError(f"rfd/rfs = {self.rfd.ohms / self.rfs.ohms:.2f} must be the width ratio mfs/mfd = {k:.2f}")
        # the pair's replica runs at the pair's L (its gate level is the pair's gate level)
        if self.mr.l != self.m1.l:
            raise ValueError(f"mr.l={self.mr.l} must equal m1.l={self.m1.l} (the pair's replica)")
        # divider B's tap ratio may sit below A's (gain <= 0 at VCQ = 0, more damping), never above:
        # a positive gain at VCQ = 0 would lift the bottom of the Q range
        ra = self.rd2a.ohms / (self.rd1a.ohms + self.rd2a.ohms)
        rb = self.rd2b.ohms / (self.rd1b.ohms + self.rd2b.ohms)
        if not rb <= ra:
            raise ValueError(f"divider B's ratio {rb:.4f} is above A's {ra:.4f}: the gain at VCQ = 0 would be positive")

    def circuit(self, name: str) -> Circuit:
        return qamp_cs(self, name)


def qamp_cs(p: QampSteerParams | None = None, name: str = "qamp_cs") -> Circuit:
    p = p or QampSteerParams()
    ms, rsk = _nmirror(p.k_pair)
    cc = f"{p.cc.model} W={p.cc.w:g} L={p.cc.l:g} m=1"
    body = [
        # gate bias of the pair: a pfet mirror (1/3 of the PBIAS unit) into the replica diode MR on RLIFT
        p.mqr.spice("MQR", "VBQ", "PBIAS", "SQR", "VDD"), *p.rqr.spice("RQR", "SQR", "VDD", "VSS"),
        p.mr.spice("MR", "VBQ", "VBQ", "SR", "VSS"), *p.rlift.spice("RLIFT", "SR", "VSS", "VSS"),
        # input: IN through CC to A1, the other gate A2 on a MOS cap; both on VBQ through pseudo-resistors
        f"XCC IN A1 {cc}",
        *pseudo_resistor(p.mpr, "PR1", "A1", "VBQ"),
        *pseudo_resistor(p.mpr, "PR2", "A2", "VBQ"),
        p.cg.spice("CG", "VSS", "A2", "VSS", "VSS"),
        # the pair, each source on its own sink, RS between the sources
        p.m1.spice("M1A", "X1", "A1", "S1", "VSS"), p.m1.spice("M1B", "X2", "A2", "S2", "VSS"),
        ms.spice("MS1", "S1", "NBIAS", "T1", "VSS"), *rsk.spice("RS1", "T1", "VSS", "VSS"),
        ms.spice("MS2", "S2", "NBIAS", "T2", "VSS"), *rsk.spice("RS2", "T2", "VSS", "VSS"),
        *p.rs.spice("RS", "S1", "S2", "VSS"),
        # steering quad: X1 (M1A's current) to the load through M3B (gate QB), X2 through M3C (gate QA)
        p.m3.spice("M3A", "LD", "QA", "X1", "VSS"), p.m3.spice("M3B", "LN", "QB", "X1", "VSS"),
        p.m3.spice("M3C", "LN", "QA", "X2", "VSS"), p.m3.spice("M3D", "LD", "QB", "X2", "VSS"),
        # the quad's gate level VQB = VDD - Iref x RTOP, and the two matched dividers onto it
        *p.rtop.spice("RTOP", "VDD", "VQB", "VSS"),
        p.mqs.spice("MQS", "VQB", "NBIAS", "TQ", "VSS"), *p.rqs.spice("RQS", "TQ", "VSS", "VSS"),
        *p.rd1a.spice("RDA1", "VCQ", "QA", "VSS"), *p.rd2a.spice("RDA2", "QA", "VQB", "VSS"),
        *p.rd1b.spice("RDB1", "VSS", "QB", "VSS"), *p.rd2b.spice("RDB2", "QB", "VQB", "VSS"),
        p.cq.spice("CQA", "VSS", "QA", "VSS", "VSS"), p.cq.spice("CQB", "VSS", "QB", "VSS", "VSS"),
        # load and source follower
        *p.rl.spice("RL", "VDD", "LN", "VSS"), *p.rl.spice("RLD", "VDD", "LD", "VSS"),
        p.mf.spice("MF", "VDD", "LN", "OUT", "VSS"),
        p.mqf.spice("MQF", "VBF", "PBIAS", "SQF", "VDD"), *p.rqf.spice("RQF", "SQF", "VDD", "VSS"),
        p.mfd.spice("MFD", "VBF", "VBF", "TFD", "VSS"), *p.rfd.spice("RFD", "TFD", "VSS", "VSS"),
        p.mfs.spice("MFS", "OUT", "VBF", "TF", "VSS"), *p.rfs.spice("RFS", "TF", "VSS", "VSS"),
    ]
    if p.cp is not None:
        body.append(f"XCP LN VSS {p.cp.model} W={p.cp.w:g} L={p.cp.l:g} m=1")
    head = [f"{name}: Q-enhancement amplifier, degenerated nfet pair steered to its load by VCQ (Gilbert quad) "
            "(generated by heliq from QampSteerParams; do not edit)"]
    return Circuit(name, p, PORTS, subckt_text(name, PORTS, head, body, NOT_SATURATED))
