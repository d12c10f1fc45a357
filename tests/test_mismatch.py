# ============================================================================
# test_mismatch.py    block spreads and model dies from hand-built runs
# ============================================================================

import csv
import re
import shutil

import numpy as np
import pytest

from bilateral_ladder import mismatch, model, modelbench
from bilateral_ladder.mismatch import MismatchError
from conftest import CASES

RUNS = CASES / "mismatch"
CODE, TEMP_C = 3, 27.0

# unit-sigma pattern of ten samples (mean 0, sample sigma 1)
PATTERN = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 0.3, -0.3, 0.0])
PATTERN = (PATTERN - PATTERN.mean()) / PATTERN.std(ddof=1)


# ----------------------------------------------------------------------------
# Hand-built signoff output folders
# ----------------------------------------------------------------------------
def place_run(out, run, scale=None):
    """One set of block runs under out/spec/BENCH/run, with chosen figures scaled."""
    scale = scale or {}
    for bench in modelbench.BLOCKS:
        folder = out / "spec" / bench / run
        folder.mkdir(parents=True)
        for source in (RUNS / bench).iterdir():
            shutil.copy(source, folder)
        log = folder / "run.log"
        text = log.read_text()
        for name, factor in scale.get(bench, {}).items():
            pattern = re.compile(rf"^({name}\s*=\s*)(\S+)$", re.M)
            assert pattern.search(text), name
            text = pattern.sub(lambda match: f"{match[1]}{float(match[2]) * factor:.10e}", text)
        log.write_text(text)


@pytest.fixture
def runs(tmp_path):
    """Nominal run, parameter file and ten samples in which only gm_us and rs_ohm move."""
    nominal, blocks = tmp_path / "nominal", tmp_path / "blocks"
    place_run(nominal, "tt")
    for number, z in enumerate(PATTERN, start=1):
        place_run(blocks, f"tt_sample_{number}", {"gm_cell": {"gm_us": 1 + 0.01 * z},
                                                  "ladder_loads": {"rs_ohm": 1 - 0.002 * z}})
    figures = mismatch.block_figures(nominal, "tt")
    netlist = RUNS / "cells.spice"
    parameters = tmp_path / "model_trimmed.json"
    model.save(modelbench.parameters(figures, mismatch.wires_of(netlist), CODE, TEMP_C), parameters)
    return {"nominal": nominal, "blocks": blocks, "parameters": parameters, "netlist": netlist,
            "out": tmp_path / "out"}


def sweep(runs, dies=2):
    return mismatch.run(runs["blocks"], runs["nominal"], runs["parameters"], runs["netlist"], dies=dies)


def arguments(runs, *more):
    return ["--blocks", str(runs["blocks"]), "--nominal", str(runs["nominal"]), "--parameters",
            str(runs["parameters"]), "--netlist", str(runs["netlist"]), "--out", str(runs["out"]), *more]


@pytest.fixture
def nominal(runs):
    return model.load(runs["parameters"])


def synthetic(nominal, count, seed=5):
    """Deviations with gm_s at 1 %, cin_f at 0.5 % correlated 0.8 with it, the rest still."""
    labels, _ = mismatch.flatten(nominal)
    rng = np.random.default_rng(seed)
    deviation = np.zeros((count, len(labels)))
    first, second = rng.standard_normal((2, count))
    deviation[:, labels.index(("gm_cell", "gm_s", None))] = 0.01 * first
    deviation[:, labels.index(("gm_cell", "cin_f", None))] = 0.005 * (0.8 * first + 0.6 * second)
    return labels, deviation


# ----------------------------------------------------------------------------
# Deviations and estimate
# ----------------------------------------------------------------------------
def test_deviation_has_the_sign_and_size_of_the_change(nominal):
    raised = model.check(nominal)
    raised["gm_cell"]["gm_s"] *= 1.02
    raised["terminations"]["rl_ohm"] *= 0.99
    labels, deviation = mismatch.deviations([raised], nominal)
    assert deviation[0, labels.index(("gm_cell", "gm_s", None))] == pytest.approx(0.02, rel=1e-9)
    assert deviation[0, labels.index(("rl", "ohm", None))] == pytest.approx(-0.01, rel=1e-9)
    assert np.count_nonzero(deviation) == 2


def test_estimate_returns_the_known_sigma_and_correlation(nominal):
    spreads = mismatch.estimate(*synthetic(nominal, 20000))
    assert mismatch.sigma(spreads, "gm_cell", "gm_s")[1] == pytest.approx(0.01, rel=0.03)
    assert mismatch.sigma(spreads, "gm_cell", "cin_f")[1] == pytest.approx(0.005, rel=0.03)
    cell = spreads["gm_cell"]
    gm, cin = cell["labels"].index(("gm_cell", "gm_s", None)), cell["labels"].index(("gm_cell", "cin_f", None))
    correlation = cell["covariance"][gm, cin] / np.sqrt(cell["covariance"][gm, gm] * cell["covariance"][cin, cin])
    assert correlation == pytest.approx(0.8, abs=0.02)


def test_spread_below_the_resolution_is_held_at_nominal(nominal):
    labels, deviation = synthetic(nominal, 50)
    column = labels.index(("follower", "gain", None))
    deviation[:, column] = 1e-7 * np.random.default_rng(2).standard_normal(50)
    spreads = mismatch.estimate(labels, deviation)
    assert mismatch.sigma(spreads, "follower", "gain") == (0.0, 0.0)
    for die in mismatch.draw(spreads, dies=20):
        assert die["follower_p"]["gain"] == 1.0


def test_estimate_refuses_a_non_finite_deviation(nominal):
    labels, deviation = synthetic(nominal, 20)
    deviation[3, 0] = np.nan
    with pytest.raises(MismatchError, match="finite"):
        mismatch.estimate(labels, deviation)


# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------
def test_every_instance_draws_its_own_deviation_with_the_block_sigma(nominal):
    spreads = mismatch.estimate(*synthetic(nominal, 20000))
    dies = mismatch.draw(spreads, dies=4000)
    assert set(dies[0]) == set(mismatch.INSTANCES)
    first = np.array([die["a_p"]["gm_s"] for die in dies])
    other = np.array([die["b_n"]["gm_s"] for die in dies])
    cin = np.array([die["a_p"]["cin_f"] for die in dies])
    assert first.std() == pytest.approx(0.01, rel=0.05)
    assert first.mean() == pytest.approx(1.0, abs=1e-3)
    assert abs(np.corrcoef(first, other)[0, 1]) < 0.05
    assert np.corrcoef(first, cin)[0, 1] == pytest.approx(0.8, abs=0.03)


def test_draw_keeps_the_block_mean_with_its_sign(nominal):
    labels, deviation = synthetic(nominal, 400)
    deviation[:, labels.index(("rs", "ohm", None))] = 0.02 + 0.001 * np.random.default_rng(4).standard_normal(400)
    spreads = mismatch.estimate(labels, deviation)
    assert mismatch.sigma(spreads, "rs", "ohm")[0] == pytest.approx(0.02, abs=2e-4)
    factors = np.array([die["rs_n"]["ohm"] for die in mismatch.draw(spreads, dies=2000)])
    assert factors.mean() == pytest.approx(1.02, abs=2e-4)


def test_draw_repeats_with_its_seed_and_differs_with_another(nominal):
    spreads = mismatch.estimate(*synthetic(nominal, 200))
    first, again, other = (mismatch.draw(spreads, dies=5, seed=seed) for seed in (7, 7, 8))
    assert [die["a_p"]["gm_s"] for die in first] == [die["a_p"]["gm_s"] for die in again]
    assert [die["a_p"]["gm_s"] for die in first] != [die["a_p"]["gm_s"] for die in other]


def test_list_keys_draw_arrays_that_model_die_takes(nominal):
    labels, deviation = synthetic(nominal, 30)
    column = labels.index(("c2", "c_f", CODE))
    deviation[:, column] = 0.003 * np.random.default_rng(3).standard_normal(30)
    die = mismatch.draw(mismatch.estimate(labels, deviation), dies=1)[0]
    assert die["c2_p"]["c_f"].shape == (8,)
    assert die["c2_p"]["c_f"][CODE] != 1.0 and die["c2_p"]["c_f"][0] == 1.0
    model.die(nominal, die)


def test_zero_spread_die_returns_the_nominal_figures_exactly(nominal):
    labels, _ = mismatch.flatten(nominal)
    spreads = mismatch.estimate(labels, np.zeros((12, len(labels))))
    expected = model.figures(model.die(nominal))
    for figures in mismatch.responses(nominal, mismatch.draw(spreads, dies=3)):
        assert figures == expected


def test_statistics_of_known_figures():
    results = [{"f3db_mhz": value, "ripple_db": 0.3, "atten40_db": 26.0, "gain_db": -7.5}
               for value in (21.0, 23.0, 25.0, 27.0)]
    row = mismatch.statistics(results)["f3db_mhz"]
    assert (row["min"], row["mean"], row["max"], row["within"]) == (21.0, 24.0, 27.0, 2)
    assert row["sigma"] == pytest.approx(np.std([21, 23, 25, 27], ddof=1))
    assert sum(mismatch.meets(figures) for figures in results) == 2


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, inside, outside", [
    ("f3db_mhz", 21.7, 21.5), ("f3db_mhz", 26.3, 26.5), ("ripple_db", 0.59, 0.61),
    ("atten40_db", 17.1, 16.9), ("gain_db", -9.9, -10.1),
])
def test_limits_have_their_edges_the_right_way(name, inside, outside):
    assert mismatch.within(name, inside)
    assert not mismatch.within(name, outside)


# ----------------------------------------------------------------------------
# Runs on disk
# ----------------------------------------------------------------------------
def test_sample_runs_give_the_planted_sigma(runs):
    result = sweep(runs, dies=4)
    assert result["samples"] == len(PATTERN)
    assert result["difference"] == 0.0
    assert mismatch.sigma(result["spreads"], "gm_cell", "gm_s") == pytest.approx((0.0, 0.01), abs=1e-7)
    assert mismatch.sigma(result["spreads"], "rs", "ohm") == pytest.approx((0.0, 0.002), abs=1e-7)
    assert mismatch.sigma(result["spreads"], "gm_cell", "cin_f") == (0.0, 0.0)
    assert mismatch.sigma(result["spreads"], "cl", "c_f", CODE) == (0.0, 0.0)


def test_main_writes_the_tables_and_one_row_per_die(runs):
    mismatch.main(arguments(runs, "--ac", str(runs["out"] / "none"), "--dies", "6"))
    text = (runs["out"] / "mismatch_tt.txt").read_text()
    assert re.search(r"^Gm\s+0\.0005\d+\s+[-+]0\.000%\s+1\.000%$", text, re.M)
    with open(runs["out"] / "samples_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 6
    assert set(rows[0]) == {"die", *mismatch.FIGURES, "meets"}


def test_missing_sample_log_fails(runs):
    (runs["blocks"] / "spec" / "sf_buf" / "tt_sample_4" / "run.log").unlink()
    with pytest.raises(MismatchError, match="no such file"):
        sweep(runs)


def test_bench_without_a_sample_fails(runs):
    shutil.rmtree(runs["blocks"] / "spec" / "trim_cap" / "tt_sample_7")
    with pytest.raises(MismatchError, match="trim_cap bench lacks tt_sample_7"):
        sweep(runs)


def test_too_few_samples_fail(runs):
    for bench in modelbench.BLOCKS:
        shutil.rmtree(runs["blocks"] / "spec" / bench / "tt_sample_10")
    with pytest.raises(MismatchError, match="at least"):
        sweep(runs)


def test_garbled_figure_fails(runs):
    log = runs["blocks"] / "spec" / "gm_cell" / "tt_sample_2" / "run.log"
    log.write_text(re.sub(r"^cout_ff = .*$", "cout_ff = 3.4e+0x", log.read_text(), flags=re.M))
    with pytest.raises(MismatchError, match="printed no cout_ff"):
        sweep(runs)


def test_garbled_gm_sweep_fails(runs):
    table = runs["blocks"] / "spec" / "gm_cell" / "tt_sample_5" / "gm_sweep.txt"
    table.write_text(table.read_text().replace("e-04", "e-0?", 1))
    with pytest.raises(MismatchError, match="not a number"):
        sweep(runs)


def test_missing_netlist_fails(runs):
    runs["netlist"] = runs["out"] / "cells.spice"
    with pytest.raises(MismatchError, match="cells.spice: no such file"):
        sweep(runs)


def test_shared_pair_c_load_is_reported_not_drawn(runs):
    for number in (1, 2):
        log = runs["blocks"] / "spec" / "ladder_loads" / f"tt_sample_{number}" / "run.log"
        log.write_text(re.sub(r"^cmfb_cin_ff = .*$", "cmfb_cin_ff = 0.0", log.read_text(), flags=re.M))
    result = sweep(runs)
    mean, spread = result["shared"]["Pair C wiring and CMFB input"]
    assert mean < 0 and spread > 0
    assert mismatch.sigma(result["spreads"], "cl", "c_f", CODE) == (0.0, 0.0)


def test_ngspice_error_in_a_sample_fails(runs):
    log = runs["blocks"] / "spec" / "ladder_loads" / "tt_sample_1" / "run.log"
    log.write_text("Error: no convergence in transient op\n" + log.read_text())
    with pytest.raises(MismatchError, match="error"):
        sweep(runs)


@pytest.mark.parametrize("content", [None, "{\"code\": 3, \"temp_c\": 27", "{\"code\": 9}"])
def test_missing_or_garbled_parameter_file_fails(runs, content):
    if content is None:
        runs["parameters"].unlink()
    else:
        runs["parameters"].write_text(content)
    with pytest.raises(SystemExit, match="mismatch: "):
        mismatch.main(arguments(runs, "--dies", "2"))
    assert not (runs["out"] / "mismatch_tt.txt").exists()


def test_ac_samples_give_their_range_and_name_a_void_one(runs):
    folder = runs["out"] / "ac" / "spec" / "ac"
    for number, f3db in ((1, 23.62), (2, 24.02), (3, None)):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = ["trim_code = 3", "gain_db = -7.52", "ripple_db = 0.25", "atten40_db = 26.4"]
        if f3db is not None:
            lines.append(f"f3db_mhz = {f3db}")
        (run / "command.log").write_text("\n".join(lines) + "\n")
    results, void = mismatch.transistor_samples(runs["out"] / "ac")
    assert [figures["f3db_mhz"] for figures in results] == [23.62, 24.02]
    assert void == ["tt_sample_3"]
    assert mismatch.transistor_samples(runs["out"] / "none") == ([], [])


# ----------------------------------------------------------------------------
# Limits of the response rows, read from the specification's limits file
# ----------------------------------------------------------------------------
def test_limits_are_the_response_rows():
    assert mismatch.LIMITS == {"f3db_mhz": (21.6, 26.4), "ripple_db": (None, 0.6),
                               "atten40_db": (17, None), "gain_db": (-10, None)}
    assert mismatch.within("f3db_mhz", 24.0) and not mismatch.within("f3db_mhz", 12.0)
    assert not mismatch.within("ripple_db", 1.2) and not mismatch.within("atten40_db", 8.5)


def test_limits_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(MismatchError):
        mismatch.read_limits(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "f3db"\nfigure = "ac.f3db_mhz"\nmin = 21.6\nmax = 26.4\n')
    with pytest.raises(MismatchError, match="ripple_db"):
        mismatch.read_limits(short)
