#!/usr/bin/env python3
# ============================================================================
# make_tones.py    writes the tone_*.txt test records
# ============================================================================
# tone_hd3_45.txt is a 5 MHz, 0.2 V tone with HD3 of exactly -45 dBc on a
# 0.5 ns grid, 4 us long, in ngspice wrdata form. The damaged copies are
# cut mid-row, garbled in one field, or stripped of their header. The tests
# write them into their own temporary folder, so none is committed.

import sys
from pathlib import Path

import numpy as np

NAMES = ("tone_hd3_45.txt", "tone_truncated.txt", "tone_garbled.txt", "tone_no_header.txt")


def write_tones(folder):
    folder = Path(folder)
    time = np.arange(8001) * 0.5e-9
    angle = 2 * np.pi * 5e6 * time
    signal = 0.2 * np.sin(angle) + 0.2 * 10 ** (-45 / 20) * np.sin(3 * angle + 0.4)

    rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time, signal)]
    header = " time            out_diff       "
    (folder / "tone_hd3_45.txt").write_text("\n".join([header, *rows]) + "\n")
    (folder / "tone_truncated.txt").write_text("\n".join([header, *rows[:5000], rows[5000][:14]]) + "\n")
    garbled = list(rows)
    garbled[3000] = " 1.50000000e-06  1.2#45e-02 "
    (folder / "tone_garbled.txt").write_text("\n".join([header, *garbled]) + "\n")
    (folder / "tone_no_header.txt").write_text("\n".join(rows) + "\n")
    return folder


if __name__ == "__main__":
    write_tones(sys.argv[1] if len(sys.argv) > 1 else Path.cwd())
