"""Issues 40, 41, 42, 50, 51 and 52: deliberate one-site bugs in judged extremes, edges, missing values, tolerances,
the unmet list, the LVS verdict's port order, the LEF check and the check that a tool run finished.

Each tests/cases/onesite/*.patch is a deliberate test bug (its first line says so): one site of the product changed
(issue 40: max made min, the last sample outside a band made the first, a missing measurement read as a pass, a
tolerance read from another figure's key, a stale UNMET row no longer judged, the bias devices dropped from a half's
least margin; issue 41: the LVS verdict without its port-order term, a fuzzed set without devices whose ports are
compared sorted; issue 42: the LEF writer swapping two pins' rectangles with the committed LEF re-made from it,
the LEF check asking only that a RECT hold its own label, comparing only SIZE's width, not asking for the pin
shapes, judging USE without DIRECTION; issue 50: run_tool not asking for exit status 0, Magic's driver writing its
done file after a script error, the kit's netgen setup or magicrc counted as read after an error, a stopped step
leaving an earlier record, run_ngspice not asking for the deck's done file; issue 51: the kit deck's last group
(offgrid) not run, a group whose run listed no rule counted, a rule listed by two groups' runs let pass, the report
row not holding the record's groups to the spec's, Magic's DRC style not set, or written as asked instead of read
back, or not compared with the spec's, the extract style not set or not compared, the report's Magic row and PEX
sentence naming any style; issue 52: each term of the LEF verdict dropped or turned to one side (FOREIGN or MACRO
not compared, the boundary's y or its negative side not compared, a label beside or on a RECT's edge misjudged, the
schematic's side of missing or extra dropped, extra left out of the verdict, a RECT-less pin not named, one label
purpose not read, the metal or boundary of the top cell only, a diode-connected port an input, a passive port an
input, the LEF and layer-map reader taking a SIZE without BY, a RECT of no height, any USE, two DIEAREAs or a
garbled line; the LVS verdict asking only netgen's listed ports to match, a negative device count read; a sign-off
step not asking that the GDS hold its cell).
Its second line, "Caught by: <test id> <test id> ...", names the fast tests that hold that site. The test applies the
patch with GNU patch to a copy of the tree (never to the product) and runs those tests there with pytest's JUnit XML
report: each named test must fail (a failure or an error, read from the XML, never from the log), and the same tests
on an unpatched copy must pass, so the failure comes from the bug and not from the copy. The list of patches is fixed:
issue 40's eight, issue 41's two, issue 42's five, issue 50's six, issue 51's eleven and issue 52's twenty-four, by
name (test_the_fixed_list).

The tests named here are the ones that kill the mutant; the whole `make test` holds many more of the same kind
(tests/test_*.py, each module's docstring). This module only proves that the issue's inputs now fail.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from heliq import ROOT

CASES = ROOT / "tests" / "cases" / "onesite"
ISSUE_40 = ("01_powerup_slowest_min", "02_powerup_settle_first_out", "03_biquad_drive_error_min",
            "04_tuning_drive_error_missing_passes", "05_noise_check_id_tolerance", "06_checklist_stale_stretch_row",
            "07_checklist_figure_row_corner", "08_tuning_half_margin_drops_bias")
ISSUE_41 = ("09_lvs_verdict_ignores_port_order", "10_fuzz_device_less_lvs_sorted_ports")
ISSUE_42 = ("11_lef_writer_swaps_gp_gn", "12_lef_label_inside_not_alone", "13_lef_size_width_only",
            "14_lef_pin_shapes_not_required", "15_lef_direction_unchecked")
ISSUE_50 = ("16_run_tool_exit_status_ignored", "17_magic_driver_done_after_an_error",
            "18_netgen_setup_read_whatever_its_error", "19_magic_rc_read_whatever_its_error",
            "20_signoff_step_keeps_the_last_record", "21_ngspice_done_file_not_asked")
ISSUE_51 = ("22_kit_deck_last_group_not_run", "23_deck_group_without_rules_counted", "24_deck_group_rule_shared_by_two",
            "25_klayout_row_groups_not_held", "26_magic_drc_style_not_set", "27_magic_drc_style_typed_not_read_back",
            "28_magic_style_not_compared", "29_extract_style_not_set", "30_extract_style_not_compared",
            "31_magic_row_style_not_held", "32_pex_sentence_style_not_held")
ISSUE_52 = ("33_lef_foreign_not_compared", "34_lef_boundary_y_not_compared", "35_lef_macro_not_compared",
            "36_lef_boundary_left_or_down_passes", "37_lef_label_right_of_rect_inside", "38_lef_label_on_edge_outside",
            "39_lef_missing_port_side_dropped", "40_lef_extra_port_side_dropped", "41_lef_clean_ignores_extra",
            "42_lef_pin_without_rect_not_named", "43_lef_label_purpose_not_read", "44_lef_pin_purpose_not_read",
            "45_lef_metal_of_the_top_cell_only", "46_lef_boundary_of_the_top_cell_only", "47_lef_diode_port_an_input",
            "48_lef_passive_port_may_be_input", "49_lef_size_without_by_read", "50_lef_rect_without_height_read",
            "51_lef_any_use_read", "52_lef_map_two_dieareas_read", "53_lef_map_garbled_line_read",
            "54_lvs_unmatched_from_netgen_s_pins", "55_lvs_negative_device_count_read", "56_check_gds_any_cell")
COPIED = ("heliq", "tests", "spec", "views", "benches", "flow", "README.md", "UNMET.md", "Makefile")
PATCHES = sorted(CASES.glob("*.patch"))


def header(patch: Path) -> tuple[str, list[str]]:
    """(what the bug is, the test ids that must fail on it) from the patch's first two lines."""
    lines = patch.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("Deliberate test bug") or not lines[1].startswith("Caught by: "):
        raise ValueError(f"{patch.name}: the first line must say 'Deliberate test bug ...' and the second "
                         f"'Caught by: <test id> ...'")
    ids = lines[1].removeprefix("Caught by: ").split()
    if not ids or not all(i.startswith("tests/test_") and "::" in i for i in ids):
        raise ValueError(f"{patch.name}: 'Caught by:' names no test id (tests/test_x.py::test_y): {lines[1]!r}")
    return lines[0], ids


def copy_tree(dest: Path) -> Path:
    dest.mkdir(parents=True)
    for name in COPIED:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy2(src, dest / name)
    return dest


def outcomes(tree: Path, ids: list[str]) -> dict[str, str]:
    """Each named test's outcome in `tree` from pytest's JUnit XML (never from its log): 'failed' when any of its
    cases (a parametrized test has several) failed or errored, 'passed' when every one passed, 'skipped' when one
    was skipped; a named test of which pytest ran no case is missing from the dict."""
    xml = tree / "junit.xml"
    subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={xml}", *ids],
                   cwd=tree, capture_output=True, text=True, timeout=600)
    if not xml.exists():
        raise RuntimeError(f"pytest wrote no JUnit report in {tree}")
    cases: dict[str, set[str]] = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = f"{tc.get('classname', '').replace('.', '/')}.py::{tc.get('name')}"
        kinds = {c.tag for c in tc}
        kind = "failed" if kinds & {"failure", "error"} else "skipped" if "skipped" in kinds else "passed"
        for i in ids:
            if name == i or name.startswith(i + "["):
                cases.setdefault(i, set()).add(kind)
    return {i: "failed" if "failed" in k else "skipped" if "skipped" in k else "passed" for i, k in cases.items()}


def test_the_fixed_list():
    """The gate's list of one-site bugs is fixed: issue 40's eight, issue 41's two, issue 42's five, issue 50's six,
    issue 51's eleven and issue 52's twenty-four, no more and no fewer, each a deliberate test bug with its tests."""
    assert [p.stem for p in PATCHES] == list(ISSUE_40 + ISSUE_41 + ISSUE_42 + ISSUE_50 + ISSUE_51 + ISSUE_52)
    assert len(ISSUE_52) == 24
    for p in PATCHES:
        header(p)


@pytest.mark.parametrize("bad", ["no first line", "Deliberate test bug: x\nCaught by: \n--- a\n",
                                 "Deliberate test bug: x\nCaught by: test_x\n--- a\n",
                                 "A bug\nCaught by: tests/test_x.py::test_y\n--- a\n"])
def test_a_patch_without_its_header_is_refused(tmp_path, bad):
    p = tmp_path / "x.patch"
    p.write_text(bad)
    with pytest.raises(ValueError):
        header(p)


@pytest.fixture(scope="module")
def clean(tmp_path_factory) -> dict[str, str]:
    """The tests that every patch names, on an unpatched copy: each must pass there."""
    ids = sorted({i for p in PATCHES for i in header(p)[1]})
    return outcomes(copy_tree(tmp_path_factory.mktemp("onesite") / "clean"), ids)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_one_site_bug_fails_its_tests(patch, clean, tmp_path):
    what, ids = header(patch)
    assert all(clean.get(i) == "passed" for i in ids), {i: clean.get(i, "not run") for i in ids}
    tree = copy_tree(tmp_path / "tree")
    r = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tree,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} does not apply: {r.stdout}{r.stderr}"
    got = outcomes(tree, ids)
    assert all(got.get(i) == "failed" for i in ids), (what, {i: got.get(i, "not run") for i in ids})
