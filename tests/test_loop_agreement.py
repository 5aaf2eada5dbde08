import numpy as np
import pytest

from benches.loop_agreement import about_thresholds
from iwadcc import lock


def test_thresholds_are_taken_out_before_comparing():
    path = -20e-12 * np.exp(-np.arange(20) / 5.0)
    assert about_thresholds(path + 2e-12, 2e-12, path - 1e-12, -1e-12) == pytest.approx(0.0, abs=1e-9)
    # 2 ps apart, as a share of the transistor run's first error: 18 ps, then 20 ps
    assert about_thresholds(path + 2e-12, 0.0, path, 0.0) == pytest.approx(100 / 9)
    assert about_thresholds(path, 0.0, path + 2e-12, 0.0) == pytest.approx(10.0)


def test_agreement_refuses_garbled_input():
    path = -20e-12 * np.exp(-np.arange(20) / 5.0)
    with pytest.raises(lock.LockError):
        about_thresholds(path, 0.0, path[:-3], 0.0)
    with pytest.raises(lock.LockError):
        about_thresholds(np.where(np.arange(20) == 4, np.nan, path), 0.0, path, 0.0)


def edge_wave(times, high=0.7, width=1e-9):
    """Square pulses of WIDTH rising at TIMES, with 2 ps edges."""
    time, level = [0.0], [0.0]
    for edge in times:
        time += [edge - 1e-12, edge + 1e-12, edge + width - 1e-12, edge + width + 1e-12]
        level += [0.0, high, high, 0.0]
    return np.array(time), np.array(level)


def test_step_errors_pair_edges_from_the_anchor_and_take_out_the_threshold(tmp_path):
    from benches.loop import step_errors

    t_ref = 4e-9
    errors = np.array([-9, -5, -3, 3, 4, 3, 1, -3, -4, -1, 3, 4, 1, -3]) * 1e-12 + 0.8e-12
    refs = 2e-9 + t_ref * np.arange(len(errors) + 3)
    # two edges before the anchor are left out, and the divider's edges follow the errors
    anchor = refs[2]
    divs = refs[2:2 + len(errors)] + errors
    grid = np.arange(0, refs[-1] + t_ref, 0.5e-12)
    ref_t, ref_v = edge_wave(refs)
    div_t, div_v = edge_wave(divs)
    # the detector turns at +0.8 ps and answers half a period after each comparison
    early = np.zeros_like(grid)
    for edge, error in zip(refs[2:], errors):
        early[grid >= edge + t_ref / 2] = 0.7 * (error < 0.8e-12)
    columns = {"time": grid, "v(refo)": np.interp(grid, ref_t, ref_v), "v(div)": np.interp(grid, div_t, div_v),
               "v(early)": early}
    with open(tmp_path / "step.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))

    class Run:
        corner = {"vdd": 0.7}
        record = "step.txt"

    Run.anchor = anchor
    found = step_errors(tmp_path, Run, len(errors))
    assert found.size == len(errors)
    # the threshold is read to within the errors' spacing about +0.8 ps
    assert np.allclose(found, errors - 0.8e-12, atol=1.1e-12)
    assert np.ptp(found - (errors - 0.8e-12)) < 1e-14
    with pytest.raises(lock.LockError):
        step_errors(tmp_path, Run, len(errors) + 3)
