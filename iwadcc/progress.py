import sys
import threading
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


class Follow:
    """Hands every whole line of a growing log to HANDLE from a thread, while a run writes it.

    The log may not exist yet when following starts, and ngspice ends its progress lines with a
    carriage return, so both line ends count. The lines left when the run ends are handed over on
    leaving the block."""

    def __init__(self, path, handle, interval=2.0):
        self.path = path
        self.handle = handle
        self.interval = interval
        self.position = 0
        self.partial = ""
        self.stopping = threading.Event()
        self.reading = threading.Lock()
        self.thread = threading.Thread(target=self._watch, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exception):
        self.stopping.set()
        self.thread.join()
        self.read()
        return False

    def _watch(self):
        while not self.stopping.wait(self.interval):
            self.read()

    def read(self):
        with self.reading:
            self._read()

    def _read(self):
        try:
            with open(self.path, "rb") as log:
                log.seek(0, 2)
                if log.tell() < self.position:
                    self.position, self.partial = 0, ""
                log.seek(self.position)
                text = log.read().decode(errors="replace")
                self.position = log.tell()
        except FileNotFoundError:
            return
        lines = (self.partial + text).replace("\r", "\n").split("\n")
        self.partial = lines.pop()
        for line in lines:
            if line.strip():
                self.handle(line)
