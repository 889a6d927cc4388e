#!/usr/bin/env python3
"""Loop gain phase margin."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.loop import crossings, first_crossing, worst_margin  # noqa: E402


def fail(message):
    print(f"loopgain: {message}", file=sys.stderr)
    sys.exit(1)


def read_wrdata(path):
    """Frequency, real and imaginary columns as written by ngspice's wrdata."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")

    freqs = []
    gain = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3:
            fail(f"{path}:{number}: expected frequency, real and imaginary parts")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path}:{number}: value is not finite")
        freqs.append(values[0])
        gain.append(complex(values[1], values[2]))

    if not freqs:
        fail(f"{path} holds no data")
    return freqs, gain


def main(argv):
    if len(argv) != 3:
        fail("usage: loopgain.py NAME FILE")
    name, path = argv[1], argv[2]
    if not name.isidentifier():
        fail(f"bad figure name {name!r}")

    # read the sweep and search every 0 dB crossing
    freqs, gain = read_wrdata(path)
    try:
        found = crossings(freqs, gain)
    except ValueError as error:
        fail(f"{path}: {error}")
    if not found:
        fail(f"{path}: loop gain never crosses 0 dB")

    # Report progress only once the file is known good, so a failure leaves one line.
    print(f"loopgain: read {len(freqs)} points from {path}, {freqs[0]:.4g} to "
          f"{freqs[-1]:.4g} Hz, {len(found)} crossing(s)", file=sys.stderr)

    # report figures
    print(f"{name}_deg = {worst_margin(found):.6g}")
    print(f"{name}_ugb_hz = {first_crossing(found).frequency_hz:.6g}")
    print(f"{name}_crossings = {len(found)}")


if __name__ == "__main__":
    main(sys.argv)
