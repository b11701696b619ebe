"""kit-report: the counts of the kit audit and the reviewed defects, which must still match a finding."""
from __future__ import annotations

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

from pollen_audit import cli  # noqa: E402


def _kit_reports(tmp_path: Path) -> tuple[Path, Path]:
    """reports/kit-like folder: lefgds on an hd copy whose inv_1 pin A is renamed AX in the LEF."""
    gds, lef = hdlib.make_lib(tmp_path / "lib", [hdlib.P + "inv_1", hdlib.P + "nand2_1"])
    text = lef.read_text()
    head = text.index(f"MACRO {hdlib.P}inv_1")
    body = text[head:].replace("  PIN A\n", "  PIN AX\n", 1).replace("  END A\n", "  END AX\n", 1)
    lef.write_text(text[:head] + body)
    root = tmp_path / "kit"
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--report-only", "--out", str(root / "hdcopy")])
    assert rc == 0
    return root, gds


DEFECT = f'''[[defect]]
library = "hdcopy"
check = "lefgds"
rule = "lefgds.gds_pin_missing_in_lef"
cell = "{hdlib.P}inv_1"
net = "A"
why = "pin A renamed in the LEF"
'''


def test_defect_listed_with_counts_and_picture(tmp_path):
    root, gds = _kit_reports(tmp_path)
    (root / "defects.toml").write_text(DEFECT)
    rc = cli.main(["kit-report", "--dir", str(root), "--gds", f"hdcopy={gds}", "--out", str(tmp_path / "r")])
    assert rc == 0
    md = (root / "README.md").read_text()
    assert "| hdcopy | lefgds | 2 |" in md
    row = next(ln for ln in md.splitlines() if "pin A renamed in the LEF" in ln)
    assert f"{hdlib.P}inv_1" in row and "lefgds.gds_pin_missing_in_lef" in row and "](img/" in row
    assert list((root / "img").glob("*.png"))
    js = json.loads((tmp_path / "r" / "kit-report.json").read_text())
    assert [f["rule"] for f in js["findings"]] == ["lefgds.gds_pin_missing_in_lef"]


def test_stale_defect_is_bad_input(tmp_path, capsys):
    root, gds = _kit_reports(tmp_path)
    (root / "defects.toml").write_text(DEFECT.replace('net = "A"', 'net = "B"'))
    rc = cli.main(["kit-report", "--dir", str(root), "--no-png", "--out", str(tmp_path / "r")])
    err = capsys.readouterr().err
    assert rc == 2 and "no such finding" in err and not (tmp_path / "r").exists()


def test_defect_without_why_is_bad_input(tmp_path, capsys):
    root, gds = _kit_reports(tmp_path)
    (root / "defects.toml").write_text(DEFECT.replace('why = "pin A renamed in the LEF"\n', ""))
    rc = cli.main(["kit-report", "--dir", str(root), "--no-png", "--out", str(tmp_path / "r")])
    assert rc == 2 and "has no why" in capsys.readouterr().err
