"""Seeded generators of random valid parameter sets, one registry entry per layout primitive.

An entry is a params class, a sampler (random.Random -> params object) and a cell function
(params, name -> Cell). Samplers draw every length log-uniformly on its grid between the bounds
the params class declares, so small and large values both occur. A sampled set that its params
class refuses (ValueError or TypeError at construction) is counted as rejected and another is
drawn; a set that constructs and then fails to draw is a failure of the generator, kept with its
parameters. Limits are by count: at most MAX_TRIES_PER_SET draws per accepted set.
"""
from __future__ import annotations

import math
import random
import re
from collections import Counter
from dataclasses import dataclass, field
from typing import Callable

from ..cell import Cell, Pin, PinDir, PinUse, add_pin
from ..cells.gm_stage import CENTRED_GRID, WIDE_M1, GmStageParams, gm_stage
from ..cells.guarded import KINDS, RingCellParams, ring_cell
from ..cells.mos_cell import MosCellParams, mos_cell
from ..cells.pair_cell import pair_cell
from ..primitives.pair import PATTERNS, PairParams
from ..primitives.ring import SPACE_MAX, W_MAX, W_MIN, space_min
from ..primitives.row import WIDE_MET1_MAX
from ..geom import Shapes
from ..primitives.mim import MimParams, draw_mim
from ..primitives.mos import L_RANGE as MOS_L_RANGE, MosParams  # the gate lengths MosParams takes
from ..primitives.tap import TapParams, draw_tap
from ..tech import GRID, MOS_W_RANGE, Layer, Polarity
from .run import params_to_dict

MAX_TRIES_PER_SET = 1000
DEFAULT_SEED = 20261216


def log_on_grid(rng: random.Random, lo: float, hi: float, grid: float = GRID) -> float:
    """A value in [lo, hi] on `grid`, log-uniform: as many draws between 0.5 and 1 as between 50 and 100."""
    k_lo, k_hi = math.ceil(round(lo / grid, 6)), math.floor(round(hi / grid, 6))
    k = round(math.exp(rng.uniform(math.log(k_lo - 0.5), math.log(k_hi + 0.5))))
    return round(min(max(k, k_lo), k_hi) * grid, 4)


def log_int(rng: random.Random, lo: int, hi: int) -> int:
    """An integer in [lo, hi], log-uniform."""
    return min(max(round(math.exp(rng.uniform(math.log(max(lo - 0.5, 0.5)), math.log(hi + 0.5)))), lo), hi)


# Declared ranges of the params classes (their field comments); tests/test_fuzz.py checks each bound
# against the class itself: the bound constructs, one grid step beyond it raises.
MOS_NF = (1, 200)  # MosParams.nf
MOS_PAD_W = (0.3, 5.0)  # MosParams.pad_w
MIM_WL = (2.0, 30.0)  # MimParams.w, .l
TAP_LEN = (0.65, 1000.0)  # TapParams.length
GM_RAIL_H = (0.8, WIDE_M1)  # GmStageParams.rail_h, on CENTRED_GRID
GM_BUS_H = (0.5, WIDE_M1)  # GmStageParams.bus_h, on CENTRED_GRID


def sample_mos(rng: random.Random, pol: Polarity) -> MosParams:
    return MosParams(pol, log_on_grid(rng, *MOS_W_RANGE), log_on_grid(rng, *MOS_L_RANGE), log_int(rng, *MOS_NF),
                     log_on_grid(rng, *MOS_PAD_W))


def sample_mim(rng: random.Random) -> MimParams:
    return MimParams(log_on_grid(rng, *MIM_WL), log_on_grid(rng, *MIM_WL))


def sample_gm_stage(rng: random.Random) -> GmStageParams:
    devs = {n: sample_mos(rng, pol) for n, pol in (("mpr", Polarity.P), ("mp3", Polarity.P),
                                                   ("mn3", Polarity.N), ("mnr", Polarity.N))}
    return GmStageParams(**devs, c_fixed=sample_mim(rng), rail_h=log_on_grid(rng, *GM_RAIL_H, CENTRED_GRID),
                         bus_h=log_on_grid(rng, *GM_BUS_H, CENTRED_GRID))


BUS_H = (0.5, WIDE_MET1_MAX)  # MosCellParams.bus_h, PairParams.bus_h, on CENTRED_GRID
PAIR_NF = (1, 50)  # PairParams.nf / 2 (two-finger units per device)
PAIR_DUMMY = (1, 4)  # PairParams.n_dummy


def sample_mos_cell(rng: random.Random) -> MosCellParams:
    return MosCellParams(sample_mos(rng, rng.choice((Polarity.N, Polarity.P))),
                         log_on_grid(rng, *BUS_H, CENTRED_GRID))


def sample_pair(rng: random.Random) -> PairParams:
    return PairParams(rng.choice((Polarity.N, Polarity.P)), log_on_grid(rng, *MOS_W_RANGE),
                      log_on_grid(rng, *MOS_L_RANGE), 2 * log_int(rng, *PAIR_NF), rng.choice(PATTERNS),
                      rng.randint(*PAIR_DUMMY), log_on_grid(rng, *BUS_H, CENTRED_GRID), log_on_grid(rng, *MOS_PAD_W))


def sample_ring(rng: random.Random) -> RingCellParams:
    width = log_on_grid(rng, W_MIN, W_MAX, CENTRED_GRID)
    return RingCellParams(rng.choice(KINDS), sample_mos_cell(rng), width,
                          log_on_grid(rng, space_min(Polarity.P, width), SPACE_MAX),
                          log_on_grid(rng, space_min(Polarity.N, width), SPACE_MAX))


def sample_tap(rng: random.Random) -> TapParams:
    return TapParams(rng.choice((Polarity.P, Polarity.N)), log_on_grid(rng, *TAP_LEN))


def _finish(name: str, params, sh: Shapes, pins: list[tuple[str, Layer, object, PinDir, PinUse]],
            netlist: str) -> Cell:
    """Lower-left corner to the origin, pins in port order, the boundary."""
    bb = sh.bbox()
    sh = sh.transformed(-bb.x0, -bb.y0)
    out = []
    for n, layer, r, d, u in pins:
        r = r.moved(-bb.x0, -bb.y0)
        add_pin(sh, n, layer, r)
        out.append(Pin(n, layer, r, d, u))
    sh.add(Layer.PRBOUNDARY, sh.bbox())
    return Cell(name, params, out, netlist, sh)


def mim_cell(p: MimParams, name: str = "mim") -> Cell:
    """One MIM capacitor alone: pin TOP on the met4 top plate, BOT on the met3 bottom-plate contact strip."""
    m = draw_mim(p)
    net = "\n".join([f"* {name}: one MIM capacitor (heliq.fuzz.gen)", f".subckt {name} TOP BOT",
                     f"XC TOP BOT {p.model} W={p.w:g} L={p.l:g} m=1", f".ends {name}", ""])
    return _finish(name, p, m.shapes, [("TOP", Layer.MET4, m.top_plate, PinDir.INOUT, PinUse.ANALOG),
                                       ("BOT", Layer.MET3, m.bottom_contact, PinDir.INOUT, PinUse.ANALOG)], net)


def tap_cell(p: TapParams, name: str = "tap") -> Cell:
    """One tap row alone: its met1 is pin VSS (substrate tap) or VDD (n-well tap, whose well it draws)."""
    sh, m1 = draw_tap(p)
    pin, use = ("VSS", PinUse.GROUND) if p.polarity is Polarity.P else ("VDD", PinUse.POWER)
    net = "\n".join([f"* {name}: one tap row, no device (heliq.fuzz.gen)", f".subckt {name} {pin}",
                     f".ends {name}", ""])
    return _finish(name, p, sh, [(pin, Layer.MET1, m1, PinDir.INOUT, use)], net)


@dataclass(frozen=True)
class Primitive:
    params: type  # the params class (rebuilds regression cases from their dicts)
    sample: Callable[[random.Random], object]  # one random params object (may raise: rejected)
    draw: Callable[[object, str], Cell]  # params, cell name -> Cell


REGISTRY: dict[str, Primitive] = {
    "gm_stage": Primitive(GmStageParams, sample_gm_stage, gm_stage),
    "mim": Primitive(MimParams, sample_mim, mim_cell),
    "tap": Primitive(TapParams, sample_tap, tap_cell),
    "mos": Primitive(MosCellParams, sample_mos_cell, mos_cell),
    "pair": Primitive(PairParams, sample_pair, pair_cell),
    "ring": Primitive(RingCellParams, sample_ring, ring_cell),
}


def primitive(name: str) -> Primitive:
    if name not in REGISTRY:
        raise ValueError(f"primitive {name!r}: legal values are {sorted(REGISTRY)}")
    return REGISTRY[name]


@dataclass(frozen=True)
class DrawFailure:
    name: str
    params: dict
    error: str


@dataclass(frozen=True)
class Generated:
    primitive: str
    seed: int
    cells: list[Cell]
    rejected: int  # sampled sets the params class refused at construction
    rejected_why: dict[str, int] = field(default_factory=dict)  # first line of each refusal, counted
    draw_failures: list[DrawFailure] = field(default_factory=list)  # constructed, then raised while drawing

    @property
    def tried(self) -> int:
        return len(self.cells) + len(self.draw_failures)


def reason_text(msg: str) -> str:
    """An error without its values ('l=44.7 um: legal range ...' -> 'l: legal range ...'), to count alike ones."""
    text = re.sub(r"=\S+?( um)?(?=[: ,]|$)", "", msg.splitlines()[0] if msg else msg)
    return re.sub(r"-?\d+(\.\d+)?", "#", text)  # 'coordinate 3.37 is off ...' and '... 13.33 ...' alike


def generate(prim: str, n: int, seed: int) -> Generated:
    """n valid sets of one primitive from a fixed seed, each drawn as a cell named <prim>_<index>."""
    if not isinstance(n, int) or n < 1:
        raise ValueError(f"n={n!r}: must be a whole number >= 1")
    entry = primitive(prim)
    rng = random.Random(f"heliq.fuzz:{prim}:{seed}")  # a str seed is stable across runs and Pythons
    cells, fails, why = [], [], Counter()
    rejected = 0
    for i in range(n):
        for _ in range(MAX_TRIES_PER_SET):
            try:
                p = entry.sample(rng)
                break
            except (ValueError, TypeError) as e:
                rejected += 1
                why[reason_text(str(e)) or type(e).__name__] += 1
        else:
            raise RuntimeError(f"{prim}: {MAX_TRIES_PER_SET} draws in a row refused at construction "
                               f"({why.most_common(1)}): the sampler's ranges no longer fit the params class")
        name = f"{prim}_{i:03d}"
        try:
            cells.append(entry.draw(p, name))
        except Exception as e:  # noqa: BLE001 - any error while drawing a valid set is a fuzz failure
            fails.append(DrawFailure(name, params_to_dict(p), f"{type(e).__name__}: {e}"))
    return Generated(prim, seed, cells, rejected, dict(why), fails)


def gen_sets(primitive_name: str, n: int, seed: int) -> list[Cell]:
    """n random valid sets drawn as cells; raises if a valid set fails to draw."""
    g = generate(primitive_name, n, seed)
    if g.draw_failures:
        f = g.draw_failures[0]
        raise RuntimeError(f"{f.name} failed to draw ({f.error}); params {f.params}")
    return g.cells
