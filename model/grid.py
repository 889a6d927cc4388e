"""Phase margin and bandwidth over codes and LED counts."""

import ast
import math
import re
from dataclasses import fields, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from model.loop import crossings
from model.small_signal import CODES, Parameters, closed_loop_gain, miller_loop_gain, outer_loop_gain

ROOT = Path(__file__).resolve().parents[1]
STAGE_KEYS = ("gm3p", "gm3n", "g_out", "c_out")
PARAMETER_NAMES = {item.name for item in fields(Parameters)} - {"cload"}
CODE_MAP = ROOT / "benches" / "lib" / "code_map.spice"
LED_MODEL = ROOT / "benches" / "lib" / "led.spice"
MATRIX = ROOT / "benches" / "lib" / "matrix.spice"

LEDS = 48
RAIL_CAPACITANCE = 20e-12    # dark rail, the specification's lightest load
LED_TEMP_C = 27.0

# same span as the loop gain benches, a little denser
LOOP_FREQS = np.logspace(3, math.log10(300e6), int(round(40 * math.log10(300e6 / 1e3))) + 1)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


# SPICE expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "min": min, "max": max,
             "abs": abs, "exp": math.exp}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}


def spice_number(text):
    """Value of a SPICE number with its scale suffix (174p, 10meg, 2.8)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa + (exponent or ""))
    return value * SUFFIXES.get((suffix or "").lower(), 1.0)


def _to_python(text):
    def number(match):
        return repr(spice_number(match.group(0)))
    return NUMBER.sub(number, text).replace("^", "**")


def evaluate(text, names, source):
    """Value of a SPICE brace expression with arithmetic and a few functions only."""
    try:
        tree = ast.parse(_to_python(text), mode="eval")
    except SyntaxError:
        raise ValueError(f"{source}: cannot parse {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ValueError(f"{source}: unknown name {node.id!r} in {text!r}")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id](*[walk(arg) for arg in node.args]))
        raise ValueError(f"{source}: unsupported term {ast.unparse(node)!r} in {text!r}")

    return walk(tree)


def _lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


@lru_cache(maxsize=None)
def spice_function(path, name):
    """Argument names and body of one .func line."""
    pattern = re.compile(r"\.func\s+(\w+)\s*\(([^)]*)\)\s*=?\s*\{(.*)\}\s*$", re.IGNORECASE)
    found = []
    for number, line in _lines(path):
        if not line.lower().startswith(".func"):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
        if match.group(1) == name:
            arguments = tuple(arg.strip() for arg in match.group(2).split(",") if arg.strip())
            found.append((arguments, match.group(3)))
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .func {name}, found {len(found)}")
    return found[0]


@lru_cache(maxsize=None)
def spice_parameter(path, name):
    """Value of one .param, with the file's other parameters in scope."""
    pattern = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
    raw = {}
    for _, line in _lines(path):
        if line.lower().startswith(".param"):
            for key, value in pattern.findall(line[len(".param"):]):
                raw[key] = value.strip("{}")
    if name not in raw:
        raise ValueError(f"{path}: no .param {name}")

    def value(key, seen=()):
        if key in seen:
            raise ValueError(f"{path}: .param {key} refers to itself")
        names = {other: value(other, seen + (key,)) for other in raw
                 if other != key and re.search(rf"\b{other}\b", raw[key])}
        return evaluate(raw[key], names, f"{path}: .param {key}")

    return value(name)


@lru_cache(maxsize=None)
def diode_model(path, name):
    """Parameters of one .model NAME D(...) line."""
    pattern = re.compile(rf"\.model\s+{re.escape(name)}\s+d\s*\((.*)\)\s*$", re.IGNORECASE)
    for number, line in _lines(path):
        match = pattern.match(line)
        if match:
            values = {}
            for pair in match.group(1).split():
                key, _, text = pair.partition("=")
                try:
                    values[key.upper()] = spice_number(text)
                except ValueError:
                    raise ValueError(f"{path}:{number}: bad model parameter {pair!r}") from None
            return values
    raise ValueError(f"{path}: no diode .model {name}")


# LED load

def led_capacitance(current, temp_c=LED_TEMP_C):
    """Junction plus diffusion capacitance of one LED of the bench model at a forward current."""
    model = diode_model(LED_MODEL, "microled")
    for key in ("IS", "N", "CJO", "VJ", "M", "FC", "TT"):
        if key not in model:
            raise ValueError(f"{LED_MODEL}: microled has no {key}")
    vt = BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE
    n_vt = model["N"] * vt
    voltage = n_vt * math.log1p(current / model["IS"])
    diffusion = model["TT"] * (current + model["IS"]) / n_vt

    # junction term, linear above FC*VJ as in SPICE
    cjo, vj, m, fc = model["CJO"], model["VJ"], model["M"], model["FC"]
    if voltage < fc * vj:
        junction = cjo * (1 - voltage / vj) ** -m
    else:
        junction = cjo / (1 - fc) ** (1 + m) * (1 - fc * (1 + m) + m * voltage / vj)
    return junction + diffusion


def led_current():
    """Channel sink current of one lit LED."""
    return spice_parameter(MATRIX, "i_channel")


def leds_to_load(leds):
    """Rail capacitance and load current with this many LEDs lit at full drive."""
    if not 0 <= leds <= LEDS or int(leds) != leds:
        raise ValueError(f"LED count {leds!r} is outside 0 to {LEDS}")
    current = led_current()
    return RAIL_CAPACITANCE + leds * led_capacitance(current), leds * current


def code_map(leds):
    """Code that the map in the bench library gives for this many lit LEDs."""
    arguments, body = spice_function(CODE_MAP, "led_code")
    if len(arguments) != 1:
        raise ValueError(f"{CODE_MAP}: led_code takes {len(arguments)} arguments, not one")
    value = evaluate(body, {arguments[0]: leds}, f"{CODE_MAP}: led_code")
    if value != int(value) or not 0 <= value < CODES:
        raise ValueError(f"{CODE_MAP}: led_code({leds}) = {value}, not a code")
    return int(value)


def allowed(code, leds):
    """True where the code is at most one below the map (a bubble) or above it."""
    return code >= code_map(leds) - 1


# Output stage table

def output_stage(output_table, iload, vref):
    """The driver's parameters at a load current and VREF, interpolated in the table.

    Every entry holds gm3p, gm3n, g_out and c_out, and any other field of the
    node model that every entry holds is interpolated as well.

    Interpolation is linear in sqrt(iload), as for a device in strong
    inversion. Below the lowest current of the table its entry holds, because
    the output quiescent current sets Gm3 there, and likewise above the
    highest. VREF must lie within the table.
    """
    currents = sorted({row["iload"] for row in output_table})
    vrefs = sorted({row["vref"] for row in output_table})
    cell = {}
    for row in output_table:
        key = (row["iload"], row["vref"])
        if key in cell:
            raise ValueError(f"output table holds iload {key[0]:g} A, VREF {key[1]:g} V twice")
        cell[key] = row
    for current in currents:
        for level in vrefs:
            if (current, level) not in cell:
                raise ValueError(f"output table has no entry at iload {current:g} A, "
                                 f"VREF {level:g} V")
    if not vrefs[0] - 1e-6 <= vref <= vrefs[-1] + 1e-6:
        raise ValueError(f"VREF {vref:g} V is outside the output table "
                         f"({vrefs[0]:g} to {vrefs[-1]:g} V)")

    def along(values, axis, x):
        if len(axis) == 1:
            return values[0]
        return float(np.interp(x, axis, values))

    x_axis = np.sqrt(currents)
    x = math.sqrt(min(max(iload, currents[0]), currents[-1]))
    result = {}
    for key in STAGE_KEYS:
        missing = [row for row in output_table if key not in row]
        if missing:
            raise ValueError(f"output table has no {key} at iload {missing[0]['iload']:g} A, "
                             f"VREF {missing[0]['vref']:g} V")
    shared = [key for key in output_table[0] if key in PARAMETER_NAMES and key not in STAGE_KEYS
              and all(key in row for row in output_table)]
    for key in STAGE_KEYS + tuple(shared):
        by_vref = [along([cell[(current, level)][key] for current in currents], x_axis, x)
                   for level in vrefs]
        result[key] = along(by_vref, vrefs, vref)
    return result


def loaded(parameters, output_table, cload, iload, vref):
    return replace(parameters, cload=cload, **output_stage(output_table, iload, vref))


# Loop figures

def predict(parameters, output_table, code, cload, iload, vref):
    """UGB (first outer crossing) and worst phase margins of the outer and Miller loops."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    p = loaded(parameters, output_table, cload, iload, vref)

    outer = crossings(LOOP_FREQS, outer_loop_gain(p, code, LOOP_FREQS))
    if not outer:
        raise ValueError("outer loop gain never crosses 0 dB")
    miller = crossings(LOOP_FREQS, miller_loop_gain(p, code, LOOP_FREQS))
    if not miller:
        raise ValueError("Miller loop gain never crosses 0 dB")
    return {"ugb_hz": outer[0].frequency_hz,
            "pm_deg": min(crossing.margin_deg for crossing in outer),
            "miller_pm_deg": min(crossing.margin_deg for crossing in miller)}


def closed_loop(parameters, output_table, code, cload, iload, vref, freqs):
    """REF to OUT transfer at one point of the grid."""
    p = loaded(parameters, output_table, cload, iload, vref)
    return closed_loop_gain(p, code, freqs)


def grid_points(in_allowed_part):
    for leds in range(LEDS + 1):
        for code in range(CODES):
            if allowed(code, leds) == in_allowed_part:
                yield code, leds


def allowed_points():
    return grid_points(True)


def worst_allowed(parameters, output_table, vref):
    """Worst outer and Miller phase margins over the allowed part of the grid, and where."""
    worst = {"pm_deg": (math.inf, None), "miller_pm_deg": (math.inf, None)}
    for code, leds in allowed_points():
        cload, iload = leds_to_load(leds)
        try:
            figures = predict(parameters, output_table, code, cload, iload, vref)
        except ValueError as error:
            raise ValueError(f"code {code}, {leds} LEDs, VREF {vref:g} V: {error}") from None
        for key in worst:
            if figures[key] < worst[key][0]:
                worst[key] = (figures[key], {"code": code, "leds": leds})
    return {"pm_deg": worst["pm_deg"][0], "pm_at": worst["pm_deg"][1],
            "miller_pm_deg": worst["miller_pm_deg"][0], "miller_pm_at": worst["miller_pm_deg"][1]}


def forbidden_points():
    return grid_points(False)


def worst_forbidden(parameters, output_table, vref):
    """Worst of both phase margins over the forbidden part of the grid, for information.

    A point of that part may have no 0 dB crossing at all; such points are
    listed under "failed" with the reason, and never stop the search.
    """
    worst = (math.inf, None)
    failed = []
    for code, leds in forbidden_points():
        cload, iload = leds_to_load(leds)
        try:
            figures = predict(parameters, output_table, code, cload, iload, vref)
        except ValueError as error:
            failed.append(({"code": code, "leds": leds}, str(error)))
            continue
        margin = min(figures["pm_deg"], figures["miller_pm_deg"])
        if margin < worst[0]:
            worst = (margin, {"code": code, "leds": leds})
    return {"pm_deg": worst[0], "pm_at": worst[1], "failed": failed}
