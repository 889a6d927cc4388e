"""Loop gain crossing search."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import crossings, first_crossing, worst_margin  # noqa: E402

SCRIPT = ROOT / "benches" / "lib" / "loopgain.py"


def sweep(per_decade=50, start=0, stop=9):
    return np.logspace(start, stop, (stop - start) * per_decade + 1)


def two_pole(freqs, gain, f1, f2):
    return gain / ((1 + 1j * freqs / f1) * (1 + 1j * freqs / f2))


def from_points(decibels, degrees):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(degrees))


def write_wrdata(path, freqs, gain):
    # same layout as ngspice's wrdata for one complex vector
    with open(path, "w") as out:
        for f, t in zip(freqs, gain):
            out.write(f" {f:.8e} {t.real: .8e} {t.imag: .8e} \n")


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        key, value = line.split(" = ")
        values[key] = float(value)
    return values


# Single and two-pole loops

def test_single_pole():
    gain, pole = 1000.0, 1e3
    freqs = sweep(10)
    found = crossings(freqs, gain / (1 + 1j * freqs / pole))

    expected_hz = pole * math.sqrt(gain**2 - 1)
    expected_deg = 90 + math.degrees(math.atan(1 / math.sqrt(gain**2 - 1)))
    assert len(found) == 1
    assert found[0].frequency_hz == pytest.approx(expected_hz, rel=0.01)
    assert found[0].margin_deg == pytest.approx(expected_deg, abs=0.5)


def test_two_pole():
    gain, f1, f2 = 1000.0, 1e3, 1e6
    freqs = sweep()
    found = crossings(freqs, two_pole(freqs, gain, f1, f2))

    # solve |T|^2 = 1 as a quadratic in f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - gain**2
    expected_hz = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_deg = 180 - math.degrees(math.atan(expected_hz / f1) + math.atan(expected_hz / f2))

    assert len(found) == 1
    assert found[0].frequency_hz == pytest.approx(expected_hz, rel=0.01)
    assert found[0].margin_deg == pytest.approx(expected_deg, abs=0.5)
    assert expected_deg == pytest.approx(51.9, abs=0.1)


# Several crossings

def test_resonant_peak_three_crossings():
    gain, pole, f0, q = 1000.0, 1e3, 4e6, 8.0
    freqs = sweep(200)
    found = crossings(freqs, gain / (1 + 1j * freqs / pole)
                      / (1 - (freqs / f0) ** 2 + 1j * freqs / (q * f0)))

    # solve |T|^2 = 1 as a cubic in f^2
    a, b, c = 1 / pole**2, 1 / f0**2, 1 / (q * f0) ** 2
    roots = np.roots([a * b * b, b * b - 2 * a * b + a * c, a - 2 * b + c, 1 - gain**2])
    expected_hz = np.sqrt(np.sort(roots.real))
    expected_deg = 180 - np.degrees(np.arctan(expected_hz / pole)
                                    + np.arctan2(expected_hz / (q * f0), 1 - (expected_hz / f0) ** 2))

    assert len(found) == 3
    for crossing, hz, deg in zip(found, expected_hz, expected_deg):
        assert crossing.frequency_hz == pytest.approx(hz, rel=0.01)
        assert crossing.margin_deg == pytest.approx(deg, abs=0.5)
    assert worst_margin(found) == pytest.approx(expected_deg[2], abs=0.5)
    assert worst_margin(found) < 0
    assert first_crossing(found).frequency_hz == pytest.approx(expected_hz[0], rel=0.01)


@pytest.mark.parametrize("degrees, margins, worst", [
    ([-110, -150, -90, -90, -100, -120], [50, 90, 70], 50),
    ([-90, -110, -120, -100, -150, -190], [80, 70, 10], 10),
], ids=["worst_first", "worst_last"])
def test_three_crossings_worst_picked(degrees, margins, worst):
    # Equal and opposite dB on each side put every crossing at the geometric mean.
    freqs = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    found = crossings(freqs, from_points([20, -20, -20, 20, 20, -20], degrees))

    assert [c.frequency_hz for c in found] == pytest.approx([1e3 * 10**0.5, 1e5 * 10**0.5,
                                                           1e7 * 10**0.5], rel=1e-9)
    assert [c.margin_deg for c in found] == pytest.approx(margins, abs=1e-9)
    assert worst_margin(found) == pytest.approx(worst, abs=1e-9)
    assert first_crossing(found).frequency_hz == pytest.approx(1e3 * 10**0.5, rel=1e-9)


def test_interpolates_in_log_magnitude():
    found = crossings([1e3, 1e5], from_points([20, -60], [-90, -170]))
    assert found[0].frequency_hz == pytest.approx(1e3 * 10**0.5, rel=1e-9)
    assert found[0].margin_deg == pytest.approx(70, abs=1e-9)


def test_touching_unity_is_not_a_crossing():
    # Pure imaginary samples keep |T| exactly 1 where it touches.
    found = crossings([1, 10, 100, 1000], [-10j, -1j, -10j, -0.1j])
    assert len(found) == 1
    assert found[0].frequency_hz == pytest.approx(100 * 10**0.5)
    assert found[0].margin_deg == pytest.approx(90)


def test_sample_exactly_at_unity():
    found = crossings([1, 10, 100], [-100j, -1j, -0.1j])
    assert len(found) == 1
    assert found[0].frequency_hz == pytest.approx(10)
    assert found[0].margin_deg == pytest.approx(90)


# Phase past -180 degrees

def test_three_pole_negative_margin():
    gain, pole = 1000.0, 1e3
    freqs = sweep()
    found = crossings(freqs, gain / (1 + 1j * freqs / pole) ** 3)

    x = math.sqrt(gain ** (2 / 3) - 1)
    assert len(found) == 1
    assert found[0].frequency_hz == pytest.approx(pole * x, rel=0.01)
    assert found[0].margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.5)
    assert found[0].margin_deg < -70


def test_margin_not_wrapped():
    found = crossings([1e3, 1e5], from_points([20, -20], [-170, -230]))
    assert found[0].margin_deg == pytest.approx(-20, abs=1e-9)


def test_first_phase_taken_in_half_open_range():
    # np.angle gives -180 for -1 - 0j, which must start the unwrap at +180 instead.
    found = crossings([1, 100], [complex(-10, -0.0), complex(-0.1, -0.0)])
    assert found[0].margin_deg == pytest.approx(360)


# No crossing

def test_gain_stays_above_unity():
    freqs = sweep(start=0, stop=5)
    assert crossings(freqs, 1000 / (1 + 1j * freqs / 1e3)) == []


def test_gain_stays_below_unity():
    freqs = sweep()
    assert crossings(freqs, two_pole(freqs, 0.5, 1e3, 1e6)) == []


def test_helpers_reject_empty():
    with pytest.raises(ValueError):
        worst_margin([])
    with pytest.raises(ValueError):
        first_crossing([])


# Bad input

@pytest.mark.parametrize("freqs, gain", [
    ([1e3], [10]),
    ([1e3, 1e4], [10, 1, 0.1]),
    ([1e3, np.nan], [10, 0.1]),
    ([1e3, 1e4], [10, complex(np.inf, 0)]),
    ([1e3, 1e4], [10, complex(0.1, np.nan)]),
    ([1e3, 1e3], [10, 0.1]),
    ([1e4, 1e3], [10, 0.1]),
    ([0, 1e3], [10, 0.1]),
    ([-1e3, 1e3], [10, 0.1]),
], ids=["one_point", "lengths", "nan_freq", "inf_gain", "nan_gain", "repeated_freq",
        "decreasing_freq", "zero_freq", "negative_freq"])
def test_rejects_bad_input(freqs, gain):
    with pytest.raises(ValueError):
        crossings(freqs, gain)


# Post script

def test_script_reports_figures(tmp_path):
    gain, f1, f2 = 1000.0, 1e3, 1e6
    freqs = sweep()
    path = tmp_path / "t.dat"
    write_wrdata(path, freqs, two_pole(freqs, gain, f1, f2))

    result = run_script("pm", path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = crossings(freqs, two_pole(freqs, gain, f1, f2))[0]
    assert list(values) == ["pm_deg", "pm_ugb_hz", "pm_crossings"]
    assert values["pm_deg"] == pytest.approx(51.9, abs=0.5)
    assert values["pm_deg"] == pytest.approx(expected.margin_deg, abs=1e-3)
    assert values["pm_ugb_hz"] == pytest.approx(expected.frequency_hz, rel=1e-5)
    assert values["pm_crossings"] == 1


def test_script_reports_worst_of_three(tmp_path):
    freqs = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    path = tmp_path / "t.dat"
    write_wrdata(path, freqs, from_points([20, -20, -20, 20, 20, -20],
                                          [-90, -110, -120, -100, -150, -190]))

    result = run_script("inner", path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inner_deg"] == pytest.approx(10, abs=1e-3)
    assert values["inner_ugb_hz"] == pytest.approx(1e3 * 10**0.5, rel=1e-5)
    assert values["inner_crossings"] == 3


GOOD_LINE = " 1.00000000e+03  1.00000000e+01  0.00000000e+00 \n"
BAD_FILES = {
    "missing": None,
    "empty": "",
    "garbled": GOOD_LINE + " 1.00000000e+04  1.0e-01 abc \n",
    "short_line": GOOD_LINE + " 1.00000000e+04  1.0e-01 \n",
    "nan": GOOD_LINE + " 1.00000000e+04  nan 0.0 \n",
    "no_crossing": GOOD_LINE + " 1.00000000e+04  5.00000000e+00 -1.0e+00 \n",
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_script_rejects_bad_file(tmp_path, case):
    text = BAD_FILES[case]
    path = tmp_path / f"{case}.dat"
    if text is not None:
        path.write_text(text)

    result = run_script("pm", path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_script_reads_ngspice_output(tmp_path):
    gain, f1, f2 = 1000.0, 1e3, 1e6
    deck = f"""two-pole loop gain
V1 in 0 dc 0 ac 1
E1 a 0 in 0 {gain}
R1 a b 1k
C1 b 0 {1 / (2 * math.pi * 1e3 * f1):.12e}
E2 c 0 b 0 1
R2 c out 1k
C2 out 0 {1 / (2 * math.pi * 1e3 * f2):.12e}
.control
set num_threads=1
ac dec 50 1 1g
let t = v(out)
wrdata t.dat t
.endc
.end
"""
    (tmp_path / "loop.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.cir"], cwd=tmp_path, capture_output=True,
                   timeout=120, check=True)

    result = run_script("pm", tmp_path / "t.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_deg"] == pytest.approx(51.9, abs=0.5)
    assert values["pm_ugb_hz"] == pytest.approx(786e3, rel=0.01)
    assert values["pm_crossings"] == 1


# Shared wrdata reader

def reader():
    sys.path.insert(0, str(ROOT / "benches" / "lib"))
    import loopgain
    return loopgain


def test_reader_raises_instead_of_exiting(tmp_path):
    loopgain = reader()
    path = tmp_path / "short.dat"
    path.write_text(GOOD_LINE + " 1.00000000e+04  1.0e-01 \n")
    with pytest.raises(loopgain.WrdataError, match="short.dat:2"):
        loopgain.read_wrdata(path)
    with pytest.raises(loopgain.WrdataError, match="cannot read"):
        loopgain.read_wrdata(tmp_path / "absent.dat")


def test_reader_takes_the_two_columns_of_a_noise_spectrum(tmp_path):
    # .noise writes a real density: frequency and value
    loopgain = reader()
    path = tmp_path / "psd.dat"
    path.write_text(" 1.0e+01  4.0e-12 \n 1.0e+02  4.0e-13 \n")
    freqs, values = loopgain.read_wrdata(path, real=True)
    assert freqs == [10.0, 100.0]
    assert values == [4.0e-12, 4.0e-13]

    # the same file is no complex sweep, and a complex sweep is no spectrum
    with pytest.raises(loopgain.WrdataError, match="real and imaginary"):
        loopgain.read_wrdata(path)
    complex_path = tmp_path / "loop.dat"
    complex_path.write_text(GOOD_LINE + " 1.00000000e+04  1.0e-01 0.0 \n")
    with pytest.raises(loopgain.WrdataError, match="frequency and value"):
        loopgain.read_wrdata(complex_path, real=True)
