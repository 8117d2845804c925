import numpy as np
import pytest

from measure import vectorsum

STATE = np.arange(16)

# 4.2 deg RMS about the circular mean, symmetric so that the mean is exact; state 0 sits at -7 deg,
# so a state-0 reference would push two states past 11.25 deg
REST = np.sqrt((16 * 4.2**2 - 2 * 7.0**2 - 2 * 4.5**2) / 12)
FOUR_POINT_TWO = np.array([-7.0, REST, -REST, 4.5, REST, -REST, 7.0, -4.5,
                           REST, -REST, REST, -REST, REST, -REST, REST, -REST])


def states(errors=0.0, gains=0.0, offset=37.0):
    phase = offset - 22.5 * STATE + errors
    return 10 ** (np.asarray(gains) / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("offset", [0.0, 37.0, 179.9, -179.9])
def test_ideal_states_have_no_error(offset):
    s21 = states(offset=offset)
    assert vectorsum.phase_rms(s21) == pytest.approx(0, abs=1e-9)
    assert vectorsum.gain_rms(s21) == pytest.approx(0, abs=1e-9)
    assert vectorsum.states_in_place(s21) == 16


def test_advancing_states_are_far_off():
    s21 = np.exp(1j * np.radians(22.5 * STATE))
    assert vectorsum.phase_rms(s21) > 90
    assert vectorsum.states_in_place(s21) < 4


@pytest.mark.parametrize("offset", [37.0, 179.0])
def test_circular_mean_removed_not_state_zero(offset):
    s21 = states(FOUR_POINT_TWO, offset=offset)
    assert vectorsum.phase_errors(s21) == pytest.approx(FOUR_POINT_TWO, abs=1e-9)
    assert vectorsum.phase_rms(s21) == pytest.approx(4.2, abs=1e-9)
    assert vectorsum.states_in_place(s21) == 16

    # the set is one that a state-0 reference gets wrong
    assert np.count_nonzero(np.abs(FOUR_POINT_TWO - FOUR_POINT_TWO[0]) > 11.25) == 2


def test_gain_error_and_average():
    gains = -2.5 + np.tile([1.0, -1.0], 8)
    s21 = states(gains=gains)
    assert vectorsum.gain_errors(s21) == pytest.approx(gains + 2.5)
    assert vectorsum.gain_rms(s21) == pytest.approx(1.0)
    assert vectorsum.gain_average(s21) == pytest.approx(-2.5)


def test_iq_phase_is_lag_of_state_four():
    s21_i = np.exp(1j * np.radians(-170.0))
    s21_q = 0.5 * np.exp(1j * np.radians(-170.0 - 92.0))
    assert vectorsum.iq_phase(s21_i, s21_q) == pytest.approx(92.0)
    assert vectorsum.iq_phase(s21_q, s21_i) == pytest.approx(-92.0)
    assert vectorsum.iq_gain(s21_i, s21_q) == pytest.approx(-6.0206, abs=1e-4)
    assert vectorsum.iq_gain(s21_q, s21_i) == pytest.approx(6.0206, abs=1e-4)


def test_states_out_of_place():
    errors = np.zeros(16)
    errors[5], errors[9] = 11.5, -11.5
    assert vectorsum.states_in_place(states(errors)) == 14
    errors[5], errors[9] = 11.0, -11.0
    assert vectorsum.states_in_place(states(errors)) == 16

    # one state 4 dB up moves the mean by 0.25 dB
    gains = np.zeros(16)
    gains[3] = 4.0
    assert vectorsum.states_in_place(states(gains=gains)) == 15
    gains[3] = 3.1
    assert vectorsum.states_in_place(states(gains=gains)) == 16
