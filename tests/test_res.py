"""The poly resistor's parameter object (res_high_po): impossible values raise with the legal range,
and its nominal value (the kit model's equations, as heliq/primitives/res.py writes them) against the kit
model itself in ngspice (an op with 0.1 V across it) at tt/27 C."""
import pytest

from conftest import needs_kit
from heliq.primitives.res import ResParams, XResParams, res_for, xres_for
from heliq.runs import fresh_dir, read_measures, run_tool, setup_spice, spiceinit


@pytest.mark.parametrize("kw, msg", [
    (dict(w=1.0, l=10.0), "legal values are"),
    (dict(w=0.69, l=0.4), "legal range is 0.5..200"),
    (dict(w=0.69, l=10.003), "off the"),
    (dict(w=0.69, l=10.0, n=0), "legal range is integers 1..50"),
    (dict(w=0.69, l=10.0, n=51), "legal range is integers 1..50"),
])
def test_res_rejects(kw, msg):
    with pytest.raises(ValueError, match=msg):
        ResParams(**kw)


def test_res_for_lands_on_its_target():
    for ohms, w in ((10e3, 0.69), (370.37, 5.73), (3.3e3, 1.41)):
        r = res_for(ohms, w)
        assert r.ohms == pytest.approx(ohms, rel=2e-3)
    assert res_for(10e3, 0.69, 2).ohms == pytest.approx(10e3, rel=2e-3)


def test_spice_lines_in_series():
    lines = ResParams(0.69, 10.0, 3).spice("R1", "a", "b", "VSS")
    assert [ln.split()[1:3] for ln in lines] == [["a", "R1_1"], ["R1_1", "R1_2"], ["R1_2", "b"]]


@pytest.mark.parametrize("w, weff", [(0.35, 0.35 - 0.056 - 0.0672 * 0.34), (0.69, 0.634), (1.41, 1.354),
                                     (5.73, 5.674)])
def test_xhigh_body_narrows_below_069_only(w, weff):
    """res_xhigh_po's effective width: w - 0.056 um, narrowed by 0.0672 x (0.69 - w) below 0.69 um and
    neither narrowed nor widened above it; the value and the length xres_for picks follow from it."""
    r = XResParams(w, 20.0, 2)
    assert r.ohms == pytest.approx(2 * (2000 * (20.0 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)), rel=1e-9)
    assert xres_for(100e3, w, 2).ohms == pytest.approx(100e3, rel=2e-3)


@needs_kit
@pytest.mark.parametrize("r", [res_for(10e3, 0.69), res_for(370.37, 5.73), ResParams(1.41, 20.0, 2)],
                         ids=lambda r: f"w{r.w}_l{r.l}_n{r.n}")
def test_res_value_against_the_kit_model(test_dir, r):
    run = fresh_dir(test_dir / "res" / f"w{r.w}_l{r.l}_n{r.n}")
    (run / "deck.spice").write_text(setup_spice("tt", 27.0) + "\n".join([
        ".subckt rcell A B VSS", *r.spice("R", "A", "B", "VSS"), ".ends",
        "V1 a 0 0.1", "X1 a 0 0 rcell", ".control", "op", "let r = -0.1 / i(v1)",
        'echo "r $&r" > meas.txt', ".endc", ".end", ""]))
    spiceinit(run)
    run_tool(["ngspice", "-b", "deck.spice"], run, "ngspice.log")
    got = read_measures(run / "meas.txt", ("r",))["r"]
    assert got == pytest.approx(r.ohms, rel=0.03)  # the model's 27 C against the equations' 30 C tnom
