"""Model parameter file reader."""

import json
import math
from dataclasses import fields, replace
from pathlib import Path
from typing import NamedTuple

from model.small_signal import Parameters

HEADER = ("corner", "process", "vdd", "temp")
SECTIONS = ("parameters", "output", "offset", "noise", "sources")
OUTPUT_KEYS = ("iload", "vref", "gm3p", "gm3n", "g_out", "c_out")
OFFSET_UNITS = ("V", "A")
NOISE_UNITS = ("V2/Hz", "A2/Hz")

# The load is a bench setting, and the output table sets the output stage.
NOT_MEASURED = ("cload",)


class ParameterFile(NamedTuple):
    parameters: Parameters
    output_table: list
    offset: dict
    noise: dict


class _Reader:
    def __init__(self, path):
        self.path = Path(path)

    def fail(self, key, problem):
        raise ValueError(f"{self.path}: {key}: {problem}")

    def get(self, table, key, where):
        if not isinstance(table, dict):
            self.fail(where, "is not a table")
        if key not in table:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return table[key]

    def number(self, value, where):
        # bool is an int in Python, and true is no number here
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(where, f"{value!r} is not finite")
        return float(value)

    def positive(self, value, where):
        value = self.number(value, where)
        if value <= 0:
            self.fail(where, f"{value!r} is not positive")
        return value

    def text(self, value, where):
        if not isinstance(value, str) or not value.strip():
            self.fail(where, f"{value!r} is not a text")
        return value


def _read(path):
    reader = _Reader(path)

    # read the JSON
    try:
        text = reader.path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{reader.path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{reader.path}: cannot read: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{reader.path}: bad JSON: {error}") from None
    if not isinstance(data, dict):
        reader.fail("(top)", "is not a table")
    for key in HEADER + SECTIONS:
        reader.get(data, key, "")
    return reader, data


def _header(reader, data):
    header = {"corner": reader.text(data["corner"], "corner"),
              "process": reader.text(data["process"], "process"),
              "vdd": reader.positive(data["vdd"], "vdd"),
              "temp": reader.number(data["temp"], "temp")}
    return header


def _parameters(reader, data):
    given = data["parameters"]
    if not isinstance(given, dict):
        reader.fail("parameters", "is not a table")
    known = {field.name for field in fields(Parameters)}
    values = {}
    for name, value in given.items():
        where = f"parameters.{name}"
        if name not in known:
            reader.fail(where, "is no field of the node model")
        if name in NOT_MEASURED:
            reader.fail(where, "is set by the load point, not by a block")
        values[name] = reader.number(value, where)
    if not values:
        reader.fail("parameters", "holds no value")
    unset = known - set(values) - set(NOT_MEASURED) - set(OUTPUT_KEYS)
    return replace(Parameters(), **values), sorted(unset)


def _output(reader, data):
    known = {field.name for field in fields(Parameters)}
    rows = data["output"]
    if not isinstance(rows, list) or not rows:
        reader.fail("output", "is not a list of entries")
    table = []
    for index, row in enumerate(rows):
        where = f"output[{index}]"
        entry = {}
        for key in OUTPUT_KEYS:
            value = reader.get(row, key, where)
            if key == "iload":
                entry[key] = reader.number(value, f"{where}.{key}")
                if entry[key] < 0:
                    reader.fail(f"{where}.{key}", "is negative")
            else:
                entry[key] = reader.positive(value, f"{where}.{key}")

        # the driver's other fields at this point, where the bench gives them
        for key, value in row.items():
            if key in OUTPUT_KEYS:
                continue
            if key not in known or key in NOT_MEASURED:
                reader.fail(f"{where}.{key}", "is no field of the node model's driver")
            entry[key] = reader.number(value, f"{where}.{key}")
        table.append(entry)
    return table


def _offset(reader, data):
    entries = data["offset"]
    if not isinstance(entries, dict) or not entries:
        reader.fail("offset", "holds no block")
    result = {}
    for block, entry in entries.items():
        where = f"offset.{block}"
        unit = reader.get(entry, "unit", where)
        if unit not in OFFSET_UNITS:
            reader.fail(f"{where}.unit", f"{unit!r} is not one of {', '.join(OFFSET_UNITS)}")
        sigma = reader.number(reader.get(entry, "sigma", where), f"{where}.sigma")
        if sigma < 0:
            reader.fail(f"{where}.sigma", "is negative")
        to_input = reader.number(reader.get(entry, "to_input", where), f"{where}.to_input")
        result[block] = {"sigma": sigma, "unit": unit, "to_input": to_input}
    return result


def _noise(reader, data):
    entries = data["noise"]
    if not isinstance(entries, dict) or not entries:
        reader.fail("noise", "holds no block")
    result = {}
    for block, entry in entries.items():
        where = f"noise.{block}"
        unit = reader.get(entry, "unit", where)
        if unit not in NOISE_UNITS:
            reader.fail(f"{where}.unit", f"{unit!r} is not one of {', '.join(NOISE_UNITS)}")
        freqs = reader.get(entry, "freq_hz", where)
        psd = reader.get(entry, "psd", where)
        if not isinstance(freqs, list) or len(freqs) < 2:
            reader.fail(f"{where}.freq_hz", "needs two frequencies or more")
        if not isinstance(psd, list) or len(psd) != len(freqs):
            reader.fail(f"{where}.psd", "needs one density for each frequency")
        freqs = [reader.positive(value, f"{where}.freq_hz[{i}]") for i, value in enumerate(freqs)]
        psd = [reader.number(value, f"{where}.psd[{i}]") for i, value in enumerate(psd)]
        if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
            reader.fail(f"{where}.freq_hz", "does not rise strictly")
        if any(value < 0 for value in psd):
            reader.fail(f"{where}.psd", "has a negative density")
        to_input = reader.number(reader.get(entry, "to_input", where), f"{where}.to_input")
        result[block] = {"freq_hz": freqs, "psd": psd, "unit": unit, "to_input": to_input}
    return result


def _sources(reader, data):
    sources = data["sources"]
    if not isinstance(sources, dict):
        reader.fail("sources", "is not a table")
    for name, text in sources.items():
        reader.text(text, f"sources.{name}")
    return sources


def load(path):
    """Parameters, output table, offset and noise entries of one corner."""
    reader, data = _read(path)
    _header(reader, data)
    _sources(reader, data)
    parameters, _ = _parameters(reader, data)
    return ParameterFile(parameters, _output(reader, data), _offset(reader, data),
                         _noise(reader, data))


def describe(path):
    """Corner, supply, temperature, and the node model fields that the file leaves at their defaults."""
    reader, data = _read(path)
    header = _header(reader, data)
    _, defaulted = _parameters(reader, data)
    header["defaulted"] = defaulted
    header["sources"] = _sources(reader, data)
    return header
