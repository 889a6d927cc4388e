"""Integrated output noise."""

import math
from typing import NamedTuple

import numpy as np

from model.grid import closed_loop

POINTS_PER_DECADE = 50


class Noise(NamedTuple):
    total: float
    largest: str


def input_density(entry, freqs, block="block"):
    """Density referred to the buffer input, V2/Hz, interpolated in log-log."""
    table_freqs = np.asarray(entry["freq_hz"], dtype=float)
    psd = np.asarray(entry["psd"], dtype=float)
    if freqs[0] < table_freqs[0] * (1 - 1e-9) or freqs[-1] > table_freqs[-1] * (1 + 1e-9):
        raise ValueError(f"noise.{block}: density covers {table_freqs[0]:g} to "
                         f"{table_freqs[-1]:g} Hz, not {freqs[0]:g} to {freqs[-1]:g} Hz")
    referred = psd * entry["to_input"] ** 2

    # a zero density has no logarithm, so interpolate those spans linearly
    if np.all(referred > 0):
        return np.exp(np.interp(np.log(freqs), np.log(table_freqs), np.log(referred)))
    return np.interp(freqs, table_freqs, referred)


def integration_grid(f_low, f_high):
    if not 0 < f_low < f_high:
        raise ValueError(f"bad noise band {f_low:g} to {f_high:g} Hz")
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high),
                       max(2, int(math.ceil(decades * POINTS_PER_DECADE)) + 1))


def contributions(noise_entries, gain, f_low, f_high):
    """Each block's output noise power, V2, for a closed-loop gain function of frequency."""
    if not noise_entries:
        raise ValueError("no noise entries")
    freqs = integration_grid(f_low, f_high)
    magnitude = np.abs(np.asarray(gain(freqs))) ** 2
    if magnitude.shape != freqs.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("closed-loop gain is not finite over the band")
    return {block: float(np.trapezoid(input_density(entry, freqs, block) * magnitude, freqs))
            for block, entry in noise_entries.items()}


def total(noise_entries, gain, f_low=10.0, f_high=1e6):
    """Output noise in Vrms, summed in power over blocks, and the largest block."""
    parts = contributions(noise_entries, gain, f_low, f_high)
    return Noise(math.sqrt(sum(parts.values())), max(parts, key=parts.get))


def output_vrms(parameters, output_table, noise_entries, code, cload, iload, vref,
                f_low=10.0, f_high=1e6):
    """Output noise at one point of the grid, in Vrms, and the largest block."""
    def gain(freqs):
        return closed_loop(parameters, output_table, code, cload, iload, vref, freqs)
    return total(noise_entries, gain, f_low, f_high)
