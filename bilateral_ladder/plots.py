# ============================================================================
# plots.py    datasheet plots from the model and bench runs
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from .distortion import DistortionError, harmonic_amplitudes
from .tables import TableError, read_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ss_hot")
SOFTWARE = "bilateral_ladder.plots (make plots)"

# 800 x 500 px
FIGURE_IN = (8.0, 5.0)
DPI = 100

RESPONSE_BAND_HZ = (1e6, 100e6)
NOISE_BAND_HZ = (1e6, 20e6)
TWO_TONE_HZ = (4.5e6, 5.5e6)
TWO_TONE_PEAK = 0.075
# the two_tone bench's record: its last two periods of 0.5 MHz, up to 20 MHz
TWO_TONE_WINDOW_S = 4e-6
TWO_TONE_SHOWN_HZ = 20e6

# plausible ranges, to catch a table in the wrong unit
GAIN_RANGE = (1e-7, 10.0)
DENSITY_RANGE_V = (1e-10, 1e-6)
WAKE_STOP_S = (1e-7, 1e-3)
SUPPLY_MAX_V = 4.0
# The printed vn_in_uvrms divides by the 1 MHz gain and the spectrum by the
# gain at each frequency, so the two differ by the passband ripple.
NOISE_INTEGRAL_TOLERANCE = 0.05
COVER_MARGIN = 1.05

PRINTED = re.compile(r"^\s*vn_in_uvrms\s*=\s*(\S+)\s*$", re.M)


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def _rising(path, name, values):
    if np.any(np.diff(values) <= 0):
        raise PlotError(f"{path}: {name} does not rise strictly (columns swapped?)")


def _covers(path, name, values, band, unit):
    # a sweep by decades may stop one step short of its end
    start, stop = band
    if values[0] > start * COVER_MARGIN or values[-1] < stop / COVER_MARGIN:
        raise PlotError(f"{path}: {name} runs from {values[0]:g} to {values[-1]:g} {unit}, "
                        f"the plot needs {start:g} to {stop:g} {unit}")


def _within(path, name, values, limits, unit):
    low, high = limits
    if np.any(values < low) or np.any(values > high):
        raise PlotError(f"{path}: {name} spans {values.min():g} to {values.max():g} {unit}, "
                        f"outside {low:g} to {high:g} {unit} (wrong unit?)")


def read_response(folder):
    """Frequency, linear gain and the parameters of one corner's model run."""
    folder = Path(folder)
    path = folder / "response_trimmed.txt"
    table = read_table(path, ["frequency", "gain"])
    _rising(path, "frequency", table["frequency"])
    _covers(path, "frequency", table["frequency"], RESPONSE_BAND_HZ, "Hz")
    _within(path, "gain", table["gain"], GAIN_RANGE, "V/V")
    parameters = model.load(folder / "model_trimmed.json")
    return table["frequency"], table["gain"], parameters


def _rms(density, frequency):
    return math.sqrt(model.integral(density ** 2, frequency))


def read_noise(folder):
    """Frequency and input-referred density in V/rtHz of one noise run, and its printed uVrms."""
    folder = Path(folder)
    path = folder / "noise_density.txt"
    table = read_table(path, ["frequency", "inoise_spectrum"])
    frequency, density = table["frequency"], table["inoise_spectrum"]
    _rising(path, "frequency", frequency)
    _covers(path, "frequency", frequency, NOISE_BAND_HZ, "Hz")
    _within(path, "inoise_spectrum", density, DENSITY_RANGE_V, "V/rtHz")

    log = folder / "noise.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    printed = PRINTED.findall(log.read_text(errors="replace"))
    try:
        printed_uvrms = float(printed[-1])
    except (IndexError, ValueError):
        raise PlotError(f"{log}: no vn_in_uvrms line with a number") from None

    integrated = 1e6 * _rms(density, frequency)
    if abs(integrated / printed_uvrms - 1) > NOISE_INTEGRAL_TOLERANCE:
        raise PlotError(f"{path}: the spectrum integrates to {integrated:.4g} uVrms, "
                        f"the run printed vn_in_uvrms = {printed_uvrms:.4g}")
    return frequency, density, printed_uvrms


def read_wake(folder):
    """Time, differential output and PD pin of the wake run."""
    path = Path(folder) / "wake_wave.txt"
    table = read_table(path, ["time", "wake_out", "pd_pin"], least_rows=100)
    time, output, pd = table["time"], table["wake_out"], table["pd_pin"]
    _rising(path, "time", time)
    if time[0] != 0 or not WAKE_STOP_S[0] <= time[-1] <= WAKE_STOP_S[1]:
        raise PlotError(f"{path}: time runs from {time[0]:g} to {time[-1]:g}, "
                        f"a transient from 0 to a few us in seconds is expected")
    _within(path, "pd_pin", pd, (-0.5, SUPPLY_MAX_V), "V")
    _within(path, "wake_out", output, (-SUPPLY_MAX_V, SUPPLY_MAX_V), "V")
    if not (pd[0] > 1.0 and pd[-1] < 0.5):
        raise PlotError(f"{path}: pd_pin goes from {pd[0]:g} to {pd[-1]:g} V, "
                        f"a release from high to low is expected (columns swapped?)")
    return time, output, pd


def two_tone_lines(parameters, tones_hz=TWO_TONE_HZ, peak_each=TWO_TONE_PEAK):
    """Frequency and dBV (peak) of every line of the model's two-tone output."""
    # The products of two_tone, taken from third_order because two_tone fails
    # on a zero product when it takes IM3 in dB.
    products = model.third_order(model.die(parameters), [(tone, peak_each) for tone in tones_hz])
    lines = sorted((frequency, abs(phasor)) for frequency, phasor in products.items() if abs(phasor) > 0)
    frequency = np.array([line[0] for line in lines])
    return frequency, 20 * np.log10([line[1] for line in lines])


def transistor_spectrum(run):
    """Frequency and dBV (peak) of the two_tone bench's record over its last window.

    Both tones are whole harmonics of the window, so a plain DFT of the last
    4 us holds each line in one bin without a taper; its bins are the
    window's harmonics.
    """
    path = Path(run) / "two_tone_wave.txt"
    table = read_table(path, ["time", "out_diff"], least_rows=100)
    time, signal = table["time"], table["out_diff"]
    _rising(path, "time", time)
    _within(path, "out_diff", signal, (-SUPPLY_MAX_V, SUPPLY_MAX_V), "V")
    base = 1 / TWO_TONE_WINDOW_S
    orders = range(1, round(TWO_TONE_SHOWN_HZ / base) + 1)
    try:
        amplitude = harmonic_amplitudes(time, signal, base, 1, harmonics=orders)
    except DistortionError as error:
        raise PlotError(f"{path}: the {TWO_TONE_WINDOW_S:g} s window does not fit the record: {error}") from None
    frequency = base * np.array(orders)
    return frequency, 20 * np.log10(np.maximum([amplitude[order] for order in orders], 1e-12))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def _figure(heights=(1,)):
    return plt.subplots(len(heights), 1, figsize=FIGURE_IN, dpi=DPI, sharex=True, layout="constrained",
                        gridspec_kw={"height_ratios": heights})


def _save(figure, target, title):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=DPI, metadata={"Title": title, "Software": SOFTWARE})
    plt.close(figure)
    return target


def plot_response(model_runs, target, corners=CORNERS):
    title = "Differential response at the searched trim code, extracted (model dashed)"
    figure, axes = _figure()
    for number, corner in enumerate(corners):
        frequency, gain, parameters = read_response(Path(model_runs) / corner)
        colour = f"C{number}"
        shown = (frequency >= RESPONSE_BAND_HZ[0]) & (frequency <= RESPONSE_BAND_HZ[1])
        axes.semilogx(frequency[shown] / 1e6, 20 * np.log10(gain[shown]), color=colour,
                      label=f"{corner}, code {parameters['code']}")
        modelled = np.abs(model.transfer_function(model.die(parameters), frequency[shown]))
        axes.semilogx(frequency[shown] / 1e6, 20 * np.log10(modelled), color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlim(RESPONSE_BAND_HZ[0] / 1e6, RESPONSE_BAND_HZ[1] / 1e6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain, OUTP - OUTN over source (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    return _save(figure, target, title)


def plot_noise(noise_runs, model_runs, target, corners=NOISE_CORNERS):
    title = "Input-referred noise density, extracted (model dashed)"
    figure, axes = _figure()
    for number, corner in enumerate(corners):
        frequency, density, printed = read_noise(Path(noise_runs) / corner)
        colour = f"C{number}"
        axes.plot(frequency / 1e6, density * 1e9, color=colour, label=f"{corner}, {printed:.1f} uVrms")

        # The model refers its density to the 1 MHz gain, the bench to the
        # gain at each frequency, so the model's is rescaled to match.
        board = model.die(model.load(Path(model_runs) / corner / "model_trimmed.json"))
        modelled = model.noise(board, *NOISE_BAND_HZ)
        gain = np.abs(model.transfer_function(board, np.concatenate([[1e6], modelled["frequency"]])))
        axes.plot(modelled["frequency"] / 1e6, modelled["input_density"] * gain[0] / gain[1:] * 1e9,
                  color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlim(NOISE_BAND_HZ[0] / 1e6, NOISE_BAND_HZ[1] / 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Input-referred density (nV/rtHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    return _save(figure, target, title)


def plot_wake(wake_run, target):
    title = "Wake from power-down with the 5 MHz tone at tt, extracted"
    time, output, pd = read_wake(wake_run)
    figure, (upper, lower) = _figure(heights=(3, 1))
    upper.plot(time * 1e6, output * 1e3, color="C0", linewidth=0.8)
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, pd, color="C3")
    lower.set_ylabel("PD (V)")
    lower.set_xlabel("Time (us)")
    lower.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    lower.grid(True, alpha=0.3)
    return _save(figure, target, title)


def plot_two_tone(model_run, two_tone_run, target):
    title = (f"Two tones at tt, {TWO_TONE_HZ[0] / 1e6:g} and {TWO_TONE_HZ[1] / 1e6:g} MHz, "
             f"{2000 * TWO_TONE_PEAK:g} mVpp each: extracted (line), model (dots)")
    frequency, level = two_tone_lines(model.load(Path(model_run) / "model_trimmed.json"))
    bins, spectrum = transistor_spectrum(two_tone_run)
    floor = 10 * math.floor(min(level.min(), np.percentile(spectrum, 5)) / 10) - 10
    figure, axes = _figure()
    axes.plot(bins / 1e6, spectrum, color="C0", linewidth=0.8, label="transistors, extracted fl_ind")
    shown = frequency <= TWO_TONE_SHOWN_HZ
    axes.plot(frequency[shown] / 1e6, level[shown], "o", color="C3", markersize=5, fillstyle="none",
              label="model")
    for at, value in zip(frequency[shown], level[shown]):
        axes.annotate(f"{at / 1e6:g}", (at / 1e6, value), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=8)
    axes.set_ylim(floor, max(level.max(), spectrum.max()) + 10)
    axes.set_xlim(0, TWO_TONE_SHOWN_HZ / 1e6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBV, peak)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    return _save(figure, target, title)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bilateral_ladder.plots")
    parser.add_argument("--model", type=Path, required=True, help="model bench runs, one folder per corner")
    parser.add_argument("--noise", type=Path, required=True, help="noise bench runs, one folder per corner")
    parser.add_argument("--wake", type=Path, required=True, help="wake bench run at tt")
    parser.add_argument("--two-tone", type=Path, required=True, help="two_tone bench run at tt, 300 mVpp")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        written = [
            plot_response(arguments.model, arguments.out / "response_corners.png"),
            plot_noise(arguments.noise, arguments.model, arguments.out / "noise_density.png"),
            plot_wake(arguments.wake, arguments.out / "wake_transient.png"),
            plot_two_tone(arguments.model / "tt", arguments.two_tone, arguments.out / "two_tone_spectrum.png"),
        ]
    except (PlotError, TableError, model.ParameterError) as error:
        sys.exit(f"plots: {error}")
    for path in written:
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
