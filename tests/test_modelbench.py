# ============================================================================
# test_modelbench.py    block figures into model parameters
# ============================================================================

import math

import numpy as np
import pytest

from bilateral_ladder import model, modelbench

NETLIST = """\
* extracted inductor
.subckt fl_ind a b t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pd pdb vdd vss
Cw0 a b 4f
Cw1 a vss 10f
Cw2 a cp 2f
Cw3 b vss 6f
Cw4 cp vss 50f
Cw5 cn vss 52f
Cw6 cp cn 1f
X0 a cp vss cap_cmim w=1u l=1u
.ends fl_ind
.subckt other a b
Cw9 a vss 1p
.ends other
"""

LPF_TOP = """\
.subckt lpf_top inp inn outp outn ibias pd trim0 trim1 trim2 vdd vss
cwire_n1p  n1p vss  20f
cwire_n2p  n2p vss  30f
cwire_vbn  vbn vss  60f
.ends lpf_top
"""


def block_figures():
    """A full set of block figures, round numbers."""
    trim = {}
    for code in range(8):
        share = 0.780 + 0.0733 * code
        trim[f"c1_code{code}_pf"] = 3.5 * share
        trim[f"c3_code{code}_pf"] = 3.4 * share
        trim[f"cl_code{code}_pf"] = 6.8 * share
        trim[f"c_float_code{code}_pf"] = 1.39 * share
        trim[f"c_float_shunt_code{code}_ff"] = 70 - 10 * code
        trim[f"c_float_n2_code{code}_ff"] = 60 + 40 * code
    for bit in range(3):
        trim[f"q_ground_bit{bit}"] = 170.0
        trim[f"q_float_bit{bit}"] = 280.0
    frequency = np.logspace(6, 7.8, 20)
    gm = 500e-6 * (1 + 2j * np.pi * frequency * 1e-9) / (1 + 2j * np.pi * frequency * 2e-9)
    return {
        "gm_cell": {"gm_us": 500.0, "cin_ff": 50.0, "rout_kohm": 4000.0, "cout_ff": 34.0,
                    "out_noise_pa": 7.0, "in_noise_nv": 12.0, "hd3_dbc": -60.0, "cubic_sign": -1.0},
        "trim_cap": trim,
        "sf_buf": {"gain_db": -1.5, "f3db_mhz": 340.0, "cin_ff": 49.0, "hd3_dbc": -100.0,
                   "cubic_sign": 1.0, "noise_in_nv": 6.0},
        "ladder_loads": {"rs_ohm": 1950.0, "rs_end_ff": 6.0, "rl_ohm": 4000.0, "rl_end_ff": 4.0,
                         "cmfb_cin_ff": 65.0},
        "gm_sweep": {"frequency": frequency, "gm_re": gm.real, "gm_im": gm.imag},
    }


# ----------------------------------------------------------------------------
# Printed figures and numbers
# ----------------------------------------------------------------------------

def test_figures_are_read_from_name_value_lines():
    text = "gm_us = 5.0e2\nNote: gm_us is fine\ntrim_search code 3 f3 2.4e7\ncin_ff = 51.7\ncin_ff = 52\nbad = nan\n"
    assert modelbench.figures_of(text) == {"gm_us": 500.0, "cin_ff": 52.0}


@pytest.mark.parametrize("word, value", [
    ("3.84405e-15", 3.84405e-15), ("20f", 20e-15), ("1.5meg", 1.5e6), ("2p", 2e-12),
    ("4.7kohm", 4.7e3), ("10", 10.0), ("1m", 1e-3),
])
def test_spice_numbers(word, value):
    assert modelbench.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.spice_number("f20")


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def test_wiring_sums_each_ladder_node():
    wires = modelbench.wiring(NETLIST, LPF_TOP)
    assert wires["n1_f"] == pytest.approx(20e-15 + 10e-15 + 2e-15)
    assert wires["n2_f"] == pytest.approx(30e-15 + 6e-15)
    assert wires["pair_c_f"] == pytest.approx(51e-15 + 2e-15 + 2 * 1e-15)
    assert wires["n1_n2_f"] == pytest.approx(4e-15)


def test_schematic_inductor_has_no_wiring():
    wires = modelbench.wiring(".subckt fl_ind a b\nX0 a b cap_cmim w=1u l=1u\n.ends\n", LPF_TOP)
    assert wires["n1_f"] == pytest.approx(20e-15)
    assert wires["pair_c_f"] == 0


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_lead_and_lag_are_recovered():
    sweep = block_figures()["gm_sweep"]
    zero, pole = modelbench.lead_and_lag(sweep["frequency"], sweep["gm_re"], sweep["gm_im"])
    assert zero == pytest.approx(1e-9, rel=1e-3)
    assert pole == pytest.approx(2e-9, rel=1e-3)


def test_inverted_cell_has_the_same_lead_and_lag():
    sweep = block_figures()["gm_sweep"]
    zero, pole = modelbench.lead_and_lag(sweep["frequency"], -sweep["gm_re"], -sweep["gm_im"])
    assert (zero, pole) == pytest.approx((1e-9, 2e-9), rel=1e-3)


def test_parameters_carry_units_and_signs():
    wires = modelbench.wiring(NETLIST, LPF_TOP)
    chosen = modelbench.parameters(block_figures(), wires, 3, 27.0)
    assert chosen["gm_cell"]["gm_s"] == pytest.approx(500e-6)
    assert chosen["gm_cell"]["gout_s"] == pytest.approx(1 / 4e6)
    assert chosen["gm_cell"]["noise_differential_a_rthz"] == pytest.approx(500e-6 * 12e-9)
    assert chosen["gm_cell"]["cubic_per_v2"] < 0 < chosen["follower"]["cubic_per_v2"]
    assert chosen["follower"]["gain"] == pytest.approx(10 ** (-1.5 / 20))
    assert chosen["banks"]["c1"]["c_f"][3] == pytest.approx(3.5e-12 * (0.780 + 0.2199))
    assert chosen["banks"]["c2"]["shunt_bottom_f"][7] == pytest.approx(340e-15)
    assert chosen["banks"]["cl"]["tau_s"][0] == pytest.approx(1 / (2 * math.pi * 18e6 * 170))
    assert chosen["nodes"]["pair_c_f"] == pytest.approx(wires["pair_c_f"] + 65e-15)


def test_parameters_give_a_filter_near_24_mhz():
    chosen = modelbench.parameters(block_figures(), modelbench.wiring(NETLIST, LPF_TOP), 3, 27.0)
    assert 22 < model.figures(model.die(chosen))["f3db_mhz"] < 26


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["trim_cap"]["c_float_n2_code5_ff"]
    with pytest.raises(modelbench.ModelBenchError, match="c_float_n2_code5_ff"):
        modelbench.parameters(figures, modelbench.wiring(NETLIST, LPF_TOP), 3, 27.0)


def test_block_deck_takes_the_signoff_cells():
    text = modelbench.block_deck("sf_buf", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("sf_buf bench")
    assert lines[1:3] == ['.include "/run/cells.spice"', '.include "/run/header.spice"']
    assert "circuits/" not in text
