"""The thermal noise of the kit's res_xhigh_po bodies, added to a noise bench's copy of a netlist.

In ngspice the body of sky130_fd_pr__res_xhigh_po is a behavioural resistor (its value depends on
its own voltage): it carries no thermal noise, only its two heads do (a 1 MOhm instance gave
1.9 nV/sqrt(Hz) against sqrt(4kTR) ~ 129; spec/README.md, tool facts). A noise figure of a design with
such resistors would be optimistic by their noise, so every noise bench runs on a copy in which each
res_xhigh_po instance has its body's noise current injected across its ends:

    VNZ<k> nz<k> 0 dc 0          a 0 V source across ...
    RNZ<k> nz<k> 0 <R_body>      ... an ideal resistor of the body's value: its noise current 4kT/R
    FNZ<k> <a> <b> VNZ<k> 1      flows through VNZ and is copied from end a to end b

The ideal resistor is shorted by VNZ, so it carries no DC and loads nothing; the copy's op point and
transfers are the product's. R_body is the kit model's body at zero bias (2000 ohm/sq x leff / weff,
heliq/primitives/res.py; its voltage and substrate terms move it by < 0.1 % on a line that carries no
DC) at the bench's temperature (the model gives the body no temperature coefficient in ngspice), so
the added density is 4kT/R_body at the deck's .temp (ngspice's own for the ideal resistor).
Only benches use this: the product's netlist keeps no ideal element.
"""
from __future__ import annotations

import re

from ..primitives.res import XSHEET_OHM, X_DL, _x_weff
from ..tech import MODEL

XMODEL = MODEL["res_xhigh_po"]


def body_ohms(w: float, l: float) -> float:
    """The res_xhigh_po body's value at zero bias (the kit's rbody0), ohm."""
    return XSHEET_OHM * (l + X_DL) / _x_weff(w)


def _param(tokens: list[str], key: str) -> float:
    for t in tokens:
        k, _, v = t.partition("=")
        if k.lower() == key:
            return float(v)
    raise ValueError(f"{' '.join(tokens)}: no {key}= on a {XMODEL} instance")


def _instance(ln: str, nxt: str = "") -> tuple[str, str, str, float] | None:
    """(instance, end a, end b, R_body) of a res_xhigh_po instance line (nxt: the line after it), or
    None for any other line; what it cannot read (a continuation either way, m != 1) raises."""
    t = ln.split()
    if not t or t[0][0] not in "xX":
        return None
    pos = [w for w in t[1:] if "=" not in w]
    if XMODEL not in (w.lower() for w in pos):
        return None
    if t[-1].startswith("+") or ln.rstrip().endswith("\\") or nxt.lstrip().startswith("+"):
        raise ValueError(f"{ln!r}: continuation lines are not read")
    if len(pos) != 4 or pos[-1].lower() != XMODEL:
        raise ValueError(f"{ln!r}: a {XMODEL} instance has three nodes (a, b, body) before its model")
    m = _param(t, "m") if any(w.lower().startswith("m=") for w in t) else 1.0
    if m != 1.0:
        raise ValueError(f"{ln!r}: m={m:g} is not accounted (one body per instance)")
    return t[0], pos[0], pos[1], body_ohms(_param(t, "w"), _param(t, "l"))


def xhigh_instances(netlist: str) -> list[tuple[str, str, str, float]]:
    """(instance, end a, end b, R_body) of every res_xhigh_po instance line, in netlist order."""
    lines = netlist.splitlines()
    got = (_instance(ln, nxt) for ln, nxt in zip(lines, lines[1:] + [""]))
    return [g for g in got if g is not None]


def with_body_noise(netlist: str) -> str:
    """The netlist with each res_xhigh_po body's thermal noise injected across its ends (lines after
    each instance, inside its subcircuit). A netlist with none comes back unchanged."""
    out = []
    lines = netlist.splitlines()
    for ln, nxt in zip(lines, lines[1:] + [""]):
        out.append(ln)
        got = _instance(ln, nxt)
        if got is not None:
            name, a, b, r = got
            tag = re.sub(r"\W", "_", name)
            out += [f"VNZ{tag} nz{tag} 0 dc 0", f"RNZ{tag} nz{tag} 0 {r:.8g}", f"FNZ{tag} {a} {b} VNZ{tag} 1"]
    return "\n".join(out) + ("\n" if netlist.endswith("\n") else "")
