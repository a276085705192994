"""Magic RC extraction and ngspice re-simulation: schematic vs extracted in one bench run."""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..runs import fresh_dir, read_measures, run_ngspice, setup_spice, spiceinit
from ..spec import limit
from . import check_gds
from .lvs import extract, misplaced_ports, subckt_ports

DECK = ROOT / "benches" / "gm_stage_pex.spice"
MEASURES = ("gm_sch", "gm_ext", "fp_sch", "fp_ext", "g_sch", "g_ext", "c_sch", "c_ext")
# the gated figures: (name, spec key of the delta limit, spec keys of the schematic's sanity window)
FIGURES = (("gm", "gm_delta_max", "gm_min_s", "gm_max_s"),  # transconductance, S
           ("g", "g_delta_max", "g_min_s", "g_max_s"),  # output conductance at OUT, S
           ("c", "c_delta_max", "c_min_f", "c_max_f"))  # capacitance at OUT (C_fixed included), F


def pex_failures(m: dict[str, float], spec: dict | None = None) -> list[str]:
    """Every way a set of schematic / extracted figures fails the PEX gate: each figure's relative
    delta, on both sides, within its limit, and each schematic figure (and the pole) inside its
    sanity window. `spec` defaults to spec/limits.toml [gm_stage.pex]."""
    spec = spec or limit("gm_stage.pex")
    out = []
    for name, dkey, lo, hi in FIGURES:
        sch, ext = m[f"{name}_sch"], m[f"{name}_ext"]
        if not spec[lo] <= sch <= spec[hi]:
            out.append(f"{name} schematic {sch:.4g} outside its window {spec[lo]:g}..{spec[hi]:g}")
        d = (ext - sch) / sch
        if not -spec[dkey] <= d <= spec[dkey]:
            out.append(f"{name} extracted vs schematic {d * 100:+.2f} % past +-{spec[dkey] * 100:g} %")
    if not spec["pole_min_hz"] <= m["fp_sch"] <= spec["pole_max_hz"]:
        out.append(f"pole schematic {m['fp_sch']:.4g} Hz outside {spec['pole_min_hz']:g}..{spec['pole_max_hz']:g}")
    return out


@dataclass(frozen=True)
class PexResult:
    gm_sch: float  # S
    gm_ext: float
    g_sch: float  # S, output conductance at OUT
    g_ext: float
    c_sch: float  # F, capacitance at OUT
    c_ext: float
    fp_sch: float  # Hz, the pole at OUT (reported: it is G / 2 pi C)
    fp_ext: float
    failures: tuple[str, ...]
    extract_style: str  # the extract style Magic reported after the RC extraction (the spec's, heliq.signoff.lvs)

    @property
    def ok(self) -> bool:
        return not self.failures

    def delta(self, name: str) -> float:
        return (getattr(self, f"{name}_ext") - getattr(self, f"{name}_sch")) / getattr(self, f"{name}_sch")


def gm_stage_pex(gds: Path, schematic_spice: Path, run_dir: Path, cell: str = "gm_stage") -> PexResult:
    subckt_ports(schematic_spice, cell)  # inputs first: nothing is touched when they are wrong
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    ex = extract(gds, cell, run_dir / "extract", "rc", name=f"{cell}_rc")
    sch_ports = subckt_ports(schematic_spice, cell)
    if misplaced_ports(ex.ports, sch_ports):  # the bench instances both by position
        raise RuntimeError(f"extracted ports {ex.ports} differ in order from the schematic's {sch_ports}")
    sim = run_dir / "sim"
    sim.mkdir()
    shutil.copy(schematic_spice, sim / f"{cell}.spice")
    shutil.copy(ex.spice, sim / f"{cell}_rc.spice")
    deck = DECK
    shutil.copy(deck, sim / deck.name)
    b = limit("gm_stage.bench")
    (sim / "setup.spice").write_text(setup_spice(b["corner"], b["temp_c"], {
        "vsup": b["vdd_v"], "vg": b["vg_v"], "vout": b["vout_v"], "vcp": b["vcp_v"], "vcn": b["vcn_v"]}))
    spiceinit(sim)
    run_ngspice(deck.name, sim)
    m = read_measures(sim / "meas.txt", MEASURES)
    return PexResult(*(m[k] for k in ("gm_sch", "gm_ext", "g_sch", "g_ext", "c_sch", "c_ext", "fp_sch", "fp_ext")),
                     tuple(pex_failures(m)), ex.style)
