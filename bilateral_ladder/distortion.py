# ============================================================================
# distortion.py    harmonic levels of a coherent tone
# ============================================================================

import numpy as np


class DistortionError(ValueError):
    pass


def harmonic_amplitudes(time, signal, frequency, cycles, harmonics=(1, 3)):
    """Amplitudes of the tone's harmonics over the last whole cycles of a uniform record."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise DistortionError("time and signal need the same length, 16 points at least")
    step = np.diff(time)
    if np.any(step <= 0):
        raise DistortionError("time must rise strictly")
    if np.ptp(step) > 1e-6 * step.mean():
        raise DistortionError("the record is not uniform in time; linearize it first")

    # whole cycles that end on the last sample
    period = 1.0 / frequency
    per_cycle = period / step.mean()
    count = round(per_cycle * cycles)
    if abs(per_cycle * cycles - count) > 1e-6 * count:
        raise DistortionError(f"the time step does not divide {cycles} cycles of {frequency:g} Hz")
    if count > time.size - 1:
        raise DistortionError(f"the record holds {(time[-1] - time[0]) / period:.2f} cycles, {cycles} needed")

    window = signal[-count:] - signal[-count:].mean()
    phase = 2 * np.pi * np.arange(count) / per_cycle
    return {order: float(2 * abs(np.sum(window * np.exp(-1j * order * phase))) / count) for order in harmonics}


def hd3_dbc(time, signal, frequency, cycles):
    levels = harmonic_amplitudes(time, signal, frequency, cycles)
    if levels[1] <= 0:
        raise DistortionError("no fundamental in the record")
    return 20 * np.log10(max(levels[3], 1e-30) / levels[1])


def two_tone_dbc(time, signal, first, second, base, cycles):
    """IM3 and HD3 of two equal tones, each in dBc of the nearer tone.

    IM3 at 2f1-f2 and HD3 at 3f1 are taken against f1, IM3 at 2f2-f1 and
    HD3 at 3f2 against f2. Both tones and their products are whole
    harmonics of base, so the record's last cycles of base hold every one
    of them coherently.
    """
    orders = {}
    for name, frequency in (("first", first), ("second", second), ("im3_low", 2 * first - second),
                            ("im3_high", 2 * second - first), ("hd3_first", 3 * first),
                            ("hd3_second", 3 * second)):
        order = frequency / base
        if frequency <= 0 or abs(order - round(order)) > 1e-9 * order:
            raise DistortionError(f"{frequency:g} Hz is not a whole harmonic of {base:g} Hz")
        orders[name] = round(order)
    levels = harmonic_amplitudes(time, signal, base, cycles, harmonics=tuple(orders.values()))
    amplitude = {name: levels[order] for name, order in orders.items()}

    # two equal tones; one more than 60 dB below the other is missing
    if min(amplitude["first"], amplitude["second"]) <= 1e-3 * max(amplitude["first"], amplitude["second"]):
        raise DistortionError("a tone is missing from the record")
    reference = {"im3_low": "first", "hd3_first": "first", "im3_high": "second", "hd3_second": "second"}
    return {name: float(20 * np.log10(max(amplitude[name], 1e-30) / amplitude[tone]))
            for name, tone in reference.items()}
