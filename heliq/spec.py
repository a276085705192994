"""The one spec file (spec/limits.toml): every limit of the project is read from here."""
from __future__ import annotations

import functools
import tomllib

from . import ROOT

SPEC_FILE = ROOT / "spec" / "limits.toml"


@functools.cache
def spec() -> dict:
    with open(SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def limit(path: str):
    """A value by dotted path, e.g. limit('gm_stage.pex.gm_delta_max')."""
    d = spec()
    for k in path.split("."):
        d = d[k]
    return d
