import numpy as np
import pytest

from model.waveform import WaveformError, frequency, fundamental, whole_cycles


def jittered_grid(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# KNOWN TONE
# 2151.3 MHz, 0.55 V peak on 1.8 V, phase 40 degrees, sampled about every 2 ps like a transient.
F_TONE = 2151.3e6
PEAK = 0.55
PHASE = np.radians(40)


def tone(t):
    return 1.8 + PEAK * np.cos(2 * np.pi * F_TONE * t + PHASE)


def test_frequency_of_a_known_tone():
    t = jittered_grid(40e-9, 2e-12, seed=3)
    assert frequency(t, tone(t), 10e-9, 40e-9) == pytest.approx(F_TONE, abs=2e3)


def test_frequency_is_not_halved_by_counting_both_edges():
    t = jittered_grid(20e-9, 2e-12, seed=4)
    crossings = whole_cycles(t, tone(t), 0, 20e-9)
    assert np.diff(crossings).mean() == pytest.approx(1 / F_TONE, rel=1e-4)


def test_crossings_are_rising_edges():
    t = jittered_grid(5e-9, 1e-12, seed=5)
    for crossing in whole_cycles(t, tone(t), 0, 5e-9):
        assert np.sin(2 * np.pi * F_TONE * crossing + PHASE) < 0


def test_fundamental_amplitude_and_phase():
    t = jittered_grid(20e-9, 2e-12, seed=6)
    a = fundamental(t, tone(t), F_TONE, 3e-9, 20)
    assert abs(a) == pytest.approx(PEAK, rel=1e-3)
    assert np.angle(a) == pytest.approx(PHASE, abs=2e-3)


def test_fundamental_ignores_dc_and_harmonics():
    t = jittered_grid(20e-9, 1e-12, seed=7)
    x = tone(t) + 0.3 * np.cos(4 * np.pi * F_TONE * t) + 0.1 * np.sin(6 * np.pi * F_TONE * t)
    assert abs(fundamental(t, x, F_TONE, 2e-9, 30)) == pytest.approx(PEAK, rel=2e-3)


def test_impedance_ratio_keeps_its_sign():
    t = jittered_grid(20e-9, 2e-12, seed=8)
    current = 1e-3 * np.sin(2 * np.pi * F_TONE * t)
    voltage = -2.0 * current + 1e-3 * 3.0 * np.cos(2 * np.pi * F_TONE * t)
    z = fundamental(t, voltage, F_TONE, 1e-9, 30) / fundamental(t, current, F_TONE, 1e-9, 30)
    assert z.real == pytest.approx(-2.0, abs=5e-3)
    assert z.imag == pytest.approx(3.0, abs=5e-3)


def test_window_outside_the_waveform_raises():
    t = jittered_grid(5e-9, 2e-12, seed=9)
    with pytest.raises(WaveformError):
        fundamental(t, tone(t), F_TONE, 4e-9, 10)


def test_flat_waveform_raises():
    t = jittered_grid(5e-9, 2e-12, seed=10)
    with pytest.raises(WaveformError):
        frequency(t, np.full_like(t, 1.8), 0, 5e-9)
