"""Progress of long runs (sign-off, characterization, margins, the block): one line on stderr per finished
unit with done/total, the time elapsed and an estimate of the time left; nothing with ``-q``.

    prog = Progress("characterize", total=len(units), quiet=args.quiet)
    ...
    prog.done("dffr_1 tt_025C_1v80 CLK->Q")      # from any thread
"""
from __future__ import annotations

import sys
import threading
import time


def _hms(seconds: float) -> str:
    s = int(round(seconds))
    return f"{s // 3600}:{s % 3600 // 60:02d}:{s % 60:02d}" if s >= 3600 else f"{s // 60}:{s % 60:02d}"


class Progress:
    def __init__(self, what: str, total: int, quiet: bool = False, stream=None):
        self.what, self.total, self.quiet = what, max(0, int(total)), quiet
        self.stream = stream or sys.stderr
        self.n = 0
        self.t0 = time.monotonic()
        self._lock = threading.Lock()

    def line(self, unit: str) -> str:
        el = time.monotonic() - self.t0
        left = el / self.n * (self.total - self.n) if self.n else 0.0
        return (f"[{self.what}] {self.n}/{self.total} {unit}: {_hms(el)} elapsed, "
                f"about {_hms(left)} left")

    def done(self, unit: str = "") -> None:
        with self._lock:
            self.n += 1
            if not self.quiet:
                print(self.line(unit), file=self.stream, flush=True)
