import numpy as np


def _wrap(degrees):
    return 180.0 - np.mod(180.0 - np.asarray(degrees), 360.0)


def _db(s21):
    return 20.0 * np.log10(np.abs(s21))


def phase_errors(s21):
    # state k delays by k steps, so theta_k + k * step is the same for every ideal state
    s21 = np.asarray(s21)
    step = 360.0 / len(s21)
    offset = np.degrees(np.angle(s21)) + step * np.arange(len(s21))
    mean = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(offset)))))
    return _wrap(offset - mean)


def phase_rms(s21):
    return float(np.sqrt(np.mean(phase_errors(s21) ** 2)))


def gain_errors(s21):
    gain = _db(s21)
    return gain - np.mean(gain)


def gain_rms(s21):
    return float(np.sqrt(np.mean(gain_errors(s21) ** 2)))


def gain_average(s21):
    return float(np.mean(_db(s21)))


def iq_phase(s21_i, s21_q):
    return float(np.degrees(np.angle(s21_i * np.conj(s21_q))))


def iq_gain(s21_i, s21_q):
    return float(_db(s21_q / s21_i))


def states_in_place(s21, phase_limit=11.25, gain_limit=3.0):
    inside = (np.abs(phase_errors(s21)) <= phase_limit) & (np.abs(gain_errors(s21)) <= gain_limit)
    return int(np.count_nonzero(inside))
