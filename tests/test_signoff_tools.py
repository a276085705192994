"""The readers of tool output shared by the sign-off runners and the benches (heliq.runs), on crafted files: every
value from its own column, a missing or non-finite measure raising; the job count and the grid snap."""
import math

import pytest

from heliq import runs
from heliq.tech import GRID, snap_up


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", "failed", None])
def test_read_measures_missing_or_not_finite_raises(tmp_path, bad):
    f = tmp_path / "meas.txt"
    f.write_text("gm_sch 7.1e-4\n" + ("" if bad is None else f"gm_ext {bad}\n") + "x y z\n")
    with pytest.raises(RuntimeError, match="missing or failed: \\['gm_ext'\\]"):
        runs.read_measures(f, ("gm_sch", "gm_ext"))


def test_read_measures_reads_each_name_and_its_value(tmp_path):
    f = tmp_path / "meas.txt"
    f.write_text("* header\ngm_sch 7.1e-4\ngm_ext 6.9e-4\nthree words here\n")
    assert runs.read_measures(f, ("gm_ext", "gm_sch")) == {"gm_sch": 7.1e-4, "gm_ext": 6.9e-4}
    with pytest.raises(RuntimeError, match="missing or failed"):
        runs.read_measures(tmp_path / "nokit.txt", ("gm_sch",))


RAW = """Title: t
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(out)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\t@m.x1.m1[gm]\tconductance
Values:
 0\t0.9
\t-1.5e-3
\t2.0e-3
 1\t0.8
\t-1.4e-3
\t1.9e-3
"""


def test_ascii_raw_reads_each_vector_from_its_own_column(tmp_path):
    f = tmp_path / "op.raw"
    f.write_text(RAW)
    assert runs.read_ascii_raw(f) == {"out": [0.9, 0.8], "vdd": [-1.5e-3, -1.4e-3], "@m.x1.m1[gm]": [2.0e-3, 1.9e-3]}


def test_ascii_raw_short_or_complex_raises(tmp_path):
    f = tmp_path / "op.raw"
    f.write_text(RAW.rsplit("\n", 2)[0] + "\n")  # the last value lost
    with pytest.raises(RuntimeError, match="5 values for 3 variables x 2 points"):
        runs.read_ascii_raw(f)
    f.write_text(RAW.replace("\t2.0e-3", "\t2.0e-3,1e-9"))
    with pytest.raises(RuntimeError, match="complex"):
        runs.read_ascii_raw(f)
    with pytest.raises(RuntimeError, match="no raw file"):
        runs.read_ascii_raw(tmp_path / "nokit.raw")


def test_jobs_from_env_or_the_cpus(monkeypatch):
    monkeypatch.setenv("HELIQ_JOBS", "3")
    assert runs.jobs() == 3
    for bad in ("0", "-1", "x"):
        monkeypatch.setenv("HELIQ_JOBS", bad)
        with pytest.raises(ValueError, match="whole number >= 1"):
            runs.jobs()
    monkeypatch.delenv("HELIQ_JOBS")
    monkeypatch.setattr(runs.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    assert runs.jobs() == 4
    monkeypatch.setattr(runs.os, "sched_getaffinity", lambda pid: set())
    assert runs.jobs() == 1


@pytest.mark.parametrize("v, want", [(0.4234, 0.425), (0.425, 0.425), (0.4251, 0.43), (-0.4234, -0.42), (0.0, 0.0)])
def test_snap_up_rounds_up_to_the_grid(v, want):
    assert GRID == 0.005
    assert math.isclose(snap_up(v), want, abs_tol=1e-12)


@pytest.mark.parametrize("temp_c, ok", [(-40.0, True), (125.0, True), (27, True), (-40.01, False), (125.01, False),
                                        (None, False)])
def test_check_corner_temperature_at_the_ends_of_the_pvt_range(temp_c, ok):
    if ok:
        runs.check_corner("ss", temp_c)
    else:
        with pytest.raises(ValueError, match="legal range is -40..125 C"):
            runs.check_corner("ss", temp_c)
    with pytest.raises(ValueError, match="corner 'nokit'"):
        runs.check_corner("nokit", 27.0)
