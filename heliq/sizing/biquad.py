"""The paper's equations applied to the 1.8 V biquad: each half is one of Wu & Hsu's current
biquads (Fig. 2) on its own, so each gets a node map onto the paper's nodes and its own
predicted f0 and Q (eqs. 14/15 and 19/20) from ngspice op-point values.

    paper node   n-half              p-half
    1 (and 3)    N1                  N3
    2            IINN                IINP
    4 (and 5)    N4 (MPR / MP3,MP5)  N5 (MNR / MN3,MN5)
    6            IOUTN               IOUTP
    M1 / M2 / M3 / M5 / MR  =  MN1 / MP2 / MP3 / MP5 / MPR   and   MP1 / MN2 / MN3 / MN5 / MNR

Every other transistor sits on AC ground for this analysis (role "other"); the MIM capacitors
C2 and C3 of the half are the external capacitors.
"""
from __future__ import annotations

from pathlib import Path

from ..cells.biquad import BiquadParams, biquad
from .oppoint import DeviceOp, NodeMap, PaperQuantities, Placement, node_quantities, run_op

HALVES = {
    "n": {"nets": {"n1": "1", "iinn": "2", "n4": "4", "ioutn": "6"},
          "roles": {"xmn1": "M1", "xmp2": "M2", "xmp3": "M3", "xmp5": "M5", "xmpr": "MR"}},
    "p": {"nets": {"n3": "1", "iinp": "2", "n5": "4", "ioutp": "6"},
          "roles": {"xmp1": "M1", "xmn2": "M2", "xmn3": "M3", "xmn5": "M5", "xmnr": "MR"}},
}
# The bench's nets for the biquad's ports (benches/*.spice instance X1 ... biquad)
BENCH_NETS = {"iinn": "iinn", "iinp": "iinp", "ion": "ioutn", "iop": "ioutp"}


def _net_name(net: str) -> str:
    """Hierarchical net -> the biquad-level name used in HALVES (the last path element)."""
    leaf = net.split(".")[-1]
    return BENCH_NETS.get(net, leaf)


def half_node_map(ops: dict[str, DeviceOp], p: BiquadParams, half: str) -> NodeMap:
    h = HALVES[half]
    devices = {}
    for name, op in ops.items():
        node = [h["nets"].get(_net_name(n), "0") if n != "0" else "0" for n in op.nodes]
        devices[name] = Placement(h["roles"].get(name.split(".")[-1], "other"), *node)
    ext = (("1", "0", p.c2.capacitance), ("2", "0", (p.c3n if half == "n" else p.c3p).capacitance))
    return NodeMap(devices, ext)


def predict(p: BiquadParams, corner: str, temp_c: float, bench: str, run_dir: Path,
            params: dict[str, float]) -> dict[str, PaperQuantities]:
    """Op point of the biquad in `bench` (which instances it as X1), then the paper's quantities per half."""
    ops = run_op(biquad(p).netlist + "\n" + bench, corner, temp_c, run_dir, params)
    return {half: node_quantities(ops, half_node_map(ops, p, half)) for half in HALVES}
