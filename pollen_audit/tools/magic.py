"""Magic runs: GDS and LEF out, full-style DRC, extraction for LVS and for PEX (R and C).

Every run happens inside a build folder (Magic's ext2sim/ext2spice write into the current
folder). Scripts are generated Tcl, run as
``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl``.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import env
from ..report import ToolError


UNITS_PER_UM = 200            # Magic internal units at `magscale 1 2`: 0.005 um, sky130's manufacturing grid


def to_magic(v_um: float) -> int:
    """um -> Magic units (magscale 1 2); a value off the 0.005 um grid is an error."""
    n = v_um * UNITS_PER_UM
    if abs(n - round(n)) > 1e-6:
        raise ValueError(f"{v_um} um is off the {1 / UNITS_PER_UM} um grid")
    return int(round(n))


def rcfile() -> Path:
    return env.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def run_tcl(body: str, cwd: Path, name: str = "run", timeout: int = 1800) -> str:
    """Run a Tcl body in Magic inside `cwd`; returns stdout. Raises on a non-zero exit."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    script = cwd / f"{name}.tcl"
    script.write_text("drc off\n" + body + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
                       cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0:
        raise ToolError(f"magic {name} failed in {cwd}: {p.stderr[-2000:]}")
    return p.stdout


# ---------------------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    cell: str
    count: int
    why: dict = field(default_factory=dict)     # rule text -> number of error boxes
    boxes: dict = field(default_factory=dict)   # rule text -> first few boxes (um)

    @property
    def rules(self) -> list[str]:
        return sorted(self.why)


_DRC_TCL = """
load {top}
select top cell
{flatten}
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "POLLEN_DRC_COUNT $n"
foreach {{why boxes}} [drc listall why] {{ puts "POLLEN_DRC_WHY [llength $boxes] $why"; foreach b [lrange $boxes 0 4] {{ puts "POLLEN_DRC_BOX $b" }} }}
"""


def drc(mag_dir: Path, top: str, flatten: bool = True, prelude: str = "", timeout: int = 1800) -> DrcResult:
    """Full-style DRC of `top` (flattened first, so that every interaction across cells is seen).
    ``prelude``: Tcl run before it (e.g. reading a GDS instead of .mag files)."""
    flat = f"flatten {top}_flat\nload {top}_flat\nselect top cell" if flatten else ""
    out = run_tcl(prelude + _DRC_TCL.format(top=top, flatten=flat), mag_dir, f"drc_{top}", timeout=timeout)
    return parse_drc(top, out)


def parse_drc(top: str, out: str) -> DrcResult:
    """The count, rule texts and boxes (um) that _DRC_TCL prints."""
    m = re.search(r"POLLEN_DRC_COUNT (\d+)", out)
    if not m:
        raise ToolError(f"magic DRC of {top}: no count in output\n{out[-2000:]}")
    why, boxes, cur = {}, {}, None
    for line in out.splitlines():
        w = re.match(r"POLLEN_DRC_WHY (\d+) (.*)", line)
        b = re.match(r"POLLEN_DRC_BOX (.*)", line)
        if w:
            cur = w.group(2).strip("{}")
            why[cur] = int(w.group(1))
        elif b and cur:
            boxes.setdefault(cur, []).append(tuple(round(float(v) / UNITS_PER_UM, 3) for v in b.group(1).split()))
    return DrcResult(top, int(m.group(1)), why, boxes)


# ---------------------------------------------------------------------------- GDS / LEF
def write_gds(mag_dir: Path, cells: list[str], gds: Path, top: str | None = None) -> Path:
    """A GDS of the hierarchy under `top`, or (no top) a library GDS holding `cells` as top cells."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    if top:
        run_tcl(f"load {top}\ngds write {gds}", mag_dir, f"gds_{top}")
        return gds
    # Magic writes one hierarchy: place every cell in a holder, write, then drop the holder.
    import klayout.db as kdb
    holder = "pollen_lib_holder"
    write_array(mag_dir, holder, [Placement(c, 0, 0, 0, 0) for c in cells])
    tmp = gds.with_suffix(".holder.gds")
    run_tcl(f"load {holder}\ngds write {tmp}", mag_dir, "gds_lib")
    layout = kdb.Layout()
    layout.read(str(tmp))
    layout.delete_cell(layout.cell(holder).cell_index())
    layout.write(str(gds))
    tmp.unlink()
    return gds


def write_lef(mag_dir: Path, cell: str, lef_dir: Path) -> Path:
    lef_dir = Path(lef_dir).resolve()
    lef_dir.mkdir(parents=True, exist_ok=True)
    run_tcl(f"load {cell}\nlef write {lef_dir / cell}.lef", mag_dir, f"lef_{cell}")
    return lef_dir / f"{cell}.lef"


# ---------------------------------------------------------------------------- extraction
def extract_lvs(mag_dir: Path, cell: str, out: Path) -> Path:
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f"""load {cell}
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {out}
"""
    run_tcl(body, mag_dir, f"lvs_{cell}")
    return out


def extract_pex(mag_dir: Path, cell: str, out: Path) -> Path:
    """Extraction with parasitic R (extresist) and C, every value kept (cthresh/rthresh 0)."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f"""load {cell}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
"""
    run_tcl(body, mag_dir, f"pex_{cell}")
    canonical_parasitics(out)
    return out


_PARASITIC = re.compile(r"^([CR])\d+\s")


def canonical_parasitics(netlist: Path) -> None:
    """Sort each subcircuit's parasitic capacitors and resistors (``C<n>``/``R<n>`` lines from ext2spice) by
    their nodes and value and number them again, in place. Magic writes the coupling capacitors in an order
    that changes from one extraction of the same layout to the next (the same elements, other names), and
    ngspice's sums then differ in the last bits: a delay measured where the waveform is ill-conditioned
    (a slow input ramp into a domino gate) moved by 30 % between two extractions. In canonical order
    the same layout gives the same netlist text, and the same simulation."""
    lines = Path(netlist).read_text().splitlines()
    out, para, at = [], [], None
    for line in lines:
        m = _PARASITIC.match(line)
        if m:
            if at is None:
                at = len(out)
            para.append((m.group(1), line.split(None, 1)[1]))
            continue
        if line.strip().lower().startswith(".ends") and para:
            out[at:at] = _numbered(para)
            para, at = [], None
        out.append(line)
    if para:
        out[at:at] = _numbered(para)
    Path(netlist).write_text("\n".join(out) + "\n")


def _numbered(para: list) -> list[str]:
    n = {"C": 0, "R": 0}
    res = []
    for kind, rest in sorted(para):
        res.append(f"{kind}{n[kind]} {rest}")
        n[kind] += 1
    return res


# ---------------------------------------------------------------------------- placement (.mag with `use`)
@dataclass
class Placement:
    cell: str
    x_um: float
    y_um: float
    width_um: float
    height_um: float            # the cell's row height: a flip about X keeps the cell in its row
    mirror_x: bool = False      # flipped about X, as alternate rows are placed
    mirror_y: bool = False

    def use_lines(self, inst: str) -> list[str]:
        w, h = to_magic(self.width_um), to_magic(self.height_um)
        x, y = to_magic(self.x_um), to_magic(self.y_um)
        a, c = (-1, x + w) if self.mirror_y else (1, x)
        e, f = (-1, y + h) if self.mirror_x else (1, y)
        return [f"use {self.cell} {inst}", "timestamp 0", f"transform {a} 0 {c} 0 {e} {f}", f"box 0 0 {w} {h}"]


def write_array(mag_dir: Path, top: str, placements: list[Placement]) -> Path:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for i, p in enumerate(placements):
        lines += p.use_lines(f"i{i}")
    lines.append("<< end >>")
    path = Path(mag_dir) / f"{top}.mag"
    path.write_text("\n".join(lines) + "\n")
    return path
