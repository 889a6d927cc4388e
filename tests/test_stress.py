"""Device voltage from a netlist and a raw file."""

import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "lib" / "stress.py"
sys.path.insert(0, str(SCRIPT.parent))

import stress  # noqa: E402

# Buffer of one MOS with its body on its source, one MIM capacitor, one MOS
# between a port and ground, and passives that are not judged
NETLIST = """* run at tt
.include cells.spice
.param held=0
xdut VDD 0 OUT cell
rload OUT 0 1k
.control
tran 1n 1u
.endc
.end
"""

CELLS = """* cells
.subckt leaf D G S
XM1 D G INNER INNER sg13_hv_nmos w=1u l=0.45u ng=1 m=1
RS INNER S 1
.ends leaf

.subckt cell VDD VSS OUT
xa N1 N2 N3 leaf
XC1 N4 N5 cap_cmim w=10u l=10u
XM2 N6 N6 VSS gnd sg13_hv_pmos
+ w=2u l=0.4u
XR1 N4 N6 VSS rppd w=0.5u l=10u b=0
Cw0 N4 VSS 1f
R1 OUT N1 10 ; wire
.ends cell
"""

NODES = ["xdut.n1", "xdut.n2", "xdut.xa.inner", "xdut.n4", "xdut.n5", "xdut.n6"]


def write_netlist(folder, cells=CELLS, netlist=NETLIST):
    (folder / "cells.spice").write_text(cells)
    path = folder / "run.sp"
    path.write_text(netlist)
    return path


def write_raw(path, names, rows, variables=None, points=None):
    header = [
        "Title: stress case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) if variables is None else variables}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{'time' if i == 0 else f'v({name})'}\t{'time' if i == 0 else 'voltage'}"
               for i, name in enumerate(names)]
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


def case_raw(path, n1, n3, n4, n6):
    """Three time points; n1, xa.inner (n3), n4 and n6 take the given values at 1 us."""
    quiet = [1.0, 1.0, 0.5, 2.0, 1.9, 0.1]
    loud = [n1, 1.0, n3, n4, 3.3, n6]
    rows = [[0.0, *quiet], [1e-6, *loud], [2e-6, *quiet]]
    return write_raw(path, ["time", *NODES], rows)


def test_device_voltage_is_not_the_widest_spread(tmp_path):
    # MOS xa.xm1: Vds = 3.0 - 0.2 = 2.8 V; the MIM sees 0.1 V, xm2 0.3 V.
    # n4 at 3.4 V and n6 at -0.3 V span 3.7 V, but no device joins them.
    netlist = write_netlist(tmp_path)
    raw = case_raw(tmp_path / "a.raw", n1=3.0, n3=0.2, n4=3.4, n6=-0.3)
    result = run("measure", netlist, raw, "xdut")
    assert result.returncode == 0
    assert abs(figure(result, "vmax_v") - 2.8) < 1e-9
    assert figure(result, "vmax_time_us") == 1.0
    assert abs(figure(result, "spread_v") - 3.7) < 1e-9
    assert figure(result, "spread_time_us") == 1.0
    assert "Vds of xdut.xa.xm1 " in result.stderr


def test_ground_pin_and_capacitor_are_judged(tmp_path):
    # xm2 has n6 on its gate and drain and ground on its source: Vgs = Vds = 3.2 V
    netlist = write_netlist(tmp_path)
    raw = case_raw(tmp_path / "b.raw", n1=1.0, n3=1.0, n4=2.0, n6=3.2)
    result = run("measure", netlist, raw, "xdut")
    assert abs(figure(result, "vmax_v") - 3.2) < 1e-9
    assert "xdut.xm2 " in result.stderr
    # the MIM from n4 at -1.0 V to n5 at 3.3 V
    raw = case_raw(tmp_path / "c.raw", n1=1.0, n3=1.0, n4=-1.0, n6=0.1)
    result = run("measure", netlist, raw, "xdut")
    assert abs(figure(result, "vmax_v") - 4.3) < 1e-9
    assert "xdut.xc1 " in result.stderr


def test_worst_device_is_found_in_either_order(tmp_path):
    netlist = write_netlist(tmp_path)
    first = case_raw(tmp_path / "first.raw", n1=2.9, n3=0.0, n4=2.0, n6=2.5)
    second = case_raw(tmp_path / "second.raw", n1=2.5, n3=0.0, n4=2.0, n6=2.9)
    for raw, value, device in ((first, 2.9, "xdut.xa.xm1 "), (second, 2.9, "xdut.xm2 ")):
        result = run("measure", netlist, raw, "xdut")
        assert abs(figure(result, "vmax_v") - value) < 1e-9
        assert device in result.stderr


def test_worst_time_first_or_last_is_found(tmp_path):
    netlist = write_netlist(tmp_path)
    quiet = [1.0, 1.0, 0.5, 2.0, 1.9, 0.1]
    loud = [3.1, 1.0, 0.1, 2.0, 1.9, 0.1]
    for rows, when in (([0.0, *loud], [1e-6, *quiet], [2e-6, *quiet]), 0.0), \
                       (([0.0, *quiet], [1e-6, *quiet], [2e-6, *loud]), 2.0):
        raw = write_raw(tmp_path / "t.raw", ["time", *NODES], rows)
        result = run("measure", netlist, raw, "xdut")
        assert abs(figure(result, "vmax_v") - 3.0) < 1e-9
        assert figure(result, "vmax_time_us") == when


def test_node_missing_from_the_raw_file_fails(tmp_path):
    netlist = write_netlist(tmp_path)
    rows = [[0.0, 1.0, 1.0, 0.5, 2.0, 1.9], [1e-6, 1.0, 1.0, 0.5, 2.0, 1.9]]
    raw = write_raw(tmp_path / "d.raw", ["time", *NODES[:-1]], rows)
    result = run("measure", netlist, raw, "xdut")
    assert result.returncode != 0
    assert "xdut.n6" in result.stderr
    assert "vmax_v" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    raw = case_raw(tmp_path / "e.raw", n1=3.0, n3=0.2, n4=3.4, n6=-0.3)
    broken = {
        "short": CELLS.replace("XM1 D G INNER INNER sg13_hv_nmos", "XM1 D G INNER sg13_hv_nmos"),
        "undefined": CELLS.replace("xa N1 N2 N3 leaf", "xa N1 N2 N3 lief"),
        "ports": CELLS.replace("xa N1 N2 N3 leaf", "xa N1 N2 leaf"),
        "brace": CELLS.replace("w=10u l=10u", "w={10u l=10u"),
        "unjudged": CELLS.replace("Cw0 N4 VSS 1f", "D1 N4 VSS dmod"),
        "no_ends": CELLS.replace(".ends cell", ""),
        "stray": CELLS.replace("Cw0 N4 VSS 1f", "4 N4 VSS 1f"),
    }
    for name, cells in broken.items():
        folder = tmp_path / name
        folder.mkdir()
        result = run("measure", write_netlist(folder, cells=cells), raw, "xdut")
        assert result.returncode != 0, name
        assert "vmax_v" not in result.stdout, name
    result = run("measure", tmp_path / "none.sp", raw, "xdut")
    assert result.returncode != 0


def test_garbled_raw_file_fails(tmp_path):
    netlist = write_netlist(tmp_path)
    assert run("measure", netlist, tmp_path / "none.raw", "xdut").returncode != 0
    (tmp_path / "text.raw").write_text("not a raw file\n")
    assert run("measure", netlist, tmp_path / "text.raw", "xdut").returncode != 0
    rows = [[0.0, 1, 1, 0.5, 2, 1.9, 0.1], [1e-6, 1, 1, 0.5, 2, 1.9, 0.1]]
    short = write_raw(tmp_path / "short.raw", ["time", *NODES], rows, points=3)
    assert run("measure", netlist, short, "xdut").returncode != 0
    miscounted = write_raw(tmp_path / "count.raw", ["time", *NODES], rows, variables=9)
    assert run("measure", netlist, miscounted, "xdut").returncode != 0
    nan = write_raw(tmp_path / "nan.raw", ["time", *NODES], [rows[0], [1e-6, 1, float("nan"), 0.5, 2, 1.9, 0.1]])
    assert run("measure", netlist, nan, "xdut").returncode != 0


def test_saves_then_ngspice_then_measure(tmp_path):
    # stand-in kit devices, each pin 1 MOhm to ground, so that ngspice runs without the kit
    cells = CELLS + """
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
rd d 0 1meg
rg g 0 1meg
rs s 0 1meg
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u
rd d 0 1meg
.ends
.subckt cap_cmim plus minus w=1u l=1u
rplus plus 0 1meg
rminus minus 0 1meg
.ends
.subckt rppd 1 2 bn w=1u l=1u b=0
r 1 2 1k
.ends
"""
    netlist = """* run at tt
.include cells.spice
vsupply VDD 0 3.3
vout OUT 0 pwl(0 0 1u 2.5)
xdut VDD 0 OUT cell
.control
set filetype=binary
shell python3 {script} saves run.sp xdut saves.txt
source saves.txt
save $stress_nodes
tran 10n 1u
write real.raw
.endc
.end
""".format(script=SCRIPT)
    write_netlist(tmp_path, cells=cells, netlist=netlist)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True)
    saved = (tmp_path / "saves.txt").read_text()
    assert saved.startswith("*ng_script\n")
    assert "xdut.n4" in saved and "xdut.xa.inner" in saved and "out" not in saved.split()
    # only the device nodes reach the raw file
    names = stress.read_raw(tmp_path / "real.raw")[0]
    assert sorted(names) == sorted(["time", *NODES])
    # OUT at 2.5 V reaches xa.xm1's drain through 10 Ohm, and its gate and source sit at ground
    result = run("measure", tmp_path / "run.sp", tmp_path / "real.raw", "xdut")
    assert result.returncode == 0
    assert abs(figure(result, "vmax_v") - 2.5 * 1e6 / (1e6 + 10)) < 1e-4
    assert "xdut.xa.xm1 " in result.stderr
    assert figure(result, "vmax_time_us") == 1.0
