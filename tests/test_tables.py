# ============================================================================
# test_tables.py    wrdata reader and the HD3 post script on bad files
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bilateral_ladder.tables import TableError, read_table

ROOT = Path(__file__).parent.parent


def test_tone_case_reads_whole(tones):
    table = read_table(tones / "tone_hd3_45.txt", ["time", "out_diff"])
    assert table["time"].size == 8001
    assert table["time"][1] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("name", ["tone_truncated.txt", "tone_garbled.txt", "tone_no_header.txt", "absent.txt"])
def test_bad_files_fail(tones, name):
    with pytest.raises(TableError):
        read_table(tones / name, ["time", "out_diff"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(TableError):
        read_table(tmp_path / "empty.txt", ["time", "out_diff"])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "bilateral_ladder.hd3post"], env=environment, capture_output=True, text=True)


def test_post_prints_the_known_hd3(tmp_path, tones):
    (tmp_path / "hd3_wave.txt").write_text((tones / "tone_hd3_45.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(-45.0, abs=0.01)


@pytest.mark.parametrize("name", ["tone_truncated.txt", "tone_garbled.txt", None])
def test_post_fails_on_a_bad_record(tmp_path, tones, name):
    if name:
        (tmp_path / "hd3_wave.txt").write_text((tones / name).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "hd3_dbc" not in done.stdout


# ----------------------------------------------------------------------------
# Two-tone post script
# ----------------------------------------------------------------------------
def write_two_tones(path, rows_kept=None, garble=False):
    """4.5 and 5.5 MHz at 75 mV with IM3 of -70 dBc at 3.5 MHz and -62 dBc at 6.5 MHz, 6 us."""
    time = np.arange(12001) * 0.5e-9
    signal = sum(0.075 * 10 ** (level / 20) * np.sin(2 * np.pi * frequency * time + phase)
                 for frequency, level, phase in ((4.5e6, 0, 0.1), (5.5e6, 0, 0.7),
                                                 (3.5e6, -70, 1.3), (6.5e6, -62, 0.4)))
    rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time, signal)]
    if rows_kept is not None:
        rows = rows[:rows_kept] + [rows[rows_kept][:14]]
    if garble:
        rows[4000] = " 2.00000000e-06  7.5#12e-02 "
    path.write_text("\n".join([" time            out_diff       ", *rows]) + "\n")


def run_two_tone_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "bilateral_ladder.twotonepost"], env=environment,
                          capture_output=True, text=True)


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_two_tone_post_prints_the_known_products(tmp_path):
    write_two_tones(tmp_path / "two_tone_wave.txt")
    done = run_two_tone_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["im3_low_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(-62.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-62.0, abs=0.01)
    assert figures["hd3_first_dbc"] < -150


@pytest.mark.parametrize("damage", ["truncated", "garbled", "absent"])
def test_two_tone_post_fails_on_a_bad_record(tmp_path, damage):
    if damage != "absent":
        write_two_tones(tmp_path / "two_tone_wave.txt", rows_kept=5000 if damage == "truncated" else None,
                        garble=damage == "garbled")
    done = run_two_tone_post(tmp_path)
    assert done.returncode != 0
    assert "im3" not in done.stdout
