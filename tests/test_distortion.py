# ============================================================================
# test_distortion.py    HD3 of tones with known harmonics
# ============================================================================

import numpy as np
import pytest

from bilateral_ladder.distortion import DistortionError, harmonic_amplitudes, hd3_dbc

TONE_HZ = 5e6
STEP = 0.5e-9


def tone(hd3_db, cycles=20, offset=0.3, second_db=-35.0, phase=0.7):
    time = np.arange(0, cycles / TONE_HZ + STEP / 2, STEP)
    angle = 2 * np.pi * TONE_HZ * time + phase
    fundamental = 0.2
    return time, (offset + fundamental * np.sin(angle)
                  + fundamental * 10 ** (second_db / 20) * np.cos(2 * angle)
                  + fundamental * 10 ** (hd3_db / 20) * np.sin(3 * angle + 0.4))


@pytest.mark.parametrize("level", [-40.0, -55.0, -72.0])
def test_known_hd3_is_returned(level):
    time, signal = tone(level)
    assert hd3_dbc(time, signal, TONE_HZ, 10) == pytest.approx(level, abs=0.01)


def test_fundamental_amplitude_is_not_doubled_or_halved():
    time, signal = tone(-60.0)
    assert harmonic_amplitudes(time, signal, TONE_HZ, 10)[1] == pytest.approx(0.2, rel=1e-4)


def test_record_shorter_than_the_window_fails():
    time, signal = tone(-50.0, cycles=6)
    with pytest.raises(DistortionError):
        hd3_dbc(time, signal, TONE_HZ, 10)


def test_uneven_time_steps_fail():
    time, signal = tone(-50.0)
    time = time.copy()
    time[100] += 0.2 * STEP
    with pytest.raises(DistortionError):
        hd3_dbc(time, signal, TONE_HZ, 10)


def test_step_that_does_not_divide_the_cycles_fails():
    time = np.arange(0, 4e-6, 0.37e-9)
    with pytest.raises(DistortionError):
        hd3_dbc(time, np.sin(2 * np.pi * TONE_HZ * time), TONE_HZ, 10)


def test_missing_fundamental_fails():
    time = np.arange(0, 4e-6, STEP)
    with pytest.raises(DistortionError):
        hd3_dbc(time, np.zeros_like(time), TONE_HZ, 10)
