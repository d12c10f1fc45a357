# ============================================================================
# test_distortion.py    HD3 of tones with known harmonics
# ============================================================================

import numpy as np
import pytest

from bilateral_ladder.distortion import DistortionError, harmonic_amplitudes, hd3_dbc, two_tone_dbc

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


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
FIRST_HZ, SECOND_HZ, BASE_HZ = 4.5e6, 5.5e6, 0.5e6


def two_tones(im3_low_db, im3_high_db, hd3_db=-70.0, periods=3, amplitude=0.075):
    time = np.arange(0, periods / BASE_HZ + STEP / 2, STEP)

    def line(frequency, level_db, phase):
        return amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency * time + phase)

    return time, (0.1 + line(FIRST_HZ, 0.0, 0.2) + line(SECOND_HZ, 0.0, 1.1)
                  + line(2 * FIRST_HZ - SECOND_HZ, im3_low_db, 0.5)
                  + line(2 * SECOND_HZ - FIRST_HZ, im3_high_db, 2.0)
                  + line(3 * FIRST_HZ, hd3_db, 0.3) + line(3 * SECOND_HZ, hd3_db - 6, 0.9))


def test_known_im3_and_hd3_are_returned():
    time, signal = two_tones(-80.0, -66.0)
    levels = two_tone_dbc(time, signal, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)
    assert levels["im3_low"] == pytest.approx(-80.0, abs=0.01)
    assert levels["im3_high"] == pytest.approx(-66.0, abs=0.01)
    assert levels["hd3_first"] == pytest.approx(-70.0, abs=0.01)
    assert levels["hd3_second"] == pytest.approx(-76.0, abs=0.01)


def test_products_are_not_swapped():
    time, signal = two_tones(-66.0, -80.0)
    levels = two_tone_dbc(time, signal, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)
    assert levels["im3_low"] > levels["im3_high"]


def test_products_are_relative_to_the_tone():
    # doubling every line leaves every dBc figure where it is
    time, signal = two_tones(-72.0, -72.0)
    _, doubled = two_tones(-72.0, -72.0, amplitude=0.15)
    once = two_tone_dbc(time, signal, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)
    twice = two_tone_dbc(time, doubled, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)
    assert once == pytest.approx(twice, abs=1e-6)


def test_tone_off_the_base_grid_fails():
    time, signal = two_tones(-80.0, -80.0)
    with pytest.raises(DistortionError):
        two_tone_dbc(time, signal, 4.6e6, SECOND_HZ, BASE_HZ, 2)


def test_missing_tone_fails():
    time = np.arange(0, 3 / BASE_HZ, STEP)
    signal = np.sin(2 * np.pi * FIRST_HZ * time)
    with pytest.raises(DistortionError):
        two_tone_dbc(time, signal, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)


def test_two_tone_record_shorter_than_the_window_fails():
    time, signal = two_tones(-80.0, -80.0, periods=1)
    with pytest.raises(DistortionError):
        two_tone_dbc(time, signal, FIRST_HZ, SECOND_HZ, BASE_HZ, 2)
