"""Run by tests/test_targets.py in a pytest of its own: one test that skips and one that xfails. With CI=true
both must be failures (tests/conftest.py)."""
import pytest


def test_needs_a_missing_tool():
    pytest.skip("a tool is missing")


@pytest.mark.xfail(reason="known shortfall")
def test_known_shortfall():
    assert False
