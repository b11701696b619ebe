"""Issue 12: one list of unmet figures (TARGETS.md, `pollen-audit targets`), `make release` gated on it, and
nothing skipped in CI."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys

from pollen_audit import cli
from pollen_audit.flow import library, targets

REPO = library.REPO


def _run(tmp_path, lib=None, monkeypatch=None):
    if lib is not None:
        monkeypatch.setattr(targets, "OUR_LIB", lib)
    md = tmp_path / "TARGETS.md"
    rc = cli.main(["targets", "--out", str(tmp_path / "r"), "--targets-md", str(md)])
    return rc, json.loads((tmp_path / "r" / "targets.json").read_text()), md.read_text()


def _row(md: str, tid: str) -> str | None:
    return next((ln for ln in md.splitlines() if ln.startswith(f"| {tid} |")), None)


def test_unmet_targets_are_listed_with_values(tmp_path):
    rc, js, md = _run(tmp_path)
    assert rc == 1 and js["summary"]["errors"] >= 1
    row = _row(md, "domino_delay.dand4_1.P1")
    assert row and re.search(r"\| \d+\.\d\dx \(", row), row
    ratio = float(re.search(r"\| (\d+\.\d\d)x \(", row).group(1))
    assert ratio > targets.GOALS["domino_delay"]
    assert any(f["cell"] == "dand4_1" and f["rule"] == "target.domino_delay" for f in js["findings"])


def test_a_faster_cell_leaves_the_table(tmp_path, monkeypatch):
    """dand4_1 with every delay table scaled by 0.1: its delay targets are met, the rest stay unmet."""
    text = targets.OUR_LIB.read_text()
    start = text.index('cell ("pollen_sc__dand4_1")')
    end = text.index('\n    cell (', start)

    def scale(m):
        vals = ", ".join(f"{float(v) * 0.1:.6g}" for v in m.group(1).split(","))
        return f'"{vals}"'
    body = re.sub(r"(cell_rise \(\"\w+\"\) \{.*?values\()(.*?)\);",
                  lambda m: m.group(1) + re.sub(r'"([^"]*)"', scale, m.group(2)) + ");", text[start:end], flags=re.S)
    fast = tmp_path / "fast.lib"
    fast.write_text(text[:start] + body + text[end:])
    rc, js, md = _run(tmp_path, fast, monkeypatch)
    assert _row(md, "domino_delay.dand4_1.P1") is None and _row(md, "domino_delay.dand4_1.P2") is None
    assert _row(md, "domino_area.dand4_1") and _row(md, "domino_delay.dand2_1.P1")
    assert rc == 1


def test_run_times_not_measured_are_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "TIMINGS", tmp_path / "none.json")
    rc, js, md = _run(tmp_path)
    assert "not measured" in _row(md, "time.ci_make_test")
    targets.record_time("ci_make_test", 600, 2, tmp_path / "none.json")
    rc, js, md = _run(tmp_path / "again")
    assert _row(md, "time.ci_make_test") is None          # 10 min on 2 cores: met
    targets.record_time("ci_make_test", 600, 8, tmp_path / "none.json")
    rc, js, md = _run(tmp_path / "eight")
    assert "not measured on 2 cores" in _row(md, "time.ci_make_test")


def test_release_refuses_while_a_target_is_unmet(tmp_path):
    p = subprocess.run(["make", "--no-print-directory", "release"], cwd=REPO, capture_output=True, text=True,
                       env={**os.environ, "MAKEFLAGS": ""})
    assert p.returncode != 0 and "refused" in p.stdout + p.stderr, p.stdout + p.stderr
    assert not list((REPO / "build/release").glob("*.tar.gz")) if (REPO / "build/release").exists() else True


def test_ci_turns_skip_and_xfail_into_failures(tmp_path):
    env = {**os.environ, "CI": "true", "POLLEN_BUILD": str(tmp_path / "b")}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(REPO / "tests/cases/skip_probe.py")], cwd=REPO, capture_output=True, text=True, env=env)
    assert p.returncode == 1 and "2 failed" in p.stdout, p.stdout
    env["CI"] = ""
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(REPO / "tests/cases/skip_probe.py")], cwd=REPO, capture_output=True, text=True, env=env)
    assert p.returncode == 0 and "1 skipped" in p.stdout and "1 xfailed" in p.stdout, p.stdout


def test_ours_option_reads_another_liberty(tmp_path):
    """--ours: the figures come from the given Liberty (e.g. a characterize --lib-dir scratch file), which
    the report names; a cell missing from it is 'not measured'."""
    src = targets.OUR_LIB.read_text()
    start = src.index('cell ("pollen_sc__dand4_1")')
    end = src.index('cell ("', start + 10)
    lib = tmp_path / "pollen_sc__tt_025C_1v80.lib"
    lib.write_text(src[:start] + src[end:])
    rc = cli.main(["targets", "--ours", str(lib), "--targets-md", str(tmp_path / "T.md"), "--out", str(tmp_path / "r")])
    assert rc == 1
    js = json.loads((tmp_path / "r" / "targets.json").read_text())
    assert str(lib) in json.dumps(js)
    md = (tmp_path / "T.md").read_text()
    assert "domino_delay.dand4_1.P1" in md and "not measured" in _row(md, "domino_delay.dand4_1.P1")
