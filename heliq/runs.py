"""Running field tools in their own run folders: one folder per worker, one thread per ngspice run.

Shared by the sign-off runners and the sizing code; verdicts come from structured output
(measure files, raw files, JSON), never from the logs written here.
"""
from __future__ import annotations

import math
import numbers
import os
import shutil
import subprocess
from pathlib import Path

from .spec import limit
from .tech import kit_file


def finite_number(x) -> bool:
    """A reading that a gate may judge: a finite real number (a bool, None, text, NaN or inf is none; the
    gates write such a figure "not measured", never pass it)."""
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)


class ToolStopped(RuntimeError):
    """A tool run that did not finish. Whatever it wrote before it stopped (a report database declared at the
    start, the measures of the first analyses) is never read: it is the result of some rules, or none."""


def _status(code: int) -> str:
    return f"killed by signal {-code}" if code < 0 else f"exit status {code}"


def run_tool(cmd: list[str], cwd: Path, log_name: str, env: dict | None = None,
             done: Path | None = None) -> subprocess.CompletedProcess:
    """Run one tool with its input closed, its output to a log in the run folder; never parse that log for a
    verdict. The run must finish, or ToolStopped is raised before any of its output is read:
    - an exit status other than 0 (KLayout on a raise in a deck or script, ngspice on a fatal error or `quit 1`,
      any tool killed by a signal);
    - `done`, where given: a file the run writes as its last act, only when every part of it went through
      without an error: the drivers of the tools that exit 0 whatever happens (Magic: flow/magic_run.tcl,
      netgen: flow/netgen_lvs.tcl), the last line of our own KLayout scripts (flow/*.py, npc_check.drc) and
      of every bench deck (run_ngspice), so that a script that ends itself early fails too. It is removed
      before the run; its absence after the run fails."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    if done is not None:
        done = Path(done)
        done.unlink(missing_ok=True)
    e = dict(os.environ)
    e.update(env or {})
    with open(cwd / log_name, "w") as log:
        proc = subprocess.run(cmd, cwd=cwd, env=e, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                              check=False)
    tool = Path(cmd[0]).name
    if proc.returncode != 0:
        raise ToolStopped(f"{tool} did not finish ({_status(proc.returncode)}): its output is not read; "
                          f"see {cwd / log_name}")
    if done is not None and not done.is_file():
        raise ToolStopped(f"{tool} did not finish (exit status 0, but no {done.name}, the file its run writes as "
                          f"its last act: a step stopped with an error or ended early): its output is not read; "
                          f"see {cwd / log_name}")
    return proc


NGSPICE_DONE = "ngspice.done"  # written by the last control line of every bench deck (benches/*.spice)


def run_ngspice(deck: str, run: Path, log_name: str = "ngspice.log") -> subprocess.CompletedProcess:
    """ngspice in batch mode on one bench deck (a file name in the run folder `run`). The deck's last control line
    writes ngspice.done (`echo done > ngspice.done`): a deck that ends early with a bare `quit` (exit status 0)
    fails like one stopped by `quit 1` or a fatal error (run_tool)."""
    return run_tool(["ngspice", "-b", deck], run, log_name, done=Path(run).resolve() / NGSPICE_DONE)


def fresh_dir(path: Path) -> Path:
    path = Path(path).resolve()
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def spiceinit(run_dir: Path) -> None:
    """The kit's spinit as .spiceinit (nf handling), one thread per ngspice run."""
    text = kit_file("ngspice_spinit").read_text()
    (Path(run_dir) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def check_corner(corner: str, temp_c: float) -> None:
    """A process corner and temperature the project simulates (spec/limits.toml [pvt]); else raise."""
    corners = limit("pvt.corners")
    if corner not in corners:
        raise ValueError(f"corner {corner!r}: legal values are {corners} (spec/limits.toml [pvt])")
    lo, hi = min(limit("pvt.temps_c")), max(limit("pvt.temps_c"))
    if not isinstance(temp_c, (int, float)) or not lo <= temp_c <= hi:
        raise ValueError(f"temp_c={temp_c!r}: legal range is {lo:g}..{hi:g} C")


def setup_spice(corner: str, temp_c: float, params: dict[str, float] | None = None) -> str:
    """.lib (the combined kit library, several times faster to load), .temp and .params for a deck."""
    check_corner(corner, temp_c)
    lib = kit_file("ngspice_lib")
    lines = [f".lib {lib} {corner}", f".temp {temp_c:g}"]
    lines += [f".param {k}={v:.10g}" for k, v in (params or {}).items()]
    return "\n".join(lines) + "\n"


def read_measures(path: Path, names) -> dict[str, float]:
    """key value lines written by a bench's echo; every measure must be there and a finite number
    (ngspice exits 0 when a .meas fails; a nan or inf is no measure)."""
    vals = {}
    if Path(path).exists():
        for ln in Path(path).read_text().splitlines():
            t = ln.split()
            if len(t) == 2:
                try:
                    vals[t[0]] = float(t[1])
                except ValueError:
                    pass
    missing = [n for n in names if n not in vals or not math.isfinite(vals[n])]
    if missing:
        raise RuntimeError(f"bench measures missing or failed: {missing} (in {path})")
    return vals


def read_ascii_raw(path: Path) -> dict[str, list[float]]:
    """Vectors of an ngspice ASCII raw file (`set filetype=ascii`, `write`), real data only.
    Names are stripped of the i()/v() wrapper that ngspice puts round device parameters."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no raw file {path}: a saved vector was missing (see the log beside it)")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as e:
        raise RuntimeError(f"{path} is not an ngspice ASCII raw file") from e
    names = []
    for ln in lines[iv + 1: iv + 1 + nvar]:
        n = ln.split("\t")[2] if "\t" in ln else ln.split()[1]
        if n[:2] in ("i(", "v(") and n.endswith(")"):
            n = n[2:-1]
        names.append(n)
    nums = []
    for ln in lines[ival + 1:]:
        t = ln.split()
        if t:
            v = t[-1]
            if "," in v:  # a complex plot: keep the real part, which must be all there is
                re, im = (float(x) for x in v.split(","))
                if im != 0:
                    raise RuntimeError(f"{path}: complex values; read them with another reader")
                v = re
            nums.append(float(v))
    if len(nums) != nvar * npts:
        raise RuntimeError(f"{path}: {len(nums)} values for {nvar} variables x {npts} points")
    return {n: nums[i::nvar] for i, n in enumerate(names)}


def jobs() -> int:
    """How many tool runs go in parallel: HELIQ_JOBS (the Makefile passes NPROC), else the CPUs
    this process may use."""
    v = os.environ.get("HELIQ_JOBS", "")
    if v:
        if not v.isdigit() or int(v) < 1:
            raise ValueError(f"HELIQ_JOBS={v!r}: must be a whole number >= 1")
        return int(v)
    return max(1, len(os.sched_getaffinity(0)))


def source_hash(root: Path | None = None) -> str:
    """The commit the sources are at, '-dirty' added when a file under heliq/, benches/ or spec/ differs
    from it (a view names the run that made it); 'unknown' outside a git checkout."""
    from . import ROOT

    root = root or ROOT
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "heliq", "benches", "spec"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-dirty" if dirty else "")
