#!/usr/bin/env python3
"""Model bench: block fits, parameter file, grid and phase margins against the transistors."""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import threading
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

# The script's own folder would shadow the model package with its decks'
# folder, so it gives way to the root; the shared wrdata reader is in lib.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path[1:] if Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.append(str(ROOT / "benches" / "lib"))

from loopgain import read_wrdata  # noqa: E402
from model import blocks  # noqa: E402
from model import grid  # noqa: E402
from model import small_signal  # noqa: E402
from model.loop import crossings, worst_margin  # noqa: E402

DECKS = ROOT / "benches" / "model"
PARALLEL = 2
VREFS = (1.5, 2.7)
LOOP_POINTS = [(cload, iload) for cload in (20e-12, 4.2e-9, 8.4e-9) for iload in (1e-4, 5e-3)]
LEVEL_POINT = (8.4e-9, 1e-4)
OUTPUT_LOADS = (1e-4, 1e-3, 5e-3)
OFFSET_SEEDS = tuple(range(1, 9))
MODES = ("loops", "grid")

# Runs of the loop deck: which injection each drives (outer, Miller current).
INJECTIONS = {"outer": (1, 0), "current": (0, 1)}
RESPONSES = ("fb", "out", "probe")

# the runs of one point must settle this close together
RUN_TOLERANCE_MV = 0.05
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
        self.parts = {}
        self.part = "other"
        self.lock = threading.Lock()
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
        part = self.part

        # Reap the process by its own id, because the children's times of
        # os.times() would also count a deck that the other thread runs.
        with open(log_path, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT,
                                       env={**os.environ, "SPICE_USERINIT_DIR": str(self.folder)})
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        used = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += used
            self.runs += 1
            seconds, runs = self.parts.get(part, (0.0, 0))
            self.parts[part] = (seconds + used, runs + 1)
        text = log_path.read_text(errors="replace")
        problem = re.search(r"^.*(?:\berror\b|Error|ERROR|Timestep too small|simulation\(s\) aborted|"
                            r"no such command|Unable to open|Too (?:few|many) parameters|"
                            r"is not a valid|Undefined parameter|singular matrix|failed).*$", text, re.M)
        if process.returncode != 0 or problem:
            reason = problem.group(0).strip() if problem else f"exit status {process.returncode}"
            raise BenchError(f"{deck.name}: {reason} (see {log_path})")
        figures = {}
        for match in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text, re.M):
            figures[match.group(1)] = float(match.group(2))
        return figures

    def run_all(self, decks):
        """Run decks, at most PARALLEL at once, and return their figures in order."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            return list(pool.map(self.run, decks))

    def sweep(self, name, real=False):
        """Frequencies and values that wrdata wrote for one vector."""
        freqs, values = read_wrdata(self.folder / f"{name}.txt", real=real)
        return np.array(freqs), np.array(values, dtype=complex)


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
    items = [measurement(runner, f"{name}_n1_gp", {"n1": 1.0}, "current", "gp", free),
             measurement(runner, f"{name}_n1_p2", {"n1": 1.0}, "voltage", "p2", free)]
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
    freqs, psd = runner.sweep(file, real=True)
    return {"freq_hz": [float(f) for f in freqs], "psd": [float(abs(v)) for v in psd],
            "unit": unit, "to_input": to_input}


def model_margins(parameters, output_table, point, code, freqs):
    """The model's outer and Miller loop margins and outer UGB at one load point."""
    cload, iload, vref = point
    p = grid.loaded(parameters, output_table, cload, iload, vref)
    outer = crossings(freqs, small_signal.outer_loop_gain(p, code, freqs))
    miller = crossings(freqs, small_signal.miller_loop_gain(p, code, freqs))
    if not outer or not miller:
        raise BenchError(f"the model's {'outer' if not outer else 'Miller'} loop gain never crosses 0 dB "
                         f"at code {code}, {cload:.3g} F")
    return {"outer": worst_margin(outer), "miller": worst_margin(miller), "ugb": outer[0].frequency_hz,
            "miller_ugb": miller[0].frequency_hz}


def loop_deck(runner, point, injection):
    outer, current = INJECTIONS[injection]
    return runner.write("loop.sp", f"{point_name(*point)}_{injection}",
                        {"CLOAD": point[0], "ILOAD": point[1], "VREF": point[2],
                         "AC_OUTER": outer, "AC_CURRENT": current})


def run_levels(runner, settled=None):
    """Bias tree levels, and the buffer's levels at both VREF values from the outer-loop run at LEVEL_POINT.

    The grid bench runs those two outer-loop decks itself; the loop bench
    passes the figures of its own runs of the same decks.
    """
    runner.part = "block fits"
    bias = runner.run(runner.write("bias.sp", "bias", {}))
    levels = {name: need(bias, f"level_{name}", "bias.sp") for name in ("ibias", "vbp", "vcn", "vcp", "vba", "vbb", "vbx")}
    log("bias levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items()))

    points = [(*LEVEL_POINT, vref) for vref in VREFS]
    if settled is None:
        runner.part = "level runs"
        decks = [loop_deck(runner, point, "outer") for point in points]
        settled = dict(zip(points, runner.run_all(decks)))
    for point in points:
        vref = point[2]
        figures = settled[point]
        for name in ("n1", "gp", "gn", "fr", "fl"):
            levels[f"{name}_{vref}"] = need(figures, f"level_{name}", point_name(*point))
        log(f"buffer levels at {point[1] * 1e3:g} mA, VREF {vref} V: " + ", ".join(
            f"{name} {levels[f'{name}_{vref}']:.4f} V" for name in ("n1", "gp", "gn", "fr", "fl")) +
            f", dc error {need(figures, 'dc_error_mv', point_name(*point)):.3f} mV")
    return levels


def fit_blocks(runner, levels):
    """Simulate each block around its levels and fit the node model to it."""
    runner.part = "block fits"

    # simulate the Miller network at codes 0 and 32
    vref = VREFS[0]
    miller_values = {"VREF": vref, "LEVEL_FR": levels[f"fr_{vref}"], "LEVEL_FL": levels[f"fl_{vref}"],
                     "LEVEL_IBIAS": levels["ibias"], "LEVEL_VBP": levels["vbp"], "LEVEL_VBX": levels["vbx"]}
    miller_decks = [runner.write("miller.sp", f"miller{code}", {**miller_values, "CODE": code,
                                                                  "SCAN_SOURCES": scan_sources(code)})
                    for code in (0, 32)]
    miller_figures = runner.run_all(miller_decks)
    sink_fr = -need(miller_figures[0], "current_mil", "miller0.sp")
    sink_fl = -need(miller_figures[0], "current_repl", "miller0.sp")
    log(f"Miller network: {sink_fr * 1e6:.3f} uA from FR, {sink_fl * 1e6:.3f} uA from FL")

    # simulate the input stage at both VREF values and the driver at every output point
    input_values = {}
    input_decks, driver_decks, driver_points = [], [], []
    for vref in VREFS:
        input_values[vref] = {
            "VREF": vref, "LEVEL_N1": levels[f"n1_{vref}"], "LEVEL_GP": levels[f"gp_{vref}"],
            "LEVEL_GN": levels[f"gn_{vref}"], "LEVEL_IBIAS": levels["ibias"], "LEVEL_VBP": levels["vbp"],
            "LEVEL_VCN": levels["vcn"], "LEVEL_VCP": levels["vcp"], "SINK_FR": sink_fr, "SINK_FL": sink_fl}
        input_decks.append(runner.write("input.sp", f"input_v{vref:g}".replace(".", "p"), input_values[vref]))
        for iload in OUTPUT_LOADS:
            driver_points.append((iload, vref))
            driver_decks.append(runner.write("driver.sp", f"driver_i{iload:g}_v{vref:g}".replace(".", "p"), {
                "VREF": vref, "ILOAD": iload, "LEVEL_N1": levels[f"n1_{vref}"], "LEVEL_IBIAS": levels["ibias"],
                "LEVEL_VBA": levels["vba"], "LEVEL_VBB": levels["vbb"], "LEVEL_GP": levels[f"gp_{vref}"],
                "LEVEL_GN": levels[f"gn_{vref}"]}))
    block_figures = runner.run_all(input_decks + driver_decks)
    for (iload, vref), figures, deck in zip(driver_points, block_figures[len(input_decks):], driver_decks):
        delivered = need(figures, "current_out", deck.name)
        if abs(delivered - iload) > 0.01 * iload:
            raise BenchError(f"{deck.name}: the servo left {delivered:.4g} A at OUT against {iload:.4g} A")

    # fit the Miller network, the input stage and the driver
    fit_started = time.time()
    start = small_signal.Parameters()
    miller_items = miller_measurements(runner, "miller0", 0) + miller_measurements(runner, "miller32", 32)
    miller_fit = blocks.fit(start, blocks.MILLER_FIELDS, blocks.MILLER_FIELDS, miller_items)
    report_fit("Miller network", miller_fit)
    input_name = input_decks[0].stem
    input_fit = blocks.fit(start, blocks.INPUT_FIELDS, blocks.INPUT_FIELDS, input_measurements(runner, input_name))
    report_fit(f"input stage, VREF {VREFS[0]} V", input_fit)
    output_table = []
    driver_fits = {}
    guess = start
    for (iload, vref), deck in zip(driver_points, driver_decks):
        result = blocks.fit(guess, blocks.DRIVER_FIELDS, blocks.DRIVER_FIELDS, driver_measurements(runner, deck.stem))
        report_fit(f"driver, {iload * 1e3:g} mA, VREF {vref} V", result)
        driver_fits[(iload, vref)] = result.parameters
        guess = result.parameters
        fitted = result.parameters
        output_table.append({"iload": iload, "vref": vref,
                             **{name: getattr(fitted, name) for name in blocks.DRIVER_FIELDS}})

    # merge the fits into one parameter set
    reference = driver_fits[(1e-3, VREFS[0])]
    merged = {name: getattr(input_fit.parameters, name) for name in blocks.INPUT_FIELDS}
    merged.update({name: getattr(reference, name) for name in blocks.DRIVER_FIELDS})
    merged.update({name: getattr(miller_fit.parameters, name) for name in blocks.MILLER_FIELDS})
    parameters = replace_fields(start, **merged)
    for name, value in merged.items():
        log(f"parameter {name} = {value:.4g}")
    log(f"fits took {time.time() - fit_started:.0f} s")
    return {"parameters": parameters, "merged": merged, "output_table": output_table,
            "input_name": input_name, "input_values": input_values, "miller_values": miller_values}


def run_offsets(runner, levels, fitted):
    """Mismatch samples of each block, as input-referred spreads."""
    runner.part = "mismatch samples"
    vref = VREFS[0]
    offset_decks = []
    for seed in OFFSET_SEEDS:
        offset_decks.append(runner.write("input.sp", f"offset_input_s{seed}", fitted["input_values"][vref],
                                         seed=seed, op_only=True))
        offset_decks.append(runner.write("driver.sp", f"offset_driver_s{seed}", {
            "VREF": vref, "ILOAD": 1e-3, "LEVEL_N1": levels[f"n1_{vref}"], "LEVEL_IBIAS": levels["ibias"],
            "LEVEL_VBA": levels["vba"], "LEVEL_VBB": levels["vbb"], "LEVEL_GP": levels[f"gp_{vref}"],
            "LEVEL_GN": levels[f"gn_{vref}"]}, seed=seed, op_only=True))
        offset_decks.append(runner.write("miller.sp", f"offset_miller_s{seed}", {
            **fitted["miller_values"], "CODE": 16, "SCAN_SOURCES": scan_sources(16)}, seed=seed, op_only=True))
    log(f"running {len(offset_decks)} mismatch decks, seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}")
    offset_figures = runner.run_all(offset_decks)
    gm1 = fitted["parameters"].gm1
    _, y_n1 = runner.sweep(f"{fitted['input_name']}_n1_n1")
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
    return offset


def write_parameters(runner, corner, vdd, fitted, offset):
    gm1 = fitted["parameters"].gm1
    noise = {"input_stage": noise_entry(runner, f"{fitted['input_name']}_noise", "V2/Hz", 1.0),
             "miller_network": noise_entry(runner, "miller0_noise", "A2/Hz", 1.0 / gm1)}
    sources = parameter_sources()
    document = {"corner": corner["SIGNOFF_CORNER"], "process": corner["SIGNOFF_PROCESS"], "vdd": vdd,
                "temp": float(corner["SIGNOFF_TEMP"]),
                "parameters": {name: float(value) for name, value in fitted["merged"].items()},
                "output": fitted["output_table"], "offset": offset, "noise": noise, "sources": sources}
    path = runner.folder / "parameters.json"
    path.write_text(json.dumps(document, indent=1) + "\n")
    log(f"wrote {path}")


def run_loops(runner):
    """Two runs of the loop deck at each of the twelve points."""
    points = [(cload, iload, vref) for vref in VREFS for cload, iload in LOOP_POINTS]
    decks = {}
    for injection in INJECTIONS:
        runner.part = "outer loops" if injection == "outer" else "Miller loops"
        batch = [loop_deck(runner, point, injection) for point in points]
        log(f"running {len(batch)} loop decks with the {injection} injection, {PARALLEL} at a time")
        for point, deck, figures in zip(points, batch, runner.run_all(batch)):
            decks[(point, injection)] = (deck, figures)
    return points, decks


def transistor_loops(runner, point, decks):
    """Outer loop gain, and the Miller loop's return ratio with FB held, from the two runs of one point.

    Both runs are in closed loop, so FB moves with OUT. The outer run gives
    the probe current per volt at FB, and taking that share of the FB swing
    off the current run leaves the injection's own response, as if FB were
    held at AC ground as in the Miller-loop bench. The Miller loop is read
    from the current injection alone: the 1:K sink's drain at MIL has so much
    more impedance than FR that the voltage injection of the Miller-loop bench
    moved no margin by more than 0.01 deg at any of the twelve points at tt.
    """
    runs = {}
    freqs = None
    for injection in INJECTIONS:
        deck, _ = decks[(point, injection)]
        responses = {}
        for name in RESPONSES:
            f, values = runner.sweep(f"{deck.stem}_{name}")
            if freqs is not None and (len(f) != len(freqs) or np.any(f != freqs)):
                raise BenchError(f"{deck.stem}_{name}.txt: frequencies differ from the other responses")
            freqs = f
            responses[name] = values
        runs[injection] = responses
    levels = [need(decks[(point, injection)][1], "level_out", point_name(*point)) for injection in INJECTIONS]
    if 1e3 * (max(levels) - min(levels)) > RUN_TOLERANCE_MV:
        raise BenchError(f"{point_name(*point)}: the runs settled {1e3 * (max(levels) - min(levels)):.3g} mV apart")

    outer, current = runs["outer"], runs["current"]
    probe = current["probe"] - outer["probe"] / outer["fb"] * current["fb"]
    return freqs, -outer["out"] / outer["fb"], probe / (1 - probe)


def compare_loops(runner, fitted, points, decks):
    """Transistor outer and Miller loops at the twelve points against the model; the largest differences."""
    freqs_model = np.logspace(3, np.log10(300e6), 600)
    errors = {"outer": [], "miller": []}
    for point in points:
        name = point_name(*point)
        figures = decks[(point, "outer")][1]
        code = int(round(need(figures, "code", name)))
        freqs, outer, miller = transistor_loops(runner, point, decks)
        transistor = {}
        for loop, gain in (("outer", outer), ("miller", miller)):
            found = crossings(freqs, gain)
            if not found:
                raise BenchError(f"{name}: the transistors' {loop} loop gain never crosses 0 dB")
            transistor[loop] = (worst_margin(found), found[0].frequency_hz)
        model = model_margins(fitted["parameters"], fitted["output_table"], point, code, freqs_model)
        text = []
        for loop, label in (("outer", "outer"), ("miller", "Miller")):
            error = model[loop] - transistor[loop][0]
            errors[loop].append((abs(error), point))
            ugb = model["ugb"] if loop == "outer" else model["miller_ugb"]
            text.append(f"{label} transistors {transistor[loop][0]:.2f} deg at {transistor[loop][1] / 1e3:.1f} kHz, "
                        f"model {model[loop]:.2f} deg at {ugb / 1e3:.1f} kHz, difference {error:+.2f} deg")
        log(f"point {point[0]:.3g} F, {point[1] * 1e3:g} mA, VREF {point[2]} V, code {code} "
            f"(dc error {need(figures, 'dc_error_mv', name):.3f} mV): " + "; ".join(text))
    return {loop: max(items) for loop, items in errors.items()}


def report_grid(parameters, output_table):
    """Worst model margins over the allowed grid at both VREF values.

    The forbidden part is left to make model-sweep, which walks the whole
    grid, so that the grid row's own run stays short.
    """
    worst = math.inf
    for vref in VREFS:
        found = grid.worst_allowed(parameters, output_table, vref)
        log(f"grid at VREF {vref} V, allowed part: outer {found['pm_deg']:.2f} deg at {found['pm_at']}, "
            f"Miller {found['miller_pm_deg']:.2f} deg at {found['miller_pm_at']}")
        worst = min(worst, found["pm_deg"], found["miller_pm_deg"])
    return worst


def main(argv):
    if len(argv) != 1 or argv[0] not in MODES:
        raise BenchError(f"usage: model.py {'|'.join(MODES)}")
    mode = argv[0]
    corner = environment()
    folder = Path(corner["SIGNOFF_DIR"])
    vdd = float(corner["SIGNOFF_VDD"])
    runner = Runner(folder, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"], vdd)
    started = time.time()
    log(f"{mode}, corner {corner['SIGNOFF_CORNER']}: {corner['SIGNOFF_PROCESS']}, {vdd} V, {corner['SIGNOFF_TEMP']} C")

    # run the transistors' loops first, since they also give the levels
    if mode == "loops":
        points, decks = run_loops(runner)
        levels = run_levels(runner, {point: decks[(point, "outer")][1] for point in points})
    else:
        levels = run_levels(runner)

    # fit the node model from the blocks
    fitted = fit_blocks(runner, levels)

    if mode == "grid":
        offset = run_offsets(runner, levels, fitted)
        write_parameters(runner, corner, vdd, fitted, offset)
        grid_started = time.time()
        worst = report_grid(fitted["parameters"], fitted["output_table"])
        log(f"grid took {time.time() - grid_started:.0f} s")
        figures = {"grid_pm_deg": worst}
    else:
        worst = compare_loops(runner, fitted, points, decks)
        (error_outer, at_outer), (error_miller, at_miller) = worst["outer"], worst["miller"]
        at = at_outer if error_outer >= error_miller else at_miller
        figures = {"pm_error_deg": max(error_outer, error_miller), "pm_error_outer_deg": error_outer,
                   "pm_error_miller_deg": error_miller, "pm_error_cload": at[0], "pm_error_iload": at[1],
                   "pm_error_vref": at[2]}

    # cost of each part
    for part, (seconds, runs) in runner.parts.items():
        log(f"cost of {part}: {runs} ngspice runs, {seconds:.0f} s of CPU")
    log(f"{runner.runs} ngspice runs, {runner.cpu_seconds:.0f} s of CPU, {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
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
        "gain2": "second_stage: voltage of P2 against N1 (1 mA, VREF 1.5 V)",
        "tau2": "second_stage: pole of the voltage of P2 against N1",
        "gm2_mirror": "second_stage: N1 to GP current transfer against the voltage of P2, GP, GN and OUT held",
        "g_damp2p": "second_stage: admittance at GP above the damper corner",
        "g_damp2n": "second_stage: admittance at GN above the damper corner",
        "damp2_r": "second_stage: voltages of the damper gates against GP and GN",
        "damp2_c": "second_stage: voltages of the damper gates against GP and GN",
        "damp2_cgate": "second_stage: voltages of the damper gates against GP and GN",
        "g2": "second_stage with output_stage: admittance at GP",
        "g_gn": "second_stage with output_stage: admittance at GN",
        "c_gp": "second_stage with output_stage: admittance at GP less Cm2",
        "c_gn": "second_stage with output_stage: admittance at GN",
        "cm2": "output_stage: current into GP with OUT driven",
        "gm_a": "output_stage: GP to GN current transfer and admittances",
        "gm_b": "output_stage: GN to GP current transfer and admittances",
        "g_ab": "output_stage: GP to GN current transfer and admittances",
        "gm3p": "output_stage: OUT current over GP, OUT held",
        "gm3n": "output_stage: OUT current over GN, OUT held",
        "g_out": "output_stage: admittance at OUT",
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
        "c_sense_gs": "current_buffer: voltages of X, Y and NX and the admittance at Y",
        "c_sense_gd": "current_buffer: voltages of DN and NX with OUT driven",
        "c_tail": "current_buffer: voltages of DN and NX with OUT driven",
        "c_out": "output_stage: admittance at OUT",
        "output": "every field of second_stage and output_stage again at each load point of the output table, "
                  "which the grid interpolates; the fields above hold the 1 mA, VREF 1.5 V entry",
    }
    return text


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
