"""The spec: spec/limits.toml holds spec/README.md's tables; every limit bound to the customer's table
(spec/brief.toml, the brief's figures held once) is at least as strict as the brief's on its side of the
window, and crafted limits just past the brief's (tests/cases/spec_pin/) fail that pin."""
import tomllib

import pytest

from heliq import ROOT
from heliq.benches.tuning import corners
from heliq.spec import (README, Bound, Figure, binding_rows, brief_figures, brief_readme_errors, flat_limits, limit,
                        pin_errors, readme_errors, same_value, table_text)

CASES = ROOT / "tests" / "cases" / "spec_pin"
BRIEF_IDS = {"f0_range", "q_range", "dr", "dr_stretch", "gain", "mc_gain_spread", "power", "area",
             "cascade_ripple", "cascade_f3db"}


def _overlay(case) -> tuple[dict, set]:
    over = flat_limits(tomllib.loads(case.read_text()))
    return {**flat_limits(), **over}, set(over)


def test_limits_are_pinned_to_the_brief():
    assert pin_errors() == []


def test_brief_holds_the_customer_table():
    """Every row of the customer's table is a figure of spec/brief.toml, DR at Q = 3 bound with the rest."""
    figs = {f.id: f for f in brief_figures()}
    assert set(figs) == BRIEF_IDS
    keys = {b.key for f in figs.values() for b in f.bounds}
    assert "biquad.dr_q3_min_db" in {b.key for b in figs["dr"].bounds}
    assert keys <= set(flat_limits())
    assert {f.id for f in figs.values() if f.kind == "stretch"} == {"dr_stretch", "area"}


@pytest.mark.parametrize("case", sorted(CASES.glob("*.toml")), ids=lambda p: p.stem)
def test_crafted_limits_against_the_pin(case):
    lims, over = _overlay(case)
    errs = pin_errors(lims)
    assert bool(errs) == case.stem.startswith("fail_"), errs
    if errs:  # each error comes from a key the case changed (the committed limits pass: test above)
        ids = {f.id for f in brief_figures() if {b.key for b in f.bounds} & over}
        assert all(e.split(":")[0] in over | ids for e in errs), errs


def test_the_brief_required_cases_are_there():
    names = {p.stem for p in CASES.glob("*.toml")}
    for n in ("fail_dr_min_51.9dB", "fail_dr_q3_51.9dB", "fail_f0_max_64.9MHz", "fail_f0_min_40.1MHz",
              "fail_gain_window_0.51dB", "fail_q_max_2.99", "fail_power_3.01mW", "fail_mc_spread_0.51dB",
              "pass_brief_values", "pass_dr_53dB"):
        assert n in names, n


@pytest.mark.parametrize("key, value, sense, ok", [
    ("biquad.dr_min_db", 52.0, "min", True), ("biquad.dr_min_db", 51.99, "min", False),
    ("biquad.power_max_w", 3e-3, "max", True), ("biquad.power_max_w", 3.0001e-3, "max", False),
    ("biquad.f0_min_hz", 39.9e6, "reach_low", True), ("biquad.f0_min_hz", 40.01e6, "reach_low", False),
    ("biquad.f0_max_hz", 65.01e6, "reach_high", True), ("biquad.f0_max_hz", 64.99e6, "reach_high", False),
])
def test_each_sense_on_a_crafted_figure(key, value, sense, ok):
    """The senses by themselves: a brief figure at the committed limit's value, the limit moved past it."""
    brief = {"biquad.dr_min_db": 52.0, "biquad.power_max_w": 3e-3, "biquad.f0_min_hz": 40e6,
             "biquad.f0_max_hz": 65e6}[key]
    fig = Figure("x", "figure", "x", "x", (Bound(key, brief, sense, "1"),))
    assert (pin_errors({key: value}, [fig]) == []) == ok


def test_a_missing_bound_key_fails():
    lims = flat_limits()
    del lims["biquad.dr_q3_min_db"]
    assert any(e.startswith("biquad.dr_q3_min_db") for e in pin_errors(lims))


@pytest.mark.parametrize("kw, msg", [(dict(sense="nokit"), "sense"), (dict(value="52"), "number")])
def test_bound_rejects(kw, msg):
    with pytest.raises((ValueError, TypeError), match=msg):
        Bound(**{"key": "biquad.dr_min_db", "value": 52.0, "sense": "min", "unit": "dB", **kw})


def test_window_must_bind_center_and_tol():
    with pytest.raises(ValueError, match="window"):
        Figure("x", "figure", "x", "x", (Bound("cascade.fc_hz", 50e6, "center", "Hz"),), "rel")
    with pytest.raises(ValueError, match="kind"):
        Figure("x", "nokit", "x", "x", (Bound("biquad.dr_min_db", 52.0, "min", "dB"),))


def test_readme_follows_the_brief():
    """spec/README.md's table as given and its binding rows' brief and sense columns are spec/brief.toml's."""
    assert brief_readme_errors() == []
    assert len(binding_rows()) == sum(len(f.bounds) for f in brief_figures())


def test_readme_brief_edit_is_caught():
    from heliq.spec import README

    text = README.read_text().replace("| biquad.dr_q3_min_db | 52 | 52 |", "| biquad.dr_q3_min_db | 46 | 52 |")
    assert any(e.startswith("biquad.dr_q3_min_db") for e in brief_readme_errors(text))
    text = README.read_text().replace("| current gain | 0 ± 0.5 dB |", "| current gain | 0 ± 0.6 dB |")
    assert any(e.startswith("gain") for e in brief_readme_errors(text))


def test_ci_table_prints_each_limit_beside_the_brief():
    lines = table_text().splitlines()
    for f in brief_figures():
        for b in f.bounds:
            row = next(ln for ln in lines if ln.startswith(b.key + " "))
            assert f"{limit(b.key):g}" in row and f"{b.value:g}" in row and " ok " in row, row
    assert lines[-1] == "pin: every limit at least as strict as the brief's"
    eased = table_text({**flat_limits(), "biquad.dr_q3_min_db": 46.0})
    assert "EASED" in next(ln for ln in eased.splitlines() if ln.startswith("biquad.dr_q3_min_db "))


def test_every_corner_is_the_spec_pvt():
    """The corners the benches sweep are the README's 'every corner': 15 PVT at 1.8 V."""
    text = (ROOT / "spec" / "README.md").read_text()
    assert "tt, ss, ff, sf, fs × −40, 27, 125 °C at VDD = 1.8 V" in text
    assert limit("pvt.corners") == ["tt", "ss", "ff", "sf", "fs"]
    assert limit("pvt.temps_c") == [-40.0, 27.0, 125.0] and limit("pvt.vdd_v") == 1.8
    assert len(corners()) == 15


def test_readme_holds_every_limit_both_ways():
    """spec/README.md and spec/limits.toml hold the same keys and values: a limit changed in one
    without the other fails here."""
    from heliq.spec import readme_errors

    assert readme_errors() == []


def _edit(key: str, new: str) -> str:
    """spec/README.md with the 'every other limit' row of key set to `new` (a TOML literal)."""
    text = README.read_text()
    lines = []
    for ln in text.splitlines():
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(t) == 3 and t[0] == key:
            ln = f"| {key} | `{new}` | {t[2]} |"
        lines.append(ln)
    edited = "\n".join(lines)
    assert edited != text, key
    return edited


@pytest.mark.parametrize("key, new", [
    ("gm_stage.pex.c_delta_max", "0.25"), ("pvt.temps_c", "[-40.0, 27.0]"), ("gm_stage.bench.corner", '"ff"'),
    # a limit far below 1: held to its own size (1.5e-13 F against 2e-13 F, 1e-12 against 1e-13)
    ("gm_stage.pex.c_min_f", "2.0e-13"), ("gm_stage.pex.c_min_f", "1.500000000002e-13"),
    ("biquad.powerup.gmin", "1e-13"), ("biquad.bench.step_dt_s", "5.1e-11"),
    # just past REL (1e-12) of a large value, on each side; a list item just past; a number written as a string
    ("biquad.f0_nominal_hz", "50000000.0001"), ("biquad.f0_nominal_hz", "49999999.9999"),
    ("pvt.temps_c", "[-40.0, 27.0, 125.000000001]"), ("biquad.margin_min_v", '"0.05"'),
    ("biquad.margin_min_v", "-0.05"), ("pvt.temps_c", "[40.0, 27.0, 125.0]"), ("pvt.temps_c", "[27.0, -40.0, 125.0]"),
])
def test_readme_edit_alone_is_caught(key, new):
    assert any(e.startswith(key) for e in readme_errors(_edit(key, new))), (key, new)


@pytest.mark.parametrize("key, new", [
    ("gm_stage.pex.c_min_f", "0.15e-12"), ("gm_stage.pex.c_min_f", "1.5000000000001e-13"),
    ("biquad.f0_nominal_hz", "50000000.00001"), ("biquad.f0_nominal_hz", "49999999.99999"),
    ("biquad.f0_nominal_hz", "5e7"), ("pvt.temps_c", "[-40, 27, 125]"),
])
def test_readme_value_written_otherwise_passes(key, new):
    """The same number written another way, or within REL (1e-12) of it on either side."""
    assert readme_errors(_edit(key, new)) == []


@pytest.mark.parametrize("a, b, ok", [
    (1.5e-13, 1.5e-13, True), (2e-13, 1.5e-13, False), (1.5e-13, 2e-13, False),
    (1.5e-13 * (1 + 5e-13), 1.5e-13, True), (1.5e-13 * (1 + 2e-12), 1.5e-13, False),
    (1.5e-13 * (1 - 2e-12), 1.5e-13, False), (65e6, 65e6 * (1 + 2e-12), False), (65e6 * (1 + 2e-12), 65e6, False),
    (-40.0, -40.0, True), (-0.05, 0.05, False), (0.05, -0.05, False), (0.0, 0.0, True), (1e-300, 0.0, False),
    (3, 3.0, True), ("3", 3.0, False), (3.0, "3", False), (True, 1, False), (1, True, False), (True, True, True),
    (False, True, False), ("tt", "tt", True), ("tt", "ss", False), ([1.0, 2.0], [1.0, 2.0], True),
    ([1.0], [1.0, 2.0], False), ([1.0, 2.0], [1.0], False), ([2.0, 1.0], [1.0, 2.0], False),
    ([["tt", 27]], [["tt", 27.0]], True), ("[1.0]", [1.0], False),
])
def test_same_value_on_each_side(a, b, ok):
    """README value a against limits.toml's b: within REL of b on each side, tiny and large alike; no type
    stands in for another; lists item by item, in order."""
    assert same_value(a, b) == ok


def test_readme_errors_name_each_key_in_order():
    """Two rows left out, two added, two changed: each error names its key, each kind in key order."""
    text = README.read_text()
    gone, extra = ["pvt.vdd_v", "gm_stage.bench.corner"], ["nokit.b", "nokit.a"]
    changed = ["pvt.temps_c", "biquad.margin_min_v"]
    lines = [ln for ln in text.splitlines() if not any(ln.startswith(f"| {k} |") for k in gone)]
    lines += [f"| {k} | `1.0` |  |" for k in extra]
    text = "\n".join(lines).replace("| pvt.temps_c | `[-40.0, 27.0, 125.0]` |", "| pvt.temps_c | `[-40.0]` |")
    text = text.replace("| biquad.margin_min_v | `0.05` |", "| biquad.margin_min_v | `0.06` |")
    errs = readme_errors(text)
    got = [e.split(":")[0] for e in errs]
    assert got == sorted(gone) + sorted(extra) + sorted(changed), errs


def test_brief_readme_errors_name_each_key_in_order():
    """In the binding rows: two rows left out, two added, two with another brief or sense, in key order."""
    text = README.read_text()
    gone = ["biquad.q_min", "biquad.f0_max_hz"]
    lines = [ln for ln in text.splitlines() if not any(ln.startswith(f"| {k} |") for k in gone)]
    at = next(i for i, ln in enumerate(lines) if ln.startswith("| biquad.f0_min_hz |"))
    lines[at:at] = ["| nokit.b | 1 | 1 | 1 | min | |", "| nokit.a | 1 | 1 | 1 | min | |"]
    text = "\n".join(lines).replace("| biquad.power_max_w | 3e-3 | 3e-3 | W | max |",
                                   "| biquad.power_max_w | 3e-3 | 3e-3 | W | min |")
    text = text.replace("| biquad.dr_min_db | 52 | 52 |", "| biquad.dr_min_db | 52.0000000001 | 52 |")
    errs = brief_readme_errors(text)
    want = sorted(gone) + ["nokit.a", "nokit.b", "biquad.dr_min_db", "biquad.power_max_w"]
    assert [e.split(":")[0] for e in errs] == want, errs


def test_binding_rows_read_every_row_but_the_rule():
    """Only the |---| line is skipped (by its key cell); a row with no key raises; no table raises."""
    head = "## The binding rows\n\n| key | brief | limit | unit | sense | reading |\n|:---|---|---|---|---|---:|\n"
    assert binding_rows(head + "| a-b | 1 | 1 | 1 | min | |\n") == [["a-b", "1", "1", "1", "min", ""]]
    assert binding_rows(head + "| a | 1 | 1 | 1 | min | - |\n") == [["a", "1", "1", "1", "min", "-"]]
    with pytest.raises(ValueError, match="no key"):
        binding_rows(head + "|  | 1 | 1 | 1 | min | |\n")
    with pytest.raises(ValueError, match="no binding-rows table"):
        binding_rows(head.replace("binding rows", "rows"))
    # the brief's value just inside REL of the README's passes
    text = README.read_text().replace("| biquad.dr_min_db | 52 | 52 |", "| biquad.dr_min_db | 52.00000000001 | 52 |")
    assert brief_readme_errors(text) == []


def test_limit_reads_the_spec_or_raises():
    """limit() gives each leaf of spec/limits.toml by its dotted key; a key not there raises, as does a path
    through a leaf."""
    for k, v in flat_limits().items():
        assert limit(k) == v, k
    for bad in ("nokit", "biquad.nokit", "biquad.dr_min_db.x", "pvt.corners.0"):
        with pytest.raises(KeyError, match="not in spec/limits.toml"):
            limit(bad)


def test_a_figure_or_key_twice_is_named(tmp_path):
    """spec/brief.toml with a figure id or a key twice raises and names it."""
    fig = ('[[figure]]\nid = "{}"\nkind = "figure"\ntext = "x"\nbrief = "x"\n'
           'bind = [{{ key = "{}", value = 1.0, sense = "min", unit = "1" }}]\n')
    (tmp_path / "b.toml").write_text(fig.format("a", "k.a") + fig.format("b", "k.b") + fig.format("a", "k.c"))
    with pytest.raises(ValueError, match=r"figure id appears twice: \['a'\]"):
        brief_figures(tmp_path / "b.toml")
    (tmp_path / "b.toml").write_text(fig.format("a", "k.a") + fig.format("b", "k.b") + fig.format("c", "k.b"))
    with pytest.raises(ValueError, match=r"key appears twice: \['k.b'\]"):
        brief_figures(tmp_path / "b.toml")


@pytest.mark.parametrize("key", ["cascade.ripple_tol_db", "cascade.fc_hz"])
def test_ci_table_with_a_window_key_not_a_number(key):
    """A window's key that is no number: the table prints it as written, no window row for it, and EASED."""
    for v in ("0.2 dB", None):
        lims = {k: x for k, x in {**flat_limits(), key: v}.items() if x is not None}
        text = table_text(lims)
        row = next(ln for ln in text.splitlines() if ln.startswith(key + " "))
        assert ("0.2 dB" if v else "MISSING") in row and "EASED" in row, row
        assert "pin: EASED" in text and f"{key}: not a number" in text
        win = [ln for ln in text.splitlines() if ln.startswith("  (window)")]
        other = "4.75e+07..5.25e+07" if key == "cascade.ripple_tol_db" else "0.3..0.7"
        assert len(win) == 1 and other in win[0], win


def test_bench_conditions_are_the_spec():
    """The benches read their corners, temperatures and the post-layout bench's corner from the spec."""
    from heliq.sizing.devices import conditions

    assert {(c.corner, c.temp_c) for c in conditions()} == set(corners())
    assert limit("gm_stage.bench.corner") in limit("pvt.corners")
    assert limit("gm_stage.bench.temp_c") in limit("pvt.temps_c")
