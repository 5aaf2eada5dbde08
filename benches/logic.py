"""Logic bench: the Verilator testbench that closes the logic's loops around a behavioural
loop and corrector (tests/rtl/logic_bench.cpp), and the Icarus reset test of the whole logic
(tests/rtl/tb_reset.sv). Prints failures, cases and unknown_outputs."""
# run time: 15 s with one build job (Verilator build about 14 s, 37 cases 1.0 s, Icarus 0.2 s)
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from iwadcc import corners, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = ["tests/rtl/logic_bench.sv", "tests/rtl/logic_bench.cpp"]
RESET_SOURCE = "tests/rtl/tb_reset.sv"
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """The named `name = count` lines of a run's output. A missing, repeated or garbled
    line raises, so a run that stopped early is never read as zero."""
    found = {}
    for name, value in LINE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no line for " + ", ".join(missing))
    return found


def rtl_sources():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv")
    return sources


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} not found on PATH")


def run(command, folder, timeout, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from error
    output = done.stdout + done.stderr
    Path(folder, log_name).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}:\n" + "\n".join(output.splitlines()[-30:]))
    return output


def logic_bench(folder):
    need("verilator")
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", str(spice.jobs()), "-sv", "--public-flat-rw",
         "-Mdir", str(objects), "--top-module", "logic_bench", "-CFLAGS", "-O2 -std=c++17",
         *rtl_sources(), *(str(ROOT / source) for source in BENCH_SOURCES), "-o", "logic_bench"],
        folder, 600, "verilator.log")
    output = run([str(objects / "logic_bench")], folder, 300, "logic_bench.log")
    return output, figures(output, ["failures", "cases", "listed_misses"])


def reset_test(folder):
    need("iverilog")
    need("vvp")
    compiled = folder / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), "-s", "tb_reset",
         *rtl_sources(), str(ROOT / RESET_SOURCE)], folder, 120, "iverilog.log")
    output = run(["vvp", "-n", str(compiled)], folder, 300, "tb_reset.log")
    return output, figures(output, ["unknown_outputs"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic", description=__doc__)
    parser.add_argument("--corner", help="ignored: the logic is timeless RTL")
    corners.parse_args(parser, argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        bench_output, bench = logic_bench(folder)
        reset_output, reset = reset_test(folder)
    except BenchError as error:
        return corners.failed("logic", error)
    for line in bench_output.splitlines():
        if line.startswith("case "):
            print(line)
    for line in reset_output.splitlines():
        if line.startswith("unknown output bits"):
            print(line)
    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"listed_misses = {bench['listed_misses']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"run time {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
