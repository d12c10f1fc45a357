# ============================================================================
# hd3post.py    HD3 of the hd3 bench's output record
# ============================================================================

import sys

from .distortion import DistortionError, hd3_dbc
from .tables import TableError, read_record

TONE_HZ = 5e6
CYCLES = 10


def main():
    try:
        table = read_record("hd3_wave.txt", ["time", "out_diff"])
        print(f"hd3_dbc = {hd3_dbc(table['time'], table['out_diff'], TONE_HZ, CYCLES):.3f}")
    except (TableError, DistortionError) as error:
        sys.exit(f"hd3post: {error}")


if __name__ == "__main__":
    main()
