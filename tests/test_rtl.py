"""Logic tests: Icarus self-checking benches (tests/rtl/tb_*.sv) and the
ngspice d_cosim smoke deck (tests/rtl/cosim_smoke.cir) on the Verilator
library built by `make -f rtl/rtl.mk cosim`. A missing tool fails."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iwadcc import linear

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
    vals = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M))
    assert float(vals["code_preset"]) == 40.0
    assert float(vals["code_early"]) < float(vals["code_preset"]) - 10
    assert float(vals["code_late"]) > float(vals["code_early"]) + 10
    for line in ("half", "quarter"):
        assert float(vals[f"{line}_reset"]) == 0.0 and float(vals[f"{line}_idle"]) == 0.0
        assert float(vals[f"{line}_max"]) == 1.0
    assert_codes_follow_the_filter(smoke_codes(out))


def smoke_codes(output):
    """The smoke deck's code_edge lines: the fine code in units 2 ns after the reference edges at
    117 + 4k ns, k = 0 to 99."""
    found = {int(k): float(value) for k, value in re.findall(r"^code_edge (\d+) (\S+)$", output, re.M)}
    if sorted(found) != list(range(100)):
        raise AssertionError(f"code_edge lines {sorted(found)[:5]}... are not edges 0 to 99")
    return [found[k] for k in range(100)]


def assert_codes_follow_the_filter(codes):
    """Held against the filter's mirror, step for step: the preset 40 until the release edge
    (121 ns) and the dropped first decision (125 ns), then one acquisition-gear decision an edge,
    early for the edges before 299 ns. A swapped half and quarter line or a lost fraction bit
    shows as a wrong code."""
    assert codes[:3] == [40.0] * 3, codes[:3]
    pi = linear.PiFilter(1, 0x31, 0x33, code=40)
    for k in range(3, len(codes)):
        edge_ns = 117 + 4 * k
        expected = pi.step([edge_ns < 299])[0] / 4
        assert codes[k] == pytest.approx(expected, abs=1e-6), (k, edge_ns, codes[k], expected)


def test_smoke_codes_known_answer():
    pi = linear.PiFilter(1, 0x31, 0x33, code=40)
    codes = [40.0] * 3 + [pi.step([117 + 4 * k < 299])[0] / 4 for k in range(3, 100)]
    assert codes[3] == 38.25 and codes[4] == 37.75
    assert_codes_follow_the_filter(codes)
    text = "\n".join(f"code_edge {k} {value:g}" for k, value in enumerate(codes))
    assert smoke_codes(text) == codes


def test_smoke_codes_catch_swapped_lines_and_gaps():
    pi = linear.PiFilter(1, 0x31, 0x33, code=40)
    codes = [40.0] * 3 + [pi.step([117 + 4 * k < 299])[0] / 4 for k in range(3, 100)]
    swapped = [whole + {0.25: 0.5, 0.5: 0.25}.get(code - whole, code - whole)
               for code, whole in ((code, float(int(code))) for code in codes)]
    assert swapped != codes
    with pytest.raises(AssertionError):
        assert_codes_follow_the_filter(swapped)
    with pytest.raises(AssertionError):
        assert_codes_follow_the_filter([40.0] * 4 + codes[3:-1])
    text = "\n".join(f"code_edge {k} {value:g}" for k, value in enumerate(codes) if k != 50)
    with pytest.raises(AssertionError):
        smoke_codes(text)
    with pytest.raises(AssertionError):
        smoke_codes("")
