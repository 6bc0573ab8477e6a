# ------------------------------------------------------------------------------
#  __main__.py  Model tables beside the transistor runs
# ------------------------------------------------------------------------------
import argparse
import csv
import pathlib
import re
import sys

from . import kaimir_model as km
from .parameters import ParameterError, load

FRAME_CURRENTS = (2e-9, 5e-9, 10e-9, 17e-9, 25e-9, 33e-9, 42e-9, 50e-9)
SHUNTS         = (10e6, 100e6, 1e9)
CURRENTS       = (2e-9, 10e-9, 50e-9)
HOLD_POINTS    = ((3.0, 0.0), (3.6, 0.0), (3.0, 70.0), (3.6, 70.0))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


# ---- Transistor runs -------------------------------------------------------------
def run_folder(run, bench, place):
    """A bench's folder in a whole run or in a single-bench run beside it."""
    for folder in (run / "spec" / bench / place,
                   run.parent / f"{run.name}.sim.{bench}" / "spec" / bench / place):
        if folder.is_dir():
            return folder
    return None


def figures(run, bench, place="tt"):
    folder = run_folder(run, bench, place)
    if folder is None:
        return {}, None
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            return {k: float(v) for k, v in FIGURE.findall(log.read_text())}, log
    return {}, None


def row_values(run):
    """Row values of a whole run, by row and place."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with open(path) as handle:
        return {(row["row"], row["where"]): row["value"] for row in csv.DictReader(handle)}


def cell(value, digits):
    return "no run" if value is None else f"{value:.{digits}f}"


def table(title, head, rows):
    print(f"\n{title}\n")
    widths = [max(len(str(x)) for x in column) for column in zip(head, *rows)]
    for line in [head, ["-" * w for w in widths], *rows]:
        print("  ".join(str(x).rjust(w) for x, w in zip(line, widths)))


# ---- Tables ----------------------------------------------------------------------
def efficiency(p, run, sources):
    injection, log_a = figures(run, "injection")
    low, log_b = figures(run, "injection_low")
    sources += [log for log in (log_a, log_b) if log]
    transistor = {(10e-9, 100e6): injection.get("eta_pct"), (2e-9, 10e6): low.get("eta_pct")}
    rows = []
    for current in CURRENTS:
        for shunt in SHUNTS:
            measured = transistor.get((current, shunt), "")
            rows.append([f"{current * 1e9:g}", f"{shunt / 1e6:g}",
                         f"{km.efficiency_figure_pct(current, shunt, p):.3f}",
                         cell(measured, 3) if measured != "" else ""])
    table("Injection efficiency (%)", ["I (nA)", "R_sh (Mohm)", "model", "transistors"], rows)


def output(p, run, sources):
    frame, log = figures(run, "frame")
    if log:
        sources.append(log)
    rows = []
    for index, current in enumerate(FRAME_CURRENTS):
        rows.append([f"{current * 1e9:g}", f"{km.sample(current, p):.5f}",
                     cell(frame.get(f"signal{index}_v"), 5),
                     f"{km.ideal_sample(current, p['t_int']):.5f}"])
    table("Output VOUT - V_BUS at trim code 16 (V)",
          ["I (nA)", "model", "transistors", "ideal"], rows)
    table("Integral nonlinearity, 2 to 50 nA (% FS)", ["model", "transistors"],
          [[f"{km.inl_pct(FRAME_CURRENTS, p):.4f}", cell(frame.get("inl_pct"), 4)]])


def trim(p, run, sources):
    rows = []
    for vdd, temp in HOLD_POINTS:
        folder = f"{p['corner']}_temp_{temp:g}_vdd_{vdd:.1f}"
        measured, log = figures(run, "trim", folder)
        if log:
            sources.append(log)
        rows.append([f"{vdd:g}", f"{temp:g}", f"{km.trimmed_gain_error_pct(p, vdd, temp):.3f}",
                     cell(measured.get("gain_error_pct"), 3)])
    table(f"Trimmed gain error at code {km.trim_code(p)} (%)",
          ["VDD (V)", "T (C)", "model", "transistors"], rows)


def noise(p, run, sources):
    bench, log = figures(run, "noise")
    if log:
        sources.append(log)
    rows = [[name, f"{value:.0f}"] for name, value in km.noise_terms(p).items()]
    rows.append(["total", f"{km.noise_total(p):.0f}"])
    table("Input-referred noise at 10 nA, model terms (e- rms)", ["term", "model"], rows)
    print(f"\nnoise bench total: {cell(bench.get('electrons_rms'), 0)} e- rms")


def mismatch(p, run):
    values = row_values(run)
    measured = values.get(("detector_bias_sigma", "tt"))
    table("Detector bias sigma at 10 nA (mV)", ["model", "transistors, 30 samples"],
          [[f"{km.detector_bias_sigma(p) * 1e3:.3f}", measured or "no run"]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("command", choices=["table"])
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("--run", default="build/signoff/kaimir",
                        help="sign-off run folder with transistor runs")
    args = parser.parse_args(argv)
    try:
        p = load(args.params)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    run = pathlib.Path(args.run)
    sources = []
    print(f"Kaimir model at {p['corner']}, {p['vdd']:g} V, {p['temp']:g} C, from {args.params}")
    efficiency(p, run, sources)
    trim(p, run, sources)
    output(p, run, sources)
    mismatch(p, run)
    noise(p, run, sources)
    print("\nTransistor figures read from:")
    for log in sources or ["none (no run found under " + str(run) + ")"]:
        print(f"  {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
