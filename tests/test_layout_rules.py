# ============================================================================
# test_layout_rules.py    LU.b and wide-metal spacing on drawn cases
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bilateral_ladder import layout_rules
from bilateral_ladder.layout_rules import ACTIV, METALS, NWELL, PSD, check_file


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def rules_of(path):
    return sorted({finding.rule for finding in check_file(path)})


def run_script(*paths):
    return subprocess.run([sys.executable, "-m", "bilateral_ladder.layout_rules", *map(str, paths)],
                          capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def nmos_and_tie(gap):
    # 1 um of N+ at the origin, a p+ tie gap um to its right
    return [(ACTIV, (0, 0, 1, 1)), (ACTIV, (1 + gap, 0, 2 + gap, 1)), (PSD, (0.9 + gap, -0.1, 2.1 + gap, 1.1))]


def test_latchup_tie_at_15_um_passes(tmp_path):
    assert rules_of(write_gds(tmp_path / "near.gds", nmos_and_tie(15))) == []


def test_latchup_tie_at_30_um_fails(tmp_path):
    assert rules_of(write_gds(tmp_path / "far.gds", nmos_and_tie(30))) == ["LU.b"]


def test_latchup_limit_is_20_um_euclidean(tmp_path):
    # the N+ corner at the origin is 19.8 um from a tie at (14, 14), and 21.2 um
    # from one at (15, 15), which a square reach of 20 um would still accept
    near = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (14, 14, 15, 15)), (PSD, (13.9, 13.9, 15.1, 15.1))]
    far = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (15, 15, 16, 16)), (PSD, (14.9, 14.9, 16.1, 16.1))]
    assert rules_of(write_gds(tmp_path / "near.gds", near)) == []
    assert rules_of(write_gds(tmp_path / "far.gds", far)) == ["LU.b"]


def test_latchup_far_end_of_long_nplus_fails(tmp_path):
    shapes = [(ACTIV, (0, 0, 40, 1)), (ACTIV, (-3, 0, -2, 1)), (PSD, (-3.1, -0.1, -1.9, 1.1))]
    findings = check_file(write_gds(tmp_path / "long.gds", shapes))
    assert [finding.rule for finding in findings] == ["LU.b"]
    assert findings[0].box.left == pytest.approx(18.0, abs=0.05)
    assert findings[0].box.right == pytest.approx(40.0)


def test_latchup_ignores_nplus_in_nwell_and_ties_in_nwell(tmp_path):
    in_well = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))]
    assert rules_of(write_gds(tmp_path / "well.gds", in_well)) == []
    tie_in_well = nmos_and_tie(5) + [(NWELL, (5, -1, 8, 2))]
    assert rules_of(write_gds(tmp_path / "tie_well.gds", tie_in_well)) == ["LU.b"]


def test_latchup_without_any_tie_fails(tmp_path):
    assert rules_of(write_gds(tmp_path / "none.gds", [(ACTIV, (0, 0, 1, 1))])) == ["LU.b"]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def two_lines(layer, width, space, run, length=None):
    length = run if length is None else length
    return [(METALS[layer], (0, 0, length, width)),
            (METALS[layer], (0, width + space, run, 2 * width + space))]


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_wide_metal_at_0_22_fails_and_at_0_24_passes(tmp_path, layer):
    rule = f"M{layer[-1]}.e"
    assert rules_of(write_gds(tmp_path / "close.gds", two_lines(layer, 0.5, 0.22, 5))) == [rule]
    assert rules_of(write_gds(tmp_path / "apart.gds", two_lines(layer, 0.5, 0.24, 5))) == []


def test_metal1_wide_rule_is_0_22(tmp_path):
    assert rules_of(write_gds(tmp_path / "close.gds", two_lines("Metal1", 0.4, 0.21, 5))) == ["M1.e"]
    assert rules_of(write_gds(tmp_path / "apart.gds", two_lines("Metal1", 0.4, 0.22, 5))) == []


def test_narrow_lines_keep_the_minimum_space(tmp_path):
    assert rules_of(write_gds(tmp_path / "m1.gds", two_lines("Metal1", 0.3, 0.2, 5))) == []
    assert rules_of(write_gds(tmp_path / "m2.gds", two_lines("Metal2", 0.39, 0.22, 5))) == []


def test_one_wide_line_is_enough(tmp_path):
    shapes = [(METALS["Metal2"], (0, 0, 5, 0.6)), (METALS["Metal2"], (0, 0.82, 5, 1.02))]
    assert rules_of(write_gds(tmp_path / "mixed.gds", shapes)) == ["M2.e"]


def test_short_parallel_run_passes(tmp_path):
    assert rules_of(write_gds(tmp_path / "short.gds", two_lines("Metal2", 0.5, 0.22, 0.9, 5))) == []
    assert rules_of(write_gds(tmp_path / "long.gds", two_lines("Metal2", 0.5, 0.22, 1.2, 5))) == ["M2.e"]


def test_very_wide_metal_needs_0_6(tmp_path):
    assert rules_of(write_gds(tmp_path / "close.gds", two_lines("Metal3", 12, 0.5, 12))) == ["M3.f"]
    assert rules_of(write_gds(tmp_path / "apart.gds", two_lines("Metal3", 12, 0.6, 12))) == []
    # a run of 8 um keeps only the 0.24 rule
    assert rules_of(write_gds(tmp_path / "run.gds", two_lines("Metal3", 12, 0.5, 8, 12))) == []


def test_topmetal2_wide_rule_is_5_um_over_50_um(tmp_path):
    assert rules_of(write_gds(tmp_path / "close.gds", two_lines("TopMetal2", 6, 4.5, 60))) == ["TM2.bR"]
    assert rules_of(write_gds(tmp_path / "apart.gds", two_lines("TopMetal2", 6, 5.0, 60))) == []
    assert rules_of(write_gds(tmp_path / "run.gds", two_lines("TopMetal2", 6, 4.5, 40, 60))) == []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_script_exits_zero_on_a_clean_file(tmp_path):
    result = run_script(write_gds(tmp_path / "clean.gds", nmos_and_tie(5)))
    assert result.returncode == 0
    assert "0 violations" in result.stdout


def test_script_exits_non_zero_and_names_the_rule(tmp_path):
    result = run_script(write_gds(tmp_path / "bad.gds", two_lines("Metal4", 0.5, 0.22, 5)))
    assert result.returncode == 1
    assert re.search(r"M4\.e: .* spaced 0\.220 um", result.stdout)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    result = run_script(garbled)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr or "holds no cell" in result.stderr


def test_empty_argument_list_fails():
    assert layout_rules.main([]) != 0


def test_layers_match_the_kit():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) \
        / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = properties.read_text()
    sources = dict(re.findall(r"<name>([^<]*)</name>.*?<source>([^<@]*)", text, re.S))
    expected = {"Activ.drawing": ACTIV, "pSD.drawing": PSD, "NWell.drawing": NWELL}
    expected.update({f"{name}.drawing": layer for name, layer in METALS.items()})
    for name, layer in expected.items():
        assert sources[name].strip() == f"{layer[0]}/{layer[1]}", name
