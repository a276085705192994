"""SKY130 technology facts used by the generator: layers, design rules, device models.

Every number here is a process rule, tagged with its rule ID from the SKY130 periphery
rules. Cell code reads rules from RULES; it never types a rule value of its own.
"""
from __future__ import annotations

import enum
import os
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005  # um, manufacturing grid (x.1b "offgrid")
DBU = 0.001  # um per database unit in the GDS


class Layer(enum.Enum):
    """SKY130 GDS layers as (layer, datatype)."""

    NWELL = (64, 20)
    DIFF = (65, 20)
    TAP = (65, 44)
    PSDM = (94, 20)
    NSDM = (93, 44)
    POLY = (66, 20)
    NPC = (95, 20)
    LICON = (66, 44)
    LI = (67, 20)
    MCON = (67, 44)
    MET1 = (68, 20)
    VIA1 = (68, 44)
    MET2 = (69, 20)
    VIA2 = (69, 44)
    MET3 = (70, 20)
    VIA3 = (70, 44)
    MET4 = (71, 20)
    CAPM = (89, 44)
    PRBOUNDARY = (235, 4)
    # pin and label purposes
    LI_PIN = (67, 16)
    LI_LABEL = (67, 5)
    MET1_PIN = (68, 16)
    MET1_LABEL = (68, 5)
    MET2_PIN = (69, 16)
    MET2_LABEL = (69, 5)
    MET3_PIN = (70, 16)
    MET3_LABEL = (70, 5)
    MET4_PIN = (71, 16)
    MET4_LABEL = (71, 5)

    @property
    def gds(self) -> tuple[int, int]:
        return self.value


PIN_OF = {
    Layer.LI: (Layer.LI_PIN, Layer.LI_LABEL),
    Layer.MET1: (Layer.MET1_PIN, Layer.MET1_LABEL),
    Layer.MET2: (Layer.MET2_PIN, Layer.MET2_LABEL),
    Layer.MET3: (Layer.MET3_PIN, Layer.MET3_LABEL),
    Layer.MET4: (Layer.MET4_PIN, Layer.MET4_LABEL),
}

LEF_NAME = {Layer.LI: "li1", Layer.MET1: "met1", Layer.MET2: "met2", Layer.MET3: "met3", Layer.MET4: "met4"}


@dataclass(frozen=True)
class Rule:
    rule_id: str
    value: float  # um (or um^2 for areas)
    text: str


def _r(rule_id: str, value: float, text: str) -> Rule:
    return Rule(rule_id, value, text)


# One table, keyed by (layer, kind[, other layer]); values in um.
RULES: dict[tuple, Rule] = {
    (Layer.DIFF, "width"): _r("difftap.1", 0.15, "min diff width"),
    (Layer.DIFF, "space"): _r("difftap.3", 0.27, "min diff/tap spacing"),
    (Layer.TAP, "width"): _r("difftap.1", 0.15, "min tap width"),
    (Layer.NWELL, "enc", Layer.DIFF): _r("difftap.8", 0.18, "nwell enclosure of p+ diff"),
    (Layer.NWELL, "space", Layer.DIFF): _r("difftap.9", 0.34, "n+ diff spacing to nwell"),
    (Layer.NWELL, "enc", Layer.TAP): _r("difftap.10", 0.18, "nwell enclosure of n+ tap"),
    (Layer.NWELL, "width"): _r("nwell.1", 0.84, "min nwell width"),
    (Layer.NWELL, "space"): _r("nwell.2a", 1.27, "min nwell spacing"),
    (Layer.NSDM, "enc", Layer.DIFF): _r("nsd.5a", 0.125, "n/p select enclosure of diff"),
    (Layer.NSDM, "width"): _r("nsd.1", 0.38, "min n/p select width"),
    (Layer.NSDM, "space"): _r("nsd.2", 0.38, "min n/p select spacing"),
    (Layer.NSDM, "enc", Layer.TAP): _r("nsd.5b", 0.125, "n/p select enclosure of tap"),
    (Layer.NSDM, "space", "opposite"): _r("nsd.7", 0.13, "n/p select spacing to diff or tap of the opposite implant"),
    (Layer.TAP, "space", Layer.NWELL): _r("difftap.11", 0.13, "p+ tap spacing to nwell"),
    (Layer.POLY, "width"): _r("poly.1a", 0.15, "min poly width"),
    (Layer.POLY, "space"): _r("poly.2", 0.21, "min poly spacing"),
    (Layer.POLY, "space", Layer.DIFF): _r("poly.4", 0.075, "field poly spacing to diff"),
    (Layer.DIFF, "ext", Layer.POLY): _r("poly.7", 0.25, "diff extension past gate"),
    (Layer.POLY, "ext", Layer.DIFF): _r("poly.8", 0.13, "poly endcap past diff"),
    (Layer.LICON, "width"): _r("licon.1", 0.17, "licon size (exact)"),
    (Layer.LICON, "space"): _r("licon.2", 0.17, "min licon spacing"),
    (Layer.DIFF, "enc", Layer.LICON): _r("licon.5a", 0.04, "diff enclosure of licon"),
    (Layer.DIFF, "enc1", Layer.LICON): _r("licon.5c", 0.06, "diff enclosure of licon, one direction"),
    (Layer.TAP, "enc1", Layer.LICON): _r("licon.7", 0.12, "tap enclosure of licon, one direction"),
    (Layer.POLY, "enc", Layer.LICON): _r("licon.8", 0.05, "poly enclosure of licon"),
    (Layer.POLY, "enc1", Layer.LICON): _r("licon.8a", 0.08, "poly enclosure of licon, one direction"),
    (Layer.LICON, "space", Layer.POLY): _r("licon.11", 0.055, "diff licon spacing to gate"),
    (Layer.LICON, "space", Layer.DIFF): _r("licon.14", 0.19, "poly licon spacing to diff"),
    (Layer.LICON, "space", Layer.PSDM): _r("licon.9", 0.11, "poly licon spacing to psdm"),
    (Layer.NPC, "enc", Layer.LICON): _r("licon.15", 0.10, "npc enclosure of poly licon"),
    (Layer.NPC, "width"): _r("npc.1", 0.27, "min npc width"),
    (Layer.LI, "width"): _r("li.1", 0.17, "min li width"),
    (Layer.LI, "space"): _r("li.3", 0.17, "min li spacing"),
    (Layer.LI, "enc1", Layer.LICON): _r("li.5", 0.08, "li enclosure of licon, one direction"),
    (Layer.LI, "area"): _r("li.6", 0.0561, "min li area"),
    (Layer.MCON, "width"): _r("ct.1", 0.17, "mcon size (exact)"),
    (Layer.MCON, "space"): _r("ct.2", 0.19, "min mcon spacing"),
    (Layer.MET1, "width"): _r("m1.1", 0.14, "min met1 width"),
    (Layer.MET1, "space"): _r("m1.2", 0.14, "min met1 spacing"),
    (Layer.MET1, "enc", Layer.MCON): _r("m1.4", 0.03, "met1 enclosure of mcon"),
    (Layer.MET1, "enc1", Layer.MCON): _r("m1.5", 0.06, "met1 enclosure of mcon, one direction"),
    (Layer.MET1, "area"): _r("m1.6", 0.083, "min met1 area"),
    (Layer.MET1, "wide"): _r("m1.3b", 3.0, "met1 wider than this needs m1.3b (0.28 um) spacing"),
    (Layer.VIA1, "width"): _r("via.1a", 0.15, "via size (exact)"),
    (Layer.VIA1, "space"): _r("via.2", 0.17, "min via spacing"),
    (Layer.MET1, "enc", Layer.VIA1): _r("via.4a", 0.055, "met1 enclosure of via"),
    (Layer.MET1, "enc1", Layer.VIA1): _r("via.5a", 0.085, "met1 enclosure of via, one direction"),
    (Layer.MET2, "width"): _r("m2.1", 0.14, "min met2 width"),
    (Layer.MET2, "space"): _r("m2.2", 0.14, "min met2 spacing"),
    (Layer.MET2, "enc", Layer.VIA1): _r("m2.4", 0.055, "met2 enclosure of via"),
    (Layer.MET2, "enc1", Layer.VIA1): _r("m2.5", 0.085, "met2 enclosure of via, one direction"),
    (Layer.MET2, "area"): _r("m2.6", 0.0676, "min met2 area"),
    (Layer.VIA2, "width"): _r("via2.1a", 0.20, "via2 size (exact)"),
    (Layer.VIA2, "space"): _r("via2.2", 0.20, "min via2 spacing"),
    (Layer.MET2, "enc", Layer.VIA2): _r("via2.4", 0.04, "met2 enclosure of via2"),
    (Layer.MET2, "enc1", Layer.VIA2): _r("via2.5", 0.085, "met2 enclosure of via2, one direction"),
    (Layer.MET3, "width"): _r("m3.1", 0.30, "min met3 width"),
    (Layer.MET3, "space"): _r("m3.2", 0.30, "min met3 spacing"),
    (Layer.MET3, "enc", Layer.VIA2): _r("m3.4", 0.065, "met3 enclosure of via2"),
    (Layer.MET3, "area"): _r("m3.6", 0.24, "min met3 area"),
    (Layer.VIA3, "width"): _r("via3.1", 0.20, "via3 size (exact)"),
    (Layer.VIA3, "space"): _r("via3.2", 0.20, "min via3 spacing"),
    (Layer.MET3, "enc", Layer.VIA3): _r("via3.4", 0.06, "met3 enclosure of via3"),
    (Layer.MET3, "enc1", Layer.VIA3): _r("via3.5", 0.09, "met3 enclosure of via3, one direction"),
    (Layer.MET4, "width"): _r("m4.1", 0.30, "min met4 width"),
    (Layer.MET4, "space"): _r("m4.2", 0.30, "min met4 spacing"),
    (Layer.MET4, "enc", Layer.VIA3): _r("m4.3", 0.065, "met4 enclosure of via3"),
    (Layer.MET4, "area"): _r("m4.4a", 0.24, "min met4 area"),
    (Layer.CAPM, "width"): _r("capm.1", 1.0, "min capm width"),
    (Layer.CAPM, "space"): _r("capm.2a", 0.84, "min capm spacing"),
    (Layer.MET3, "space", "bottom_plate"): _r("capm.2b", 1.2, "met3 spacing to a MIM bottom plate"),
    (Layer.MET3, "enc", Layer.CAPM): _r("capm.3", 0.14, "met3 (bottom plate) enclosure of capm"),
    (Layer.CAPM, "enc", Layer.VIA3): _r("capm.4", 0.14, "capm enclosure of via3"),
    (Layer.CAPM, "space", Layer.VIA3): _r("capm.5", 0.14, "capm spacing to via3 outside it"),
    (Layer.CAPM, "space", Layer.VIA2): _r("capm.8", 0.10, "capm spacing to via2"),
    # KLayout's deck checks 0.5 um here, Magic's 1.34 um: the table keeps the stricter.
    (Layer.CAPM, "space", Layer.MET3): _r("capm.11", 1.34, "capm spacing to met3 not under it"),
    # latch-up: every n-diffusion within this of a p-tap (LU.2), every p-diffusion of an n-tap (LU.3)
    (Layer.DIFF, "latchup", Layer.TAP): _r("LU.2", 15.0, "max distance from a diffusion to a tap of the other kind"),
}


def rule(*key) -> float:
    """Value of one design rule, in um."""
    return RULES[tuple(key)].value


# A wire this wide or wider is a rail or a bus: a via between two such wires must be redundant
# (spec signoff.via_cuts_min). The design's rails are 0.8 um and its buses 0.5 um at the least.
WIDE_WIRE = {Layer.LI: 0.5, Layer.MET1: 0.5, Layer.MET2: 0.5, Layer.MET3: 0.8, Layer.MET4: 0.8}
VIA_STACK = ((Layer.LI, Layer.MCON), (Layer.MET1, Layer.VIA1), (Layer.MET2, Layer.VIA2), (Layer.MET3, Layer.VIA3),
             (Layer.MET4, None))


class Polarity(enum.Enum):
    N = "n"
    P = "p"


# Model names, mapped once.
MODEL = {
    Polarity.N: "sky130_fd_pr__nfet_01v8",
    Polarity.P: "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res_high_po": "sky130_fd_pr__res_high_po",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
}
MIM_CAP_PER_AREA = 2.0e-15  # F/um^2, sky130_fd_pr__cap_mim_m3_1 (kit model, area term)
MIM_EDGE_GROW = 0.15  # um, the model adds this to W and L: C = 2 fF/um^2 (W+0.15)(L+0.15)

# Legal device ranges of the kit's 1.8 V models (sky130_fd_pr model cards).
MOS_L_RANGE = (0.15, 100.0)
MOS_W_RANGE = (0.42, 100.0)
# sky130_fd_pr__res_high_po (325 ohm/sq body): the widths the kit's layouts use, and a drawn length range
RES_HIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_L_RANGE = (0.5, 200.0)


# The kit this project is drawn for, and every file of it that a flow reads (under $PDK_ROOT/<kit>/).
# heliq.kit checks each of them before any view, sign-off or test runs; code reads them through kit_file().
KIT = "sky130A"
KIT_FILES = {
    "klayout_drc": ("libs.tech", "klayout", "drc", "sky130A_mr.drc"),  # KLayout DRC deck (signoff.drc)
    "klayout_lyp": ("libs.tech", "klayout", "tech", "sky130A.lyp"),  # layer colours of the layout pictures
    "klayout_map": ("libs.tech", "klayout", "tech", "sky130A.map"),  # GDS layers of each LEF layer (signoff.lef)
    "magicrc": ("libs.tech", "magic", "sky130A.magicrc"),  # Magic DRC and extraction (signoff)
    "magic_tech": ("libs.tech", "magic", "sky130A.tech"),  # loaded by the magicrc from $PDK_ROOT
    "magic_tcl": ("libs.tech", "magic", "sky130A.tcl"),  # sourced by the magicrc from $PDK_ROOT
    "netgen_setup": ("libs.tech", "netgen", "sky130A_setup.tcl"),  # netgen LVS (signoff.lvs)
    "ngspice_spinit": ("libs.tech", "ngspice", "spinit"),  # copied beside every deck (runs.spiceinit)
    "ngspice_lib": ("libs.tech", "combined", "sky130.lib.spice"),  # the models, by corner (runs.setup_spice)
}


class KitError(RuntimeError):
    """PDK_ROOT is not set, or PDK names a kit this project is not drawn for."""


def pdk_root(env=None) -> Path:
    """$PDK_ROOT; there is no default, as the kit's magicrc reads the same variable."""
    root = (os.environ if env is None else env).get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit folder is unknown (the kit's magicrc reads PDK_ROOT too)")
    return Path(root)


def kit_name(env=None) -> str:
    """$PDK, sky130A when unset; any other name raises."""
    name = (os.environ if env is None else env).get("PDK", KIT)
    if name != KIT:
        raise KitError(f"kit {name!r} (PDK={name}) is unknown: this project is drawn for the kit {KIT!r} alone")
    return name


def kit_file(key: str, env=None) -> Path:
    """One file of the kit, by its KIT_FILES key."""
    if key not in KIT_FILES:
        raise KeyError(f"kit file {key!r}: known files are {sorted(KIT_FILES)}")
    return pdk_root(env) / kit_name(env) / Path(*KIT_FILES[key])


def on_grid(v: float) -> bool:
    return abs(round(v / GRID) * GRID - v) < 1e-7


def snap_up(v: float) -> float:
    import math

    return round(math.ceil(round(v / GRID, 6)) * GRID, 6)
