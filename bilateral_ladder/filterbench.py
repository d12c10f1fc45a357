# ============================================================================
# filterbench.py    a filter deck of benches/ after its settled run
# ============================================================================
# Run by the sign-off tool as a command bench, from the project root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, for a deck that
# includes filter_fixture.inc and trim_search.ctl. The deck's elements run
# once settled at code 3 for the nodesets, then the deck runs whole with
# them. ngspice's output is passed on, so the deck's figures are printed as
# a plain deck prints them.

import argparse
import os
import re
import sys
from pathlib import Path

from . import hd3post, twotonepost
from .fixture import BENCHES, BenchError, run_deck, trimmed

TRIM_SEARCH = re.compile(r"^\s*\.include\s+\"?trim_search\.ctl\"?\s*$", re.I)
FIXTURE = re.compile(r"^\s*\.include\s+\"?filter_fixture\.inc\"?\s*$", re.I)
POSTS = {"hd3": hd3post.main, "two_tone": twotonepost.main}


def split_deck(text, header, netlist):
    """The deck's circuit lines and the lines from the trim search on.

    The netlist is included first and the header last, so that a corner's
    own parameters override the deck's. The deck's own .options lines are
    given again after the header, so that they override its options.
    """
    lines = text.splitlines()
    searches = [index for index, line in enumerate(lines) if TRIM_SEARCH.match(line)]
    if len(searches) != 1:
        raise BenchError(f"the deck includes trim_search.ctl {len(searches)} times, not once")
    if not any(FIXTURE.match(line) for line in lines[:searches[0]]):
        raise BenchError("the deck does not include filter_fixture.inc before its trim search")

    title = lines[0]
    body = [f'.include "{BENCHES}/filter_fixture.inc"' if FIXTURE.match(line) else line
            for line in lines[1:searches[0]]]
    options = [line for line in body if line.lower().startswith(".option")]
    circuit = [title, f'.include "{netlist}"', *body, f'.include "{header}"', *options]
    return circuit, lines[searches[0] + 1:]


def main():
    parser = argparse.ArgumentParser(description="a filter deck of benches/ after its settled run")
    parser.add_argument("bench", help="deck name in benches/, without .sp")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = BENCHES / f"{arguments.bench}.sp"
    try:
        circuit, rest = split_deck(deck.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        text = "\n".join([*trimmed(folder, circuit), *rest]) + "\n"
        output = run_deck(folder, arguments.bench, text)
    except (BenchError, OSError) as error:
        sys.exit(f"{arguments.bench}: {error}")

    print(output, end="")
    sys.stdout.flush()
    if arguments.bench in POSTS:
        POSTS[arguments.bench]()


if __name__ == "__main__":
    main()
