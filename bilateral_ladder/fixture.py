# ============================================================================
# fixture.py    filter fixture lines shared by the command benches
# ============================================================================

from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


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
