"""Input offset spread."""

import math
from typing import NamedTuple


class Spread(NamedTuple):
    sigma: float
    largest: str


def contributions(offset_entries):
    """Each block's sigma referred to the buffer input, in volts."""
    if not offset_entries:
        raise ValueError("no offset entries")
    parts = {}
    for block, entry in offset_entries.items():
        for key in ("sigma", "to_input"):
            if key not in entry:
                raise ValueError(f"offset.{block}: {key} missing")
            if not math.isfinite(entry[key]):
                raise ValueError(f"offset.{block}: {key} is not finite")
        parts[block] = abs(entry["sigma"] * entry["to_input"])
    return parts


def sigma(offset_entries):
    """Input-referred sigma, summed in power over independent blocks, and the largest block."""
    parts = contributions(offset_entries)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return Spread(total, max(parts, key=parts.get))
