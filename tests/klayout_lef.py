"""KLayout's own LEF reader on one LEF, for tests/test_lef_check.py: a second reader of the same file.

Run as `klayout -b -r tests/klayout_lef.py -rd lef=<file> -rd map=<kit layer map> -rd out=<json>`. KLayout reads
the LEF with the kit's LEF/DEF layer map and writes, from the layout it made: the macro cell's name, every box on
every layer ("layer/datatype") and every text ([text, "layer/datatype", x, y]), in database units (nm)."""
import json

import pya

opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = map  # noqa: F821 (set by -rd)
cfg.produce_pins = True
cfg.produce_labels = True
cfg.produce_obstructions = False
ly = pya.Layout()
ly.read(lef, opt)  # noqa: F821
cells = []
for cell in ly.each_cell():
    boxes, texts = [], []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = f"{info.layer}/{info.datatype}"
        for s in cell.shapes(li).each():
            if s.is_box():
                b = s.box
                boxes.append([ld, [b.left, b.bottom, b.right, b.top]])
            elif s.is_text():
                t = s.text
                texts.append([t.string, ld, t.x, t.y])
            else:
                raise RuntimeError(f"shape {s} on {ld} is neither a box nor a text")
    cells.append({"name": cell.name, "boxes": boxes, "texts": texts, "dbu": ly.dbu})
with open(out, "w") as f:  # noqa: F821
    json.dump(cells, f)
