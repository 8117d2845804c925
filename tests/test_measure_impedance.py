import numpy as np
import pytest

from measure import impedance
from measure.spicedata import MeasureError

FREQUENCY = np.logspace(8, 11, 301)


def test_at_is_exact_on_a_power_law():
    # an inductor's |Z| grows as f, so log-log interpolation between grid points is exact
    magnitude = 2 * np.pi * FREQUENCY * 0.5e-9
    assert impedance.at(FREQUENCY, magnitude, 60e9) == pytest.approx(2 * np.pi * 60e9 * 0.5e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="150 GHz lies outside the sweep"):
        impedance.at(FREQUENCY, magnitude, 150e9)


def test_peak_refines_between_grid_points():
    # a tank of q = 5 at 1.3 GHz, which falls between points of a 100-a-decade grid
    omega = 2 * np.pi * FREQUENCY
    centre = 2 * np.pi * 1.3e9
    z = 1 / (1 / 10 + 1 / (1j * omega * 2 / centre) + 1j * omega / (2 * centre))
    frequency, height = impedance.peak(FREQUENCY, np.abs(z))
    assert frequency == pytest.approx(1.3e9, rel=2e-3)
    assert height == pytest.approx(10.0, rel=2e-3)
    assert impedance.quality(FREQUENCY, np.abs(z)) == pytest.approx(5.0, rel=1e-2)


@pytest.mark.parametrize("frequency, magnitude, message", [
    (FREQUENCY[::-1], np.ones(301), "must be positive and rise"),
    (np.zeros(301), np.ones(301), "must be positive and rise"),
    (FREQUENCY, np.zeros(301), "zero or negative"),
    (FREQUENCY, np.ones(300), "one magnitude each"),
    (FREQUENCY[:2], np.ones(2), "three or more points"),
])
def test_garbled_sweeps_fail(frequency, magnitude, message):
    with pytest.raises(MeasureError, match=message):
        impedance.peak(frequency, magnitude)
