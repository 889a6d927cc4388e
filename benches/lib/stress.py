#!/usr/bin/env python3
"""Largest voltage across the buffer's devices."""

import fnmatch
import sys
from pathlib import Path

import numpy as np


def fail(message):
    print(f"stress: {message}", file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    """Names and data of a binary ngspice raw file holding one real transient plot."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        fail(f"{path} is not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                name = parts[1]
                if name.lower().startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(parts[2])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        fail(f"{path} has no variable or point count")
    if "complex" in fields.get("Flags", ""):
        fail(f"{path} holds complex data")
    if len(names) != count:
        fail(f"{path} lists {len(names)} variables, expected {count}")

    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points or points == 0:
        fail(f"{path} holds {data.size} values, expected {count * points}")
    return names, kinds, data.reshape(points, count)


def widest_spread(names, kinds, data, patterns):
    """Largest difference between any two node voltages of the buffer at one time.

    This bounds the voltage across every device, so it never reads low.
    """
    voltages = [i for i, kind in enumerate(kinds) if kind == "voltage"]
    columns = [i for i in voltages
               if any(fnmatch.fnmatch(names[i].lower(), pattern.lower()) for pattern in patterns)]
    for pattern in patterns:
        if not any(fnmatch.fnmatch(names[i].lower(), pattern.lower()) for i in voltages):
            fail(f"no node voltage matches {pattern!r}")
    nodes = data[:, columns]
    if not np.all(np.isfinite(nodes)):
        fail("a node voltage is not finite")
    # ground is a terminal of the buffer too
    spread = np.maximum(nodes.max(axis=1), 0.0) - np.minimum(nodes.min(axis=1), 0.0)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(data[worst, 0])


def main(argv):
    if len(argv) < 3:
        fail("usage: stress.py RAWFILE PATTERN...")
    names, kinds, data = read_raw(argv[1])
    if names[0].lower() != "time":
        fail(f"{argv[1]} is not a transient")
    print(f"stress: read {data.shape[1]} vectors at {data.shape[0]} points", file=sys.stderr)
    value, when = widest_spread(names, kinds, data, argv[2:])
    print(f"vmax_v = {value:.6g}")
    print(f"vmax_time_us = {when * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv)
