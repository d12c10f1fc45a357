# ============================================================================
# fixture.py    filter fixture and ngspice run of the command benches
# ============================================================================

import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
ERRORS = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", re.M)


class BenchError(RuntimeError):
    pass


def fixture(header, netlist):
    # the header goes last, so that a corner's own vincm overrides the fixture's
    return [
        f'.include "{netlist}"',
        f'.include "{BENCHES}/filter_fixture.inc"',
        "vin_p in_p_src 0 dc {vincm} ac 0.5",
        "vin_n in_n_src 0 dc {vincm} ac 0.5 180",
        "vpd pd_drive 0 0",
        f'.include "{header}"',
    ]


def trimmed_ac(header, netlist, title, response):
    """Deck lines up to the AC sweep at the searched code, written to response.

    The trim search leaves the circuit at the code found, at the corner's
    supply and temperature; the sweep's gain goes to the wrdata file
    response and the code is echoed. The caller closes the control block.
    """
    return [
        f"* {title}",
        *fixture(header, netlist),
        (BENCHES / "trim_search.ctl").read_text(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *ac_sweep(response),
        "echo trim_code = $trim_best",
    ]


def ac_sweep(response):
    """The differential AC sweep of lpf_top, its gain written to response."""
    return [
        "ac dec 100 1e5 100e6",
        "let gain = mag(v(outp) - v(outn))",
        f"wrdata {response} gain",
    ]


def run_deck(folder, name, text):
    """Write name.sp in folder, run it there and keep its log in name.log.

    Returns ngspice's standard output. A non-zero exit or an error line in
    the log raises BenchError.
    """
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchError(f"ngspice failed; see {folder / name}.log")
    return done.stdout
