"""Readers for the LEF check (heliq/signoff/lef.py): a written LEF, and the kit's LEF/DEF layer map.

Both read files back as text, never the generator's objects. A statement this reader does not know, a block not
closed, a number off the 1 nm grid or a second macro raises LefError: a LEF that is not read in full is never
judged (a check that cannot read its input fails). Lengths are whole nanometres (int), as the GDS stores them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

NM_PER_UM = 1000  # the LEF's and the GDS's lengths are compared in whole nanometres
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

Box = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm, x0 < x1 and y0 < y1


class LefError(ValueError):
    """A LEF, or the kit's layer map, that this reader cannot read in full: nothing is judged from it."""


@dataclass(frozen=True)
class LefPin:
    name: str
    direction: str | None  # DIRECTION as written; None when the pin has none
    use: str | None  # USE as written; None when the pin has none
    shapes: tuple[tuple[str, Box], ...]  # (LEF layer name, RECT) of every PORT, in the file's order


@dataclass(frozen=True)
class LefMacro:
    name: str
    foreign: str  # FOREIGN's cell name (its offset must be 0 0)
    size: tuple[int, int]  # SIZE w BY h, nm
    pins: tuple[LefPin, ...]
    obs_layers: tuple[str, ...]  # layers of the OBS section (read, not judged)

    def pin(self, name: str) -> LefPin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(name)


def nm(tok: str, where: str) -> int:
    """A LEF length in um as whole nm; anything else (not a number, off the 1 nm grid) raises."""
    try:
        v = float(tok) * NM_PER_UM
    except ValueError:
        raise LefError(f"{where}: {tok!r} is not a number") from None
    if not abs(v - round(v)) < 1e-6:
        raise LefError(f"{where}: {tok} um is not on the 1 nm grid")
    return int(round(v))


class _Tokens:
    """The LEF's words in order with their line numbers; '#' starts a comment to the line's end."""

    def __init__(self, text: str):
        self.toks: list[tuple[str, int]] = []
        for i, ln in enumerate(text.splitlines(), 1):
            for t in re.sub(r"#.*", "", ln).replace(";", " ; ").split():
                self.toks.append((t, i))
        self.i = 0

    def next(self, what: str) -> tuple[str, int]:
        if self.i >= len(self.toks):
            raise LefError(f"the LEF ends inside {what}: truncated")
        self.i += 1
        return self.toks[self.i - 1]

    def statement(self, what: str, n: int) -> list[str]:
        """The next n words, then ';' (a statement of another length raises)."""
        args = []
        while True:
            t, line = self.next(what)
            if t == ";":
                break
            args.append(t)
        if len(args) != n:
            raise LefError(f"line {line}: {what} takes {n} value(s), it has {args}")
        return args

    def end(self, name: str, what: str) -> None:
        t, line = self.next(what)
        if t != name:
            raise LefError(f"line {line}: {what} closed by 'END {t}', expected 'END {name}'")


def _geometry(tk: _Tokens, what: str) -> list[tuple[str, Box]]:
    """LAYER / RECT statements up to END (of a PORT or the OBS): (layer, box) in order."""
    out: list[tuple[str, Box]] = []
    layer = None
    while True:
        t, line = tk.next(what)
        if t == "END":
            return out
        if t == "LAYER":
            (layer,) = tk.statement(f"LAYER in {what}", 1)
        elif t == "RECT":
            if layer is None:
                raise LefError(f"line {line}: RECT in {what} before any LAYER")
            x0, y0, x1, y1 = (nm(v, f"line {line} RECT") for v in tk.statement(f"RECT in {what}", 4))
            box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if box[0] == box[2] or box[1] == box[3]:
                raise LefError(f"line {line}: RECT in {what} has no area")
            out.append((layer, box))
        else:
            raise LefError(f"line {line}: {t!r} in {what} is not read by this check (LAYER and RECT are)")


def _pin(tk: _Tokens, name: str) -> LefPin:
    what = f"PIN {name}"
    direction = use = None
    shapes: list[tuple[str, Box]] = []
    while True:
        t, line = tk.next(what)
        if t == "END":
            tk.end(name, what)
            return LefPin(name, direction, use, tuple(shapes))
        if t == "DIRECTION":
            (direction,) = tk.statement(f"DIRECTION of {what}", 1)
            if direction not in DIRECTIONS:
                raise LefError(f"line {line}: DIRECTION {direction} of {what}: LEF's are {DIRECTIONS}")
        elif t == "USE":
            (use,) = tk.statement(f"USE of {what}", 1)
            if use not in USES:
                raise LefError(f"line {line}: USE {use} of {what}: read are {USES}")
        elif t == "PORT":
            shapes += _geometry(tk, f"a PORT of {what}")
        else:
            raise LefError(f"line {line}: {t!r} in {what} is not read by this check (DIRECTION, USE, PORT are)")


def _macro(tk: _Tokens, name: str) -> LefMacro:
    what = f"MACRO {name}"
    foreign = size = None
    pins: list[LefPin] = []
    obs: list[str] = []
    while True:
        t, line = tk.next(what)
        if t == "END":
            tk.end(name, what)
            break
        if t in ("CLASS", "SYMMETRY"):
            while tk.next(what)[0] != ";":
                pass
        elif t == "ORIGIN":
            if [nm(v, f"line {line} ORIGIN") for v in tk.statement(f"ORIGIN of {what}", 2)] != [0, 0]:
                raise LefError(f"line {line}: ORIGIN other than 0 0 is not read by this check")
        elif t == "FOREIGN":
            f = tk.statement(f"FOREIGN of {what}", 3)
            if [nm(v, f"line {line} FOREIGN") for v in f[1:]] != [0, 0]:
                raise LefError(f"line {line}: a FOREIGN offset other than 0 0 is not read by this check")
            foreign = f[0]
        elif t == "SIZE":
            w, by, h = tk.statement(f"SIZE of {what}", 3)
            if by != "BY":
                raise LefError(f"line {line}: SIZE of {what} is not 'SIZE w BY h'")
            size = (nm(w, f"line {line} SIZE"), nm(h, f"line {line} SIZE"))
        elif t == "PIN":
            (pname, _) = tk.next(what)
            if any(p.name == pname for p in pins):
                raise LefError(f"line {line}: PIN {pname} of {what} is written twice")
            pins.append(_pin(tk, pname))
        elif t == "OBS":
            obs += [layer for layer, _ in _geometry(tk, f"the OBS of {what}")]
        else:
            raise LefError(f"line {line}: {t!r} in {what} is not read by this check")
    if foreign is None or size is None:
        raise LefError(f"{what} has no {'FOREIGN' if foreign is None else 'SIZE'}")
    return LefMacro(name, foreign, size, tuple(pins), tuple(dict.fromkeys(obs)))


def read_lef(text: str) -> LefMacro:
    """The one MACRO of a LEF file's text, read in full (the file must end with END LIBRARY)."""
    tk = _Tokens(text)
    macros: list[LefMacro] = []
    while tk.i < len(tk.toks):
        t, line = tk.next("the LEF")
        if t in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            tk.statement(t, 1)
        elif t == "MACRO":
            macros.append(_macro(tk, tk.next("MACRO")[0]))
        elif t == "END":
            tk.end("LIBRARY", "the LEF")
            if tk.i != len(tk.toks):
                raise LefError(f"words after END LIBRARY (line {tk.toks[tk.i][1]})")
            if len(macros) != 1:
                raise LefError(f"the LEF holds {len(macros)} macros; this check reads one")
            return macros[0]
        else:
            raise LefError(f"line {line}: {t!r} is not read by this check")
    raise LefError("the LEF has no END LIBRARY: truncated")


@dataclass(frozen=True)
class LayerMap:
    """The GDS (layer, datatype) of each LEF routing layer, from the kit's LEF/DEF layer map."""

    drawing: dict[str, tuple[int, int]]  # the layer's 'NET' line
    pin: dict[str, tuple[int, int]]  # its pin purpose: the 'PIN' line that is neither NET nor VIA
    label: dict[str, tuple[int, int]]  # its 'NAME <layer>/LABEL' line
    boundary: tuple[int, int]  # 'DIEAREA'

    @property
    def layers(self) -> tuple[str, ...]:
        """The layers with drawing, pin and label purposes: the ones a pin may sit on."""
        return tuple(sorted(set(self.drawing) & set(self.pin) & set(self.label)))


def read_layer_map(path: Path) -> LayerMap:
    """The kit's LEF/DEF layer map (kit_file('klayout_map')): 'name purposes layer datatype' per line. A line of
    another shape, or a layer with two candidates for one purpose, raises."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no layer map {path}")
    found: dict[str, dict[str, set]] = {"drawing": {}, "pin": {}, "label": {}}
    boundary = set()
    for i, ln in enumerate(path.read_text().splitlines(), 1):
        t = ln.split()
        if not t:
            continue
        if len(t) != 4 or not (t[2].isdigit() and t[3].isdigit()):
            raise LefError(f"{path.name} line {i}: {ln.strip()!r} is not 'name purposes layer datatype'")
        name, purposes, gds = t[0], set(t[1].split(",")), (int(t[2]), int(t[3]))
        if name == "DIEAREA":
            boundary.add(gds)
        elif name == "NAME":
            for p in purposes:
                if p.endswith("/LABEL"):
                    found["label"].setdefault(p.removesuffix("/LABEL"), set()).add(gds)
        elif "NET" in purposes:
            found["drawing"].setdefault(name, set()).add(gds)
        elif "PIN" in purposes and "VIA" not in purposes:
            found["pin"].setdefault(name, set()).add(gds)
    if len(boundary) != 1:
        raise LefError(f"{path.name}: {len(boundary)} DIEAREA lines, one expected")
    out = {}
    for purpose, by_layer in found.items():
        for layer, gds in by_layer.items():
            if len(gds) != 1:
                raise LefError(f"{path.name}: layer {layer} has {len(gds)} {purpose} purposes: {sorted(gds)}")
        out[purpose] = {layer: next(iter(gds)) for layer, gds in by_layer.items()}
    return LayerMap(out["drawing"], out["pin"], out["label"], next(iter(boundary)))
