#!/usr/bin/env python3
"""Largest voltage across one device of the buffer."""

import itertools
import re
import sys
from pathlib import Path

import numpy as np

# kit devices by terminal names, in the order of their subcircuit pins
MOS = {name: ("d", "g", "s", "b")
       for name in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")}
MIM = {"cap_cmim": ("plus", "minus"), "cap_rfcmim": ("plus", "minus", "bn")}
JUDGED = {**MOS, **MIM}

# Resistors and wire loads carry no oxide or junction limit of their own, so
# they are passed over; any other part fails the run until it is listed here.
PASSIVE = {"rppd": 3, "rsil": 3, "rhigh": 3, "cparasitic": 2}
PRIMITIVE_PASSIVES = "rcl"

GROUND = ("0", "gnd")
PAIR_NAMES = {("g", "s"): "Vgs", ("d", "s"): "Vds", ("d", "g"): "Vgd",
              ("g", "b"): "Vgb", ("d", "b"): "Vdb", ("s", "b"): "Vsb"}


class StressError(Exception):
    pass


def fail(message):
    print(f"stress: {message}", file=sys.stderr)
    sys.exit(1)


# Netlist

def tokens(text):
    """Split a card on blanks, keeping braces and quotes whole."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    words, word, depth, quote = [], "", 0, ""
    for char in text:
        if quote:
            word += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            quote = char
            word += char
        elif char == "{":
            depth += 1
            word += char
        elif char == "}":
            depth -= 1
            word += char
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth or quote:
        raise StressError(f"unbalanced brace or quote in '{text}'")
    if word:
        words.append(word)
    return words


def cards(path, title=True, seen=None):
    """(place, text) of each card of a deck and the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise StressError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")

    joined = []
    for number, line in enumerate(lines, start=1):
        if title and number == 1:
            continue
        line = re.split(r";|\s\$\s|\s\$$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((f"{path.name}:{number}", line))

    in_control = False
    for place, text in joined:
        word = text.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include" or word == ".inc":
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise StressError(f"{place}: .include names no file")
            name = parts[1].strip().strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            yield from cards(included, title=False, seen=seen)
        else:
            yield place, text


def read_netlist(path):
    """Subcircuits and top-level elements of a deck, each element as (place, name, words)."""
    subcircuits = {}
    top = []
    current = None
    for place, text in cards(path):
        words = tokens(text)
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise StressError(f"{place}: .subckt inside .subckt {current[0]}")
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            if len(words) < 2:
                raise StressError(f"{place}: .subckt without a name")
            current = (words[1].lower(), ports, [])
        elif first == ".ends":
            if current is None:
                raise StressError(f"{place}: .ends without .subckt")
            if current[0] in subcircuits:
                raise StressError(f"{place}: subcircuit {current[0]} defined twice")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif first in (".if", ".elseif", ".else", ".endif"):
            raise StressError(f"{place}: conditional netlists are not read")
        elif first.startswith("."):
            continue
        elif not first[0].isalpha():
            raise StressError(f"{place}: cannot read '{text.strip()}'")
        else:
            (top if current is None else current[2]).append((place, first, words))
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance_parts(place, words):
    """Nodes and subcircuit name of an X card."""
    head = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        head.append(word.lower())
    if len(head) < 2:
        raise StressError(f"{place}: cannot read instance '{' '.join(words)}'")
    return head[:-1], head[-1]


def devices_below(netlist, instance):
    """Each judged device under a top-level instance: (name, kind, pins, nodes)."""
    subcircuits, top = netlist
    found = [(place, words) for place, name, words in top if name == instance.lower()]
    if len(found) != 1:
        raise StressError(f"the netlist has {len(found)} top-level instances named {instance}")
    place, words = found[0]
    nodes, kind = instance_parts(place, words)
    result = []
    expand(subcircuits, instance.lower(), kind, nodes, place, result, set())
    if not result:
        raise StressError(f"{instance} holds no judged device")
    return result


def expand(subcircuits, path, kind, nodes, place, result, parents):
    if kind not in subcircuits:
        raise StressError(f"{place}: {path} is a {kind}, which is neither judged nor defined")
    if kind in parents:
        raise StressError(f"{place}: {kind} contains itself")
    ports, elements = subcircuits[kind]
    if len(ports) != len(nodes):
        raise StressError(f"{place}: {path} connects {len(nodes)} nodes to {kind}, "
                          f"which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, f"{path}.{name}")

    for place, name, words in elements:
        child = f"{path}.{name}"
        if name[0] == "x":
            local, child_kind = instance_parts(place, words)
            if child_kind in JUDGED:
                pins = JUDGED[child_kind]
                if len(local) != len(pins):
                    raise StressError(f"{place}: {child} has {len(local)} nodes, a {child_kind} has {len(pins)}")
                result.append((child, child_kind, pins, tuple(node(n) for n in local)))
            elif child_kind in PASSIVE:
                if len(local) != PASSIVE[child_kind]:
                    raise StressError(f"{place}: {child} has {len(local)} nodes, a {child_kind} has "
                                      f"{PASSIVE[child_kind]}")
            else:
                expand(subcircuits, child, child_kind, [node(n) for n in local], place, result,
                       parents | {kind})
        elif name[0] in PRIMITIVE_PASSIVES:
            if len(words) < 4:
                raise StressError(f"{place}: cannot read '{' '.join(words)}'")
        else:
            raise StressError(f"{place}: {child} is a part that this check cannot judge")


# Raw file

def read_raw(path):
    """Names and data of a binary ngspice raw file holding one real transient plot."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    kinds = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                name = parts[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(parts[2])
            else:
                raise StressError(f"{path}: cannot read variable line '{line}'")
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data")
    if len(names) != count:
        raise StressError(f"{path} lists {len(names)} variables, expected {count}")
    if not names or names[0] != "time":
        raise StressError(f"{path} is not a transient")

    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points or points < 2:
        raise StressError(f"{path} holds {data.size} values, expected {count * points}")
    return names, kinds, data.reshape(points, count)


# Measurement

def terminal_nodes(devices):
    return sorted({n for _, _, _, nodes in devices for n in nodes if n != "0"})


def node_voltages(names, kinds, data, wanted):
    """Columns of the wanted nodes; ground is a column of zeros at index 0."""
    column = {name: i for i, (name, kind) in enumerate(zip(names, kinds)) if kind == "voltage"}
    missing = [n for n in wanted if n not in column]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise StressError(f"the raw file lacks {len(missing)} device nodes: {shown}")
    voltages = np.zeros((data.shape[0], len(wanted) + 1))
    voltages[:, 1:] = data[:, [column[n] for n in wanted]]
    if not np.all(np.isfinite(voltages)):
        raise StressError("a node voltage is not finite")
    index = {"0": 0, **{n: i + 1 for i, n in enumerate(wanted)}}
    return voltages, index


def largest_device_voltage(devices, voltages, index, time):
    """Worst terminal-to-terminal voltage of any device: (volts, device, pair, time)."""
    best = (-1.0, None, None, None)
    for name, kind, pins, nodes in devices:
        columns = voltages[:, [index[n] for n in nodes]]
        for a, b in itertools.combinations(range(len(pins)), 2):
            swing = np.abs(columns[:, a] - columns[:, b])
            worst = int(np.argmax(swing))
            if swing[worst] > best[0]:
                pair = PAIR_NAMES.get(tuple(sorted((pins[a], pins[b]))), f"V({pins[a]}, {pins[b]})")
                best = (float(swing[worst]), (name, kind, pins, nodes), pair, float(time[worst]))
    return best


def widest_spread(voltages, time):
    """Largest difference between any two device nodes at one time, ground included."""
    spread = voltages.max(axis=1) - voltages.min(axis=1)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(time[worst])


def write_saves(netlist_path, instance, output):
    output = Path(output)
    output.unlink(missing_ok=True)
    devices = devices_below(read_netlist(netlist_path), instance)
    nodes = terminal_nodes(devices)
    # A save inside a sourced script is dropped before the next analysis, so
    # the script only sets a list that the deck saves.
    lines = ["*ng_script", "set stress_nodes = ( " + " ".join(nodes[:8]) + " )"]
    for start in range(8, len(nodes), 8):
        lines.append("set stress_nodes = ( $stress_nodes " + " ".join(nodes[start:start + 8]) + " )")
    output.write_text("\n".join(lines) + "\n")
    print(f"stress: {len(devices)} devices under {instance}, {len(nodes)} nodes to save", file=sys.stderr)


def measure(netlist_path, raw_path, instance):
    devices = devices_below(read_netlist(netlist_path), instance)
    print(f"stress: {len(devices)} devices under {instance}", file=sys.stderr)
    names, kinds, data = read_raw(raw_path)
    print(f"stress: read {data.shape[1]} vectors at {data.shape[0]} points", file=sys.stderr)
    wanted = terminal_nodes(devices)
    voltages, index = node_voltages(names, kinds, data, wanted)
    time = data[:, 0]

    value, device, pair, when = largest_device_voltage(devices, voltages, index, time)
    spread, spread_when = widest_spread(voltages, time)

    name, kind, pins, nodes = device
    terminals = ", ".join(f"{pin} {node}" for pin, node in zip(pins, nodes))
    print(f"stress: largest is {pair} of {name} ({kind}; {terminals}) at {when * 1e6:.4f} us",
          file=sys.stderr)
    print(f"vmax_v = {value:.6g}")
    print(f"vmax_time_us = {when * 1e6:.6g}")
    print(f"spread_v = {spread:.6g}")
    print(f"spread_time_us = {spread_when * 1e6:.6g}")


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "saves":
            write_saves(argv[2], argv[3], argv[4])
        elif len(argv) == 5 and argv[1] == "measure":
            measure(argv[2], argv[3], argv[4])
        else:
            fail("usage: stress.py saves NETLIST INSTANCE OUTPUT | measure NETLIST RAWFILE INSTANCE")
    except StressError as error:
        fail(str(error))


if __name__ == "__main__":
    main(sys.argv)
