# KLayout Python (klayout -b -r): how far every diffusion lies from a tap of the other kind
# (SKY130 LU.2: n-diffusion to p-tap, LU.3: p-diffusion to n-tap), and which parts lie beyond the rule.
# A tap counts where it is contacted: the distance runs to the licons on it, as Magic's LU rule measures.
# -rd input=ABS.gds -rd top_cell=CELL -rd report=ABS.lyrdb -rd json=ABS.json -rd max_um=15 -rd done=ABS (written last)
# -rd layers="diff:65/20,tap:65/44,nwell:64/20,nsdm:93/44,psdm:94/20,licon:66/44"
import json as _json

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klayout_io import load, regions  # noqa: E402

ly, top = load(input, top_cell)
dbu = ly.dbu
L = regions(ly, top, layers)
ndiff = (L["diff"] & L["nsdm"]) - L["nwell"]
pdiff = L["diff"] & L["psdm"] & L["nwell"]
limit_dbu = int(round(float(max_um) / dbu))


def contacts(tap):
    """The licons on a tap, each row or column of them closed into one strip (gaps up to licon.2):
    the same distances to within a few nm at the rule's range, and far fewer polygons to size."""
    c = (tap & L["licon"]).merged()
    d = int(round(0.09 / dbu))
    return c.sized(d).sized(-d).merged()


ptap = contacts((L["tap"] & L["psdm"]) - L["nwell"])
ntap = contacts(L["tap"] & L["nsdm"] & L["nwell"])


def farthest(diff, tap):
    """Smallest d (um, 0.01 um steps) with diff inside tap grown by d; None when there is no tap."""
    if diff.is_empty():
        return 0.0
    if tap.is_empty():
        return None
    lo, hi = 0, int(round(200.0 / dbu))
    if not (diff - tap.sized(hi)).is_empty():
        return None
    if (diff - tap.sized(limit_dbu)).is_empty():  # the search starts on the side of the rule it lies on
        hi = limit_dbu
    else:
        lo = limit_dbu
    step = int(round(0.01 / dbu))
    while hi - lo > step:
        mid = (lo + hi) // 2
        if (diff - tap.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * dbu


rdb = pya.ReportDatabase("latch-up distance")
rdb.top_cell_name = top_cell
rcell = rdb.create_cell(top_cell)
out = {}
for rule_id, diff, tap in (("LU.2", ndiff, ptap), ("LU.3", pdiff, ntap)):
    cat = rdb.create_category(rule_id)
    far = diff if tap.is_empty() else diff - tap.sized(limit_dbu)
    for poly in far.each():
        it = rdb.create_item(rcell.rdb_id(), cat.rdb_id())
        it.add_value(pya.DPolygon(poly.to_dtype(dbu)))
    out[rule_id] = {"farthest_um": farthest(diff, tap), "violations": far.count(), "diffusions": diff.count()}
rdb.save(report)
with open(json, "w") as f:
    _json.dump(out, f, indent=1)
# the last line: the run got here (heliq.runs.run_tool fails a run without this file)
with open(done, "w") as f:
    f.write("done\n")
