# ============================================================================
# test_plots.py    run-file readers and PNG writers of the datasheet plots
# ============================================================================

import importlib.util
import json
import math
import struct

import numpy as np
import pytest

from bilateral_ladder import model, plots
from bilateral_ladder.tables import TableError
from conftest import CASES

PNG_NAMES = ("response_corners.png", "noise_density.png", "wake_transient.png", "two_tone_spectrum.png")


@pytest.fixture
def runs(tmp_path):
    spec = importlib.util.spec_from_file_location("make_plot_runs", CASES / "make_plot_runs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write_runs(tmp_path / "runs")


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def scale_column(path, column, factor):
    def change(lines):
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = f"{float(row[column]) * factor:.10e}"
        return [lines[0], *(" ".join(row) for row in rows)]
    rewrite(path, change)


def swap_columns(path, first, second):
    def change(lines):
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[first], row[second] = row[second], row[first]
        return [lines[0], *(" ".join(row) for row in rows)]
    rewrite(path, change)


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------
def test_every_png_is_written(runs, tmp_path):
    out = tmp_path / "doc"
    assert plots.main(["--model", str(runs["model"]), "--noise", str(runs["noise"]),
                       "--wake", str(runs["wake"]), "--two-tone", str(runs["two_tone"]),
                       "--out", str(out)]) == 0
    for name in PNG_NAMES:
        path = out / name
        assert png_size(path) == (800, 500), name
        assert 5_000 < path.stat().st_size < 200_000, name
        assert b"bilateral_ladder.plots" in path.read_bytes(), name


def test_main_exits_with_the_file_name(runs, tmp_path):
    (runs["wake"] / "wake_wave.txt").unlink()
    with pytest.raises(SystemExit) as stop:
        plots.main(["--model", str(runs["model"]), "--noise", str(runs["noise"]),
                    "--wake", str(runs["wake"]), "--two-tone", str(runs["two_tone"]),
                    "--out", str(tmp_path / "doc")])
    assert "wake_wave.txt" in str(stop.value)


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------
def test_response_reads_gain_and_code(runs):
    frequency, gain, parameters = plots.read_response(runs["model"] / "ff_cold")
    assert parameters["code"] == 6
    at = np.argmin(abs(frequency - 1e6))
    expected = abs(model.transfer_function(model.die(parameters), [frequency[at]])[0])
    assert gain[at] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["response_trimmed.txt", "model_trimmed.json"])
def test_response_missing_file(runs, name):
    (runs["model"] / "tt" / name).unlink()
    with pytest.raises((TableError, model.ParameterError), match=name):
        plots.read_response(runs["model"] / "tt")


def test_response_garbled(runs):
    path = runs["model"] / "tt" / "response_trimmed.txt"
    rewrite(path, lambda lines: lines[:40] + ["1.2e6 4.1#e-01"] + lines[41:])
    with pytest.raises(TableError, match="not a number"):
        plots.read_response(runs["model"] / "tt")


def test_response_garbled_parameters(runs):
    (runs["model"] / "tt" / "model_trimmed.json").write_text('{"code": 3,')
    with pytest.raises(model.ParameterError, match="not JSON"):
        plots.read_response(runs["model"] / "tt")


def test_response_swapped_columns(runs):
    swap_columns(runs["model"] / "tt" / "response_trimmed.txt", 0, 1)
    with pytest.raises(plots.PlotError, match="swapped"):
        plots.read_response(runs["model"] / "tt")


def test_response_in_db(runs):
    path = runs["model"] / "tt" / "response_trimmed.txt"

    def to_db(lines):
        rows = [line.split() for line in lines[1:]]
        return [lines[0], *(f"{row[0]} {20 * math.log10(float(row[1])):.6e}" for row in rows)]
    rewrite(path, to_db)
    with pytest.raises(plots.PlotError, match="wrong unit"):
        plots.read_response(runs["model"] / "tt")


def test_response_short_sweep(runs):
    path = runs["model"] / "tt" / "response_trimmed.txt"
    rewrite(path, lambda lines: lines[:250])
    with pytest.raises(plots.PlotError, match="needs"):
        plots.read_response(runs["model"] / "tt")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_noise_reads_density_in_volts(runs):
    frequency, density, printed = plots.read_noise(runs["noise"] / "tt")
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e6 * 10 ** (65 / 50))
    assert 1e-9 < density.min() < density.max() < 1e-7
    assert printed == pytest.approx(1e6 * plots._rms(density, frequency), rel=1e-6)


def test_noise_in_nanovolts(runs):
    scale_column(runs["noise"] / "tt" / "noise_density.txt", 1, 1e9)
    with pytest.raises(plots.PlotError, match="wrong unit"):
        plots.read_noise(runs["noise"] / "tt")


@pytest.mark.parametrize("factor", [2.0, 0.5, math.sqrt(2)])
def test_noise_off_by_a_factor(runs, factor):
    scale_column(runs["noise"] / "tt" / "noise_density.txt", 1, factor)
    with pytest.raises(plots.PlotError, match="integrates"):
        plots.read_noise(runs["noise"] / "tt")


def test_noise_swapped_columns(runs):
    swap_columns(runs["noise"] / "tt" / "noise_density.txt", 0, 1)
    with pytest.raises(plots.PlotError, match="swapped"):
        plots.read_noise(runs["noise"] / "tt")


def test_noise_without_printed_figure(runs):
    (runs["noise"] / "tt" / "noise.log").write_text("trim_code = 3\n")
    with pytest.raises(plots.PlotError, match="vn_in_uvrms"):
        plots.read_noise(runs["noise"] / "tt")


@pytest.mark.parametrize("name", ["noise_density.txt", "noise.log"])
def test_noise_missing_file(runs, name):
    (runs["noise"] / "ss_hot" / name).unlink()
    with pytest.raises((TableError, plots.PlotError), match=name):
        plots.read_noise(runs["noise"] / "ss_hot")


def test_noise_garbled(runs):
    rewrite(runs["noise"] / "tt" / "noise_density.txt", lambda lines: lines[:30] + [lines[30][:12]])
    with pytest.raises(TableError):
        plots.read_noise(runs["noise"] / "tt")


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------
def test_wake_reads_release(runs):
    time, output, pd = plots.read_wake(runs["wake"])
    assert pd[0] == pytest.approx(3.3)
    assert pd[-1] == pytest.approx(0, abs=1e-9)
    assert time[-1] == pytest.approx(3.02e-6)
    assert abs(output).max() == pytest.approx(0.06, rel=0.01)


def test_wake_swapped_columns(runs):
    swap_columns(runs["wake"] / "wake_wave.txt", 1, 2)
    with pytest.raises(plots.PlotError, match="swapped"):
        plots.read_wake(runs["wake"])


def test_wake_time_in_microseconds(runs):
    scale_column(runs["wake"] / "wake_wave.txt", 0, 1e6)
    with pytest.raises(plots.PlotError, match="seconds"):
        plots.read_wake(runs["wake"])


def test_wake_without_pd_column(runs):
    rewrite(runs["wake"] / "wake_wave.txt",
            lambda lines: [" ".join(line.split()[:2]) for line in lines])
    with pytest.raises(TableError, match="pd_pin"):
        plots.read_wake(runs["wake"])


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
def test_two_tone_lines_in_dbv_of_the_peak(runs):
    parameters = model.load(runs["model"] / "tt" / "model_trimmed.json")
    frequency, level = plots.two_tone_lines(parameters)
    assert list(frequency / 1e6) == pytest.approx([3.5, 4.5, 5.5, 6.5, 13.5, 14.5, 15.5, 16.5])

    board = model.die(parameters)
    for tone in (4.5e6, 5.5e6):
        expected = 20 * math.log10(0.075 * abs(model.transfer_function(board, [tone])[0]))
        assert level[list(frequency).index(tone)] == pytest.approx(expected, abs=0.01)
    found = model.two_tone(board, 4.5e6, 5.5e6, 0.075)
    assert level[0] - level[1] == pytest.approx(found["im3_low_dbc"], abs=1e-6)


def test_two_tone_drops_empty_lines(runs):
    parameters = json.loads((runs["model"] / "tt" / "model_trimmed.json").read_text())
    parameters["gm_cell"]["cubic_per_v2"] = 0
    parameters["follower"]["cubic_per_v2"] = 0
    frequency, level = plots.two_tone_lines(model.check(parameters))
    assert list(frequency) == [4.5e6, 5.5e6]
    assert np.all(np.isfinite(level))


def test_transistor_spectrum_in_dbv_of_the_peak(runs):
    frequency, level = plots.transistor_spectrum(runs["two_tone"])
    assert frequency[1] - frequency[0] == pytest.approx(0.25e6)
    at = dict(zip(np.round(frequency / 1e3), level))
    assert at[4500] == pytest.approx(20 * math.log10(0.0375), abs=0.01)
    assert at[5500] == pytest.approx(20 * math.log10(0.0375), abs=0.01)
    assert at[3500] == pytest.approx(20 * math.log10(3.75e-6), abs=0.05)
    assert at[6500] < at[3500] - 40
    assert frequency[-1] == pytest.approx(20e6)


def test_transistor_spectrum_short_record(runs):
    rewrite(runs["two_tone"] / "two_tone_wave.txt", lambda lines: lines[:6001])
    with pytest.raises(plots.PlotError, match="window"):
        plots.transistor_spectrum(runs["two_tone"])


def test_transistor_spectrum_in_millivolts(runs):
    scale_column(runs["two_tone"] / "two_tone_wave.txt", 1, 1e3)
    with pytest.raises(plots.PlotError, match="wrong unit"):
        plots.transistor_spectrum(runs["two_tone"])


def test_transistor_spectrum_swapped_columns(runs):
    swap_columns(runs["two_tone"] / "two_tone_wave.txt", 0, 1)
    with pytest.raises(plots.PlotError):
        plots.transistor_spectrum(runs["two_tone"])


def test_transistor_spectrum_missing_file(runs):
    (runs["two_tone"] / "two_tone_wave.txt").unlink()
    with pytest.raises(TableError):
        plots.transistor_spectrum(runs["two_tone"])
