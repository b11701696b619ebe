"""Evaluate a cell's Verilog functional model with Icarus Verilog.

A model is a plain combinational module, e.g.::

    module pollen_sc__inv_1(input A, output Y); assign Y = ~A; endmodule

It may declare ``supply1 VPWR; supply0 VGND;`` (or have VPWR/VGND/VPB/VNB ports, which the
testbench ties to 1/0). A tie cell has outputs only (``assign HI = 1'b1; assign LO = 1'b0;``).

``truth_table(path)`` generates a testbench that applies every input vector, runs ``iverilog``
and ``vvp`` and returns ``{input_tuple: output_tuple}`` (tuples of 0/1 in port order; an output
that is X or Z is returned as ``None``). Results are cached under ``build/vmodel/``, keyed on the
model's bytes, the Icarus version and this module's code (``buildkey``).
"""
from __future__ import annotations

import itertools
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import buildkey, env

CACHE_DIR = env.build_dir() / "vmodel"
POWER_PINS = {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0}
MAX_INPUTS = 10


class ModelError(Exception):
    """The model cannot be read or simulated (message names the file)."""


@dataclass
class ModelPorts:
    module: str
    inputs: list        # logic inputs, in declaration order
    outputs: list       # outputs, in declaration order
    power: dict         # power pins that are ports: name -> level


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_ports(path, module: str | None = None) -> ModelPorts:
    """Module name, input and output ports of a combinational model (scalar ports only)."""
    path = Path(path)
    text = _strip_comments(path.read_text())
    mods = list(re.finditer(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b",
                            text, flags=re.S))
    if not mods:
        raise ModelError(f"{path}: no module found")
    if module is None:
        if len(mods) > 1:
            raise ModelError(f"{path}: {len(mods)} modules; name the one to evaluate")
        m = mods[0]
    else:
        found = [m for m in mods if m.group(1) == module]
        if not found:
            raise ModelError(f"{path}: module {module} not found")
        m = found[0]
    name, header, body = m.group(1), m.group(2), m.group(3)
    order, dirs = [], {}

    def declare(direction, names_text):
        if "[" in names_text:
            raise ModelError(f"{path}: vector port in {name}: only scalar ports are supported")
        for n in names_text.split(","):
            n = re.sub(r"\b(wire|reg|logic|signed)\b", " ", n).strip()
            if not n:
                continue
            if not re.fullmatch(r"\w+", n):
                raise ModelError(f"{path}: cannot read port {n!r} in {name}")
            dirs[n] = direction
            if n not in order:
                order.append(n)

    # ANSI header: "input A, B, output Y" -- split at each direction keyword
    parts = re.split(r"\b(input|output|inout)\b", header)
    if len(parts) > 1:
        for i in range(1, len(parts), 2):
            declare(parts[i], parts[i + 1])
    else:
        order = [p.strip() for p in header.split(",") if p.strip()]
        for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            declare(d.group(1), d.group(2))
    missing = [p for p in order if p not in dirs]
    if missing:
        raise ModelError(f"{path}: no direction for port(s) {missing} in {name}")
    power = {p: POWER_PINS[p] for p in order if p in POWER_PINS}
    inputs = [p for p in order if dirs[p] == "input" and p not in power]
    outputs = [p for p in order if dirs[p] == "output"]
    bad = [p for p in order if dirs[p] == "inout" and p not in power]
    if bad:
        raise ModelError(f"{path}: inout port(s) {bad} in {name} are not supported")
    if not outputs:
        raise ModelError(f"{path}: module {name} has no output")
    if len(inputs) > MAX_INPUTS:
        raise ModelError(f"{path}: {len(inputs)} inputs (at most {MAX_INPUTS})")
    return ModelPorts(name, inputs, outputs, power)


def _testbench(ports: ModelPorts) -> str:
    lines = ["`timescale 1ns/1ps", "module pollen_tb;"]
    for i in ports.inputs:
        lines.append(f"  reg {i};")
    for o in ports.outputs:
        lines.append(f"  wire {o};")
    conns = [f".{p}({p})" for p in ports.inputs + ports.outputs]
    for p, v in ports.power.items():
        lines.append(f"  supply{v} pwr_{p};")
    conns += [f".{p}(pwr_{p})" for p in ports.power]
    lines.append(f"  {ports.module} dut({', '.join(conns)});")
    lines.append("  initial begin")
    fmt = " ".join(["%b"] * len(ports.outputs))
    outs = ", ".join(ports.outputs)
    for vec in itertools.product((0, 1), repeat=len(ports.inputs)):
        sets = " ".join(f"{n} = 1'b{v};" for n, v in zip(ports.inputs, vec))
        tag = "".join(map(str, vec)) or "-"
        lines.append(f"    {sets} #1 $display(\"VEC {tag} {fmt}\", {outs});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def _run(path: Path, ports: ModelPorts) -> dict:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found on PATH")
    with tempfile.TemporaryDirectory(prefix="vmodel_") as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text(_testbench(ports))
        exe = Path(tmp) / "tb.vvp"
        r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "pollen_tb", str(path), str(tb)],
                           capture_output=True, text=True, timeout=120)
        if r.returncode:
            raise ModelError(f"{path}: iverilog failed:\n{r.stdout}{r.stderr}")
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=120)
        if r.returncode:
            raise ModelError(f"{path}: vvp failed:\n{r.stdout}{r.stderr}")
    table = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if not f or f[0] != "VEC":
            continue
        vec = tuple() if f[1] == "-" else tuple(int(c) for c in f[1])
        table[vec] = tuple(int(v) if v in ("0", "1") else None for v in f[2:])
    want = 2 ** len(ports.inputs)
    if len(table) != want:
        raise ModelError(f"{path}: simulation printed {len(table)} of {want} vectors")
    return table


def truth_table(path, module: str | None = None, cache: bool = True) -> dict:
    """{input_tuple: output_tuple} for every input vector (port order, see ``parse_ports``)."""
    path = Path(path)
    ports = parse_ports(path, module)
    parts = {"model": buildkey.file_hash(path), "iverilog": buildkey.tool_version("iverilog", ["-V"], "Icarus"),
             "code": buildkey.code_key([Path(__file__)])}
    cfile = CACHE_DIR / f"{ports.module}-{buildkey.digest(parts)}.json"
    if cache and buildkey.current(cfile, parts):
        try:
            data = json.loads(cfile.read_text())
            return {tuple(k): tuple(v) for k, v in data["table"]}
        except (ValueError, KeyError, TypeError):
            pass
    table = _run(path, ports)
    if cache:
        CACHE_DIR.mkdir(parents=True, exist_ok=True)
        tmp = cfile.with_suffix(".tmp")
        tmp.write_text(json.dumps({"module": ports.module, "inputs": ports.inputs, "outputs": ports.outputs,
                                   "table": [[list(k), list(v)] for k, v in table.items()]}))
        tmp.replace(cfile)
        buildkey.stamp(cfile, parts)
    return table
