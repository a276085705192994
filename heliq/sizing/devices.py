"""gm/Id device tables for sky130_fd_pr__nfet_01v8 / pfet_01v8, made by ngspice, and a lookup.

`make devices` runs `benches/device_sweep.spice` once per (corner, temperature, |Vds|, Vsb) in
its own run folder (build/runs/devices/<condition>/) and writes one compressed table per model
to views/devices/<model>.npz (float32). The grid and the conditions come from spec/limits.toml
[pvt] and [devices]. Per condition, length and Vgs point the tables hold, per um of total width:
Id/W, gm/W, gds/W, Cgg/W, Cgd/W, Cdd/W, and Vth, Vdsat; gm/Id and ft = gm/(2 pi Cgg) are derived
on load. Quantities are magnitudes in each device's own sense (BSIM4 normalises pfet signs).
"""
from __future__ import annotations

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

from .. import ROOT
from ..primitives.mos import MosParams
from ..runs import fresh_dir, run_ngspice, setup_spice, spiceinit
from ..runs import jobs as run_jobs
from ..spec import limit
from ..tech import MODEL, Polarity

TABLE_DIR = ROOT / "views" / "devices"
DECK = ROOT / "benches" / "device_sweep.spice"
COLUMNS = ("id_w", "gm_w", "gds_w", "vth", "vdsat", "cgg_w", "cgd_w", "cdd_w")  # stored
DERIVED = ("gm_id", "ft")
LOG_COLS = ("id_w", "gm_w", "gds_w")  # interpolated in log


@dataclass(frozen=True)
class Condition:
    corner: str
    temp_c: float
    vds_v: float  # |Vds|
    vsb_v: float

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.temp_c:g}C_vds{self.vds_v:g}_vsb{self.vsb_v:g}"


def conditions() -> list[Condition]:
    """Every corner and temperature at the common |Vds|; the extra biases at tt / 27 C."""
    out = [Condition(c, float(t), limit("devices.vds_v"), 0.0) for c in limit("pvt.corners")
           for t in limit("pvt.temps_c")]
    out += [Condition("tt", 27.0, float(v), float(b)) for v, b in limit("devices.tt_extra")]
    return out


def vgs_grid() -> np.ndarray:
    step, vmax = limit("devices.vgs_step_v"), limit("devices.vgs_max_v")
    return np.round(np.arange(int(round(vmax / step)) + 1) * step, 6)


def _reference(pol: Polarity) -> MosParams:
    return MosParams(pol, limit("devices.w_finger_um"), min(limit("devices.l_um")), limit("devices.nf"))


def run_condition(cond: Condition, run_root: Path) -> dict[str, np.ndarray]:
    """One ngspice run: both models, every length. Returns {model: array (n_l, n_vgs, len(COLUMNS))}."""
    run = fresh_dir(Path(run_root) / cond.tag)
    ls = limit("devices.l_um")
    ref = _reference(Polarity.N)
    sd = ref.sd_geometry()
    params = {"vds": cond.vds_v, "vsb": cond.vsb_v, "wf": ref.w_finger, "nf": ref.nf,
              **{f"l{i + 1}": v for i, v in enumerate(ls)}, **sd}
    grid = vgs_grid()
    text = setup_spice(cond.corner, cond.temp_c, params)
    text += f".csparam npts={len(grid)}\n.csparam vstep={limit('devices.vgs_step_v'):.10g}\n"
    (run / "setup.spice").write_text(text)
    shutil.copy(DECK, run / DECK.name)
    spiceinit(run)
    run_ngspice(DECK.name, run)
    return parse_table(run / "table.txt", len(ls), grid)


def parse_table(path: Path, n_l: int, grid: np.ndarray) -> dict[str, np.ndarray]:
    """table.txt -> {model: (n_l, n_vgs, cols)}; every device, every point, every value or raise."""
    if not Path(path).exists():
        raise RuntimeError(f"the sweep wrote no {path}")
    rows = Path(path).read_text().splitlines()[1:]
    out = {MODEL[p]: np.full((n_l, len(grid), len(COLUMNS)), np.nan) for p in Polarity}
    seen = {m: np.zeros((n_l, len(grid)), dtype=int) for m in out}
    for ln in rows:
        t = ln.split()
        if len(t) != 2 + len(COLUMNS):
            raise RuntimeError(f"{path}: malformed line {ln!r}")
        inst, model = t[0].split(".", 1)
        model = model[1:]  # the kit's subcircuit holds its BSIM4 instance as M<model>
        if model not in out:
            raise RuntimeError(f"{path}: unknown model {model}")
        li = int(inst[2:]) - 1
        vals = [float(x) for x in t[1:]]  # raises on an unprinted measure
        k = int(round(vals[0] / (grid[1] - grid[0])))
        if not 0 <= li < n_l or not 0 <= k < len(grid) or abs(grid[k] - vals[0]) > 1e-6:
            raise RuntimeError(f"{path}: point off the grid: {ln!r}")
        id_, gm, gds, vth, vdsat, cgg, cgd, cdd = vals[1:]
        out[model][li, k] = [abs(id_), gm, gds, vth, vdsat, cgg, cgd, cdd]
        seen[model][li, k] += 1
    for m, s in seen.items():
        if not (s == 1).all():
            raise RuntimeError(f"{path}: {m}: {int((s == 0).sum())} points missing, {int((s > 1).sum())} repeated")
    return out


def generate(out_dir: Path = TABLE_DIR, run_root: Path = ROOT / "build" / "runs" / "devices",
             jobs: int | None = None) -> list[Path]:
    """Run every condition (in parallel, one ngspice thread each) and write the tables."""
    conds = conditions()
    jobs = jobs or max(1, min(len(conds), run_jobs()))
    with ThreadPoolExecutor(jobs) as ex:
        results = list(ex.map(lambda c: run_condition(c, run_root), conds))
    w_total = limit("devices.w_finger_um") * limit("devices.nf")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for pol in Polarity:
        m = MODEL[pol]
        raw = np.stack([r[m] for r in results])  # (n_cond, n_l, n_vgs, cols)
        per_w = raw.copy()
        for i, c in enumerate(COLUMNS):
            if c.endswith("_w"):
                per_w[..., i] /= w_total
        path = out_dir / f"{m}.npz"
        _write_npz(path, model=np.array(m), columns=np.array(COLUMNS), l_um=np.array(limit("devices.l_um")),
                   vgs=vgs_grid(), cond_corner=np.array([c.corner for c in conds]),
                   cond_temp=np.array([c.temp_c for c in conds]), cond_vds=np.array([c.vds_v for c in conds]),
                   cond_vsb=np.array([c.vsb_v for c in conds]), w_finger_um=np.array(limit("devices.w_finger_um")),
                   nf=np.array(limit("devices.nf")), data=per_w.astype(np.float32))
        written.append(path)
    load.cache_clear()
    return written


def _write_npz(path: Path, **arrays: np.ndarray) -> None:
    """np.savez_compressed's format with fixed member dates, so the same data gives the same bytes
    (a regenerated table shows no change in git)."""
    import io
    import zipfile

    with zipfile.ZipFile(path, "w", compression=zipfile.ZIP_DEFLATED) as zf:
        for name, a in arrays.items():
            buf = io.BytesIO()
            np.lib.format.write_array(buf, np.asanyarray(a), allow_pickle=False)
            zf.writestr(zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0)), buf.getvalue(),
                        compress_type=zipfile.ZIP_DEFLATED)


@dataclass(frozen=True)
class Table:
    model: str
    l_um: np.ndarray
    vgs: np.ndarray
    conds: tuple[Condition, ...]
    data: np.ndarray  # (n_cond, n_l, n_vgs, len(COLUMNS)), per um of width
    w_ref_um: float

    def curve(self, corner: str, temp_c: float, vds_v: float, vsb_v: float, l_um: float) -> dict[str, np.ndarray]:
        """All columns (stored and derived) along Vgs for one tabulated condition and length."""
        ci = self.cond_index(corner, temp_c, vds_v, vsb_v)
        li = self.l_index(l_um)
        d = {c: self.data[ci, li, :, i].astype(float) for i, c in enumerate(COLUMNS)}
        with np.errstate(divide="ignore", invalid="ignore"):
            d["gm_id"] = d["gm_w"] / d["id_w"]
            d["ft"] = d["gm_w"] / (2 * math.pi * d["cgg_w"])
        d["vgs"] = self.vgs
        return d

    def cond_index(self, corner, temp_c, vds_v, vsb_v) -> int:
        for i, c in enumerate(self.conds):
            if (c.corner, c.temp_c) == (corner, temp_c) and abs(c.vds_v - vds_v) < 1e-9 and abs(c.vsb_v - vsb_v) < 1e-9:
                return i
        have = sorted({(c.vds_v, c.vsb_v) for c in self.conds if (c.corner, c.temp_c) == (corner, temp_c)})
        if not have:
            corners = sorted({(c.corner, c.temp_c) for c in self.conds})
            raise ValueError(f"corner {corner!r} at {temp_c!r} C is not tabulated: legal values are {corners}")
        raise ValueError(f"|Vds|={vds_v} V, Vsb={vsb_v} V not tabulated at {corner}/{temp_c:g} C: "
                         f"legal (|Vds|, Vsb) are {have}")

    def l_index(self, l_um: float) -> int:
        for i, v in enumerate(self.l_um):
            if abs(v - l_um) < 1e-9:
                return i
        raise ValueError(f"l_um={l_um!r}: legal values are {[float(v) for v in self.l_um]}")


@cache
def load(polarity: Polarity, table_dir: Path = TABLE_DIR) -> Table:
    path = Path(table_dir) / f"{MODEL[polarity]}.npz"
    if not path.exists():
        raise FileNotFoundError(f"no device table {path}: run `make devices`")
    z = np.load(path)
    if tuple(z["columns"]) != COLUMNS:
        raise ValueError(f"{path}: columns {tuple(z['columns'])}, expected {COLUMNS}: run `make devices`")
    conds = tuple(Condition(str(c), float(t), float(v), float(b)) for c, t, v, b in
                  zip(z["cond_corner"], z["cond_temp"], z["cond_vds"], z["cond_vsb"]))
    return Table(str(z["model"]), z["l_um"], z["vgs"], conds, z["data"], float(z["w_finger_um"]) * int(z["nf"]))


@dataclass(frozen=True)
class DevicePoint:
    """One sized device from the tables (total width; capacitances of the whole device)."""

    model: str
    l_um: float
    w_um: float
    vgs_v: float  # |Vgs|
    id_a: float
    gm_s: float
    gm_id: float
    gds_s: float
    vth_v: float
    vdsat_v: float
    cgg_f: float
    cgd_f: float
    cdd_f: float
    ft_hz: float


def _at_vds(tab: Table, corner, temp_c, vds_v, vsb_v, l_um) -> dict[str, np.ndarray]:
    """Curves at |Vds|, interpolated linearly between tabulated |Vds| at the same corner and Vsb."""
    vlist = sorted(c.vds_v for c in tab.conds if (c.corner, c.temp_c) == (corner, temp_c)
                   and abs(c.vsb_v - vsb_v) < 1e-9)
    if any(abs(v - vds_v) < 1e-9 for v in vlist):
        return tab.curve(corner, temp_c, vds_v, vsb_v, l_um)
    if len(vlist) < 2:
        tab.cond_index(corner, temp_c, vds_v, vsb_v)  # raises, naming the tabulated set
    if not vlist[0] < vds_v < vlist[-1]:
        raise ValueError(f"|Vds|={vds_v} V at {corner}/{temp_c:g} C, Vsb={vsb_v} V: legal range is "
                         f"{vlist[0]}..{vlist[-1]} V (tabulated {vlist})")
    hi = next(v for v in vlist if v > vds_v)
    lo = max(v for v in vlist if v < vds_v)
    a, b = tab.curve(corner, temp_c, lo, vsb_v, l_um), tab.curve(corner, temp_c, hi, vsb_v, l_um)
    t = (vds_v - lo) / (hi - lo)
    return {k: a[k] + t * (b[k] - a[k]) for k in a}


def lookup(polarity: Polarity, l_um: float, corner: str, temp_c: float, vds_v: float, *, gm_s: float,
           id_a: float | None = None, gm_id: float | None = None, vsb_v: float = 0.0) -> DevicePoint:
    """Size a device for a transconductance gm_s and either a drain current id_a or a gm/Id.

    The Vgs that gives the asked gm/Id is interpolated on the strong-inversion branch of gm/Id(Vgs):
    the run over which gm/Id falls steadily up to the largest tabulated |Vgs| (short pfets at
    125 C show a second, leakage-made hump in weak inversion below it, which is left out). The
    width is Id / (Id/W) there. Outside the table this raises, naming the legal range."""
    if not isinstance(polarity, Polarity):
        raise TypeError(f"polarity must be a Polarity, got {polarity!r}")
    if not isinstance(gm_s, (int, float)) or not gm_s > 0:
        raise ValueError(f"gm_s={gm_s!r}: must be > 0")
    if (id_a is None) == (gm_id is None):
        raise ValueError("give exactly one of id_a and gm_id")
    if id_a is not None:
        if not id_a > 0:
            raise ValueError(f"id_a={id_a!r}: must be > 0")
        gm_id = gm_s / id_a
    if not gm_id > 0:
        raise ValueError(f"gm_id={gm_id!r}: must be > 0")
    tab = load(polarity)
    c = _at_vds(tab, corner, temp_c, vds_v, vsb_v, l_um)
    g = c["gm_id"]
    k1 = len(g) - 1
    k0 = k1
    while k0 > 0 and g[k0 - 1] > g[k0]:
        k0 -= 1
    lo, hi = float(g[k1]), float(g[k0])
    if not lo <= gm_id <= hi:
        raise ValueError(f"gm/Id={gm_id:.4g} 1/V at L={l_um} um, {corner}/{temp_c:g} C, |Vds|={vds_v} V: "
                         f"legal range is {lo:.4g}..{hi:.4g} 1/V")
    vg = float(np.interp(gm_id, g[k0:k1 + 1][::-1], c["vgs"][k0:k1 + 1][::-1]))

    def at(col):
        y = c[col]
        if col in LOG_COLS:
            return float(np.exp(np.interp(vg, c["vgs"], np.log(y))))
        return float(np.interp(vg, c["vgs"], y))

    i_d = gm_s / gm_id
    w = i_d / at("id_w")
    gm_w = at("gm_w")
    return DevicePoint(MODEL[polarity], l_um, w, vg, i_d, gm_s, gm_id, at("gds_w") * w, at("vth"), at("vdsat"),
                       at("cgg_w") * w, at("cgd_w") * w, at("cdd_w") * w, gm_w / (2 * math.pi * at("cgg_w")))


SPEED_L_UM = 0.5  # the length at which corners are labelled fast / slow


def corner_speed(polarity: Polarity, corner: str, temp_c: float = 27.0, l_um: float = SPEED_L_UM) -> float:
    """Id at the largest tabulated |Vgs|, at this corner over tt (same temperature and L, |Vds| of
    every corner): > 1 means the corner is fast for this polarity. Labels sf/fs by what the sweep shows."""
    tab = load(polarity)
    v = limit("devices.vds_v")
    a = tab.curve(corner, temp_c, v, 0.0, l_um)["id_w"][-1]
    b = tab.curve("tt", temp_c, v, 0.0, l_um)["id_w"][-1]
    return float(a / b)


TYPICAL_BAND = 0.02  # a corner whose Id is within 2 % of tt's is labelled typical


def speed_word(ratio: float) -> str:
    """'fast' above 1 + TYPICAL_BAND, 'slow' below 1 - TYPICAL_BAND, else 'typical'; no ratio raises."""
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"speed ratio {ratio!r}: must be a finite number > 0")
    return "fast" if ratio > 1 + TYPICAL_BAND else "slow" if ratio < 1 - TYPICAL_BAND else "typical"


def corner_label(corner: str, temp_c: float = 27.0) -> str:
    """e.g. 'nfet fast, pfet slow', from the tables (a corner within 2 % of tt is 'typical')."""
    return ", ".join(f"{p.name.lower()}fet {speed_word(corner_speed(p, corner, temp_c))}" for p in Polarity)
