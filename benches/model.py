#!/usr/bin/env python3
"""Model bench: block fits, parameter file and phase margin against the transistors."""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Re-run under the project's virtual environment, because the system python
# has no scipy. The venv comes from `make venv`, which CI runs before signoff.
try:
    import numpy as np
    import scipy  # noqa: F401
except ImportError:
    venv_python = ROOT / ".venv" / "bin" / "python"
    if not venv_python.exists() or Path(sys.prefix).resolve() == (ROOT / ".venv").resolve():
        print("model: numpy and scipy are missing and .venv/bin/python does not exist (run make venv)",
              file=sys.stderr)
        sys.exit(1)
    os.execv(str(venv_python), [str(venv_python), *sys.argv])

# The script's own folder would shadow the model package with this file.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path[1:] if Path(entry or ".").resolve() != ROOT / "benches"]

from model import blocks  # noqa: E402
from model import small_signal  # noqa: E402
from model.loop import crossings, worst_margin  # noqa: E402

DECKS = ROOT / "benches" / "model"
PARALLEL = 2
VREFS = (1.5, 2.7)
LOOP_POINTS = [(cload, iload) for cload in (20e-12, 4.2e-9, 8.4e-9) for iload in (1e-4, 5e-3)]
OUTPUT_LOADS = (1e-4, 1e-3, 5e-3)
OFFSET_SEEDS = tuple(range(1, 9))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    corner = {name: os.environ[name] for name in names}
    corner["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(corner[name]).is_file():
            raise BenchError(f"{name} names {corner[name]}, which does not exist")
    return corner


class Runner:
    """Writes decks from templates and runs ngspice on them, two at a time."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.cpu_seconds = 0.0
        self.runs = 0
        self.mismatch_header = None

        # write the start-up file that loads the kit's compiled models
        osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise BenchError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def header_for(self, seed):
        """The corner's header, or a copy with the kit's mismatch sections and this seed."""
        if seed is None:
            return self.header
        text = self.header.read_text()
        swapped = re.sub(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+\S+?)(_mismatch)?\s*$",
                         r"\1_mismatch", text, flags=re.M)
        if swapped.count("_mismatch") != 4:
            raise BenchError(f"{self.header} does not load the four corner libraries that have mismatch sections")
        if not re.search(r"^\.option seed=\d+", swapped, re.M):
            raise BenchError(f"{self.header} has no .option seed line")
        swapped = re.sub(r"^\.option seed=\d+", f".option seed={seed}", swapped, flags=re.M)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(swapped)
        return path

    def write(self, template, name, values, seed=None, op_only=False):
        text = (DECKS / template).read_text()
        if op_only:
            start = text.index("* ac runs")
            text = text[:start] + text[text.index(".endc"):]
        fields = {"HEADER": self.header_for(seed), "NETLIST": self.netlist, "ROOT": ROOT, "NAME": name}
        fields.update(values)
        for key, value in fields.items():
            text = text.replace(f"@{key}@", format_value(value))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck):
        """Run one deck; return its printed figures or raise on any ngspice error."""
        log_path = deck.with_suffix(".log")
        start = os.times()
        with open(log_path, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(self.folder)})
        end = os.times()
        self.cpu_seconds += (end.children_user - start.children_user) + (end.children_system - start.children_system)
        self.runs += 1
        text = log_path.read_text(errors="replace")
        problem = re.search(r"^.*(?:\berror\b|Error|ERROR|Timestep too small|simulation\(s\) aborted|"
                            r"no such command|Unable to open|Too (?:few|many) parameters|"
                            r"is not a valid|Undefined parameter|singular matrix|failed).*$", text, re.M)
        if result.returncode != 0 or problem:
            reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
            raise BenchError(f"{deck.name}: {reason} (see {log_path})")
        figures = {}
        for match in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text, re.M):
            figures[match.group(1)] = float(match.group(2))
        return figures

    def run_all(self, decks):
        """Run decks, at most PARALLEL at once, and return their figures in order."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            return list(pool.map(self.run, decks))

    def sweep(self, name):
        """Frequencies and complex values that wrdata wrote for one vector."""
        path = self.folder / f"{name}.txt"
        if not path.is_file():
            raise BenchError(f"{path} was not written")
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number") from None
            if len(values) == 2:
                values.append(0.0)
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: expected frequency, real and imaginary parts")
            rows.append(values)
        if len(rows) < 2:
            raise BenchError(f"{path} holds fewer than two points")
        data = np.array(rows)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]


def format_value(value):
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def need(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def scan_sources(code):
    lines = []
    for bit in range(32):
        level = "{vdd}" if bit < code else "0"
        lines.append(f"vscan{bit} SCANDRIVE{bit} 0 {level}")
        lines.append(f"rscan{bit} SCANDRIVE{bit} SCAN{bit} 1k")
    return "\n".join(lines)


def point_name(cload, iload, vref):
    return f"loop_c{cload:.3g}_i{iload:.3g}_v{vref:.3g}".replace(".", "p").replace("-", "m").replace("+", "")


def measurement(runner, file, drive, kind, node, free, code=0):
    freqs, values = runner.sweep(file)
    return blocks.Measurement(file, drive, kind, node, freqs, values, code, free)


def input_measurements(runner, name):
    free = blocks.INPUT_NODES
    differential = {"ref": 0.5, "fb": -0.5}
    held_fr = tuple(node for node in free if node != "fr")
    return [
        measurement(runner, f"{name}_gm_n1", differential, "current", "n1", free),
        measurement(runner, f"{name}_gm_fl", differential, "voltage", "fl", free),
        measurement(runner, f"{name}_gm_fr", differential, "voltage", "fr", free),
        measurement(runner, f"{name}_gm_m", differential, "voltage", "m", free),
        measurement(runner, f"{name}_n1_n1", {"n1": 1.0}, "current", "n1", free),
        measurement(runner, f"{name}_n1_fr", {"n1": 1.0}, "voltage", "fr", free),
        measurement(runner, f"{name}_n1_g1", {"n1": 1.0}, "voltage", "g1", free),
        measurement(runner, f"{name}_fr_fr", {"fr": 1.0}, "current", "fr", held_fr),
        measurement(runner, f"{name}_fr_n1", {"fr": 1.0}, "current", "n1", held_fr),
    ]


def driver_measurements(runner, name):
    free = blocks.DRIVER_NODES
    # P2 is left out: the node model has M14 equal to M13, where the circuit has 6 fingers to 5
    items = [measurement(runner, f"{name}_n1_gp", {"n1": 1.0}, "current", "gp", free)]
    for node in ("gp", "gn", "out"):
        for read in ("gp", "gn", "out"):
            items.append(measurement(runner, f"{name}_{node}_{read}", {node: 1.0}, "current", read, free))
    items.append(measurement(runner, f"{name}_gp_g2p", {"gp": 1.0}, "voltage", "g2p", free))
    items.append(measurement(runner, f"{name}_gn_g2n", {"gn": 1.0}, "voltage", "g2n", free))
    return items


def miller_measurements(runner, name, code):
    free = blocks.MILLER_NODES
    held_x = tuple(node for node in free if node not in ("x", "y"))
    items = [measurement(runner, f"{name}_out_mil", {"out": 1.0}, "current", "fr", free, code),
             measurement(runner, f"{name}_out_out", {"out": 1.0}, "current", "out", free, code)]
    for node in ("x", "y", "dm", "dn", "nx"):
        items.append(measurement(runner, f"{name}_out_{node}", {"out": 1.0}, "voltage", node, free, code))
    items += [measurement(runner, f"{name}_y_y", {"y": 1.0}, "current", "y", held_x, code),
              measurement(runner, f"{name}_y_x", {"y": 1.0}, "current", "x", held_x, code),
              measurement(runner, f"{name}_y_mil", {"y": 1.0}, "current", "fr", held_x, code),
              measurement(runner, f"{name}_y_dn", {"y": 1.0}, "voltage", "dn", held_x, code),
              measurement(runner, f"{name}_y_ra", {"y": 1.0}, "voltage", "s32", held_x, code)]
    return items


def report_fit(label, result):
    worst = max(result.worst.items(), key=lambda item: item[1][0] + item[1][1] / 10)
    log(f"{label} fit: cost {result.cost:.3g}, worst response {worst[0]} "
        f"({worst[1][0]:.2f} dB, {worst[1][1]:.1f} deg)")
    for name, (db, deg) in result.worst.items():
        log(f"  {name}: {db:.2f} dB, {deg:.1f} deg")


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1))


def noise_entry(runner, file, unit, to_input):
    freqs, psd = runner.sweep(file)
    return {"freq_hz": [float(f) for f in freqs], "psd": [float(abs(v)) for v in psd],
            "unit": unit, "to_input": to_input}


def model_margin(parameters, entry, cload, code, freqs):
    p = small_signal.with_load(parameters, cload + entry["c_out"], entry["gm3p"], entry["gm3n"], entry["g_out"])
    found = crossings(freqs, small_signal.outer_loop_gain(p, code, freqs))
    if not found:
        raise BenchError(f"the model's loop gain never crosses 0 dB at code {code}, {cload:.3g} F")
    return worst_margin(found), found[0].frequency_hz


def main():
    corner = environment()
    folder = Path(corner["SIGNOFF_DIR"])
    vdd = float(corner["SIGNOFF_VDD"])
    runner = Runner(folder, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"], vdd)
    started = time.time()
    log(f"corner {corner['SIGNOFF_CORNER']}: {corner['SIGNOFF_PROCESS']}, {vdd} V, {corner['SIGNOFF_TEMP']} C")

    # find the bias tree's levels
    bias = runner.run(runner.write("bias.sp", "bias", {}))
    levels = {name: need(bias, f"level_{name}", "bias.sp") for name in ("ibias", "vbp", "vcn", "vcp", "vba", "vbb", "vbx")}
    log("bias levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))

    # run the transistors' outer loop at the twelve load points
    points = [(cload, iload, vref) for vref in VREFS for cload, iload in LOOP_POINTS]
    decks = [runner.write("loop.sp", point_name(*point), {"CLOAD": point[0], "ILOAD": point[1], "VREF": point[2]})
             for point in points]
    log(f"running {len(decks)} loop-gain decks, {PARALLEL} at a time")
    loop_figures = runner.run_all(decks)
    transistor = {}
    for point, figures, deck in zip(points, loop_figures, decks):
        freqs, gain = runner.sweep(point_name(*point))
        found = crossings(freqs, gain)
        if not found:
            raise BenchError(f"{deck.name}: the loop gain never crosses 0 dB")
        transistor[point] = {"pm": worst_margin(found), "ugb": found[0].frequency_hz,
                             "code": int(round(need(figures, "code", deck.name))), "levels": figures}
        log(f"transistors {point_name(*point)}: code {transistor[point]['code']}, "
            f"pm {transistor[point]['pm']:.2f} deg, ugb {found[0].frequency_hz / 1e3:.1f} kHz, "
            f"dc error {need(figures, 'dc_error_mv', deck.name):.3f} mV")

    def level(name, vref):
        return float(np.mean([transistor[p]["levels"][f"level_{name}"] for p in points
                              if p[2] == vref and f"level_{name}" in transistor[p]["levels"]]))

    # simulate the Miller network at codes 0 and 32
    miller_values = {"VREF": VREFS[0], "LEVEL_FR": level("fr", VREFS[0]), "LEVEL_FL": level("fl", VREFS[0]),
                     "LEVEL_IBIAS": levels["ibias"], "LEVEL_VBP": levels["vbp"], "LEVEL_VBX": levels["vbx"]}
    miller_decks = [runner.write("miller.sp", f"miller{code}", {**miller_values, "CODE": code,
                                                                  "SCAN_SOURCES": scan_sources(code)})
                    for code in (0, 32)]
    miller_figures = runner.run_all(miller_decks)
    sink_fr = -need(miller_figures[0], "current_mil", "miller0.sp")
    sink_fl = -need(miller_figures[0], "current_repl", "miller0.sp")
    log(f"Miller network: {sink_fr * 1e6:.3f} uA from FR, {sink_fl * 1e6:.3f} uA from FL")

    # simulate the input stage at both VREF values and the driver at every output point
    input_decks, driver_decks, driver_points = [], [], []
    for vref in VREFS:
        input_decks.append(runner.write("input.sp", f"input_v{vref:g}".replace(".", "p"), {
            "VREF": vref, "LEVEL_N1": level("n1", vref), "LEVEL_GP": level("gp", vref),
            "LEVEL_GN": level("gn", vref), "LEVEL_IBIAS": levels["ibias"], "LEVEL_VBP": levels["vbp"],
            "LEVEL_VCN": levels["vcn"], "LEVEL_VCP": levels["vcp"], "SINK_FR": sink_fr, "SINK_FL": sink_fl}))
        for iload in OUTPUT_LOADS:
            driver_points.append((iload, vref))
            driver_decks.append(runner.write("driver.sp", f"driver_i{iload:g}_v{vref:g}".replace(".", "p"), {
                "VREF": vref, "ILOAD": iload, "LEVEL_N1": level("n1", vref), "LEVEL_IBIAS": levels["ibias"],
                "LEVEL_VBA": levels["vba"], "LEVEL_VBB": levels["vbb"], "LEVEL_GP": level("gp", vref),
                "LEVEL_GN": level("gn", vref)}))
    block_figures = runner.run_all(input_decks + driver_decks)
    input_figures = block_figures[:len(input_decks)]
    for (iload, vref), figures, deck in zip(driver_points, block_figures[len(input_decks):], driver_decks):
        delivered = need(figures, "current_out", deck.name)
        if abs(delivered - iload) > 0.01 * iload:
            raise BenchError(f"{deck.name}: the servo left {delivered:.4g} A at OUT against {iload:.4g} A")

    # fit the Miller network, the input stage and the driver
    start = small_signal.Parameters()
    miller_items = miller_measurements(runner, "miller0", 0) + miller_measurements(runner, "miller32", 32)
    miller_fit = blocks.fit(start, blocks.MILLER_FIELDS, blocks.MILLER_FIELDS, miller_items)
    report_fit("Miller network", miller_fit)
    input_name = input_decks[0].stem
    input_fit = blocks.fit(start, blocks.INPUT_FIELDS, blocks.INPUT_FIELDS, input_measurements(runner, input_name))
    report_fit(f"input stage, VREF {VREFS[0]} V", input_fit)
    output_table = []
    driver_fits = {}
    guess = replace_fields(start, cload=1e-12)
    for (iload, vref), deck in zip(driver_points, driver_decks):
        result = blocks.fit(guess, blocks.DRIVER_FIELDS + ("cload",), blocks.DRIVER_FIELDS + ("cload",),
                            driver_measurements(runner, deck.stem))
        report_fit(f"driver, {iload * 1e3:g} mA, VREF {vref} V", result)
        driver_fits[(iload, vref)] = result.parameters
        guess = result.parameters
        fitted = result.parameters
        output_table.append({"iload": iload, "vref": vref, "gm3p": fitted.gm3p, "gm3n": fitted.gm3n,
                             "g_out": fitted.g_out, "c_out": fitted.cload, "cm2": fitted.cm2,
                             "c_gp": fitted.c_gp, "gm_a": fitted.gm_a, "gm_b": fitted.gm_b})

    # merge the fits into one parameter set
    reference = driver_fits[(1e-3, VREFS[0])]
    merged = {name: getattr(input_fit.parameters, name) for name in blocks.INPUT_FIELDS}
    merged.update({name: getattr(reference, name) for name in blocks.DRIVER_FIELDS})
    merged.update({name: getattr(miller_fit.parameters, name) for name in blocks.MILLER_FIELDS})
    parameters = replace_fields(start, **merged)
    for name, value in merged.items():
        log(f"parameter {name} = {value:.4g}")

    # run the mismatch samples of each block
    offset_decks = []
    for seed in OFFSET_SEEDS:
        offset_decks.append(runner.write("input.sp", f"offset_input_s{seed}", {
            "VREF": VREFS[0], "LEVEL_N1": level("n1", VREFS[0]), "LEVEL_GP": level("gp", VREFS[0]),
            "LEVEL_GN": level("gn", VREFS[0]), "LEVEL_IBIAS": levels["ibias"], "LEVEL_VBP": levels["vbp"],
            "LEVEL_VCN": levels["vcn"], "LEVEL_VCP": levels["vcp"], "SINK_FR": sink_fr, "SINK_FL": sink_fl},
            seed=seed, op_only=True))
        offset_decks.append(runner.write("driver.sp", f"offset_driver_s{seed}", {
            "VREF": VREFS[0], "ILOAD": 1e-3, "LEVEL_N1": level("n1", VREFS[0]), "LEVEL_IBIAS": levels["ibias"],
            "LEVEL_VBA": levels["vba"], "LEVEL_VBB": levels["vbb"], "LEVEL_GP": level("gp", VREFS[0]),
            "LEVEL_GN": level("gn", VREFS[0])}, seed=seed, op_only=True))
        offset_decks.append(runner.write("miller.sp", f"offset_miller_s{seed}", {
            **miller_values, "CODE": 16, "SCAN_SOURCES": scan_sources(16)}, seed=seed, op_only=True))
    log(f"running {len(offset_decks)} mismatch decks, seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}")
    offset_figures = runner.run_all(offset_decks)
    gm1 = parameters.gm1
    _, y_n1 = runner.sweep(f"{input_name}_n1_n1")
    g_n1 = float(y_n1[0].real)
    input_current = [need(f, "current_n1", "input") for f in offset_figures[0::3]]
    driver_n1 = [need(f, "level_n1", "driver") for f in offset_figures[1::3]]
    miller_current = [need(f, "current_mil", "miller") for f in offset_figures[2::3]]
    offset = {
        "input_stage": {"sigma": spread(input_current) / gm1, "unit": "V", "to_input": 1.0},
        "second_and_output_stage": {"sigma": spread(driver_n1), "unit": "V", "to_input": g_n1 / gm1},
        "current_buffer": {"sigma": spread(miller_current), "unit": "A", "to_input": 1.0 / gm1},
    }
    for name, entry in offset.items():
        log(f"offset {name}: sigma {entry['sigma']:.4g} {entry['unit']}, "
            f"{entry['sigma'] * entry['to_input'] * 1e3:.4f} mV at the input")

    # collect each block's noise density
    noise = {"input_stage": noise_entry(runner, f"{input_name}_noise", "V2/Hz", 1.0),
             "miller_network": noise_entry(runner, "miller0_noise", "A2/Hz", 1.0 / gm1)}

    # compare the model with the transistors at the twelve points
    freqs = np.logspace(3, np.log10(300e6), 600)
    table = {(entry["iload"], entry["vref"]): entry for entry in output_table}
    errors = []
    for point in points:
        cload, iload, vref = point
        entry = table[(iload, vref)]
        margin, ugb = model_margin(parameters, entry, cload, transistor[point]["code"], freqs)
        error = margin - transistor[point]["pm"]
        errors.append((abs(error), point))
        log(f"point {cload:.3g} F, {iload * 1e3:g} mA, VREF {vref} V, code {transistor[point]['code']}: "
            f"transistors {transistor[point]['pm']:.2f} deg at {transistor[point]['ugb'] / 1e3:.1f} kHz, "
            f"model {margin:.2f} deg at {ugb / 1e3:.1f} kHz, difference {error:+.2f} deg")
    worst_error, worst_point = max(errors)

    # write the parameter file
    sources = parameter_sources()
    document = {"corner": corner["SIGNOFF_CORNER"], "process": corner["SIGNOFF_PROCESS"], "vdd": vdd,
                "temp": float(corner["SIGNOFF_TEMP"]),
                "parameters": {name: float(value) for name, value in merged.items()},
                "output": output_table, "offset": offset, "noise": noise, "sources": sources}
    (folder / "parameters.json").write_text(json.dumps(document, indent=1) + "\n")
    log(f"wrote {folder / 'parameters.json'}")
    for name, source in sources.items():
        log(f"source of {name}: {source}")

    # report the grid where it exists
    print_grid(parameters, output_table)

    log(f"{runner.runs} ngspice runs, {runner.cpu_seconds:.0f} s of CPU, {time.time() - started:.0f} s")
    print(f"pm_error_deg = {worst_error:.4g}")
    print(f"pm_error_cload = {worst_point[0]:.4g}")
    print(f"pm_error_iload = {worst_point[1]:.4g}")
    print(f"pm_error_vref = {worst_point[2]:.4g}")
    print(f"cpu_s = {runner.cpu_seconds:.4g}")


def replace_fields(p, **changes):
    from dataclasses import replace
    return replace(p, **changes)


def parameter_sources():
    text = {
        "gm1": "input_stage: ac transfer of N1 current over VREF - FB with N1 held",
        "gm_cascode": "input_stage: admittance at FR and the FR to N1 current transfer, N1 held",
        "gm_mirror": "input_stage: fitted with c_mirror from the voltage of the mirror node m against the N1 current",
        "g1": "input_stage: admittance at N1 with the inputs held, second stage as load",
        "c1": "input_stage: admittance at N1",
        "c_fold": "input_stage: admittance at FR and the voltages of FL and FR",
        "c_mirror": "input_stage: voltage of the mirror node m",
        "g_damp1": "input_stage: admittance at N1 above the damper corner",
        "damp1_r": "input_stage: voltage of the damper gate g1 against N1",
        "damp1_c": "input_stage: voltage of the damper gate g1 against N1",
        "damp1_cgate": "input_stage: voltage of the damper gate g1 against N1",
        "gm2": "second_stage: ac transfer of GP current over N1 with GP, GN and OUT held (1 mA, VREF 1.5 V)",
        "gm2_diode": "second_stage: pole of the N1 to GP current transfer (P2 is not fitted, see the log)",
        "c2_diode": "second_stage: pole of the N1 to GP current transfer",
        "g_damp2p": "second_stage: admittance at GP above the damper corner",
        "g_damp2n": "second_stage: admittance at GN above the damper corner",
        "damp2_r": "second_stage: voltages of the damper gates against GP and GN",
        "damp2_c": "second_stage: voltages of the damper gates against GP and GN",
        "damp2_cgate": "second_stage: voltages of the damper gates against GP and GN",
        "g2": "second_stage with output_stage: admittance at GP",
        "c_gp": "second_stage with output_stage: admittance at GP less Cm2",
        "c_gn": "second_stage with output_stage: admittance at GN",
        "cm2": "output_stage: current into GP with OUT driven",
        "gm_a": "output_stage: GP to GN current transfer and admittances",
        "gm_b": "output_stage: GN to GP current transfer and admittances",
        "g_ab": "output_stage: GP to GN current transfer and admittances",
        "gm3p": "output_stage: OUT current over GP, OUT held, per load point in the output table",
        "gm3n": "output_stage: OUT current over GN, OUT held, per load point in the output table",
        "g_out": "output_stage: admittance at OUT, per load point in the output table",
        "cgd_n": "output_stage: current into GN with OUT driven",
        "cc": "miller_cap with current_buffer and req_bank: current into OUT and the voltage of Y",
        "k": "current_buffer: current into the 1:K sink against the voltage of DN",
        "gm_s": "current_buffer: 1:K sink current with Y driven and X held",
        "gm_cb": "current_buffer: voltage of X and the DM node with OUT driven",
        "gm_diode": "current_buffer: voltage of DM",
        "gm_sink": "current_buffer: voltage of DN against the 1:K sink current",
        "gm_sense_mirror": "current_buffer: voltage of NX",
        "ra": "req_bank: voltage of S[32] over Y with X held",
        "ri": "req_bank: admittance at Y at codes 0 and 32 with X held",
        "r_on": "req_bank: admittance at Y at codes 0 and 32 with X held",
        "c_string": "req_bank: admittance at Y at code 32",
        "c_x": "current_buffer with req_bank: voltage of X with OUT driven",
        "c_y": "current_buffer with req_bank: admittance at Y",
        "c_diode": "current_buffer: voltage of DM",
        "c_sink": "current_buffer: voltage of DN",
        "c_sense_mirror": "current_buffer: voltage of NX",
        "cload": "not a block parameter: the load of each point plus c_out of the output table",
        "c_out": "output_stage: capacitance at OUT (drains and wire), in the output table, added to the load",
    }
    return text


def print_grid(parameters, output_table):
    from model import grid

    # sweep the allowed part of the grid at both VREF values, then the forbidden part
    worst = math.inf
    for vref in VREFS:
        found = grid.worst_allowed(parameters, output_table, vref)
        log(f"grid at VREF {vref} V, allowed part: outer {found['pm_deg']:.2f} deg at {found['pm_at']}, "
            f"Miller {found['miller_pm_deg']:.2f} deg at {found['miller_pm_at']}")
        worst = min(worst, found["pm_deg"], found["miller_pm_deg"])
    print(f"grid_pm_deg = {worst:.4g}")
    for vref in VREFS:
        margins = []
        for leds in range(grid.LEDS + 1):
            for code in range(small_signal.CODES):
                if grid.allowed(code, leds):
                    continue
                cload, iload = grid.leds_to_load(leds)
                try:
                    figures = grid.predict(parameters, output_table, code, cload, iload, vref)
                except ValueError as error:
                    log(f"grid at VREF {vref} V, code {code}, {leds} LEDs: {error}")
                    continue
                margins.append((min(figures["pm_deg"], figures["miller_pm_deg"]), code, leds))
        if margins:
            margin, code, leds = min(margins)
            log(f"grid at VREF {vref} V, forbidden part (information only): worst {margin:.2f} deg "
                f"at code {code}, {leds} LEDs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
