import json
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from iwadcc import corners, lock, loopdeck, spice

CYCLES = 50


def whole_run(*_):
    """What whole_loop returns for a run that locks: the errors settle from -20 ps into a limit cycle
    about a 1.5 ps threshold."""
    errors = 1.5 - 21.5 * np.exp(-np.arange(CYCLES) / 4) + 2.0 * (-1.0) ** np.arange(CYCLES)
    details = {
        "form": "whole", "errors_ps": errors.round(3).tolist(), "fine_code": (30 + 0.25 * (np.arange(CYCLES) % 3)).tolist(),
        "detector_threshold_ps": 1.5, "bound_ps": 9.1, "coarse": 41, "output_hz": 6.49998e9, "needed_fine": 30.21,
        "settled_fine": 30.4, "preset_error_units": -0.19, "latency_cycles": 1.01, "control_latency_cycles": 0.92,
        "judged_cycles": [CYCLES - 10, CYCLES - 1], "figures": {"settle_cycles": "schematic"},
    }
    result = {"locked": 1, "settle_cycles": 12, "frequency_error_hz": 0.21e6}
    run = SimpleNamespace(n_div=26, coarse=41, fine=30, transistor=frozenset(loopdeck.BLOCKS), bias_cycles=4)
    return result, 3.656e-3, details, run, {}


def two_run(*arguments):
    result, power, details, run, found = whole_run()
    # the two-run form compares 21 cycles in lock and 20 after the step
    details.update(form="two-run", judged_cycles=[11, 20], step_cycles=[21, 40],
                   errors_ps=details["errors_ps"][:41], fine_code=details["fine_code"][:41],
                   settling={"locked": 1, "settle_cycles": 8, "frequency_error_hz": 0.1e6},
                   in_lock={"locked": 1, "counted": True, "correction_units": 1.07, "crossings": 4,
                            "frequency_error_hz": 0.3e6},
                   step=STEP)
    return {"locked": 1, "settle_cycles": 8, "agreement_pct": 4.25}, power, details, run, found


STEP = {"step_ps": -20.0, "after": 21, "agreement_pct": 4.25, "agreement_low_pct": 3.1, "agreement_high_pct": 9.75,
        "agreement_each_pct": [3.1, 3.5, 4.0, 4.4, 5.0, 5.5, 6.25, 8.0, 9.75], "start_ps": -1.37,
        "start_spread_ps": np.linspace(-0.5, 0.5, 9).tolist(), "threshold_before_step_ps": 1.495,
        "fit_offset_ps": -0.039, "model_runs_s": 39.0}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The loop bench with its runs replaced by recorded results and its run folders under TMP_PATH."""
    def run_folder(name, corner_name=None):
        folder = tmp_path / name / corner_name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    monkeypatch.setattr(spice, "run_folder", run_folder)
    monkeypatch.setattr(loop, "whole_loop", whole_run)
    monkeypatch.setattr(loop, "two_run", two_run)
    monkeypatch.setattr(loop, "run_details", lambda run, found, corner, folder, began: {
        "corner": corner["name"], "n_div": run.n_div, "bench_s": 1.0, "log": str(folder / "loop.log"),
        "vbp_release_mv": 94.49, "vbp_operating_mv": 94.52})
    return tmp_path


def test_the_two_forms_keep_their_own_summaries(bench, capsys):
    assert loop.main(["--corner", "tt"]) == 0
    whole = bench / "loop" / "tt_n26"
    assert json.loads((whole / "loop_summary.json").read_text())["form"] == "whole"
    assert loop.main(["--corner", "tt", "--form", "two-run"]) == 0
    two = bench / "loop_two_run" / "tt_n26"
    for folder, form in ((whole, "whole"), (two, "two-run")):
        assert json.loads((folder / "loop_summary.json").read_text())["form"] == form
        assert (folder / "loop_plot.png").stat().st_size > 1000
    assert loop.main(["--corner", "tt"]) == 0
    assert json.loads((two / "loop_summary.json").read_text())["form"] == "two-run"
    capsys.readouterr()


def test_the_closing_lines_give_the_figures_and_the_records(bench, capsys):
    assert loop.main(["--corner", "tt"]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["locked = 1", "settle_cycles = 12", "power_mw = 3.6560"]
    closing = "\n".join(line for line in captured.err.splitlines() if line.startswith("loop: "))
    folder = bench / "loop" / "tt_n26"
    for text in ("N 26, output 6.49998 GHz", "coarse 41, fine preset 30", "settled at 30.400",
                 "locked (schematic) over cycles 40 to 49, settled in 12 cycles", "power 3.656 mW",
                 f"summary {folder / 'loop_summary.json'}, plot {folder / 'loop_plot.png'}, log {folder / 'loop.log'}"):
        assert text in closing
    # the start names the log before any run
    assert captured.err.splitlines()[0].startswith(f"loop: whole form at tt, N = 26, run folder {folder}; ngspice "
                                                   f"logs each run there as it goes, the loop itself to "
                                                   f"{folder / 'loop.log'}")


def test_the_two_run_form_prints_the_figure_its_spread_and_both_thresholds(bench, capsys):
    assert loop.main(["--corner", "tt", "--form", "two-run"]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "locked = 1", "settle_cycles = 8", "power_mw = 3.6560", "agreement_pct = 4.25", "agreement_low_pct = 3.1",
        "agreement_high_pct = 9.75", "threshold_before_step_ps = 1.495", "fit_offset_ps = -0.039"]
    closing = "\n".join(line for line in captured.err.splitlines() if line.startswith("loop: "))
    for text in ("-20 ps step: schematic and the mean of 9 model starts 4.2% of the step apart over 20 cycles; "
                 "each start 3.1 to 9.8% (3.1, 3.5, 4.0, 4.4, 5.0, 5.5, 6.2, 8.0, 9.8)",
                 "model started -1.37 ps from the threshold, moved -0.5 to +0.5 ps; threshold 1.50 ps over the 21 "
                 "comparisons before the step (schematic), detector offset -0.04 ps (fit, the model's)",
                 "9 model runs in 39 s"):
        assert text in closing
    summary = json.loads((bench / "loop_two_run" / "tt_n26" / "loop_summary.json").read_text())
    assert summary["step"]["threshold_before_step_ps"] == 1.495 and summary["step"]["agreement_high_pct"] == 9.75


def test_plot_marks_are_the_bound_about_the_threshold_and_the_windows():
    _, _, details, _, _ = two_run()
    threshold, bounds, windows = loop.plot_marks(details)
    assert threshold == 1.5 and bounds == pytest.approx((-7.6, 10.6))
    assert windows == {"judged for lock": [11, 20], "followed after the step": [21, 40]}
    with pytest.raises(lock.LockError):
        loop.plot_marks({**details, "step_cycles": [21, 41]})
    _, _, details, _, _ = whole_run()
    assert list(loop.plot_marks(details)[2].values()) == [[40, 49]]
    for change in ({"bound_ps": 0.0}, {"detector_threshold_ps": float("nan")}, {"judged_cycles": [45, 50]},
                   {"judged_cycles": [12, 11]}):
        with pytest.raises(lock.LockError):
            loop.plot_marks({**details, **change})
    with pytest.raises(KeyError):
        loop.plot_marks({key: value for key, value in details.items() if key != "judged_cycles"})


def test_a_run_plot_is_drawn_with_its_marks(tmp_path):
    _, _, details, _, _ = two_run()
    loop.plot_run(tmp_path / "plot.png", details, "two-run form, tt, N = 26")
    assert (tmp_path / "plot.png").read_bytes()[:4] == b"\x89PNG"


# the start of a traced run's log: the logic prints its filter state at each clock edge and ngspice
# its simulated time, ending that line with a carriage return
TRACED_LOG = [
    "Circuit: iwadcc closed loop", "pi_state 0 0 0 0 0 0 0", " Reference value :  3.10000e-08",
    "pi_state 7 1064960 12 128 44257 0 0", " Reference value :  3.50000e-08",
    "pi_state 8 1064960 140 131 1234 1 1", "pi_state 9 x 0 0 0 0 1", "pi_state 10 1 2 3",
    " Reference value :  5.50000e-08", "pi_state 13 1056768 4000 129 99 255 0", "pi_state 14 1056768 0 128 99 0 1",
]


def test_progress_gives_a_line_every_few_cycles_from_the_trace():
    shown = []
    setup = loopdeck.LoopSetup(corner=corners.corner("tt"), coarse=41, fine=30, bias_cycles=4)
    progress = loop.Progress(setup, 50, began=0.0, every=5, show=lambda began, text: shown.append(text))
    for line in TRACED_LOG + ["pi_state 58 1 2 128 4 5 0"]:
        progress(line)
    # the first compared reference edge is 7, which is trace edge 8
    assert setup.first_compared() == 7
    assert shown == [
        "cycle 0 of 50 at 35.0 ns: integrator 32.500, code 32.75 fine units, early 1",
        "cycle 5 of 50 at 55.0 ns: integrator 32.250, code 32.25 fine units, early 0",
    ]
