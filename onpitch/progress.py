"""Progress of long runs on standard error, so that a figure on standard output stays as signoff reads it."""

import contextlib
import sys
import threading
import time

INTERVAL_S = 5.0


class Progress:
    """Done of total for one piece of work, shown at most once an interval, and a closing line with its time."""

    def __init__(self, what: str, total: float, unit: str, stream=None, interval: float = INTERVAL_S,
                 clock=time.monotonic):
        if not total >= 0:
            raise ValueError(f"{what}: a total of {total} {unit}")
        self.what = what
        self.total = total
        self.unit = unit
        self.stream = stream
        self.interval = interval
        self.clock = clock
        self.done = 0
        self.note = ""
        self.started = clock()
        self.shown = self.started
        self.lock = threading.Lock()

    def __enter__(self) -> "Progress":
        return self

    def __exit__(self, kind, error, trace) -> None:
        if kind is None:
            self.close()

    def elapsed(self) -> float:
        return self.clock() - self.started

    def advance(self, amount: float = 1, note: str = "") -> None:
        """Add finished work; safe to call from the threads of a pool."""
        with self.lock:
            self.done += amount
            self.note = note or self.note
            self.show()

    def extend(self, amount: float) -> None:
        """Add work that became known while the first ran."""
        with self.lock:
            self.total += amount

    def reach(self, done: float) -> None:
        """Set the work finished so far, as a simulator reports the time it has reached."""
        with self.lock:
            self.done = max(self.done, min(done, self.total))
            self.show()

    def show(self) -> None:
        now = self.clock()
        if now - self.shown < self.interval:
            return
        self.shown = now
        note = f", {self.note}" if self.note else ""
        self.print(f"{self.what}: {amount(self.done)} of {amount(self.total)} {self.unit}{note}, "
                   f"{now - self.started:.0f} s")

    def close(self) -> None:
        self.print(f"{self.what}: {amount(self.total)} {self.unit} in {self.elapsed():.0f} s")

    def print(self, line: str) -> None:
        print(line, file=self.stream or sys.stderr, flush=True)


def amount(value: float) -> str:
    return f"{value:.0f}" if value >= 10 else f"{value:.3g}"


@contextlib.contextmanager
def simulated(what: str, stop_s: float, shown: bool = True):
    """What ngspice.run takes as `progress`, showing the simulated time against the transient's end."""
    if not shown:
        yield None
        return
    with Progress(what, stop_s * 1e9, "ns simulated") as progress:
        yield lambda seconds: progress.reach(seconds * 1e9)
