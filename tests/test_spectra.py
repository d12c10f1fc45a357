# ============================================================================
# test_spectra.py    two-tone and level tables of a known follower cubic
# ============================================================================

import json
import math

import pytest

from bilateral_ladder import spectra
from bilateral_ladder.model import ParameterError, check
from conftest import CASES

CUBIC = 0.1
POLE_HZ = 5e6
PEAK_EACH = 0.075


def follower_case(pole_hz=POLE_HZ):
    """The ideal ladder made flat to GHz, with a cubic follower of one pole."""
    parameters = json.loads((CASES / "ideal_ladder.json").read_text())
    for bank in parameters["banks"].values():
        bank["c_f"] = [1e-3 * value for value in bank["c_f"]]
    parameters["follower"].update(pole_hz=pole_hz, cubic_per_v2=CUBIC)
    return check(parameters)


def pole(frequency, pole_hz=POLE_HZ):
    return 1 / math.sqrt(1 + (frequency / pole_hz) ** 2)


def db(ratio):
    return 20 * math.log10(ratio)


# Each half of the flat ladder sees a quarter of the differential source.
def side(peak):
    return peak / 4


# A tone grows by 3/4 c3 x^2 of itself, and by 6/4 c3 x^2 more beside a second tone.
def tone(peak, tones=1):
    x = side(peak)
    return x * (1 + (0.75 + 1.5 * (tones - 1)) * CUBIC * x ** 2)


def intermod_dbc(peak_each, product_hz, tone_hz):
    return db(0.75 * CUBIC * side(peak_each) ** 3 * pole(product_hz) / (tone(peak_each, 2) * pole(tone_hz)))


def harmonic_dbc(peak, tone_hz, tones=1):
    return db(0.25 * CUBIC * side(peak) ** 3 * pole(3 * tone_hz) / (tone(peak, tones) * pole(tone_hz)))


def line_dbv(amplitude_each_side, frequency):
    return db(2 * amplitude_each_side * pole(frequency) / math.sqrt(2))


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    for corner in spectra.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / spectra.PARAMETER_FILE).write_text(json.dumps(follower_case()))
    return folder


def levels_csv(path, values, skip=None):
    rows = ["row,where,value,unit,netlist"]
    for corner in spectra.CORNERS:
        for side_peak, value in zip(spectra.SIDE_PEAKS, values):
            if (corner, side_peak) == skip:
                continue
            rows.append(f"hd3,{corner} tone_peak={side_peak:g},{value},dBc,schematic")
            rows.append(f"hd3_stretch,{corner} tone_peak={side_peak:g},{value + 1},dBc,schematic")
    path.write_text("\n".join(rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Two tones and the single tone
# ----------------------------------------------------------------------------

def test_products_match_the_cubic_at_each_frequency():
    result = spectra.corner_spectra(follower_case())
    peak = PEAK_EACH
    assert result["im3_low_dbc"] == pytest.approx(intermod_dbc(peak, 3.5e6, 4.5e6), abs=0.001)
    assert result["im3_high_dbc"] == pytest.approx(intermod_dbc(peak, 6.5e6, 5.5e6), abs=0.001)
    assert result["hd3_first_dbc"] == pytest.approx(harmonic_dbc(peak, 4.5e6, tones=2), abs=0.001)
    assert result["hd3_second_dbc"] == pytest.approx(harmonic_dbc(peak, 5.5e6, tones=2), abs=0.001)


def test_intermodulation_is_three_times_the_harmonic_without_the_pole():
    result = spectra.corner_spectra(follower_case(pole_hz=1e15))
    for im3 in (result["im3_low_dbc"], result["im3_high_dbc"]):
        assert im3 - result["hd3_first_dbc"] == pytest.approx(db(3), abs=0.001)


def test_single_tone_is_300_mvpp_at_5_mhz():
    result = spectra.corner_spectra(follower_case())
    assert result["hd3_dbc"] == pytest.approx(harmonic_dbc(0.15, 5e6), abs=0.001)


def test_spectrum_lines_are_rms_levels_of_every_product():
    lines = dict(spectra.corner_spectra(follower_case())["lines"])
    x = side(PEAK_EACH)
    expected = {
        4.5e6: line_dbv(tone(PEAK_EACH, 2), 4.5e6),
        5.5e6: line_dbv(tone(PEAK_EACH, 2), 5.5e6),
        3.5e6: line_dbv(0.75 * CUBIC * x ** 3, 3.5e6),
        6.5e6: line_dbv(0.75 * CUBIC * x ** 3, 6.5e6),
        13.5e6: line_dbv(0.25 * CUBIC * x ** 3, 13.5e6),
        14.5e6: line_dbv(0.75 * CUBIC * x ** 3, 14.5e6),
        15.5e6: line_dbv(0.75 * CUBIC * x ** 3, 15.5e6),
        16.5e6: line_dbv(0.25 * CUBIC * x ** 3, 16.5e6),
    }
    assert sorted(lines) == sorted(expected)
    for frequency, level in expected.items():
        assert lines[frequency] == pytest.approx(level, abs=0.001), frequency


# ----------------------------------------------------------------------------
# Levels of the hd3 bench
# ----------------------------------------------------------------------------

def test_model_levels_double_the_side_peak():
    modelled = spectra.model_levels(follower_case())
    assert sorted(modelled) == list(spectra.SIDE_PEAKS)
    for side_peak, value in modelled.items():
        assert value == pytest.approx(harmonic_dbc(2 * side_peak, 5e6), abs=0.001)


def test_levels_are_read_by_corner_and_tone_peak(tmp_path):
    path = levels_csv(tmp_path / "values.csv", [-80.0, -68.5, -50.0])
    levels = spectra.read_levels(path)
    assert list(levels) == list(spectra.CORNERS)
    assert levels["ff_hot"] == {0.075: -80.0, 0.15: -68.5, 0.3: -50.0}


def test_rise_is_the_step_from_the_lower_level():
    bench = {corner: dict(zip(spectra.SIDE_PEAKS, (-80.0, -68.5, -50.0))) for corner in spectra.CORNERS}
    modelled = {corner: dict(zip(spectra.SIDE_PEAKS, (-70.0, -58.0, -46.0))) for corner in spectra.CORNERS}
    rows = [line.split() for line in spectra.format_levels(bench, modelled).splitlines() if line.startswith("ss_cold")]
    assert rows == [["ss_cold", "300", "-80.00", "-70.00"],
                    ["ss_cold", "600", "-68.50", "+11.50", "-58.00", "+12.00"],
                    ["ss_cold", "1200", "-50.00", "+18.50", "-46.00", "+12.00"]]


def test_missing_level_fails(tmp_path):
    path = levels_csv(tmp_path / "values.csv", [-80.0, -68.0, -56.0], skip=("ss_hot", 0.15))
    with pytest.raises(spectra.SpectraError, match="ss_hot tone_peak=0.15"):
        spectra.read_levels(path)


@pytest.mark.parametrize("old, new", [("tt tone_peak=0.3,-56.0", "tt tone_peak=0.3,nan"),
                                      ("tt tone_peak=0.3,-56.0", "tt tone_peak=0.3,-5x6"),
                                      ("tt tone_peak=0.3,-56.0", "tt,-56.0")])
def test_garbled_level_fails(tmp_path, old, new):
    path = levels_csv(tmp_path / "values.csv", [-80.0, -68.0, -56.0])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spectra.SpectraError):
        spectra.read_levels(path)


def test_missing_levels_file_fails(tmp_path):
    with pytest.raises(spectra.SpectraError):
        spectra.read_levels(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_writes_the_table_and_every_spectrum(runs, tmp_path, capsys):
    out = tmp_path / "out"
    spectra.main([str(runs), str(out), "--levels", str(levels_csv(tmp_path / "values.csv", [-80.0, -68.0, -56.0]))])
    table = (out / "spectra.txt").read_text()
    assert table == capsys.readouterr().out
    assert "HD3 at 5 MHz against level" in table
    for corner in spectra.CORNERS:
        lines = (out / f"two_tone_{corner}.txt").read_text().splitlines()
        assert lines[0].split() == ["frequency_hz", "level_dbv"]
        assert len(lines) == 9
        assert float(lines[1].split()[0]) == 3.5e6


def test_missing_parameter_file_fails(runs, tmp_path):
    (runs / "ff_cold" / spectra.PARAMETER_FILE).unlink()
    with pytest.raises(SystemExit, match="ff_cold"):
        spectra.main([str(runs), str(tmp_path / "out")])
    assert not (tmp_path / "out" / "spectra.txt").exists()


def test_garbled_parameter_file_fails(runs, tmp_path):
    path = runs / "tt" / spectra.PARAMETER_FILE
    path.write_text(path.read_text()[:200])
    with pytest.raises(SystemExit, match="not JSON"):
        spectra.main([str(runs), str(tmp_path / "out")])


def test_parameter_file_without_the_follower_fails(runs):
    path = runs / "ss_cold" / spectra.PARAMETER_FILE
    parameters = json.loads(path.read_text())
    del parameters["follower"]["cubic_per_v2"]
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError):
        spectra.load_corners(runs)


# ----------------------------------------------------------------------------
# Runs of the two_tone bench
# ----------------------------------------------------------------------------
TWO_TONE_TEXT = "im3_low_dbc = {0}\nim3_high_dbc = {1}\nim3_dbc = {1}\nhd3_first_dbc = -95.0\nhd3_second_dbc = -97.0\n"


def two_tone_runs(out, levels=((-90.0, -88.0), (-78.0, -76.5)), skip=None):
    """signoff sim's folders of the two_tone bench, one post.log a run."""
    for corner in spectra.CORNERS:
        for side_peak, (low, high) in zip(spectra.TONE_SIDE_PEAKS, levels):
            if (corner, side_peak) == skip:
                continue
            run = out / "spec" / "two_tone" / f"{corner}_tone_peak_{side_peak:g}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(TWO_TONE_TEXT.format(low, high))
    return out


def test_two_tone_runs_are_read_by_corner_and_tone_peak(tmp_path):
    found = spectra.read_two_tone(two_tone_runs(tmp_path))
    assert list(found) == list(spectra.CORNERS)
    assert found["ss_hot"][0.0375]["im3_low_dbc"] == -90.0
    assert found["ss_hot"][0.075]["im3_high_dbc"] == -76.5
    assert found["ff_hot"][0.075]["hd3_second_dbc"] == -97.0


def test_two_tone_rise_is_the_worst_product_step(tmp_path):
    bench = spectra.read_two_tone(two_tone_runs(tmp_path))
    modelled = {corner: {side_peak: {"im3_low_dbc": -100.0 + 12 * n, "im3_high_dbc": -99.0 + 12 * n,
                                     "hd3_first_dbc": 0.0, "hd3_second_dbc": 0.0}
                         for n, side_peak in enumerate(spectra.TONE_SIDE_PEAKS)}
                for corner in spectra.CORNERS}
    rows = [line.split() for line in spectra.format_two_tone(bench, modelled).splitlines() if line.startswith("tt ")]
    assert rows[0][:4] == ["tt", "300", "-90.00", "-88.00"]
    assert rows[1][1] == "600" and rows[1][6] == "+11.50" and rows[1][-1] == "+12.00"


def test_model_two_tone_takes_the_tone_of_each_side_twice():
    levels = spectra.model_two_tone(follower_case())
    for side_peak in spectra.TONE_SIDE_PEAKS:
        assert levels[side_peak]["im3_low_dbc"] == pytest.approx(intermod_dbc(2 * side_peak, 3.5e6, 4.5e6), abs=0.001)


def test_missing_two_tone_run_fails(tmp_path):
    with pytest.raises(spectra.SpectraError, match="ff_cold tone_peak=0.075"):
        spectra.read_two_tone(two_tone_runs(tmp_path, skip=("ff_cold", 0.075)))


def test_garbled_two_tone_log_fails(tmp_path):
    two_tone_runs(tmp_path)
    log = tmp_path / "spec" / "two_tone" / "tt_tone_peak_0.0375" / "post.log"
    log.write_text(log.read_text().replace("-88.0", "-8#8.0"))
    with pytest.raises(spectra.SpectraError, match="tt_tone_peak_0.0375"):
        spectra.read_two_tone(tmp_path)


def test_missing_two_tone_folder_fails(tmp_path):
    with pytest.raises(spectra.SpectraError):
        spectra.read_two_tone(tmp_path)
