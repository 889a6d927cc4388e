"""Offset spread, output noise and the parameter file."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import grid, noise, offset, params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "typed_parameters.json"


def flat(psd, to_input=1.0, unit="V2/Hz"):
    return {"freq_hz": [1.0, 1e7], "psd": [psd, psd], "unit": unit, "to_input": to_input}


def unity(freqs):
    return np.ones_like(freqs)


# Offset spread

def test_one_source_is_scaled_to_the_input():
    # 3 nA of mismatch current through 200 kOhm to the input is 0.6 mV
    spread = offset.sigma({"current_buffer": {"sigma": 3e-9, "unit": "A", "to_input": 2e5}})
    print("sigma", spread)
    assert spread.sigma == pytest.approx(0.6e-3, rel=1e-12)
    assert spread.largest == "current_buffer"


def test_two_sources_add_in_power():
    # 3 mV and 4 mV, independent, give 5 mV
    spread = offset.sigma({"input_stage": {"sigma": 3e-3, "unit": "V", "to_input": 1.0},
                           "second_stage": {"sigma": 2e-3, "unit": "V", "to_input": -2.0}})
    print("sigma", spread)
    assert spread.sigma == pytest.approx(5e-3, rel=1e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")], ids=["a_first", "b_first"])
def test_offset_largest_counts_the_gain_to_the_input(order):
    # a has the smaller sigma but three times the gain: 3 mV against 2 mV
    entries = {"a": {"sigma": 1e-3, "unit": "V", "to_input": 3.0},
               "b": {"sigma": 2e-3, "unit": "V", "to_input": 1.0}}
    spread = offset.sigma({name: entries[name] for name in order})
    assert spread.largest == "a"
    assert spread.sigma == pytest.approx(math.sqrt(13) * 1e-3, rel=1e-12)


def test_offset_without_entries_fails():
    with pytest.raises(ValueError):
        offset.sigma({})


# Output noise

def test_single_pole_integral_matches_the_closed_form():
    # flat 1e-16 V2/Hz through 1/(1 + jf/100 kHz) from 10 Hz to 1 MHz:
    # S0 fp (atan(f2/fp) - atan(f1/fp)) = 1.47103e-11 V2, 3.8354 uVrms
    pole = 1e5
    result = noise.total({"input_stage": flat(1e-16)}, lambda f: 1 / (1 + 1j * f / pole))
    expected = math.sqrt(1e-16 * pole * (math.atan(1e6 / pole) - math.atan(10 / pole)))
    print("noise", result, "expected", expected)
    assert expected == pytest.approx(3.8354e-6, rel=1e-4)
    assert result.total == pytest.approx(expected, rel=1e-3)


def test_two_noise_sources_add_in_power():
    # 9e-16 and 16e-16 V2/Hz over 999 990 Hz at unity gain
    result = noise.total({"a": flat(9e-16), "b": flat(1e-16, to_input=4.0)}, unity)
    expected = math.sqrt(25e-16 * (1e6 - 10))
    print("noise", result, "expected", expected)
    assert result.total == pytest.approx(expected, rel=1e-6)


def test_current_noise_is_referred_through_its_gain():
    # 1 pA/sqrt(Hz) through 10 kOhm is 10 nV/sqrt(Hz)
    result = noise.total({"current_buffer": flat(1e-24, to_input=1e4, unit="A2/Hz")}, unity,
                         f_low=100, f_high=10100)
    assert result.total == pytest.approx(10e-9 * math.sqrt(1e4), rel=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")], ids=["a_first", "b_first"])
def test_noise_largest_counts_the_gain_to_the_input(order):
    # a has the lower density but twice the gain: 4e-16 against 3e-16 V2/Hz
    entries = {"a": flat(1e-16, to_input=2.0), "b": flat(3e-16)}
    result = noise.total({name: entries[name] for name in order}, unity)
    assert result.largest == "a"


def test_density_short_of_the_band_fails():
    entry = {"freq_hz": [100.0, 1e7], "psd": [1e-16, 1e-16], "unit": "V2/Hz", "to_input": 1.0}
    with pytest.raises(ValueError, match="100 to 1e"):
        noise.total({"input_stage": entry}, unity)


def test_buffer_passes_low_frequency_noise_at_unity_gain():
    # the closed loop is flat within 0.1% up to 1 kHz at 20 pF and code 0
    case = params.load(CASE)
    cload, iload = grid.leds_to_load(0)
    result = noise.output_vrms(case.parameters, case.output_table, {"input_stage": flat(1e-16)},
                               0, cload, iload, 1.5, f_low=10, f_high=1e3)
    print("noise to 1 kHz", result)
    assert result.total == pytest.approx(math.sqrt(1e-16 * 990), rel=2e-3)


# Parameter file

def write_case(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_case_file_loads():
    case = params.load(CASE)
    print("gm1", case.parameters.gm1, "output rows", len(case.output_table))
    assert case.parameters.gm1 == 150e-6
    assert len(case.output_table) == 6
    assert set(case.offset) == {"input_stage", "current_buffer"}
    assert case.noise["current_buffer"]["unit"] == "A2/Hz"


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(ValueError, match="absent.json"):
        params.load(path)


def test_bad_json_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(ValueError, match="parameters.json: bad JSON"):
        params.load(path)


@pytest.mark.parametrize("change, key", [
    (lambda data: data.pop("output"), "output"),
    (lambda data: data["offset"]["input_stage"].pop("sigma"), "offset.input_stage.sigma"),
    (lambda data: data["output"][2].pop("g_out"), r"output\[2\].g_out"),
    (lambda data: data["noise"]["input_stage"].pop("to_input"), "noise.input_stage.to_input"),
], ids=["section", "offset_sigma", "output_entry", "noise_gain"])
def test_missing_key_fails(tmp_path, change, key):
    path = write_case(tmp_path, change)
    with pytest.raises(ValueError, match=f"parameters.json: {key}: missing"):
        params.load(path)


@pytest.mark.parametrize("change, key", [
    (lambda data: data["parameters"].update(gm1="150u"), "parameters.gm1"),
    (lambda data: data["parameters"].update(cc=True), "parameters.cc"),
    (lambda data: data["output"][0].update(gm3p=None), r"output\[0\].gm3p"),
    (lambda data: data["offset"]["current_buffer"].update(to_input=float("nan")),
     "offset.current_buffer.to_input"),
    (lambda data: data["noise"]["input_stage"]["psd"].__setitem__(3, "x"),
     r"noise.input_stage.psd\[3\]"),
], ids=["text", "bool", "null", "nan", "psd_text"])
def test_value_that_is_no_number_fails(tmp_path, change, key):
    path = write_case(tmp_path, change)
    with pytest.raises(ValueError, match=f"parameters.json: {key}: .* not"):
        params.load(path)


def test_unknown_parameter_fails(tmp_path):
    path = write_case(tmp_path, lambda data: data["parameters"].update(gm_one=1e-4))
    with pytest.raises(ValueError, match="parameters.gm_one"):
        params.load(path)
