"""Bad inputs give a clear error and touch nothing."""
import pytest

from heliq import ROOT
from heliq.signoff.drc import klayout_drc, magic_drc, via_redundancy
from heliq.signoff.lvs import lvs
from heliq.signoff.pex import gm_stage_pex
from heliq.sizing.oppoint import run_op
from heliq.spec import limit


def test_gds_that_does_not_exist(test_dir):
    run = test_dir / "bad_nogds"
    for f in (klayout_drc, magic_drc, via_redundancy):
        with pytest.raises(FileNotFoundError, match="no GDS file"):
            f(test_dir / "nokit.gds", "gm_stage", run)
    with pytest.raises(FileNotFoundError, match="no GDS file"):
        lvs(test_dir / "nokit.gds", "gm_stage", ROOT / "views" / "gm_stage" / "gm_stage.spice", run)
    assert not run.exists()


def test_cell_not_in_gds(good, test_dir):
    run = test_dir / "bad_nocell"
    with pytest.raises(ValueError, match="cell 'nokit' is not in .* it holds \\['gm_stage'\\]"):
        klayout_drc(good[0], "nokit", run)
    with pytest.raises(ValueError, match="cell 'nokit' is not in"):
        magic_drc(good[0], "nokit", run)
    assert not run.exists()


def test_empty_netlist(good, test_dir):
    empty = test_dir / "empty.spice"
    empty.write_text("")
    run = test_dir / "bad_empty"
    with pytest.raises(ValueError, match="no .subckt gm_stage"):
        lvs(good[0], "gm_stage", empty, run)
    with pytest.raises(ValueError, match="no .subckt gm_stage"):
        gm_stage_pex(good[0], empty, run)
    with pytest.raises(ValueError, match="empty netlist"):
        run_op("", "tt", 27.0, run)
    assert not run.exists()


def test_spec_key_missing():
    with pytest.raises(KeyError, match="spec key 'gm_stage.pex.nokit' is not in spec/limits.toml"):
        limit("gm_stage.pex.nokit")
