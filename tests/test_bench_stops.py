"""Every bench runner that runs ngspice against a copy of its deck that stops part-way: `quit 1` put
right after the deck's first line that writes a file (an `echo ... > file`, a `print` or `fourier` into
a file, `wrdata`, `write`, but not the end mark ngspice.done; the first one outside any loop or if
block, else the first one at all). ngspice exits 1 there, the file it wrote is left in the run folder,
and the runner must raise heliq.runs.ToolStopped without reading it. Each runner gets the committed
tt/27 C setting of views/biquad/operating_points.json (or its own cheapest real input) and the shortest
times and fewest points it accepts. Also: the stop point is found in every deck listed, every deck in benches/ but the
pex deck (heliq/signoff/pex.py, tested with its own runner) is listed, and what the finder refuses.
Run folders: build/runs/bench_stops/<gate>/tt_27/; the damaged copies beside them (damaged/)."""
import json
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path
from types import ModuleType, SimpleNamespace

import pytest

from conftest import fresh_build_dir, needs_kit
from heliq import ROOT
from heliq.benches import biquad, chain, dr, drift, noise_check, powerup, startup
from heliq.cells.biquad import biquad as biquad_cell
from heliq.runs import NGSPICE_DONE, ToolStopped
from heliq.sizing import devices, oppoint
from heliq.spec import limit

BENCHES = ROOT / "benches"
NOT_HERE = {"gm_stage_pex.spice"}  # heliq/signoff/pex.py's deck: its stop is tested with the sign-off runners
STOPPED = r"ngspice did not finish \(exit status 1\)"
BUG = ("* Deliberate test bug (garbled input): `quit 1` put after the deck's first file write ({what}): "
       "ngspice stops there with exit status 1 and leaves {target} behind, which must not be read.")
CORNER, TEMP = "tt", 27.0

# ---------------------------------------------------------------- where a deck first writes a file

BLOCKS = ("while", "repeat", "dowhile", "foreach", "if")  # opened here, closed by `end`
NO_REDIRECT = ("let", "set", "unlet", "if", "while", "dowhile", "alter", "altermod")  # a '>' there is no file


@dataclass(frozen=True)
class Write:
    index: int  # line index in the deck's text (0: its first line)
    line: str
    target: str  # the file it writes
    depth: int  # loop / if blocks around it (0: none)


def write_target(line: str) -> str | None:
    """The file a .control line writes: `wrdata f ...`, `write f ...`, or a command's `> f` / `>> f`
    redirection (quoted text dropped first); None for any other line."""
    t = line.split()
    if not t:
        return None
    w = t[0].lower()
    if w in ("wrdata", "write"):
        return t[1] if len(t) > 1 else None
    if w in NO_REDIRECT:
        return None
    m = re.search(r">>?\s*([^\s>]+)\s*$", re.sub(r'"[^"]*"', '""', line))
    return m.group(1) if m else None


def first_write(text: str) -> Write:
    """The deck's first line inside .control ... .endc that writes a file (not the run's end mark,
    NGSPICE_DONE), outside any loop or if block if one does, else the first at any depth; raises when no
    line writes a file."""
    found, inside, depth = [], False, 0
    for k, ln in enumerate(text.splitlines()):
        s = ln.strip()
        low = s.lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif inside and s and not s.startswith("*"):
            target = write_target(s)
            if target is not None and target != NGSPICE_DONE:
                found.append(Write(k, ln, target, depth))
            w = low.split()[0]
            depth += (w in BLOCKS) - (w == "end")
    if not found:
        raise ValueError("no line of the deck's .control block writes a file: nowhere to put the stop")
    return next((w for w in found if w.depth == 0), found[0])


def damage(deck: Path, out_dir: Path) -> tuple[Path, Write]:
    """A copy of deck (same file name) in out_dir with `quit 1` after its first file write and the
    deliberate-bug comment first (second when the deck's first line is a title, not a comment)."""
    text = deck.read_text()
    w = first_write(text)
    lines = text.splitlines()
    indent = w.line[:len(w.line) - len(w.line.lstrip())]
    lines.insert(w.index + 1, indent + "quit 1")
    bug = BUG.format(what=w.line.strip(), target=w.target)
    lines.insert(0 if lines[0].lstrip().startswith("*") else 1, bug)
    out = Path(out_dir) / deck.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, w


# ---------------------------------------------------------------- the gates

@dataclass(frozen=True)
class Gate:
    """A runner and its deck: module.const names the deck, call(inputs, run_dir) runs the runner, sub is
    the folder under run_dir where the deck runs."""

    module: ModuleType
    const: str
    call: Callable
    sub: str = ""


def _cond():
    return devices.Condition(CORNER, TEMP, limit("devices.vds_v"), 0.0)


def _drift_t_stop() -> float:
    """Just past the shortest run drift_window accepts (twice its averaging window)."""
    return 2.02 * limit("biquad.startup.drift_avg_periods") / limit("biquad.dr.tone_hz")


def _at(x, *extra):
    return (x.net, CORNER, TEMP, x.i_ref, x.c, *extra)


# The stop each deck gets (first_write finds it; the documentation of the choice):
GATES = {
    # echo "* bench op points" > op.txt: the header, before the loop over the points
    "points": Gate(biquad, "DECK", lambda x, r: biquad.run_points(x.net, CORNER, TEMP, x.i_ref, [x.c], r, hold=False)),
    # wrdata step.txt y: after the transient (no write before it), before step_meas.txt
    "step": Gate(biquad, "STEP_DECK", lambda x, r: biquad.run_step(*_at(x), r, hold=False)),
    # echo "op ..." > op.txt: after the op re-solves, before the margins and both AC runs
    "chain": Gate(chain, "DECK", lambda x, r: chain.run_chain(*_at(x), r)),
    # write noise1.raw: after the first noise sweep, before noise_meas.txt and the tail's run
    "noise": Gate(dr, "NOISE_DECK", lambda x, r: dr.run_noise(*_at(x), r)),
    # fourier ... > four.txt: after the transient (no write before it), before tran_out.txt
    "thd": Gate(dr, "THD_DECK", lambda x, r: dr.run_thd(*_at(x, x.amp), r)),
    # echo "* biquad line time constants" > tau.txt: the header, before the loop over the lines
    "tau": Gate(drift, "TAU_DECK", lambda x, r: drift.run_tau(*_at(x), r)),
    # echo "* biquad drift under signal" > drift.txt: the header, before the op and the transient
    "drift": Gate(drift, "DRIFT_DECK", lambda x, r: drift.run_drift(*_at(x, x.amp, _drift_t_stop()), r)),
    # echo "* op point of the noise check" > op.txt: after the op, before its values and the transfers
    "noise_check_circuit": Gate(noise_check, "CIRCUIT_DECK",
                                lambda x, r: noise_check.run_noise_check(*_at(x), r, noise=x.noise()), "circuit"),
    # echo "* devices alone" > alone.txt: after the op, before the currents and the noise runs (the
    # circuit deck runs whole first)
    "noise_check_alone": Gate(noise_check, "ALONE_DECK",
                              lambda x, r: noise_check.run_noise_check(*_at(x), r, noise=x.noise()), "alone"),
    # echo "* biquad power-up bench" > powerup.txt: the header, before the op and the transient
    "powerup": Gate(powerup, "DECK", lambda x, r: powerup.run_powerup(
        *_at(x), r, t_stop=10.1 * limit("biquad.powerup.ramp_s"))),
    # echo "* biquad start-up bench" > startup.txt: the header, before the op and the transient
    "startup": Gate(startup, "DECK", lambda x, r: startup.run_startup(
        *_at(x, min(limit("biquad.startup.ci_ramps_s"))), r)),
    # echo "device vgs id ..." > table.txt: the header, before the loop over Vgs
    "device_sweep": Gate(devices, "DECK", lambda x, r: devices.run_condition(_cond(), r), _cond().tag),
    # write op.raw: after the op (the deck's only write)
    "oppoint": Gate(oppoint, "DECK", lambda x, r: oppoint.run_op(ROOT / "tests" / "cases" / "two_fets.spice",
                                                                 CORNER, TEMP, r)),
}


def real_deck(g: Gate) -> Path:
    return BENCHES / getattr(g.module, g.const).name


@pytest.fixture(scope="module")
def stops_dir() -> Path:
    return fresh_build_dir("runs/bench_stops")


@pytest.fixture(scope="module")
def inputs(stops_dir):
    """The committed tt/27 C 50 MHz setting, the biquad netlist, the committed 1 % THD amplitude there, and
    (on first use) that setting's noise by the intact noise bench, which the noise check starts from."""
    c, i_ref = powerup.setting(CORNER, TEMP)
    rows = json.loads((ROOT / "views" / "biquad" / "dr.json").read_text())["rows"]
    (amp,) = [r["amp_a"] for r in rows if (r["corner"], r["temp_c"]) == (CORNER, TEMP)]
    x = SimpleNamespace(net=biquad_cell().netlist, c=c, i_ref=i_ref, amp=amp, _noise=None)

    def noise():
        if x._noise is None:
            assert dr.NOISE_DECK == BENCHES / "biquad_noise.spice"  # the intact deck, never a damaged copy
            x._noise = dr.run_noise(*_at(x), stops_dir / "noise_intact" / f"{CORNER}_{TEMP:g}")
        return x._noise

    x.noise = noise
    return x


# ---------------------------------------------------------------- the finder

def test_every_deck_is_listed():
    """Every deck in benches/ has its gate here, but the pex deck's (NOT_HERE)."""
    listed = {real_deck(g).name for g in GATES.values()}
    assert listed == {p.name for p in BENCHES.glob("*.spice")} - NOT_HERE
    assert all(getattr(g.module, g.const) == real_deck(g) for g in GATES.values())  # no patch left behind


@pytest.mark.parametrize("gate", sorted(GATES))
def test_first_write_found_in_each_deck(gate, tmp_path):
    """A writing line of the deck's control block; the damaged copy holds `quit 1` right after it, the
    bug comment in its first lines, and otherwise the deck's own lines in their order."""
    deck = real_deck(GATES[gate])
    text = deck.read_text()
    w = first_write(text)
    assert write_target(w.line) == w.target and re.fullmatch(r"[\w.{}$]+", w.target), w
    assert text.splitlines()[w.index] == w.line
    out, w2 = damage(deck, tmp_path)
    assert (out.name, w2) == (deck.name, w)
    bad = out.read_text().splitlines()
    at = 0 if text.lstrip().startswith("*") else 1  # the bug comment: first, or second after a title
    assert bad[at].startswith("* Deliberate test bug (garbled input):")
    k = w.index + 1  # the write line, moved down by the comment
    assert bad[k] == w.line and bad[k + 1].strip() == "quit 1" and bad.count(bad[k + 1]) == 1
    assert [ln for i, ln in enumerate(bad) if i not in (at, k + 1)] == text.splitlines()


@pytest.mark.parametrize("text", [
    ".control\nop\nlet a = b > c\nif a > 1\n  echo \"x > y\"\nend\n* echo x > f.txt\n.endc\necho x > f.txt\n",
    "* no control block\nV1 a 0 1\n.end\n",
    f".control\nop\necho done > {NGSPICE_DONE}\n.endc\n",
], ids=["comparisons_comments_and_after_endc", "no_control_block", "only_the_end_mark"])
def test_first_write_none_raises(text):
    """A '>' in a let, if or quoted text, a comment, a write outside .control, or the end mark alone is no
    write: no stop point."""
    with pytest.raises(ValueError, match="no line of the deck's .control block writes a file"):
        first_write(text)


def test_first_write_prefers_outside_blocks():
    text = (".control\nforeach d $devs\n  echo $d >> a.txt\nend\nwhile k < 2\n  wrdata b.txt v\nend\n"
            "fourier 1e6 v(o) > c.txt\nwrite d.raw\n.endc\n")
    w = first_write(text)
    assert (w.target, w.depth) == ("c.txt", 0)
    inner = first_write(text.replace("fourier 1e6 v(o) > c.txt\nwrite d.raw\n", ""))
    assert (inner.target, inner.depth) == ("a.txt", 1)


# ---------------------------------------------------------------- the stops

@needs_kit
@pytest.mark.parametrize("gate", sorted(GATES))
def test_runner_raises_on_a_deck_that_stops(gate, inputs, stops_dir, monkeypatch):
    """The runner on the damaged copy: ToolStopped from its ngspice run, whose partial output (the file the
    deck wrote before the stop) is there in the run folder, unread."""
    g = GATES[gate]
    real = real_deck(g)
    assert getattr(g.module, g.const) == real
    base = stops_dir / gate
    bad, w = damage(real, base / "damaged")
    if gate.startswith("noise_check"):
        inputs.noise()  # the intact noise run, before any deck is patched
    monkeypatch.setattr(g.module, g.const, bad)
    # the runner is handed the damaged copy, not the intact deck that the other tests run
    assert getattr(g.module, g.const) == bad and bad != real and bad.read_text() != real.read_text()
    run_dir = base / f"{CORNER}_{TEMP:g}"
    with pytest.raises(ToolStopped, match=STOPPED) as e:
        g.call(inputs, run_dir)
    run = (run_dir / g.sub).resolve()
    assert f"see {run / 'ngspice.log'}" in str(e.value)  # this deck's run, not another of the runner's
    assert (run / bad.name).read_text() == bad.read_text()
    left = run / w.target
    assert left.is_file() and left.stat().st_size > 0, f"the stop left no {left}: it proves nothing"
    assert not (run / NGSPICE_DONE).exists()  # the run did not get to its last line
    if gate == "noise_check_alone":  # the circuit deck ran whole before it
        assert all((run_dir / "circuit" / f).is_file() for f in ("op.txt", "transfer.txt"))
