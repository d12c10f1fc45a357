# ============================================================================
# test_noisesplit.py    per-device noise split of hand-written runs
# ============================================================================

import math
import shutil

import pytest

from bilateral_ladder.noisesplit import SplitError, main, place, read_hierarchy, split
from conftest import CASES

RUN = CASES / "noise_split"
BLOCKS = {"lpf_top", "fl_ind", "gm_cell", "sf_buf"}

# parts of the case in uV at the output, gain 0.5
TOTAL_UVRMS = 2 * math.sqrt(4 + 36 + 25 + 4 + 16 + 1 + 20)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(folder, old, new):
    path = folder / "noise_split.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def devices(result):
    return {label: value for (label, _), value in result["devices"]}


def blocks(result):
    return {block: value for (block, _), value in result["blocks"]}


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def test_total_is_the_root_sum_of_the_parts_over_the_gain():
    result = split(RUN / "noise_split.txt", RUN / "noise_split.sp", BLOCKS)
    assert result["input_uvrms"] == pytest.approx(TOTAL_UVRMS, rel=1e-6)
    assert result["output_uvrms"] == pytest.approx(TOTAL_UVRMS / 2, rel=1e-6)


def test_device_total_line_is_not_a_part():
    found = devices(split(RUN / "noise_split.txt", RUN / "noise_split.sp", BLOCKS))
    assert found["xdut.xl2_p.xcell_a.xcell.xm1"] == pytest.approx(10.0, rel=1e-6)
    assert found["xdut.xrl"] == pytest.approx(12.0, rel=1e-6)
    assert found["xdut.xbuf_p.xfol"] == pytest.approx(2 * math.sqrt(20), rel=1e-6)


def test_doubled_part_doubles_its_device(run):
    edit(run, "xcell_b.xcell.xm1.nsg13_hv_nmos_idid = 4.0000000e-06", "xcell_b.xcell.xm1.nsg13_hv_nmos_idid = 8.0000000e-06")
    edit(run, "onoise_total = 1.0295630e-05", f"onoise_total = {math.sqrt(106 + 48) * 1e-6:.7e}")
    found = devices(split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS))
    assert found["xdut.xl2_p.xcell_b.xcell.xm1"] == pytest.approx(16.0, rel=1e-6)


def test_doubled_gain_halves_the_input_noise(run):
    edit(run, "split_gain = 5.0000000e-01", "split_gain = 1.0000000e+00")
    result = split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)
    assert result["input_uvrms"] == pytest.approx(TOTAL_UVRMS / 2, rel=1e-6)


def test_parts_that_miss_onoise_total_fail(run):
    edit(run, "xbuf_p.xfol.nsg13_hv_nmos_idid = 4.0000000e-06", "xbuf_p.xfol.nsg13_hv_nmos_idid = 8.0000000e-06")
    with pytest.raises(SplitError, match="apart"):
        split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)


def test_negative_part_fails(run):
    edit(run, "xrt.nr1_body thermal noise = 1.0000000e-06", "xrt.nr1_body thermal noise = -1.0000000e-06")
    with pytest.raises(SplitError, match="negative"):
        split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def test_devices_are_grouped_by_block_instance():
    found = blocks(split(RUN / "noise_split.txt", RUN / "noise_split.sp", BLOCKS))
    assert set(found) == {"xdut", "xdut.xl2_p.xcell_a", "xdut.xl2_p.xcell_b", "xdut.xbuf_p", "(bench)"}
    assert found["xdut.xl2_p.xcell_a"] == pytest.approx(2 * math.sqrt(25 + 4), rel=1e-6)
    assert found["xdut.xl2_p.xcell_b"] == pytest.approx(2 * math.sqrt(16 + 1), rel=1e-6)
    assert found["(bench)"] == pytest.approx(4.0, rel=1e-6)


def test_place_stops_at_the_kit_cell():
    hierarchy = read_hierarchy(RUN / "noise_split.sp")
    assert place("n.xdut.xl2_p.xcell_b.xcell.xrt.nr1", hierarchy, BLOCKS) == (
        "xdut.xl2_p.xcell_b.xcell.xrt", "rppd", "xdut.xl2_p.xcell_b", "gm_cell")
    assert place("n.xdut.xrl.nr1", hierarchy, BLOCKS) == ("xdut.xrl", "rppd", "xdut", "lpf_top")


def test_absolute_include_is_followed(run):
    # signoff's command benches include the run's cells by absolute path
    deck = run / "noise_split.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice", f'.include "{run / "cells.spice"}"'))
    hierarchy = read_hierarchy(deck)
    assert place("n.xdut.xrl.nr1", hierarchy, BLOCKS) == ("xdut.xrl", "rppd", "xdut", "lpf_top")


def test_unknown_instance_fails():
    hierarchy = read_hierarchy(RUN / "noise_split.sp")
    with pytest.raises(SplitError, match="xl2_q"):
        place("n.xdut.xl2_q.xcell_a.xcell.xm1.nsg13_hv_nmos", hierarchy, BLOCKS)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(SplitError, match="not a number"):
        split(CASES / "noise_split_garbled.txt", RUN / "noise_split.sp", BLOCKS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SplitError, match="no such file"):
        split(tmp_path / "noise_split.txt", RUN / "noise_split.sp", BLOCKS)


@pytest.mark.parametrize("line", ["onoise_total = 1.0295630e-05\n", "split_gain = 5.0000000e-01\n"])
def test_missing_total_or_gain_fails(run, line):
    edit(run, line, "")
    with pytest.raises(SplitError, match="no "):
        split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)


def test_line_without_a_value_fails(run):
    edit(run, "split_gain = 5.0000000e-01", "split_gain")
    with pytest.raises(SplitError, match="not a 'name = value' line"):
        split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)


def test_file_without_device_lines_fails(run):
    (run / "noise_split.txt").write_text("onoise_total = 1e-05\nsplit_gain = 0.5\n")
    with pytest.raises(SplitError, match="per-device"):
        split(run / "noise_split.txt", run / "noise_split.sp", BLOCKS)


def test_command_exits_non_zero_on_a_missing_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent"), "--blocks", "lpf_top"])
    assert stop.value.code not in (0, None)


def test_command_writes_the_table(run, tmp_path):
    table = tmp_path / "split.txt"
    main([str(run), "--blocks", ",".join(sorted(BLOCKS)), "--corner", "tt", "--out", str(table)])
    text = table.read_text()
    assert f"Input-referred total      {TOTAL_UVRMS:.2f} uVrms" in text
    assert "xdut.xl2_p.xcell_a             gm_cell" in text
