"""Issue 24: the res_xhigh_po bodies' thermal noise, which the kit model lacks in ngspice, added by
the noise benches (heliq/benches/resnoise.py).

- The accounting on one resistor of known R (its value from an op of the kit model): the copy's
  noise current within 10 % of sqrt(4kT/R); the kit model alone far below it (the tool fact the
  accounting rests on: if a kit gave the body noise, the copy would count it twice and this fails).
- The netlist rewrite: one generator per instance inside its subcircuit, every res_xhigh_po of the
  committed biquad found, what it cannot read refused (a continuation on the line or the next, m != 1,
  a node count it cannot place).
- The DR bench's noise against the composition of devices simulated alone, with every res_xhigh_po
  among the composed devices (the second method, as tests/test_dr.py does for the core).
"""
import math

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.resnoise import body_ohms, with_body_noise, xhigh_instances
from heliq.primitives.res import XResParams, xres_for
from heliq.runs import fresh_dir, read_measures, run_tool, setup_spice, spiceinit

K_B = 1.380649e-23
NETLIST = (ROOT / "views" / "biquad" / "biquad.spice").read_text()


def test_xres_for_lands_on_its_target_and_rejects():
    for ohms, w, n in ((1e6, 0.35, 1), (0.8e6, 0.35, 1), (2e6, 0.69, 4)):
        assert xres_for(ohms, w, n).ohms == pytest.approx(ohms, rel=2e-3)
    with pytest.raises(ValueError, match="legal values are"):
        XResParams(0.5, 10.0)
    with pytest.raises(ValueError, match="legal range is integers 1..50"):
        XResParams(0.35, 10.0, 0)


def test_rewrite_adds_one_generator_per_instance():
    sub = "\n".join([".subckt r2 A B C VSS", *xres_for(1e6).spice("R1", "A", "B", "VSS"),
                     *xres_for(1e6, 0.35, 2).spice("R2", "B", "C", "VSS"), "XM1 A B C VSS sky130_fd_pr__nfet_01v8 L=1 W=1",
                     ".ends r2"])
    out = with_body_noise(sub).splitlines()
    assert len(out) == len(sub.splitlines()) + 3 * 3
    assert [ln for ln in out if ln.startswith("FNZ")] == ["FNZXR1 A B VNZXR1 1", "FNZXR20 B R2_1 VNZXR20 1",
                                                            "FNZXR21 R2_1 C VNZXR21 1"]
    assert out[-1] == ".ends r2"
    assert with_body_noise("XM1 A B C VSS sky130_fd_pr__nfet_01v8 L=1 W=1\n") == "XM1 A B C VSS sky130_fd_pr__nfet_01v8 L=1 W=1\n"


@pytest.mark.parametrize("line, msg", [
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 m=2", "m=2 is not accounted"),
    ("XR1 A B sky130_fd_pr__res_xhigh_po w=0.35 l=100", "three nodes"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35", "no l="),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po extra w=0.35 l=100", "three nodes"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 +m=2", "continuation lines are not read"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 +", "continuation lines are not read"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 \\\n m=2", "continuation lines are not read"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100\n+ m=2", "continuation lines are not read"),
    ("XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100\n  + m=2\nXR2 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9",
     "continuation lines are not read"),
], ids=["m2", "two_nodes", "no_l", "node_after_model", "plus_token", "plus_alone", "backslash", "plus_next_line", "plus_next_line_indented"])
def test_rewrite_refuses_what_it_cannot_read(line, msg):
    """A res_xhigh_po line whose parameters may go on past it (m= unseen) or that misreads is refused,
    by the rewrite and by the listing alike."""
    with pytest.raises(ValueError, match=msg):
        with_body_noise(line)
    with pytest.raises(ValueError, match=msg):
        xhigh_instances(line)


def test_rewrite_reads_each_line_on_its_own():
    """A continuation after another element, or an instance as the last line, is no fault of the resistor's."""
    net = "XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100\nXM1 A B C VSS sky130_fd_pr__nfet_01v8\n+ L=1 W=1\n" \
          "XR2 B C VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50"
    assert [n for n, *_ in xhigh_instances(net)] == ["XR1", "XR2"]
    assert [ln for ln in with_body_noise(net).splitlines() if ln.startswith("FNZ")] == ["FNZXR1 A B VNZXR1 1",
                                                                                        "FNZXR2 B C VNZXR2 1"]


def test_committed_biquad_has_every_filter_and_gate_resistor():
    got = {name for name, *_ in xhigh_instances(NETLIST)}
    assert got == {"XFNB", "XFPB", "XFBN", "XFBP", "XFNL", "XFPL", "XRB1", "XRB2"}  # RB1 / RB2 once per amplifier cell
    assert NETLIST.count("sky130_fd_pr__res_xhigh_po") == 10


@needs_kit
@pytest.mark.parametrize("r", [xres_for(1e6), xres_for(0.8e6), XResParams(0.69, 50.0, 2)], ids=lambda r: f"w{r.w}_l{r.l}_n{r.n}")
def test_one_resistor_noise_against_4kT_over_R(test_dir, r):
    run = fresh_dir(test_dir / "resnoise" / f"w{r.w}_l{r.l}_n{r.n}")
    sub = "\n".join([".subckt rcell A B VSS", *r.spice("R", "A", "B", "VSS"), ".ends"])
    got = {}
    for tag, s in (("kit", sub), ("added", with_body_noise(sub))):
        (run / f"{tag}.spice").write_text(setup_spice("tt", 27.0) + s + "\n" + "\n".join([
            "V1 a 0 dc 0.5 ac 1", "X1 a b 0 rcell", "VB b 0 dc 0.4", "H1 o 0 VB 1", ".control", "op",
            "let r = 0.1 / i(vb)", f'echo "r $&r" > {tag}_r.txt', "noise v(o) V1 lin 1 1e5 1e5", "setplot noise1",
            "let s = onoise_spectrum", f'echo "s $&s" > {tag}_s.txt', ".endc", ".end", ""]))
        spiceinit(run)
        run_tool(["ngspice", "-b", f"{tag}.spice"], run, f"{tag}.log")
        got[tag] = (read_measures(run / f"{tag}_r.txt", ("r",))["r"], read_measures(run / f"{tag}_s.txt", ("s",))["s"])
    r_kit = got["kit"][0]
    assert got["added"][0] == pytest.approx(r_kit, rel=1e-6)  # the generators carry no DC
    assert r_kit == pytest.approx(r.ohms, rel=0.03)
    assert r.n * body_ohms(r.w, r.l) == pytest.approx(r_kit, rel=0.03)
    want = math.sqrt(4 * K_B * 300.15 / r_kit)
    assert got["added"][1] == pytest.approx(want, rel=0.1)
    assert got["kit"][1] < 0.1 * want


@needs_kit
def test_dr_noise_against_devices_alone_with_every_xhigh_resistor(test_dir):
    from heliq.benches.noise_check import run_noise_check
    from heliq.benches.powerup import setting

    c, i_ref = setting("tt", 27.0)
    ch = run_noise_check(NETLIST, "tt", 27.0, i_ref, c, test_dir / "resnoise" / "check")
    assert ch.errors() == []
    names = {n.lower() for n, *_ in xhigh_instances(NETLIST)}
    composed = {d for d in ch.devices if d.split(".")[-1] in names}
    assert composed == {f"xbias.{f}" for f in ("xfnb", "xfpb", "xfbn", "xfbp", "xfnl", "xfpl")} | {
        f"{a}.{r}" for a in ("xqn", "xqp") for r in ("xrb1", "xrb2")}
    # the added body noise is seen: the filters' alone densities are 4kT/R, not the kit model's
    s = ch.alone["xbias.xfnb"][0]
    r_fnb = next(r for n, _a, _b, r in xhigh_instances(NETLIST) if n == "XFNB")  # the netlist's own value
    assert s == pytest.approx(4 * K_B * 300.15 / r_fnb, rel=0.1)
