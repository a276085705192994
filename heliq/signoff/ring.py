"""Own check: a guard ring of one kind is closed round a box, wide enough, contacted all along,
with a closed met1 ring over it (flow/ring_check.py, verdict from its JSON)."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..geom import Rect
from ..tech import Layer, Polarity, rule
from . import check_gds, fresh_dir, layer_spec, need, run_own_check

# Farthest a point of a ring's tap may lie from a licon on the ring (the larger of dx, dy): the tap's
# enclosure of licon (licon.7) plus one licon pitch (licon.1 + licon.2). A ring drawn by
# primitives.ring has <= licon.7 + pitch / 2 (0.29 um); three licons missing in a row exceed it.
CONTACT_GAP = round(rule(Layer.TAP, "enc1", Layer.LICON) + rule(Layer.LICON, "width") + rule(Layer.LICON, "space"), 4)
RING_SCRIPT = ROOT / "flow" / "ring_check.py"
LAYERS = (("tap", Layer.TAP), ("psdm", Layer.PSDM), ("nsdm", Layer.NSDM), ("nwell", Layer.NWELL),
          ("licon", Layer.LICON), ("met1", Layer.MET1))


@dataclass(frozen=True)
class RingResult:
    total: int  # failures: (no closed loop) + width violations + contact gaps + (met1 open) + n-well misses
    closed_loops: int  # ring-tap polygons with a hole holding the box
    width_violations: int  # places narrower than min_width
    contact_gaps: int  # ring pieces farther than contact_gap_um from a licon
    metal_closed: bool  # a met1 loop on the ring holds the box
    nwell_uncovered: int  # n ring only: n+ ring tap pieces outside the n-well
    min_width_um: float | None  # narrowest ring tap found (None: no ring tap at all)
    contact_gap_um: float
    report: str = ""


def ring_check(gds: Path, cell: str, run_dir: Path, kind: Polarity, box: Rect, min_width: float,
               contact_gap: float = CONTACT_GAP) -> RingResult:
    """Run flow/ring_check.py on one cell in a fresh run folder; the caller compares `total` with 0."""
    check_gds(gds, cell)
    if not isinstance(kind, Polarity):
        raise ValueError(f"kind={kind!r}: legal values are Polarity.P, Polarity.N")
    if not isinstance(box, Rect):
        raise ValueError(f"box must be a Rect, got {box!r}")
    for name, v in (("min_width", min_width), ("contact_gap", contact_gap)):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not 0 < v <= 20:
            raise ValueError(f"{name}={v!r} um: legal range is 0 (excluded)..20 um")
    run_dir = fresh_dir(run_dir)
    report, js = run_dir / f"{cell}.lyrdb", run_dir / "ring.json"
    run_own_check(RING_SCRIPT, gds, cell, run_dir, {
        "report": str(report), "json": str(js), "kind": kind.value,
        "box": f"{box.x0:g},{box.y0:g},{box.x1:g},{box.y1:g}", "min_width": f"{min_width:g}",
        "contact_gap": f"{contact_gap:g}", "layers": layer_spec(LAYERS)})
    if not js.exists():
        raise RuntimeError(f"ring check wrote no result; see {run_dir / 'klayout.log'}")
    return ring_result(json.loads(js.read_text()), str(report))


FIELDS = ("closed_loops", "width_violations", "contact_gaps", "metal_closed", "nwell_uncovered", "min_width_um",
          "contact_gap_um")


def ring_result(d: dict, report: str = "") -> RingResult:
    """The verdict of flow/ring_check.py's JSON: one failure for no closed loop, one for an open met1 ring,
    plus every width violation, contact gap and n-well miss. A figure missing from the JSON raises."""
    v = {f: need(d, f, "ring check JSON") for f in FIELDS}
    total = (v["closed_loops"] == 0) + v["width_violations"] + v["contact_gaps"] + (not v["metal_closed"]) + \
        v["nwell_uncovered"]
    return RingResult(int(total), *(v[f] for f in FIELDS), report)
