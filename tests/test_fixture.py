# ============================================================================
# test_fixture.py    ngspice runs, nodesets and deck splits of the benches
# ============================================================================

import pytest

from bilateral_ladder.filterbench import split_deck
from bilateral_ladder.fixture import BenchError, nodesets, run_deck, settle

DIVIDER = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
echo half = $&v(b)
.endc
.end
"""

SETTLED = """* Intermediate Transient Solution
* Circuit: * run at tt, 3.3 v, 27 c
* Recorded at simulation time: 0
.ic v(vdd) = 3.3
.ic v(xdut.xl2_p.cp) = 1.65009
.ic v(xdut.xc1_p.p2a) = -3.42631e-12
"""

DECK = """hd3 bench: a tone through lpf_top
* comment
.include filter_fixture.inc
.param tone_peak = 0.075
vin_p in_p_src 0 dc {vincm} sin({vincm} {tone_peak} 5e6 0 0 0) ac 0.5
.include trim_search.ctl
.control
tran 0.5n 4u 0 0.5n
.endc
.end
"""


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_good_deck_returns_its_output_and_keeps_its_log(tmp_path):
    output = run_deck(tmp_path, "divider", DIVIDER)
    assert "half = 1" in output
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert "half = 1" in (tmp_path / "divider.log").read_text()


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(BenchError, match="divider.log"):
        run_deck(tmp_path, "divider", DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nq9 b c"))


# ----------------------------------------------------------------------------
# Nodesets of the settled run
# ----------------------------------------------------------------------------

def test_every_settled_node_becomes_a_scaled_nodeset():
    lines = nodesets(SETTLED)
    assert lines == [
        ".nodeset v(vdd) = {seeded*3.3}",
        ".nodeset v(xdut.xl2_p.cp) = {seeded*1.65009}",
        ".nodeset v(xdut.xc1_p.p2a) = {seeded*-3.42631e-12}",
    ]


def test_settled_file_without_nodes_fails():
    with pytest.raises(BenchError, match="no node voltages"):
        nodesets("* Intermediate Transient Solution\n")
    with pytest.raises(BenchError, match="no node voltages"):
        nodesets("")


def test_garbled_settled_voltage_fails():
    with pytest.raises(BenchError, match="xdut.vbp"):
        nodesets(SETTLED + ".ic v(xdut.vbp) = 2.2#3\n")


def test_settled_run_of_a_divider_seeds_its_node(tmp_path):
    circuit = ["* divider", ".param code = 3", ".param vdd = 2", ".param seeded = 0",
               "v1 a 0 {vdd}", "r1 a b 1k", "r2 b 0 3k"]
    lines = settle(tmp_path, circuit)
    levels = {line.split()[1]: line.split("= ")[1] for line in lines}
    # the settled run is at 3.3 V, whatever the deck's own supply
    assert float(levels["v(b)"].strip("{}").split("*")[1]) == pytest.approx(3.3 * 0.75, rel=1e-4)
    assert float(levels["v(a)"].strip("{}").split("*")[1]) == pytest.approx(3.3, rel=1e-4)


def test_settled_run_that_fails_raises(tmp_path):
    with pytest.raises(BenchError):
        settle(tmp_path, ["* divider", ".param code = 3", ".param vdd = 2", "v1 a 0 {vdd}", "q9 a b"])


# ----------------------------------------------------------------------------
# Deck split of the command benches
# ----------------------------------------------------------------------------

def test_deck_splits_at_its_trim_search():
    circuit, rest = split_deck(DECK, "/run/header.spice", "/run/cells.spice")
    assert circuit[0] == "hd3 bench: a tone through lpf_top"
    assert circuit[1] == '.include "/run/cells.spice"'
    assert circuit[-1] == '.include "/run/header.spice"'
    assert any(line.endswith('benches/filter_fixture.inc"') for line in circuit)
    assert ".param tone_peak = 0.075" in circuit
    assert not any("trim_search" in line for line in circuit)
    assert rest == [".control", "tran 0.5n 4u 0 0.5n", ".endc", ".end"]


def test_deck_options_follow_the_header():
    circuit, _ = split_deck(DECK.replace(".param tone_peak", ".options sparse\n.param tone_peak"), "h", "n")
    assert circuit[-2:] == ['.include "h"', ".options sparse"]


def test_deck_without_one_trim_search_fails():
    with pytest.raises(BenchError, match="0 times"):
        split_deck(DECK.replace(".include trim_search.ctl\n", ""), "h", "n")
    with pytest.raises(BenchError, match="2 times"):
        split_deck(DECK.replace(".control", ".include trim_search.ctl\n.control"), "h", "n")


def test_deck_without_the_fixture_fails():
    with pytest.raises(BenchError, match="filter_fixture"):
        split_deck(DECK.replace(".include filter_fixture.inc\n", ""), "h", "n")
