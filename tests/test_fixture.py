# ============================================================================
# test_fixture.py    ngspice runs of the command benches
# ============================================================================

import pytest

from bilateral_ladder.fixture import BenchError, run_deck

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


def test_good_deck_returns_its_output_and_keeps_its_log(tmp_path):
    output = run_deck(tmp_path, "divider", DIVIDER)
    assert "half = 1" in output
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert "half = 1" in (tmp_path / "divider.log").read_text()


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(BenchError, match="divider.log"):
        run_deck(tmp_path, "divider", DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nq9 b c"))
