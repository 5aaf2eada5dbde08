import fcntl
import itertools
import subprocess
import sys

import numpy as np
import pytest

from iwadcc import corners, spice
from iwadcc.corners import ROOT
from iwadcc.measure import MeasureError


def figures_at_tt(bench, *options):
    # two tests may run one bench with the same options at once, and its files have fixed names in one folder
    lock = ROOT / "build" / "runs" / f"{bench}{''.join(options)}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        result = run_at_tt(bench, options)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line and not line.startswith("#")]
    assert lines and "check" not in dict(lines), result.stdout
    return {name: float(value) for name, value in lines}


def run_at_tt(bench, options):
    return subprocess.run(
        [sys.executable, "-m", f"benches.cells.{bench}", "--corner", "tt", *options],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )


def test_pulse_generator_passes_whole_equal_pulses_in_every_window():
    figures = figures_at_tt("dcc_pulsegen")
    for (tag, phases), swap in itertools.product((("6p5ghz", 4), ("5p5ghz", 3)), ("", "_swap1")):
        assert figures[f"windows_{tag}{swap}"] >= phases
        assert figures[f"count_diff_max_{tag}{swap}"] == 0 and figures[f"cut_pulses_{tag}{swap}"] == 0
        assert figures[f"even_pulses_min_{tag}{swap}"] == figures[f"even_pulses_max_{tag}{swap}"]
        # a pulse narrower than 80% of a half period no longer charges its cap in proportion
        assert figures[f"width_least_{tag}{swap}_pct_of_half_period"] > 80
    # the same count in both swap states
    for tag in ("6p5ghz", "5p5ghz"):
        assert figures[f"even_pulses_min_{tag}_swap1"] == figures[f"even_pulses_min_{tag}"]


def test_detector_caps_settle_above_half_supply_and_read_the_duty():
    figures = figures_at_tt("dcc_detector")
    for tag, high in ((45, 0), (55, 1)):
        assert 50 < figures[f"middle_{tag}pct_of_vdd"] < 70
        assert figures[f"dec_{tag}pct"] == high
        assert (figures[f"ve_minus_vo_{tag}pct_mv"] > 0) == bool(high)
    assert figures["gain_mv_per_pct"] > 0


def test_comparator_decides_2_mv_both_ways_in_time_and_flips_tick_on_each():
    figures = figures_at_tt("dcc_comparator")
    assert figures["right_decisions"] == figures["decisions"] == 4
    assert 0 < figures["decision_time_2mv_ps"] < 50
    assert figures["tick_flips"] == figures["decisions"]


def test_comparator_decides_a_tenth_of_a_millivolt_before_the_clear_starts():
    figures = figures_at_tt("dcc_comparator")
    assert figures["right_decisions_0p1mv"] == figures["decisions_0p1mv"] == 3
    assert figures["split_0p1mv_min_uv"] > 50
    # the clear's bound is about 200 ps; a decision after it would have raced the clear
    assert 0 < figures["decision_time_0p1mv_ps"] < 150
    assert figures["clear_after_decision_min_ps"] > 0


def test_controls_settle_around_each_decision_and_every_window_opens():
    figures = figures_at_tt("corrector_timing")
    assert figures["windows"] >= 2 and figures["windows_opened"] == figures["windows"]
    assert figures["comparator_edge_after_last_odd_ps"] > 0
    # the logic's flops and bridges take about 60 ps, so half a nanosecond of setup and 0.3 of hold are ample
    for name in ("swap", "r4", "r0", "cal_en"):
        assert figures[f"{name}_setup_ns"] >= 0.5
        assert figures[f"{name}_hold_ns"] >= 0.3


def test_window_after_a_parked_clock_decides_right():
    figures = figures_at_tt("dcc_detector", "--case", "parked")
    for level in ("high", "low"):
        assert figures[f"clock_edges_parked_{level}"] == 0
        assert figures[f"dec_after_parked_{level}"] == figures[f"dec_expected_after_parked_{level}"]
        # the window frozen open is strobed once while refo is low, so no strobe is left for the restart
        assert figures[f"strobes_in_parked_{level}_window"] == 1
    assert figures["dec_expected_after_parked_high"] == 0 and figures["dec_expected_after_parked_low"] == 1


def test_resistance_sar_ends_inside_its_scale():
    figures = figures_at_tt("dcc_detector", "--case", "sar")
    assert 0 < figures["sar_last_low"] < 31
    assert figures["sar_code"] == figures["sar_last_low"] + 1


def test_parked_clock_source_stops_for_one_window():
    from benches.cells import dcc_detector, dcc_pulsegen

    frequency = 6.5e9
    for level, before, after in dcc_detector.PARKED:
        line = dcc_detector.parked_clock(frequency, level, before, after)
        body = line[line.index("pwl(") + 4:-1].split()
        times = np.array([float(value[:-1]) * 1e-12 for value in body[0::2]])
        levels = np.array([0.0 if value == "0" else 1.0 for value in body[1::2]])
        assert np.all(np.diff(times) >= 0)
        park = 1e-9 + dcc_pulsegen.REF_PERIOD + dcc_detector.PARK_DELAY
        resume = park + dcc_pulsegen.REF_PERIOD
        inside = (times > park + 1 / frequency) & (times < resume)
        assert np.all(levels[inside] == (level == "high"))
        for start, stop, duty in ((0.3e-9, park - 1 / frequency, before), (resume + 1e-9, resume + 3e-9, after)):
            span = (times > start) & (times < stop)
            rises = times[span][1:][np.diff(levels[span]) > 0]
            falls = times[span][1:][np.diff(levels[span]) < 0]
            assert abs(np.median(np.diff(rises)) - 1 / frequency) < 1e-15
            widths = [falls[falls > rise][0] - rise for rise in rises[:-1]]
            assert abs(np.mean(widths) / (1 / frequency) - duty) < 1e-3


def test_parked_figures_count_strobes_per_window():
    from benches.cells import dcc_detector

    time = np.linspace(0, 13e-9, 13001)

    def steps(edges, start=0.0):
        value = np.full(time.shape, start)
        for edge, level in edges:
            value[time >= edge] = level
        return value

    wave = {
        "time": time,
        "v(clk)": steps([(t, (k + 1) % 2) for k, t in enumerate(np.arange(0.2e-9, 5.4e-9, 77e-12))]),
        "v(strobe)": steps([(1.2e-9, 0), (3.5e-9, 1), (5.3e-9, 0), (11.5e-9, 1)], 1.0),
        "v(ve)": steps([(9.4e-9, 0.30)]),
        "v(vo)": steps([(9.4e-9, 0.40)]),
        "v(dec)": steps([(3.6e-9, 1), (11.6e-9, 0)]),
    }
    figures = dcc_detector.parked_figures(wave, 1.0)
    assert figures == {"strobes_parked": 0, "clock_edges_parked": 0, "ve_minus_vo": pytest.approx(-0.1), "dec": 0}

    # a strobe and a clock edge inside the parked window are counted there
    wave["v(strobe)"] = steps([(1.2e-9, 0), (3.5e-9, 1), (5.3e-9, 0), (7.6e-9, 1), (9.3e-9, 0), (11.5e-9, 1)], 1.0)
    wave["v(clk)"] = np.maximum(wave["v(clk)"], steps([(7.0e-9, 1), (7.1e-9, 0)]))
    figures = dcc_detector.parked_figures(wave, 1.0)
    assert figures["strobes_parked"] == 1 and figures["clock_edges_parked"] == 1

    # no comparator clock after the restart fails
    wave["v(strobe)"] = steps([(1.2e-9, 0), (3.5e-9, 1), (9.3e-9, 0)], 1.0)
    with pytest.raises(MeasureError):
        dcc_detector.parked_figures(wave, 1.0)


def test_swap_null_reads_the_clock_where_the_states_average_out():
    from benches.cells import dcc_detector

    gain = 6.5e-3

    def rows(null, offset=0.02, clock=(0.002, 0.0018)):
        # swap 1 reads the low phase as even, so its split has the opposite slope
        return [{"swap": 0, "clk_out": clock[0], "split": gain * (100 * clock[0] - null) + offset},
                {"swap": 1, "clk_out": clock[1], "split": -gain * (100 * clock[1] - null) + offset}]

    assert dcc_detector.swap_null(rows(-0.3), gain) == pytest.approx(-0.3, abs=1e-9)
    assert dcc_detector.swap_null(rows(0.4, -0.01, (0.0, -0.001)), gain) == pytest.approx(0.4, abs=1e-9)
    assert dcc_detector.swap_null(rows(0.4)[::-1], gain) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(MeasureError):
        dcc_detector.swap_null(rows(0.1)[:1], gain)
    with pytest.raises(MeasureError):
        dcc_detector.swap_null(rows(0.1), -gain)


def test_clock_figures_read_each_window_and_cal_en_low():
    from benches.cells import dcc_detector

    period = 160e-12
    time = np.arange(0, 15.2e-9, 0.25e-12)
    edges = [1e-9, 5e-9, 9e-9, 13e-9]

    def clock(high, ramp=10e-12):
        corners = [0, ramp, high * period, high * period + ramp, period]
        return np.interp(np.mod(time, period), corners, [0, 1, 1, 0, 0])

    def steps(points):
        value = np.zeros(time.shape)
        for edge, level in points:
            value[time >= edge] = level
        return value

    # the high share is 50.5% in the windows and 49% once cal_en is low
    clk_out = np.where(time < 12.5e-9, clock(0.505), clock(0.49))
    strobe = steps([(edge + offset, level) for edge in edges[:3] for offset, level in ((2.2e-9, 1), (3.5e-9, 0))])
    wave = {"time": time, "v(clk_out)": clk_out, "v(xpg.clks)": 1 - clk_out, "v(strobe)": strobe,
            "v(ve)": steps([(3.0e-9, 0.40), (7.0e-9, 0.35)]), "v(vo)": np.full(time.shape, 0.37),
            "v(dec)": steps([(3.5e-9, 1), (7.5e-9, 0)])}
    rows, low = dcc_detector.clock_figures(wave, 1.0, period, edges)
    assert [row["swap"] for row in rows] == list(dcc_detector.CLOCK_SWAPS)
    assert [row["clk_out"] for row in rows] == pytest.approx([0.01] * 3, abs=1e-4)
    assert [row["clks"] for row in rows] == pytest.approx([-0.01] * 3, abs=1e-4)
    assert [row["settled"] for row in rows] == pytest.approx([0.01] * 3, abs=1e-4)
    assert [row["split"] for row in rows] == pytest.approx([0.03, -0.02, -0.02])
    assert [row["dec"] for row in rows] == [1, 0, 0]
    assert low == pytest.approx(-0.02, abs=1e-4)

    # a window with no comparator clock fails, as do missing edges
    wave["v(strobe)"] = steps([(3.2e-9, 1), (4.5e-9, 0)])
    with pytest.raises(MeasureError):
        dcc_detector.clock_figures(wave, 1.0, period, edges)
    with pytest.raises(MeasureError):
        dcc_detector.clock_figures(wave, 1.0, period, edges[:3])


def test_clock_case_sets_each_window_code_with_swap():
    from benches import dcc
    from benches.cells import dcc_detector

    edges = [1e-9, 5e-9, 9e-9, 13e-9]
    lines = {line.split()[0]: line for line in dcc_detector.tuner_lines((-5, 5), edges, 1.0, dcc.CONTROLS)}
    assert len(lines) == 14
    # -5 is tp 5 in the swap 0 windows, +5 is tn 5 in the swap 1 window
    assert lines["vtp0"].endswith("pwl(0.000p 1 5060.000p 1 5080.000p 0 9060.000p 0 9080.000p 1)")
    assert lines["vtn2"].endswith("pwl(0.000p 0 5060.000p 0 5080.000p 1 9060.000p 1 9080.000p 0)")
    assert lines["vtp1"] == "vtp1 tp1 0 0" and lines["vrn"] == "vrn rn 0 0"
    assert dcc_detector.stepped_source("cal_en", [1, 1, 1, 0], edges, 0.7) == [
        "vcal_en cal_en 0 pwl(0.000p 0.7 13060.000p 0.7 13080.000p 0)"]
    # through the logic's drawn inverter the source holds the complement
    assert dcc_detector.stepped_source("swap", [0, 1, 0], edges, 1.0, drive=True) == [
        "vswap swap_a 0 pwl(0.000p 1 5060.000p 1 5080.000p 0 9060.000p 0 9080.000p 1)",
        "xdrv_swap vdd vss swap_a swap drive"]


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
        "xpg vdd vss clk refo cal_en swap decided even odd strobe clear dcc_pulsegen",
        "xdet vdd vss even odd vss r4 r3 r2 r1 r0 strobe clear ve vo both_high dcc_detector",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
        ".options method=trap rshunt=1e9",
        ".tran 1p 2n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata static.txt v(even) v(odd) v(strobe) v(clear) v(ve) v(vo) v(dec) v(both_high) v(tick)"
        " v(xpg.ckn) v(xpg.ckp) v(xpg.we) v(xpg.won) v(xdet.pa) v(xdet.pb) v(xcmp.ck) v(xpg.clkb) v(xpg.clks)"
        " v(decided)",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, timeout=300, log_name="static")
    wave = spice.load_wrdata(folder / "static.txt")
    settled = wave["time"] > 0.2e-9
    swings = {name: np.ptp(values[settled]) for name, values in wave.items() if name != "time"}
    # clk_out reaches only the complement gate and the true phase's pass gate, which is off; clkb ripples by about 35 mV
    assert max(swings.values()) < 0.05, swings
    assert "v(xpg.clkb)" in swings and "v(xpg.clks)" in swings
    # tick is held low while cal_en is low
    assert wave["v(tick)"][settled].max() < 0.1 * corner["vdd"]


def transistors(cell):
    lines = (spice.NETLIST_DIR / f"{cell}.spice").read_text().splitlines()
    devices = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "nN" and fields[0] != "*":
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            devices.append({"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
                            "model": fields[5], "nfin": int(sizes["nfin"])})
    return devices


def test_swap_and_cal_en_reach_only_their_local_inverters():
    devices = transistors("dcc_pulsegen")
    for line in ("swap", "cal_en"):
        gates = [device for device in devices if device["gate"] == line]
        assert sorted(device["model"] for device in gates) == ["nmos_lvt", "pmos_lvt"], gates
        assert len({device["drain"] for device in gates}) == 1
        assert {device["source"] for device in gates} == {"vdd", "vss"}
    # the two pass gates are driven from select gates of the same sizes
    for true, complement in (("sel_t", "sel_b"), ("sel_tn", "sel_bn")):
        drivers = [sorted((device["model"], device["nfin"]) for device in devices if device["drain"] == net)
                   for net in (true, complement)]
        assert drivers[0] == drivers[1] and drivers[0]
    clock_gates = [device for device in devices if device["name"] in ("Nsin", "Nsigp", "Nck1pb", "Nck1nb", "Nstn",
                                                                       "Nstp", "Nsbn", "Nsbp")]
    assert len(clock_gates) == 8
    assert not {device["gate"] for device in clock_gates} & {"swap", "cal_en", "swapn", "cal_enb"}
