import numpy as np
import pytest
import skrf

from measure import stability
from measure.spicedata import MeasureError


def two_port(s11, s12, s21, s22, points=3):
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 200e9, points), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=100)


def test_mu_of_known_two_ports():
    assert stability.mu(two_port(0, 1, 1, 0)) == pytest.approx(1.0)
    assert stability.mu(two_port(0, 0.5, 0.5, 0)) == pytest.approx(4.0)

    # 0.75 / (|0.1 + 0.225j| + 0.2), and with the ports swapped 0.91 / (|0.455 - 0.06j| + 0.2)
    assert stability.mu(two_port(0.5, 0.1, 2, 0.3j)) == pytest.approx(1.68078, abs=1e-5)
    assert stability.mu(two_port(0.3j, 0.1, 2, 0.5)) == pytest.approx(1.38101, abs=1e-5)


def test_mu_min_over_states_and_frequencies():
    stable = two_port(0, 0.5, 0.5, 0)
    marginal = two_port(0.5, 0.1, 2, 0.3j)
    assert stability.mu_min([stable, marginal]) == pytest.approx(1.68078, abs=1e-5)
    assert stability.mu_min([marginal, stable]) == pytest.approx(1.68078, abs=1e-5)

    sweep = two_port(np.array([0, 0.5, 0]), np.array([0.5, 0.1, 0.5]), np.array([0.5, 2, 0.5]), np.array([0, 0.3j, 0]))
    assert stability.mu_min([sweep]) == pytest.approx(1.68078, abs=1e-5)


def sweep(frequency, *ports):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (np.asarray(port, dtype=complex) for port in ports)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=100)


# mu of 4 everywhere but 1.68078 at 60 GHz and 2 at 55 GHz, or 1.38101 at 1 GHz
FREQUENCY = [1e9, 50e9, 55e9, 60e9, 100e9]
IN_BAND = sweep(FREQUENCY, [0, 0, 0, 0.5, 0], [0.5, 0.5, 0.5, 0.1, 0.5], [0.5, 0.5, 1, 2, 0.5], [0, 0, 0, 0.3j, 0])
LOW = sweep(FREQUENCY, [0.3j, 0, 0, 0, 0], [0.1, 0.5, 0.5, 0.5, 0.5], [2, 0.5, 0.5, 0.5, 0.5], [0.5, 0, 0, 0, 0])


def test_least_mu_and_its_frequency():
    for networks in ([IN_BAND, LOW], [LOW, IN_BAND]):
        least, frequency = stability.least_mu(networks)
        assert least == pytest.approx(1.38101, abs=1e-5)
        assert frequency == 1e9

        least, frequency = stability.least_mu(networks, (50e9, 70e9))
        assert least == pytest.approx(1.68078, abs=1e-5)
        assert frequency == 60e9

    assert stability.least_mu([IN_BAND], (50e9, 55e9)) == (pytest.approx(2.0), 55e9)
    assert stability.least_mu([IN_BAND], (40e9, 50e9)) == (pytest.approx(4.0), 50e9)
    assert stability.mu_min([IN_BAND, LOW]) == pytest.approx(1.38101, abs=1e-5)


def test_band_without_points_fails():
    with pytest.raises(MeasureError, match="no frequency point from 65 to 90 GHz"):
        stability.least_mu([IN_BAND, LOW], (65e9, 90e9))
    with pytest.raises(MeasureError, match="is empty"):
        stability.least_mu([IN_BAND], (70e9, 50e9))
    with pytest.raises(MeasureError, match="no network"):
        stability.least_mu([])


def loop(margin, crossing=1e6):
    # 20 dB a decade, phase falling 50 deg a decade from 0 deg three decades below the crossing
    frequency = np.logspace(3, 9, 500)
    decades = np.log10(frequency / crossing)
    phase = -(180.0 - margin) - 50.0 * decades
    return frequency, 10 ** -decades * np.exp(1j * np.radians(phase))


def test_thirty_degree_margin_is_below_the_row():
    margin = stability.phase_margin(*loop(30.0))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert margin < 45


def test_negative_margin_keeps_its_sign():
    assert stability.phase_margin(*loop(-20.0)) == pytest.approx(-20.0, abs=1e-6)
    assert stability.phase_margin(*loop(75.0, crossing=3e7)) == pytest.approx(75.0, abs=1e-6)


def test_loop_without_crossing_has_no_margin():
    frequency = np.logspace(3, 9, 50)
    core = 0.32 / (1 + 1j * frequency / 1e8)
    assert stability.phase_margins(frequency, core) == []
    assert stability.phase_margin(frequency, core) is None
    assert stability.least_margin([None]) is None
    assert stability.least_margin([]) is None


def test_only_falling_crossings_count():
    frequency = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    magnitude = np.array([10, 2, 0.5, 2, 0.5, 0.1])
    late = np.radians([0, -60, -120, -150, -170, -200])
    early = np.radians([0, -150, -160, -80, -40, -30])
    assert stability.phase_margins(frequency, magnitude * np.exp(1j * late)) == pytest.approx([90, 20])
    assert stability.phase_margins(frequency, magnitude * np.exp(1j * early)) == pytest.approx([25, 120])
    assert stability.phase_margin(frequency, magnitude * np.exp(1j * late)) == pytest.approx(20)
    assert stability.phase_margin(frequency, magnitude * np.exp(1j * early)) == pytest.approx(25)


def test_unordered_frequencies_fail():
    with pytest.raises(MeasureError, match="rising frequencies"):
        stability.phase_margins([1e6, 1e5, 1e7], np.array([2, 1, 0.5]))


def test_least_margin_over_loops():
    assert stability.least_margin([30.0, 60.0]) == 30.0
    assert stability.least_margin([60.0, 30.0]) == 30.0
    assert stability.least_margin([None, 50.0, 40.0]) == 40.0
    assert stability.least_margin([10.0, 0.0, None]) == 0.0


def test_gain_max():
    assert stability.gain_max(np.array([0.1, 0.32j, -0.2])) == pytest.approx(0.32)
    assert stability.gain_max(np.array([-0.2, 0.32j, 0.1])) == pytest.approx(0.32)
