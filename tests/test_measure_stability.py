import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import post, stability
from measure.spicedata import MeasureError
from test_measure_post import fails, run, write

CASES = Path(__file__).parent / "cases"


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


# four-ports from the nodal admittance of in_p, in_n, out_p, out_n, 50 ohm a port

def four_port(admittance, points=1):
    y = np.asarray(admittance, dtype=complex)
    unit = np.eye(4)
    s = (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)
    return np.repeat(s[None], points, axis=0)


def pi_pad(shunt_ohm, series_ohm):
    # the same resistive pi on the p and the n side
    y = np.zeros((4, 4))
    for near, far in ((0, 2), (1, 3)):
        y[near, near] += 1 / shunt_ohm + 1 / series_ohm
        y[far, far] += 1 / shunt_ohm + 1 / series_ohm
        y[near, far] -= 1 / series_ohm
        y[far, near] -= 1 / series_ohm
    return y


def common_conductance(conductance):
    # conductance that only the common mode sees at the output
    y = np.zeros((4, 4))
    y[2:, 2:] = conductance / 2
    return y


def test_mixed_mode_of_a_symmetric_network():
    # series 50 ohm on each side and 100 ohm across the input, whose half circuits give
    # Sdd -0.2, 0.4, 0.2 (a shunt 50 ohm ahead of a series 50 ohm) and Scc 1/3, 2/3, 1/3
    y = np.zeros((4, 4))
    for near, far in ((0, 2), (1, 3)):
        y[[near, far], [near, far]] += 1 / 50
        y[[near, far], [far, near]] -= 1 / 50
    y[[0, 1], [0, 1]] += 1 / 100
    y[[0, 1], [1, 0]] -= 1 / 100
    differential, common = stability.mixed_mode(four_port(y))
    assert differential[0] == pytest.approx(np.array([[-0.2, 0.4], [0.4, 0.2]]), abs=1e-12)
    assert common[0] == pytest.approx(np.array([[1, 2], [2, 1]]) / 3, abs=1e-12)
    assert list(stability.MODES.values()) == [100.0, 25.0]


def test_mixed_mode_needs_a_four_port():
    with pytest.raises(MeasureError, match="four-port"):
        stability.mixed_mode(np.zeros((3, 2, 2)))
    with pytest.raises(MeasureError, match="four-port"):
        stability.mixed_mode(np.zeros((4, 4)))


def test_attenuator_is_stable_in_both_modes():
    # 6 dB matched pi (150, 37.5, 150 ohm), s21 of one half, so mu = 1 / 0.25
    differential, common = stability.mixed_mode(four_port(pi_pad(150, 37.5)))
    for two_port, z0 in ((differential, 100), (common, 25)):
        assert two_port[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)
        network = skrf.Network(frequency=skrf.Frequency.from_f([60e9], unit="Hz"), s=two_port, z0=z0)
        assert stability.mu(network) == pytest.approx([4.0])


def test_negative_common_conductance_shows_in_common_mode_only():
    # -1/30 S at the pad's common-mode output: A = 0, B = 37.5, C = -4/150, D = 1.25, so
    # Scc11 = 1.25, Scc21 = Scc12 = 3, Scc22 = 5 and mu = -0.5625 / 17.4375 = -1/31
    differential, common = stability.mixed_mode(four_port(pi_pad(150, 37.5) + common_conductance(-1 / 30)))
    assert differential[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)
    assert common[0] == pytest.approx(np.array([[1.25, 3], [3, 5]]), abs=1e-12)
    frequency = skrf.Frequency.from_f([60e9], unit="Hz")
    assert stability.mu(skrf.Network(frequency=frequency, s=differential, z0=100)) == pytest.approx([4.0])
    assert stability.mu(skrf.Network(frequency=frequency, s=common, z0=25)) == pytest.approx([-1 / 31])


# rf_stability from the four single-ended runs of each state

# 60 points a decade, with the points that the cases below use
RF_FREQUENCY = np.unique(np.concatenate([np.logspace(9, np.log10(200e9), 139), [20e9, 60e9, 100e9, 140e9]]))
PAD = four_port(pi_pad(150, 37.5))[0]
UNSTABLE = four_port(pi_pad(150, 37.5) + common_conductance(-1 / 30))[0]
# 75 ohm from each output to ground makes the output shunt 50 ohm in both half circuits:
# s11 -1/16, s21 0.375, s22 -0.25 and mu 2.5
LOADED = four_port(pi_pad(150, 37.5) + np.diag([0, 0, 1 / 75, 1 / 75]))[0]


def single_ended(differential, common):
    # four-port of the given differential and common-mode two-ports, without mode conversion
    mixed = np.zeros((len(differential), 4, 4), dtype=complex)
    mixed[:, :2, :2], mixed[:, 2:, 2:] = differential, common
    return stability.MIXED.T @ mixed @ stability.MIXED


def port_files(directory, state, frequency, s, reverse_frequency=None):
    # the four runs of one state, the last one on reverse_frequency if given
    for driven in range(1, 5):
        points = reverse_frequency if reverse_frequency is not None and driven == 4 else frequency
        columns = [(f"s{port}{driven}", s[:, port - 1, driven - 1]) for port in range(1, 5)]
        write(directory / f"port{driven}_{state}.txt", [("frequency", points)] + columns)


def rf_files(directory, special=None, frequency=RF_FREQUENCY, reverse_frequency=None):
    # every state the 6 dB pad but for special = {(state, frequency): single-ended matrix}
    special = special or {}
    for state in range(16):
        s = np.repeat(PAD[None], len(frequency), axis=0)
        for (where, point), matrix in special.items():
            if where == state and point in frequency:
                s[list(frequency).index(point)] = matrix
        port_files(directory, state, frequency, s, reverse_frequency)


def test_rf_stability_figures(capsys, tmp_path):
    rf_files(tmp_path, {(9, 100e9): UNSTABLE, (3, 60e9): LOADED})
    code, figures, _ = run(capsys, "rf_stability", tmp_path)
    assert code == 0
    assert figures == {
        "mu_min": pytest.approx(2.5), "mu_min_freq_ghz": 60, "mu_min_band": pytest.approx(2.5),
        "mu_min_above_10": pytest.approx(2.5), "mu_min_above_10_freq_ghz": 60,
        "mu_cm_min": pytest.approx(-1 / 31, abs=1e-6), "mu_cm_min_freq_ghz": 100, "mu_cm_min_band": pytest.approx(2.5),
        "mu_cm_min_above_10": pytest.approx(-1 / 31, abs=1e-6), "mu_cm_min_above_10_freq_ghz": 100,
    }


def test_rf_stability_above_10_ghz(capsys, tmp_path):
    # the least of all lies at 1 GHz, and above 10 GHz the least state and frequency are picked
    # whichever of two states holds them
    for loaded, unstable in ((5, 9), (9, 5)):
        rf_files(tmp_path, {(2, 1e9): UNSTABLE, (loaded, 140e9): LOADED, (unstable, 20e9): UNSTABLE})
        code, figures, _ = run(capsys, "rf_stability", tmp_path)
        assert code == 0
        assert (figures["mu_cm_min"], figures["mu_cm_min_freq_ghz"]) == (pytest.approx(-1 / 31, abs=1e-6), 1)
        assert (figures["mu_min_above_10"], figures["mu_min_above_10_freq_ghz"]) == (pytest.approx(2.5), 140)
        assert figures["mu_cm_min_above_10"] == pytest.approx(-1 / 31, abs=1e-6)
        assert figures["mu_cm_min_above_10_freq_ghz"] == pytest.approx(20)

    rf_files(tmp_path, {(2, 1e9): LOADED})
    code, figures, _ = run(capsys, "rf_stability", tmp_path)
    assert figures["mu_min"] == pytest.approx(2.5)
    assert figures["mu_min_above_10"] == pytest.approx(4.0)


def test_rf_stability_picks_the_least_state_in_either_order(capsys, tmp_path):
    for loaded, unstable in ((4, 12), (12, 4)):
        rf_files(tmp_path, {(loaded, 1e9): LOADED, (unstable, 60e9): UNSTABLE})
        code, figures, _ = run(capsys, "rf_stability", tmp_path)
        assert code == 0
        assert (figures["mu_min"], figures["mu_min_freq_ghz"]) == (pytest.approx(2.5), 1)
        assert (figures["mu_cm_min"], figures["mu_cm_min_freq_ghz"]) == (pytest.approx(-1 / 31, abs=1e-6), 60)
        assert figures["mu_min_band"] == pytest.approx(4.0)


def test_differential_network_of_a_state(tmp_path):
    rf_files(tmp_path, {(5, 60e9): UNSTABLE})
    differential = post.state_networks(tmp_path)
    common = post.state_networks(tmp_path, "common")
    assert len(differential) == len(common) == 16
    assert differential[5].z0 == pytest.approx(100.0) and common[5].z0 == pytest.approx(25.0)
    point = list(RF_FREQUENCY).index(60e9)
    assert differential[5].s[point] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-7)
    assert common[5].s[point] == pytest.approx(np.array([[1.25, 3], [3, 5]]), abs=1e-7)
    with pytest.raises(MeasureError, match="mode 'odd'"):
        post.state_networks(tmp_path, "odd")


def test_port_order_of_the_files(tmp_path):
    # forward and reverse differ in every entry, so a transposed or misplaced column shows
    differential = np.array([[[0.1, -0.02j], [1.5 + 0.5j, 0.3]]])
    common = np.array([[[0.4j, 0.05], [-0.7, 0.2 - 0.1j]]])
    for state in range(16):
        port_files(tmp_path, state, np.array([60e9]), single_ended(differential, common))
    assert post.state_networks(tmp_path)[7].s == pytest.approx(differential, abs=1e-7)
    assert post.state_networks(tmp_path, "common")[7].s == pytest.approx(common, abs=1e-7)


def test_rf_stability_failures(capsys, tmp_path):
    rf_files(tmp_path)
    (tmp_path / "port3_12.txt").unlink()
    fails(capsys, "rf_stability", tmp_path, "port3_12.txt missing")

    shifted = RF_FREQUENCY.copy()
    shifted[-3] *= 1.001
    rf_files(tmp_path, reverse_frequency=shifted)
    fails(capsys, "rf_stability", tmp_path, "port1_0.txt and port4_0.txt hold different frequencies")

    # 20 points a decade, and a fine grid with one coarse step at 60 to 70 GHz
    rf_files(tmp_path, frequency=np.logspace(9, np.log10(200e9), 47))
    fails(capsys, "rf_stability", tmp_path, "fewer than 50")
    gap = RF_FREQUENCY[(RF_FREQUENCY < 60e9) | (RF_FREQUENCY > 70e9)]
    rf_files(tmp_path, frequency=gap)
    fails(capsys, "rf_stability", tmp_path, "fewer than 50")

    rf_files(tmp_path)
    shutil.copy(CASES / "wrdata_word.txt", tmp_path / "port2_7.txt")
    fails(capsys, "rf_stability", tmp_path, "port2_7.txt, line")

    rf_files(tmp_path)
    write(tmp_path / "port2_7.txt", [("frequency", RF_FREQUENCY)] + [(f"s{port}1", np.zeros(len(RF_FREQUENCY), complex)) for port in range(1, 5)])
    fails(capsys, "rf_stability", tmp_path, "no vector s12")

    rf_files(tmp_path)
    write(tmp_path / "port1_3.txt", [("frequency", RF_FREQUENCY)] + [(f"s{port}1", np.ones(len(RF_FREQUENCY))) for port in range(1, 5)])
    fails(capsys, "rf_stability", tmp_path, "vector s11 is real")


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


def test_spacing_per_decade():
    assert stability.spacing_per_decade(np.logspace(9, 11, 101), 10e9) == pytest.approx(50)
    # the coarsest step counts, wherever it lies above the floor
    uneven = np.concatenate([np.logspace(9, 10, 11), np.logspace(10, 10.5, 101)[1:], np.logspace(10.5, 11, 21)[1:]])
    assert stability.spacing_per_decade(uneven, 10e9) == pytest.approx(40)
    assert stability.spacing_per_decade(uneven, 40e9) == pytest.approx(40)
    with pytest.raises(MeasureError, match="fewer than two"):
        stability.spacing_per_decade([1e9, 5e9, 20e9], 10e9)
    with pytest.raises(MeasureError, match="must rise"):
        stability.spacing_per_decade([10e9, 30e9, 20e9], 10e9)


def test_gain_max():
    assert stability.gain_max(np.array([0.1, 0.32j, -0.2])) == pytest.approx(0.32)
    assert stability.gain_max(np.array([-0.2, 0.32j, 0.1])) == pytest.approx(0.32)
