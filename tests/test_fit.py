"""The figures of a simulated setting, no simulation. The fits behind every f0 and Q (heliq/benches/fit.py)
on crafted responses: the rational fit's f0, Q and residual, which pole pair is taken (the heaviest complex
pair unless two real poles outweigh it, at and just past that edge, every list in both orders), each pole's
weight, the RHP verdict with a live LHP pole beside the RHP pair, the -90 degree point, the step model and
its fit. The points and step benches (heliq/benches/biquad.py) with the simulator replaced by a reader of
their inputs: what each point feeds the deck, what is read back, each broken output rejected. What
tuning.json records of a setting: the worse half's interface DC, the least margin and its device."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from heliq.benches.biquad import DRIVE_REL_TOL, Control, Point, run_points, run_step, saturated_devices
from heliq.benches.fit import Fit, _weight, dominant_pair, fit_step, phase90, rational_fit, step_model
from heliq.benches.tuning import point_summary, tuning_gate
from heliq.spec import limit

F = np.logspace(5, 9, 161)  # the points bench's grid: 1e5..1e9 Hz, 40 points a decade
S = 2j * math.pi * F
BENCH = limit("biquad.bench")


def lowpass(f0, q, k=1.0):
    w = 2 * math.pi * f0
    return k * w * w / (S * S + S * w / q + w * w)


def biquad_band_fit(h):
    return rational_fit(F, h, BENCH["fit_f_lo_hz"], BENCH["fit_f_hi_hz"], 2, 0)


@pytest.mark.parametrize("f0, q", [(40e6, 0.7), (50e6, 1.0), (65e6, 3.0)])
def test_second_order_fit_returns_f0_and_q(f0, q):
    ft = biquad_band_fit(lowpass(f0, q, 0.9))
    assert ft.f0_hz == pytest.approx(f0, rel=1e-6) and ft.q == pytest.approx(q, rel=1e-6)
    assert ft.residual < 1e-9 and not ft.rhp


def test_residual_is_the_largest_misfit_over_the_largest_response():
    """One sample 5 % off at 2 MHz (|h| ~ 1 there, the peak of a Q = 0.8 response ~ 1.02): the residual is
    that sample's misfit over the greatest |h| of the band, neither the least misfit nor over the least |h|."""
    h = lowpass(50e6, 0.8)
    k = int(np.argmin(abs(F - 2e6)))
    h[k] *= 1.05
    band = (F >= BENCH["fit_f_lo_hz"]) & (F <= BENCH["fit_f_hi_hz"])
    want = 0.05 * abs(lowpass(50e6, 0.8)[k]) / np.max(abs(h[band]))
    assert biquad_band_fit(h).residual == pytest.approx(want, rel=0.1)


def _pair(f0, q, wt):
    """A conjugate pole pair and residues whose term peaks at wt on the jw axis."""
    w0 = 2 * math.pi * f0
    p = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    r = wt * abs(p.real)
    return [p, p.conjugate()], [r, r]


def _real(f, wt):
    w = 2 * math.pi * f
    return [complex(-w, 0)], [wt * w]


def _join(*parts):
    return [p for ps, _ in parts for p in ps], [r for _, rs in parts for r in rs]


# (what, parts, (f0, Q) taken): the two heaviest reals of 10, 40 MHz are f0 20 MHz, Q 0.4
PAIRS = [
    ("a pair alone", [_pair(50e6, 0.8, 1)], (50e6, 0.8)),
    ("a pair beside one heavier real", [_pair(50e6, 0.8, 1), _real(5e6, 5)], (50e6, 0.8)),
    ("the heavier of two pairs", [_pair(50e6, 0.8, 2), _pair(20e6, 0.6, 1)], (50e6, 0.8)),
    ("two reals outweigh the pair", [_real(10e6, 3), _real(40e6, 2), _real(200e6, 1), _pair(50e6, 0.8, 0.5)],
     (20e6, 0.4)),
    ("the pair outweighs the second real", [_real(10e6, 3), _real(40e6, 2), _pair(50e6, 0.8, 5)], (50e6, 0.8)),
    ("the pair at the second real's weight", [_real(10e6, 3), _real(40e6, 2), _pair(50e6, 0.8, 2)], (50e6, 0.8)),
    ("the pair just under the second real", [_real(10e6, 3), _real(40e6, 2), _pair(50e6, 0.8, 1.999)], (20e6, 0.4)),
    ("the two heaviest of three reals", [_real(200e6, 1), _real(40e6, 2), _real(10e6, 3)], (20e6, 0.4)),
]


@pytest.mark.parametrize("rev", [False, True], ids=["in order", "reversed"])
@pytest.mark.parametrize("what, parts, want", PAIRS, ids=[p[0] for p in PAIRS])
def test_dominant_pair_in_both_orders(what, parts, want, rev):
    poles, res = _join(*parts)
    if rev:
        poles, res = poles[::-1], res[::-1]
    f0, q = dominant_pair(poles, res)
    assert (f0, q) == pytest.approx(want, rel=1e-9), what


def test_no_pole_pair_raises():
    with pytest.raises(ValueError, match="no pole pair"):
        dominant_pair(*_real(10e6, 1))


def test_weight_of_a_pole():
    """A complex pole's term peaks at |r| / |Re p| on the jw axis; a real pole's at |r| / |p|."""
    assert _weight(complex(-1e6, 1e8), 2e6) == pytest.approx(2.0)
    assert _weight(complex(-1e7, 0), 3e7) == pytest.approx(3.0)
    assert _weight(complex(1e6, -1e8), 2e6) == pytest.approx(2.0)


def test_dominant_poles_are_the_two_nearest_f0():
    w0 = 2 * math.pi * 50e6
    poles = (complex(-3 * w0, 0), complex(-0.3 * w0, 0.95 * w0), complex(-0.3 * w0, -0.95 * w0), complex(-0.1 * w0, 0))
    for ps in (poles, poles[::-1]):
        ft = Fit(ps, (), 50e6, 1.0, 0.0, False)
        assert set(ft.dominant) == {poles[1], poles[2]}


@pytest.mark.parametrize("q", [2.0, 5.0])
@pytest.mark.parametrize("sign", [1, -1], ids=["rhp", "lhp"])
def test_rhp_verdict_beside_a_live_lhp_pole(sign, q):
    """A pole pair at 50 MHz with real part +-w0/2Q and a real LHP pole at 100 MHz that weighs in the
    response: the verdict is RHP when the pair is, though the real pole is not."""
    w0 = 2 * math.pi * 50e6
    p = complex(sign * w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    h = abs(p) ** 2 / ((S - p) * (S - p.conjugate())) / (1 + S / (2 * math.pi * 100e6))
    ft = rational_fit(F, h, BENCH["full_f_lo_hz"], BENCH["full_f_hi_hz"], BENCH["full_den_order"],
                      BENCH["full_num_order"])
    assert len(ft.modes) == 3 and min(m.real for m in ft.modes) == pytest.approx(-2 * math.pi * 100e6, rel=1e-6)
    assert ft.rhp is (sign > 0)


@pytest.mark.parametrize("f0, q", [(50e6, 0.8), (40e6, 3.0)])
def test_phase90_is_f0_of_a_second_order_lowpass(f0, q):
    assert phase90(F, lowpass(f0, q)) == pytest.approx(f0, rel=0.005)


def test_phase90_raises_when_the_phase_never_turns():
    with pytest.raises(ValueError, match="never turns"):
        phase90(F[:60], lowpass(50e6, 0.8)[:60])  # up to ~3 MHz: a few degrees


@pytest.mark.parametrize("q", [0.5, 0.8, 3.0])
def test_step_model_against_the_closed_form(q):
    """Unit step of w0^2 / (s^2 + w0/Q s + w0^2) from t0: critically damped at Q = 0.5."""
    f0, t0 = 50e6, 1e-9
    w0 = 2 * math.pi * f0
    t = np.linspace(0, 40e-9, 81)
    tt = np.maximum(t - t0, 0)
    if q == 0.5:
        want = 1 - np.exp(-w0 * tt) * (1 + w0 * tt)
    else:
        a, wd = w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q))
        want = 1 - np.exp(-a * tt) * (np.cos(wd * tt) + a / wd * np.sin(wd * tt))
    assert step_model(t, f0, q, 0.9, t0) == pytest.approx(0.9 * want, abs=1e-9)


@pytest.mark.parametrize("f0, q, final, delay", [(50e6, 0.9, 0.95, 0.3e-9), (40e6, 1.5, 1.02, 1e-9)])
def test_fit_step_returns_the_crafted_figures(f0, q, final, delay):
    t = np.arange(0, 160e-9, 0.05e-9)
    got = fit_step(t, step_model(t, f0, q, final, delay), 45e6)
    assert got == pytest.approx((f0, q, final, delay), rel=1e-4, abs=1e-12)


# --- the points and step benches' inputs and outputs, the bench replaced by a reader of its inputs -------

NET = """* not saturated by design: xmt
.subckt biquad vdd vss iinn iinp ioutn ioutp vcn vcp vcqn vcqp ibias
XMNS ioutn vcp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMG ioutp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMPR iinn vcn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMT iinp vcn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XC1 vcp vss vcp vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""
SAT = ["x1.xmns", "x1.xmg"]


def test_saturated_devices_leave_out_diodes_triodes_and_moscaps():
    """A diode-connected device (gate on drain), the triode MPR, a device its cell tags as not saturated and
    a MOS capacitor are left out; one with its gate on its bulk (not on its drain) stays in."""
    assert [d.rsplit(".", 1)[0] for d in saturated_devices(NET)] == SAT


def _bench_out(run, cs_text, margins=None, drop=()):
    """What biquad_points.spice writes, from the vectors of points.spice: op.txt and ac_k.txt."""
    vec = {m: {} for m in re.findall(r"let (\w+)\[", cs_text)}
    for name, k, v in re.findall(r"let (\w+)\[(\d+)\] = (\S+)", cs_text):
        vec[name][int(k)] = float(v)
    lines = []
    for k in vec["vcn_l"]:
        jn, jp = vec["jn_l"][k], vec["jp_l"][k]
        lines.append(f"pt {k} {vec['vcn_l'][k]} {vec['vcp_l'][k]} 0.0015 0.44 1.31 {-jn} {-jp} "
                     f"{vec['von_l'][k]} {vec['vop_l'][k]} {jn} {jp}")
        lines += [f"m {k} {d}.msky130_fd_pr__nfet_01v8 {(margins or {}).get(d, 0.2 + k)}" for d in SAT if d not in drop]
        f = np.logspace(5, 9, 161)
        h = 1 / (1 + 1j * f / 5e7)
        np.savetxt(run / f"ac_{k}.txt", np.column_stack([f, h.real, h.imag, h.real, h.imag, h.real, h.imag]))
    (run / "op.txt").write_text("\n".join(lines) + "\n")


def _fake_points_bench(monkeypatch, **kw):
    import heliq.benches.biquad as bq

    calls = []

    def run_ngspice(deck, cwd):
        calls.append(deck)
        _bench_out(Path(cwd), (Path(cwd) / "points.spice").read_text(), **kw)

    monkeypatch.setattr(bq, "run_ngspice", run_ngspice)
    return calls


def test_run_points_feeds_each_point_and_reads_it_back(monkeypatch, tmp_path):
    """Each point's controls, holds and the driver model's DC (into IINN, into IINP: its own or the
    nominal) reach the bench as vectors, and come back from op.txt as that point's figures."""
    _fake_points_bench(monkeypatch)
    cs = [Control(0.9, 0.7, 0.44, 1.31, 0.1, 0.2, 1.1e-4, -1.2e-4), Control(1.0, 0.6, 0.45, 1.3, 0.3, 0.4)]
    i_ref = 1.5e-5
    pts = run_points(NET, "tt", 27.0, i_ref, cs, tmp_path / "run")
    for k, (c, p) in enumerate(zip(cs, pts)):
        assert (p.vcn, p.vcp, p.vcqn, p.vcqp, p.v_ioutn, p.v_ioutp) == (c.vcn, c.vcp, c.vcqn, c.vcqp, c.von, c.vop)
        assert (p.i_iinn, p.i_iinp) == pytest.approx(c.drive(i_ref), rel=1e-8)
        assert (p.i_ioutn, p.i_ioutp) == pytest.approx((-c.drive(i_ref)[0], -c.drive(i_ref)[1]), rel=1e-8)
        assert p.margins == {"x1.xmns": 0.2 + k, "x1.xmg": 0.2 + k} and p.power_w == 0.0015
    assert pts[1].i_iinn == pytest.approx(limit("biquad.interface.drive_ratio") * i_ref) == -pts[1].i_iinp


@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("pin", ["vcn", "vcp", "von", "vop", "vcqn", "vcqp"])
def test_run_points_rejects_a_control_out_of_range(monkeypatch, tmp_path, pin, edge):
    """One voltage of one point just outside 0..VDD raises before any run; at 0 and at VDD it runs."""
    calls = _fake_points_bench(monkeypatch)
    vdd = limit("pvt.vdd_v")
    at = 0.0 if edge == "low" else vdd
    good = Control(1.0, 0.6, 0.45, 1.3, 0.0, 0.0)
    bad = dataclasses.replace(good, **{pin: at - 1e-3 if edge == "low" else at + 1e-3})
    with pytest.raises(ValueError, match=r"legal range is 0\.\.1\.8 V"):
        run_points(NET, "tt", 27.0, 1.5e-5, [good, bad], tmp_path / "bad")
    assert not calls
    run_points(NET, "tt", 27.0, 1.5e-5, [good, dataclasses.replace(good, **{pin: at})], tmp_path / "ok")
    assert len(calls) == 1


@pytest.mark.parametrize("i_ref, ok", [(0.0, False), (1e-9, True), (0.999e-3, True), (1e-3, False)])
def test_run_points_holds_the_reference_current_to_its_range(monkeypatch, tmp_path, i_ref, ok):
    calls = _fake_points_bench(monkeypatch)
    if ok:
        run_points(NET, "tt", 27.0, i_ref, [Control(1.0, 0.6)], tmp_path / "run")
    else:
        with pytest.raises(ValueError, match="legal range is 0..1 mA"):
            run_points(NET, "tt", 27.0, i_ref, [Control(1.0, 0.6)], tmp_path / "run")
    assert len(calls) == ok


# (what, change to the bench's output, error)
BROKEN = [
    ("VCN ran 3e-5 off", lambda t: t.replace("pt 1 1.0 ", "pt 1 1.00003 "), "ran at"),
    ("VCP ran 3e-5 off", lambda t: t.replace("pt 1 1.0 0.6 ", "pt 1 1.0 0.60003 "), "ran at"),
    ("a point's line short", lambda t: re.sub(r"(pt 1 .*) \S+\n", r"\1\n", t), "point 1 missing or incomplete"),
    ("a point missing", lambda t: re.sub(r"pt 1 .*\n", "", t), "point 1 missing or incomplete"),
    ("a margin missing", lambda t: re.sub(r"m 1 x1.xmg.*\n", "", t), r"margins of \['x1.xmg'\] missing"),
    ("a device not asked for", lambda t: t + "m 0 x1.xmd.msky130_fd_pr__nfet_01v8 0.3\n", "point 0: margins"),
]
INSIDE = [("VCN ran 1e-5 off", lambda t: t.replace("pt 1 1.0 ", "pt 1 1.00001 ")),
          ("VCP ran 1e-5 off", lambda t: t.replace("pt 1 1.0 0.6 ", "pt 1 1.0 0.59999 "))]


def _ran(tmp_path, change_op=None, change_ac=None):
    import heliq.benches.biquad as bq

    cs = [Control(0.9, 0.7), Control(1.0, 0.6)]
    text = "".join(f"let {v}[{k}] = {getattr(c, v[:-2], 0)}\n" for k, c in enumerate(cs)
                   for v in ("vcn_l", "vcp_l", "von_l", "vop_l")) + "".join(
        f"let {v}[{k}] = {d}\n" for k in range(2) for v, d in (("jn_l", 1.5e-4), ("jp_l", -1.5e-4)))
    _bench_out(tmp_path, text)
    op = tmp_path / "op.txt"
    op.write_text((change_op or (lambda t: t))(op.read_text()))
    if change_ac:
        change_ac(tmp_path / "ac_1.txt")
    return bq._read(tmp_path, "tt", 27.0, 1.5e-5, cs, [f"{d}.msky130_fd_pr__nfet_01v8" for d in SAT])


@pytest.mark.parametrize("what, change, err", BROKEN, ids=[b[0] for b in BROKEN])
def test_read_rejects_a_broken_bench_output(tmp_path, what, change, err):
    with pytest.raises(RuntimeError, match=err):
        _ran(tmp_path, change)


@pytest.mark.parametrize("what, change", INSIDE, ids=[b[0] for b in INSIDE])
def test_read_takes_a_point_within_the_printed_digits(tmp_path, what, change):
    assert len(_ran(tmp_path, change)) == 2


@pytest.mark.parametrize("rows, cols, ok", [(20, 7, True), (19, 7, False), (161, 6, False), (0, 7, False)])
def test_read_holds_the_ac_table_to_its_shape(tmp_path, rows, cols, ok):
    def cut(f):
        if rows == 0:
            f.unlink()
        else:
            np.savetxt(f, np.loadtxt(f)[:rows, :cols])

    if ok:
        assert len(_ran(tmp_path, change_ac=cut)[1].freq) == rows
    else:
        with pytest.raises(RuntimeError, match="expected columns"):
            _ran(tmp_path, change_ac=cut)


def test_run_step_feeds_the_driver_dc_and_reads_the_step_from_t0(monkeypatch, tmp_path):
    """The driver model's DC of the setting (into IINN, into IINP) reaches the step bench; the step is
    read from t_step on, relative to its value there, per ampere of the input step."""
    import heliq.benches.biquad as bq
    from heliq.benches.fit import step_model

    b = limit("biquad.bench")
    t0 = b["step_t0_s"]

    def run_ngspice(deck, cwd):
        t = np.arange(0, b["step_t_stop_s"], b["step_dt_s"])
        y = 3e-4 + b["step_a"] * step_model(t - t0, 50e6, 0.9, 0.97, 0.2e-9) + np.where(t < t0, 1e-6 * t / t0, 0)
        np.savetxt(Path(cwd) / "step.txt", np.column_stack([t, y]))
        (Path(cwd) / "step_meas.txt").write_text(f"t_step {t0:g}\n")

    monkeypatch.setattr(bq, "run_ngspice", run_ngspice)
    c = Control(1.0, 0.6, iinn=1.1e-4, iinp=-1.2e-4)
    s = run_step(NET, "tt", 27.0, 1.5e-5, c, tmp_path / "step")
    setup = (tmp_path / "step" / "setup.spice").read_text()
    assert "iinn=0.00011 iinp=-0.00012 " in setup
    assert s.t[0] == 0 and s.y[0] == 0 and len(s.t) == round((b["step_t_stop_s"] - t0) / b["step_dt_s"])
    assert (s.f0_hz, s.q, s.final) == pytest.approx((50e6, 0.9, 0.97), rel=1e-3)


# --- what tuning.json records of a setting ---------------------------------------------------------------
GOOD = {"x1.xbias.xmnb1": 0.3, "x1.xrm.xmns": 0.2, "x1.xgm.xmp3": 0.25, "x1.xrm.xmps": 0.21, "x1.xgm.xmn3": 0.26,
        "x1.xqn.xms1": 0.3, "x1.xqp.xms1": 0.3}


def real_point(margins, drive=(0.0, 0.0), into=(1.5e-4, -1.5e-4)) -> Point:
    """A setting as the points bench returns it: each half's driver DC `drive` (relative) off its output DC."""
    out = tuple(-i * (1 - d) for i, d in zip(into, drive))
    h, hn, hp = lowpass(50e6, 0.9, 0.99), lowpass(49e6, 0.95, 1.02), lowpass(51e6, 0.85, 0.97)
    return Point("tt", 27.0, 1.0, 0.6, 0.0, 0.0, 1.5e-5, 1.5e-3, 0.45, 1.3, out[0], out[1], into[0], into[1],
                 0.45, 1.3, margins, F, h, hn, hp)


@pytest.mark.parametrize("drive", [(0.006, 0.001), (0.001, 0.006), (0.0049, 0.001), (0.001, 0.0049), (-0.006, 0.001),
                                   (0.001, -0.006)], ids=lambda d: f"n{d[0]:+.2%} p{d[1]:+.2%}")
def test_summary_records_the_worse_half_s_interface_dc(drive):
    """drive_error of tuning.json is the worse half's, whichever half it is and whichever side of the output
    DC its driver sits; the gate fails it just past biquad.interface.drive_rel_tol and passes it just inside."""
    p = real_point(GOOD, drive)
    worst = max(abs(d) for d in drive)
    assert (p.half_drive_error("n"), p.half_drive_error("p")) == pytest.approx(tuple(map(abs, drive)), rel=1e-9)
    s = point_summary(p)
    assert s["drive_error"] == pytest.approx(worst, rel=1e-9)
    corner = {"corner": "tt", "temp_c": 27.0, "f0_min_hz": 40e6, "f0_max_hz": 65e6, "core": {"q": 0.9},
              "points": {f"{f:.0f}": s for f in limit("biquad.tuning.targets_hz")}}
    assert {g[1] for g in tuning_gate([corner])} == ({"interface DC"} if worst > DRIVE_REL_TOL else set())


def test_summary_records_the_least_margin_and_its_device():
    """The least margin of every device and its name, in both orders; f0, Q and gain of the whole and of
    each half (n: IOUTN's response, p: IOUTP's)."""
    m = {**GOOD, "x1.xbias.xmlp1": 0.07, "x1.xqp.xms2": 0.06}
    for m in (m, dict(reversed(list(m.items())))):
        s = point_summary(real_point(m))
        assert (s["min_margin_v"], s["min_margin_device"]) == (0.06, "x1.xqp.xms2")
        assert list(s["margins"]) == sorted(m)
    s = point_summary(real_point(GOOD))
    at_1mhz = int(np.argmin(abs(F - 1e6)))
    assert F[at_1mhz] == pytest.approx(1e6)
    db = [20 * math.log10(abs(lowpass(f0, q, g)[at_1mhz])) for f0, q, g in ((50e6, 0.9, 0.99), (49e6, 0.95, 1.02), (51e6, 0.85, 0.97))]
    assert (s["f0_hz"], s["q"], s["gain_db"]) == pytest.approx((50e6, 0.9, db[0]), rel=1e-6)
    assert [s["halves"][h][k] for h in "np" for k in ("f0_hz", "q", "gain_db")] == pytest.approx(
        [49e6, 0.95, db[1], 51e6, 0.85, db[2]], rel=1e-6)
