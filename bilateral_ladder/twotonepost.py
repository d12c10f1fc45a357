# ============================================================================
# twotonepost.py    IM3 and HD3 of the two_tone bench's output record
# ============================================================================
# The tones are 4.5 and 5.5 MHz, so every product is a whole harmonic of
# 0.5 MHz, and the bench writes two of its 2 us periods after settling.

import sys

from .distortion import DistortionError, two_tone_dbc
from .tables import TableError, read_record

FIRST_HZ = 4.5e6
SECOND_HZ = 5.5e6
BASE_HZ = 0.5e6
CYCLES = 2


def main():
    try:
        table = read_record("two_tone_wave.txt", ["time", "out_diff"])
        levels = two_tone_dbc(table["time"], table["out_diff"], FIRST_HZ, SECOND_HZ, BASE_HZ, CYCLES)
    except (TableError, DistortionError) as error:
        sys.exit(f"twotonepost: {error}")
    print(f"im3_low_dbc = {levels['im3_low']:.3f}")
    print(f"im3_high_dbc = {levels['im3_high']:.3f}")
    print(f"im3_dbc = {max(levels['im3_low'], levels['im3_high']):.3f}")
    print(f"hd3_first_dbc = {levels['hd3_first']:.3f}")
    print(f"hd3_second_dbc = {levels['hd3_second']:.3f}")


if __name__ == "__main__":
    main()
