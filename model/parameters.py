# ------------------------------------------------------------------------------
#  parameters.py  Model parameter file, read and checked
# ------------------------------------------------------------------------------
import json
import math
import pathlib

CODES = 32


class ParameterError(ValueError):
    pass


# ---- Layout of the file -----------------------------------------------------------
# Each point of supply and temperature carries the core's figures, and the
# corner's own point carries the pixel's as well.
POINT_KEYS = {
    "vdd": float,
    "temp": float,
    "c_fb": list,
    "c_sum": float,
    "a_ol_v": list,
    "a_ol": list,
}

CORNER_KEYS = {
    "corner": str,
    "vdd": float,
    "temp": float,
    "t_int": float,
    "c_int": float,
    "c_bus": float,
    "gbw": float,
    "en_white": float,
    "v_os": float,
    "pixel_current": list,
    "pixel_v_det": list,
    "pixel_g_in": list,
    "pixel_q_sel": list,
    "pair_area_n": float,
    "pair_area_p": float,
    "points": list,
}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{name} is not a list of numbers")
    numbers = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ParameterError(f"{name} has {len(numbers)} values, not {length}")
    return numbers


def _check_keys(table, keys, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    missing = sorted(set(keys) - set(table))
    if missing:
        raise ParameterError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise ParameterError(f"{where} has unknown keys {', '.join(unknown)}")


def _point(table, where):
    _check_keys(table, POINT_KEYS, where)
    point = {"vdd": _number(table["vdd"], f"{where}.vdd"),
             "temp": _number(table["temp"], f"{where}.temp"),
             "c_fb": _numbers(table["c_fb"], f"{where}.c_fb", CODES),
             "c_sum": _number(table["c_sum"], f"{where}.c_sum"),
             "a_ol_v": _numbers(table["a_ol_v"], f"{where}.a_ol_v"),
             "a_ol": _numbers(table["a_ol"], f"{where}.a_ol")}
    if len(point["a_ol_v"]) != len(point["a_ol"]):
        raise ParameterError(f"{where}: a_ol_v and a_ol differ in length")
    if sorted(point["a_ol_v"]) != point["a_ol_v"]:
        raise ParameterError(f"{where}.a_ol_v is not in rising order")
    if min(point["a_ol"]) <= 1:
        raise ParameterError(f"{where}.a_ol holds a gain of 1 or less")
    if not all(0.5e-12 < c < 2e-12 for c in point["c_fb"]):
        raise ParameterError(f"{where}.c_fb lies outside 0.5 to 2 pF")
    if point["c_sum"] <= max(point["c_fb"]):
        raise ParameterError(f"{where}.c_sum is not larger than C_FB")
    return point


def check(table):
    """Parameters as numbers, or ParameterError naming what is wrong."""
    _check_keys(table, CORNER_KEYS, "parameters")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ParameterError("corner is not a name")
    parameters = {"corner": table["corner"]}
    for key in ("vdd", "temp", "t_int", "c_int", "c_bus", "gbw", "en_white", "v_os",
                "pair_area_n", "pair_area_p"):
        parameters[key] = _number(table[key], key)
    for key in ("t_int", "c_int", "c_bus", "gbw", "en_white", "pair_area_n", "pair_area_p"):
        if parameters[key] <= 0:
            raise ParameterError(f"{key} is not positive")

    current = _numbers(table["pixel_current"], "pixel_current")
    parameters["pixel_current"] = current
    for key in ("pixel_v_det", "pixel_g_in", "pixel_q_sel"):
        parameters[key] = _numbers(table[key], key, len(current))
    if sorted(current) != current or current[0] <= 0:
        raise ParameterError("pixel_current is not positive and rising")
    if min(parameters["pixel_g_in"]) <= 0:
        raise ParameterError("pixel_g_in is not positive")

    if not isinstance(table["points"], list) or not table["points"]:
        raise ParameterError("points is not a list of tables")
    parameters["points"] = [_point(point, f"points[{index}]")
                            for index, point in enumerate(table["points"])]
    own = [point for point in parameters["points"]
           if point["vdd"] == parameters["vdd"] and point["temp"] == parameters["temp"]]
    if len(own) != 1:
        raise ParameterError("points holds the corner's own supply and temperature "
                             f"{len(own)} times, not once")
    return parameters


def load(path):
    """Read a parameter file; a missing or garbled file raises ParameterError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        return check(table)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    check(parameters)
    pathlib.Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
