# ============================================================================
# spectra.py    two-tone spectra and HD3 against level
# ============================================================================
# Levels are dBV rms of OUTP - OUTN. Tone peaks are differential volts at
# the 100 ohm source, as in the model; the hd3 bench's tone_peak is the
# peak of one side, so the model runs at twice that value.

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import model, modelbench

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
PARAMETER_FILE = "model_trimmed.json"

# two equal tones, 300 mVpp differential together
FIRST_HZ = 4.5e6
SECOND_HZ = 5.5e6
PEAK_EACH = 0.075

# single tone of the hd3 bench
TONE_HZ = 5e6
PEAK = 0.15

# hd3 bench levels (tone_peak, one side): 300, 600 and 1200 mVpp differential
SIDE_PEAKS = (0.075, 0.15, 0.3)

# two_tone bench levels (tone_peak, one tone on one side): 300 and 600 mVpp
# differential, both tones together
TONE_SIDE_PEAKS = (0.0375, 0.075)
TWO_TONE_FIGURES = ("im3_low_dbc", "im3_high_dbc", "hd3_first_dbc", "hd3_second_dbc")
HD3_ROW = "hd3"
LEVEL_PARAMETER = "tone_peak"


class SpectraError(ValueError):
    pass


def dbv(phasor):
    return 20 * math.log10(max(abs(phasor) / math.sqrt(2), 1e-30))


def millivolts_pp(peak):
    """Differential mVpp of a differential peak."""
    return 2000 * peak


# ----------------------------------------------------------------------------
# Model spectra
# ----------------------------------------------------------------------------
def corner_spectra(parameters):
    """Two-tone figures, the single-tone HD3 and every line of the two-tone spectrum."""
    board = model.die(parameters)
    tones = model.two_tone(board, FIRST_HZ, SECOND_HZ, PEAK_EACH)
    lines = sorted((float(frequency), dbv(phasor)) for frequency, phasor in tones["products"].items())
    level = dict(lines)
    return {
        "code": parameters["code"],
        "first_dbv": level[round(FIRST_HZ, 3)],
        "second_dbv": level[round(SECOND_HZ, 3)],
        "im3_low_dbc": tones["im3_low_dbc"],
        "im3_high_dbc": tones["im3_high_dbc"],
        "hd3_first_dbc": tones["hd3_first_dbc"],
        "hd3_second_dbc": tones["hd3_second_dbc"],
        "hd3_dbc": model.hd3_dbc(board, TONE_HZ, PEAK),
        "lines": lines,
    }


def model_levels(parameters):
    """Model HD3 at the hd3 bench's levels, keyed by tone_peak."""
    board = model.die(parameters)
    return {side: model.hd3_dbc(board, TONE_HZ, 2 * side) for side in SIDE_PEAKS}


def load_corners(folder):
    return {corner: model.load(Path(folder) / corner / PARAMETER_FILE) for corner in CORNERS}


def write_lines(path, lines):
    rows = ["frequency_hz level_dbv"] + [f"{frequency:.6e} {level:.3f}" for frequency, level in lines]
    Path(path).write_text("\n".join(rows) + "\n")


def format_spectra(results):
    lines = [
        f"Model two-tone spectra, {FIRST_HZ / 1e6:g} and {SECOND_HZ / 1e6:g} MHz, "
        f"{millivolts_pp(PEAK_EACH):.0f} mVpp each ({millivolts_pp(2 * PEAK_EACH):.0f} mVpp together)",
        "Tones in dBV rms of OUTP - OUTN. IM3 at 2f1-f2 and 2f2-f1 in dBc of f1 and f2, HD3 in dBc of its tone.",
        f"HD3 5 is the single tone at {TONE_HZ / 1e6:g} MHz and {millivolts_pp(PEAK):.0f} mVpp.",
        "",
        f"{'corner':<8} {'code':>4} {'4.5 MHz':>8} {'5.5 MHz':>8} {'IM3 3.5':>8} {'IM3 6.5':>8} "
        f"{'HD3 13.5':>9} {'HD3 16.5':>9} {'HD3 5':>8}",
    ]
    for corner, result in results.items():
        lines.append(
            f"{corner:<8} {result['code']:>4d} {result['first_dbv']:8.2f} {result['second_dbv']:8.2f} "
            f"{result['im3_low_dbc']:8.2f} {result['im3_high_dbc']:8.2f} "
            f"{result['hd3_first_dbc']:9.2f} {result['hd3_second_dbc']:9.2f} {result['hd3_dbc']:8.2f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# hd3 bench against level
# ----------------------------------------------------------------------------
def read_levels(path):
    """HD3 of the hd3 bench's runs from signoff's values.csv, keyed by corner and tone_peak."""
    path = Path(path)
    if not path.is_file():
        raise SpectraError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SpectraError(f"{path}: needs the columns row, where and value")

    found = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != HD3_ROW:
            continue
        corner, *settings = row["where"].split()
        settings = dict(setting.partition("=")[::2] for setting in settings)
        try:
            side = float(settings[LEVEL_PARAMETER])
            value = float(row["value"])
        except (KeyError, ValueError):
            raise SpectraError(f"{path}:{number}: no {LEVEL_PARAMETER} or value in {row['where']!r}, "
                               f"{row['value']!r}") from None
        if not math.isfinite(value):
            raise SpectraError(f"{path}:{number}: {value} is not a level")
        found.setdefault(corner, {})[side] = value

    missing = [f"{corner} {LEVEL_PARAMETER}={side:g}" for corner in CORNERS for side in SIDE_PEAKS
               if side not in found.get(corner, {})]
    if missing:
        raise SpectraError(f"{path}: no hd3 figure at {', '.join(missing)}")
    return {corner: {side: found[corner][side] for side in SIDE_PEAKS} for corner in CORNERS}


def format_levels(bench, modelled):
    lines = [
        f"HD3 at {TONE_HZ / 1e6:g} MHz against level, dBc",
        "Extracted: hd3 bench, transistors with the extracted fl_ind. Model: model_trimmed.json of the model bench.",
        "Rise is the step from the level above, 12 dB for a pure third-order term.",
        "",
        f"{'corner':<8} {'mVpp':>5} {'extracted':>11} {'rise':>6} {'model':>8} {'rise':>6}",
    ]
    for corner in CORNERS:
        previous = None
        for side in SIDE_PEAKS:
            pair = (bench[corner][side], modelled[corner][side])
            rise = ["", ""] if previous is None else [f"{now - before:+.2f}" for now, before in zip(pair, previous)]
            lines.append(f"{corner:<8} {millivolts_pp(2 * side):5.0f} {pair[0]:11.2f} {rise[0]:>6} "
                         f"{pair[1]:8.2f} {rise[1]:>6}".rstrip())
            previous = pair
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# two_tone bench against the model
# ----------------------------------------------------------------------------
def read_two_tone(folder):
    """Figures of the two_tone bench's runs, keyed by corner and tone_peak.

    folder is signoff sim's output folder; each run's post.log holds the
    figures that twotonepost printed.
    """
    spec = Path(folder) / "spec" / "two_tone"
    if not spec.is_dir():
        raise SpectraError(f"{spec}: no such folder")
    found = {}
    for run in spec.iterdir():
        match = re.fullmatch(rf"(\w+?)_{LEVEL_PARAMETER}_([0-9.eE+-]+)", run.name)
        if not match or match[1] not in CORNERS:
            continue
        log = run / "post.log"
        # figures_of keeps only finite numbers, so a garbled figure is missing
        figures = modelbench.figures_of(log.read_text(errors="replace") if log.is_file() else "")
        if not all(name in figures for name in TWO_TONE_FIGURES):
            raise SpectraError(f"{log}: needs {', '.join(TWO_TONE_FIGURES)} as finite numbers")
        found.setdefault(match[1], {})[float(match[2])] = {name: figures[name] for name in TWO_TONE_FIGURES}

    missing = [f"{corner} {LEVEL_PARAMETER}={side:g}" for corner in CORNERS for side in TONE_SIDE_PEAKS
               if side not in found.get(corner, {})]
    if missing:
        raise SpectraError(f"{spec}: no two-tone figures at {', '.join(missing)}")
    return {corner: {side: found[corner][side] for side in TONE_SIDE_PEAKS} for corner in CORNERS}


def model_two_tone(parameters):
    """Model IM3 and HD3 at the two_tone bench's levels, keyed by tone_peak."""
    board = model.die(parameters)
    levels = {}
    for side in TONE_SIDE_PEAKS:
        tones = model.two_tone(board, FIRST_HZ, SECOND_HZ, 2 * side)
        levels[side] = {name: tones[name] for name in TWO_TONE_FIGURES}
    return levels


def format_two_tone(bench, modelled):
    lines = [
        f"Two tones at {FIRST_HZ / 1e6:g} and {SECOND_HZ / 1e6:g} MHz against level, dBc of the tone",
        "Extracted: two_tone bench, transistors with the extracted fl_ind. Model: model_trimmed.json.",
        "mVpp is both tones together, differential. Rise is the IM3 step from the level above (12 dB expected).",
        "",
        f"{'corner':<8} {'mVpp':>5} {'IM3 3.5':>8} {'IM3 6.5':>8} {'HD3 13.5':>9} {'HD3 16.5':>9}"
        f" {'rise':>6} {'model 3.5':>10} {'model 6.5':>10} {'rise':>6}",
    ]
    for corner in CORNERS:
        previous = None
        for side in TONE_SIDE_PEAKS:
            ours, theirs = bench[corner][side], modelled[corner][side]
            worst = (max(ours["im3_low_dbc"], ours["im3_high_dbc"]),
                     max(theirs["im3_low_dbc"], theirs["im3_high_dbc"]))
            rise = ["", ""] if previous is None else [f"{now - before:+.2f}" for now, before in zip(worst, previous)]
            lines.append(
                f"{corner:<8} {millivolts_pp(4 * side):5.0f} {ours['im3_low_dbc']:8.2f} {ours['im3_high_dbc']:8.2f} "
                f"{ours['hd3_first_dbc']:9.2f} {ours['hd3_second_dbc']:9.2f} {rise[0]:>6} "
                f"{theirs['im3_low_dbc']:10.2f} {theirs['im3_high_dbc']:10.2f} {rise[1]:>6}".rstrip())
            previous = worst
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model two-tone spectra at every corner, and HD3 against level.")
    parser.add_argument("runs", type=Path, help="model bench's folder that holds CORNER/model_trimmed.json")
    parser.add_argument("out", type=Path, help="folder for spectra.txt and two_tone_CORNER.txt")
    parser.add_argument("--levels", type=Path,
                        help="signoff's values.csv of the hd3 bench swept over tone_peak")
    parser.add_argument("--two-tone", type=Path,
                        help="signoff sim output folder of the two_tone bench swept over tone_peak")
    arguments = parser.parse_args(argv)

    try:
        parameters = load_corners(arguments.runs)
        bench = read_levels(arguments.levels) if arguments.levels else None
        two_tone = read_two_tone(arguments.two_tone) if arguments.two_tone else None
    except (model.ParameterError, SpectraError) as error:
        sys.exit(f"spectra: {error}")

    arguments.out.mkdir(parents=True, exist_ok=True)
    results = {corner: corner_spectra(parameters[corner]) for corner in CORNERS}
    for corner, result in results.items():
        write_lines(arguments.out / f"two_tone_{corner}.txt", result["lines"])
    table = format_spectra(results)

    if bench is not None:
        modelled = {corner: model_levels(parameters[corner]) for corner in CORNERS}
        table += "\n" + format_levels(bench, modelled)
    if two_tone is not None:
        modelled = {corner: model_two_tone(parameters[corner]) for corner in CORNERS}
        table += "\n" + format_two_tone(two_tone, modelled)
    (arguments.out / "spectra.txt").write_text(table)
    sys.stdout.write(table)


if __name__ == "__main__":
    main()
