# ============================================================================
# mismatch.py    model response over dies drawn from block mismatch
# ============================================================================
# The block benches' mismatch samples become parameter sets, and their
# relative deviations from the nominal run give each block's mean and
# covariance. Every instance of a die draws its own deviations from its
# block's distribution around the model bench's parameter file.
#
# Note that every gm_cell sample has a bias_gen of its own, so a cell's
# spread holds bias mismatch that the filter's cells share, and the draw
# treats it as the cell's own.

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model, modelbench
from .fixture import ERRORS
from .tables import TableError

CORNER = "tt"
DIES = 1000
SEED = 1
LEAST_SAMPLES = 10

# The trim_cap and sf_buf benches print six significant digits, so a
# relative sigma below this is rounding and the parameter stays at nominal.
RESOLUTION = 1e-5


# instance kinds with the keys that their spread scales
CELL_KEYS = ("gm_s", "zero_s", "pole_s", "gout_s", "cin_f", "cout_f")
FOLLOWER_KEYS = ("gain", "pole_hz", "cin_f")
BANK_KEYS = ("c_f", "tau_s")
FLOATING_BANK_KEYS = ("c_f", "tau_s", "shunt_top_f", "shunt_bottom_f")

# block bench that measures each kind
BLOCK = {
    "gm_cell":  "gm_cell",
    "follower": "sf_buf",
    "c1":       "trim_cap",
    "c2":       "trim_cap",
    "c3":       "trim_cap",
    "cl":       "trim_cap",
    "rs":       "ladder_loads",
    "rl":       "ladder_loads",
}

# every instance of model.die, with its kind
PER_HALF = {
    "a":        "gm_cell",
    "b":        "gm_cell",
    "follower": "follower",
    "c1":       "c1",
    "c2":       "c2",
    "c3":       "c3",
    "cl_cp":    "cl",
    "cl_cn":    "cl",
    "rs":       "rs",
}
INSTANCES = {f"{name}_{half}": kind for half in model.HALVES for name, kind in PER_HALF.items()}
INSTANCES["rl"] = "rl"

# Parameters that the whole die shares, with no instance of their own, so
# they are held at nominal. Their spread is only reported.
SHARED = (
    ("Pair C wiring and CMFB input", "nodes",        "pair_c_f"),
    ("RS end capacitance",           "terminations", "rs_end_f"),
    ("RL end capacitance",           "terminations", "rl_end_f"),
)

FIGURES = ("f3db_mhz", "ripple_db", "atten40_db", "gain_db")


class MismatchError(ValueError):
    pass


# The response rows of the specification, read from its limits file: the
# ac bench's figure of each row without samples, as (least, greatest).
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "ladder.limits.toml"


def read_limits(path=LIMITS_FILE):
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    limits = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "ac" and figure in FIGURES and "samples" not in row:
            limits[figure] = (row.get("min"), row.get("max"))
    missing = [name for name in FIGURES if name not in limits]
    if missing:
        raise MismatchError(f"{path}: no row for {', '.join(missing)}")
    return limits


LIMITS = read_limits()


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def run_figures(folder):
    """Printed figures of one block run, from its run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MismatchError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if ERRORS.search(text):
        raise MismatchError(f"{log}: ngspice reported an error")
    return modelbench.figures_of(text)


def block_figures(out, run):
    """The four block benches' figures of one run, as modelbench.run_blocks returns them."""
    spec = Path(out) / "spec"
    figures = {bench: run_figures(spec / bench / run) for bench in modelbench.BLOCKS}
    try:
        figures["gm_sweep"] = modelbench.read_gm_sweep(spec / "gm_cell" / run)
    except TableError as error:
        raise MismatchError(str(error)) from None
    return figures


def sample_folders(folder, corner=CORNER):
    """One bench's mismatch sample runs at the corner, in sample order."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    runs = [entry for entry in Path(folder).iterdir() if pattern.fullmatch(entry.name)]
    return sorted(runs, key=lambda entry: int(pattern.fullmatch(entry.name)[1]))


def sample_runs(out, corner=CORNER):
    """Names of the mismatch sample runs, which every block bench must hold."""
    found = {}
    for bench in modelbench.BLOCKS:
        folder = Path(out) / "spec" / bench
        if not folder.is_dir():
            raise MismatchError(f"{folder}: no such folder")
        found[bench] = [entry.name for entry in sample_folders(folder, corner)]

    runs = set().union(*found.values())
    for bench, names in found.items():
        if set(names) != runs:
            raise MismatchError(f"the {bench} bench lacks {', '.join(sorted(runs - set(names)))}")
    if len(runs) < LEAST_SAMPLES:
        raise MismatchError(f"{out}: {len(runs)} samples at {corner}, at least {LEAST_SAMPLES} needed")
    # every bench holds the same runs, so the first one's order is theirs
    return found[modelbench.BLOCKS[0]]


def wires_of(netlist):
    """Wire capacitance of the ladder's nodes, read from the model bench's netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MismatchError(f"{netlist}: no such file")
    return modelbench.wiring(netlist.read_text(), (modelbench.CIRCUITS / "lpf_top.spice").read_text())


def parameter_set(figures, wires, nominal):
    """Model parameters of one run, at the nominal file's code and temperature."""
    try:
        return modelbench.parameters(figures, wires, nominal["code"], nominal["temp_c"])
    except (modelbench.ModelBenchError, model.ParameterError) as error:
        raise MismatchError(str(error)) from None


# ----------------------------------------------------------------------------
# Parameters as vectors
# ----------------------------------------------------------------------------
def kinds(parameters):
    """Values that each kind of instance can scale."""
    banks = parameters["banks"]
    return {
        "gm_cell":  {key: parameters["gm_cell"][key] for key in CELL_KEYS},
        "follower": {key: parameters["follower"][key] for key in FOLLOWER_KEYS},
        "c1":       {key: banks["c1"][key] for key in BANK_KEYS},
        "c2":       {key: banks["c2"][key] for key in FLOATING_BANK_KEYS},
        "c3":       {key: banks["c3"][key] for key in BANK_KEYS},
        "cl":       {key: banks["cl"][key] for key in BANK_KEYS},
        "rs":       {"ohm": parameters["terminations"]["rs_ohm"]},
        "rl":       {"ohm": parameters["terminations"]["rl_ohm"]},
    }


def flatten(parameters):
    """Labels (kind, key, index or None) and values of every drawn parameter."""
    labels, values = [], []
    for kind, group in kinds(parameters).items():
        for key, value in group.items():
            if isinstance(value, list):
                labels += [(kind, key, index) for index in range(len(value))]
                values += value
            else:
                labels.append((kind, key, None))
                values.append(value)
    return labels, np.array(values, dtype=float)


def deviations(samples, nominal):
    """Relative deviation of each sample's parameters from the nominal set, one row per sample."""
    labels, reference = flatten(nominal)
    rows = []
    for sample in samples:
        sample_labels, values = flatten(sample)
        if sample_labels != labels:
            raise MismatchError("a sample's parameters do not match the nominal set")
        rows.append(values)
    rows = np.array(rows).reshape(len(rows), len(labels))

    # a parameter that is zero at nominal has no relative spread
    ratio = np.divide(rows, reference, out=np.ones_like(rows), where=reference != 0)
    return labels, ratio - 1


# ----------------------------------------------------------------------------
# Spread of each block
# ----------------------------------------------------------------------------
def estimate(labels, deviation):
    """Mean and covariance of the relative deviations, per block bench."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 2 or deviation.shape[1] != len(labels) or deviation.shape[0] < 2:
        raise MismatchError("deviations need one column per parameter and two samples at least")
    if not np.all(np.isfinite(deviation)):
        raise MismatchError("a deviation is not finite")

    spreads = {}
    for block in dict.fromkeys(BLOCK.values()):
        columns = [number for number, (kind, _, _) in enumerate(labels) if BLOCK[kind] == block]
        part = deviation[:, columns]
        mean = part.mean(axis=0)
        covariance = np.atleast_2d(np.cov(part, rowvar=False))
        quiet = np.sqrt(np.diag(covariance)) < RESOLUTION
        mean[quiet] = 0.0
        covariance[quiet, :] = 0.0
        covariance[:, quiet] = 0.0
        spreads[block] = {"labels": [labels[number] for number in columns], "mean": mean,
                          "covariance": covariance}
    return spreads


def sigma(spreads, kind, key, index=None):
    """Relative mean and sigma of one parameter."""
    spread = spreads[BLOCK[kind]]
    number = spread["labels"].index((kind, key, index))
    return float(spread["mean"][number]), float(math.sqrt(spread["covariance"][number, number]))


# ----------------------------------------------------------------------------
# Dies
# ----------------------------------------------------------------------------
def normal(rng, mean, covariance, count):
    """Multivariate normal draws; a singular covariance is fine."""
    values, vectors = np.linalg.eigh(covariance)
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return mean + rng.standard_normal((count, len(mean))) @ root.T


def instance_spread(labels, row):
    """One instance's factors by key, list-valued keys as arrays."""
    factors = {}
    for (_, key, index), factor in zip(labels, row):
        if index is None:
            factors[key] = float(factor)
        else:
            factors.setdefault(key, []).append(factor)
    return {key: np.array(value) if isinstance(value, list) else value for key, value in factors.items()}


def draw(spreads, dies=DIES, seed=SEED):
    """Spread of every die, as model.die takes it: instance -> key -> factor."""
    rng = np.random.default_rng(seed)
    drawn = [{} for _ in range(dies)]
    for instance, kind in INSTANCES.items():
        spread = spreads[BLOCK[kind]]
        columns = [number for number, label in enumerate(spread["labels"]) if label[0] == kind]
        labels = [spread["labels"][number] for number in columns]
        factors = 1 + normal(rng, spread["mean"][columns], spread["covariance"][np.ix_(columns, columns)], dies)
        for die, row in zip(drawn, factors):
            die[instance] = instance_spread(labels, row)
    return drawn


def responses(parameters, spreads):
    """Response figures of each die."""
    return [model.figures(model.die(parameters, spread)) for spread in spreads]


def within(name, value):
    least, greatest = LIMITS[name]
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def meets(figures):
    return all(within(name, figures[name]) for name in FIGURES)


def statistics(results):
    """Least, mean, greatest, sigma and count within limits of each figure."""
    table = {}
    for name in FIGURES:
        values = np.array([figures[name] for figures in results])
        table[name] = {"min": float(values.min()), "mean": float(values.mean()), "max": float(values.max()),
                       "sigma": float(values.std(ddof=1)),
                       "within": sum(within(name, value) for value in values)}
    return table


# ----------------------------------------------------------------------------
# Transistor samples of the ac bench
# ----------------------------------------------------------------------------
def transistor_samples(out, corner=CORNER):
    """Response figures of the ac bench's mismatch samples, and the samples that printed none.

    A sample that the sign-off tool voided (no operating point, say) is
    listed rather than fatal, because the comparison is only a reference.
    """
    folder = Path(out) / "spec" / "ac"
    if not folder.is_dir():
        return [], []
    results, void = [], []
    for run in sample_folders(folder, corner):
        log = run / "command.log"
        figures = modelbench.figures_of(log.read_text(errors="replace")) if log.is_file() else {}
        if all(name in figures for name in FIGURES):
            results.append(figures)
        else:
            void.append(run.name)
    return results, void


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
MAIN_PARAMETERS = (
    ("Gm",            "gm_cell",  "gm_s",   None),
    ("Cin",           "gm_cell",  "cin_f",  None),
    ("Cout",          "gm_cell",  "cout_f", None),
    ("C1 at code",    "c1",       "c_f",    "code"),
    ("C2 at code",    "c2",       "c_f",    "code"),
    ("C3 at code",    "c3",       "c_f",    "code"),
    ("CL at code",    "cl",       "c_f",    "code"),
    ("Follower gain", "follower", "gain",   None),
    ("RS",            "rs",       "ohm",    None),
    ("RL",            "rl",       "ohm",    None),
)

OTHER_PARAMETERS = (
    ("Gm lead zero",             "gm_cell",  "zero_s",         None),
    ("Gm residual pole",         "gm_cell",  "pole_s",         None),
    ("Output conductance",       "gm_cell",  "gout_s",         None),
    ("Follower pole",            "follower", "pole_hz",        None),
    ("Follower Cin",             "follower", "cin_f",          None),
    ("Ground unit tau, bit 0",   "c1",       "tau_s",          0),
    ("Floating unit tau, bit 0", "c2",       "tau_s",          0),
    ("C2 top shunt at code",     "c2",       "shunt_top_f",    "code"),
    ("C2 N2 shunt at code",      "c2",       "shunt_bottom_f", "code"),
)


def parameter_lines(spreads, nominal, rows):
    lines = [f"{'parameter':<26} {'nominal':>12} {'mean':>9} {'sigma':>9}"]
    values = kinds(nominal)
    for title, kind, key, index in rows:
        if index == "code":
            index = nominal["code"]
            title = f"{title} {index}"
        value = values[kind][key] if index is None else values[kind][key][index]
        mean, spread = sigma(spreads, kind, key, index)
        lines.append(f"{title:<26} {value:12.5g} {mean:+9.3%} {spread:9.3%}")
    return lines


def limit_text(name):
    least, greatest = LIMITS[name]
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    return f">= {least:g}" if least is not None else f"<= {greatest:g}"


def figure_lines(table, dies):
    lines = [f"{'figure':<12} {'min':>9} {'mean':>9} {'max':>9} {'sigma':>9}  {'limit':<14} {'within':>9}"]
    for name in FIGURES:
        row = table[name]
        lines.append(f"{name:<12} {row['min']:9.4f} {row['mean']:9.4f} {row['max']:9.4f} {row['sigma']:9.4f}"
                     f"  {limit_text(name):<14} {row['within']:>4}/{dies}")
    return lines


def held_names(spreads, nominal):
    """Drawn parameters without spread; a list-valued key names the entries held unless all are."""
    held = {}
    for spread in spreads.values():
        for (kind, key, index), variance in zip(spread["labels"], np.diag(spread["covariance"])):
            if variance == 0:
                held.setdefault((kind, key), []).append(index)
    values = kinds(nominal)
    names = []
    for (kind, key), indices in held.items():
        whole = indices == [None] or len(indices) == len(values[kind][key])
        names.append(f"{kind}.{key}" if whole else f"{kind}.{key}[{','.join(map(str, indices))}]")
    return names


def report(result, dies, seed, transistors, sources):
    spreads, nominal, table = result["spreads"], result["nominal"], result["table"]
    held = held_names(spreads, nominal)
    lines = [
        f"Model response over mismatch dies at {CORNER}, code {nominal['code']}, {nominal['temp_c']:g} C",
        "",
        f"Nominal parameters   {sources['parameters']}",
        f"Block samples        {sources['blocks']} ({result['samples']} per block bench)",
        f"Nominal block run    {sources['nominal']} (largest difference from the"
        f" parameter file {result['difference']:.1e})",
        f"Dies                 {dies}, seed {seed}",
        "",
        "Relative spread of the main parameters (sigma of one instance)",
        *parameter_lines(spreads, nominal, MAIN_PARAMETERS),
        "",
        "Relative spread of the other drawn parameters",
        *parameter_lines(spreads, nominal, OTHER_PARAMETERS),
        "",
        f"Held at nominal (no spread above {RESOLUTION:g}): " + (", ".join(held) if held else "none"),
        "",
        "Shared parameters, held at nominal",
        f"{'parameter':<30} {'mean':>9} {'sigma':>9}",
        *(f"{title:<30} {mean:+9.3%} {spread:9.3%}" for title, (mean, spread) in result["shared"].items()),
        "",
        "Response of the dies (model)",
        *figure_lines(table, dies),
        f"All four limits met by {result['within']}/{dies} dies",
        "",
    ]
    results, void = transistors
    if results:
        lines.append(f"Mismatch samples of the ac bench (extracted), {len(results)} samples")
        lines.append(f"{'figure':<12} {'min':>9} {'max':>9}")
        for name in FIGURES:
            values = [figures[name] for figures in results]
            lines.append(f"{name:<12} {min(values):9.4f} {max(values):9.4f}")
    else:
        lines.append("Mismatch samples of the ac bench: not run")
    if void:
        lines.append(f"Printed no response: {', '.join(void)}")
    return "\n".join(lines) + "\n"


def write_dies(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die", *FIGURES, "meets"])
        for number, figures in enumerate(results, start=1):
            writer.writerow([number, *(f"{figures[name]:.6g}" for name in FIGURES), int(meets(figures))])


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
def shared_spread(samples, reference):
    """Relative mean and sigma of each shared parameter over the samples."""
    spread = {}
    for title, group, key in SHARED:
        values = np.array([sample[group][key] for sample in samples]) / reference[group][key] - 1
        spread[title] = (float(values.mean()), float(values.std(ddof=1)))
    return spread


def numbers(parameters):
    """Every number of a parameter set, in a fixed order."""
    groups = [parameters[name] for name in ("gm_cell", "follower", "terminations", "nodes")]
    groups += [parameters["banks"][name] for name in model.BANKS]
    values = []
    for group in groups:
        for value in group.values():
            values += value if isinstance(value, list) else [value]
    return np.array(values, dtype=float)


def nominal_difference(reference, nominal):
    """Largest relative difference between two parameter sets."""
    first, second = numbers(reference), numbers(nominal)
    scale = np.where(second != 0, np.abs(second), 1.0)
    return float(np.max(np.abs(first - second) / scale))


def run(blocks, nominal_run, parameter_file, netlist, dies=DIES, seed=SEED):
    nominal = model.load(parameter_file)
    wires = wires_of(netlist)
    reference = parameter_set(block_figures(nominal_run, CORNER), wires, nominal)
    samples = [parameter_set(block_figures(blocks, name), wires, nominal) for name in sample_runs(blocks)]
    labels, deviation = deviations(samples, reference)
    spreads = estimate(labels, deviation)

    results = responses(nominal, draw(spreads, dies, seed))
    return {"nominal": nominal, "spreads": spreads, "samples": len(samples),
            "shared": shared_spread(samples, reference), "difference": nominal_difference(reference, nominal),
            "results": results, "table": statistics(results),
            "within": sum(meets(figures) for figures in results)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model response over dies drawn from the block benches' mismatch.")
    parser.add_argument("--blocks", type=Path, default=Path("build/mismatch/blocks"),
                        help="signoff sim output of the block benches' mismatch samples")
    parser.add_argument("--nominal", type=Path, default=Path("build/mismatch/nominal"),
                        help="signoff sim output of the block benches without mismatch")
    parser.add_argument("--parameters", type=Path, default=Path(f"build/model/spec/model/{CORNER}/model_trimmed.json"),
                        help="the model bench's parameter file at the searched code")
    parser.add_argument("--netlist", type=Path,
                        help="the model bench's netlist, for the wiring; by default cells.spice beside --parameters")
    parser.add_argument("--ac", type=Path, default=Path("build/mismatch/ac"),
                        help="signoff sim output of the ac bench's mismatch samples, if run")
    parser.add_argument("--out", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    try:
        netlist = arguments.netlist or arguments.parameters.with_name("cells.spice")
        result = run(arguments.blocks, arguments.nominal, arguments.parameters, netlist,
                     arguments.dies, arguments.seed)
        transistors = transistor_samples(arguments.ac)
    except (MismatchError, model.ParameterError) as error:
        sys.exit(f"mismatch: {error}")

    sources = {"parameters": arguments.parameters, "blocks": arguments.blocks, "nominal": arguments.nominal}
    text = report(result, arguments.dies, arguments.seed, transistors, sources)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / f"mismatch_{CORNER}.txt").write_text(text)
    write_dies(arguments.out / f"samples_{CORNER}.csv", result["results"])
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
