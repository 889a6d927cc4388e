"""Loop gain crossings."""

from typing import NamedTuple

import numpy as np


class Crossing(NamedTuple):
    frequency_hz: float
    margin_deg: float


def _check(freqs, gain):
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    if freqs.ndim != 1 or gain.ndim != 1:
        raise ValueError("frequencies and gain must be one-dimensional")
    if freqs.size != gain.size:
        raise ValueError(f"{freqs.size} frequencies but {gain.size} gain values")
    if freqs.size < 2:
        raise ValueError("at least two points are needed")
    if not np.all(np.isfinite(freqs)):
        raise ValueError("frequencies must be finite")
    if not np.all(np.isfinite(gain)):
        raise ValueError("gain must be finite")
    if np.any(freqs <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be strictly increasing")

    # A zero sample has no phase and no log magnitude.
    if np.any(gain == 0):
        raise ValueError("gain is exactly zero at some frequency")
    return freqs, gain


def crossings(freqs, gain):
    """Every frequency where |T| passes through 1, with 180 + phase(T) there.

    The phase is unwrapped along the sweep from the first sample's phase in
    (-180, 180] and the margin is not wrapped afterwards. A sweep that only
    touches |T| = 1 and turns back has no crossing there.
    """
    freqs, gain = _check(freqs, gain)

    # unwrap the phase from the first sample
    phase = np.angle(gain)
    if phase[0] <= -np.pi:
        phase[0] += 2 * np.pi
    phase = np.unwrap(phase)

    log_freq = np.log10(freqs)
    log_mag = np.log10(np.abs(gain))
    side = np.sign(log_mag)

    # pair each sample off 0 dB with the next one off 0 dB
    found = []
    previous = None
    for index in np.flatnonzero(side):
        if previous is not None and side[index] != side[previous]:
            if index == previous + 1:
                step = -log_mag[previous] / (log_mag[index] - log_mag[previous])
                where = log_freq[previous] + step * (log_freq[index] - log_freq[previous])
                angle = phase[previous] + step * (phase[index] - phase[previous])
                found.append(Crossing(float(10 ** where), float(180 + np.degrees(angle))))
            else:
                # Samples exactly at 0 dB lie between, so the first of them is the crossing.
                exact = previous + 1
                found.append(Crossing(float(freqs[exact]), float(180 + np.degrees(phase[exact]))))
        previous = index
    return found


def worst_margin(found):
    """Lowest margin in degrees over the crossings."""
    if not found:
        raise ValueError("no 0 dB crossing")
    return min(crossing.margin_deg for crossing in found)


def first_crossing(found):
    """Crossing at the lowest frequency."""
    if not found:
        raise ValueError("no 0 dB crossing")
    return min(found, key=lambda crossing: crossing.frequency_hz)
