"""A tool run that did not finish fails its gate, whatever partial output it left (issue 50).

- heliq.runs.run_tool on crafted commands: an exit status other than 0 or a signal raises ToolStopped though the
  output file is there; a done file not written raises, and one left from an earlier run is removed first; the
  tool's input is closed.
- The cases of shared/cases/c-drc-crash (copied to tests/fixtures/c-drc-crash, verdicts from its README's table):
  the kit's DRC deck stopped before its first rule (on gm_stage and on gm_stage with a poly.2 fault) and after
  m1.2, and the NPC check stopped after its report line. Each fails; the report database KLayout left behind is
  there and reads 0 violations, which is what the gate used to pass. A control: the kit folder of links with the
  intact deck passes gm_stage and finds the poly.2 fault.
- Every other sign-off gate that runs a tool, with a damaged copy of its script (tests/tool_damage.py) that stops
  after the output the gate reads is written: the via, latch-up and ring checks (KLayout), Magic DRC (the gate's
  and the fuzz's), Magic extraction for LVS and for PEX, and the PEX bench (ngspice). Each once with an error
  (exit status 1, or a Magic script error), and, where the script is the project's, once ending early without
  one (a Ruby `exit`, `raise SystemExit(0)`, Magic's `quit`, ngspice's bare `quit`: exit status 0, no done file).
- The kit files a gate reads, stopped part-way in a kit folder of links: the magicrc before its `tech load` (Magic
  DRC then ran on Magic's default technology and found nothing), the netgen setup by an error and by an `exit`
  (netgen by itself skips a failing setup line and goes on to "match").
- The command line: a step whose tool did not finish exits 1, says so and leaves no record, not even an earlier
  pass.
The bench gates (ngspice decks) are in tests/test_bench_stops.py.
"""
from __future__ import annotations

import re
import subprocess

import pytest

import conftest
from conftest import needs_kit
from heliq import ROOT
from heliq.runs import NGSPICE_DONE, ToolStopped, run_tool
from heliq.signoff import drc, lvs, pex, ring
from heliq.signoff.drc import lyrdb_counts
from heliq.primitives.ring import W_MIN
from heliq.tech import Layer, Polarity, kit_file, rule
from tool_damage import damaged_copy, damaged_text, kit_with

FIXTURE = ROOT / "tests" / "fixtures" / "c-drc-crash"
NOT_FINISHED = r"did not finish \(exit status 1\)"
NO_DONE = r"did not finish \(exit status 0, but no \w+\.done, the file its run writes as its last act"


# ---------------------------------------------------------------- run_tool on crafted commands

def test_an_exit_status_other_than_0_raises_though_the_output_is_there(tmp_path):
    with pytest.raises(ToolStopped, match=r"sh did not finish \(exit status 3\).*see .*tool\.log"):
        run_tool(["sh", "-c", "echo '<items/>' > out.lyrdb; exit 3"], tmp_path, "tool.log")
    assert (tmp_path / "out.lyrdb").read_text() == "<items/>\n"


def test_a_tool_killed_by_a_signal_raises(tmp_path):
    with pytest.raises(ToolStopped, match=r"killed by signal 9"):
        run_tool(["sh", "-c", "echo partial > out.txt; kill -9 $$"], tmp_path, "tool.log")


def test_a_missing_done_file_raises_and_a_stale_one_is_removed_first(tmp_path):
    done = tmp_path / "tool.done"
    run_tool(["sh", "-c", f"echo done > {done}"], tmp_path, "tool.log", done=done)
    assert done.is_file()
    with pytest.raises(ToolStopped, match=r"exit status 0, but no tool\.done, the file its run writes"):
        run_tool(["sh", "-c", "echo partial > out.txt"], tmp_path, "tool.log", done=done)
    assert not done.exists()


def test_the_tool_s_input_is_closed(tmp_path):
    """Magic, stopped by an error in its script, reads its input for commands: closed, it quits and never
    waits."""
    run_tool(["sh", "-c", 'test "$(readlink /proc/self/fd/0)" = /dev/null'], tmp_path, "tool.log")


# ---------------------------------------------------------------- the cases

def case_rows() -> dict[str, tuple[str, str]]:
    """{patch: (gate, expected verdict)} from the fixture README's table (| file | applied to | where | gate |
    layout | expected verdict |), read by conftest.case_rows / case_table."""
    rows = conftest.case_rows(FIXTURE / "README.md", ".patch")
    verdicts = conftest.case_table(FIXTURE / "README.md", ".patch", "pass", "fail", column=5)
    return {name: (cells[2], "pass" if verdicts[name] else "fail") for name, cells in rows.items()}


def patched(patch_file, original, dest):
    """GNU patch applies the fixture to a copy of `original`, with no fuzz (it skips the two text lines at the
    top of the file)."""
    dest.parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["patch", "--fuzz=0", "-s", "-o", str(dest), str(original), str(patch_file)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stdout and not r.stderr, f"{patch_file.name}: {r.stdout}{r.stderr}"
    assert "deliberate garble" in dest.read_text()
    return dest


def test_the_fixture_table_names_each_patch_and_fails_each():
    rows = case_rows()
    assert sorted(rows) == sorted(p.name for p in FIXTURE.glob("*.patch"))
    assert {v for _g, v in rows.values()} == {"fail"}
    for p in FIXTURE.glob("*.patch"):
        assert p.read_text().startswith("Deliberate test bug (garbled input)")


@pytest.fixture(scope="module")
def poly2_fault(good, cell, test_dir):
    """gm_stage with two poly bars 0.20 um apart (one grid step under poly.2), drawn by tests/damage.py."""
    from damage import add_poly_pair

    dst = test_dir / "stops" / "poly2_fault.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    add_poly_pair(good[0], dst, cell.bbox.x0 + 2.0, cell.bbox.y1 + 2.0, round(rule(Layer.POLY, "space") - 0.01, 4))
    return dst


@needs_kit
@pytest.mark.parametrize("patch, layout", [("kit-deck-feol-raise.patch", "good"),
                                           ("kit-deck-feol-raise.patch", "poly2_fault"),
                                           ("kit-deck-beol-raise.patch", "good")])
def test_the_kit_deck_stopped_part_way_fails(patch, layout, good, poly2_fault, test_dir, tmp_path, monkeypatch):
    """The kit folder holds the real kit's files but the patched deck: KLayout exits 1 and the gate fails, though
    the report it declared is there and reads 0 violations (the old pass). The gate runs one group at a time
    (issue 51): the run that stops is the patched group's, whose report is in its own folder."""
    gate, verdict = case_rows()[patch]
    assert gate.startswith("KLayout DRC") and verdict == "fail"
    deck = patched(FIXTURE / patch, kit_file("klayout_drc"), tmp_path / "deck" / "sky130A_mr.drc")
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path / "kit", "klayout_drc", deck.read_text())))
    gds = good[0] if layout == "good" else poly2_fault
    run = test_dir / "stops" / f"{patch}_{layout}"
    with pytest.raises(ToolStopped, match="klayout " + NOT_FINISHED):
        drc.klayout_drc(gds, "gm_stage", run)
    group = re.match(r"kit-deck-(\w+)-raise\.patch$", patch).group(1)
    assert sum(lyrdb_counts(run / group / "gm_stage.lyrdb").values()) == 0


@needs_kit
def test_the_kit_folder_of_links_alone_passes_and_the_intact_deck_sees_the_poly2_fault(good, poly2_fault, test_dir,
                                                                                     tmp_path, monkeypatch):
    """Control: the same kit folder of links with the intact deck signs off gm_stage clean and finds the poly.2
    fault, so the failures above come from the raise alone."""
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path / "kit", "klayout_drc", kit_file("klayout_drc").read_text())))
    assert drc.klayout_drc(good[0], "gm_stage", test_dir / "stops" / "intact_good").total == 0
    r = drc.klayout_drc(poly2_fault, "gm_stage", test_dir / "stops" / "intact_poly2")
    assert r.total == r.by_rule["poly.2"] == 1, r.by_rule


@needs_kit
def test_the_npc_check_stopped_after_its_report_line_fails(good, test_dir, tmp_path, monkeypatch):
    gate, verdict = case_rows()["npc-check-raise.patch"]
    assert "NPC" in gate and verdict == "fail"
    script = patched(FIXTURE / "npc-check-raise.patch", drc.NPC_DECK, tmp_path / "npc_check.drc")
    monkeypatch.setattr(drc, "NPC_DECK", script)
    run = test_dir / "stops" / "npc"
    with pytest.raises(ToolStopped, match="klayout " + NOT_FINISHED):
        drc.npc_check(good[0], "gm_stage", run)
    assert sum(lyrdb_counts(run / "gm_stage.lyrdb").values()) == 0


# ---------------------------------------------------------------- every other gate, stopped after its output

PY_RAISE = 'raise RuntimeError("deliberate garble: the check stops with an error here")'
TCL_ERROR = 'error "deliberate garble: the script stops with an error here"'


def _ring(gds_dir):
    """A p guard-ring cell at the least width (heliq.cells.guarded), written to `gds_dir`."""
    from heliq.cells.guarded import RingCellParams, ring_cell

    c = ring_cell(RingCellParams(kind="p"), "ring_p")
    gds_dir.mkdir(parents=True, exist_ok=True)
    return c, c.write_gds(gds_dir / f"{c.name}.gds")


# Each own script a gate runs: (module, constant naming the script, anchor of the line the stop goes after (last: its
# last match), the output the gate reads, left in the run folder though the run did not finish, the tool)
SCRIPTS = {
    "npc": (drc, "NPC_DECK", r"^report\(", {}, "gm_stage.lyrdb", "klayout"),
    "vias": (drc, "VIA_SCRIPT", r"^rdb\.save\(report\)", {}, "gm_stage.lyrdb", "klayout"),
    "latchup": (drc, "LATCHUP_SCRIPT", r"_json\.dump\(", {}, "latchup.json", "klayout"),
    "ring": (ring, "RING_SCRIPT", r"_json\.dump\(", {}, "ring.json", "klayout"),
    "drc-magic": (drc, "MAGIC_DRC_TCL", r"^close \$f", {}, "drc.json", "magic"),
    "lvs-extract": (lvs, "MAGIC_EXTRACT_TCL", r"ext2spice -o", {}, "gm_stage.lvs.spice", "magic"),
    "pex-extract": (lvs, "MAGIC_EXTRACT_TCL", r"ext2spice -o", {"last": True}, "gm_stage_rc.spice", "magic"),
    "pex-bench": (pex, "DECK", r'^echo "c_ext', {}, "meas.txt", "ngspice"),
}
# stopped with an error after the output (the NPC check's is the issue's own case, above)
ERROR_STOPS = [("vias", PY_RAISE), ("latchup", PY_RAISE), ("ring", PY_RAISE), ("drc-magic", TCL_ERROR),
               ("lvs-extract", TCL_ERROR), ("pex-extract", TCL_ERROR), ("pex-bench", "quit 1")]
# ended early without an error, after the output: the tool exits 0, and the script's last line (or Magic's driver)
# never writes its done file
EARLY_STOPS = [("npc", "exit"), ("vias", "raise SystemExit(0)"), ("latchup", "raise SystemExit(0)"),
               ("ring", "raise SystemExit(0)"), ("drc-magic", "quit -noprompt"), ("lvs-extract", "quit -noprompt"),
               ("pex-bench", "quit")]


def _run_gate(name, good, run):
    """The gate `name` (a SCRIPTS key, or lvs / drc-magic for a kit file) on gm_stage, or on a p guard ring."""
    gds, sp = good
    if name == "npc":
        return drc.npc_check(gds, "gm_stage", run)
    if name == "vias":
        return drc.via_redundancy(gds, "gm_stage", run)
    if name == "latchup":
        return drc.latchup_check(gds, "gm_stage", run)
    if name == "ring":
        c, ring_gds = _ring(run.parent / "ring_gds")
        return ring.ring_check(ring_gds, c.name, run, Polarity.P, c.anchors["inner"], W_MIN)
    if name == "drc-magic":
        return drc.magic_drc(gds, "gm_stage", run)
    if name.startswith("lvs"):
        return lvs.lvs(gds, "gm_stage", sp, run)
    if name.startswith("pex"):
        return pex.gm_stage_pex(gds, sp, run)
    raise ValueError(name)


def _damage(name, stop, tmp_path, monkeypatch):
    """The gate's script replaced by a copy stopped by `stop` at its anchor; (the output, the tool)."""
    module, const, anchor, kw, output, tool = SCRIPTS[name]
    monkeypatch.setattr(module, const, damaged_copy(getattr(module, const), tmp_path / "flow", anchor, stop, **kw))
    return output, tool


@needs_kit
@pytest.mark.parametrize("name, stop", ERROR_STOPS, ids=[e[0] for e in ERROR_STOPS])
def test_each_own_script_stopped_after_its_output_fails(name, stop, good, test_dir, tmp_path, monkeypatch):
    output, tool = _damage(name, stop, tmp_path, monkeypatch)
    run = test_dir / "stops" / name
    with pytest.raises(ToolStopped, match=tool + " " + NOT_FINISHED):
        _run_gate(name, good, run)
    found = list(run.rglob(output))
    assert found and all(f.stat().st_size > 0 for f in found), f"the run left no {output}: it stopped too early"


@needs_kit
@pytest.mark.parametrize("name, stop", EARLY_STOPS, ids=[e[0] for e in EARLY_STOPS])
def test_each_own_script_ended_early_without_an_error_fails(name, stop, good, test_dir, tmp_path, monkeypatch):
    output, tool = _damage(name, stop, tmp_path, monkeypatch)
    run = test_dir / "stops" / f"early_{name}"
    with pytest.raises(ToolStopped, match=tool + " " + NO_DONE):
        _run_gate(name, good, run)
    assert list(run.rglob(output)), f"the run left no {output}: it stopped too early"


@needs_kit
def test_the_fuzz_s_magic_drc_stopped_after_its_output_fails(good, test_dir, tmp_path, monkeypatch):
    from heliq.fuzz import array

    monkeypatch.setattr(array, "MAGIC_DRC_TCL", damaged_copy(array.MAGIC_DRC_TCL, tmp_path / "flow", r"^close \$f", TCL_ERROR))
    run = test_dir / "stops" / "fuzz_magic"
    with pytest.raises(ToolStopped, match="magic " + NOT_FINISHED):
        array.magic_drc_boxes(good[0], "gm_stage", run)
    assert (run / "drc.json").stat().st_size > 0


# (id, kit file, anchor, stop, before the anchor?, the gates that must fail, the message)
KIT = [
    ("magicrc-before-tech-load", "magicrc", r"^tech load", TCL_ERROR, True, ("drc-magic", "lvs"), NOT_FINISHED),
    ("netgen-setup-error", "netgen_setup", r"^set cells2 ", TCL_ERROR, False, ("lvs",), NO_DONE),
    ("netgen-setup-exit", "netgen_setup", r"^set cells2 ", "exit 0", False, ("lvs",), NO_DONE),
]


@needs_kit
@pytest.mark.parametrize("name, key, anchor, stop, before, gates, msg", KIT, ids=[k[0] for k in KIT])
def test_each_kit_file_stopped_part_way_fails(name, key, anchor, stop, before, gates, msg, good, test_dir, tmp_path,
                                              monkeypatch):
    """The kit's magicrc or netgen setup stopped part-way, in a kit folder of links: each gate that reads it
    fails. netgen by itself would skip the failing line and go on; Magic would run on its default technology."""
    text = damaged_text(kit_file(key), anchor, stop, before=before)
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path / "kit", key, text)))
    for g in gates:
        with pytest.raises(ToolStopped, match=msg):
            _run_gate(g, good, test_dir / "stops" / f"{name}_{g}")


# ---------------------------------------------------------------- the command line

@needs_kit
def test_the_command_line_exits_1_and_leaves_no_record(good, test_dir, tmp_path, monkeypatch, capsys):
    """`python -m heliq drc-klayout gm_stage` on the issue's first deck: exit 1, "FAIL, not judged", and no
    record, though one from an earlier pass was there."""
    import heliq.__main__ as cli

    deck = patched(FIXTURE / "kit-deck-feol-raise.patch", kit_file("klayout_drc"), tmp_path / "d" / "sky130A_mr.drc")
    monkeypatch.setenv("PDK_ROOT", str(kit_with(tmp_path / "kit", "klayout_drc", deck.read_text())))
    build = test_dir / "stops" / "cli"
    (build / "gm_stage" / "signoff").mkdir(parents=True, exist_ok=True)
    (build / "gm_stage" / "gm_stage.gds").write_bytes(good[0].read_bytes())
    record = build / "gm_stage" / "signoff" / "drc-klayout.json"
    record.write_text('{"tool": "klayout sky130A_mr.drc", "total": 0, "by_rule": {}, "ok": true}\n')
    monkeypatch.setattr(cli, "BUILD", build)
    assert cli.main(["drc-klayout", "gm_stage"]) == 1
    out = capsys.readouterr().out
    assert re.search(r"gm_stage drc-klayout: FAIL, not judged: klayout " + NOT_FINISHED, out), out
    assert not record.exists()


# ---------------------------------------------------------------- every run goes through the checks

def test_every_bench_deck_ends_with_its_done_line():
    """Each deck's last control line writes the done file that run_ngspice asks for."""
    for deck in sorted((ROOT / "benches").glob("*.spice")):
        lines = [ln.strip() for ln in deck.read_text().splitlines()]
        assert lines[lines.index(".endc") - 1] == f"echo done > {NGSPICE_DONE}", deck.name


def test_no_product_code_runs_a_tool_around_the_checks():
    """A field tool's command line is written in four places, each handed to run_tool: ngspice in run_ngspice,
    Magic in run_magic, netgen in lvs.netgen_lvs, KLayout in signoff.klayout_cmd (whose callers pass it to
    run_tool or run_own_check). The layout picture (`python -m heliq png`, which gates nothing) is the one other."""
    found = sorted((f.relative_to(ROOT).as_posix(), m.group(1))
                   for f in (ROOT / "heliq").rglob("*.py")
                   for m in re.finditer(r'\[\s*"(klayout|magic|netgen|ngspice)"', f.read_text()))
    assert found == [("heliq/__main__.py", "klayout"), ("heliq/runs.py", "ngspice"),
                     ("heliq/signoff/__init__.py", "klayout"), ("heliq/signoff/__init__.py", "magic"),
                     ("heliq/signoff/lvs.py", "netgen")]
    uses = [ln for f in (ROOT / "heliq").rglob("*.py") for ln in f.read_text().splitlines() if "klayout_cmd(" in ln
            and "def klayout_cmd" not in ln]
    assert uses and all("run_tool(klayout_cmd(" in ln for ln in uses), uses
