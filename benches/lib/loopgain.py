#!/usr/bin/env python3
"""Loop gain phase margin."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.loop import crossings, first_crossing, worst_margin  # noqa: E402


class WrdataError(ValueError):
    pass


def fail(message):
    print(f"loopgain: {message}", file=sys.stderr)
    sys.exit(1)


def read_wrdata(path, real=False):
    """Frequencies and values of one vector as written by ngspice's wrdata.

    A complex vector (ac) has frequency, real and imaginary columns, and a real
    one (the spectra of .noise) has frequency and value. Raises WrdataError.
    """
    columns = 2 if real else 3
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WrdataError(f"{path} is not a text file") from None

    freqs = []
    values = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            fields = []
        if len(fields) != columns:
            expected = "frequency and value" if real else "frequency, real and imaginary parts"
            raise WrdataError(f"{path}:{number}: expected {expected}")
        if not all(math.isfinite(field) for field in fields):
            raise WrdataError(f"{path}:{number}: value is not finite")
        freqs.append(fields[0])
        values.append(fields[1] if real else complex(fields[1], fields[2]))

    if len(freqs) < 2:
        raise WrdataError(f"{path} holds fewer than two points")
    return freqs, values


def main(argv):
    if len(argv) != 3:
        fail("usage: loopgain.py NAME FILE")
    name, path = argv[1], argv[2]
    if not name.isidentifier():
        fail(f"bad figure name {name!r}")

    # read the sweep and search every 0 dB crossing
    try:
        freqs, gain = read_wrdata(path)
        found = crossings(freqs, gain)
    except ValueError as error:
        fail(str(error) if isinstance(error, WrdataError) else f"{path}: {error}")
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
