# ============================================================================
# hd3post.py    HD3 of the hd3 bench's output record
# ============================================================================

import os
import sys
from pathlib import Path

from .distortion import DistortionError, hd3_dbc
from .tables import TableError, read_table

TONE_HZ = 5e6
CYCLES = 10


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "hd3_wave.txt"
    try:
        table = read_table(record, ["time", "out_diff"], least_rows=100)
        print(f"hd3_dbc = {hd3_dbc(table['time'], table['out_diff'], TONE_HZ, CYCLES):.3f}")
    except (TableError, DistortionError) as error:
        sys.exit(f"hd3post: {error}")


if __name__ == "__main__":
    main()
