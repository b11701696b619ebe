"""Hdl21 LVS schematics: export every cell through .venv-hdl21 and check the SPICE.

The export needs the separate Hdl21 venv (``.venv-hdl21`` at the repository root,
``pip install sky130-hdl21``); the tests skip when it is missing.
"""
from __future__ import annotations

import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV_PY = ROOT / ".venv-hdl21" / "bin" / "python"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
SUP = ["VGND", "VPWR", "VNB", "VPB"]
L = 0.15

# cell -> (ports in order, {(model, d, g, s, b, W, L): count})
EXPECTED = {
    "inv_1": (["A", "Y", *SUP], {
        (NFET, "Y", "A", "VGND", "VNB", 0.75, L): 1,
        (PFET, "Y", "A", "VPWR", "VPB", 1.00, L): 2,
    }),
    # issue 16's inverters on the adders' domino outputs: inv_1's sizes; the lvt pfets L 0.35 (pfet_01v8_lvt's minimum)
    "inv_1_dvt": (["A", "Y", *SUP], {
        (NFET + "_lvt", "Y", "A", "VGND", "VNB", 0.75, L): 1,
        (PFET + "_hvt", "Y", "A", "VPWR", "VPB", 1.00, L): 2,
    }),
    "inv_1_lvt": (["A", "Y", *SUP], {
        (NFET + "_lvt", "Y", "A", "VGND", "VNB", 0.75, L): 1,
        (PFET + "_lvt", "Y", "A", "VPWR", "VPB", 1.00, 0.35): 2,
    }),
    "inv_4": (["A", "Y", *SUP], {
        (NFET, "Y", "A", "VGND", "VNB", 0.50, L): 4,
        (PFET, "Y", "A", "VPWR", "VPB", 1.27, L): 4,
    }),
    "buf_4": (["A", "X", *SUP], {
        (NFET, "xb", "A", "VGND", "VNB", 0.50, L): 2,
        (PFET, "xb", "A", "VPWR", "VPB", 1.27, L): 2,
        (NFET, "X", "xb", "VGND", "VNB", 0.60, L): 3,
        (PFET, "X", "xb", "VPWR", "VPB", 1.27, L): 3,
    }),
    "tiehilo_1": (["HI", "LO", *SUP], {
        (NFET, "LO", "A", "VGND", "VNB", 0.65, L): 1,
        (PFET, "A", "A", "VPWR", "VPB", 1.00, L): 1,
        (NFET, "B", "B", "VGND", "VNB", 0.65, L): 1,
        (PFET, "HI", "B", "VPWR", "VPB", 1.00, L): 1,
    }),
    "nand2_1": (["A", "B", "Y", *SUP], {
        (NFET, "Y", "B", "nm", "VNB", 0.75, L): 1,
        (NFET, "nm", "A", "VGND", "VNB", 0.75, L): 1,
        (PFET, "Y", "A", "VPWR", "VPB", 1.27, L): 1,
        (PFET, "Y", "B", "VPWR", "VPB", 1.27, L): 1,
    }),
    # issue 16's delay elements: the same sizes in both styles, only the precharge-edge devices' Vt differs
    "dly_1": (["A", "X", *SUP], {
        (NFET + "_lvt", "n1", "A", "VGND", "VNB", 0.42, L): 1,
        (PFET + "_hvt", "n1", "A", "VPWR", "VPB", 0.83, 0.35): 1,
        (NFET, "n2", "n1", "VGND", "VNB", 0.83, L): 1,
        (PFET, "n2", "n1", "VPWR", "VPB", 0.42, 0.45): 1,
        (NFET + "_lvt", "n3", "n2", "VGND", "VNB", 0.42, 0.45): 1,
        (PFET + "_hvt", "n3", "n2", "VPWR", "VPB", 0.83, 0.35): 1,
        (NFET, "X", "n3", "VGND", "VNB", 0.65, L): 1,
        (PFET, "X", "n3", "VPWR", "VPB", 1.00, 0.35): 1,
    }),
    "dly_1_lvt": (["A", "X", *SUP], {
        (NFET + "_lvt", "n1", "A", "VGND", "VNB", 0.42, L): 1,
        (PFET + "_lvt", "n1", "A", "VPWR", "VPB", 0.83, 0.35): 1,
        (NFET + "_lvt", "n2", "n1", "VGND", "VNB", 0.83, L): 1,
        (PFET + "_lvt", "n2", "n1", "VPWR", "VPB", 0.42, 0.45): 1,
        (NFET + "_lvt", "n3", "n2", "VGND", "VNB", 0.42, 0.45): 1,
        (PFET + "_lvt", "n3", "n2", "VPWR", "VPB", 0.83, 0.35): 1,
        (NFET + "_lvt", "X", "n3", "VGND", "VNB", 0.65, L): 1,
        (PFET + "_lvt", "X", "n3", "VPWR", "VPB", 1.00, 0.35): 1,
    }),
    # issue 16's domino style variants: the sizes of their sleep-switch base cells (dand2_1, dao22_1; cells/_hdl.py
    # DOMINO_SIZING) for every common device, no sleep switch; the _lvt cells' pfets L 0.35 (pfet_01v8_lvt's minimum)
    "dand2_1_dvt": (["A", "B", "CLK", "X", *SUP], {
        (PFET + "_hvt", "dyn", "CLK", "VPWR", "VPB", 0.42, L): 1,
        (PFET + "_hvt", "dyn", "X", "VPWR", "VPB", 0.42, L): 1,
        (NFET + "_lvt", "f", "CLK", "VGND", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "A", "n0_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n0_0", "B", "f", "VNB", 0.82, L): 1,
        (NFET, "X", "dyn", "VGND", "VNB", 0.42, L): 1,
        (PFET, "X", "dyn", "VPWR", "VPB", 1.15, L): 1,
    }),
    "dand2_1_lvt": (["A", "B", "CLK", "X", *SUP], {
        (PFET + "_lvt", "dyn", "CLK", "VPWR", "VPB", 0.42, 0.35): 1,
        (PFET + "_lvt", "dyn", "X", "VPWR", "VPB", 0.42, 0.35): 1,
        (NFET + "_lvt", "f", "CLK", "VGND", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "A", "n0_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n0_0", "B", "f", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "X", "dyn", "VGND", "VNB", 0.42, L): 1,
        (PFET + "_lvt", "X", "dyn", "VPWR", "VPB", 1.15, 0.35): 1,
    }),
    "dao22_1_dvt": (["A1", "A2", "B1", "B2", "CLK", "X", *SUP], {
        (PFET + "_hvt", "dyn", "CLK", "VPWR", "VPB", 0.50, L): 1,
        (PFET + "_hvt", "dyn", "X", "VPWR", "VPB", 0.50, L): 1,
        (NFET + "_lvt", "f", "CLK", "VGND", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "A1", "n0_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n0_0", "A2", "f", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "B1", "n1_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n1_0", "B2", "f", "VNB", 0.82, L): 1,
        (NFET, "X", "dyn", "VGND", "VNB", 0.42, L): 1,
        (PFET, "X", "dyn", "VPWR", "VPB", 1.15, L): 1,
    }),
    "dao22_1_lvt": (["A1", "A2", "B1", "B2", "CLK", "X", *SUP], {
        (PFET + "_lvt", "dyn", "CLK", "VPWR", "VPB", 0.50, 0.35): 1,
        (PFET + "_lvt", "dyn", "X", "VPWR", "VPB", 0.50, 0.35): 1,
        (NFET + "_lvt", "f", "CLK", "VGND", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "A1", "n0_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n0_0", "A2", "f", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "dyn", "B1", "n1_0", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "n1_0", "B2", "f", "VNB", 0.82, L): 1,
        (NFET + "_lvt", "X", "dyn", "VGND", "VNB", 0.42, L): 1,
        (PFET + "_lvt", "X", "dyn", "VPWR", "VPB", 1.15, 0.35): 1,
    }),
    "welltap": (["VGND", "VPWR"], {}),
    "fill_1": (SUP, {}),
    "fill_2": (SUP, {}),
    "decap_4": (SUP, {
        (NFET, "VGND", "VPWR", "VGND", "VNB", 0.65, 0.60): 1,
        (PFET, "VPWR", "VGND", "VPWR", "VPB", 0.88, 0.60): 1,
    }),
}


def parse_spice(text: str):
    """(subckt names, {name: ports}, {name: [(model, d, g, s, b, W, L)]}) of an export."""
    # join "+" continuation lines, drop comments
    lines: list[str] = []
    for raw in text.splitlines():
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, cur = {}, {}, None
    for line in lines:
        tok = line.split()
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            ports[cur] = [t for t in tok[2:] if "=" not in t]
            devices[cur] = []
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif tok[0][0] in "xX":
            assert cur, f"instance outside a subckt: {line}"
            pos = [t for t in tok[1:] if "=" not in t]
            params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
            *nets, model = pos
            devices[cur].append((model, *nets, float(params["w"]), float(params["l"])))
    return list(ports), ports, devices


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    if not VENV_PY.exists():
        pytest.skip(f"Hdl21 venv missing ({VENV_PY.relative_to(ROOT)}); "
                    "create it and `pip install sky130-hdl21`")
    out = tmp_path_factory.mktemp("schematic")
    proc = subprocess.run(
        [str(VENV_PY), "-m", "pollen_audit.flow.schematic", "--out", str(out), *EXPECTED],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert proc.returncode == 0, proc.stderr
    return out


@pytest.mark.parametrize("cell", list(EXPECTED))
def test_cell_export(exported, cell):
    name = f"pollen_sc__{cell}"
    path = exported / f"{name}.spice"
    assert path.is_file(), f"{path.name} not written"
    names, ports, devices = parse_spice(path.read_text())
    exp_ports, exp_devices = EXPECTED[cell]
    assert names == [name]
    assert ports[name] == exp_ports
    got = Counter(
        (m, d, g, s, b, round(w, 4), round(l, 4)) for m, d, g, s, b, w, l in devices[name]
    )
    assert got == Counter(exp_devices)


def test_no_leftover_temp_files(exported):
    assert sorted(p.name for p in exported.iterdir()) == sorted(
        f"pollen_sc__{c}.spice" for c in EXPECTED)


def test_unknown_cell_is_bad_input(tmp_path):
    if not VENV_PY.exists():
        pytest.skip("Hdl21 venv missing (.venv-hdl21)")
    proc = subprocess.run(
        [str(VENV_PY), "-m", "pollen_audit.flow.schematic", "--out", str(tmp_path), "no_such_cell"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert proc.returncode == 2
    assert "no_such_cell" in proc.stderr
