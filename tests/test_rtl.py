"""Logic tests: Icarus self-checking benches (tests/rtl/tb_*.sv) and the
ngspice d_cosim smoke deck (tests/rtl/cosim_smoke.cir) on the Verilator
library built by `make -f rtl/rtl.mk cosim`. A missing tool fails."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv"))
COSIM_SO = ROOT / "build" / "cosim" / "iwadcc_cosim.so"


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found on PATH")
    return path


def run(cmd, timeout, **kw):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout, **kw)


@pytest.mark.parametrize("top", ["tb_units", "tb_logic"])
def test_icarus(top, tmp_path):
    need("iverilog")
    need("vvp")
    vvp_file = tmp_path / f"{top}.vvp"
    comp = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp_file),
                "-s", top, *RTL, f"tests/rtl/{top}.sv"], 60)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = run(["vvp", "-n", str(vvp_file)], 60)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0, out
    m = re.search(r"RESULT failures=(\d+) checks=(\d+)", out)
    assert m, out
    assert int(m.group(1)) == 0 and "FAIL" not in out, out
    assert int(m.group(2)) > 20, out


def test_cosim_smoke():
    need("make")
    need("ngspice")
    need("verilator")
    # make is a no-op when the library is up to date with rtl/
    build = run(["make", "-f", "rtl/rtl.mk", "cosim"], 300)
    assert build.returncode == 0, build.stdout + build.stderr
    assert COSIM_SO.is_file()
    sim = run(["ngspice", "-b", "tests/rtl/cosim_smoke.cir"], 120)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0, out
    assert "COSIM_SMOKE PASS" in out, out
    assert not re.search(r"\bfailed\b|^\s*error", out, re.I | re.M), out
    # the measured figures themselves
    vals = dict(re.findall(r"^(code_\w+)\s*=\s*(\S+)", out, re.M))
    assert float(vals["code_preset"]) == 40.0
    assert float(vals["code_early"]) < float(vals["code_preset"]) - 10
    assert float(vals["code_late"]) > float(vals["code_early"]) + 10
