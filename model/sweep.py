"""Model sweep over codes, LED counts, VREF and corners."""

import argparse
import csv
import math
import shlex
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import grid, noise, offset, params  # noqa: E402
from model.small_signal import CODES  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VREFS = (1.5, 2.7)
PM_LIMIT = 45.0
MAP_CORNER = "tt"
CONFIG = "signoff/arkdamp.toml"
BENCH_NAME = "model_grid"
ROWS = ("model_grid_phase_margin",)
BENCH = f"signoff sim {CONFIG} {BENCH_NAME} --corner {{corner}} -j 2 --out build/model-sweep/{{corner}}"
COLUMNS = ("corner", "vref", "code", "leds", "cload_f", "iload_a", "map_code", "allowed",
           "ugb_hz", "pm_deg", "miller_pm_deg", "noise_uvrms", "noise_largest",
           "offset_sigma_mv", "error")


def log(message):
    print(f"model-sweep: {message}", flush=True)


def fail(message):
    print(f"model-sweep: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = git("rev-parse", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if dirty else "")


# Parameters of each corner

def judged_rows(corner, folder):
    """Values of the bench's rows at this corner from signoff's spec/values.csv; fails on anything unread."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        fail(f"{corner}: cannot read {path}: {error}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        fail(f"{corner}: {path} has no row, where and value columns")
    values = {}
    for row in rows:
        if row["row"] in ROWS and (row["where"] or "").split()[:1] == [corner]:
            try:
                value = float(row["value"])
            except ValueError:
                fail(f"{corner}: {path}: {row['row']} has the value {row['value']!r}")
            if not math.isfinite(value):
                fail(f"{corner}: {path}: {row['row']} is not finite")
            values[row["row"]] = value
    missing = [name for name in ROWS if name not in values]
    if missing:
        fail(f"{corner}: {path} gives no value for {', '.join(missing)}, so the bench did not run through")
    return values


def run_bench(corner):
    """Run the model grid bench at one corner and return its parameter file."""
    command = BENCH.format(corner=corner)
    folder = ROOT / "build" / "model-sweep" / corner
    log(f"{corner}: {command}")
    result = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", file=sys.stderr, flush=True)

    # signoff sim exits 1 for a missed row as well as for a failed run, so
    # judge the run from the values it recorded
    if result.returncode not in (0, 1):
        fail(f"{corner}: signoff sim exited with {result.returncode}")
    values = judged_rows(corner, folder)
    log(f"{corner}: signoff sim exited with {result.returncode}; "
        + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))

    found = sorted((folder / "spec" / BENCH_NAME).rglob("parameters.json"))
    if len(found) != 1:
        fail(f"{corner}: expected one parameters.json under {folder / 'spec' / BENCH_NAME}, found {len(found)}")
    return found[0]


def read_corner(corner, path):
    try:
        header = params.describe(path)
        inputs = params.load(path)
    except ValueError as error:
        fail(str(error))
    if header["corner"] != corner:
        fail(f"{path}: holds corner {header['corner']}, not {corner}")
    return header, inputs


# Grid

def evaluate(corner, inputs):
    """Every point of the grid at both VREF values, failures kept as rows."""
    rows = []
    spread = offset.sigma(inputs.offset)
    loads = [grid.leds_to_load(leds) for leds in range(grid.LEDS + 1)]
    codes = [grid.code_map(leds) for leds in range(grid.LEDS + 1)]
    for vref in VREFS:
        start = time.monotonic()
        errors = 0
        for leds, (cload, iload) in enumerate(loads):
            for code in range(CODES):
                row = {"corner": corner, "vref": vref, "code": code, "leds": leds,
                       "cload_f": cload, "iload_a": iload, "map_code": codes[leds],
                       "allowed": int(code >= codes[leds] - 1),
                       "offset_sigma_mv": spread.sigma * 1e3}
                problems = []
                try:
                    row.update(grid.predict(inputs.parameters, inputs.output_table,
                                            code, cload, iload, vref))
                except ValueError as error:
                    problems.append(f"loop: {error}")
                try:
                    result = noise.output_vrms(inputs.parameters, inputs.output_table,
                                               inputs.noise, code, cload, iload, vref)
                    row["noise_uvrms"] = result.total * 1e6
                    row["noise_largest"] = result.largest
                except (ValueError, np.linalg.LinAlgError) as error:
                    problems.append(f"noise: {error}")
                row["error"] = "; ".join(problems)
                errors += bool(problems)
                rows.append(row)
        log(f"{corner} VREF {vref:g} V: {len(loads) * CODES} points, {errors} failed, "
            f"{time.monotonic() - start:.0f} s")
    return rows


def worst(rows, key):
    allowed = [row for row in rows if row["allowed"] and key in row]
    return min(allowed, key=lambda row: row[key]) if allowed else None


def weak_points(rows):
    return [row for row in rows if row["allowed"] and not row["error"]
            and min(row["pm_deg"], row["miller_pm_deg"]) < PM_LIMIT]


def weak_ranges(rows):
    """Allowed codes under the limit, as ranges for each corner, VREF and LED count."""
    lines = []
    groups = {}
    for row in weak_points(rows):
        groups.setdefault((row["corner"], row["vref"], row["leds"]), []).append(row)
    for (corner, vref, leds), group in groups.items():
        codes = [row["code"] for row in group]
        spans = []
        for code in codes:
            if spans and code == spans[-1][1] + 1:
                spans[-1][1] = code
            else:
                spans.append([code, code])
        text = ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in spans)
        outer = min(row["pm_deg"] for row in group)
        miller = min(row["miller_pm_deg"] for row in group)
        lines.append(f"{corner} VREF {vref:g} V, {leds} LEDs, codes {text}: "
                     f"outer down to {outer:.1f}, Miller down to {miller:.1f} deg")
    return lines


def summary(rows):
    """Comment lines with the worst allowed margins and the weak points."""
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for vref in VREFS:
            part = [row for row in rows if row["corner"] == corner and row["vref"] == vref]
            failed = sum(bool(row["error"]) for row in part if row["allowed"])
            text = [f"{corner} VREF {vref:g} V:"]
            for key, name in (("pm_deg", "outer"), ("miller_pm_deg", "Miller")):
                row = worst(part, key)
                if row is None:
                    text.append(f"{name} no allowed point evaluated")
                else:
                    text.append(f"{name} {row[key]:.1f} deg at code {row['code']}, {row['leds']} LEDs")
            weak = weak_points(part)
            text.append(f"{len(weak)} allowed points under {PM_LIMIT:g} deg, {failed} allowed points failed")
            lines.append(" ".join(text[:1]) + " " + ", ".join(text[1:]))
    return lines


def write_csv(path, rows, header_lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_value(row.get(key, "")) for key in COLUMNS})


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


# Phase margin map

def draw_map(path, rows, footnote):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    part = [row for row in rows if row["corner"] == MAP_CORNER]
    if not part:
        fail(f"no {MAP_CORNER} rows to draw")
    leds = np.arange(grid.LEDS + 1)
    codes = np.arange(CODES)
    boundary = np.array([grid.code_map(count) - 1 for count in leds])

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), dpi=80, sharex=True, sharey=True,
                                constrained_layout=True)
    for column, vref in enumerate(VREFS):
        for line, (key, name) in enumerate((("pm_deg", "outer loop"), ("miller_pm_deg", "Miller loop"))):
            values = np.full((CODES, leds.size), np.nan)
            for row in part:
                if row["vref"] == vref and key in row:
                    values[row["code"], row["leds"]] = row[key]
            axis = axes[line, column]
            image = axis.pcolormesh(leds, codes, np.ma.masked_invalid(values), cmap="viridis",
                                    vmin=0, vmax=120, shading="nearest")
            if np.isfinite(values).any():
                axis.contour(leds, codes, values, levels=[PM_LIMIT], colors="white", linewidths=1)

            # outline the allowed region: every code from one below the map upwards
            axis.step(leds, boundary - 0.5, where="mid", color="red", linewidth=1.5)
            axis.set_ylim(-0.5, CODES - 0.5)
            axis.set_title(f"{name}, VREF {vref:g} V", fontsize=9)
            axis.tick_params(labelsize=8)
            if line == 1:
                axis.set_xlabel("lit LEDs", fontsize=8)
            if column == 0:
                axis.set_ylabel("code", fontsize=8)
    bar = figure.colorbar(image, ax=axes, shrink=0.8)
    bar.set_label("phase margin (deg), white line 45 deg", fontsize=8)
    bar.ax.tick_params(labelsize=8)
    figure.suptitle(f"Model phase margin at {MAP_CORNER}, allowed region above the red line",
                    fontsize=10)
    figure.supxlabel(footnote, fontsize=6, color="grey")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "model/sweep.py (make model-sweep)",
                                   "Description": footnote})
    plt.close(figure)


# Main

def main(argv):
    parser = argparse.ArgumentParser(description="Sweep the model over every code and LED count.")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to sweep (default: all three)")
    parser.add_argument("--parameters", action="append", default=[], metavar="CORNER=FILE",
                        help="read this parameter file instead of running the model bench")
    parser.add_argument("--out", type=Path,
                        help="folder for the table and the map (required with --parameters)")
    options = parser.parse_args(argv)

    # A sweep of files given by hand must never overwrite the recorded one.
    given = {}
    for item in options.parameters:
        corner, _, name = item.partition("=")
        if corner not in CORNERS or not name:
            fail(f"--parameters wants CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
        given[corner] = Path(name).resolve()
    if given and options.out is None:
        fail("--parameters needs --out, so the recorded sweep stays the bench's")
    corners = options.corner or [corner for corner in CORNERS if not given or corner in given]
    csv_path = (options.out / "model-sweep.csv") if options.out else ROOT / "runs" / "model-sweep.csv"
    png_path = (options.out / "model_pm_map.png") if options.out else ROOT / "doc" / "model_pm_map.png"

    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = revision()
    command = "make model-sweep" if not argv else "python -m model.sweep " + shlex.join(argv)

    # parameters of each corner
    sources = []
    results = []
    read = {}
    for corner in corners:
        path = given.get(corner) or run_bench(corner)
        header, inputs = read_corner(corner, path)
        read[corner] = inputs
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        origin = "given by hand" if corner in given else "written by the model bench"
        sources.append(f"{corner}: {shown} ({origin}), {header['process']}, "
                       f"{header['vdd']:g} V, {header['temp']:g} C; left at the node model's "
                       f"defaults: {', '.join(header['defaulted']) or 'none'}")
        log(f"{corner}: parameters from {shown}")
        results.extend(evaluate(corner, inputs))

    # table and map, with the forbidden part of each corner for information
    lines = summary(results)
    forbidden = []
    for corner, inputs in read.items():
        for vref in VREFS:
            found = grid.worst_forbidden(inputs.parameters, inputs.output_table, vref)
            at = found["pm_at"] or {"code": "-", "leds": "-"}
            forbidden.append(f"{corner} VREF {vref:g} V: worst {found['pm_deg']:.1f} deg at code {at['code']}, "
                             f"{at['leds']} LEDs, {len(found['failed'])} points without a crossing")
    for line in lines:
        log(line)
    for line in forbidden:
        log(f"forbidden part (information only) {line}")
    for line in weak_ranges(results):
        log(f"under {PM_LIMIT:g} deg: {line}")
    header_lines = [
        "Model sweep: UGB, phase margins, output noise and offset spread at every code and LED count",
        "generator: model/sweep.py",
        f"command: {command}",
        f"date: {started}",
        f"commit: {commit}",
        *[f"parameters {line}" for line in sources],
        "load: 20 pF rail plus each lit LED of the bench LED model at its channel current (27 C); "
        "map_code from the code map of the bench library; allowed where code >= map_code - 1",
        "loop gain 1 kHz to 300 MHz; pm_deg and miller_pm_deg are the worst over every 0 dB crossing; "
        "noise 10 Hz to 1 MHz at the output",
        *[f"worst allowed {line}" for line in lines],
        *[f"worst forbidden {line}" for line in forbidden],
    ]
    write_csv(csv_path, results, header_lines)
    log(f"wrote {csv_path}")
    draw_map(png_path, results, f"model/sweep.py ({command}), {started}, commit {commit[:12]}")
    log(f"wrote {png_path}")

    failed = [row for row in results if row["error"]]
    if failed:
        fail(f"{len(failed)} of {len(results)} points failed, listed in the error column")


if __name__ == "__main__":
    main(sys.argv[1:])
