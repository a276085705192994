# KLayout Python (klayout -b -r): every via between two wide wires has at least `min_cuts` cuts.
# -rd input=ABS.gds -rd top_cell=CELL -rd report=ABS.lyrdb -rd min_cuts=2 -rd done=ABS (written last)
# -rd stack="li:67/20:0.5,mcon:67/44,met1:68/20:0.5,via:68/44,met2:69/20:0.5,via2:69/44,met3:70/20:0.8,via3:70/44,met4:71/20:0.8"
#   (metal name:layer/datatype:wide width in um, then its cut layer, then the next metal, ...)
# A wire is wide where a square of its table width fits (a morphological opening of the metal);
# each merged overlap of two wide wires that holds any cut must hold min_cuts of them.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klayout_io import load, regions  # noqa: E402

ly, top = load(input, top_cell)
dbu = ly.dbu
parts = stack.split(",")
rdb = pya.ReportDatabase("via redundancy")
rdb.top_cell_name = top_cell
rcell = rdb.create_cell(top_cell)
cat = rdb.create_category("via.own.1")
cat.description = f"via between wide wires with fewer than {min_cuts} cuts"


def region(ld):
    return regions(ly, top, f"x:{ld}")["x"]


def wide(reg, w_um):
    d = int(round(w_um / dbu / 2)) - 1  # a wire exactly w wide survives the opening
    return reg.sized(-d).sized(d) & reg


metals = [p.split(":") for p in parts[0::2]]
cuts = [p.split(":") for p in parts[1::2]]
checked = 0
for (lo_name, lo_ld, lo_w), (cut_name, cut_ld), (hi_name, hi_ld, hi_w) in zip(metals, cuts, metals[1:]):
    c = region(cut_ld)
    both = (wide(region(lo_ld), float(lo_w)) & wide(region(hi_ld), float(hi_w))).merged()
    for poly in both.each():
        n = c.interacting(pya.Region(poly)).count()
        if n == 0:
            continue
        checked += 1
        if n < int(min_cuts):
            it = rdb.create_item(rcell.rdb_id(), cat.rdb_id())
            it.add_value(pya.DPolygon(poly.to_dtype(dbu)))
            it.add_value(f"{cut_name}: {n} cut(s) between wide {lo_name} and {hi_name}")
rdb.description = f"{checked} wide-to-wide via groups checked"
rdb.save(report)
# the last line: the run got here (heliq.runs.run_tool fails a run without this file)
with open(done, "w") as f:
    f.write("done\n")
