"""The logic bench's reading of its runs, and the Icarus reset test on the logic."""
import shutil

import pytest

from benches import logic

BENCH_TAIL = "case search_low_end pass  lock 2.60 us\nfailures = 2\ncases = 23\n"


def test_figures_known_answer():
    assert logic.figures(BENCH_TAIL, ["failures", "cases"]) == {"failures": 2, "cases": 23}
    assert logic.figures("unknown_outputs = 17\n", ["unknown_outputs"]) == {"unknown_outputs": 17}


def test_figures_order_of_lines_does_not_matter():
    text = "cases = 9\nnoise\nfailures = 4\n"
    assert logic.figures(text, ["failures", "cases"]) == {"failures": 4, "cases": 9}


@pytest.mark.parametrize("text", [
    "cases = 23\n",                        # run stopped before the failure count
    "",                                    # no output at all
    "failures = \ncases = 23\n",           # empty value
    "failures = two\ncases = 23\n",        # garbled value
    "failures = -1\ncases = 23\n",         # not a count
    "failures = 1.5\ncases = 23\n",
    "failures = 0\nfailures = 3\ncases = 23\n",
])
def test_figures_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ["failures", "cases"])


def test_failed_command_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["false"], tmp_path, 10, "false.log")


def test_reset_test_counts_unknown_outputs(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found on PATH")
    output, found = logic.reset_test(tmp_path)
    assert found == {"unknown_outputs": 0}, output
    assert (tmp_path / "tb_reset.log").is_file()


def test_reset_test_sees_an_unreset_flop(tmp_path, monkeypatch):
    """A copy of the logic whose lock flag has no reset value must be counted."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found on PATH")
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in logic.rtl_sources():
        text = open(source).read()
        if source.endswith("seq.sv"):
            patched = text.replace("      near_used   <= 1'b0;\n      lock        <= 1'b0;\n",
                                   "      near_used   <= 1'b0;\n", 1)
            assert patched != text
            text = patched
        (rtl / source.rsplit("/", 1)[1]).write_text(text)
    monkeypatch.setattr(logic, "rtl_sources", lambda: sorted(str(p) for p in rtl.glob("*.sv")))
    run = tmp_path / "run"
    run.mkdir()
    _, found = logic.reset_test(run)
    assert found["unknown_outputs"] > 0
