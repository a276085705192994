"""Damaged copies of the scripts and kit files a sign-off tool runs: one line that stops the run part-way,
put after (or before) the first line that matches an anchor, and a kit folder whose files are the real kit's
(symbolic links) except one. Every damaged copy says in its first line that it is a deliberate test bug."""
from __future__ import annotations

import re
from pathlib import Path

from heliq.tech import KIT_FILES, kit_file, kit_name, pdk_root

# the comment mark of each kind of file that is damaged here
COMMENT = {".tcl": "#", ".magicrc": "#", ".py": "#", ".drc": "#", ".spice": "*"}


def stop_at(text: str, anchor: str, stop: str, before: bool = False, last: bool = False) -> str:
    """`text` with the line `stop` just after the first (or `last`) line matching the regex `anchor` (or just
    before it). No line matching raises: the damage never silently lands elsewhere."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if re.search(anchor, ln)]
    if not hits:
        raise ValueError(f"no line matches {anchor!r}: the damage has no place in this file")
    i = hits[-1] if last else hits[0]
    lines.insert(i if before else i + 1, stop + "\n")
    return "".join(lines)


def damaged_text(src: Path, anchor: str, stop: str, **kw) -> str:
    """The text of `src` stopped by `stop` at `anchor` (stop_at), with a comment line naming it a deliberate
    test bug: the first line, or the second in a SPICE deck (ngspice reads the first as the title)."""
    src = Path(src)
    mark = COMMENT[src.suffix]
    head = f"{mark} Deliberate test bug (garbled input): {src.name} stops at the line '{stop}'\n"
    text = stop_at(src.read_text(), anchor, stop, **kw)
    if src.suffix == ".spice":
        title, rest = text.split("\n", 1)
        return f"{title}\n{head}{rest}"
    return head + text


def damaged_copy(src: Path, dest_dir: Path, anchor: str, stop: str, **kw) -> Path:
    """damaged_text of `src`, written under the same name in `dest_dir` (a new folder), beside links to the other
    files of its folder (a flow script imports its neighbours)."""
    src, dest_dir = Path(src), Path(dest_dir)
    dest_dir.mkdir(parents=True)
    for e in src.parent.iterdir():
        if e.name != src.name:
            (dest_dir / e.name).symlink_to(e)
    out = dest_dir / src.name
    out.write_text(damaged_text(src, anchor, stop, **kw))
    return out


def kit_with(dest: Path, key: str, text: str) -> Path:
    """A kit folder (give it as PDK_ROOT) holding the real kit's files by symbolic links, except the file of
    KIT_FILES[key], which holds `text`. Returns the folder."""
    src = pdk_root() / kit_name()
    parts = KIT_FILES[key]
    dest = Path(dest)
    d, s = dest / kit_name(), src
    d.mkdir(parents=True)
    for i, part in enumerate(parts):
        for e in s.iterdir():
            if e.name != part:
                (d / e.name).symlink_to(e)
        if i == len(parts) - 1:
            (d / part).write_text(text)
        else:
            d, s = d / part, s / part
            d.mkdir()
    assert kit_file(key, {"PDK_ROOT": str(dest), "PDK": kit_name()}).read_text() == text
    return dest
