# ============================================================================
# response.py    corner, ripple, attenuation and gain of a low-pass
# ============================================================================

import numpy as np

REFERENCE_HZ = 1e6
RIPPLE_BAND_HZ = (1e5, 18e6)
STOPBAND_HZ = 40e6


class ResponseError(ValueError):
    pass


def to_db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise ResponseError("magnitude must be positive to be taken in dB")
    return 20 * np.log10(magnitude)


def _checked(frequency, gain_db):
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.size < 2:
        raise ResponseError("frequency and gain need the same length, two points at least")
    if np.any(np.diff(frequency) <= 0):
        raise ResponseError("frequency must rise strictly")
    return frequency, gain_db


def level_db(frequency, gain_db, at_hz):
    """Gain at one frequency, interpolated on a log frequency axis."""
    frequency, gain_db = _checked(frequency, gain_db)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ResponseError(f"{at_hz:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at_hz), np.log(frequency), gain_db))


def corner_hz(frequency, gain_db, reference_db, drop_db=3.0):
    """First frequency at which the gain falls drop_db below the reference."""
    frequency, gain_db = _checked(frequency, gain_db)
    level = reference_db - drop_db
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0:
        raise ResponseError(f"the gain never falls to {level:.2f} dB")
    index = below[0]
    if index == 0:
        raise ResponseError("the gain is already below the corner level at the first point")

    # crossing between index-1 and index, linear in dB against log f
    lower, upper = gain_db[index - 1], gain_db[index]
    share = (lower - level) / (lower - upper)
    log_f = np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    return float(np.exp(log_f))


def ripple_db(frequency, gain_db, band_hz=RIPPLE_BAND_HZ):
    """Peak-to-peak gain over the band, its ends interpolated."""
    frequency, gain_db = _checked(frequency, gain_db)
    start, stop = band_hz
    inside = gain_db[(frequency > start) & (frequency < stop)]
    levels = np.concatenate([inside, [level_db(frequency, gain_db, start), level_db(frequency, gain_db, stop)]])
    return float(levels.max() - levels.min())


def figures(frequency, magnitude):
    """The response rows of the filter from one AC sweep of the output magnitude."""
    gain_db = to_db(magnitude)
    reference = level_db(frequency, gain_db, REFERENCE_HZ)
    return {
        "gain_db": reference,
        "f3db_mhz": corner_hz(frequency, gain_db, reference) / 1e6,
        "ripple_db": ripple_db(frequency, gain_db),
        "atten40_db": reference - level_db(frequency, gain_db, STOPBAND_HZ),
    }

