import sys
import time


def duration(seconds):
    if seconds < 100:
        return f"{seconds:.0f} s"
    return f"{seconds / 60:.1f} min"


class Stages:
    """One line on stderr as each stage of a bench ends, with the stage's time and the time since
    the start. stdout is left to the printed figures."""

    def __init__(self, bench, stream=None):
        self.bench = bench
        self.stream = stream
        self.start = self.last = time.monotonic()

    def done(self, stage):
        now = time.monotonic()
        line = f"{self.bench}: {stage} in {duration(now - self.last)}, {duration(now - self.start)} since the start"
        print(line, file=self.stream or sys.stderr, flush=True)
        self.last = now
        return line

    def elapsed(self):
        return time.monotonic() - self.start
