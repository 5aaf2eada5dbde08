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
