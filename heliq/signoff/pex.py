"""Magic RC extraction and ngspice re-simulation: schematic vs extracted in one bench run."""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..spec import limit
from ..tech import pdk_path
from . import fresh_dir, run_tool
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


def spiceinit(run_dir: Path) -> None:
    """The kit's spinit as .spiceinit (nf handling), one thread per ngspice run."""
    text = pdk_path("libs.tech", "ngspice", "spinit").read_text()
    (Path(run_dir) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def setup_spice(corner: str, temp_c: float, params: dict[str, float]) -> str:
    lib = pdk_path("libs.tech", "combined", "sky130.lib.spice")
    lines = [f".lib {lib} {corner}", f".temp {temp_c:g}"]
    lines += [f".param {k}={v:g}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def read_measures(path: Path, names) -> dict[str, float]:
    """key value lines written by the bench's echo; every measure must be there and numeric
    (ngspice exits 0 when a .meas fails)."""
    vals = {}
    if Path(path).exists():
        for ln in Path(path).read_text().splitlines():
            t = ln.split()
            if len(t) == 2:
                try:
                    vals[t[0]] = float(t[1])
                except ValueError:
                    pass
    missing = [n for n in names if n not in vals]
    if missing:
        raise RuntimeError(f"bench measures missing or failed: {missing} (in {path})")
    return vals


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
