import numpy as np
import pytest

from measure import model
from measure.spicedata import MeasureError

FREQUENCY = np.linspace(50e9, 70e9, 11)
S = model.laplace(FREQUENCY)


def write(path, vectors, frequency=FREQUENCY):
    names = ["frequency"]
    columns = [np.asarray(frequency, dtype=float)]
    for name, value in vectors.items():
        value = np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)
        names += [name, name]
        columns += [value.real, value.imag]
    rows = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in np.array(columns).T]
    path.write_text("\n".join(rows) + "\n")


def write_value(path, name, value):
    path.write_text(f" scale {name}\n 0 {value:.12e}\n")


def write_tones(directory, prefix, source, response, gain):
    time = np.arange(0, 300e-12, 0.5e-12)
    for step in range(model.TONES):
        drive = 0.01 * (step + 1) * np.sin(2 * np.pi * 60e9 * time)
        rows = [f" time {source} {response}"] + [f" {t:.6e} {v:.9e} {gain * v:.9e}" for t, v in zip(time, drive)]
        (directory / f"{prefix}_{step}.txt").write_text("\n".join(rows) + "\n")


def ideal_blocks(directory, gain=5e-3, q_turn=-1j):
    # common-base array of four equal devices a node: each takes a quarter of the node's
    # current, so one steering cell passes 0.25 of a half's current on the i path
    impedance = 1 / (4 * gain)
    node = -0.5 * impedance
    write(directory / "front_in.txt", {"vd": 1.0, "iin": 0.01, "ii": 5e-3, "iq": 5e-3})
    write(directory / "front_out.txt", {"ii": 0.0})
    for path, vector, turn in (("i", "vi", 1.0), ("q", "vq", q_turn)):
        straight, crossed = model.DRIVES[(path, "straight")], model.DRIVES[(path, "crossed")]
        write(directory / f"drive_{path}_{straight}.txt", {vector: node, "isum": -3 * gain * node * turn})
        write(directory / f"drive_{path}_{crossed}.txt", {vector: node, "isum": 3 * gain * node * turn})
        write(directory / f"drive_{path}_{model.DUMPED[path]}.txt", {vector: node, "isum": 0.0})
    for state in model.SUM_STATES:
        write(directory / f"drive_s_{state}.txt", {"isum": 2e-3 + S * 50e-15})
    write(directory / "output_fwd.txt", {"vs": 1.0, "isum": 2e-3, "vo": -2.0})
    write(directory / "output_rev.txt", {"vo": 1.0, "io": 5e-3})
    write_tones(directory, "front_tone", "vd", "ii", 5e-3)
    write_tones(directory, "output_tone", "vs", "vo", -2.0)
    write_value(directory / "front_op.txt", "half_current", 1e-3)
    write_value(directory / "output_op.txt", "side_current", 6e-3)


def test_blocks_known_answer(tmp_path):
    ideal_blocks(tmp_path)
    data = model.blocks(tmp_path)
    assert np.allclose(data["h_i"], 0.25)
    assert np.allclose(data["h_q"], -0.25j)
    assert np.allclose(data["dumped_i"], 0)
    assert np.allclose(data["pair"], 5e-3)
    assert np.allclose(data["input"], 0.01)
    assert np.allclose(data["sum_array"], 2e-3 + S * 50e-15)
    assert np.allclose(data["sum_load"], 2e-3)
    # inverting stage: -vo / vs * (y_out + load) = 2 * 0.015
    assert np.allclose(data["stage"], 0.03)
    assert np.allclose(data["pair_tones"][1], 5e-3, rtol=1e-3)
    assert np.allclose(data["stage_tones"][1], 2.0, rtol=1e-3)
    assert data["half_current"] == pytest.approx(1e-3)
    assert data["side_current"] == pytest.approx(6e-3)


def test_blocks_missing_file_fails(tmp_path):
    ideal_blocks(tmp_path)
    (tmp_path / "drive_q_3.txt").unlink()
    with pytest.raises(MeasureError):
        model.blocks(tmp_path)


def test_blocks_other_frequencies_fail(tmp_path):
    ideal_blocks(tmp_path)
    write(tmp_path / "output_rev.txt", {"vo": 1.0, "io": 5e-3}, frequency=FREQUENCY * 1.01)
    with pytest.raises(MeasureError):
        model.blocks(tmp_path)


def test_blocks_garbled_value_fails(tmp_path):
    ideal_blocks(tmp_path)
    (tmp_path / "front_op.txt").write_text(" scale half_current\n 0 one\n")
    with pytest.raises(MeasureError):
        model.blocks(tmp_path)


def test_fit_parallel():
    conductance, capacitance = model.fit_parallel(FREQUENCY, 0.01 + S * 12e-15)
    assert conductance == pytest.approx(0.01, rel=1e-9)
    assert capacitance == pytest.approx(12e-15, rel=1e-9)


def test_fit_pole():
    gain, tau = model.fit_pole(FREQUENCY, 5e-3 / (1 + S * 0.7e-12))
    assert gain == pytest.approx(5e-3, rel=1e-9)
    assert tau == pytest.approx(0.7e-12, rel=1e-9)


def test_fit_pole_keeps_sign():
    gain, _ = model.fit_pole(FREQUENCY, -5e-3 / (1 + S * 0.7e-12))
    assert gain == pytest.approx(-5e-3, rel=1e-9)


def test_fit_tank_recovers_values():
    values = (4.5e-3, 55e-15, 120e-12, 0.5)
    fitted = model.fit_tank(FREQUENCY, model.tank(values, S), model.SUM_START)
    assert np.allclose(fitted, values, rtol=1e-3)


def test_fit_tank_rejects_nan():
    admittance = model.tank(model.SUM_START, S)
    admittance[3] = np.nan
    with pytest.raises(MeasureError):
        model.fit_tank(FREQUENCY, admittance, model.SUM_START)


def test_fit_tank_behind_recovers_values():
    tank, series = (5.2e-3, 31e-15, 265e-12, 1.6), (18.0, 33e-12)
    admittance = model.behind(series, model.tank(tank, S), S)
    assert np.allclose(model.fit_tank_behind(FREQUENCY, admittance, model.OUTPUT_START), tank + series, rtol=1e-3)
    plain = model.fit_tank(FREQUENCY, admittance, model.OUTPUT_START)
    assert np.max(np.abs(model.tank(plain, S) / admittance - 1)) > 0.02


def test_fit_parallel_behind_recovers_values():
    shunt, series = (15e-3, 49e-15), (48.0, 12e-12)
    admittance = model.behind(series, shunt[0] + S * shunt[1], S)
    assert np.allclose(model.fit_parallel_behind(FREQUENCY, admittance), shunt + series, rtol=1e-3)


def test_fit_parallel_behind_rejects_nan():
    admittance = np.full(FREQUENCY.shape, np.nan, dtype=complex)
    with pytest.raises(MeasureError):
        model.fit_parallel_behind(FREQUENCY, admittance)


def test_fit_sum_recovers_values():
    values = (0.5e-3, 37e-15, 9e-3, 65e-15, 67e-12, 0.8, 1.3, 67e-12)
    array = values[0] + S * values[1]
    load = model.sum_node(values, S) - array
    fitted = model.fit_sum(FREQUENCY, array, load, model.SUM_START)
    assert np.allclose(model.sum_node(fitted, S), array + load, rtol=1e-4)
    assert fitted[1] == pytest.approx(values[1], rel=1e-2)


def test_fit_sum_rejects_inductive_array():
    with pytest.raises(MeasureError):
        model.fit_sum(FREQUENCY, 1e-3 - S * 37e-15, np.full(FREQUENCY.shape, 2e-3 + 0j), model.SUM_START)


def test_fit_lag_recovers_values():
    values = (5.4e-3, 1.1e-12, 1.25e-12)
    assert np.allclose(model.fit_lag(FREQUENCY, model.lag(values, S)), values, rtol=1e-3)


def test_fit_lag_rising_gain_needs_second_order():
    # series inductance into a capacitive base makes the gain rise with frequency, which a
    # one-pole lag cannot follow
    transfer = model.lag((5.4e-3, 1.1e-12, 1.25e-12), S)
    assert abs(transfer[-1]) > abs(transfer[0])
    gain, tau = model.fit_pole(FREQUENCY, transfer)
    assert np.max(np.abs(gain / (1 + S * tau) / transfer - 1)) > 0.03


def test_fit_lag_negative_gain_fails():
    with pytest.raises(MeasureError):
        model.fit_lag(FREQUENCY, -model.lag((5.4e-3, 1.1e-12, 1.25e-12), S))


def test_fit_paths_reproduces_transfers():
    collector = 0.25e-3 + S * 3.8e-15
    emitter, cell, pi = (24e-3, 43e-15, 217e-12, 1.1), (5.6e-3, 0.54e-12), (66e-15, 8e-6, 112e-12, 1.4, 48e-15)
    h_i, h_q = model.path_transfers(S, emitter, cell, pi, collector)
    fitted = model.fit_paths(FREQUENCY, h_i, h_q, collector)
    fit_i, fit_q = model.path_transfers(S, *fitted, collector)
    assert np.max(np.abs(np.degrees(np.angle(fit_q / fit_i / (h_q / h_i))))) < 0.05
    assert np.max(np.abs(fit_i / h_i - 1)) < 1e-3


def test_residual_share():
    steering = np.full(FREQUENCY.shape, 0.25 + 0j)
    dumped = np.full(FREQUENCY.shape, 0.25 * (0.02 - 0.01j))
    assert model.residual_share(FREQUENCY, dumped, steering) == pytest.approx((0.02, -0.01))


def test_residual_share_needs_centre():
    with pytest.raises(MeasureError):
        model.residual_share(FREQUENCY + 1e9, np.ones(11), np.ones(11))


def test_phase_differences_remove_mean():
    transistor = np.exp(-1j * np.radians(22.5 * np.arange(16)))
    offsets = np.zeros(16)
    offsets[3], offsets[9] = 2.0, -2.0
    model_s21 = transistor * np.exp(1j * np.radians(40.0 + offsets))
    assert np.allclose(model.phase_differences(model_s21, transistor), offsets, atol=1e-9)


def test_phase_differences_sign_is_model_over_transistor():
    transistor = np.ones(4, dtype=complex)
    model_s21 = np.exp(1j * np.radians([3.0, -1.0, -1.0, -1.0]))
    assert model.phase_differences(model_s21, transistor)[0] == pytest.approx(3.0, abs=0.01)


def test_worst_state_in_both_orders():
    transistor = np.ones(4, dtype=complex)
    first = model.agreement(np.exp(1j * np.radians([2.0, -3.0, 0.5, 0.5])), transistor)
    second = model.agreement(np.exp(1j * np.radians([-3.0, 2.0, 0.5, 0.5])), transistor)
    assert first["phase_diff_max_deg"] == pytest.approx(3.0, abs=0.01)
    assert second["phase_diff_max_deg"] == pytest.approx(3.0, abs=0.01)


def test_phase_differences_wrap_across_180():
    transistor = np.exp(1j * np.radians([179.0, -179.0]))
    model_s21 = np.exp(1j * np.radians([-179.0, 179.0]))
    assert np.allclose(model.phase_differences(model_s21, transistor), [2.0, -2.0])


def test_phase_differences_length_mismatch_fails():
    with pytest.raises(MeasureError):
        model.phase_differences(np.ones(16), np.ones(15))


def test_phase_differences_zero_fails():
    values = np.ones(16, dtype=complex)
    values[4] = 0
    with pytest.raises(MeasureError):
        model.phase_differences(values, np.ones(16))


def test_card_lists_values():
    text = model.card({"g_in": 0.01, "c_in": 1.2e-14})
    assert text.splitlines()[0] == ".model channel_card onevane"
    assert "+ g_in=1.000000e-02" in text
    assert "+ c_in=1.200000e-14" in text


def test_limiter_slope_and_limit():
    assert model.limiter(1e-4, 2.0) == pytest.approx(1e-4, rel=1e-6)
    assert model.limiter(1e3, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert model.limiter(-1e3, 2.0) == pytest.approx(-1.0, rel=1e-6)


def test_describing_gain_small_and_hard_limit():
    assert model.describing_gain(1e-3, 2.0)[0] == pytest.approx(1.0, rel=1e-6)
    # a hard limiter driven far past its limit passes 4 / pi of the limit as fundamental
    assert model.describing_gain(100.0, 10.0)[0] == pytest.approx(4 / np.pi / 100.0, rel=1e-2)


def test_fit_limiter_recovers_law():
    amplitude = np.logspace(-1.5, 0.7, 15)
    for sharpness, scale in ((0.8, 1.0), (3.0, 1.4), (2.0, 0.7)):
        gain = model.describing_gain(amplitude / scale, sharpness)
        fitted = model.fit_limiter(amplitude, gain)
        assert fitted == pytest.approx((sharpness, scale), rel=1e-3)


def test_fit_limiter_needs_compression():
    amplitude = np.logspace(-3, -2, 15)
    with pytest.raises(MeasureError):
        model.fit_limiter(amplitude, np.ones(15))


def test_compression_law_scales_by_limit():
    amplitude = np.logspace(-2.5, -0.1, 15)
    small, limit = 6e-3, 1e-3
    # the law's own limit is twice the start given
    gain = small * model.describing_gain(amplitude * small / (2 * limit), 1.5)
    sharpness, fitted = model.compression_law(amplitude, gain, limit)
    assert sharpness == pytest.approx(1.5, rel=2e-3)
    assert fitted == pytest.approx(2e-3, rel=2e-3)


def test_compression_law_needs_rising_drive():
    amplitude = np.logspace(-2.5, -0.3, 15)[::-1]
    with pytest.raises(MeasureError):
        model.compression_law(amplitude, np.ones(15), 1e-3)


def test_tone_gains_known_tone(tmp_path):
    write_tones(tmp_path, "front_tone", "vd", "ii", 5e-3)
    amplitude, gain = model.tone_gains(tmp_path, "front_tone", "vd", "ii")
    assert amplitude[0] == pytest.approx(0.01, rel=1e-3)
    assert amplitude[-1] == pytest.approx(0.15, rel=1e-3)
    assert np.allclose(gain, 5e-3, rtol=1e-3)


def test_tone_gains_missing_step_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.tone_gains(tmp_path, "front_tone", "vd", "ii")
