"""Magic RC extraction and ngspice re-simulation: schematic vs extracted in one bench run."""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..runs import fresh_dir, read_measures, run_tool, setup_spice, spiceinit
from ..spec import limit
from .lvs import extract, subckt_ports

MEASURES = ("gm_sch", "gm_ext", "fp_sch", "fp_ext", "av0_sch", "av0_ext")


@dataclass(frozen=True)
class PexResult:
    gm_sch: float  # S
    gm_ext: float
    fp_sch: float  # Hz
    fp_ext: float
    gm_delta: float  # (ext - sch) / sch
    fp_delta: float
    gm_delta_max: float
    fp_delta_max: float

    @property
    def ok(self) -> bool:
        return abs(self.gm_delta) <= self.gm_delta_max and abs(self.fp_delta) <= self.fp_delta_max


def gm_stage_pex(gds: Path, schematic_spice: Path, run_dir: Path, cell: str = "gm_stage") -> PexResult:
    run_dir = fresh_dir(run_dir)
    ex = extract(gds, cell, run_dir / "extract", "rc", name=f"{cell}_rc")
    sch_ports = subckt_ports(schematic_spice, cell)
    if ex.ports != sch_ports:
        raise RuntimeError(f"extracted ports {ex.ports} differ in order from the schematic's {sch_ports}")
    sim = run_dir / "sim"
    sim.mkdir()
    shutil.copy(schematic_spice, sim / f"{cell}.spice")
    shutil.copy(ex.spice, sim / f"{cell}_rc.spice")
    deck = ROOT / "benches" / "gm_stage_pex.spice"
    shutil.copy(deck, sim / deck.name)
    b = limit("gm_stage.bench")
    (sim / "setup.spice").write_text(setup_spice(b["corner"], b["temp_c"], {
        "vsup": b["vdd_v"], "vg": b["vg_v"], "vout": b["vout_v"], "vcp": b["vcp_v"], "vcn": b["vcn_v"]}))
    spiceinit(sim)
    run_tool(["ngspice", "-b", deck.name], sim, "ngspice.log")
    m = read_measures(sim / "meas.txt", MEASURES)
    return PexResult(m["gm_sch"], m["gm_ext"], m["fp_sch"], m["fp_ext"],
                     (m["gm_ext"] - m["gm_sch"]) / m["gm_sch"], (m["fp_ext"] - m["fp_sch"]) / m["fp_sch"],
                     limit("gm_stage.pex.gm_delta_max"), limit("gm_stage.pex.pole_delta_max"))
