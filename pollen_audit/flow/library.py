"""The proving library's sources: one folder per cell under cells/.

cells/<dir>/<dir>.stick   stick diagram (layout source)
cells/<dir>/netlist.py    Hdl21 schematic (LVS source, exported by pollen_audit.flow.schematic)
cells/<dir>/<dir>.v       Verilog functional model
cells/<dir>/cell.toml     kind (logic|seq|domino|tie|decap|tap|fill), the kit's nearest cell, role (delay, domino-output)
"""
from __future__ import annotations

import fnmatch
import os
import re
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .. import env
from ..report import BadInput
from . import template as T

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
BUILD = env.build_dir()         # $POLLEN_BUILD or build/ (pollen_audit.env)


@dataclass(frozen=True)
class CellSource:
    folder: Path

    @property
    def key(self) -> str:
        return self.folder.name

    @property
    def name(self) -> str:
        return T.cell_name(self.key)

    @property
    def stick(self) -> Path:
        return self.folder / f"{self.key}.stick"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.key}.v"

    @cached_property
    def meta(self) -> dict:
        p = self.folder / "cell.toml"
        return tomllib.loads(p.read_text()) if p.exists() else {}

    @property
    def kind(self) -> str:
        return self.meta.get("kind", "logic")

    @property
    def kit(self) -> str | None:
        return self.meta.get("kit")

    @property
    def role(self) -> str | None:
        """cell.toml ``role``: e.g. "delay" for a clock delay element (a logic cell that is meant to be slow),
        "domino-output" for inv_1's Vt variants on the adders' domino outputs (targets.NO_SPEED_GOAL)."""
        return self.meta.get("role")

    @cached_property
    def sites(self) -> int:
        m = re.search(r"^\s*sites\s+(\d+)", self.stick.read_text(), re.M)
        return int(m.group(1)) if m else 0

    @property
    def width_um(self) -> float:
        return round(self.sites * T.SITE_W, 4)

    @property
    def area_um2(self) -> float:
        return round(self.width_um * T.ROW_H, 4)

    @cached_property
    def pins(self) -> dict:
        """Signal pins from the Verilog model: {'inputs': [...], 'outputs': [...]} in port order."""
        text = self.verilog.read_text() if self.verilog.exists() else ""
        ins = re.findall(r"\binput\s+(?:wire\s+)?(\w+)", text)
        outs = re.findall(r"\boutput\s+(?:wire\s+|reg\s+)?(\w+)", text)
        return {"inputs": ins, "outputs": outs}


def cells(patterns: list[str] | None = None) -> list[CellSource]:
    found = [CellSource(d) for d in sorted(CELLS_DIR.iterdir())
             if d.is_dir() and (d / f"{d.name}.stick").exists()]
    if not patterns:
        return found
    for p in patterns:        # a pattern that names nothing is a typo, not an empty library (exit 2)
        if not any(fnmatch.fnmatch(c.key, p) or fnmatch.fnmatch(c.name, p) for c in found):
            raise BadInput(f"--cells {p!r}: no such cell under cells/ (names or globs such as 'inv_*')")
    return [c for c in found if any(fnmatch.fnmatch(c.key, p) or fnmatch.fnmatch(c.name, p) for p in patterns)]


def platform_generator():
    """platform/pollen_sc/generate.py as a module: our ORFS platform (tech LEF, tracks) from the template."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("pollen_platform_generate", REPO / "platform/pollen_sc/generate.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def write_tech_lef(out: Path = BUILD / "lef" / "pollen_sc.tlef") -> Path:
    """Our tech LEF (the kit's layers and vias, our site and track pitches) for the checks and the flow."""
    gen = platform_generator()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(gen.tech_lef(gen.kit_tlef().read_text()))
    return out


def tap_cell() -> CellSource:
    return next(c for c in cells() if c.kind == "tap")


def pdk_root() -> Path:
    return env.pdk_root()


def kit_lef() -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def kit_sizes() -> dict:
    """SIZE of every sky130_fd_sc_hd macro (um), read from the kit's LEF."""
    sizes, cur = {}, None
    for line in kit_lef().read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            cur = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and cur:
            sizes[cur] = (float(m.group(1)), float(m.group(2)))
    return sizes
