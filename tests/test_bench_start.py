import ast
import json
import os
import shutil
import subprocess
import sys

import pytest

from iwadcc import corners, fit
from iwadcc.corners import ROOT

SOURCES = ["benches", "iwadcc", "cells", "spice", "model", "rtl", "signoff"]

# every bench and what it reads from the build; the logic bench builds its own and needs none
NEEDS = {
    "benches.loop": "build/netlist/",
    "benches.loop --form two-run": "build/cosim/iwadcc_cosim.so",
    "benches.loop --models dco": "build/model/dco.osdi",
    "benches.model": "build/cosim/iwadcc_cosim.so",
    "benches.model --sweep": "build/cosim/iwadcc_cosim.so",
    "benches.loop_agreement": "build/model/dco.osdi",
    "benches.dcc": "build/netlist/",
    "benches.dco": "build/netlist/",
    "benches.bbpd": "build/netlist/",
    "iwadcc.fit": "build/netlist/",
    **{f"benches.cells.{path.stem}": "build/netlist/" for path in (ROOT / "benches" / "cells").glob("[a-z]*.py")},
}

FAKE_NGSPICE = """#!/bin/bash
echo "start $(date +%s.%N)" >> "$LEDGER"
sleep 2
echo "end $(date +%s.%N)" >> "$LEDGER"
exit 1
"""


@pytest.fixture
def tree(tmp_path):
    """A copy of the project's sources with no build, and an ngspice on the path that only notes
    when it starts and ends and then fails."""
    copy = tmp_path / "tree"
    for name in SOURCES:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "IWADCC_"))}
    environment.update(PATH=f"{tools}{os.pathsep}{environment['PATH']}", LEDGER=str(tmp_path / "ledger"))
    return copy, environment, tmp_path / "ledger"


def start(tree, command, **changes):
    copy, environment, _ = tree
    result = subprocess.run([sys.executable, "-m", *command.split()], cwd=copy, capture_output=True, text=True,
                            timeout=300, env={**environment, **changes})
    return result.returncode, result.stderr.splitlines(), result.stdout


@pytest.mark.parametrize("command", sorted(NEEDS))
def test_a_bench_without_its_build_stops_at_once_in_one_line(tree, command):
    code, lines, out = start(tree, f"{command} --corner tt")
    name = command.split()[0].removeprefix("benches.").removeprefix("iwadcc.")
    assert code == 1
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"{name} failed: {NEEDS[command]}") and lines[0].endswith(": run make build")
    assert out == ""
    assert not tree[2].exists(), "ngspice was started before the build was checked"


def test_a_stale_library_is_refused(tree):
    copy, _, _ = tree
    built(copy)
    later = (copy / "build" / "cosim" / "dcc_cosim.so").stat().st_mtime + 10
    os.utime(copy / "rtl" / "dcc_cal.sv", (later, later))
    code, lines, _ = start(tree, "benches.dcc --corner tt --seed 1")
    assert code == 1
    assert lines == ["dcc failed: build/cosim/dcc_cosim.so is older than rtl/dcc_cal.sv: run make build"]


def built(copy):
    """Stand-ins for every build output, newer than the sources, so that the benches start."""
    outputs = [copy / "build" / "netlist" / f"{path.stem}.spice" for path in (copy / "cells").glob("*.sch")]
    outputs += [copy / path.relative_to(ROOT) for path in corners.BUILT_FROM]
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")


def most_at_once(ledger):
    events = sorted((float(time), 1 if kind == "start" else -1)
                    for kind, time in (line.split() for line in ledger.read_text().splitlines()))
    running = highest = 0
    for _, change in events:
        running += change
        highest = max(highest, running)
    return highest, sum(change > 0 for _, change in events)


@pytest.mark.parametrize("command", ["benches.dcc --corner tt --seed 1 --duty 0.4 0.6 --folder jobs",
                                     "benches.cells.counter --corner tt --ratios 26 --skip count"])
@pytest.mark.parametrize("jobs", ["1", "2"])
def test_a_bench_runs_at_most_the_jobs_it_was_given(tree, command, jobs):
    built(tree[0])
    code, lines, _ = start(tree, command, IWADCC_JOBS=jobs)
    assert code == 1 and len(lines) == 1 and "ngspice failed on " in lines[0], lines
    highest, started = most_at_once(tree[2])
    assert started >= 2
    assert highest == int(jobs)


def test_a_fit_is_kept_and_read_for_its_own_corner_and_n(tree):
    copy, _, _ = tree
    built(copy)
    runs = copy / "build" / "runs"
    _, lines, _ = start(tree, "iwadcc.fit --corner tt --n 24")
    assert len(lines) == 1 and lines[0].startswith(f"fit failed: ngspice failed on {runs / 'fit' / 'tt' / 'n24'}/")

    # a fit in the old place of the corner alone, or made at another N, is never read
    old = runs / "fit" / "tt" / "fit.json"
    old.write_text(json.dumps({"corner": "tt", "n_div": 26}))
    (runs / "fit" / "tt" / "n24" / "fit.json").write_text(json.dumps({"corner": "tt", "n_div": 24}))
    for command, refusal in (("benches.model --corner tt --fit", "model failed: no fit at tt, N = 26"),
                             ("benches.loop --corner tt --models dco",
                              "loop failed: the models need a fit at tt, N = 26")):
        code, lines, _ = start(tree, command)
        assert code == 1 and len(lines) == 1
        assert lines[0].startswith(refusal) and lines[0].endswith(": run make fit CORNER=tt N=26")

    # with the fit of its own N the bench goes on to its runs, which the stand-in ngspice fails
    for command in ("benches.model --corner tt --n 24 --fit", "benches.loop --corner tt --n 24 --models dco"):
        code, lines, _ = start(tree, command)
        assert code == 1 and len(lines) >= 1
        assert "make fit" not in lines[-1] and ("ngspice failed on" in lines[-1] or "vlnggen" in lines[-1]), lines
    assert fit.fit_path("ss", 22) == ROOT / "build" / "runs" / "fit" / "ss" / "n22" / "fit.json"


def test_the_model_bench_runs_at_the_job_count_it_was_given(monkeypatch, tmp_path):
    from benches import model

    calls = []
    monkeypatch.setattr(model, "bench", lambda corner, given, jobs: calls.append((given, jobs)) or 0)
    monkeypatch.setattr(model, "sweep", lambda name, jobs, reset_registers: calls.append((name, jobs, reset_registers))
                        or 0)
    monkeypatch.setenv("IWADCC_JOBS", "1")
    assert model.main(["--fit", str(tmp_path / "fit.json")]) == 0
    monkeypatch.setenv("IWADCC_JOBS", "3")
    assert model.main(["--sweep", "--corner", "ss"]) == 0
    assert model.main(["--sweep", "--jobs", "2", "--reset-registers"]) == 0
    assert calls == [(str(tmp_path / "fit.json"), 1), ("ss", 3, False), ("tt", 2, True)]


def test_no_bench_sets_its_own_count_of_side_by_side_runs():
    for path in sorted((ROOT / "benches").rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Call) and getattr(node.func, "id", None) == "ThreadPoolExecutor":
                workers = {keyword.arg: keyword.value for keyword in node.keywords}.get("max_workers")
                assert workers is not None, f"{path.name}: a pool without a job count"
                assert "jobs" in ast.unparse(workers) and not isinstance(workers, ast.Constant), (
                    f"{path.name}: {ast.unparse(workers)} runs")
