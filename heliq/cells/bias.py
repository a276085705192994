"""bias: the biquad's bias network, made of degenerated mirrors from one reference current into IBIAS.

    IBIAS -> MNB0 (nfet diode on RNB0) ==FNB==> NBF, gate of MNS, MNB1, MNB2, MLP1 (each on its R)
    MNB1 sinks Iref from MPB0 (pfet diode on RPB0, PBIAS) ==FPB==> PBF, gate of MPS, MPB1, MLN1, the qamps' MQB
    MLN1 gives Iref to MLN0 (nfet diode on MRLN, triode): NLD ==FNL==> NL, the gate of the degenerated load MN2
    MLP1 takes Iref from MLP0 (pfet diode on MRLP, triode): PLD ==FPL==> PL, the gate of the degenerated load MP2
    MPB1 gives Iref to MBN (nfet diode, L of MN1, on RBN): VBN0 ==FBN==> VBN1, the gate of the CG nfet MN1
    MNB2 takes Iref from MBP (pfet diode, L of MP1, on RBP): VBP0 ==FBP==> VBP1, the gate of the CG pfet MP1
    ==F..==> : a filter: a res_xhigh_po resistor (1 MOhm) into a MOS bypass capacitor (~10 pF)
    Every mirror device fed from a reference diode takes its gate from the diode itself (IBIAS,
    PBIAS), not from the filtered line: each line sits one filter from its diode (see Start-up).

Changes from Fig. 1 and why: the paper's CG gates and loads sat on external bias voltages. Here
one reference current enters IBIAS (the bench supplies it: PTAT, Iref = 15 uA x step x T/300 K,
step 0.8 / 1.0 / 1.25 chosen by the tuning search; the probe found fixed bias lost ~30 % of the
tuning window from -40 to 125 C and PTAT made it nearly flat) and every bias is a mirror of it.
The CG gate biases are replica diodes: MBN runs at a current density above MN1's, so
VBN1 - Vgs(MN1) = Vov(MBN) - Vov(MN1) + Iref x R(RBN) sets IINN above the sink MNS's Vds,sat plus
its degeneration drop; MBN and MNS are fed by the same current law and RBN / RNS are the same kind
of poly, so that level tracks MNS's needs over corners and temperature (the wide-swing cascode bias
principle). MBP does the same for IINP below VDD.

Quiet bias (Milestone 2; measured at tt/27 C, Q by sizing, the landed Milestone 1 core): the bias
lines carried ~58 % of the output noise power (301 nA rms, DR 47.7 dB). Two changes, both from kit
devices only:
- Every line is filtered: each diode's line reaches its gates through a filter resistor into
  ~10 pF of MOS capacitance (nfet gate over VSS for the lines near VSS, pfet gate under VDD for
  those near VDD, each in strong inversion). A line held by a small capacitor alone lets the Cgd of
  a device whose drain swings (MP2 / MN2 on N1 / N3) or the Cgs of the CG devices move it: with
  3 pF the gain error grew to -0.42 / -0.55 dB (Milestone 1); the error falls as Cgd / C_line, and
  with 10 pF it stays within ~0.05 dB. The filtered lines' DC points are proven by a power-up
  transient (benches/biquad_powerup.spice): a pseudo-resistor-held line can converge to a wrong
  point in `.op`.
- Every mirror device on NBF / PBF, the sinks MNS / MPS included, sits on a res_high_po resistor of
  R_REF / k (k: its current in units of Iref), the reference diodes too, so the ratios hold and
  each device's noise current falls by about (1 + gm R)^2 towards the resistor's 4kT/R. R_REF gives
  0.15 V at 15 uA: 0.2 V (R_REF = 13.3 kOhm) left MPB1 and MNB1 at -10 / +1 mV of margin at ff/125 C
  (PTAT current in a fixed resistor, 0.27 V there).
Start-up (issue 24; views/biquad/startup.md holds the designs and their numbers): the pseudo-resistors
(GOhm) left the lines 0.8-1.3 V off 10 ms after a 10 us supply ramp and within 1 mV only after ~200 s in
ngspice (leakage decides it in silicon). The filters are res_xhigh_po of 1 MOhm (RC ~10 us with the
line's capacitor), and the mirror devices MNB1, MNB2, MLP1 (MPB1, MLN1) take their gates from the
diode IBIAS (PBIAS), not from NBF (PBF): in the landed chain VBN1 sat behind three filters
(NBF -> PBF -> VBN1), and three poles in a row take ~12 RC to settle to 1 mV against ~7 RC for one.
Each line's noise below its filter's corner (~16 kHz) passes: the flicker of its diode chain and the
resistor's own thermal noise (which ngspice's res_xhigh_po body lacks: the noise benches add it,
heliq/benches/resnoise.py).

With the filtered lines, the Rm load lines NL / PL run at Iref (3 Iref in Milestone 1, to dilute
their noise, which the filters now remove). Six reference branches of Iref count in the power.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..cell import Circuit, subckt_text
from ..primitives.mos import MosParams, check_mos, pseudo_resistor
from ..primitives.res import ResParams, XResParams, res_for, xres_for
from ..tech import Polarity

PORTS = ("VDD", "VSS", "IBIAS", "NBF", "PBF", "NL", "PL", "VBN1", "VBP1")
# triode devices: no saturation margin by design (pseudo-resistor filters add theirs in the header)
NOT_SATURATED = ("xmrln", "xmrlp")
FILTERS = ("FNB", "FPB", "FBN", "FBP", "FNL", "FPL")  # the six line filters, in the order of PORTS' lines
TAPS = ("diode", "line")
R_REF = 10.0e3  # ohm: the reference branches' degeneration, 0.15 V at 15 uA (tt, 27 C, step 1)


# res_high_po width of a mirror degeneration by its current k (x Iref): (k below, width um); wider as R_REF / k falls
MIRROR_RES_WIDTHS = ((2.0, 0.69), (5.0, 1.41), (math.inf, 5.73))


def mirror_res(k: float) -> ResParams:
    """The degeneration of a mirror device carrying k x the reference current: R_REF / k, on the width
    MIRROR_RES_WIDTHS gives k (0.69 um below k = 2, 1.41 um below 5, 5.73 um from 5). The bias, the
    Q-amplifiers' sinks and their bias mirrors all take it from here."""
    if not isinstance(k, (int, float)) or isinstance(k, bool) or not 0 < k < math.inf:
        raise ValueError(f"k={k!r}: legal range is a finite number > 0 (the device's current in units of Iref)")
    return res_for(R_REF / k, next(w for below, w in MIRROR_RES_WIDTHS if k < below))


def _cap(pol: Polarity) -> MosParams:
    return MosParams(pol, 10.0, 4.0, 30)  # 1200 um^2 of gate: ~10 pF


@dataclass(frozen=True)
class BiasParams:
    """Bias devices (W per finger um, L um, fingers) and their poly degeneration. Mirror ratios
    follow from the widths; each mirror device's resistor carries the reference drop (R_REF x Iref)."""

    mnb: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 6.0, 1.0, 1))  # nfet diode / mirror unit
    mpb: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 10.0, 1.0, 3))  # pfet diode / mirror unit
    mbn: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 0.42, 0.5, 1))  # VBN1 replica diode
    mbp: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 0.55, 0.15, 1))  # VBP1 replica diode
    rnb: ResParams = field(default_factory=lambda: mirror_res(1))  # under each nfet unit (MNB0, MNB1, MNB2)
    rpb: ResParams = field(default_factory=lambda: mirror_res(1))  # over each pfet unit (MPB0, MPB1)
    # under MBN / over MBP: lift IINN (lower IINP) by 0.6 of the sinks' drop: the full drop left MPB1
    # (which feeds MBN) at -1 mV of margin at ss/125 C, and the sinks have 110 mV to spare there
    rbn: ResParams = field(default_factory=lambda: mirror_res(1 / 0.6))
    rbp: ResParams = field(default_factory=lambda: mirror_res(1 / 0.6))
    # bypass capacitors of the filtered lines: nfet gate on the line over VSS for the lines near VSS,
    # pfet gate on the line under VDD for the lines near VDD (each in strong inversion)
    cvbn: MosParams = field(default_factory=lambda: _cap(Polarity.N))  # on VBN1
    cvbp: MosParams = field(default_factory=lambda: _cap(Polarity.P))  # on VBP1
    cnb: MosParams = field(default_factory=lambda: _cap(Polarity.N))  # on NBF
    cpb: MosParams = field(default_factory=lambda: _cap(Polarity.P))  # on PBF
    cnl: MosParams = field(default_factory=lambda: _cap(Polarity.N))  # on NL
    cpl: MosParams = field(default_factory=lambda: _cap(Polarity.P))  # on PL
    # each line's filter: a res_xhigh_po (the product), or the half of a pfet pseudo-resistor (the
    # landed issue-14 design, kept to record its start-up beside the chosen one)
    filt: XResParams | MosParams = field(default_factory=lambda: xres_for(0.8e6))
    # where the mirrors fed from a reference diode take their gates: "diode" (the diode's node: one
    # filter between each line and its diode) or "line" (the filtered line: the landed chain)
    taps: str = "diode"
    # the load lines run at Iref: their noise is filtered (FNL, FPL), so the 3 Iref of Milestone 1 bought nothing
    mlns: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 10.0, 1.0, 3))  # NL branch's pfet source
    rlns: ResParams = field(default_factory=lambda: mirror_res(1))
    mlnd: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 6.0, 1.0, 1))  # NL diode (MN2 / 10)
    mrln: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 0.5, 1.0, 1))  # NL diode's degeneration
    mlps: MosParams = field(default_factory=lambda: MosParams(Polarity.N, 6.0, 1.0, 1))  # PL branch's nfet sink
    rlps: ResParams = field(default_factory=lambda: mirror_res(1))
    mlpd: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 10.0, 1.0, 3))  # PL diode (MP2 / 10)
    mrlp: MosParams = field(default_factory=lambda: MosParams(Polarity.P, 3.0, 1.0, 1))  # PL diode's degeneration

    def __post_init__(self):
        check_mos(self, ("mnb", Polarity.N), ("mpb", Polarity.P), ("mbn", Polarity.N), ("mbp", Polarity.P),
                  ("cvbn", Polarity.N), ("cvbp", Polarity.P), ("cnb", Polarity.N), ("cpb", Polarity.P),
                  ("cnl", Polarity.N), ("cpl", Polarity.P),
                  ("mlns", Polarity.P), ("mlnd", Polarity.N), ("mrln", Polarity.N),
                  ("mlps", Polarity.N), ("mlpd", Polarity.P), ("mrlp", Polarity.P))
        for name in ("rnb", "rpb", "rbn", "rbp", "rlns", "rlps"):
            if not isinstance(getattr(self, name), ResParams):
                raise TypeError(f"{name} must be ResParams, got {type(getattr(self, name)).__name__}")
        if isinstance(self.filt, MosParams):
            if self.filt.polarity is not Polarity.P:
                raise ValueError("filt: a pseudo-resistor is made of pfets")
        elif not isinstance(self.filt, XResParams):
            raise TypeError(f"filt must be XResParams or MosParams (a pseudo-resistor half), got {type(self.filt).__name__}")
        if self.taps not in TAPS:
            raise ValueError(f"taps={self.taps!r}: legal values are {TAPS}")


def _cap_line(p: MosParams, name: str, line: str) -> str:
    rail = "VSS" if p.polarity is Polarity.N else "VDD"
    return p.spice(name, rail, line, rail, rail)


def _filter(p: BiasParams, name: str, a: str, b: str) -> list[str]:
    if isinstance(p.filt, XResParams):
        return p.filt.spice(name, a, b, "VSS")
    return pseudo_resistor(p.filt, name, a, b)


def bias(p: BiasParams | None = None, name: str = "bias") -> Circuit:
    p = p or BiasParams()
    nb, pb = ("IBIAS", "PBIAS") if p.taps == "diode" else ("NBF", "PBF")  # the mirrors' gates
    body = [
        # nfet reference diode and its mirror units, each on R_REF
        p.mnb.spice("MNB0", "IBIAS", "IBIAS", "SNB0", "VSS"), *p.rnb.spice("RNB0", "SNB0", "VSS", "VSS"),
        *_filter(p, "FNB", "IBIAS", "NBF"), _cap_line(p.cnb, "CNB", "NBF"),
        p.mnb.spice("MNB1", "PBIAS", nb, "SNB1", "VSS"), *p.rnb.spice("RNB1", "SNB1", "VSS", "VSS"),
        p.mnb.spice("MNB2", "VBP0", nb, "SNB2", "VSS"), *p.rnb.spice("RNB2", "SNB2", "VSS", "VSS"),
        # pfet reference diode and its mirror units
        p.mpb.spice("MPB0", "PBIAS", "PBIAS", "SPB0", "VDD"), *p.rpb.spice("RPB0", "SPB0", "VDD", "VSS"),
        *_filter(p, "FPB", "PBIAS", "PBF"), _cap_line(p.cpb, "CPB", "PBF"),
        p.mpb.spice("MPB1", "VBN0", pb, "SPB1", "VDD"), *p.rpb.spice("RPB1", "SPB1", "VDD", "VSS"),
        # CG replicas: diode plus resistor, filtered onto the CG gate lines
        p.mbn.spice("MBN", "VBN0", "VBN0", "SBN", "VSS"), *p.rbn.spice("RBN", "SBN", "VSS", "VSS"),
        *_filter(p, "FBN", "VBN0", "VBN1"), _cap_line(p.cvbn, "CVBN", "VBN1"),
        p.mbp.spice("MBP", "VBP0", "VBP0", "SBP", "VDD"), *p.rbp.spice("RBP", "SBP", "VDD", "VSS"),
        *_filter(p, "FBP", "VBP0", "VBP1"), _cap_line(p.cvbp, "CVBP", "VBP1"),
        # Rm load lines at Iref, degenerated like the loads, filtered
        p.mlns.spice("MLN1", "NLD", pb, "SLN1", "VDD"), *p.rlns.spice("RLN1", "SLN1", "VDD", "VSS"),
        p.mlnd.spice("MLN0", "NLD", "NLD", "SLN", "VSS"),
        p.mrln.spice("MRLN", "SLN", "VDD", "VSS", "VSS"),
        *_filter(p, "FNL", "NLD", "NL"), _cap_line(p.cnl, "CNL", "NL"),
        p.mlps.spice("MLP1", "PLD", nb, "SLP1", "VSS"), *p.rlps.spice("RLP1", "SLP1", "VSS", "VSS"),
        p.mlpd.spice("MLP0", "PLD", "PLD", "SLP", "VDD"),
        p.mrlp.spice("MRLP", "SLP", "VSS", "VDD", "VDD"),
        *_filter(p, "FPL", "PLD", "PL"), _cap_line(p.cpl, "CPL", "PL"),
    ]
    head = [f"{name}: degenerated mirrors from the reference current into IBIAS, replica diodes for the CG gates, "
            "every line filtered (generated by heliq from BiasParams; do not edit)"]
    pseudo = () if isinstance(p.filt, XResParams) else tuple(f"x{f.lower()}{h}" for f in FILTERS for h in "ab")
    return Circuit(name, p, PORTS, subckt_text(name, PORTS, head, body, NOT_SATURATED + pseudo))
