"""Where the machine's kits and flows are: only from the environment ($PDK_ROOT, $FLOW_HOME).

No path of one machine is written into the code; a missing variable is bad input (exit 2) with a
message that names it.
"""
from __future__ import annotations

import os
from pathlib import Path

from .report import BadInput


def _from_env(var: str, what: str, probe: str) -> Path:
    v = os.environ.get(var)
    if not v:
        raise BadInput(f"${var} is not set: it must point at {what}")
    p = Path(v)
    if not (p / probe).exists():
        raise BadInput(f"${var}={v}: {p / probe} not found ({what})")
    return p


def pdk_root() -> Path:
    """$PDK_ROOT, the folder that holds sky130A."""
    return _from_env("PDK_ROOT", "the folder that holds sky130A", "sky130A")


def build_dir() -> Path:
    """Where everything generated goes: $POLLEN_BUILD, else build/ beside the package (the repository's
    build/). The tests give each session a fresh folder, so no test reads what an earlier run left."""
    return Path(os.environ.get("POLLEN_BUILD") or Path(__file__).resolve().parents[1] / "build").resolve()


def flow_home() -> Path:
    """$FLOW_HOME, OpenROAD-flow-scripts' flow folder."""
    return _from_env("FLOW_HOME", "OpenROAD-flow-scripts' flow folder", "Makefile")
