# ============================================================================
# test_startbench.py    rail start levels and worst start errors
# ============================================================================

import pytest

from bilateral_ladder.startbench import (RAIL_NODES, STARTS, StartError, extracted_members, rail_ic,
                                        start_errors)

VDD = 3.3


def settled(extra=""):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 3.3", ".ic v(xdut.vbn) = 1.0607"]
    lines += [f".ic v({node}) = 1.62" for node in RAIL_NODES]
    lines += [
        ".ic v(xdut.xl2_p.xcap_p.xcfix.1) = 1.62",
        ".ic v(xdut.xl2_p.xcap_p.p0a) = -2.8e-10",
        ".ic v(xdut.xl2_p.xcap_p.p2a) = 1.58",
    ]
    return "\n".join(lines) + "\n" + extra


def starts(**changes):
    figures = {}
    for start in STARTS:
        rail = VDD if start == "vdd" else 0.0
        figures.update({f"{start}_node{index}_at_0": rail for index in range(len(RAIL_NODES))})
        figures[f"{start}_error_p_mv"] = 1.0
        figures[f"{start}_error_n_mv"] = 2.0
    figures["poweron_supply_at_0"] = 0.0
    figures.update(changes)
    return figures


# ----------------------------------------------------------------------------
# Start levels
# ----------------------------------------------------------------------------

def test_only_rail_nodes_and_their_banks_move():
    lines = dict(line.split(" = ") for line in rail_ic(settled()))
    assert lines[".ic v(xdut.xl2_p.cp)"] == "{start_level}"
    assert lines[".ic v(xdut.n2n)"] == "{start_level}"
    assert lines[".ic v(xdut.xl2_p.xcap_p.xcfix.1)"] == "{start_level + 0}"
    assert lines[".ic v(xdut.xl2_p.xcap_p.p2a)"] == "{start_level + -0.04}"
    assert lines[".ic v(xdut.xl2_p.xcap_p.p0a)"] == "-2.8e-10"
    assert lines[".ic v(xdut.vbn)"] == "1.0607"
    assert lines[".ic v(vdd)"] == "3.3"


FLAT_FL_IND = """* fl_ind, extracted by Magic
.subckt fl_ind a b t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pd pdb vdd vss
X6 cp vss cap_cmim l=41.45u w=41.45u
X7 cp net_70_355_n22_2 cap_cmim
+ l=18.4u w=18.4u
X8 net_70_355_n22_2 t2 vss vss sg13_hv_nmos w=4u l=0.45u
X9 cn xcap_n_p0a cap_cmim l=18.4u w=18.4u
X10 cla sn cap_cmim l=14.5u w=14.5u
C1 cp cn 2f
.ends
"""

HIERARCHICAL_FL_IND = """.subckt fl_ind a b t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pd pdb vdd vss
xcap_p cp vss t0 t1 t2 vss trim_cap cnom=6.97p cpar=0.21p
.ends fl_ind
"""


def test_flat_banks_follow_their_pair_c_node():
    members = extracted_members(FLAT_FL_IND)
    assert members["xdut.xl2_p.net_70_355_n22_2"] == "xdut.xl2_p.cp"
    assert members["xdut.xl2_n.x7.1"] == "xdut.xl2_n.cp"
    assert members["xdut.xl2_p.x6.1"] == "xdut.xl2_p.cp"
    assert members["xdut.xl2_p.x9.1"] == "xdut.xl2_p.cn"
    assert members["xdut.xl2_p.xcap_n_p0a"] == "xdut.xl2_p.cn"
    assert "xdut.xl2_p.vss" not in members
    assert "xdut.xl2_p.x10.1" not in members
    assert "xdut.xl2_p.sn" not in members


def test_hierarchical_fl_ind_has_no_flat_banks():
    assert extracted_members(HIERARCHICAL_FL_IND) == {}


def test_netlist_without_fl_ind_fails():
    with pytest.raises(StartError, match="fl_ind"):
        extracted_members(".subckt gm_cell a b\n.ends\n")
    with pytest.raises(StartError, match="no .ends"):
        extracted_members(".subckt fl_ind a b\nX6 cp vss cap_cmim\n")


def test_flat_bank_moves_by_its_own_offset():
    text = settled(".ic v(xdut.xl2_p.x7.1) = 1.62\n.ic v(xdut.xl2_p.net_70_355_n22_2) = 1.58\n")
    lines = dict(line.split(" = ") for line in rail_ic(text, members=extracted_members(FLAT_FL_IND)))
    assert lines[".ic v(xdut.xl2_p.x7.1)"] == "{start_level + 0}"
    assert lines[".ic v(xdut.xl2_p.net_70_355_n22_2)"] == "{start_level + -0.04}"


def test_missing_rail_node_fails():
    text = settled().replace(".ic v(xdut.n1n) = 1.62\n", "")
    with pytest.raises(StartError, match="xdut.n1n"):
        rail_ic(text)


def test_garbled_settled_voltage_fails():
    with pytest.raises(StartError, match="not a number"):
        rail_ic(settled(".ic v(xdut.vbp) = 2.2#3\n"))


def test_empty_settled_file_fails():
    with pytest.raises(StartError):
        rail_ic("")


# ----------------------------------------------------------------------------
# Worst errors
# ----------------------------------------------------------------------------

def test_worst_half_is_taken_in_either_order():
    errors, _ = start_errors(starts(vdd_error_p_mv=-7.0, vdd_error_n_mv=3.0), VDD)
    assert errors["vdd"] == 7.0
    errors, _ = start_errors(starts(vdd_error_p_mv=3.0, vdd_error_n_mv=-7.0), VDD)
    assert errors["vdd"] == 7.0
    assert errors["vss"] == 2.0


def test_each_start_keeps_its_own_error():
    errors, _ = start_errors(starts(poweron_error_n_mv=25.0), VDD)
    assert errors == {"vdd": 2.0, "vss": 2.0, "poweron": 25.0}


def test_start_away_from_its_rail_fails():
    with pytest.raises(StartError, match="vdd_node4_at_0"):
        start_errors(starts(vdd_node4_at_0=1.65), VDD)
    with pytest.raises(StartError, match="vss_node0_at_0"):
        start_errors(starts(vss_node0_at_0=VDD), VDD)


def test_power_on_from_a_live_supply_fails():
    with pytest.raises(StartError, match="poweron_supply_at_0"):
        start_errors(starts(poweron_supply_at_0=VDD), VDD)


def test_offset_is_the_largest_distance_from_a_rail():
    _, offset = start_errors(starts(vdd_node2_at_0=VDD - 0.03, vss_node7_at_0=0.01), VDD)
    assert offset == pytest.approx(0.03)


def test_missing_or_unreadable_figure_fails():
    figures = starts()
    del figures["vss_error_n_mv"]
    with pytest.raises(StartError, match="vss_error_n_mv"):
        start_errors(figures, VDD)
    with pytest.raises(StartError):
        start_errors(starts(vdd_node1_at_0=float("nan")), VDD)
