"""README.md and the help text say only what `make` and `make test` build (heliq/claims.py, issue 38).

The truth is the project's own command line: the laid-out cells are the Makefile's CELLS (equal to the CLI's),
every other block is a netlist with no layout. The landed texts must pass; the texts before issue 38
(tests/cases/claims/*_before_38.*) and crafted sentences, each past the rule on one side, must fail; their
controls, on the other side, must pass."""
import ast
import subprocess

import pytest

from heliq import ROOT
from heliq import claims as C
from heliq.__main__ import CELLS, STEPS, help_prose, parse
from heliq.checklist import kept_files
from heliq.fuzz.gen import REGISTRY

CASES = ROOT / "tests" / "cases" / "claims"
README = (ROOT / "README.md").read_text()
LAID_OUT = C.makefile_cells((ROOT / "Makefile").read_text())
PRIMS = tuple(REGISTRY)


@pytest.fixture(scope="module")
def make_help() -> str:
    r = subprocess.run(["make", "-s", "help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return r.stdout


DOCS = ("README.md", "spec/README.md", "UNMET.md")  # the hand-written docs that speak of blocks


def texts(make_help: str) -> dict[str, list[C.Sentence]]:
    """The sentences of the hand-written docs, of `make help` (one per line) and of the CLI's help prose."""
    return {**{d: C.sentences((ROOT / d).read_text(), d) for d in DOCS},
            "make help": C.sentences(make_help, "make help", True),
            "python -m heliq --help": C.sentences(help_prose(), "python -m heliq --help")}


def committed_docs() -> list[str]:
    """Every committed markdown file but the texts before issue 38 that the tests below must see fail."""
    return sorted(f for f in kept_files() if f.endswith(".md") and not f.startswith("tests/cases/claims/"))


# -- the truth: one list of laid-out cells, every other block a netlist --

def test_makefile_and_cli_name_the_same_laid_out_cells():
    assert LAID_OUT == tuple(CELLS)


@pytest.mark.parametrize("cell", LAID_OUT)
def test_each_laid_out_cell_has_its_committed_views(cell):
    files = kept_files()
    for f in (f"views/{cell}/{cell}.spice", f"views/{cell}/{cell}.lef", f"views/{cell}/signoff.md"):
        assert f in files, f


def _cell_functions() -> dict[str, str]:
    """Each public function of heliq/cells/*.py with the name of its return annotation."""
    out = {}
    for f in sorted((ROOT / "heliq" / "cells").glob("*.py")):
        for n in ast.parse(f.read_text()).body:
            if isinstance(n, ast.FunctionDef) and not n.name.startswith("_") and n.returns is not None:
                out[n.name] = ast.unparse(n.returns)
    return out


def test_every_netlist_only_block_is_one_the_check_knows():
    """A new Circuit in heliq/cells (a block with no layout) is covered by BLOCKS, so a claim of its layout fails."""
    circuits = [n for n, r in _cell_functions().items() if r == "Circuit"]
    assert {"biquad", "bias", "rm_stage", "gm35", "qamp_dpt"} <= set(circuits)
    for name in circuits:
        assert name not in LAID_OUT
        assert C.blocks_named(f"`{name}`"), f"heliq/cells: {name} returns a Circuit and no BLOCKS entry names it"


def test_make_help_states_the_makefiles_cells(make_help):
    assert f"laid-out cells that views, png, the sign-off steps and report act on: {' '.join(LAID_OUT)}." in make_help


# -- the landed texts --

def test_landed_texts_claim_no_layout_that_make_does_not_build(make_help):
    for name, sents in texts(make_help).items():
        assert len(sents) >= 10, name
        assert C.layout_errors(sents, LAID_OUT) == [], name


def test_readme_first_section_states_what_is_laid_out():
    assert C.status_errors(README, LAID_OUT) == []


def test_unmet_lists_the_biquads_layout_while_make_does_not_lay_it_out():
    """The command line and UNMET.md agree: the biquad is not a laid-out cell, and its layout, sign-off and LEF
    are 'not built' rows (tests/test_checklist.py holds those rows to the checklist both ways)."""
    from heliq.checklist import unmet_rows

    assert "biquad" not in LAID_OUT
    not_built = {i for r in unmet_rows() if r["kind"] == "not built" for i in r["ids"]}
    assert {"layout.biquad", "signoff.biquad_drc_lvs", "signoff.biquad_pex", "view.lef"} <= not_built


def _spans(make_help: str) -> list[str]:
    return [s for d in committed_docs() for s in C.code_spans((ROOT / d).read_text())] + \
        C.code_spans(help_prose()) + C.code_spans(make_help)


def test_every_make_target_written_is_one_make_help_lists(make_help):
    """In every committed markdown file and the help text."""
    targets = C.help_targets(make_help)
    assert {"all", "test", "views", "lvs", "biquad", "fuzz"} <= targets
    written = C.make_commands(_spans(make_help))
    assert {"all", "test", "biquad", "qtuning", "report", "fuzz"} <= set(written)
    assert [t for t in written if t not in targets] == []


def test_every_cli_command_written_parses(make_help):
    """In every committed markdown file and the help text."""
    cmds = C.cli_commands(_spans(make_help), LAID_OUT, STEPS)
    assert len(cmds) >= 20
    for span, argv in cmds:
        if "--help" in argv:  # prints the help and exits 0
            with pytest.raises(SystemExit) as e:
                parse(argv)
            assert e.value.code == 0, span
        else:
            parse(argv)  # SystemExit (exit 2) fails the test, naming the span


def test_every_path_written_in_a_committed_doc_exists():
    files = kept_files()
    docs = committed_docs()
    assert {"README.md", "UNMET.md", "spec/README.md", "views/biquad/q_tuning.md"} <= set(docs)
    for d in docs:
        assert C.path_errors(C.code_spans((ROOT / d).read_text()), files, LAID_OUT, PRIMS, d) == []


# -- the command line refuses a block with no layout, plainly --

@pytest.mark.parametrize("step", ["views", "png", *STEPS, "report"])
@pytest.mark.parametrize("block", [n for n, r in _cell_functions().items() if r == "Circuit"])
def test_cli_layout_step_on_a_netlist_block_exits_2_saying_it_has_no_layout(step, block, capsys):
    with pytest.raises(SystemExit) as e:
        parse([step, block])
    assert e.value.code == 2
    err = capsys.readouterr().err
    assert f"{block!r} has no layout" in err and "UNMET.md" in err and LAID_OUT[0] in err


def test_cli_layout_step_needs_a_cell_and_a_flow_takes_none(capsys):
    for argv in (["views"], ["lvs"], ["dr", LAID_OUT[0]], ["biquad", "biquad"]):
        with pytest.raises(SystemExit) as e:
            parse(argv)
        assert e.value.code == 2, argv
    for argv in (["views", LAID_OUT[0]], ["pex", LAID_OUT[0]], ["dr"], ["biquad", "--netlist-only"]):
        parse(argv)


# -- the texts before issue 38 and crafted sentences fail; their controls pass --

def test_readme_before_38_fails_on_its_first_sentence_and_its_status():
    t = (CASES / "readme_before_38.md").read_text()
    errs = C.layout_errors(C.sentences(t, "old README"), LAID_OUT)
    assert any(e.startswith("old README:3:") and "biquad" in e for e in errs), errs
    assert any("biquad has no layout" in e for e in C.status_errors(t, LAID_OUT))


def test_make_help_before_38_fails_on_every_cell_and_every_view():
    t = (CASES / "make_help_before_38.txt").read_text()
    errs = C.layout_errors(C.sentences(t, "old help", per_line=True), LAID_OUT)
    assert [e.split(":")[1] for e in errs] == ["1", "1", "5", "6", "15"], errs
    assert "gives biquad" in errs[0] and "'every view'" in errs[1]  # all: every view, every sign-off, biquad
    assert "'every cell'" in errs[2] and "'every layout'" in errs[3] and "'every sign-off'" in errs[4]


def test_cli_help_before_38_fails():
    t = (CASES / "cli_doc_before_38.txt").read_text()
    assert any("'Each sign-off'" in e for e in C.layout_errors(C.sentences(t, "old cli"), LAID_OUT))


CRAFTED = [  # (text, laid-out cells, the error expected or None for a control)
    ("The biquad is signed off in DRC and LVS.", ("gm_stage",), "gives biquad"),
    ("The biquad is not signed off in DRC and LVS.", ("gm_stage",), None),
    ("The biquad is signed off in DRC and LVS.", ("gm_stage", "biquad"), None),  # once make lays it out
    ("gm_stage is signed off in DRC and LVS.", ("gm_stage",), None),
    ("The biquad has no layout: no GDS, no LEF.", ("gm_stage", "biquad"), "denies biquad"),  # stale, once laid out
    ("The biquad has no layout: no GDS, no LEF.", ("gm_stage",), None),
    ("gm_stage and the biquad are signed off in DRC and LVS.", ("gm_stage",), "gives biquad"),
    ("`make views` writes the LEF of the rm_stage.", ("gm_stage",), "gives rm_stage"),
    ("The Rm stage has a guard ring in its layout.", ("gm_stage",), "gives rm_stage"),
    ("The Q-enhancement amplifiers pass LVS.", ("gm_stage",), "gives qamp"),
    ("| `views/biquad/` | committed views: SPICE netlist, LEF, sign-off report |", ("gm_stage",), "gives biquad"),
    ("The biquad comes from the generator. Its GDS and LEF come from the same call.", ("gm_stage",),
     "gives biquad"),
    ("The biquad comes from the generator.\n\nIts GDS and LEF come from the same call.", ("gm_stage",), None),
    ("views: SPICE netlist, LEF and GDS of every cell", ("gm_stage",), "'every cell'"),
    ("views: SPICE netlist, LEF and GDS of each laid-out cell", ("gm_stage",), None),
    ("views: SPICE netlist, LEF and GDS of every cell (gm_stage)", ("gm_stage",), None),
    ("signoff: every sign-off gate", ("gm_stage",), "'every sign-off'"),
    ("fuzz: every layout primitive signed off in DRC", ("gm_stage",), None),
    ('Wu & Hsu, "Lowpass Filters with Q-Enhancement Circuits": gm_stage laid out.', ("gm_stage",), None),
    ("The cascade is laid out from two biquads.", ("gm_stage",), "gives biquad, cascade"),
    # a denial beside another laid-out cell may be that cell's: any one of them named, not all
    ("The biquad has a layout, gm_stage has no LEF.", ("gm_stage", "nocell", "biquad"), None),
    ("The biquad has no layout.", ("gm_stage", "nocell", "biquad"), "denies biquad"),
    ("The biquad and the cascade have no layout.", ("gm_stage", "biquad", "cascade"), "denies biquad, cascade"),
    # 'every cell' with a layout term is told which cells by any one laid-out cell named
    ("views: SPICE netlist, LEF and GDS of every cell (gm_stage)", ("gm_stage", "nocell"), None),
    ("views: SPICE netlist, LEF and GDS of every cell (nocell)", ("gm_stage", "nocell"), None),
    ("views: SPICE netlist, LEF and GDS of every cell (the core)", ("gm_stage", "nocell"), "'every cell'"),
]


@pytest.mark.parametrize("text,laid_out,want", CRAFTED)
def test_crafted_sentences(text, laid_out, want):
    errs = C.layout_errors(C.sentences(text, "case"), laid_out)
    if want is None:
        assert errs == []
    else:
        assert len(errs) == 1 and want in errs[0], errs


def test_status_needs_each_laid_out_cell_and_the_biquads_state():
    good = "Intro.\n\nThe biquad has no layout. gm_stage is laid out and signed off.\n\n## Next\n"
    assert C.status_errors(good, ("gm_stage",)) == []
    assert C.status_errors(good.replace("gm_stage is laid out and signed off", "gm_stage is simulated"), ("gm_stage",))
    assert C.status_errors(good.replace("gm_stage is laid out", "gm_stage is not laid out"), ("gm_stage",))
    assert C.status_errors(good.replace("The biquad has no layout. ", ""), ("gm_stage",))
    # once the biquad is laid out, its sentence must say so and not deny it
    assert C.status_errors(good, ("gm_stage", "biquad"))
    assert C.status_errors("The biquad is laid out. gm_stage is laid out.\n", ("gm_stage", "biquad")) == []
    # the claim must be in the first section, not further down
    assert C.status_errors("Intro.\n\n## Later\n\nThe biquad has no layout. gm_stage is laid out.\n", ("gm_stage",))
    assert C.status_errors("", ("gm_stage",))


def test_make_targets_not_listed_fail(make_help):
    targets = C.help_targets(make_help)
    assert C.make_commands(["make biquad-lef", "make NPROC=2", "make NPROC=2 test", "make fuzz N=100"]) == \
        ["biquad-lef", "all", "test", "fuzz"]
    assert "biquad-lef" not in targets
    # every target of a span is checked, the last as well as the first; an option is no target
    assert C.make_commands(["make test biquad-lef", "make biquad-lef test", "make -j2 test"]) == \
        ["test", "biquad-lef", "biquad-lef", "test", "-j2", "test"]
    assert C.help_targets("") == set()


def test_cli_commands_that_do_not_parse_fail():
    cmds = C.cli_commands(["python -m heliq views biquad", "python -m heliq <step> <cell>",
                           "python3 -m heliq.kit", "python -m heliq <block>"], LAID_OUT, STEPS)
    assert [a for _, a in cmds][0] == ["views", "biquad"]
    assert len(cmds) == 1 + len(STEPS) + 1  # heliq.kit is another module
    for _, argv in (cmds[0], cmds[-1]):
        with pytest.raises(SystemExit):
            parse(argv)


def test_paths_that_do_not_exist_fail():
    files = kept_files()
    spans = ["views/biquad/biquad.lef", "views/<block>/x.md", "views/<cell>/<cell>.lef", "tuning.md",
             "views/biquad/nothing.md", "build/biquad/biquad.gds", "heliq/cells/", "tests/cases/startup/*.patch"]
    errs = C.path_errors(spans, files, LAID_OUT, PRIMS, "case")
    assert errs == ["case: path 'views/biquad/biquad.lef' is not a file the project keeps",
                    "case: path 'views/<block>/x.md' has a placeholder that cannot be checked",
                    "case: path 'views/biquad/nothing.md' is not a file the project keeps"]
    assert C.path_errors(["views/<cell>/<cell>.lef"], files, ("gm_stage", "nocell"), PRIMS, "case") == \
        ["case: path 'views/nocell/nocell.lef' is not a file the project keeps"]


def test_a_kit_path_passes_only_when_it_is_a_kit_file_the_flows_read():
    """The kit's DRC deck, named as the copied case c-drc-crash names it, passes; the same folder with another file
    name fails."""
    from heliq.tech import KIT_FILES

    deck = "/".join(KIT_FILES["klayout_drc"])
    other = deck.rsplit("/", 1)[0] + "/nokit.drc"
    assert C.path_errors([deck], kept_files(), LAID_OUT, PRIMS, "case") == []
    assert C.path_errors([other], kept_files(), LAID_OUT, PRIMS, "case") == \
        [f"case: path {other!r} is not a file the project keeps"]


def test_code_spans_cut_comments_and_keep_every_command():
    """Backticked spans and code-block lines, a '# comment' cut and a comment line dropped."""
    text = ("Run `make test` first.\n```sh\nmake biquad  # the flow\n# a comment only\n"
            "python -m heliq views gm_stage\n```\n")
    assert C.code_spans(text) == ["make test", "make biquad", "python -m heliq views gm_stage"]


@pytest.mark.parametrize("span, ok", [
    ("docs/b.md", True), ("b.md", True), ("x/docs/a.md", True), ("docs/a.md", False), ("a.md", True),
    ("docs/", True), ("x/docs/", True), ("nokit/a.md", False), ("README.md", True), ("docs/*.md", True),
    ("x/*.md", False),
])
def test_a_path_under_a_top_folder_is_read_from_the_top(span, ok):
    """A path whose first part is a top-level folder is read from the project's top (docs/a.md is not
    x/docs/a.md); any other path is read relative to some folder."""
    files = {"docs/b.md", "x/docs/a.md", "README.md"}
    assert (C.path_errors([span], files, ("gm_stage",), (), "case") == []) == ok


def test_makefile_without_one_cells_line_raises():
    with pytest.raises(ValueError):
        C.makefile_cells("all:\n\techo\n")
    with pytest.raises(ValueError):
        C.makefile_cells("CELLS := a\nCELLS := b\n")
    with pytest.raises(ValueError):
        C.makefile_cells("CELLS :=\n")
    assert C.makefile_cells("CELLS := a b\n") == ("a", "b")
