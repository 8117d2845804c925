import numpy as np
import pytest

from measure import waveform
from measure.spicedata import MeasureError


def test_startup_ratio():
    assert waveform.startup_ratio(np.array([0, 0.02, 0.11, 0.105]), 0.1) == pytest.approx(1.05)
    assert waveform.startup_ratio(np.array([0, 0.0, 0.0]), 0.1) == 0.0
    with pytest.raises(MeasureError, match="not positive"):
        waveform.startup_ratio(np.array([0, 0.1]), 0.0)


@pytest.mark.parametrize("ratios, worst", [
    ([1.05, 0.9], 0.9),
    ([0.9, 1.05], 0.9),
    ([0.95, 1.08], 1.08),
    ([1.08, 0.95], 1.08),
    ([1.12, 0.89], 0.89),
    ([0.89, 1.12], 0.89),
    ([1.0, 0.0, 1.3], 0.0),
])
def test_worst_ratio_is_farthest_in_log(ratios, worst):
    assert waveform.worst_ratio(ratios) == worst


def test_supply_power_is_a_time_average_of_the_tail():
    # start-up draw, then 10 mA densely sampled and 14 mA sparsely sampled over the last fifth
    time = np.concatenate([np.linspace(0, 0.7e-6, 20), np.linspace(0.8e-6, 0.9e-6, 101), [0.9e-6, 0.95e-6, 1e-6]])
    icc = np.where(time < 0.75e-6, 50e-3, 10e-3)
    icc[-3:] = 14e-3
    ones = np.ones_like(time)
    power = waveform.supply_power_mw(time, 2.5 * ones, icc, 1.2 * ones, 0.1e-3 * ones)
    assert power == pytest.approx(2.5 * 12 + 1.2 * 0.1, rel=1e-3)


def test_negative_supply_power_fails():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(MeasureError, match="negative"):
        waveform.supply_power_mw(time, 2.5 * ones, -12e-3 * ones, 1.2 * ones, 0.1e-3 * ones)


def test_vce_max_over_the_tail_in_both_orders():
    time = np.linspace(0, 1e-6, 101)
    low = np.where(time < 0.5e-6, 2.0, 1.3)
    high = np.full_like(time, 1.35)
    high[-5] = 1.42
    assert waveform.vce_max(time, {"vce_q1": low, "vce_q2": high}) == ("vce_q2", pytest.approx(1.42))
    assert waveform.vce_max(time, {"vce_q2": high, "vce_q1": low}) == ("vce_q2", pytest.approx(1.42))
    assert waveform.vce_max(time, {"vce_q1": high, "vce_q2": low}) == ("vce_q1", pytest.approx(1.42))


def test_vce_min_over_the_tail_in_both_orders():
    time = np.linspace(0, 1e-6, 101)
    early = np.where(time < 0.5e-6, 0.05, 0.42)
    late = np.full_like(time, 0.4)
    late[-5] = 0.33
    assert waveform.vce_min(time, {"vce_tail": early, "vce_follower": late}) == ("vce_follower", pytest.approx(0.33))
    assert waveform.vce_min(time, {"vce_follower": late, "vce_tail": early}) == ("vce_follower", pytest.approx(0.33))
    assert waveform.vce_min(time, {"vce_tail": late, "vce_follower": early}) == ("vce_tail", pytest.approx(0.33))


def test_vce_extremes_need_devices_and_a_rising_time():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="no collector-emitter"):
        waveform.vce_min(time, {})
    with pytest.raises(MeasureError, match="rise"):
        waveform.vce_min(time[::-1], {"vce_tail": np.ones(11)})


def test_rail_drop_at_the_end():
    assert waveform.rail_drop(np.array([2.5, 2.625]), np.array([2.0, 2.155])) == pytest.approx(0.47)
    assert waveform.rail_drop(np.array([2.5, 2.625]), np.array([2.0, 1.805])) == pytest.approx(0.82)


@pytest.mark.parametrize("before, after", [(2.03, 1.68), (1.68, 2.03)])
def test_settling_of_an_exponential_step(before, after):
    # 0.35 V step with 1 ns time constant enters 5 mV after ln(70) ns
    time = np.concatenate([np.linspace(0, 10e-9, 11), np.linspace(10.01e-9, 40e-9, 3000)])
    base = np.where(time <= 10e-9, before, after + (before - after) * np.exp(-(time - 10e-9) / 1e-9))
    assert waveform.settling_time(time, base, 10e-9, 5e-3) == pytest.approx(np.log(70) * 1e-9, abs=5e-12)


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 40e-9, 4001)
    base = np.full_like(time, 1.68)
    base[time < 12e-9] = 2.03
    base[(time > 25e-9) & (time < 26e-9)] = 1.70
    assert waveform.settling_time(time, base, 10e-9, 5e-3) == pytest.approx(16e-9, abs=0.02e-9)


def test_settling_without_a_step_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError, match="no step"):
        waveform.settling_time(time, np.full_like(time, 1.68), 10e-9, 5e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        waveform.settling_time(time, np.full_like(time, 1.68), 50e-9, 5e-3)
