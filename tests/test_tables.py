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
