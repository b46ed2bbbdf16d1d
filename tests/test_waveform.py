# =============================================================================
# test_waveform.py : time average with interpolated ends
# =============================================================================

import numpy as np
import pytest

from busrill.waveform import mean


def test_mean_of_a_ramp_between_samples():
    # v = 3 t on 0.1 s samples; 0.25 to 0.85 s averages to 3 * 0.55
    time = np.linspace(0, 1, 11)
    assert mean(time, 3 * time, 0.25, 0.85) == pytest.approx(1.65, abs=1e-12)


def test_mean_weights_by_time_not_by_sample():
    # dense samples at the low level must not pull the average down
    time = np.concatenate((np.linspace(0, 1, 1001), [2, 3]))
    values = np.where(time <= 1, 0.0, 1.0)
    assert mean(time, values, 1, 3) == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1), (0.6, 0.6), (0.7, 0.2)])
def test_window_outside_the_run_fails(start, stop):
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside the run"):
        mean(time, time, start, stop)
