"""The noise bench checked by a second method: at the check frequencies, the bench's output density
against a composition from the dominant devices, each simulated apart from the bench.

For each device (the transistors carrying at least noise_check_cover of the itemised density power
at each check frequency, by the bench's own breakdown, which only chooses them; and every kit poly
resistor, which the bench's breakdown does not itemise):
  S_k(f)  its noise current alone, terminals held at the circuit's op voltages (benches/
          noise_device_alone.spice): a transistor's drain current, a resistor's end current (a
          res_xhigh_po's with its body's thermal noise added as the noise bench adds it,
          heliq/benches/resnoise.py);
  Z_k(f)  its transfer to the output: an AC run of the circuit with a current injected across it
          (drain to source, or end to end) and nothing else excited (benches/biquad_noise_check.spice).
The composition sqrt(sum_k |Z_k|^2 S_k) must lie within noise_check_rel_tol of the bench's density:
a factor of 2 in power (41 % in amplitude) cannot pass.
"""
from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..runs import fresh_dir, run_ngspice, setup_spice, spiceinit
from ..sizing.oppoint import logical_lines
from ..spec import limit
from .biquad import BENCH_TOP, Control, bench_options
from .dr import Noise, bench_pars, device_of, run_noise
from .resnoise import with_body_noise

CIRCUIT_DECK = ROOT / "benches" / "biquad_noise_check.spice"
ALONE_DECK = ROOT / "benches" / "noise_device_alone.spice"


@dataclass(frozen=True)
class Leaf:
    """A kit device of the netlist, as the bench instances it."""

    path: str  # "x1.xrm.xmns"
    model: str  # "sky130_fd_pr__nfet_01v8"
    nodes: tuple[str, ...]  # hierarchical nets, lower case, in the instance's order
    params: tuple[str, ...]  # "name=value" as written

    @property
    def pair(self) -> tuple[int, int]:
        """(noise terminal, injection return): a transistor's drain and source, a resistor's ends."""
        if "fet" in self.model:
            return 0, 2
        if "__res_" in self.model:
            return 0, 1
        raise ValueError(f"{self.path}: no noise composition for model {self.model}")

    @property
    def bsim(self) -> str | None:
        """The BSIM instance inside the kit's transistor subcircuit, for its current."""
        return f"m.{self.path}.m{self.model}" if "fet" in self.model else None


def _lines(text: str) -> list[str]:
    """The netlist's logical lines (continuations joined, comments dropped)."""
    return logical_lines(text, None)


def leaves(netlist: str, top: str = BENCH_TOP) -> dict[str, Leaf]:
    """Every instance of a subcircuit the netlist does not define (a kit device), subcircuits
    expanded from the bench's top instance; raises on what the composition cannot copy alone
    (parameters passed down the hierarchy)."""
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for ln in _lines(netlist):
        t = ln.split()
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            subckts[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subckts[cur][1].append(ln)
    found: dict[str, Leaf] = {}

    def walk(ln: str, prefix: str, netmap: dict[str, str]):
        t = re.split(r"\s+", ln.strip())
        pos, kw = [w for w in t[1:] if "=" not in w], tuple(w for w in t[1:] if "=" in w)
        name, sub = prefix + t[0].lower(), pos[-1].lower()
        nets = tuple(netmap.get(n.lower(), n.lower() if n == "0" or not prefix else prefix + n.lower())
                     for n in pos[:-1])
        if sub not in subckts:
            if any("{" in p or "'" in p for p in kw):
                raise ValueError(f"{name}: parameter expressions are not copied alone: {kw}")
            found[name] = Leaf(name, pos[-1], nets, kw)
            return
        ports, body = subckts[sub]
        if kw or len(ports) != len(nets):
            raise ValueError(f"{name}: {sub} instanced with parameters {kw} or {len(nets)} nets for {len(ports)} ports")
        for b in body:
            if b[0] in "xX":
                walk(b, name + ".", dict(zip(ports, nets)))
            elif b[0] not in ".":
                raise ValueError(f"{name}: element {b.split()[0]} is not a kit device")

    walk(top, "", {})
    return found


def _freq_block(freqs) -> list[str]:
    n = len(freqs)  # one longer: ngspice makes a one-element vector a scalar
    return [f"let nf = {n}", f"let fl = vector({n + 1})"] + [f"let fl[{k}] = {f:.10g}" for k, f in enumerate(freqs)]


def _pick(noise: Noise, freqs, cover: float) -> list[str]:
    """Devices (by the bench's breakdown) carrying >= cover of the itemised density power at each
    frequency. ngspice's noise summary itemises the transistors but not the kit's poly resistors
    (res_high_po's body and heads are behavioural R elements), so the coverage is counted against
    what is itemised; run_noise_check composes every poly resistor besides (~22 % of the power at
    30 MHz with the Q-enhancement amplifiers' resistors, tt/27 C, VCQ = 0)."""
    picked: list[str] = []
    for f in freqs:
        power: dict[str, float] = {}
        for key in noise.components:
            dev = device_of(key, noise.components)
            if dev is not None:
                power[dev] = power.get(dev, 0.0) + noise.density_at(f, key) ** 2
        total = sum(power.values())
        if not (math.isfinite(total) and total > 0):
            raise RuntimeError(f"at {f:g} Hz the bench's breakdown itemises a noise power of {total!r}")
        acc = sum(power[d] for d in picked if d in power)
        for dev in sorted(power, key=lambda d: -power[d]):
            if acc >= cover * total:
                break
            if dev not in picked:
                picked.append(dev)
                acc += power[dev]
        if not acc >= cover * total:
            raise RuntimeError(f"at {f:g} Hz the devices carry {acc / total:.3f} of the noise power, < {cover}")
    return picked


@dataclass(frozen=True)
class NoiseCheck:
    freqs: tuple[float, ...]
    bench: tuple[float, ...]  # the bench's total density, A/sqrt(Hz), at each frequency
    composed: tuple[float, ...]  # sqrt(sum |Z|^2 S) over the devices, A/sqrt(Hz)
    cover: tuple[float, ...]  # share of the bench's density power: the picked devices (its breakdown) + the resistors (composed)
    cover_itemised: tuple[float, ...]  # their share of what the breakdown itemises (poly resistors are not)
    devices: tuple[str, ...]
    alone: dict  # device -> (S at each f, A^2/Hz)
    transfer: dict  # device -> (|Z| at each f, A/A)
    id_rel: dict  # transistor -> |Id alone / Id in the circuit - 1|

    @property
    def ratios(self) -> tuple[float, ...]:
        return tuple(c / b for c, b in zip(self.composed, self.bench))

    def errors(self) -> list[str]:
        errs = composition_errors(self.freqs, self.composed, self.bench)
        tol = limit("biquad.dr.noise_check_id_rel_tol")
        errs += [f"{d}: alone it carries {r:.3%} more or less current than in the circuit (> {tol:.0%})"
                 for d, r in self.id_rel.items() if not r <= tol]
        return errs


def current_rel(dev: str, i_bench: float | None, i_alone: float | None) -> float:
    """|Id alone / Id in the circuit - 1| of a transistor simulated alone at the circuit's terminal
    voltages (either sign of current); a current missing, zero in the circuit or no number raises."""
    if i_bench is None or i_alone is None or not (math.isfinite(i_bench) and math.isfinite(i_alone)) or i_bench == 0:
        raise RuntimeError(f"{dev}: no drain current in the circuit ({i_bench!r}) or alone ({i_alone!r})")
    return abs(i_alone / i_bench - 1)


def composition_errors(freqs, composed, bench) -> list[str]:
    """The composition against the bench's density at each frequency, within noise_check_rel_tol."""
    tol = limit("biquad.dr.noise_check_rel_tol")
    if len(freqs) != len(composed) or len(freqs) != len(bench) or not freqs:
        raise ValueError("composition_errors: one composed and one bench density per frequency")
    return [f"{f:g} Hz: composed {c:.4g} against the bench's {b:.4g} A/sqrt(Hz) (ratio {c / b:.3f}, window 1 +- {tol})"
            for f, c, b in zip(freqs, composed, bench) if not (b > 0 and abs(c / b - 1) <= tol)]


def _read(path: Path, tag: str, n: int) -> list[list[str]]:
    if not path.exists():
        raise RuntimeError(f"the noise check wrote no {path}")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.split()[:1] == [tag]]
    if any(len(r) != n for r in rows):
        raise RuntimeError(f"{path}: a '{tag}' line without {n} fields")
    return rows


def _by_freq(rows: list[list[str]], freqs) -> dict[str, tuple[float, ...]]:
    """'tag key f value' rows, in the deck's order -> key: values at freqs (each f checked)."""
    out: dict[str, list[float]] = {}
    for _tag, key, f, val in rows:
        got = out.setdefault(key, [])
        if len(got) >= len(freqs) or abs(float(f) / freqs[len(got)] - 1) > 1e-4:
            raise RuntimeError(f"{key}: a value at {f} Hz out of the order of the check frequencies {freqs}")
        got.append(float(val))
    if any(len(v) != len(freqs) for v in out.values()):
        raise RuntimeError(f"a device with values at fewer than {len(freqs)} frequencies")
    return {k: tuple(v) for k, v in out.items()}


def injections(ls: list[Leaf]) -> list[str]:
    """The circuit deck's current sources, one across each device's noise pair (drain to source, end
    to end), off (ac 0) until the deck turns one on."""
    return [f"IJ{k} {lf.nodes[lf.pair[0]]} {lf.nodes[lf.pair[1]]} dc 0 ac 0" for k, lf in enumerate(ls)]


def alone_body(ls: list[Leaf], v: dict[str, float]) -> tuple[list[str], list[str]]:
    """The devices-alone deck: each device k with its terminals held by sources VT<k>_<j> at the
    circuit's op voltages v (terminal 1, a gate or a resistor's second end, carries ac 1: the noise
    analysis's input), its output o<k> the current of its noise terminal's source; and the BSIM
    instances of its transistors, for their currents."""
    body, afets = [], []
    for k, lf in enumerate(ls):
        ts = [f"t{k}_{j}" for j in range(len(lf.nodes))]
        body += [f"VT{k}_{j} {t} 0 dc {v[n]:.10g}" + (" ac 1" if j == 1 else "") for j, (t, n) in enumerate(zip(ts, lf.nodes))]
        # a res_xhigh_po's body noise is added as in the noise bench (resnoise: the kit model has none)
        body += with_body_noise(f"XD{k} {' '.join(ts)} {lf.model} {' '.join(lf.params)}").splitlines()
        body.append(f"HO{k} o{k} 0 VT{k}_{lf.pair[0]} 1")
        if lf.bsim:
            afets.append(f"m.xd{k}.m{lf.model}")
    return body, afets


def run_noise_check(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path,
                    noise: Noise | None = None) -> NoiseCheck:
    d = limit("biquad.dr")
    freqs = tuple(float(f) for f in d["noise_check_f_hz"])
    run_dir = Path(run_dir)
    noise = noise or run_noise(netlist, corner, temp_c, i_ref, c, run_dir / "noise")
    picked = _pick(noise, freqs, d["noise_check_cover"])
    leaf = leaves(netlist)
    missing = [x for x in picked if "x1." + x not in leaf]
    if missing:
        raise RuntimeError(f"noise components with no device in the netlist: {missing}")
    # every kit poly resistor too: the bench's summary does not itemise them, so the composition
    # counts their noise itself (each alone, times its injected transfer)
    res = sorted(k[3:] for k, lf in leaf.items() if "__res_" in lf.model)
    devs = picked + [r for r in res if r not in picked]
    ls = [leaf["x1." + x] for x in devs]
    fets = [lf.bsim for lf in ls if lf.bsim]
    nodes = sorted({n for lf in ls for n in lf.nodes if n != "0"})

    # the circuit: op voltages and currents, transfers
    run = fresh_dir(run_dir / "circuit")
    (run / "setup.spice").write_text(setup_spice(corner, temp_c, bench_pars(i_ref, c)) + bench_options())
    (run / "biquad.spice").write_text(netlist)
    inj = injections(ls)
    ctl = [".control", *_freq_block(freqs), f"set injs = ( {' '.join(f'ij{k}' for k in range(len(ls)))} )",
           f"set nodes = ( {' '.join(nodes)} )", f"set fets = ( {' '.join(fets)} )", ".endc"]
    (run / "check.spice").write_text("\n".join(inj + ctl) + "\n")
    spiceinit(run)
    shutil.copy(CIRCUIT_DECK, run / CIRCUIT_DECK.name)
    run_ngspice(CIRCUIT_DECK.name, run)
    v = {r[1]: float(r[2]) for r in _read(run / "op.txt", "v", 3)}
    v["0"] = 0.0
    id_bench = {r[1]: float(r[2]) for r in _read(run / "op.txt", "id", 3)}
    z = _by_freq(_read(run / "transfer.txt", "z", 4), freqs)

    # each device alone
    alone_run = fresh_dir(run_dir / "alone")
    (alone_run / "setup.spice").write_text(setup_spice(corner, temp_c))
    body, afets = alone_body(ls, v)
    ctl = [".control", *_freq_block(freqs), f"set ks = ( {' '.join(str(k) for k in range(len(ls)))} )",
           f"set fets = ( {' '.join(afets)} )", ".endc"]
    (alone_run / "devices.spice").write_text("\n".join(body + ctl) + "\n")
    spiceinit(alone_run)
    shutil.copy(ALONE_DECK, alone_run / ALONE_DECK.name)
    run_ngspice(ALONE_DECK.name, alone_run)
    id_alone = {r[1]: float(r[2]) for r in _read(alone_run / "alone.txt", "id", 3)}
    s = _by_freq(_read(alone_run / "alone.txt", "n", 4), freqs)

    alone, transfer, id_rel = {}, {}, {}
    for k, (dev, lf) in enumerate(zip(devs, ls)):
        if str(k) not in s or f"ij{k}" not in z:
            raise RuntimeError(f"{dev}: the noise check gave no density alone or no transfer")
        alone[dev] = tuple(x ** 2 for x in s[str(k)])
        transfer[dev] = z[f"ij{k}"]
        if lf.bsim:
            id_rel[dev] = current_rel(dev, id_bench.get(lf.bsim), id_alone.get(f"m.xd{k}.m{lf.model}"))
    composed = tuple(math.sqrt(sum(transfer[x][i] ** 2 * alone[x][i] for x in devs)) for i in range(len(freqs)))
    bench = tuple(noise.density_at(f) for f in freqs)
    share = tuple(sum(noise.density_at(f, key) ** 2 for key in noise.components
                      if device_of(key, noise.components) in picked) / noise.density_at(f) ** 2 for f in freqs)
    itemised = tuple(sum(noise.density_at(f, key) ** 2 for key in noise.components
                         if device_of(key, noise.components) is not None) for f in freqs)
    cover_itemised = tuple(c * noise.density_at(f) ** 2 / t for c, f, t in zip(share, freqs, itemised))
    # of the bench's density power: the picked devices by the bench's breakdown, the resistors by
    # the composition (which the bench does not itemise)
    cover = tuple(c + sum(transfer[x][i] ** 2 * alone[x][i] for x in res) / bench[i] ** 2
                  for i, c in enumerate(share))
    return NoiseCheck(freqs, bench, composed, cover, cover_itemised, tuple(devs), alone, transfer, id_rel)
