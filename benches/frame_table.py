#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  frame_table.py  Frame readings against their ideal values
# ------------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from seq_timing import SUFFIXES, TimingError, read_timing  # noqa: E402

FIXTURE = ROOT / "benches" / "channel_fixture.inc"
RUN_LOG = ROOT / "build" / "signoff" / "kaimir.sim.frame" / "spec" / "frame" / "tt" / "run.log"
PIXELS  = 8
C_FB    = 1e-12
FULL_SCALE = 1.0

DETECTOR = re.compile(r"^ID(\d)\s+in(\d)\s+detcom\s+(\d+(?:\.\d*)?)(meg|[fpnumk])?\s*$",
                      re.IGNORECASE)
READING  = re.compile(r"^signal(\d)_v\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


def detector_currents(path=FIXTURE):
    """Each pixel's detector current in amperes, from the fixture's ID lines."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    currents = {}
    for line in text.splitlines():
        match = DETECTOR.match(line.strip())
        if not match:
            continue
        pixel, node = int(match.group(1)), int(match.group(2))
        if pixel != node or pixel in currents:
            raise TableError(f"{path}: detector line for pixel {pixel} is not unique")
        scale = SUFFIXES[match.group(4).lower()] if match.group(4) else 1.0
        currents[pixel] = float(match.group(3)) * scale
    if sorted(currents) != list(range(PIXELS)):
        raise TableError(f"{path}: detector currents for {len(currents)} of {PIXELS} pixels")
    return [currents[pixel] for pixel in range(PIXELS)]


def frame_readings(path):
    """signal0_v to signal7_v of one frame run's log, each printed exactly once."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    readings = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        pixel = int(match.group(1))
        if pixel in readings:
            raise TableError(f"{path}: signal{pixel}_v printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: signal{pixel}_v is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: signal{pixel}_v is not finite")
        readings[pixel] = value
    missing = [pixel for pixel in range(PIXELS) if pixel not in readings]
    if missing:
        raise TableError(f"{path}: no signal{missing[0]}_v")
    return [readings[pixel] for pixel in range(PIXELS)]


def table(currents, readings, t_int):
    """Rows of (pixel, current nA, reading V, ideal V, error % FS)."""
    rows = []
    for pixel, (current, reading) in enumerate(zip(currents, readings)):
        ideal = current * t_int / C_FB
        rows.append((pixel, current * 1e9, reading, ideal,
                     100.0 * (reading - ideal) / FULL_SCALE))
    return rows


def format_table(rows):
    lines = ["Pixel  Current (nA)  Reading (V)  Ideal (V)  Error (% FS)"]
    for pixel, current, reading, ideal, error in rows:
        lines.append(f"{pixel:5d}  {current:12.1f}  {reading:11.5f}  {ideal:9.5f}  {error:+12.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frame readings against I x T_INT / 1 pF")
    parser.add_argument("log", nargs="?", default=str(RUN_LOG), help="the frame run's run.log")
    arguments = parser.parse_args(argv)
    try:
        t_int = read_timing()["t_frame"]
        rows = table(detector_currents(), frame_readings(arguments.log), t_int)
    except (TableError, TimingError) as error:
        print(f"frame_table: {error}", file=sys.stderr)
        return 1
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
