# ============================================================================
# conftest.py    tone records written into each test's folder
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def load_tone_writer():
    spec = importlib.util.spec_from_file_location("make_tones", CASES / "make_tones.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write_tones


@pytest.fixture
def tones(tmp_path):
    folder = tmp_path / "tones"
    folder.mkdir()
    written = load_tone_writer()(folder)
    for name in ("tone_hd3_45.txt", "tone_truncated.txt", "tone_garbled.txt", "tone_no_header.txt"):
        assert (written / name).is_file(), name
    return written
