# ============================================================================
# startbench.py    CMFB start-up of lpf_top from the rails and at power-on
# ============================================================================
# A transient operating point ignores .ic, and a start with uic begins the
# devices' internal nodes, which no .ic can name, at 0 V, which left the
# drawn inductor's extraction with no solution at the first time point. The
# first ngspice run therefore writes every settled node voltage (wrnodev).
# The second holds every written node at that level, with only pair C and
# the ladder nodes moved to a rail, in a Newton operating point that solves
# the internal nodes alone, and releases them at t = 0.

import os
import re
import sys
from pathlib import Path

from .fixture import BenchError, fixture, read_settled, run_deck, trimmed

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

RAIL_NODES = (
    "xdut.xl2_p.cp", "xdut.xl2_p.cn", "xdut.xl2_n.cp", "xdut.xl2_n.cn",
    "xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n",
)
STARTS = ("vdd", "vss", "poweron")

# capacitor banks that move with a rail node, by instance prefix
BANKS = {
    "xdut.xl2_p.xcap_p.": "xdut.xl2_p.cp",
    "xdut.xl2_p.xcap_n.": "xdut.xl2_p.cn",
    "xdut.xl2_n.xcap_p.": "xdut.xl2_n.cp",
    "xdut.xl2_n.xcap_n.": "xdut.xl2_n.cn",
    "xdut.xc1_p.": "xdut.n1p",
    "xdut.xc1_n.": "xdut.n1n",
    "xdut.xc2_p.": "xdut.n1p",
    "xdut.xc2_n.": "xdut.n1n",
    "xdut.xc3_p.": "xdut.n2p",
    "xdut.xc3_n.": "xdut.n2n",
}
HELD_AT_VSS_V = 0.05

# pair C inside each floating inductor, for a flat extraction of fl_ind
INDUCTORS = ("xdut.xl2_p", "xdut.xl2_n")
PAIR_C = ("cp", "cn")

# a start more than this far from its rail at t = 0 did not start there
START_TOLERANCE_V = 0.1


class StartError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def measure(start, at):
    """Control lines that print pair C's error at time at, and the start levels."""
    lines = [
        "let cm_p = (v(xdut.xl2_p.cp) + v(xdut.xl2_p.cn))/2 - v(xdut.vcm)",
        "let cm_n = (v(xdut.xl2_n.cp) + v(xdut.xl2_n.cn))/2 - v(xdut.vcm)",
        f"meas tran {start}_cm_p find cm_p at={at}",
        f"meas tran {start}_cm_n find cm_n at={at}",
        f"let {start}_error_p_mv = 1e3*{start}_cm_p",
        f"let {start}_error_n_mv = 1e3*{start}_cm_n",
        f"echo {start}_error_p_mv = $&{start}_error_p_mv",
        f"echo {start}_error_n_mv = $&{start}_error_n_mv",
        f"let {start}_supply_at_0 = v(vdd)[0]",
        f"echo {start}_supply_at_0 = $&{start}_supply_at_0",
    ]
    for index, node in enumerate(RAIL_NODES):
        lines += [f"let {start}_node{index}_at_0 = v({node})[0]",
                  f"echo {start}_node{index}_at_0 = $&{start}_node{index}_at_0"]
    return lines


def settle_deck(header, netlist, folder):
    return "\n".join([
        *trimmed(folder, ["* cmfb_start: trim search, settled node voltages, power-on start",
                          *fixture(header, netlist)]),
        ".control",
        "echo trim_code = $trim_best",
        "",
        "tran 1n 100n",
        f"wrnodev {folder}/settled.ic",
        "",
        "* every node from 0 V, supply ramped over 1 us",
        "alterparam supply_start=0",
        "reset",
        "tran 2n 2.05u uic",
        *measure("poweron", "2u"),
        ".endc",
        ".end",
    ]) + "\n"


def subckt_lines(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if inside:
        raise StartError(f"subcircuit {name} has no .ends")
    return None


def extracted_members(netlist, instances=INDUCTORS, rails=PAIR_C):
    """Nodes of a flat fl_ind that float with each node of pair C.

    A flat extraction names no trim_cap, so the banks are found through their
    cap_cmim devices: every plate joined to a pair C node through cap_cmim
    alone, and the inner node behind each such device's series resistor.
    A hierarchical fl_ind gives nothing here, because BANKS covers it.
    """
    lines = subckt_lines(netlist, "fl_ind")
    if lines is None:
        raise StartError("the netlist holds no fl_ind")
    caps = []
    for line in lines:
        words = line.lower().split()
        if len(words) >= 4 and words[3] == "cap_cmim":
            caps.append(tuple(words[:3]))

    members = {}
    for rail in rails:
        group, devices = {rail}, set()
        grown = True
        while grown:
            grown = False
            for device, plus, minus in caps:
                if device not in devices and (plus in group or minus in group):
                    devices.add(device)
                    group |= {plus, minus} - {"vss"}
                    grown = True
        nodes = (group - {rail}) | {f"{device}.1" for device in devices}
        for instance in instances:
            members.update({f"{instance}.{node}": f"{instance}.{rail}" for node in nodes})
    return members


def rail_ic(settled, rail_nodes=RAIL_NODES, banks=BANKS, members=None):
    """Settled .ic lines with the rail nodes, and what floats with them, moved.

    Each rail node is set to the parameter start_level. A capacitor bank on a
    rail node moves with it: its plates behind the cap_cmim series resistor,
    and its switched-off units, shift by the same step. Plates held at VSS by
    a closed switch stay there. Banks are named by instance prefix (banks) or
    node by node (members).
    """
    members = members or {}
    try:
        settled_levels = read_settled(settled)
    except BenchError as error:
        raise StartError(str(error)) from None
    missing = [node for node in (*rail_nodes, *banks.values(), *members.values())
               if node not in settled_levels]
    if missing:
        raise StartError(f"no settled voltage for {', '.join(sorted(set(missing)))}")

    lines = []
    for node, level in settled_levels.items():
        prefix = next((prefix for prefix in banks if node.startswith(prefix)), None)
        owner = members.get(node) or (banks[prefix] if prefix else None)
        if node in rail_nodes:
            value = "{start_level}"
        elif owner and abs(level) > HELD_AT_VSS_V:
            value = f"{{start_level + {level - settled_levels[owner]:.6g}}}"
        else:
            value = f"{level:.6g}"
        lines.append(f".ic v({node}) = {value}")
    return lines


def rails_deck(header, netlist, code, vdd, ic_lines):
    lines = [
        "* cmfb_start: pair C and the ladder nodes started at each rail",
        *fixture(header, netlist),
        ".param start_level = 0",
        *ic_lines,
        ".control",
        f"alterparam code={code}",
    ]
    for start, level in (("vdd", vdd), ("vss", 0)):
        # Newton and its stepping honour .ic; the transient fallback would not
        lines += ["", f"alterparam start_level={level}", "reset", "optran 1 1 1 2n 3u 0",
                  "tran 10p 1.05u 0 2n", *measure(start, "1u")]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    return {name: float(value) for name, value in FIGURE.findall(run_deck(folder, name, text))}


def start_errors(figures, vdd):
    """Worst common-mode error of pair C for each start, in mV, and the worst
    distance of a started node from its rail at t = 0, in V."""
    errors, offset = {}, 0.0
    for start in STARTS:
        rail = vdd if start == "vdd" else 0.0
        levels = [f"{start}_node{index}_at_0" for index in range(len(RAIL_NODES))]
        if start == "poweron":
            levels.append(f"{start}_supply_at_0")
        names = [f"{start}_error_{half}_mv" for half in ("p", "n")]
        missing = [name for name in levels + names if name not in figures]
        if missing:
            raise StartError(f"start {start}: no figure {', '.join(missing)}")
        for name in levels:
            distance = abs(figures[name] - rail)
            if not distance <= START_TOLERANCE_V:
                raise StartError(f"start {start}: {name} is {figures[name]:.4f} V, not the {rail} V rail")
            offset = max(offset, distance)
        errors[start] = max(abs(figures[name]) for name in names)
    return errors, offset


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "settled.ic").unlink(missing_ok=True)

    try:
        figures = run_ngspice(folder, "settle", settle_deck(header, netlist, folder))
        if "trim_code" not in figures:
            raise StartError("the trim search printed no code")
        code = int(figures["trim_code"])
        if not (folder / "settled.ic").is_file():
            raise StartError("wrnodev wrote no settled.ic")
        members = extracted_members(Path(netlist).read_text())
        ic_lines = rail_ic((folder / "settled.ic").read_text(), members=members)
        figures.update(run_ngspice(folder, "rails", rails_deck(header, netlist, code, vdd, ic_lines)))
        errors, offset = start_errors(figures, vdd)
    except BenchError as error:
        sys.exit(str(error))

    print(f"trim_code = {code}")
    print(f"start_offset_mv = {1e3 * offset:.4g}")
    for start, error in errors.items():
        print(f"cm_error_{start}_mv = {error:.4g}")
    print(f"cm_error_mv = {max(errors.values()):.4g}")


if __name__ == "__main__":
    main()
