#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  kaimir_seq_flow.py  Sequencer through ORFS with derated timing
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT_DIR = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN   = "kaimir_seq"
CORNERS  = ("slow", "fast")
THREADS  = 2

FLOW_MINUTES = 30
STA_MINUTES  = 10

STA_LINE = re.compile(r"^STA (corner|setup_ns|hold_ns) (\S+)$")


class FlowError(Exception):
    pass


def run(command, log, env, minutes):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def count(metrics, key):
    if key not in metrics:
        raise FlowError(f"key {key} missing from the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"key {key} holds {value!r}, not a count")
    return value


# ---- Stock flow --------------------------------------------------------------
def make_variable(make, name):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True,
                            timeout=120)
    if output.returncode != 0:
        raise FlowError(f"make print-{name} exited with {output.returncode}")
    for line in output.stdout.splitlines():
        if line.startswith(f"{name}:"):
            files = line.split(":", 1)[1].split()
            if files and all(Path(path).is_file() for path in files):
                return files
    raise FlowError(f"no readable {name} from the flow")


def stock_flow(work, env):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(make, work / "flow.log", env, FLOW_MINUTES)

    liberty = {corner: make_variable(make, f"{corner.upper()}_LIB_FILES")
               for corner in CORNERS}
    return liberty


# ---- Route violations --------------------------------------------------------
def violations(logs):
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"{path} missing")
    metrics = json.loads(path.read_text())
    return (count(metrics, "detailedroute__route__drc_errors")
            + count(metrics, "detailedroute__antenna__violating__nets"))


# ---- Derated timing ----------------------------------------------------------
def corner_slack(corner, liberty, results, work, env):
    if len(liberty) != 1:
        raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, expected one")

    inputs = {"STA_ODB": results / "6_final.odb",
              "STA_SDC": results / "6_final.sdc",
              "STA_SPEF": results / "6_final.spef"}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} missing")

    sta_env = dict(env, STA_CORNER=corner, STA_LIBERTY=liberty[0],
                   **{name: str(path) for name, path in inputs.items()})
    log = work / f"sta_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", str(THREADS),
         str(FLOW_DIR / "kaimir_seq_sta.tcl")], log, sta_env, STA_MINUTES)

    found = {}
    for line in log.read_text().splitlines():
        if line.startswith("STA"):
            match = STA_LINE.match(line)
            if not match or match.group(1) in found:
                raise FlowError(f"unparsed line in {log}: {line!r}")
            found[match.group(1)] = match.group(2)
        elif re.match(r"^(\[ERROR|Error)", line):
            raise FlowError(f"{log}: {line}")

    if found.get("corner") != corner:
        raise FlowError(f"{log} does not name corner {corner}")
    slack = {}
    for key in ("setup_ns", "hold_ns"):
        try:
            value = float(found[key])
        except (KeyError, ValueError):
            raise FlowError(f"{log} holds no {key}")
        # OpenSTA reports an unconstrained design as a slack of about 1e30.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{log} holds no constrained path for {key}")
        slack[key] = value
    return slack


# ---- Main --------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Sequencer through ORFS")
    parser.add_argument("--work", default=str(ROOT_DIR / "build" / "flow"))
    work = Path(parser.parse_args().work).resolve()

    # A stale run must never stand in for this one.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, NUM_CORES=str(THREADS), OMP_NUM_THREADS=str(THREADS))
    base = Path(PLATFORM) / DESIGN / "base"

    try:
        liberty = stock_flow(work, env)
        errors = violations(work / "logs" / base)
        slacks = [corner_slack(corner, liberty[corner], work / "results" / base, work, env)
                  for corner in CORNERS]
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"kaimir_seq_flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in zip(CORNERS, slacks):
        print(f"{corner}: setup {slack['setup_ns']:.3f} ns, hold {slack['hold_ns']:.3f} ns",
              file=sys.stderr)
    print(f"violations = {errors}")
    print(f"setup_slack_ns = {min(slack['setup_ns'] for slack in slacks):.3f}")
    print(f"hold_slack_ns = {min(slack['hold_ns'] for slack in slacks):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
