"""Sign-off gates on the good layout, counts and figures against spec/limits.toml, and the committed
views of the spine against what the generator and the sign-off write today."""
import json

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.cell import lef_text
from heliq.cells.gm_stage import gm_stage
from heliq.signoff.pex import pex_failures
from heliq.signoff.steps import as_record, run_step
from heliq.spec import limit
from heliq.views.signoff_md import signoff_md

VIEWS = ROOT / "views" / "gm_stage"


@needs_kit
@pytest.mark.parametrize("step", ["drc-klayout", "drc-magic", "npc", "vias", "latchup"])
def test_counts_clean(signoff_results, step):
    r, ok = signoff_results[step]
    assert ok and r.total == 0, r.by_rule


@pytest.mark.parametrize("step", ["drc-klayout", "drc-magic", "npc", "vias", "latchup"])
def test_a_gds_without_the_cell_raises_before_any_run(good, tmp_path, step):
    """The layout's GDS asked for a cell it does not hold (nokit): the step raises naming the cells the GDS holds,
    before its run folder is made (a tool run on a cell that is not there might read an empty cell as clean)."""
    gds, spice = good[0], VIEWS / "gm_stage.spice"
    with pytest.raises(ValueError, match="cell 'nokit' is not in .*it holds \\['gm_stage'\\]"):
        run_step(step, gds, "nokit", spice, tmp_path / step)
    assert not (tmp_path / step).exists()


@needs_kit
def test_lvs_match(signoff_results, test_dir):
    r, ok = signoff_results["lvs"]
    assert ok and r.match, r
    assert r.devices_layout == {"sky130_fd_pr__pfet_01v8": 2, "sky130_fd_pr__nfet_01v8": 2,
                                "sky130_fd_pr__cap_mim_m3_1": 1}
    assert r.nets_layout == r.nets_schematic == 9
    assert set(r.pins_layout) == {"VDD", "VSS", "GP", "GN", "VCP", "VCN", "OUT"}
    # the extracted layout's .subckt line is the cell's interface, port by port (issue 41)
    assert r.ports_layout == r.ports_schematic == tuple(p.name for p in gm_stage().pins) and r.misplaced_ports == ()
    # Magic writes one device per finger: 6 + 6 + 4 + 4 fingers and the MIM
    ext = test_dir / "good_lvs" / "extract" / "gm_stage.lvs.spice"
    assert sum(1 for ln in ext.read_text().splitlines() if ln.startswith("X")) == 21


@needs_kit
def test_lef_holds_against_the_gds(signoff_results):
    """The sign-off's LEF step on the LEF and GDS written for the good layout (tests/test_lef_check.py holds the
    committed LEF and its damaged copies)."""
    r, ok = signoff_results["lef"]
    assert ok and r.clean and sorted(r.pins_lef) == list(r.pins_gds) == sorted(p.name for p in gm_stage().pins)


@needs_kit
def test_pex_within_limits(signoff_results):
    r, ok = signoff_results["pex"]
    assert ok, r.failures
    # extraction only adds: less Gm (series R), more C; the pole falls
    assert r.gm_ext < r.gm_sch and r.c_ext > r.c_sch and r.fp_ext < r.fp_sch


@pytest.mark.parametrize("case", sorted((ROOT / "tests" / "cases" / "pex_gate").glob("*.json")),
                         ids=lambda p: p.stem)
def test_pex_gate_at_its_edges(case):
    """Each crafted case fails exactly the named terms: '<figure> extracted' (its delta, two-sided) and
    '<figure> schematic' (its sanity window, on the schematic figure alone)."""
    c = json.loads(case.read_text())
    got = sorted({" ".join(f.split()[:2]) for f in pex_failures(c["measures"])})
    assert got == sorted(c["expect_fail"]), c["what"]


def test_committed_netlist_and_lef_are_current():
    c = gm_stage()
    assert (VIEWS / "gm_stage.spice").read_text() == c.netlist, "run `make views`"
    assert (VIEWS / "gm_stage.lef").read_text() == lef_text(c), "run `make views`"


@needs_kit
def test_committed_signoff_report_is_current(signoff_results):
    records = {s: json.loads(json.dumps(as_record(r, ok), default=str)) for s, (r, ok) in signoff_results.items()}
    assert (VIEWS / "signoff.md").read_text() == signoff_md("gm_stage", records), "run `make report`"
    assert limit("signoff.via_cuts_min") == 2
