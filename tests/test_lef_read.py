"""The LEF check's readers (heliq/signoff/lef_read.py, lef.port_roles): every committed LEF read in full and as
KLayout's own LEF reader reads it; a truncated or garbled LEF, layer map or schematic raises, never reads as fewer
pins; the kit's layer map gives the GDS layers the generator draws on; each port's kind from what it touches."""
from __future__ import annotations

import json
import subprocess

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.__main__ import CELLS
from heliq.signoff.lef import port_roles
from heliq.signoff.lef_read import LefError, read_layer_map, read_lef
from heliq.tech import LEF_NAME, PIN_OF, kit_file

LEFS = sorted(ROOT.glob("views/*/*.lef"))
FIXTURES = sorted((ROOT / "tests" / "fixtures" / "c-lef-pins").glob("*.lef"))
GM_LEF = (ROOT / "views" / "gm_stage" / "gm_stage.lef").read_text()


def test_the_cells_with_a_lef_are_the_laid_out_cells():
    """`.ci/run` checks every cell that has a LEF: those are CELLS, each with its LEF, and no other."""
    assert [p.parent.name for p in LEFS] == sorted(CELLS) and all(p.stem == p.parent.name for p in LEFS)


@pytest.mark.parametrize("lef", LEFS + FIXTURES, ids=lambda p: p.name)
def test_every_lef_reads_in_full(lef):
    m = read_lef(lef.read_text())
    assert m.name == m.foreign and m.pins and all(p.shapes and p.direction and p.use for p in m.pins)


def test_gm_stage_lef_as_written():
    """The figures of the committed LEF, spelled out (SIZE 19.685 BY 21.460, OUT at 0.925 7.970 1.425 8.470)."""
    m = read_lef(GM_LEF)
    assert (m.name, m.size) == ("gm_stage", (19685, 21460))
    assert [p.name for p in m.pins] == ["VDD", "VSS", "GP", "GN", "VCP", "VCN", "OUT"]
    assert m.pin("OUT").shapes == (("met1", (925, 7970, 1425, 8470)),)
    assert (m.pin("VDD").direction, m.pin("VDD").use, m.pin("VSS").use) == ("INOUT", "POWER", "GROUND")
    assert m.obs_layers == ("li1", "met1", "met2", "met3", "met4")


def test_every_truncation_raises():
    """The LEF cut after any of its lines (but the last) raises: a cut file never reads as fewer pins."""
    lines = GM_LEF.rstrip("\n").split("\n")
    for k in range(len(lines)):
        with pytest.raises(LefError):
            read_lef("\n".join(lines[:k]))
    read_lef("\n".join(lines))


GARBLED = [
    ("  SIZE 19.685 BY 21.460 ;", "  SIZE 19.685 21.460 ;", "SIZE"),
    ("  SIZE 19.685 BY 21.460 ;", "  SIZE 19.685 X 21.460 ;", "not 'SIZE w BY h'"),
    ("  SIZE 19.685 BY 21.460 ;", "  SIZE 19.6855 BY 21.460 ;", "1 nm grid"),
    ("  SIZE 19.685 BY 21.460 ;", "", "no SIZE"),
    ("  FOREIGN gm_stage 0 0 ;", "  FOREIGN gm_stage 0.005 0 ;", "FOREIGN offset"),
    ("  FOREIGN gm_stage 0 0 ;", "", "no FOREIGN"),
    ("  ORIGIN 0 0 ;", "  ORIGIN 0 -1 ;", "ORIGIN"),
    ("    DIRECTION OUTPUT ;", "    DIRECTION OUT ;", "DIRECTION OUT"),
    ("    DIRECTION OUTPUT ;\n    USE ANALOG ;", "    DIRECTION OUTPUT ;\n    USE NOKIT ;", "USE NOKIT"),
    ("    USE ANALOG ;\n    PORT\n      LAYER met1 ;\n        RECT 0.925",
     "    USE ANALOG ;\n    PORT\n        RECT 0.925", "before any LAYER"),
    ("        RECT 0.925 7.970 1.425 8.470 ;", "        RECT 0.925 7.970 0.925 8.470 ;", "no area"),
    ("        RECT 0.925 7.970 1.425 8.470 ;", "        RECT 0.925 7.970 1.425 7.970 ;", "has no area"),
    ("        RECT 0.925 7.970 1.425 8.470 ;", "        POLYGON 0.925 7.970 1.425 8.470 1.4 8.4 ;", "POLYGON"),
    ("  END OUT", "  END GN", "expected 'END OUT'"),
    ("  PIN OUT\n", "  PIN OUT\n    SHAPE ABUTMENT ;\n", "SHAPE"),
    ("  PIN OUT\n", "  PIN GN\n", "written twice"),
    ("  OBS\n", "  SITE core ;\n  OBS\n", "SITE"),
    ("END LIBRARY", "END LIBRARY\nEND", "after END LIBRARY"),
    ("VERSION 5.7 ;", "VERSION 5.7 ;\nUNITS\n", "UNITS"),
    ("END LIBRARY", "", "no END LIBRARY"),
]


@pytest.mark.parametrize("old, new, why", GARBLED, ids=[g[2] for g in GARBLED])
def test_a_garbled_lef_raises(old, new, why):
    assert GM_LEF.count(old) == 1
    with pytest.raises(LefError, match=why):
        read_lef(GM_LEF.replace(old, new))


def test_a_second_macro_raises():
    body = GM_LEF[:GM_LEF.index("END LIBRARY")]
    second = body[body.index("MACRO"):].replace("gm_stage", "nokit")
    with pytest.raises(LefError, match="2 macros"):
        read_lef(body + second + "END LIBRARY\n")


def test_comments_are_read_as_comments():
    assert read_lef("# a damaged copy\n" + GM_LEF.replace(" ;\n", " ; # note\n", 3)) == read_lef(GM_LEF)


# ---------------------------------------------------------------- the kit's layer map
def test_the_kit_map_gives_the_layers_the_generator_draws_on():
    lm = read_layer_map(kit_file("klayout_map"))
    assert lm.layers == ("li1", "met1", "met2", "met3", "met4", "met5")
    got = (lm.drawing["met1"], lm.pin["met1"], lm.label["met1"], lm.boundary)
    assert got == ((68, 20), (68, 16), (68, 5), (235, 4))
    for layer, name in LEF_NAME.items():
        pin, label = PIN_OF[layer]
        assert (lm.drawing[name], lm.pin[name], lm.label[name]) == (layer.gds, pin.gds, label.gds), name


@pytest.mark.parametrize("old, new, why", [
    ("met1    LEFPIN,PIN               68  16", "met1    LEFPIN,PIN               68", "not 'name purposes"),
    ("met1    LEFPIN,PIN               68  16", "met1    LEFPIN,PIN               68  16\nmet1 PIN 68 17", "2 pin"),
    ("DIEAREA ALL                      235 4", "", "0 DIEAREA"),
    ("DIEAREA ALL                      235 4", "DIEAREA ALL 235 4\nDIEAREA ALL 235 5", "2 DIEAREA"),
    ("met1    LEFPIN,PIN               68  16", "met1    LEFPIN,PIN               68  p16", "not 'name purposes"),
])
def test_a_garbled_layer_map_raises(tmp_path, old, new, why):
    text = kit_file("klayout_map").read_text()
    assert text.count(old) == 1
    (tmp_path / "x.map").write_text(text.replace(old, new))
    with pytest.raises(LefError, match=why):
        read_layer_map(tmp_path / "x.map")
    with pytest.raises(LefError, match="no layer map"):
        read_layer_map(tmp_path / "none.map")


# ---------------------------------------------------------------- KLayout's own LEF reader, a second reader
@needs_kit
@pytest.mark.parametrize("lef", LEFS + FIXTURES, ids=lambda p: p.name)
def test_klayout_reads_the_same_pins_and_size(lef, tmp_path):
    """KLayout reads the LEF with the kit's map: its pin boxes (on each layer's pin purpose), its pin texts and
    its outline (the boundary purpose) are read_lef's, box for box."""
    out = tmp_path / "kl.json"
    lm_path = kit_file("klayout_map")
    subprocess.run(["klayout", "-b", "-r", str(ROOT / "tests" / "klayout_lef.py"), "-rd", f"lef={lef}",
                    "-rd", f"map={lm_path}", "-rd", f"out={out}"], check=True, capture_output=True, timeout=120)
    (kl,) = json.loads(out.read_text())
    m, lm = read_lef(lef.read_text()), read_layer_map(lm_path)
    assert kl["name"] == m.name and kl["dbu"] == 0.001
    ld = lambda gds: f"{gds[0]}/{gds[1]}"  # noqa: E731
    pins = sorted([ld(lm.pin[layer]), list(b)] for p in m.pins for layer, b in p.shapes)
    assert sorted(b for b in kl["boxes"] if b[0] in {ld(v) for v in lm.pin.values()}) == pins
    assert [b for b in kl["boxes"] if b[0] == ld(lm.boundary)] == [[ld(lm.boundary), [0, 0, *m.size]]]
    assert sorted(t[0] for t in kl["texts"]) == sorted(p.name for p in m.pins)


# ---------------------------------------------------------------- each port's kind, from the schematic
def _net(tmp_path, body: str, ports="A B C"):
    f = tmp_path / "x.spice"
    f.write_text(f"* x\n.subckt x {ports}\n{body}\n.ends x\n")
    return f


def test_gm_stage_ports_by_what_they_touch():
    assert port_roles(ROOT / "views" / "gm_stage" / "gm_stage.spice", "gm_stage") == {
        "VDD": "power", "VSS": "ground", "GP": "input", "GN": "input", "VCP": "input", "VCN": "input",
        "OUT": "output"}


@pytest.mark.parametrize("body, roles", [
    ("XM1 B A C C sky130_fd_pr__nfet_01v8 W=1 L=1", {"A": "input", "B": "output", "C": "ground"}),
    ("XM1 B A C C sky130_fd_pr__pfet_01v8 W=1 L=1", {"A": "input", "B": "output", "C": "power"}),
    ("XM1 n1 A B C sky130_fd_pr__pfet_01v8 W=1 L=1\n+ nf=2\nXC1 n1 A sky130_fd_pr__cap_mim_m3_1 W=2 L=2",
     {"A": "input", "B": "output", "C": "power"}),
    ("XR1 A B sky130_fd_pr__res_high_po W=1 L=1\nXM1 C A B B sky130_fd_pr__nfet_01v8", {"A": "input", "B": "ground",
                                                                                       "C": "output"}),
    ("XM1 A A B B sky130_fd_pr__nfet_01v8\nXM2 C A B B sky130_fd_pr__nfet_01v8", {"A": "output", "B": "ground",
                                                                                "C": "output"}),  # A diode-connected
    ("XM1 A B C A sky130_fd_pr__pfet_01v8", {"A": "power", "B": "input", "C": "output"}),  # a bulk that is a drain
    ("XR1 A B sky130_fd_pr__res_high_po W=1 L=1\nXR2 B C sky130_fd_pr__res_high_po W=1 L=1",
     {"A": "passive", "B": "passive", "C": "passive"}),
])
def test_roles_of_crafted_netlists(tmp_path, body, roles):
    assert port_roles(_net(tmp_path, body), "x") == roles


@pytest.mark.parametrize("body, why", [
    ("XM1 A B C C sky130_fd_pr__nfet_01v8\nXM2 A B C C sky130_fd_pr__pfet_01v8", "C of x touches"),
    ("XM1 A B C C sky130_fd_pr__nfet_01v8", "port D of x touches no device"),
    ("XM1 A B C sky130_fd_pr__nfet_01v8", "drain gate source bulk"),
    ("XM1 A B C C nokit_fet", "nokit_fet is not a kit device"),
    ("X1 A B C gm_stage", "gm_stage is not a kit device"),
    ("V1 A B C 0", "not a device line"),
])
def test_a_port_of_no_decided_kind_or_a_line_not_read_raises(tmp_path, body, why):
    with pytest.raises(LefError, match=why):
        port_roles(_net(tmp_path, body, "A B C D" if "touches no" in why else "A B C"), "x")


def test_a_subckt_without_its_end_or_file_raises(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt x A\nXM1 A A A A sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(LefError, match="no .ends"):
        port_roles(f, "x")
    with pytest.raises(FileNotFoundError):
        port_roles(tmp_path / "none.spice", "x")
