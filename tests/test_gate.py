"""Issue 12: a release gate that cannot be fooled. Each damaged input is built at test time and must give
the exact outcome (exit code, rule); the clean copy built the same way passes."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import ourlib  # noqa: E402

from pollen_audit import cli  # noqa: E402
from pollen_audit.flow import extraction, library, signoff  # noqa: E402
from pollen_audit.tools import lvs  # noqa: E402


@pytest.fixture(scope="module")
def schematics():
    signoff.build_schematics(library.cells(["welltap", "fill_1", "inv_1"]))


# ----------------------------------------------------------------------------- LVS of device-less cells
RAIL_SHORTS = {
    # an li1 bar from the VGND rail to the VPWR rail: the extraction has one supply port, no devices
    "welltap": "li 0.72,0.8 0.72,2.3\n",
    "fill_1": "li 0.24,0 0.24,3.33\n",
}


@pytest.mark.parametrize("key", list(RAIL_SHORTS))
def test_lvs_deviceless_rail_short(key, tmp_path, schematics):
    build, cell = ourlib.damaged_build(tmp_path / "bad", key, lambda t: t + RAIL_SHORTS[key])
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "mismatch", r
    assert "VGND" in r.detail and "port lists differ" in r.detail, r.detail
    build, cell = ourlib.damaged_build(tmp_path / "clean", key, ourlib.untouched)
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "match", r


def test_lvs_port_list_checked_on_cells_with_devices(tmp_path, schematics):
    """inv_1 with its Y label dropped: netgen sees one port fewer on the layout side."""
    build, cell = ourlib.damaged_build(tmp_path, "inv_1", ourlib.drop_line("pin Y "))
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "mismatch" and "Y" in r.detail, r


def test_lvs_verdict_needs_the_json(tmp_path):
    """The pass rule reads netgen's text and JSON together: a report without its JSON is an error."""
    rep = tmp_path / "x.lvs.out"
    rep.write_text("Final result: Circuits match uniquely.\n")
    assert lvs.verdict(rep, "x")[0] == "error"
    rep.with_suffix(".json").write_text('[{"name": ["x", "x"], "devices": [[["n", 1]], [["n", 2]]],'
                                        ' "nets": [3, 3], "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}]')
    status, detail = lvs.verdict(rep, "x")
    assert status == "mismatch" and "devices differ" in detail


# ----------------------------------------------------------------------------- --cells matching nothing
@pytest.fixture(scope="module")
def kit_copy(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("kit"), [hdlib.P + "inv_1"])


def _argv(check, gds, lef):
    return {
        "signoff": ["signoff", "--skip-pex", "--skip-array"],
        "yield": ["yield", "--gds", gds, "--lef", lef],
        "lefgds": ["lefgds", "--gds", gds, "--lef", lef],
        "abut": ["abut", "--gds", gds, "--lef", lef],
        "pinaccess": ["pinaccess", "--lef", lef],
        "unique": ["unique", "--gds", gds, "--kit-gds", gds],
        "characterize": ["characterize"],
        "views": ["views", "--no-png"],
        "margins": ["margins"],
    }[check]


@pytest.mark.parametrize("check", ["signoff", "yield", "lefgds", "abut", "pinaccess", "unique", "characterize",
                                   "views", "margins"])
def test_pattern_matching_nothing_is_bad_input(check, kit_copy, tmp_path, capsys):
    gds, lef = (str(p) for p in kit_copy)
    rc = cli.main(_argv(check, gds, lef) + ["--cells", "no_such_cell_*", "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 2, err
    assert "no_such_cell_*" in err and "Traceback" not in err
    assert not list(tmp_path.iterdir()), "a bad-input run wrote a report"


def test_report_json_summary_is_read_back(tmp_path, kit_copy):
    """--report-only on a damaged kit copy: exit 0, and the JSON summary still counts the errors."""
    gds, lef = kit_copy
    text = Path(lef).read_text().replace("  PIN A\n", "  PIN AX\n", 1).replace("  END A\n", "  END AX\n", 1)
    bad = tmp_path / "bad.lef"
    bad.write_text(text)
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(bad), "--report-only", "--out", str(tmp_path)])
    js = json.loads((tmp_path / "lefgds.json").read_text())
    assert rc == 0 and js["summary"]["errors"] >= 1 and js["summary"]["report_only"] is True
    assert any(f["severity"] == "error" for f in js["findings"])


# ----------------------------------------------------------------------------- no traceback, ever
def test_margins_on_empty_netlist_is_bad_input(tmp_path, capsys):
    pex = tmp_path / "pex"
    pex.mkdir()
    (pex / "pollen_sc__dand2_1.spice").write_text("")
    rc = cli.main(["margins", "--cells", "dand2_1", "--pex-dir", str(pex), "--out", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 2 and "bad input" in err and "pollen_sc__dand2_1.spice" in err and "no .subckt" in err, err
    assert "Traceback" not in err and not (tmp_path / "r").exists()


def _crashing(tmp_path: Path, tool: str, monkeypatch) -> None:
    """A `tool` on PATH that dies of SIGSEGV, as a crashed Magic or ngspice does."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    exe = bin_dir / tool
    exe.write_text("#!/bin/sh\nkill -SEGV $$\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")


def test_crashed_magic_is_a_tool_failure(tmp_path, monkeypatch, capsys):
    _crashing(tmp_path, "magic", monkeypatch)
    rc = cli.main(["signoff", "--cells", "inv_1", "--skip-pex", "--skip-array", "--jobs", "1",
                   "--out", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 3 and "tool failed" in err and "magic" in err and "bad input" not in err, err
    assert "Traceback" not in err and not (tmp_path / "r").exists()


def test_crashed_ngspice_is_a_tool_failure(tmp_path, monkeypatch, capsys):
    from pollen_audit.tools import magic
    from pollen_audit.flow import stick
    c = library.cells(["dand2_1"])[0]
    pex = tmp_path / "pex"
    stick.convert(c.stick, tmp_path / "mag")
    magic.extract_pex(tmp_path / "mag", c.name, pex / f"{c.name}.spice")
    _crashing(tmp_path, "ngspice", monkeypatch)
    rc = cli.main(["margins", "--cells", "dand2_1", "--pex-dir", str(pex), "--out", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 3 and "tool failed" in err and "ngspice" in err, err
    assert "Traceback" not in err and not (tmp_path / "r").exists()


# ----------------------------------------------------------------------------- keyed builds
def test_extraction_is_rebuilt_when_what_made_it_changes(tmp_path, monkeypatch):
    """build/pex/<cell>.spice is reused only under the same key: the stick, the converter/Magic code, Magic's
    tech files and version. Each change rebuilds it; no change reuses it."""
    build, cell = ourlib.damaged_build(tmp_path, "inv_1", ourlib.untouched)
    net = extraction.current(cell, build)
    first = net.stat().st_mtime_ns
    assert extraction.current(cell, build).stat().st_mtime_ns == first          # current: reused
    edited = cell.stick.read_text().replace("pin A 0.155 0.84", "pin A 0.155 0.85")
    assert edited != cell.stick.read_text()
    cell.stick.write_text(edited)
    assert extraction.current(cell, build).stat().st_mtime_ns != first          # the stick changed
    second = net.stat().st_mtime_ns
    real = extraction.buildkey.tool_version
    monkeypatch.setattr(extraction.buildkey, "tool_version",
                        lambda exe, args, word: "9.9.999" if exe == "magic" else real(exe, args, word))
    assert extraction.current(cell, build).stat().st_mtime_ns != second         # another Magic
