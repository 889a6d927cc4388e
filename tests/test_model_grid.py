"""Code map, LED load, output table and the grid's worst points."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import grid, params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "typed_parameters.json"


# Code map and LED load

@pytest.mark.parametrize("leds, code", [(0, 0), (3, 8), (12, 16), (24, 23), (47, 32), (48, 32)])
def test_code_map_follows_the_bench_formula(leds, code):
    # round(32 sqrt(N/48)): 3 LEDs give 8, 12 give 16, 24 give 22.63
    assert grid.code_map(leds) == code


def test_code_map_is_read_from_the_file(tmp_path, monkeypatch):
    path = tmp_path / "code_map.spice"
    path.write_text("* test map\n.func led_code(n) {min(n,\n+ 32)}\n")
    monkeypatch.setattr(grid, "CODE_MAP", path)
    assert grid.code_map(5) == 5
    assert grid.code_map(40) == 32


@pytest.mark.parametrize("text", [
    "* no map\n",
    ".func led_code(n) {n > 3 ? 32 : 0}\n",
    ".func led_code(n) {round(n)}\n",
    ".func led_code(n) {n/3}\n",
    ".func led_code(n) floor(n)\n",
], ids=["absent", "ternary", "unknown_function", "not_a_code", "no_braces"])
def test_garbled_code_map_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "code_map.spice"
    path.write_text(text)
    monkeypatch.setattr(grid, "CODE_MAP", path)
    with pytest.raises(ValueError, match="code_map.spice"):
        grid.code_map(8)


def test_led_capacitance_at_full_drive():
    # 1.30 V across the LED: 8 pF / sqrt(1 - 1.3/2.8) = 10.93 pF of junction,
    # 80.96 ns x 104.17 uA / (2 x 25.87 mV) = 163.0 pF of diffusion
    current = grid.led_current()
    assert current == pytest.approx(5e-3 / 48, rel=1e-12)
    assert grid.led_capacitance(current) == pytest.approx(173.96e-12, rel=1e-3)


def test_leds_to_load_ends():
    assert grid.leds_to_load(0) == (pytest.approx(20e-12), 0.0)
    cload, iload = grid.leds_to_load(48)
    print("48 LEDs", cload, iload)
    assert cload == pytest.approx(20e-12 + 48 * 173.96e-12, rel=1e-3)
    assert iload == pytest.approx(5e-3, rel=1e-12)
    with pytest.raises(ValueError):
        grid.leds_to_load(49)


def test_allowed_takes_one_code_of_bubble():
    # 24 LEDs map to code 23
    assert grid.allowed(23, 24) and grid.allowed(22, 24)
    assert not grid.allowed(21, 24)
    assert grid.allowed(0, 0)


# Output stage table

def test_output_table_interpolates_in_sqrt_current_and_vref():
    table = params.load(CASE).output_table

    # halfway between 0.1 and 1 mA in sqrt(iload), and between 1.5 and 2.7 V
    middle = ((math.sqrt(1e-4) + math.sqrt(1e-3)) / 2) ** 2
    stage = grid.output_stage(table, middle, 1.5)
    assert stage["gm3p"] == pytest.approx(3.0e-3, rel=1e-9)
    stage = grid.output_stage(table, 1e-3, 2.1)
    assert stage["gm3p"] == pytest.approx(3.8e-3, rel=1e-9)
    assert stage["g_out"] == pytest.approx(55e-6, rel=1e-9)

    # the end entries hold outside the current range
    assert grid.output_stage(table, 0.0, 2.7)["gm3n"] == pytest.approx(1.6e-3)
    assert grid.output_stage(table, 6e-3, 1.5)["gm3n"] == pytest.approx(0.5e-3)


def test_output_table_faults_fail():
    table = params.load(CASE).output_table
    with pytest.raises(ValueError, match="outside"):
        grid.output_stage(table, 1e-3, 3.0)
    with pytest.raises(ValueError, match="no entry"):
        grid.output_stage(table[:-1], 1e-3, 1.5)
    with pytest.raises(ValueError, match="twice"):
        grid.output_stage(table + table[:1], 1e-3, 1.5)


# Worst points

def from_points(decibels, degrees):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(degrees))


FREQS = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
WORST_FIRST = from_points([20, -20, -20, 20, 20, -20], [-165, -175, -90, -90, -100, -120])
WORST_LAST = from_points([20, -20, -20, 20, 20, -20], [-90, -110, -120, -100, -150, -170])


@pytest.mark.parametrize("outer, miller, pm, miller_pm", [
    (WORST_FIRST, WORST_LAST, 10, 20),
    (WORST_LAST, WORST_FIRST, 20, 10),
], ids=["outer_worst_first", "outer_worst_last"])
def test_predict_takes_first_crossing_and_worst_margin(monkeypatch, outer, miller, pm, miller_pm):
    # crossings at 3.16 kHz, 316 kHz and 31.6 MHz with margins 10, 90, 70 or 80, 70, 20
    monkeypatch.setattr(grid, "LOOP_FREQS", FREQS)
    monkeypatch.setattr(grid, "outer_loop_gain", lambda p, code, freqs: outer)
    monkeypatch.setattr(grid, "miller_loop_gain", lambda p, code, freqs: miller)
    case = params.load(CASE)
    figures = grid.predict(case.parameters, case.output_table, 5, 20e-12, 1e-3, 1.5)
    print(figures)
    assert figures["ugb_hz"] == pytest.approx(1e3 * 10**0.5, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(pm, abs=1e-9)
    assert figures["miller_pm_deg"] == pytest.approx(miller_pm, abs=1e-9)


def test_predict_without_crossing_fails(monkeypatch):
    monkeypatch.setattr(grid, "LOOP_FREQS", FREQS)
    monkeypatch.setattr(grid, "outer_loop_gain", lambda p, code, freqs: 0.5 * np.ones(6))
    case = params.load(CASE)
    with pytest.raises(ValueError, match="never crosses"):
        grid.predict(case.parameters, case.output_table, 5, 20e-12, 1e-3, 1.5)


def fake_predict(parameters, table, code, cload, iload, vref):
    # margins fall with LEDs and rise with code, lowest of all at code 0 and 48 LEDs
    leds = round((cload - 20e-12) / grid.led_capacitance(grid.led_current()))
    return {"ugb_hz": 1e5, "pm_deg": 60 + code - leds, "miller_pm_deg": 80 - code + leds / 2}


def test_worst_allowed_skips_codes_below_the_bubble(monkeypatch):
    monkeypatch.setattr(grid, "predict", fake_predict)
    worst = grid.worst_allowed(None, None, 1.5)
    print(worst)

    # 48 LEDs allow codes 31 and 32; pm 60 + 31 - 48 = 43, worst Miller at code 32, 0 LEDs
    assert worst["pm_deg"] == pytest.approx(43)
    assert worst["pm_at"] == {"code": 31, "leds": 48}
    assert worst["miller_pm_deg"] == pytest.approx(48)
    assert worst["miller_pm_at"] == {"code": 32, "leds": 0}


def test_typed_case_predicts_at_a_light_load():
    # a sanity point only: the typed case is no measurement
    case = params.load(CASE)
    cload, iload = grid.leds_to_load(0)
    figures = grid.predict(case.parameters, case.output_table, 0, cload, iload, 1.5)
    print(figures)
    assert 1e5 < figures["ugb_hz"] < 5e6
    assert all(np.isfinite(list(figures.values())))


def test_worst_forbidden_walks_only_codes_below_the_bubble(monkeypatch):
    # same margins as above; forbidden points without a crossing are listed, not fatal
    def fake(parameters, table, code, cload, iload, vref):
        leds = round((cload - 20e-12) / grid.led_capacitance(grid.led_current()))
        if code == 0 and leds == 48:
            raise ValueError("outer loop gain never crosses 0 dB")
        return fake_predict(parameters, table, code, cload, iload, vref)
    monkeypatch.setattr(grid, "predict", fake)
    found = grid.worst_forbidden(None, None, 1.5)
    print(found)

    # code 0 with 47 LEDs and code 1 with 48 give 13, and the walk keeps the first
    assert found["pm_deg"] == pytest.approx(13)
    assert found["pm_at"] == {"code": 0, "leds": 47}
    assert found["failed"] == [({"code": 0, "leds": 48}, "outer loop gain never crosses 0 dB")]
    assert all(not grid.allowed(code, leds) for code, leds in grid.forbidden_points())
