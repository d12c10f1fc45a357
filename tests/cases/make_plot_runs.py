#!/usr/bin/env python3
# ============================================================================
# make_plot_runs.py    writes small run folders for the plot tests
# ============================================================================
# The model runs hold the ideal ladder of ideal_ladder.json with gm_cell
# noise and cubic terms added, at a different code per corner, and its
# response as the model bench writes it. The noise runs hold the model's
# spectrum in V/rtHz on the bench's grid with a noise.log that prints its
# integral. The wake run is a 5 MHz, 60 mV tone that rises after PD falls
# at 20 ns. The two-tone run holds 4.5 and 5.5 MHz at 37.5 mV peak each with
# a 3.5 MHz product 80 dB below them, 6 us on the bench's 0.5 ns grid. The
# tests write them into their own temporary folder, so none is committed.

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bilateral_ladder import model  # noqa: E402

CASES = Path(__file__).resolve().parent
CORNERS = {"tt": 3, "ss_hot": 0, "ss_cold": 1, "ff_cold": 6, "ff_hot": 7}
NOISE_CORNERS = ("tt", "ss_hot")


def parameters(code):
    chosen = json.loads((CASES / "ideal_ladder.json").read_text())
    chosen["code"] = code
    chosen["gm_cell"]["cubic_per_v2"] = -0.05
    chosen["gm_cell"]["noise_a_rthz"] = 2e-12
    chosen["follower"]["cubic_per_v2"] = -0.02
    chosen["follower"]["noise_v_rthz"] = 5e-9
    return chosen


def table(path, names, columns):
    header = " " + "".join(f"{name:<18}" for name in names)
    rows = [" " + "".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_runs(folder):
    folder = Path(folder)
    places = {"model": folder / "model", "noise": folder / "noise", "wake": folder / "wake" / "tt",
              "two_tone": folder / "two_tone" / "tt_tone_peak_0.0375"}

    # model runs
    frequency = np.logspace(5, 8, 301)
    for corner, code in CORNERS.items():
        place = places["model"] / corner
        place.mkdir(parents=True)
        chosen = parameters(code)
        model.save(chosen, place / "model_trimmed.json")
        gain = np.abs(model.transfer_function(model.die(chosen), frequency))
        table(place / "response_trimmed.txt", ("frequency", "gain"), (frequency, gain))

    # noise runs, on the grid of dec 50 from 1 to 20 MHz
    frequency = 1e6 * 10 ** (np.arange(66) / 50)
    for corner in NOISE_CORNERS:
        place = places["noise"] / corner
        place.mkdir(parents=True)
        board = model.die(parameters(CORNERS[corner]))
        modelled = model.noise(board)
        density = np.interp(frequency, modelled["frequency"], modelled["input_density"])
        table(place / "noise_density.txt", ("frequency", "inoise_spectrum"), (frequency, density))
        power = density ** 2
        uvrms = 1e6 * np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)
        (place / "noise.log").write_text(f"trim_code = {CORNERS[corner]}\nvn_in_uvrms = {uvrms:.10e}\n")

    # wake run
    places["wake"].mkdir(parents=True)
    time = np.arange(1511) * 2e-9
    pd = np.interp(time, [0, 20e-9, 25e-9, 1], [3.3, 3.3, 0, 0])
    output = 0.06 * np.sin(2 * np.pi * 5e6 * time) * np.clip((time - 25e-9) / 100e-9, 0, 1)
    table(places["wake"] / "wake_wave.txt", ("time", "wake_out", "pd_pin"), (time, output, pd))

    # two-tone run
    places["two_tone"].mkdir(parents=True)
    time = np.arange(12001) * 0.5e-9
    output = sum(peak * np.sin(2 * np.pi * frequency * time + phase)
                 for frequency, peak, phase in ((4.5e6, 0.0375, 0.3), (5.5e6, 0.0375, 1.2), (3.5e6, 3.75e-6, 0.5)))
    table(places["two_tone"] / "two_tone_wave.txt", ("time", "out_diff"), (time, 0.02 + output))
    return places


if __name__ == "__main__":
    write_runs(sys.argv[1] if len(sys.argv) > 1 else Path.cwd())
