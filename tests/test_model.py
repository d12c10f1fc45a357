# ============================================================================
# test_model.py    ladder model against known answers
# ============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bilateral_ladder import model

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "ideal_ladder.json"


@pytest.fixture
def ideal():
    return model.load(IDEAL)


def scaled_banks(parameters, factor):
    changed = copy.deepcopy(parameters)
    for bank in changed["banks"].values():
        bank["c_f"] = [value * factor for value in bank["c_f"]]
    return changed


# ----------------------------------------------------------------------------
# Ideal ladder
# ----------------------------------------------------------------------------

def test_ideal_ladder_has_the_prototype_corner_notch_and_ripple(ideal):
    board = model.die(ideal)
    figures = model.figures(board)
    assert figures["f3db_mhz"] == pytest.approx(24.0, rel=0.005)
    assert figures["ripple_db"] == pytest.approx(0.134, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)

    frequency = np.linspace(30e6, 45e6, 3001)
    notch = frequency[np.argmin(abs(model.transfer_function(board, frequency)))]
    assert notch == pytest.approx(36.1e6, rel=0.005)


def test_doubled_gm_moves_the_corner(ideal):
    doubled = copy.deepcopy(ideal)
    doubled["gm_cell"]["gm_s"] *= 2
    assert model.figures(model.die(doubled))["f3db_mhz"] > 1.5 * 24.0


def test_doubled_capacitance_halves_the_corner(ideal):
    figures = model.figures(model.die(scaled_banks(ideal, 2.0)))
    assert figures["f3db_mhz"] == pytest.approx(12.0, rel=0.005)


def test_trim_code_scales_every_capacitor(ideal):
    low, high = copy.deepcopy(ideal), copy.deepcopy(ideal)
    low["code"], high["code"] = 0, 7
    low_f3db = model.figures(model.die(low))["f3db_mhz"]
    high_f3db = model.figures(model.die(high))["f3db_mhz"]
    assert low_f3db == pytest.approx(24.0 / 0.780, rel=0.005)
    assert high_f3db == pytest.approx(24.0 / (0.780 + 7 * 0.0733), rel=0.005)


def test_gyrator_polarity_gives_a_low_pass(ideal):
    # a sign slip in one cell makes a negative inductor and no passband
    figures = model.figures(model.die(ideal, {"b_p": {"gm_s": -1.0}, "b_n": {"gm_s": -1.0}}))
    assert figures["f3db_mhz"] < 20
    assert figures["ripple_db"] > 3


def test_spread_of_one_instance_moves_only_its_half(ideal):
    board = model.die(ideal, {"c1_p": {"c_f": 1.05}})
    assert board["instances"]["c1_p"]["c_f"][3] == pytest.approx(1.05 * ideal["banks"]["c1"]["c_f"][3])
    assert board["instances"]["c1_n"]["c_f"][3] == pytest.approx(ideal["banks"]["c1"]["c_f"][3])
    with pytest.raises(model.ParameterError):
        model.die(ideal, {"c1_p": {"gm_s": 1.1}})


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_terminations_alone_give_the_doubly_terminated_noise(ideal):
    # 4kT (2 RS || RL) at the output, over the passband gain of 0.5
    noise = model.noise(model.die(ideal))
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * 2000) / 0.5
    assert noise["input_density"][0] == pytest.approx(expected, rel=0.01)
    assert 1e6 * noise["input_rms"] == pytest.approx(50, rel=0.1)


def test_differential_cell_noise_of_cell_b_cancels_in_the_passband(ideal):
    # cell B's outputs sit at both ends of the inductor, which the passband shorts
    noisy = copy.deepcopy(ideal)
    noisy["gm_cell"]["noise_a_rthz"] = 4e-12
    noisy["gm_cell"]["noise_differential_a_rthz"] = 4e-12
    differential = model.noise(model.die(noisy))
    noisy["gm_cell"]["noise_differential_a_rthz"] = 0.0
    common = model.noise(model.die(noisy))
    assert differential["share_rms"]["b_p"] < 0.5 * common["share_rms"]["b_p"]


def test_cell_noise_share_follows_its_density(ideal):
    noisy = copy.deepcopy(ideal)
    noisy["gm_cell"]["noise_a_rthz"] = 4e-12
    once = model.noise(model.die(noisy))["share_rms"]["b_p"]
    noisy["gm_cell"]["noise_a_rthz"] = 8e-12
    twice = model.noise(model.die(noisy))["share_rms"]["b_p"]
    assert once > 0
    assert twice == pytest.approx(2 * once, rel=1e-9)


def test_noise_shares_add_in_power_to_the_total(ideal):
    noisy = copy.deepcopy(ideal)
    noisy["gm_cell"]["noise_a_rthz"] = 4e-12
    noisy["follower"]["noise_v_rthz"] = 5e-9
    noise = model.noise(model.die(noisy))
    shares = model.noise_shares(noise["share_rms"])
    assert sorted(shares) == ["a", "b", "follower", "rl", "rs"]
    assert math.sqrt(sum(rms ** 2 for rms in shares.values())) == pytest.approx(noise["input_rms"], rel=1e-9)
    # equal halves: the pair is the root of two times one half
    assert shares["rs"] == pytest.approx(math.sqrt(2) * noise["share_rms"]["rs_p"], rel=1e-9)
    assert shares["rl"] == noise["share_rms"]["rl"]


# ----------------------------------------------------------------------------
# Known cubic
# ----------------------------------------------------------------------------

def follower_cubic(ideal, cubic):
    changed = copy.deepcopy(ideal)
    changed["follower"]["cubic_per_v2"] = cubic
    return model.die(changed)


def test_known_follower_cubic_returns_its_hd3_and_im3(ideal):
    # well inside the passband each N2 carries a quarter of the differential source
    cubic, peak = -0.2, 0.4
    local = peak / 4
    expected_hd3 = 20 * math.log10(abs(cubic) * local ** 2 / 4)
    board = follower_cubic(ideal, cubic)
    assert model.hd3_dbc(board, 100e3, peak) == pytest.approx(expected_hd3, abs=0.05)

    tones = model.two_tone(board, 100e3, 120e3, peak)
    assert tones["im3_low_dbc"] == pytest.approx(expected_hd3 + 20 * math.log10(3), abs=0.05)
    assert tones["im3_high_dbc"] == pytest.approx(expected_hd3 + 20 * math.log10(3), abs=0.05)
    assert tones["hd3_first_dbc"] == pytest.approx(expected_hd3, abs=0.05)
    assert set(np.round([80e3, 140e3, 300e3, 360e3, 320e3, 340e3], 3)) <= set(tones["products"])


def test_hd3_rises_12_db_for_each_doubling(ideal):
    board = follower_cubic(ideal, -0.2)
    assert model.hd3_dbc(board, 100e3, 0.4) - model.hd3_dbc(board, 100e3, 0.2) == pytest.approx(12.04, abs=0.05)


def test_cubic_coefficient_inverts_hd3():
    cubic = model.cubic_coefficient(-60.0, 0.1)
    assert cubic == pytest.approx(-4e-3 / 0.01)
    assert model.cubic_coefficient(-60.0, 0.1, sign=1.0) == -cubic


def test_linear_ladder_has_no_products(ideal):
    products = model.third_order(model.die(ideal), [(5e6, 0.15)])
    assert abs(products[15e6]) == 0
    assert abs(products[5e6]) > 0


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such file"):
        model.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(IDEAL.read_text()[:400])
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(broken)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["gm_cell"].pop("gm_s"), "missing gm_s"),
    (lambda data: data["banks"]["c2"].pop("shunt_top_f"), "shunt_top_f"),
    (lambda data: data["banks"]["cl"]["c_f"].pop(), "8 numbers"),
    (lambda data: data["follower"].update(gain="1.0"), "not a finite number"),
    (lambda data: data["terminations"].update(rl_ohm=float("nan")), "not a finite number"),
    (lambda data: data.update(code=8), "code"),
    (lambda data: data.pop("nodes"), "no group 'nodes'"),
])
def test_incomplete_parameters_fail(tmp_path, edit, message):
    data = json.loads(IDEAL.read_text())
    edit(data)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)


def test_saved_parameters_read_back(tmp_path, ideal):
    model.save(ideal, tmp_path / "again.json")
    assert model.load(tmp_path / "again.json") == ideal
