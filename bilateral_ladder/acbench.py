# ============================================================================
# acbench.py    trimmed AC response of lpf_top at one corner
# ============================================================================
# Run by the sign-off tool as the ac bench, from the project root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. After the settled
# run, the deck is the filter fixture, the trim search of the other filter
# benches and one sweep at the corner, all in one ngspice session, so that
# a mismatch sample is the same die throughout. The response figures are
# measured here.

import os
import re
import sys
from pathlib import Path

from . import response
from .fixture import BenchError, run_deck, trimmed_ac
from .tables import read_table

CODE = re.compile(r"^trim_code = (\S+)$", re.M)


def deck(header, netlist, folder):
    lines = trimmed_ac(folder, header, netlist, "ac bench of lpf_top", f"{folder}/response.txt")
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "response.txt").unlink(missing_ok=True)
    try:
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        code = CODE.search(run_deck(folder, "ac", text))
    except BenchError as error:
        sys.exit(str(error))
    if not code:
        sys.exit(f"ngspice failed; see {folder / 'ac.log'}")

    table = read_table(folder / "response.txt", ["frequency", "gain"])
    print(f"trim_code = {int(float(code[1]))}")
    for name, value in response.figures(table["frequency"], table["gain"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
