"""The bias-line filter designs of issue 24 (start-up within 100 us of power-up) as biquad parameters,
side by side (`make startup` measures each: heliq/benches/suflow.py, views/biquad/startup.md).

Each entry is the whole biquad; only the six bias-line filters, the mirrors' taps and the
Q-enhancement amplifiers' gate resistors differ. ABOUT says what each design is and why it was tried;
the measured numbers stand in the view, from the JSON.
"""
from __future__ import annotations

from dataclasses import replace

from ..primitives.mos import MosParams
from ..primitives.res import xres_for
from ..tech import Polarity
from .bias import BiasParams
from .biquad import BiquadParams, QEnhParams
from .qamp_dpt import AMP_N, AMP_P

PSEUDO = MosParams(Polarity.P, 0.42, 1.0, 1)  # the half of a pfet pseudo-resistor (issue 13 / 14)

# the landed issue-14 design: pseudo-resistor filters, each mirror on the filtered line, pseudo-resistor gates
LANDED = BiquadParams(bias=BiasParams(filt=PSEUDO, taps="line"),
                      qenh=QEnhParams(replace(AMP_N, rb=PSEUDO), replace(AMP_P, rb=PSEUDO)))
# res_xhigh_po 1 MOhm filters in the landed chain (the probe's first alternative)
CHAIN_1M = BiquadParams(bias=BiasParams(filt=xres_for(1e6), taps="line"))
# res_xhigh_po 1 MOhm filters, each line one filter from its diode
DIODE_1M = BiquadParams(bias=BiasParams(filt=xres_for(1e6)))
# the chosen design (the biquad's default): 0.8 MOhm, one filter from each diode
CHOSEN = BiquadParams()

DESIGNS: dict[str, BiquadParams] = {
    "A: pseudo-resistors, chained (issue 14)": LANDED,
    "B: res_xhigh_po 1 MOhm, chained": CHAIN_1M,
    "C: res_xhigh_po 1 MOhm, one filter from each diode": DIODE_1M,
    "D: res_xhigh_po 0.8 MOhm, one filter from each diode (chosen)": CHOSEN,
}
CHOSEN_NAME = "D: res_xhigh_po 0.8 MOhm, one filter from each diode (chosen)"

ABOUT: dict[str, str] = {
    "A: pseudo-resistors, chained (issue 14)": (
        "Each line's filter a pfet pseudo-resistor (two diode-connected pfets back to back, GOhm-TOhm) into "
        "~10 pF; the mirrors MNB1, MNB2, MLP1 on NBF, MPB1 and MLN1 on PBF, so VBN1 and NL sit behind three "
        "filters; the Q-amplifiers' gates on pseudo-resistors too. Quiet (the filters' corners lie far below "
        "1 kHz), but the lines come up by the pseudo-resistors' leakage: in ngspice by its gmin, in silicon "
        "in seconds to hours."),
    "B: res_xhigh_po 1 MOhm, chained": (
        "The pseudo-resistors replaced by res_xhigh_po of 1 MOhm (0.35 x 135.6 um), the chain kept: RC ~10 us "
        "per line, three in a row for VBN1 and NL; 1 MOhm on the Q-amplifiers' gates."),
    "C: res_xhigh_po 1 MOhm, one filter from each diode": (
        "As B, but every mirror fed from a reference diode takes its gate from the diode (IBIAS, PBIAS), "
        "so each line is one RC from its diode: three poles in a row settle to 1 mV in ~12 RC, one in ~7."),
    "D: res_xhigh_po 0.8 MOhm, one filter from each diode (chosen)": (
        "As C with 0.8 MOhm (0.35 x 108.5 um) on the lines: RC ~8 us. The filters' thermal noise below their "
        "corner is kT/C and does not depend on R; the diodes' flicker that passes grows only as ln of the "
        "corner (+8 % in power against 1 MOhm), and the start-up keeps ~35 % in hand for the body's "
        "temperature coefficient (-1.47e-3 /K in the kit, which ngspice does not apply: +10 % R at -40 C) "
        "and a resistor corner (+15 % in the kit's res_high corner)."),
}
