import numpy as np
import pytest

from measure import tone
from measure.spicedata import MeasureError

FREQUENCY = 60e9
OMEGA = 2 * np.pi * FREQUENCY


def uneven_time(stop=1e-9, seed=1):
    # steps between 0.3 and 1.2 ps, as a simulator's own control would leave them
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.2e-12, int(2 * stop / 0.3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_phasor_of_a_tone_with_offset_and_harmonic():
    time = uneven_time()
    value = 0.7 + 0.2 * np.cos(OMEGA * time - np.radians(40)) + 0.05 * np.cos(3 * OMEGA * time + np.radians(10))
    found = tone.phasor(time, value, FREQUENCY, 0.7e-9, 1.0e-9)
    assert abs(found) == pytest.approx(0.2, rel=1e-3)
    assert np.degrees(np.angle(found)) == pytest.approx(-40.0, abs=0.05)


def test_delay_gives_negative_phase():
    time = uneven_time()
    found = tone.phasor(time, np.sin(OMEGA * (time - 2e-12)), FREQUENCY, 0.5e-9, 0.8e-9)
    assert np.degrees(np.angle(found)) == pytest.approx(-90.0 - 43.2, abs=0.05)


def test_phasor_refuses_a_bad_window():
    time = uneven_time()
    value = np.cos(OMEGA * time)
    with pytest.raises(MeasureError, match="outside the record"):
        tone.phasor(time, value, FREQUENCY, 0.8e-9, 1.1e-9)
    with pytest.raises(MeasureError, match="less than one"):
        tone.phasor(time, value, FREQUENCY, 0.8e-9, 0.81e-9)
    coarse = np.arange(0, 1e-9, 4e-12)
    with pytest.raises(MeasureError, match="fewer than 8 a period"):
        tone.phasor(coarse, np.cos(OMEGA * coarse), FREQUENCY, 0.5e-9, 0.8e-9)


def test_power_of_source_and_load():
    # 0.2 V peak EMF is 50 uW available from 100 ohm, and 0.1 V peak into 100 ohm is 50 uW
    assert tone.power_in_dbm(0.2) == pytest.approx(-13.0103, abs=1e-4)
    assert tone.power_in_dbm(0.2j) == pytest.approx(-13.0103, abs=1e-4)
    assert tone.power_out_dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)


def test_p1db_interpolated():
    power_in = [-20, -18, -16, -14, -12, -10]
    assert tone.p1db_in(power_in, [10, 10, 10, 9.5, 8.5, 7]) == pytest.approx(-13.0)
    assert tone.p1db_in(power_in, [10, 10.2, 10.4, 9.6, 8.6, 8]) == pytest.approx(-13.0)


def test_p1db_not_reached_or_bad_drive_fails():
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        tone.p1db_in([-20, -18, -16, -14], [10, 10, 9.8, 9.5])
    with pytest.raises(MeasureError, match="does not rise"):
        tone.p1db_in([-20, -18, -18, -14], [10, 10, 9, 8])
    with pytest.raises(MeasureError, match="too few"):
        tone.p1db_in([-20, -18], [10, 8])


def test_p1db_of_a_tanh_stage():
    # the fundamental of tanh(a cos) falls 1 dB below a at a = 0.712697 (Fourier coefficient by quadrature);
    # with 0.1 V saturation and a gain of one half from the EMF that is 0.142539 V peak, or -15.9522 dBm
    saturation = 0.1
    time = uneven_time(stop=0.6e-9)
    power_in, gain = [], []
    for level in np.concatenate([[-60.0, -55.0], np.arange(-25.0, -5.0, 0.25)]):
        emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10)) * np.cos(OMEGA * time)
        output = saturation * np.tanh(emf / 2 / saturation)
        source = tone.phasor(time, emf, FREQUENCY, 0.3e-9, 0.6e-9)
        power_in.append(tone.power_in_dbm(source))
        gain.append(tone.power_out_dbm(tone.phasor(time, output, FREQUENCY, 0.3e-9, 0.6e-9)) - power_in[-1])
    assert power_in[0] == pytest.approx(-60.0, abs=1e-3)
    assert gain[0] == pytest.approx(0.0, abs=1e-3)
    assert tone.p1db_in(power_in, gain) == pytest.approx(-15.9522, abs=0.02)
