"""Device voltage bound from a raw file."""

import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "lib" / "stress.py"


def write_raw(path, names, rows, variables=None, points=None):
    header = [
        "Title: stress case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) if variables is None else variables}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


def test_spread_includes_ground_and_picks_the_worst_time(tmp_path):
    # at 2 us the buffer spans -0.25 V to 3.5 V: 3.75 V across some device
    rows = [[0.0, 1.0, 3.3, 9.0], [1e-6, 1.2, 3.4, 9.0], [2e-6, -0.25, 3.5, 9.0], [3e-6, 0.5, 3.3, 9.0]]
    raw = write_raw(tmp_path / "a.raw", ["time", "xdut.n1", "vdd", "bench"], rows)
    result = run(raw, "xdut.*", "vdd")
    assert result.returncode == 0
    assert figure(result, "vmax_v") == 3.75
    assert figure(result, "vmax_time_us") == 2.0


def test_worst_first_or_last_is_found(tmp_path):
    early = [[0.0, 3.9, 0.0], [1e-6, 3.0, 0.0], [2e-6, 3.1, 0.0]]
    late = [[0.0, 3.0, 0.0], [1e-6, 3.1, 0.0], [2e-6, 3.9, 0.0]]
    for name, rows, when in (("early", early, 0.0), ("late", late, 2.0)):
        raw = write_raw(tmp_path / f"{name}.raw", ["time", "xdut.a", "xdut.b"], rows)
        result = run(raw, "xdut.*")
        assert figure(result, "vmax_v") == 3.9
        assert figure(result, "vmax_time_us") == when


def test_nodes_outside_the_buffer_are_left_out(tmp_path):
    rows = [[0.0, 1.0, 3.3, -2.0], [1e-6, 1.0, 3.3, 9.0]]
    raw = write_raw(tmp_path / "b.raw", ["time", "xdut.n1", "vdd", "cathode1"], rows)
    assert figure(run(raw, "xdut.*", "vdd"), "vmax_v") == 3.3


def test_missing_garbled_or_short_input_fails(tmp_path):
    assert run(tmp_path / "none.raw", "xdut.*").returncode != 0
    (tmp_path / "text.raw").write_text("not a raw file\n")
    assert run(tmp_path / "text.raw", "xdut.*").returncode != 0
    short = write_raw(tmp_path / "short.raw", ["time", "xdut.a"], [[0.0, 1.0], [1e-6, 2.0]], points=3)
    assert run(short, "xdut.*").returncode != 0
    nan = write_raw(tmp_path / "nan.raw", ["time", "xdut.a"], [[0.0, 1.0], [1e-6, float("nan")]])
    assert run(nan, "xdut.*").returncode != 0


def test_a_pattern_that_matches_nothing_fails(tmp_path):
    raw = write_raw(tmp_path / "c.raw", ["time", "xdut.a"], [[0.0, 1.0], [1e-6, 2.0]])
    result = run(raw, "xdut.*", "vdd")
    assert result.returncode != 0
    assert "vmax_v" not in result.stdout


def test_ngspice_raw_file_is_read(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "* raw check\nv1 xa 0 pwl(0 0 1u 3)\nr1 xa 0 1k\nv2 xb 0 -0.5\nr2 xb 0 1k\n"
        ".control\nset filetype=binary\ntran 10n 1u\nwrite "
        f"{tmp_path / 'real.raw'}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, check=True)
    result = run(tmp_path / "real.raw", "x*")
    assert abs(figure(result, "vmax_v") - 3.5) < 1e-6
