"""What README.md and the help text may say: held against what `make` and `make test` build.

The truth comes from the project's own command line, never from the prose:
- the laid-out cells are the Makefile's CELLS (the same as `python -m heliq`'s CELLS): `make` writes each one's
  netlist, GDS, LEF and picture and runs every sign-off step on it;
- every other block (BLOCKS: the biquad, its netlist-level `Circuit`s, the cascade) has no GDS, no LEF and no
  DRC, LVS or extraction from `make`; UNMET.md lists its layout as not built.

Checks (tests/test_claims.py runs them on README.md, spec/README.md, UNMET.md, the `make help` listing and the
prose of `python -m heliq --help`; the commands and paths on every committed markdown file), one sentence at a time:
- a sentence that names a block that is not laid out and a layout term (GDS, LEF, layout, DRC, LVS, PEX,
  extraction, sign-off) must say that it is not (not, no, none, never, without, until, nor); a sentence that
  names no block but starts with a pronoun (It, Its, They, Their, This) speaks of the blocks of the sentence before;
- a sentence with a layout term and "every / each / all cell(s), block(s), view(s), sign-off(s), layout(s)" must
  say which cells: "laid-out" or a laid-out cell by name;
- every `make <target>` written in backticks or in a code block is a target that `make help` lists, and every
  `python -m heliq ...` parses on the CLI (placeholders: <cell> each laid-out cell, <step> each sign-off step);
- every path written in backticks exists among the files git keeps (<cell> expanded over the laid-out cells,
  <primitive> over the fuzzed primitives); a path under build/ is generated and not checked; a placeholder
  this module does not know fails;
- README.md's first section names each laid-out cell with a layout term in a sentence that does not deny it, and
  says that the biquad has no layout while it is not a laid-out cell (status_errors).
Quoted titles ("...") are left out of the block and term search (the paper's title names Q-enhancement circuits).
The checks are word searches. Not caught: a sentence that claims a layout by other words (a synonym this module
does not list), and a sentence that claims one and denies something else ("the biquad is laid out, not the
cascade": a negation anywhere in the sentence counts); tests/test_claims.py pins what is caught.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

# blocks that `make` may or may not lay out, as prose names them; every netlist-level Circuit of heliq/cells
# must match one of these (tests/test_claims.py)
BLOCKS: dict[str, str] = {
    "biquad": r"\bbiquads?\b|\bthe (?:whole )?filter\b",
    "rm_stage": r"\brm_stage\b|\bRm[- ]stages?\b",
    "gm35": r"\bgm35\b|\bGm3/Gm5 (?:block|pairs?|amplifiers?)\b",
    "bias": r"`bias`|\bbias (?:cell|block|circuit)s?\b",
    "qamp": r"\bqamp(?:_\w+)?\b|\bQ-enhancement (?:amplifiers?|circuits?)\b",
    "cascade": r"\bcascades?\b",
}
LAYOUT = re.compile(r"\b(?:GDS(?:II)?|LEF|layouts?|laid[- ]out|DRC|LVS|PEX|extract(?:ion|ed|s)?|"
                    r"sign(?:ed|s)?[- ]off|sign-off)\b", re.I)
NEGATION = re.compile(r"\b(?:not|no|none|never|without|until|nor|neither)\b|n't\b", re.I)
PRONOUN = re.compile(r"^\W*(?:it|its|they|their|this|these|both)\b", re.I)
QUANTIFIED = re.compile(r"\b(?:every|each|all)\s+(?:the\s+)?(?:cells?|blocks?|views?|sign-offs?|layouts?)\b"
                        r"(?!\s+primitives?\b)", re.I)
QUOTED = re.compile(r"\"[^\"]*\"|“[^”]*”")


@dataclass(frozen=True)
class Sentence:
    source: str  # the text it came from, e.g. "README.md:3" or "make help"
    text: str


def sentences(text: str, source: str, per_line: bool = False) -> list[Sentence]:
    """A text cut into sentences. per_line (the `make help` listing): each line is one. Else markdown: each table
    row, heading, list item and code-block line on its own, paragraphs cut after '.', '!' or '?' (not 'e.g.',
    'i.e.') before a letter, a backtick or a bracket."""
    if per_line:
        return [Sentence(f"{source}:{n}", ln.strip()) for n, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    out: list[Sentence] = []
    para: list[str] = []
    start = 0
    in_code = False

    def flush():
        if para:
            joined = " ".join(s.strip() for s in para)
            for s in re.split(r"(?<!\be\.g\.)(?<!\bi\.e\.)(?<=[.!?])\s+(?=[A-Za-z`(*])", joined):
                if s.strip():
                    out.append(Sentence(f"{source}:{start}", s.strip()))
            para.clear()

    for n, ln in enumerate(text.splitlines(), 1):
        if ln.strip().startswith("```"):
            flush()
            in_code = not in_code
            continue
        if in_code or ln.lstrip().startswith(("|", "#")) or not ln.strip():
            flush()
            if ln.strip():
                out.append(Sentence(f"{source}:{n}", ln.strip()))
            continue
        if re.match(r"\s*(?:[-*+]|\d+\.)\s", ln):
            flush()
        if not para:
            start = n
        para.append(ln)
    flush()
    return out


def blocks_named(text: str) -> set[str]:
    t = QUOTED.sub("", text)
    return {b for b, rx in BLOCKS.items() if re.search(rx, t, re.I)}


def layout_errors(sents: list[Sentence], laid_out: tuple[str, ...]) -> list[str]:
    """Sentences that give a block that is not laid out a layout, or every cell one without naming which; and,
    once `make` lays a block out, a sentence that names it alone and denies it a layout (a stale 'not laid out')."""
    errs = []
    prev: set[str] = set()
    prev_source = ""
    for s in sents:  # the sentences of one paragraph share their source (its first line)
        t = QUOTED.sub("", s.text)
        said = blocks_named(t)
        named = said - set(laid_out)
        if not said and PRONOUN.match(t) and prev_source == s.source:
            named = prev - set(laid_out)
        if LAYOUT.search(t):
            if named and not NEGATION.search(t):
                errs.append(f"{s.source}: gives {', '.join(sorted(named))} a layout view or sign-off that `make` "
                            f"does not build (laid-out cells: {', '.join(laid_out)}): {s.text!r}")
            done = said & set(laid_out)
            if done and not named and NEGATION.search(t) and not any(
                    re.search(rf"\b{re.escape(c)}\b", t) for c in set(laid_out) - set(BLOCKS)):
                errs.append(f"{s.source}: denies {', '.join(sorted(done))} a layout, but `make` lays it out "
                            f"(laid-out cells: {', '.join(laid_out)}): {s.text!r}")
            q = QUANTIFIED.search(t)
            if q and not (re.search(r"\blaid[- ]out\b", t, re.I)
                          or any(re.search(rf"\b{re.escape(c)}\b", t) for c in laid_out)):
                errs.append(f"{s.source}: '{q.group(0)}' with a layout term but no word of which cells "
                            f"(laid-out, or {', '.join(laid_out)}): {s.text!r}")
        prev, prev_source = (said or (prev if prev_source == s.source else set())), s.source
    return errs


def code_spans(text: str) -> list[str]:
    """Backticked spans and the lines of fenced code blocks (with any '# comment' cut)."""
    spans = re.findall(r"`([^`\n]+)`", re.sub(r"```.*?```", "", text, flags=re.S))
    for block in re.findall(r"```[^\n]*\n(.*?)```", text, flags=re.S):
        spans += [ln.split("#")[0].strip() for ln in block.splitlines() if ln.split("#")[0].strip()]
    return spans


def make_commands(spans: list[str]) -> list[str]:
    """Every target of each `make ...` span ('make a b' makes a and b; 'all' when none is named); VAR=value
    words are left out, any other word is a target (an option such as -j2 is none and fails)."""
    out = []
    for sp in spans:
        w = sp.split()
        if not w or w[0] != "make":
            continue
        out += [x for x in w[1:] if not re.fullmatch(r"[A-Z_]+=\S*", x)] or ["all"]
    return out


PLACEHOLDERS_CLI = {"N": ["100"], "S": ["1"], "prim,...": ["mim"]}


def cli_commands(spans: list[str], cells: tuple[str, ...], steps: tuple[str, ...]) -> list[tuple[str, list[str]]]:
    """Each `python -m heliq ...` span as argument lists: <cell> and <step> expanded, [optional] parts kept with
    their bracket removed, N / S / prim,... given a sample value. An unknown <placeholder> is kept as written (and
    then fails to parse)."""
    out = []
    for sp in spans:
        m = re.search(r"python3? -m heliq(?![.\w])(.*)$", sp)
        if not m:
            continue
        words = m.group(1).replace("[", " ").replace("]", " ").split()
        variants: list[list[str]] = [[]]
        for w in words:
            alts = (list(cells) if w == "<cell>" else list(steps) if w == "<step>"
                    else PLACEHOLDERS_CLI.get(w, [w]))
            variants = [v + [a] for v in variants for a in alts]
        out += [(sp, v) for v in variants]
    return out


PATH = re.compile(r"^(?:[\w.<>-]+/)+[\w.<>*-]*$|^[\w-]+\.(?:md|toml|txt|py|json|spice|lef|png|npz)$")


def path_errors(spans: list[str], files: set[str], cells: tuple[str, ...], primitives: tuple[str, ...],
                source: str) -> list[str]:
    """Backticked paths that no kept file is or lies under (<cell> / <primitive> expanded; build/ not checked).
    A path whose first part is no top-level file or folder of the project is read relative to a folder (as a
    table row names `tuning.md` under `views/biquad/`): some kept path must end with it. A path inside the kit
    (as a copied case's README names the kit's DRC deck) passes when it is one of the kit files the flows read
    (tech.KIT_FILES), which the kit check requires; any other path inside the kit fails."""
    from .tech import KIT_FILES

    kit = {"/".join(parts) for parts in KIT_FILES.values()}
    dirs = {"/".join(f.split("/")[:k]) + "/" for f in files for k in range(1, f.count("/") + 1)}
    top = {f.split("/")[0] for f in files}  # the top-level files and folders
    errs = []
    for sp in spans:
        if " " in sp or not PATH.match(sp) or sp.startswith(("build/", ".venv/")) or sp.startswith("$"):
            continue
        variants = [sp]
        for ph, vals in (("<cell>", cells), ("<primitive>", primitives)):
            variants = [v.replace(ph, x) for v in variants for x in vals] if ph in sp else variants
        for v in variants:
            if v in kit:
                continue
            if re.search(r"<[^>]*>", v):
                errs.append(f"{source}: path {sp!r} has a placeholder that cannot be checked")
                continue
            anchored = v.split("/")[0] in top
            rx = re.compile(("^" if anchored else "(?:^|/)") + re.escape(v).replace(r"\*", "[^/]*")
                            + ("" if v.endswith("/") else "$"))
            if not any(rx.search(f) for f in files | dirs):
                errs.append(f"{source}: path {v!r} is not a file the project keeps")
    return errs


def makefile_cells(makefile_text: str) -> tuple[str, ...]:
    """The Makefile's CELLS (the laid-out cells); a Makefile without exactly one CELLS := line raises."""
    m = re.findall(r"^CELLS\s*:?=\s*(.*)$", makefile_text, flags=re.M)
    cells = tuple(c for line in m for c in line.split())
    if len(m) != 1 or not cells:
        raise ValueError(f"the Makefile must set CELLS once to the laid-out cells; found {m}")
    return cells


def help_targets(help_text: str) -> set[str]:
    """The targets `make help` lists (first word of each line)."""
    return {m.group(1) for ln in help_text.splitlines() if (m := re.match(r"([a-z][\w-]*)\s{2,}\S", ln))}


def status_errors(readme: str, laid_out: tuple[str, ...], product: str = "biquad") -> list[str]:
    """README's first section says which blocks are laid out, as `make` builds them: each laid-out cell is named
    with a layout term in a sentence that does not deny it; the product (the biquad), when it is not laid out,
    is named with a layout term in a sentence that says so, and when it is, in one that does not deny it."""
    intro = readme.split("\n## ", 1)[0]
    sents = [QUOTED.sub("", s.text) for s in sentences(intro, "README.md")]
    errs = []
    for c in laid_out:
        if not any(re.search(rf"\b{re.escape(c)}\b", s) and LAYOUT.search(s) and not NEGATION.search(s)
                   for s in sents):
            errs.append(f"README.md's first section does not say that {c} is laid out and signed off by `make`")
    if product not in laid_out:
        if not any(product in blocks_named(s) and LAYOUT.search(s) and NEGATION.search(s) for s in sents):
            errs.append(f"README.md's first section does not say that the {product} has no layout "
                        f"(it is not among the laid-out cells: {', '.join(laid_out)})")
    return errs
