# ============================================================================
# modelbench.py    model of the ladder against the transistors
# ============================================================================
# Run by the sign-off tool as the model bench, from the project root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set. The
# block benches run at the corner, their figures become the model's
# parameters, and the whole filter runs the trim search and its AC at the
# chosen code and at code 7. The model's -3 dB frequency at both codes is
# compared with the transistors'.

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, response
from .fixture import BENCHES, BenchError, ac_sweep, run_deck, trimmed_ac
from .tables import TableError, read_table

BLOCKS = ("gm_cell", "trim_cap", "sf_buf", "ladder_loads")
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
CODE = re.compile(r"^trim_code = (\S+)$", re.M)
FULL_CODE = 7

# tone peaks of the block benches' HD3 runs
GM_TONE_PEAK = 0.075
FOLLOWER_TONE_PEAK = 0.04
# Q of the trim units is measured at this frequency
UNIT_Q_HZ = 18e6
# the fixture's source resistor per side
SOURCE_OHM = 50.0

# records for the datasheet
HD3_HZ, HD3_PEAK = 5e6, 0.15
TWO_TONE_HZ, TWO_TONE_PEAK = (4.5e6, 5.5e6), 0.075


class ModelBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
def figures_of(text):
    """Every 'name = number' line of an ngspice output; the last one counts."""
    values = {}
    for name, word in FIGURE.findall(text):
        try:
            value = float(word)
        except ValueError:
            continue
        if math.isfinite(value):
            values[name] = value
    return values


def block_deck(name, header, netlist):
    """The block bench with the sign-off netlist and header in place of its own cells."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*circuits/", line, re.I)]
    return "\n".join([lines[0], f'.include "{netlist}"', f'.include "{header}"', *kept]) + "\n"


def run_blocks(folder, header, netlist):
    results = {}
    for name in BLOCKS:
        place = folder / name
        place.mkdir(exist_ok=True)
        results[name] = figures_of(run_deck(place, name, block_deck(name, header, netlist)))
    results["gm_sweep"] = read_gm_sweep(folder / "gm_cell")
    return results


def read_gm_sweep(run):
    """The gm_cell bench's Gm against frequency, from its run folder."""
    return read_table(Path(run) / "gm_sweep.txt", ["frequency", "gm_re", "gm_im"], least_rows=8)


# ----------------------------------------------------------------------------
# Wiring from the netlists
# ----------------------------------------------------------------------------
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ModelBenchError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def capacitors(text, subckt):
    """(node, node, farad) of every capacitor element in one subcircuit."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4:
            found.append((words[1], words[2], spice_number(words[3])))
    return found


def node_wiring(caps, nodes):
    """Capacitance from each node to everything else, and between each pair of them."""
    to_other = dict.fromkeys(nodes, 0.0)
    between = {}
    for first, second, value in caps:
        if first in nodes and second in nodes:
            between[frozenset((first, second))] = between.get(frozenset((first, second)), 0.0) + value
        for node, other in ((first, second), (second, first)):
            if node in nodes and other not in nodes:
                to_other[node] += value
    return to_other, between


def wiring(netlist_text, lpf_top_text):
    """Wire capacitance at N1, N2 and pair C: the drawn fl_ind's and lpf_top's estimates."""
    to_other, between = node_wiring(capacitors(netlist_text, "fl_ind"), ("a", "b", "cp", "cn"))
    estimates, _ = node_wiring(capacitors(lpf_top_text, "lpf_top"), ("n1p", "n2p"))
    pair = lambda first, second: between.get(frozenset((first, second)), 0.0)
    return {
        "n1_f": estimates["n1p"] + to_other["a"] + pair("a", "cp") + pair("a", "cn"),
        "n2_f": estimates["n2p"] + to_other["b"] + pair("b", "cp") + pair("b", "cn"),
        "pair_c_f": (to_other["cp"] + to_other["cn"]) / 2 + pair("cp", "cn") * 2,
        "n1_n2_f": pair("a", "b"),
    }


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def _need(figures, bench, name):
    if name not in figures[bench]:
        raise ModelBenchError(f"the {bench} bench printed no {name}")
    return figures[bench][name]


def lead_and_lag(frequency, gm_re, gm_im):
    """Time constants tz, tp of G(s) = G0 (1 + s tz)/(1 + s tp), least squares."""
    gm = np.asarray(gm_re) + 1j * np.asarray(gm_im)
    gm = gm / abs(gm[0])
    s = 2j * np.pi * np.asarray(frequency)

    # G0 + s G0 tz - s G tp = G, with G0 real
    columns = np.stack([np.ones_like(s), s, -gm * s], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([gm.real, gm.imag])
    (low, lead, pole), *_ = np.linalg.lstsq(rows, target, rcond=None)
    return float(lead / low), float(pole)


def parameters(figures, wires, code, temp_c):
    """The model's parameter set from the block benches' figures at one corner."""
    def get(bench, name):
        return _need(figures, bench, name)

    sweep = figures["gm_sweep"]
    zero, pole = lead_and_lag(sweep["frequency"], sweep["gm_re"], sweep["gm_im"])
    unit_tau = lambda kind, bit: 1 / (2 * np.pi * UNIT_Q_HZ * get("trim_cap", f"q_{kind}_bit{bit}"))
    codes = range(8)
    banks = {
        name: {"c_f": [get("trim_cap", f"{name}_code{code_}_pf") * 1e-12 for code_ in codes],
               "tau_s": [unit_tau("ground", bit) for bit in range(3)]}
        for name in ("c1", "c3", "cl")
    }
    banks["c2"] = {
        "c_f": [get("trim_cap", f"c_float_code{code_}_pf") * 1e-12 for code_ in codes],
        "tau_s": [unit_tau("float", bit) for bit in range(3)],
        "shunt_top_f": [get("trim_cap", f"c_float_shunt_code{code_}_ff") * 1e-15 for code_ in codes],
        "shunt_bottom_f": [get("trim_cap", f"c_float_n2_code{code_}_ff") * 1e-15 for code_ in codes],
    }
    nodes = dict(wires)
    nodes["pair_c_f"] += get("ladder_loads", "cmfb_cin_ff") * 1e-15
    return model.check({
        "code": code,
        "temp_c": temp_c,
        "gm_cell": {
            "gm_s": get("gm_cell", "gm_us") * 1e-6,
            "zero_s": zero,
            "pole_s": pole,
            "gout_s": 1 / (get("gm_cell", "rout_kohm") * 1e3),
            "cin_f": get("gm_cell", "cin_ff") * 1e-15,
            "cout_f": get("gm_cell", "cout_ff") * 1e-15,
            "cubic_per_v2": model.cubic_coefficient(get("gm_cell", "hd3_dbc"), GM_TONE_PEAK,
                                                    get("gm_cell", "cubic_sign")),
            "noise_a_rthz": get("gm_cell", "out_noise_pa") * 1e-12,
            "noise_differential_a_rthz": get("gm_cell", "gm_us") * 1e-6 * get("gm_cell", "in_noise_nv") * 1e-9,
        },
        "follower": {
            "gain": 10 ** (get("sf_buf", "gain_db") / 20),
            "pole_hz": get("sf_buf", "f3db_mhz") * 1e6,
            "cin_f": get("sf_buf", "cin_ff") * 1e-15,
            "cubic_per_v2": model.cubic_coefficient(get("sf_buf", "hd3_dbc"), FOLLOWER_TONE_PEAK,
                                                    get("sf_buf", "cubic_sign")),
            "noise_v_rthz": get("sf_buf", "noise_in_nv") * 1e-9,
        },
        "terminations": {
            "rsource_ohm": SOURCE_OHM,
            "rs_ohm": get("ladder_loads", "rs_ohm"),
            "rs_end_f": get("ladder_loads", "rs_end_ff") * 1e-15,
            "rl_ohm": get("ladder_loads", "rl_ohm"),
            "rl_end_f": get("ladder_loads", "rl_end_ff") * 1e-15,
        },
        "nodes": nodes,
        "banks": banks,
    })


# ----------------------------------------------------------------------------
# Whole filter
# ----------------------------------------------------------------------------
def filter_deck(header, netlist, folder):
    lines = trimmed_ac(folder, header, netlist, "model bench: lpf_top at the searched code and at code 7",
                       f"{folder}/response_trimmed.txt")
    return "\n".join([
        *lines,
        f"alterparam code={FULL_CODE}",
        "reset",
        *ac_sweep(f"{folder}/response_full.txt"),
        ".endc",
        ".end",
    ]) + "\n"


def transistor_response(folder, name):
    table = read_table(folder / f"response_{name}.txt", ["frequency", "gain"])
    return response.figures(table["frequency"], table["gain"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def compare(folder, header, netlist, temp_c):
    for name in ("response_trimmed.txt", "response_full.txt"):
        (folder / name).unlink(missing_ok=True)

    # the filter's runs take about as long as the blocks', so both go at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        filter_run = pool.submit(lambda: run_deck(folder, "filter", filter_deck(header, netlist, folder)))
        block_runs = pool.submit(run_blocks, folder, header, netlist)
        figures, filter_output = block_runs.result(), filter_run.result()
    wires = wiring(Path(netlist).read_text(), (CIRCUITS / "lpf_top.spice").read_text())

    code = CODE.search(filter_output)
    if not code:
        raise ModelBenchError(f"the trim search printed no code; see {folder / 'filter.log'}")
    code = int(float(code[1]))

    printed = {"trim_code": code}
    errors = []
    for name, at in (("trimmed", code), ("full", FULL_CODE)):
        chosen = parameters(figures, wires, at, temp_c)
        model.save(chosen, folder / f"model_{name}.json")
        board = model.die(chosen)
        transistors, modelled = transistor_response(folder, name), model.figures(board)
        error = 100 * abs(modelled["f3db_mhz"] - transistors["f3db_mhz"]) / transistors["f3db_mhz"]
        errors.append(error)
        label, tag = ("", "trimmed") if name == "trimmed" else (f"_code{FULL_CODE}", f"code{FULL_CODE}")
        printed[f"f3db{label}_mhz"] = transistors["f3db_mhz"]
        printed[f"model_f3db{label}_mhz"] = modelled["f3db_mhz"]
        printed[f"f3db_{tag}_error_pct"] = error
        if name == "trimmed":
            printed.update({f"model_{key}": value for key, value in modelled.items() if key != "f3db_mhz"})
            noise = model.noise(board)
            printed["model_noise_uvrms"] = 1e6 * noise["input_rms"]
            for kind, rms in model.noise_shares(noise["share_rms"]).items():
                printed[f"model_noise_{kind}_uvrms"] = 1e6 * rms
            printed["model_hd3_dbc"] = model.hd3_dbc(board, HD3_HZ, HD3_PEAK)
            tones = model.two_tone(board, *TWO_TONE_HZ, TWO_TONE_PEAK)
            printed["model_im3_dbc"] = max(tones["im3_low_dbc"], tones["im3_high_dbc"])
            cell = board["instances"]["a_p"]
            residual = model.transconductance(cell, 2j * np.pi * UNIT_Q_HZ) / cell["gm_s"]
            printed["gm_phase_18mhz_deg"] = float(np.degrees(np.angle(residual)))
    printed["f3db_error_pct"] = max(errors)
    return printed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        printed = compare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_TEMP"]))
    except (BenchError, ModelBenchError, TableError, model.ParameterError) as error:
        sys.exit(str(error))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
