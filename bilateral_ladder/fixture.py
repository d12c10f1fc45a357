# ============================================================================
# fixture.py    filter fixture and ngspice runs of the filter benches
# ============================================================================
# Newton alone finds no operating point of the filter from rest, because of
# the gyrators' high DC gain, but it converges at once from the nodes of a
# settled run. Each filter bench therefore runs twice: a short transient
# operating point at code 3, 27 C and 3.3 V whose node voltages are written
# out, and then the bench itself with them as nodesets, so that every code
# of the trim search costs one Newton solution instead of a 3 us transient.

import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
ERRORS = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted", re.M)
SETTLED = "settled_27c.ic"
NODE = re.compile(r"^\.ic v\(([^)\s]+)\) = (\S+)$")

# The settled run only has to land inside Newton's reach, so it is far
# shorter and coarser than the corner's own 3 us operating point. Its
# supply and temperature come after the corner's header, which they
# override without a reset.
SETTLE_CIRCUIT = [".param vdd = 3.3", ".temp 27"]
SETTLE = ["optran 0 0 0 20n 500n 0", "op", f"wrnodev {SETTLED}"]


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


# ----------------------------------------------------------------------------
# Settled run and nodesets
# ----------------------------------------------------------------------------

def read_settled(settled):
    """Node voltages of the .ic lines that wrnodev wrote, by node name."""
    levels = {}
    for line in settled.splitlines():
        match = NODE.match(line.strip())
        if not match:
            continue
        try:
            levels[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"settled voltage of {match[1]} is not a number: {match[2]}") from None
    return levels


def nodesets(settled):
    """Nodeset lines from the .ic lines that wrnodev wrote.

    Each is scaled by the parameter seeded, because a transient operating
    point starts from the nodesets as well, and the corner's own must start
    from rest as before.
    """
    levels = read_settled(settled)
    if not levels:
        raise BenchError("the settled run wrote no node voltages")
    return [f".nodeset v({node}) = {{seeded*{level!r}}}" for node, level in levels.items()]


def settle(folder, circuit):
    """Nodesets of the circuit settled at code 3, 27 C and 3.3 V.

    circuit holds the deck's title and element lines, without control
    blocks or .end.
    """
    (folder / SETTLED).unlink(missing_ok=True)
    run_deck(folder, "settle", "\n".join([*circuit, *SETTLE_CIRCUIT, ".control", *SETTLE, ".endc", ".end"]) + "\n")
    if not (folder / SETTLED).is_file():
        raise BenchError(f"wrnodev wrote no {SETTLED}; see {folder / 'settle.log'}")
    return nodesets((folder / SETTLED).read_text())


def trimmed(folder, circuit):
    """The circuit, its nodesets and the trim search, ready for the bench's control lines."""
    return [*circuit, *settle(folder, circuit), (BENCHES / "trim_search.ctl").read_text()]


# ----------------------------------------------------------------------------
# Trimmed AC response
# ----------------------------------------------------------------------------

def trimmed_ac(folder, header, netlist, title, response):
    """Deck lines up to the AC sweep at the searched code, written to response.

    The trim search leaves the circuit at the code found, at the corner's
    supply and temperature; the sweep's gain goes to the wrdata file
    response and the code is echoed. The caller closes the control block.
    """
    return [
        *trimmed(folder, [f"* {title}", *fixture(header, netlist)]),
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


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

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
