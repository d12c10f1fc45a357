# ============================================================================
# test_response.py    response figures against known answers
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bilateral_ladder import response
from bilateral_ladder.tables import read_table

CASES = Path(__file__).parent / "cases"
R_OHM, C_FARAD = 1e3, 1e-9


def rc_magnitude(frequency, capacitance):
    return 1 / np.sqrt(1 + (2 * np.pi * frequency * R_OHM * capacitance) ** 2)


# ----------------------------------------------------------------------------
# Known RC section
# ----------------------------------------------------------------------------

def test_rc_section_from_ngspice_returns_its_corner(tmp_path):
    shutil.copy(CASES / "rc_section.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_section.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = read_table(tmp_path / "rc_ac.txt", ["frequency", "gain"])
    gain_db = response.to_db(table["gain"])
    corner = response.corner_hz(table["frequency"], gain_db, gain_db[0])
    assert corner == pytest.approx(1 / (2 * math.pi * R_OHM * C_FARAD), rel=0.005)


def test_factor_of_two_in_c_moves_the_corner():
    frequency = np.logspace(3, 7, 401)
    expected = 1 / (2 * math.pi * R_OHM * C_FARAD)
    for capacitance, matches in ((C_FARAD, True), (2 * C_FARAD, False)):
        gain_db = response.to_db(rc_magnitude(frequency, capacitance))
        corner = response.corner_hz(frequency, gain_db, gain_db[0])
        assert (corner == pytest.approx(expected, rel=0.01)) is matches


# ----------------------------------------------------------------------------
# Filter figures
# ----------------------------------------------------------------------------

def peaked_lowpass(frequency):
    """Second-order low-pass, Q = 1, at 20 MHz, times 0.5."""
    s = 1j * frequency / 20e6
    return np.abs(0.5 / (s * s + s + 1))


def test_figures_of_a_peaked_lowpass():
    frequency = np.logspace(5, 8, 3001)
    figures = response.figures(frequency, peaked_lowpass(frequency))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(peaked_lowpass(np.array([1e6]))[0]), abs=0.001)

    # Q = 1 peaks 1.25 dB at 14.1 MHz, inside the ripple band
    assert figures["ripple_db"] == pytest.approx(1.249, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(20 * 1.2720, rel=0.003)
    assert figures["atten40_db"] == pytest.approx(20 * math.log10(abs(-3 + 2j)), abs=0.02)


def test_attenuation_is_positive_below_the_reference():
    frequency = np.logspace(5, 8, 601)
    figures = response.figures(frequency, rc_magnitude(frequency, 1 / (2 * math.pi * R_OHM * 20e6)))
    assert figures["atten40_db"] > 6


def test_corner_is_the_falling_edge_after_a_peak():
    frequency = np.logspace(5, 8, 3001)
    gain_db = response.to_db(peaked_lowpass(frequency))
    corner = response.corner_hz(frequency, gain_db, gain_db[0])
    assert corner > 20e6


def test_ripple_is_the_same_for_rising_and_falling_passbands():
    frequency = np.logspace(5, 7.3, 200)
    rising = np.linspace(0.0, 0.4, frequency.size)
    assert response.ripple_db(frequency, rising) == pytest.approx(
        response.ripple_db(frequency, rising[::-1]), abs=1e-9)
    assert response.ripple_db(frequency, rising) == pytest.approx(0.4 * np.interp(np.log(18e6), np.log(frequency), np.linspace(0, 1, frequency.size)), abs=0.01)


def test_no_corner_in_a_flat_response_fails():
    frequency = np.logspace(5, 8, 50)
    with pytest.raises(response.ResponseError):
        response.corner_hz(frequency, np.zeros(50), 0.0)


def test_out_of_sweep_level_fails():
    frequency = np.logspace(6, 7, 50)
    with pytest.raises(response.ResponseError):
        response.level_db(frequency, np.zeros(50), 40e6)
