import subprocess
import sys

import numpy as np
import pytest

from iwadcc import corners, spice
from iwadcc.corners import ROOT

BENCHES = ["dcc_pulsegen", "dcc_detector", "dcc_comparator", "corrector_timing"]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_passes_at_tt(bench):
    result = subprocess.run(
        [sys.executable, "-m", f"benches.cells.{bench}", "--corner", "tt"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "check = 1"


def test_detector_cells_static_with_cal_en_low():
    corner = corners.corner("tt")
    folder = spice.run_folder("dcc_static", "tt")
    cells = ["dcc_pulsegen", "dcc_detector", "dcc_comparator"]
    lines = [
        "detector cells with cal_en low on a running clock",
        *spice.header_lines(corner),
        *spice.cell_netlist_lines(cells),
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "vck ck_src 0 pulse(0 {vdd} 0.1n 12p 12p 65p 153.85p)",
        "rck ck_src clk 100",
        "vref ref_src 0 pulse(0 {vdd} 0.3n 12p 12p 0.5n 1n)",
        "rref ref_src refo 200",
        "ven cal_en 0 0",
        "vsw swap 0 0",
        *[f"vr{bit} r{bit} 0 {{vdd}}" for bit in range(5)],
        "xpg vdd vss clk refo cal_en swap even odd strobe clear dcc_pulsegen",
        "xdet vdd vss even odd vss r4 r3 r2 r1 r0 strobe clear ve vo both_high dcc_detector",
        "xcmp vdd vss ve vo cal_en strobe dec dcc_comparator",
        ".options method=trap rshunt=1e9",
        ".tran 1p 2n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata static.txt v(even) v(odd) v(strobe) v(clear) v(ve) v(vo) v(dec) v(both_high)"
        " v(xpg.ckn) v(xpg.ckp) v(xpg.we) v(xpg.won) v(xdet.pa) v(xdet.pb) v(xcmp.ck)",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, timeout=300, log_name="static")
    wave = spice.load_wrdata(folder / "static.txt")
    settled = wave["time"] > 0.2e-9
    swings = {name: np.ptp(values[settled]) for name, values in wave.items() if name != "time"}
    # clk_out feeds straight into the odd gate, whose output ripples by about 20 mV
    assert max(swings.values()) < 0.05, swings
