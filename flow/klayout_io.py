# Shared by the own KLayout checks (klayout -b -r flow/<check>.py): the layout and its top cell, and the
# merged region of each named layer of a -rd layers="name:layer/datatype,..." list.
import pya


def load(path, top_cell):
    """(layout, top cell); raises when the GDS has no such cell."""
    ly = pya.Layout()
    ly.read(path)
    top = ly.cell(top_cell)
    if top is None:
        raise RuntimeError(f"no cell {top_cell} in {path}")
    return ly, top


def regions(ly, top, spec):
    """{name: merged Region over the whole hierarchy} for "name:layer/datatype,..." (empty if absent)."""
    out = {}
    for item in spec.split(","):
        name, ld = item.split(":")
        l, d = (int(x) for x in ld.split("/"))
        li = ly.find_layer(l, d)
        out[name] = pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()
    return out
