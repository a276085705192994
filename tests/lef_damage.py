"""Damaged copies of a written LEF, text in and text out, each one fault a LEF check must catch.

Each function changes exactly what its name says, in the lines the LEF writer writes ("  PIN <name>" ... "  END
<name>", "RECT x0 y0 x1 y1 ;", "SIZE w BY h ;"), and raises when it cannot find them: a damage that did not happen
is never a case. Lengths are whole nanometres, written back with 3 decimals as the writer writes them.
"""
from __future__ import annotations

import re

RECT = re.compile(r"^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;)$")
SIDES = ("left", "bottom", "right", "top")  # the RECT field each side moves: x0, y0, x1, y1


def um(v: int) -> str:
    """A length in nm as the LEF writer writes it: um with 3 decimals."""
    return f"{v / 1000:.3f}"


def _pin_span(lines: list[str], name: str) -> tuple[int, int]:
    """Indices of a pin's first line ('  PIN name') and its last ('  END name')."""
    try:
        i = lines.index(f"  PIN {name}")
        return i, lines.index(f"  END {name}", i)
    except ValueError:
        raise ValueError(f"no PIN {name} in the LEF") from None


def _rects(lines: list[str], name: str) -> list[int]:
    i, j = _pin_span(lines, name)
    out = [k for k in range(i, j) if RECT.match(lines[k])]
    if not out:
        raise ValueError(f"PIN {name} has no RECT line")
    return out


def _box(line: str) -> list[int]:
    m = RECT.match(line)
    return [round(float(v) * 1000) for v in m.groups()[1:5]]


def _with_box(line: str, b: list[int]) -> str:
    m = RECT.match(line)
    return f"{m.group(1)}{' '.join(um(v) for v in b)}{m.group(6)}"


def pin_boxes(text: str, name: str) -> list[list[int]]:
    lines = text.split("\n")
    return [_box(lines[k]) for k in _rects(lines, name)]


def swap_shapes(text: str, a: str, b: str) -> str:
    """Pin a gets pin b's RECTs and b gets a's (each pin must have as many RECTs as the other)."""
    lines = text.split("\n")
    ra, rb = _rects(lines, a), _rects(lines, b)
    if len(ra) != len(rb):
        raise ValueError(f"PIN {a} has {len(ra)} RECTs, PIN {b} {len(rb)}")
    old = list(lines)
    for i, j in zip(ra, rb):
        lines[i], lines[j] = old[j], old[i]
    return "\n".join(lines)


def move_pin(text: str, name: str, dx: int, dy: int) -> str:
    """Every RECT of the pin moved by (dx, dy) nm."""
    lines = text.split("\n")
    for k in _rects(lines, name):
        x0, y0, x1, y1 = _box(lines[k])
        lines[k] = _with_box(lines[k], [x0 + dx, y0 + dy, x1 + dx, y1 + dy])
    return "\n".join(lines)


def move_edge(text: str, name: str, side: str, d: int) -> str:
    """One edge of each RECT of the pin moved outward by d nm (inward when d < 0)."""
    lines = text.split("\n")
    i = SIDES.index(side)
    for k in _rects(lines, name):
        b = _box(lines[k])
        b[i] += -d if side in ("left", "bottom") else d
        lines[k] = _with_box(lines[k], b)
    return "\n".join(lines)


def set_size(text: str, dw: int, dh: int) -> str:
    """SIZE w BY h grown by (dw, dh) nm."""
    m = re.search(r"^(  SIZE )(\S+) BY (\S+) ;$", text, re.M)
    if m is None:
        raise ValueError("no SIZE line")
    w, h = (round(float(v) * 1000) for v in m.groups()[1:])
    return text[:m.start()] + f"  SIZE {um(w + dw)} BY {um(h + dh)} ;" + text[m.end():]


def set_kind(text: str, name: str, direction: str | None = None, use: str | None = None) -> str:
    """The pin's DIRECTION and/or USE line rewritten."""
    lines = text.split("\n")
    i, j = _pin_span(lines, name)
    for key, value in (("DIRECTION", direction), ("USE", use)):
        if value is None:
            continue
        k = next((k for k in range(i, j) if lines[k].strip().startswith(key + " ")), None)
        if k is None:
            raise ValueError(f"PIN {name} has no {key} line")
        lines[k] = f"    {key} {value} ;"
    return "\n".join(lines)


def set_layer(text: str, name: str, layer: str) -> str:
    """Every LAYER line of the pin's PORTs names `layer`."""
    lines = text.split("\n")
    i, j = _pin_span(lines, name)
    ks = [k for k in range(i, j) if lines[k].strip().startswith("LAYER ")]
    if not ks:
        raise ValueError(f"PIN {name} has no LAYER line")
    for k in ks:
        lines[k] = f"      LAYER {layer} ;"
    return "\n".join(lines)


def drop_pin(text: str, name: str) -> str:
    lines = text.split("\n")
    i, j = _pin_span(lines, name)
    return "\n".join(lines[:i] + lines[j + 1:])


def rename_pin(text: str, old: str, new: str) -> str:
    lines = text.split("\n")
    i, j = _pin_span(lines, old)
    lines[i], lines[j] = f"  PIN {new}", f"  END {new}"
    return "\n".join(lines)


def rename_macro(text: str, new: str) -> str:
    """MACRO, its END and FOREIGN renamed together (a LEF of another cell's name)."""
    return rename_foreign(rename_macro_only(text, new), new)


def rename_macro_only(text: str, new: str) -> str:
    """MACRO and its END renamed, FOREIGN kept (the macro's name alone wrong)."""
    m = re.search(r"^MACRO (\S+)$", text, re.M)
    if m is None:
        raise ValueError("no MACRO line")
    out = re.sub(rf"^MACRO {m.group(1)}$", f"MACRO {new}", text, flags=re.M)
    return re.sub(rf"^END {m.group(1)}$", f"END {new}", out, flags=re.M)


def rename_foreign(text: str, new: str) -> str:
    """FOREIGN's cell renamed, MACRO kept (shared/cases/c-lef-terms: gm_stage_foreign_renamed.lef)."""
    out, n = re.subn(r"^(  FOREIGN )\S+( 0 0 ;)$", rf"\g<1>{new}\g<2>", text, flags=re.M)
    if n != 1:
        raise ValueError(f"{n} FOREIGN lines, one expected")
    return out


def drop_rects(text: str, name: str) -> str:
    """The pin's LAYER and RECT lines removed: its PORT kept, holding no shape."""
    lines = text.split("\n")
    i, j = _pin_span(lines, name)
    gone = [k for k in range(i, j) if RECT.match(lines[k]) or lines[k].strip().startswith("LAYER ")]
    if not gone:
        raise ValueError(f"PIN {name} has no LAYER or RECT line")
    return "\n".join(ln for k, ln in enumerate(lines) if k not in gone)
