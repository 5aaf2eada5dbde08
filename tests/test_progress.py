import io
import time

from iwadcc import progress


def test_a_line_a_stage_with_its_time(monkeypatch):
    moments = iter([100.0, 112.4, 400.0])
    monkeypatch.setattr(progress.time, "monotonic", lambda: next(moments))
    stream = io.StringIO()
    stages = progress.Stages("loop", stream)
    stages.done("preset runs")
    stages.done("whole loop")
    assert stream.getvalue().splitlines() == [
        "loop: preset runs in 12 s, 12 s since the start",
        "loop: whole loop in 4.8 min, 5.0 min since the start",
    ]


def test_stage_lines_go_to_stderr(capsys):
    progress.Stages("dcc").done("calibration at 40%")
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("dcc: calibration at 40% in ")


def test_a_growing_log_is_handed_over_a_whole_line_at_a_time(tmp_path):
    log = tmp_path / "loop.log"
    seen = []
    with progress.Follow(log, seen.append, interval=0.01) as following:
        following.read()
        assert seen == []
        with open(log, "w") as handle:
            handle.write("Circuit: loop\npi_state 0 1 2")
            handle.flush()
            following.read()
            assert seen == ["Circuit: loop"]
            handle.write(" 3 4 5 6\n Reference value :  1.0e-09\r Reference value :  2.0e-09\r\n\n")
    assert seen == ["Circuit: loop", "pi_state 0 1 2 3 4 5 6", " Reference value :  1.0e-09",
                    " Reference value :  2.0e-09"]


def test_a_log_written_afresh_is_read_from_its_start(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("old run, first line\nold run, second line\n")
    seen = []
    following = progress.Follow(log, seen.append)
    following.read()
    log.write_text("new\n")
    following.read()
    assert seen == ["old run, first line", "old run, second line", "new"]


def test_the_lines_arrive_while_the_run_goes_on(tmp_path):
    log = tmp_path / "loop.log"
    seen = []
    with progress.Follow(log, seen.append, interval=0.01):
        with open(log, "w") as handle:
            for cycle in range(3):
                handle.write(f"pi_state {cycle} 0 0 0 0 0 0\n")
                handle.flush()
                waited = time.monotonic()
                while len(seen) <= cycle and time.monotonic() - waited < 5:
                    time.sleep(0.01)
                assert len(seen) == cycle + 1
    assert seen == [f"pi_state {cycle} 0 0 0 0 0 0" for cycle in range(3)]
