import io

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
