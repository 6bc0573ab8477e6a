# ------------------------------------------------------------------------------
#  seq_timing.py  Reader of the sequencer timing include
# ------------------------------------------------------------------------------
import math
import pathlib
import re

TIMING = pathlib.Path(__file__).resolve().parent / "timing.inc"
TIMING_NAMES = ("t_slot", "t_frame", "t_frame1", "t_rstn", "test_slot", "start_frames")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
PARAM = re.compile(r"\.param\s+([a-z_]\w*)\s*=\s*(\S.*?)\s*", re.IGNORECASE)
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![\w.])",
                    re.IGNORECASE)


class TimingError(ValueError):
    pass


def read_timing(path=TIMING):
    """The .param values of the sequencer's timing include, in seconds and counts."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lower().startswith(".param"):
            continue
        match = PARAM.fullmatch(line)
        if not match:
            raise TimingError(f"{path}:{number}: unreadable .param line")
        name, expression = match.group(1).lower(), match.group(2)
        if expression.startswith("{") and expression.endswith("}"):
            expression = expression[1:-1]
        expression = NUMBER.sub(
            lambda m: f"({m.group(1)}*{SUFFIXES[m.group(2).lower()] if m.group(2) else 1})",
            expression)
        try:
            value = eval(expression, {"__builtins__": {}},
                         {"ceil": math.ceil, "floor": math.floor, **values})
            values[name] = float(value)
        except Exception as error:
            raise TimingError(f"{path}:{number}: cannot evaluate {name}") from error
        if not math.isfinite(values[name]):
            raise TimingError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise TimingError(f"{path}: no value for {', '.join(missing)}")
    return values
