"""Progress lines of long runs: done/total, elapsed, time left; nothing when quiet."""
import io

from pollen_audit.progress import Progress


def test_lines_count_and_estimate():
    out = io.StringIO()
    p = Progress("characterize", 3, stream=out)
    p.done("inv_1 tt")
    p.done("inv_1 ss")
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("[characterize] 1/3 inv_1 tt: ") and "elapsed" in lines[0] and "left" in lines[0]
    assert lines[1].startswith("[characterize] 2/3 inv_1 ss: ")


def test_quiet_prints_nothing():
    out = io.StringIO()
    p = Progress("signoff", 2, quiet=True, stream=out)
    p.done("a")
    assert out.getvalue() == "" and p.n == 1
