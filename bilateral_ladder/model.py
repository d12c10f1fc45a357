# ============================================================================
# model.py    nodal model of the doubly terminated gm-C ladder
# ============================================================================
# Both halves of the differential ladder are solved together, node by node:
#
#   Y(s) v = i
#
# The nodes are N1 and N2 of each half and the two nodes of each gyrator's
# pair C. A gm_cell is a transconductance G(s) = G0 (1 + s tz) / (1 + s tp),
# the local loop's lead zero and residual pole, with gout and cout at each
# output and cin at each input. A trim bank is its capacitance at the code,
# each switched-on unit in series with its switch (tau = Ron Cunit). The
# follower is a gain with one pole. Noise and third-order products come from
# the same matrix.

import itertools
import json
import math
from pathlib import Path

import numpy as np

from . import response

BOLTZMANN = 1.380649e-23
HALVES = ("p", "n")
NODES = ("n1p", "n1n", "n2p", "n2n", "cpp", "cnp", "cpn", "cnn")
INDEX = {name: number for number, name in enumerate(NODES)}
CELL_KEYS = ("gm_s", "zero_s", "pole_s", "gout_s", "cin_f", "cout_f", "cubic_per_v2", "noise_a_rthz",
             "noise_differential_a_rthz")
FOLLOWER_KEYS = ("gain", "pole_hz", "cin_f", "cubic_per_v2", "noise_v_rthz")
TERMINATION_KEYS = ("rsource_ohm", "rs_ohm", "rs_end_f", "rl_ohm", "rl_end_f")
NODE_KEYS = ("n1_f", "n2_f", "pair_c_f", "n1_n2_f")
BANKS = ("c1", "c2", "c3", "cl")


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a finite number ({value!r})")
    return float(value)


def _numbers(value, count, where):
    if not isinstance(value, list) or len(value) != count:
        raise ParameterError(f"{where}: needs a list of {count} numbers")
    return [_number(item, f"{where}[{number}]") for number, item in enumerate(value)]


def _group(parameters, name, keys):
    group = parameters.get(name)
    if not isinstance(group, dict):
        raise ParameterError(f"no group '{name}'")
    missing = [key for key in keys if key not in group]
    if missing:
        raise ParameterError(f"{name}: missing {', '.join(missing)}")
    return {key: _number(group[key], f"{name}.{key}") for key in keys}


def check(parameters):
    """A parameter set with every number present and finite, else ParameterError."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a table")
    code = parameters.get("code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise ParameterError(f"code: needs a whole number 0 to 7 ({code!r})")
    checked = {
        "code": code,
        "temp_c": _number(parameters.get("temp_c"), "temp_c"),
        "gm_cell": _group(parameters, "gm_cell", CELL_KEYS),
        "follower": _group(parameters, "follower", FOLLOWER_KEYS),
        "terminations": _group(parameters, "terminations", TERMINATION_KEYS),
        "nodes": _group(parameters, "nodes", NODE_KEYS),
        "banks": {},
    }
    banks = parameters.get("banks")
    if not isinstance(banks, dict):
        raise ParameterError("no group 'banks'")
    for name in BANKS:
        bank = banks.get(name)
        if not isinstance(bank, dict):
            raise ParameterError(f"banks: no bank '{name}'")
        entry = {"c_f": _numbers(bank.get("c_f"), 8, f"banks.{name}.c_f"),
                 "tau_s": _numbers(bank.get("tau_s"), 3, f"banks.{name}.tau_s")}
        if name == "c2":
            for key in ("shunt_top_f", "shunt_bottom_f"):
                entry[key] = _numbers(bank.get(key), 8, f"banks.c2.{key}")
        checked["banks"][name] = entry
    if checked["gm_cell"]["gm_s"] <= 0 or checked["follower"]["gain"] <= 0:
        raise ParameterError("gm_cell.gm_s and follower.gain must be positive")
    for key in ("rsource_ohm", "rs_ohm", "rl_ohm"):
        if checked["terminations"][key] <= 0:
            raise ParameterError(f"terminations.{key} must be positive")
    return checked


def load(path):
    """Parameters from a JSON file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(parameters)


def save(parameters, path):
    Path(path).write_text(json.dumps(check(parameters), indent=1) + "\n")


# ----------------------------------------------------------------------------
# One die: every instance with its own parameters
# ----------------------------------------------------------------------------
def die(parameters, spread=None):
    """Per-instance parameters, each scaled by spread[instance][key] where given.

    Instances are the cells a_p, b_p, a_n, b_n, the followers p and n, the
    banks c1_p, c2_p, c3_p, cl_cp_p, cl_cn_p (and _n), and rs_p, rs_n, rl.
    """
    parameters = check(parameters)
    spread = spread or {}

    def scaled(instance, values):
        factors = spread.get(instance, {})
        unknown = set(factors) - set(values)
        if unknown:
            raise ParameterError(f"{instance}: no parameter {', '.join(sorted(unknown))}")
        return {key: (np.asarray(value) * factors[key] if key in factors else value)
                for key, value in values.items()}

    instances = {}
    for half in HALVES:
        instances[f"a_{half}"] = scaled(f"a_{half}", parameters["gm_cell"])
        instances[f"b_{half}"] = scaled(f"b_{half}", parameters["gm_cell"])
        instances[f"follower_{half}"] = scaled(f"follower_{half}", parameters["follower"])
        for bank in ("c1", "c2", "c3"):
            instances[f"{bank}_{half}"] = scaled(f"{bank}_{half}", parameters["banks"][bank])
        for node in ("cp", "cn"):
            instances[f"cl_{node}_{half}"] = scaled(f"cl_{node}_{half}", parameters["banks"]["cl"])
        instances[f"rs_{half}"] = scaled(f"rs_{half}", {"ohm": parameters["terminations"]["rs_ohm"]})
    instances["rl"] = scaled("rl", {"ohm": parameters["terminations"]["rl_ohm"]})
    return {"code": parameters["code"], "temp_c": parameters["temp_c"],
            "terminations": parameters["terminations"], "nodes": parameters["nodes"],
            "instances": instances}


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------
def transconductance(cell, s):
    return cell["gm_s"] * (1 + s * cell["zero_s"]) / (1 + s * cell["pole_s"])


def bank_admittance(bank, code, s):
    """Capacitance at the code, each unit that is on in series with its switch."""
    capacitance = np.asarray(bank["c_f"], dtype=float)
    admittance = s * capacitance[code]
    for bit in range(3):
        if code >> bit & 1:
            unit = capacitance[1 << bit] - capacitance[0]
            admittance = admittance - s * unit + s * unit / (1 + s * bank["tau_s"][bit])
    return admittance


def follower_gain(follower, s):
    return follower["gain"] / (1 + s / (2 * np.pi * follower["pole_hz"]))


# ----------------------------------------------------------------------------
# Nodal matrix
# ----------------------------------------------------------------------------
def _halves():
    for half in HALVES:
        yield half, INDEX[f"n1{half}"], INDEX[f"n2{half}"], INDEX[f"cp{half}"], INDEX[f"cn{half}"]


def matrix(board, frequency):
    """Y(s) at each frequency, shape (frequencies, nodes, nodes)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.zeros((s.size, len(NODES), len(NODES)), dtype=complex)
    instances, nodes, terms, code = board["instances"], board["nodes"], board["terminations"], board["code"]

    def ground(node, admittance):
        y[:, node, node] += admittance

    def between(first, second, admittance):
        y[:, first, first] += admittance
        y[:, second, second] += admittance
        y[:, first, second] -= admittance
        y[:, second, first] -= admittance

    def transfer(out_plus, out_minus, in_plus, in_minus, gain):
        # gain (v_in_plus - v_in_minus) flows into out_plus and out of out_minus
        y[:, out_plus, in_plus] -= gain
        y[:, out_plus, in_minus] += gain
        y[:, out_minus, in_plus] += gain
        y[:, out_minus, in_minus] -= gain

    for half, n1, n2, cp, cn in _halves():
        source = terms["rsource_ohm"] + instances[f"rs_{half}"]["ohm"]
        ground(n1, 1 / source + s * terms["rs_end_f"])
        ground(n2, s * terms["rl_end_f"])

        # ladder capacitors and node parasitics
        ground(n1, bank_admittance(instances[f"c1_{half}"], code, s) + s * nodes["n1_f"])
        ground(n2, bank_admittance(instances[f"c3_{half}"], code, s) + s * nodes["n2_f"])
        c2 = instances[f"c2_{half}"]
        between(n1, n2, bank_admittance(c2, code, s) + s * nodes["n1_n2_f"])
        ground(n1, s * c2["shunt_top_f"][code])
        ground(n2, s * c2["shunt_bottom_f"][code])
        ground(n2, s * instances[f"follower_{half}"]["cin_f"])

        # gyrator: cell A senses N1 - N2 onto pair C, cell B drives it back
        cell_a, cell_b = instances[f"a_{half}"], instances[f"b_{half}"]
        for node, name in ((cp, "cp"), (cn, "cn")):
            ground(node, bank_admittance(instances[f"cl_{name}_{half}"], code, s) + s * nodes["pair_c_f"])
            ground(node, cell_a["gout_s"] + s * cell_a["cout_f"] + s * cell_b["cin_f"])
        for node in (n1, n2):
            ground(node, s * cell_a["cin_f"] + cell_b["gout_s"] + s * cell_b["cout_f"])
        transfer(cp, cn, n1, n2, transconductance(cell_a, s))
        transfer(n2, n1, cp, cn, transconductance(cell_b, s))

    between(INDEX["n2p"], INDEX["n2n"], 1 / instances["rl"]["ohm"])
    return y


def _sources(board, frequency, differential=1.0):
    """Source currents into N1P and N1N for a differential source voltage."""
    terms, instances = board["terminations"], board["instances"]
    current = np.zeros((np.size(frequency), len(NODES)), dtype=complex)
    for half, sign in (("p", 0.5), ("n", -0.5)):
        source = terms["rsource_ohm"] + instances[f"rs_{half}"]["ohm"]
        current[:, INDEX[f"n1{half}"]] = sign * differential / source
    return current


def _output_row(board, frequency):
    """Row that takes node voltages to OUTP - OUTN."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    row = np.zeros((s.size, len(NODES)), dtype=complex)
    row[:, INDEX["n2p"]] = follower_gain(board["instances"]["follower_p"], s)
    row[:, INDEX["n2n"]] = -follower_gain(board["instances"]["follower_n"], s)
    return row


def node_voltages(board, frequency, differential=1.0):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    return np.linalg.solve(matrix(board, frequency), _sources(board, frequency, differential)[..., None])[..., 0]


def transfer_function(board, frequency):
    """OUTP - OUTN per volt of differential source."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    return np.sum(_output_row(board, frequency) * node_voltages(board, frequency), axis=1)


def figures(board, frequency=None):
    """The filter's response rows, as the ac bench measures them."""
    if frequency is None:
        frequency = np.logspace(5, 8, 1201)
    return response.figures(frequency, np.abs(transfer_function(board, frequency)))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def integral(values, frequency):
    """Trapezoid integral of values over frequency."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def noise(board, start_hz=1e6, stop_hz=20e6, points=1901):
    """Input-referred noise density and its rms over the band, by source."""
    frequency = np.linspace(start_hz, stop_hz, points)
    s = 2j * np.pi * frequency
    kt4 = 4 * BOLTZMANN * (board["temp_c"] + 273.15)
    instances, terms = board["instances"], board["terminations"]

    # transfer from a current into each node to the output (adjoint solve)
    y = matrix(board, frequency)
    row = _output_row(board, frequency)
    to_output = np.linalg.solve(np.transpose(y, (0, 2, 1)), row[..., None])[..., 0]
    passband = abs(transfer_function(board, [1e6])[0])

    densities = {}
    for half, n1, n2, cp, cn in _halves():
        source = terms["rsource_ohm"] + instances[f"rs_{half}"]["ohm"]
        densities[f"rs_{half}"] = kt4 / source * abs(to_output[:, n1]) ** 2
        # each output carries a differential share (opposite at the two
        # outputs) and the rest in common, the two uncorrelated
        for cell, (plus, minus) in ((f"a_{half}", (cp, cn)), (f"b_{half}", (n2, n1))):
            differential = instances[cell]["noise_differential_a_rthz"] ** 2
            common = max(instances[cell]["noise_a_rthz"] ** 2 - differential, 0.0)
            densities[cell] = (differential * abs(to_output[:, plus] - to_output[:, minus]) ** 2
                               + common * abs(to_output[:, plus] + to_output[:, minus]) ** 2)
        follower = instances[f"follower_{half}"]
        densities[f"follower_{half}"] = follower["noise_v_rthz"] ** 2 * abs(follower_gain(follower, s)) ** 2
    across = to_output[:, INDEX["n2p"]] - to_output[:, INDEX["n2n"]]
    densities["rl"] = kt4 / instances["rl"]["ohm"] * abs(across) ** 2

    total = sum(densities.values())
    rms = {name: math.sqrt(integral(density, frequency)) / passband for name, density in densities.items()}
    return {
        "frequency": frequency,
        "input_density": np.sqrt(total) / passband,
        "input_rms": math.sqrt(integral(total, frequency)) / passband,
        "share_rms": rms,
    }


def noise_shares(share_rms):
    """Input-referred rms of each kind of source, both halves together.

    The halves' sources are uncorrelated, so their rms add in power:
    cell A, cell B, the follower, RS (with the source's own resistance) and RL.
    """
    groups = {}
    for name, rms in share_rms.items():
        kind = name.rsplit("_", 1)[0] if name.endswith(tuple(f"_{half}" for half in HALVES)) else name
        groups[kind] = groups.get(kind, 0.0) + rms ** 2
    return {kind: math.sqrt(power) for kind, power in groups.items()}


# ----------------------------------------------------------------------------
# Third-order products
# ----------------------------------------------------------------------------
def cubic_coefficient(hd3_dbc, peak, sign=-1.0):
    """c3 of y = x + c3 x^3 that gives this HD3 for a tone of this peak."""
    return sign * 4 * 10 ** (hd3_dbc / 20) / peak ** 2


def third_order(board, tones):
    """Output phasors of a sum of tones and of their third-order products.

    tones is a list of (frequency, differential peak at the source). The
    result maps each frequency to its output phasor: the tones themselves
    (linear) and every product f = +-fa +-fb +-fc that falls above zero. Each
    cubic stage (the four gm_cells and both followers) adds its product of
    the local phasors.
    """
    frequencies = np.array([frequency for frequency, _ in tones])
    voltages = node_voltages(board, frequencies) * np.array([peak for _, peak in tones])[:, None]
    instances = board["instances"]

    # local input phasors of every cubic stage, one per tone
    stages = []
    for half, n1, n2, cp, cn in _halves():
        stages.append(("cell", f"a_{half}", voltages[:, n1] - voltages[:, n2], (cp, cn)))
        stages.append(("cell", f"b_{half}", voltages[:, cp] - voltages[:, cn], (n2, n1)))
        stages.append(("follower", f"follower_{half}", voltages[:, n2], half))

    # ordered picks of three signed tones, grouped by the frequency they give
    phasors = {}
    for indices in itertools.product(range(len(tones)), repeat=3):
        for signs in itertools.product((1, -1), repeat=3):
            frequency = sum(sign * frequencies[index] for index, sign in zip(indices, signs))
            if frequency > 0:
                phasors.setdefault(round(frequency, 3), []).append(tuple(zip(indices, signs)))

    output = {round(float(frequency), 3): voltage for frequency, voltage in
              zip(frequencies, transfer_function(board, frequencies) * np.array([peak for _, peak in tones]))}
    for frequency, combinations in phasors.items():
        s = 2j * np.pi * frequency
        injected = np.zeros(len(NODES), dtype=complex)
        direct = 0j
        for kind, name, local, where in stages:
            # x^3 of x = sum of Re(V e^jwt) holds, at f > 0, a quarter of the sum over ordered picks
            product = 0j
            for picks in combinations:
                term = 1 + 0j
                for index, sign in picks:
                    term *= local[index] if sign > 0 else np.conj(local[index])
                product += term
            product = product / 4
            stage = instances[name]
            if kind == "cell":
                current = stage["gm_s"] * stage["cubic_per_v2"] * product
                injected[where[0]] += current
                injected[where[1]] -= current
            else:
                sign = 1 if where == "p" else -1
                direct += sign * follower_gain(stage, s) * stage["cubic_per_v2"] * product
        y = matrix(board, [frequency])[0]
        through = _output_row(board, [frequency])[0] @ np.linalg.solve(y, injected)
        output[frequency] = output.get(frequency, 0j) + through + direct
    return output


def hd3_dbc(board, frequency, peak):
    products = third_order(board, [(frequency, peak)])
    return 20 * math.log10(abs(products[round(3 * frequency, 3)]) / abs(products[round(frequency, 3)]))


def two_tone(board, first_hz, second_hz, peak_each):
    """IM3 and HD3 of two equal tones, each in dBc of its own tone."""
    products = third_order(board, [(first_hz, peak_each), (second_hz, peak_each)])
    level = {frequency: abs(value) for frequency, value in products.items()}
    lower, upper = round(2 * first_hz - second_hz, 3), round(2 * second_hz - first_hz, 3)
    tone_first, tone_second = level[round(first_hz, 3)], level[round(second_hz, 3)]
    return {
        "im3_low_dbc": 20 * math.log10(level[lower] / tone_first),
        "im3_high_dbc": 20 * math.log10(level[upper] / tone_second),
        "hd3_first_dbc": 20 * math.log10(level[round(3 * first_hz, 3)] / tone_first),
        "hd3_second_dbc": 20 * math.log10(level[round(3 * second_hz, 3)] / tone_second),
        "products": products,
    }
