"""Test session set-up shared by every test module.

- Each session builds into a fresh folder of its own ($POLLEN_BUILD, set here before any pollen_audit
  module is imported), so no test reads what an earlier run or `make audit` left in build/.
- In CI (CI=true) nothing is skipped: a test that would skip (a missing tool or file) fails instead. The
  only place a shortfall may live is TARGETS.md (`pollen-audit targets`).
"""
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path

import pytest

if not os.environ.get("POLLEN_BUILD"):
    os.environ["POLLEN_BUILD"] = tempfile.mkdtemp(prefix="pollen-test-build-")
    _OWN_BUILD = True
else:
    _OWN_BUILD = False


def in_ci() -> bool:
    return os.environ.get("CI", "").lower() in ("true", "1", "yes")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if in_ci() and (rep.skipped or hasattr(rep, "wasxfail")):
        reason = rep.longrepr[-1] if isinstance(rep.longrepr, tuple) else getattr(rep, "wasxfail", rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"CI=true: a skip or xfail is a failure here ({reason})"


def pytest_sessionfinish(session, exitstatus):
    if _OWN_BUILD and exitstatus == 0 and not os.environ.get("POLLEN_KEEP_BUILD"):
        shutil.rmtree(os.environ["POLLEN_BUILD"], ignore_errors=True)


@pytest.fixture(scope="session")
def library_tlef(library_views) -> Path:
    """Our tech LEF (the kit's layers and vias, our site and tracks), written beside the library LEF."""
    return library_views[1].with_suffix(".tlef")


@pytest.fixture(scope="session")
def library_views() -> tuple[Path, Path]:
    """Our library's GDS and LEF (and tech LEF), built from the sticks in this session's build folder."""
    from pollen_audit.flow import library, signoff
    every = library.cells()
    signoff.build_layout(every)
    return signoff.library_views(every)
