"""Issue 24: the biquad biased within 100 us of power-up (benches/biquad_startup.spice,
heliq/benches/startup.py, heliq/benches/suflow.py).

- The start-up gate on crafted traces (tests/cases/startup): 99 us passes, 101 us fails, for a line
  and for a current, from above and from below; one line of six late; an end just inside and just
  outside the band on each side; a missing op value, a missing column, a truncated run, a VDD that
  never reaches the ready level.
- The wave file read back: missing, truncated mid-line or garbled, each fails.
- The slowest trace picked in both orders.
- The spec's values where the flow and the test read them.
- The committed netlist at the spec's CI corners for the CI ramps: the gate passes, the slowest
  trace's time within 10 % of the committed view's, and its tail against the lines' time constants
  from the op point (the second method), which catches a factor of 2.
- The committed netlist with its pseudo-resistor filters restored (tests/cases/startup/
  pseudo_filters.patch, a deliberate test bug) fails the gate.
- The committed views/biquad/startup.json passes the flow's gate, and startup.md is what it writes.
"""
import json
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.drift import run_tau, tail_tau, tau_errors
from heliq.benches.powerup import setting
from heliq.benches.startup import CURRENTS, StartupResult, Trace, crossing, read_output, run_startup, startup_gate
from heliq.spec import limit

CASES = ROOT / "tests" / "cases" / "startup"
NETLIST = (ROOT / "views" / "biquad" / "biquad.spice").read_text()


def view() -> dict:
    return json.loads((ROOT / "views" / "biquad" / "startup.json").read_text())
S = limit("biquad.startup")
LINES = ("x1.nbf", "x1.pbf", "x1.nl", "x1.pl", "x1.vbn1", "x1.vbp1")
OPS = {**{n: 0.5 + 0.1 * k for k, n in enumerate(LINES)}, "von": 148e-6, "vop": -149e-6}
STEP = 0.5e-6  # s, the crafted grid
RAMP = 10e-6


def crafted(c: dict) -> StartupResult:
    t_stop = RAMP + S["hold_s"]
    t = np.arange(0, t_stop + STEP / 2, STEP)
    vdd = np.minimum(t / RAMP, 1.0) * c.get("vdd_top", limit("pvt.vdd_v"))
    t_ready = crossing(t, vdd, S["vdd_ready_v"])
    traces = {}
    for n, op in OPS.items():
        kind = "i" if n in CURRENTS else "v"
        band = Trace(n, kind, op, np.zeros(0)).band()
        sign = c["sign"].get(n, 1)
        t_in = t_ready + c["settle_us"][n] * 1e-6
        end = c["end_band"].get(n, 0.5 * sign)
        y = np.where(t < t_in - STEP / 4, op + 3 * band * sign, op + end * band)
        if n in c.get("missing_trace", []):
            y = np.zeros(0)
        traces[n] = Trace(n, kind, math.nan if n in c.get("missing_op", []) else op, y)
    if "truncate_us" in c:
        keep = t <= c["truncate_us"] * 1e-6
        t, vdd = t[keep], vdd[keep]
        traces = {n: Trace(n, tr.kind, tr.op, tr.y[keep] if len(tr.y) else tr.y) for n, tr in traces.items()}
    return StartupResult("tt", 27.0, RAMP, t_stop, tuple(OPS), t, vdd, traces)


def failed(errs: list[str]) -> list[str]:
    return sorted({e.split(":")[0] for e in errs})


# --- the gate on crafted traces ---------------------------------------------------------

@pytest.mark.parametrize("case", sorted(CASES.glob("*.json")), ids=lambda p: p.stem)
def test_gate_on_crafted_traces(case):
    c = json.loads(case.read_text())
    assert case.stem.startswith("fail_") == bool(c["expect_fail"])
    assert failed(startup_gate(crafted(c))) == c["expect_fail"], c["what"]


def test_crafted_traces_sit_where_they_say():
    """99 / 101 us against the spec's 100 us deadline, counted from VDD at 1.71 V (9.5 us into a 10 us ramp)."""
    assert S["deadline_s"] == 1e-4 and S["vdd_ready_v"] == 1.71
    assert S["line_tol_v"] == 1e-3 and S["current_rel_tol"] == 0.005
    r = crafted(json.loads((CASES / "pass_all_at_99us.json").read_text()))
    assert r.t_ready_s == pytest.approx(9.5e-6, abs=1e-12)
    assert all(r.settle_s(n) == pytest.approx(99e-6, abs=1e-9) for n in OPS)
    r = crafted(json.loads((CASES / "fail_line_101us_minus.json").read_text()))
    assert r.settle_s("x1.vbn1") == pytest.approx(101e-6, abs=1e-9)
    assert r.traces["x1.vbn1"].y[0] < r.traces["x1.vbn1"].op  # from below
    r = crafted(json.loads((CASES / "fail_current_101us_plus.json").read_text()))
    assert r.traces["von"].band() == pytest.approx(0.005 * 148e-6)
    assert math.isinf(crafted(json.loads((CASES / "fail_end_outside_minus.json").read_text())).settle_s("x1.pl"))


@pytest.mark.parametrize("order", [("x1.nbf", "x1.pbf"), ("x1.pbf", "x1.nbf")])
def test_slowest_is_the_latest_in_either_order(order):
    c = json.loads((CASES / "pass_all_at_99us.json").read_text())
    c["settle_us"] = {n: 20.0 for n in OPS}
    c["settle_us"][order[0]], c["settle_us"][order[1]] = 40.0, 60.0
    r = crafted(c)
    assert r.slowest == (order[1], pytest.approx(60e-6, abs=1e-9))


def test_slowest_puts_a_missing_trace_first():
    c = json.loads((CASES / "fail_missing_trace.json").read_text())
    c["settle_us"]["x1.pbf"] = 90.0
    assert crafted(c).slowest[0] == "x1.nbf"


def test_crossing_interpolates_and_says_never():
    t = np.array([0.0, 1.0, 2.0])
    assert crossing(t, np.array([0.0, 1.0, 2.0]), 1.5) == pytest.approx(1.5)
    assert math.isnan(crossing(t, np.array([0.0, 1.0, 1.2]), 1.5))


# --- the wave file read back ---------------------------------------------------------------

def _fake_run(d, wave_text: str | None, nodes=("x1.nbf",)):
    d.mkdir(parents=True, exist_ok=True)
    (d / "startup.txt").write_text("* crafted\n" + "".join(f"op {n} = 0.5\n" for n in nodes)
                                   + "iop von = 1.48e-4\niop vop = -1.49e-4\n")
    if wave_text is not None:
        (d / "startup_wave.txt").write_text(wave_text)


def _wave(n_rows: int, t_stop: float) -> str:
    t = np.linspace(0, t_stop, n_rows)
    return "".join(f"{x:.6e} {min(x / RAMP, 1) * 1.8:.6e} 0.5 1.48e-4 -1.49e-4\n" for x in t)


@pytest.mark.parametrize("what", ["good", "missing", "truncated", "garbled", "short_row"])
def test_wave_file_missing_truncated_or_garbled_fails(tmp_path, what):
    t_stop = RAMP + S["hold_s"]
    text = {"good": _wave(200, t_stop), "missing": None, "truncated": _wave(200, t_stop)[:-4000],
            "garbled": _wave(200, t_stop).replace("0.5 1.48e-4", "0.5 x.48e-4", 1),
            "short_row": _wave(200, t_stop) + "1e-3 1.8\n"}[what]
    _fake_run(tmp_path, text)
    r = read_output(tmp_path, "tt", 27.0, RAMP, t_stop, ["x1.nbf"])
    errs = startup_gate(r)
    assert (errs == []) == (what == "good"), errs


# --- the spec's values ----------------------------------------------------------------

def test_spec_ramps_corners_and_limits():
    assert S["ramps_s"] == [1e-6, 1e-5, 1e-4, 1e-3]
    assert S["ci_ramps_s"] == [1e-5, 1e-3]
    temps = limit("pvt.temps_c")
    assert [tuple(x) for x in S["ci_corners"]] == [("tt", 27.0), ("ss", min(temps)), ("ff", max(temps))]
    assert all(c in limit("pvt.corners") for c, _t in S["ci_corners"])
    assert [tuple(x) for x in S["drift_corners"]] == [("tt", 27.0), ("ss", min(temps))]
    assert S["drift_tol_v"] == 2e-3 and S["drift_tau_count"] >= 10
    assert S["hold_s"] > S["deadline_s"]


# --- the committed netlist at the CI corners -------------------------------------------------

def _runs(test_dir):
    tasks = [((c, float(t)), ramp) for c, t in S["ci_corners"] for ramp in S["ci_ramps_s"]]

    def job(a):
        (c, t), ramp = a
        cc, i_ref = setting(c, t)
        return a, run_startup(NETLIST, c, t, i_ref, cc, ramp, test_dir / "startup" / f"{c}_{t:g}" / f"ramp{ramp:g}")

    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(job, tasks))


@pytest.fixture(scope="module")
def ci_runs(test_dir):
    return _runs(test_dir)


@needs_kit
def test_committed_netlist_starts_within_the_deadline(ci_runs):
    want = {(r["corner"], r["temp_c"], r["ramp_s"]): r for r in view()["chosen"]}
    for ((c, t), ramp), r in ci_runs.items():
        assert startup_gate(r) == [], (c, t, ramp)
        name, st = r.slowest
        v = want[(c, t, ramp)]
        assert st == pytest.approx(v["slowest_s"], rel=0.1), (c, t, ramp, name, v["slowest"])


@needs_kit
def test_start_up_time_by_the_lines_time_constants(ci_runs, test_dir):
    """The second method: the slowest trace's tail decays at the slowest line's rate from the op
    point; a factor of 2 in either direction fails."""
    for (c, t), ramp in ci_runs:
        if ramp != S["ci_ramps_s"][0]:
            continue
        r = ci_runs[((c, t), ramp)]
        cc, i_ref = setting(c, t)
        taus = run_tau(NETLIST, c, t, i_ref, cc, test_dir / "startup" / f"{c}_{t:g}" / "tau")
        assert tau_errors(taus, r) == [], (c, t)
        name, st = r.slowest
        assert st > max(taus.values()) * math.log(S["tail_ratio"])  # the tail alone takes ln(10) tau
        for k in (2.0, 0.5):
            assert tau_errors({n: v * k for n, v in taus.items()}, r), (c, t, k)
        assert tail_tau(r, name) == pytest.approx(max(taus.values()), rel=S["tau_rel_tol"])


@needs_kit
def test_pseudo_resistor_filters_restored_fail_the_gate(test_dir):
    """A deliberate test bug: the patch puts the issue-14 pseudo-resistor filters back in a copy."""
    patch = CASES / "pseudo_filters.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    d = test_dir / "startup" / "pseudo"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / "biquad.spice").write_text(NETLIST)
    subprocess.run(["patch", "-s", "biquad.spice", str(patch)], cwd=d, check=True)
    bad = (d / "biquad.spice").read_text()
    assert bad != NETLIST and "XFNBA IBIAS IBIAS" in bad and "XFNB IBIAS NBF" not in bad
    cc, i_ref = setting("tt", 27.0)
    r = run_startup(bad, "tt", 27.0, i_ref, cc, S["ci_ramps_s"][0], d / "run")
    errs = startup_gate(r)
    assert any(e.startswith("x1.nbf:") for e in errs), errs


# --- the committed view ----------------------------------------------------------------

def test_committed_view_passes_the_flow_gate():
    from heliq.benches.suflow import gate

    v = view()
    assert gate(v) == []
    got = {(r["corner"], r["temp_c"], r["ramp_s"]) for r in v["chosen"]}
    assert got == {(c, t, r) for c in limit("pvt.corners") for t in limit("pvt.temps_c") for r in S["ramps_s"]}


def test_flow_gate_fails_one_late_run_and_one_missing():
    from heliq.benches.suflow import gate

    v = view()
    v["chosen"][3]["errors"] = ["x1.pbf: late"]
    assert len(gate(v)) == 1
    v = view()
    del v["chosen"][-1]
    assert len(gate(v)) == 1 and "no run" in gate(v)[0]
    v = view()
    v["drift"][0]["errors"] = ["x1.nbf: +2.1 mV"]
    assert len(gate(v)) == 1


def test_startup_md_is_what_the_json_gives():
    from heliq.benches.suflow import gate
    from heliq.views.startup_md import startup_md

    v = view()
    assert startup_md(v, gate(v)) == (ROOT / "views" / "biquad" / "startup.md").read_text()


@pytest.mark.parametrize("order", [0, 1])
def test_worst_run_in_either_order(order):
    from heliq.views.startup_md import worst_run

    rows = [{"slowest_s": 60e-6, "k": "a"}, {"slowest_s": 80e-6, "k": "b"}]
    if order:
        rows.reverse()
    assert worst_run(rows)["k"] == "b"
    assert worst_run(rows + [{"slowest_s": None, "k": "never"}])["k"] == "never"


def test_designs_recorded_and_the_chosen_dr_as_the_dr_view():
    """At least two designs with their numbers; the chosen design's DR at tt/27 C (startup flow) within
    0.05 dB of views/biquad/dr.json's (the DR flow's own run of the same netlist and setting), and at
    least limit where the issue asks it kept."""
    from heliq.cells.bias_attempts import CHOSEN_NAME, DESIGNS

    v = view()
    assert [d["name"] for d in v["designs"]] == list(DESIGNS) and len(DESIGNS) >= 2
    ch = next(d for d in v["designs"] if d["name"] == CHOSEN_NAME)
    dr = next(r for r in json.loads((ROOT / "views" / "biquad" / "dr.json").read_text())["rows"]
              if (r["corner"], r["temp_c"]) == ("tt", 27.0))
    assert ch["dr_db"] == pytest.approx(dr["dr_db"], abs=0.05)
    assert ch["noise_a"] == pytest.approx(dr["noise_a"], rel=0.01)
    for d in v["designs"]:
        runs = {(r["corner"], r["temp_c"], r["ramp_s"]) for r in d["startup"]}
        assert runs == {(c, float(t), r) for c, t in S["ci_corners"] for r in S["ci_ramps_s"]}, d["name"]


def test_view_names_the_run_that_made_it():
    """make startup from committed sources: the view's source hash is clean and a commit of this history."""
    run = view()["run"]
    assert run["target"] == "make startup"
    assert not run["source"].endswith("-dirty") and run["source"] != "unknown", run
    ok = subprocess.run(["git", "merge-base", "--is-ancestor", run["source"], "HEAD"], cwd=ROOT)
    assert ok.returncode == 0, run
