#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  plots.py  Datasheet plots from one sign-off run
# ------------------------------------------------------------------------------
import argparse
import datetime
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

LIMITS = ROOT / "signoff" / "kaimir.limits.toml"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}

# Frame bench pixel currents, signal0_v to signal7_v
FRAME_CURRENTS = np.array([2, 5, 10, 17, 25, 33, 42, 50]) * 1e-9
FULL_SCALE     = 1.0

# Settle bench phases, lit pixel and dark pixels
LIT_BEFORE    = 34.999e-6
LIT_SELECT    = 35e-6
LIT_SAMPLE    = 35.98e-6
LIT_SPAN      = 3.5e-6
SETTLE_BEFORE = 1.19e-6
SETTLE_SELECT = 1.2e-6
SETTLE_FINAL  = 6.2e-6
SETTLE_BAND   = 0.1

# Injection bench points (bench, current, shunt)
INJECTION_POINTS = (("injection", 10e-9, 100e6), ("injection_low", 2e-9, 10e6))
MODEL_CURRENTS   = (2e-9, 10e-9, 50e-9)

# Loop bench copies (column stem, figure, label)
LOOPS = (("loop_code0", "pm_code0_deg", "readout, code 0"),
         ("loop_code31", "pm_code31_deg", "readout, code 31"),
         ("loop_reset", "pm_reset_deg", "reset loop"),
         ("loop_pixel_code0", "pm_pixel_code0_deg", "readout with pixel, code 0"),
         ("loop_pixel_code31", "pm_pixel_code31_deg", "readout with pixel, code 31"))

# Noise bench figures beside the model's terms (figure, model term, label)
NOISE_TERMS = (("kfb_e", "C_FB reset", "C_FB\nreset"),
               ("kint_e", "C_INT reset, two frames", "C_INT\nreset"),
               ("kbus_e", "bus reset through the amplifier", "bus\nreset"),
               ("amp_e", "amplifier over the readout band", "amplifier"),
               ("select_e", None, "select"),
               ("mirror_e", "pixel mirror on C_INT", "mirror"))

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
TRIM_FIGURE = re.compile(r"^trim\.(gain_error_(\d+)v(\d+)_(\d+)c_pct)$")


class PlotError(Exception):
    pass


# ---- Run folder ------------------------------------------------------------------
class Run:
    """One sign-off run, in the layout of signoff run or of signoff sim."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.read = []
        self.label = str(self.folder)

    def bench(self, name):
        candidates = (self.folder / "spec" / name,
                      self.folder.parent / f"{self.folder.name}.sim.{name}" / "spec" / name)
        for candidate in candidates:
            if candidate.is_dir():
                return candidate
        return None

    def corner(self, bench, corner):
        """A corner's folder of a bench, or None."""
        folder = self.bench(bench)
        if folder is None or not (folder / corner).is_dir():
            return None
        return folder / corner

    def log(self, folder):
        for name in ("run.log", "command.log"):
            if (folder / name).is_file():
                return folder / name
        raise PlotError(f"{folder}: no run.log or command.log")

    def figures(self, folder, names):
        """The named figures of one run's log; the last value printed counts."""
        path = self.log(folder)
        values = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match[1]] = float(match[2])
        missing = [name for name in names if name not in values]
        if missing:
            raise PlotError(f"{path}: no {', '.join(missing)}")
        self.read.append(path)
        return {name: values[name] for name in names}

    def table(self, path, columns):
        """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        lines = path.read_text().splitlines()
        if not lines:
            raise PlotError(f"{path}: empty")
        header = lines[0].split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        try:
            data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
        except ValueError:
            raise PlotError(f"{path}: a line is not numbers") from None
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
            raise PlotError(f"{path}: rows do not match the header")
        if not np.all(np.isfinite(data)):
            raise PlotError(f"{path}: a value is not finite")
        self.read.append(path)
        return {name: data[:, header.index(name)] for name in columns}

    def parameters(self, corner):
        """The model's parameters at a corner, or None when the model did not run there."""
        folder = self.corner("model", corner)
        if folder is None or not (folder / "params.json").exists():
            return None
        path = folder / "params.json"
        try:
            parameters = model.load(path)
        except model.ParameterError as error:
            raise PlotError(str(error)) from None
        if parameters["corner"] != corner:
            raise PlotError(f"{path}: parameters of corner {parameters['corner']}, not {corner}")
        self.read.append(path)
        return parameters

    def required_parameters(self, corner):
        parameters = self.parameters(corner)
        if parameters is None:
            raise PlotError(f"{self.folder}: no model parameters at {corner} (spec/model/{corner}/params.json)")
        return parameters

    def date(self):
        stamp = max(path.stat().st_mtime for path in self.read)
        return datetime.datetime.fromtimestamp(stamp).strftime("%Y-%m-%d %H:%M")


def specification():
    """The trimmed gain rows' figures and their points, as (VDD, temperature, figure)."""
    try:
        limits = tomllib.loads(LIMITS.read_text())
        figures = [row["figure"] for row in limits["spec"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: rows unreadable ({error!r})") from None
    points = []
    for figure_name in figures:
        match = TRIM_FIGURE.match(figure_name)
        if match:
            vdd = float(f"{match[2]}.{match[3]}")
            points.append((vdd, float(match[4]), match[1]))
    if not points:
        raise PlotError(f"{LIMITS}: no trimmed gain rows")
    return sorted(points, key=lambda point: (point[1], point[0]))


# ---- Figure ----------------------------------------------------------------------
def figure(rows=1, columns=1, **options):
    plt.style.use("default")
    return plt.subplots(rows, columns, figsize=(6.4, 4.2), dpi=100, **options)


def finish(fig, run, path):
    fig.text(0.01, 0.01, f"run {run.label}, {run.date()}", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ---- Output and INL --------------------------------------------------------------
def residuals(currents, readings):
    slope, intercept = np.polyfit(currents, readings, 1)
    return 100 * (readings - slope * currents - intercept) / FULL_SCALE


def plot_output(run, path):
    names = [f"signal{index}_v" for index in range(len(FRAME_CURRENTS))]
    readings = {}
    for corner in CORNERS:
        folder = run.corner("frame", corner)
        if folder is None:
            raise PlotError(f"{run.folder}: no frame run at {corner}")
        figures = run.figures(folder, names)
        readings[corner] = np.array([figures[name] for name in names])

    fig, (output, inl) = figure(1, 2)
    dense = np.linspace(1e-9, 52e-9, 103)
    for corner in CORNERS:
        colour = COLOURS[corner]
        output.plot(FRAME_CURRENTS * 1e9, readings[corner], MARKERS[corner], color=colour,
                    label=corner)
        inl.plot(FRAME_CURRENTS * 1e9, residuals(FRAME_CURRENTS, readings[corner]),
                 MARKERS[corner] + "-", color=colour, label=corner)
        parameters = run.parameters(corner)
        if parameters is None:
            continue
        output.plot(dense * 1e9, [model.sample(current, parameters) for current in dense],
                    "--", color=colour, linewidth=1, label=f"{corner} model")
        modelled = np.array([model.sample(current, parameters) for current in FRAME_CURRENTS])
        inl.plot(FRAME_CURRENTS * 1e9, residuals(FRAME_CURRENTS, modelled), "--",
                 color=colour, linewidth=1, label=f"{corner} model")

    output.set_xlabel("Detector current (nA)")
    output.set_ylabel("VOUT - V_BUS (V)")
    output.set_title("Output, trim code 16", fontsize=10)
    output.legend(fontsize=7)
    output.grid(alpha=0.3)
    inl.axhline(0, color="0.5", linewidth=0.8)
    inl.set_xlabel("Detector current (nA)")
    inl.set_ylabel("Residual from line (% of 1 V)")
    inl.set_title("INL", fontsize=10)
    inl.legend(fontsize=7)
    inl.grid(alpha=0.3)
    finish(fig, run, path)


# ---- Injection efficiency --------------------------------------------------------
def plot_efficiency(run, path):
    parameters = run.required_parameters("tt")
    points = []
    for bench, current, shunt in INJECTION_POINTS:
        found = [corner for corner in CORNERS if run.corner(bench, corner) is not None]
        if not found:
            raise PlotError(f"{run.folder}: no {bench} run at any corner")
        for corner in found:
            eta = run.figures(run.corner(bench, corner), ["eta_pct"])["eta_pct"]
            points.append((bench, corner, current, shunt, eta))

    fig, axes = figure()
    colours = dict(zip(MODEL_CURRENTS, ("tab:purple", "tab:orange", "tab:cyan")))
    shunts = np.logspace(7, 9, 121)
    for current in MODEL_CURRENTS:
        axes.semilogx(shunts / 1e6,
                      [model.efficiency_figure_pct(current, shunt, parameters) for shunt in shunts],
                      color=colours[current], label=f"model, {current * 1e9:g} nA, tt")
    for bench, corner, current, shunt, eta in points:
        axes.semilogx(shunt / 1e6, eta, MARKERS[corner], color=colours[current],
                      markeredgecolor="black", label=f"{bench}, {current * 1e9:g} nA, {corner}")

    axes.set_xlabel("Detector shunt (Mohm)")
    axes.set_ylabel("Injection efficiency (%)")
    axes.set_title("Injection efficiency, excess current counted as loss", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(fig, run, path)


# ---- Trimmed gain error ----------------------------------------------------------
def plot_trim(run, path):
    points = specification()
    errors = {}
    for corner in CORNERS:
        folder = run.corner("trim", corner)
        if folder is None:
            raise PlotError(f"{run.folder}: no trim run at {corner}")
        figures = run.figures(folder, [name for _, _, name in points])
        for vdd, temp, name in points:
            errors[corner, vdd, temp] = figures[name]
    points = [(vdd, temp) for vdd, temp, _ in points]

    fig, axes = figure()
    offsets = dict(zip(CORNERS, (-0.24, 0.0, 0.24)))
    for corner in CORNERS:
        parameters = run.parameters(corner)
        x = np.arange(len(points)) + offsets[corner]
        axes.plot(x, [errors[corner, vdd, temp] for vdd, temp in points], MARKERS[corner],
                  color=COLOURS[corner], label=corner)
        if parameters is None:
            continue
        try:
            modelled = [model.trimmed_gain_error_pct(parameters, vdd, temp) for vdd, temp in points]
        except KeyError as error:
            raise PlotError(f"model parameters at {corner}: {error.args[0]}") from None
        axes.plot(x + 0.08, modelled, MARKERS[corner], color=COLOURS[corner],
                  markerfacecolor="none", label=f"{corner} model")

    for limit in (-1, 1):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xticks(range(len(points)), [f"{temp:g} C, {vdd:.1f} V" for vdd, temp in points])
    axes.set_xlim(-0.6, len(points) - 0.4)
    axes.set_ylim(-1.5, 1.5)
    axes.set_ylabel("Trimmed gain error (%)")
    axes.set_title("Gain error, trimmed at 27 C and 3.3 V, limit +-1%", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3, axis="y")
    finish(fig, run, path)


# ---- Settling --------------------------------------------------------------------
def plot_settling(run, path):
    folder = run.corner("settle", "tt")
    if folder is None:
        raise PlotError(f"{run.folder}: no settle run at tt")
    figures = run.figures(folder, ["error_pct", "step_v", "step_code0_v", "step_code31_v"])
    lit = run.table(folder / "settle_lit_wave.txt", ["time", "lit_50na_v", "lit_line_v"])
    dark = run.table(folder / "settle_wave.txt", ["time", "settle_code0_v", "settle_code31_v"])
    if lit["time"][0] > LIT_BEFORE or lit["time"][-1] < LIT_SELECT + LIT_SPAN:
        raise PlotError(f"{folder / 'settle_lit_wave.txt'}: does not span the select phase")
    if dark["time"][0] > SETTLE_BEFORE or dark["time"][-1] < SETTLE_FINAL:
        raise PlotError(f"{folder / 'settle_wave.txt'}: does not span the select phase")

    # A waveform from another run would not match the log's step
    time = lit["time"]
    before = np.interp(LIT_BEFORE, time, lit["lit_50na_v"])
    step = np.interp(LIT_SAMPLE, time, lit["lit_line_v"]) - before
    if abs(step - figures["step_v"]) > 1e-3:
        raise PlotError(f"{folder}: settle_lit_wave.txt disagrees with step_v in the log")

    fig, (full, band) = figure(1, 2)
    window = (time >= LIT_BEFORE - 0.2e-6) & (time <= LIT_SELECT + LIT_SPAN)
    full.plot(time[window] * 1e6, lit["lit_50na_v"][window], color="tab:blue", label="50 nA pixel")
    full.plot(time[window] * 1e6, lit["lit_line_v"][window], color="black", linestyle=":",
              linewidth=1, label="fitted line")
    full.axvline(LIT_SAMPLE * 1e6, color="black", linestyle="--", linewidth=1, label="sample, 0.98 us")
    full.set_xlabel("Time (us)")
    full.set_ylabel("VOUT - V_BUS (V)")
    full.set_title("Full-scale packet, detector at 50 nA", fontsize=10)
    full.legend(fontsize=7)
    full.grid(alpha=0.3)

    select = (time >= LIT_SELECT) & (time <= LIT_SELECT + LIT_SPAN)
    deviation = 100 * (lit["lit_50na_v"][select] - lit["lit_line_v"][select]) / step
    band.plot((time[select] - LIT_SELECT) * 1e6, deviation, color="tab:blue", label="50 nA pixel")
    sample = 100 * (np.interp(LIT_SAMPLE, time, lit["lit_50na_v"])
                    - np.interp(LIT_SAMPLE, time, lit["lit_line_v"])) / step
    band.plot((LIT_SAMPLE - LIT_SELECT) * 1e6, sample, "o", color="tab:blue", markerfacecolor="none")

    # Dark pixel, amplifier alone
    for code, colour in ((0, "0.5"), (31, "0.75")):
        signal = dark[f"settle_code{code}_v"]
        start = np.interp(SETTLE_BEFORE, dark["time"], signal)
        final = np.interp(SETTLE_FINAL, dark["time"], signal)
        if abs(final - start - figures[f"step_code{code}_v"]) > 1e-3:
            raise PlotError(f"{folder}: settle_wave.txt disagrees with step_code{code}_v in the log")
        inside = (dark["time"] >= SETTLE_SELECT) & (dark["time"] <= SETTLE_FINAL)
        band.plot((dark["time"][inside] - SETTLE_SELECT) * 1e6,
                  100 * (signal[inside] - final) / (final - start), color=colour, linewidth=1,
                  label=f"dark pixel, code {code}")

    band.axhspan(-SETTLE_BAND, SETTLE_BAND, color="tab:green", alpha=0.15, label="0.1% band")
    band.axvline((LIT_SAMPLE - LIT_SELECT) * 1e6, color="black", linestyle="--", linewidth=1)
    band.set_xlim(0, LIT_SPAN * 1e6)
    band.set_ylim(-5 * SETTLE_BAND, 5 * SETTLE_BAND)
    band.set_xlabel("Time after SEL closes (us)")
    band.set_ylabel("Error from the settled output (% of step)")
    band.set_title(f"Error {figures['error_pct']:.2g}% at the sample", fontsize=10)
    band.legend(fontsize=7)
    band.grid(alpha=0.3)
    finish(fig, run, path)


# ---- Loop gain -------------------------------------------------------------------
def plot_loop(run, path):
    folder = run.corner("loop", "tt")
    if folder is None:
        raise PlotError(f"{run.folder}: no loop run at tt")
    margins = run.figures(folder, [figure_name for _, figure_name, _ in LOOPS])
    columns = ["frequency"] + [f"{stem}_{unit}" for stem, _, _ in LOOPS for unit in ("db", "deg")]
    data = run.table(folder / "loop_gain.txt", columns)

    fig, (gain, phase) = figure(2, 1, sharex=True)
    for stem, figure_name, label in LOOPS:
        line, = gain.semilogx(data["frequency"], data[f"{stem}_db"], linewidth=1,
                              label=f"{label}, PM {margins[figure_name]:.1f} deg")
        phase.semilogx(data["frequency"], data[f"{stem}_deg"], linewidth=1, color=line.get_color())

    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    gain.set_title("Readout and reset loops, tt", fontsize=10)
    gain.legend(fontsize=6)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylabel("Phase (deg)")
    phase.grid(alpha=0.3, which="both")
    finish(fig, run, path)


# ---- Noise -----------------------------------------------------------------------
def plot_noise(run, path):
    folder = run.corner("noise", "tt")
    if folder is None:
        raise PlotError(f"{run.folder}: no noise run at tt")
    names = [name for name, _, _ in NOISE_TERMS] + ["electrons_rms"]
    bench = run.figures(folder, names)
    parameters = run.required_parameters("tt")
    terms = model.noise_terms(parameters)
    missing = [term for _, term, _ in NOISE_TERMS if term is not None and term not in terms]
    if missing:
        raise PlotError(f"model.noise_terms has no {', '.join(missing)}")

    labels = [label for _, _, label in NOISE_TERMS] + ["total"]
    measured = [bench[name] for name in names]
    modelled = [terms[term] if term else np.nan for _, term, _ in NOISE_TERMS]
    modelled.append(model.noise_total(parameters))

    fig, axes = figure()
    x = np.arange(len(labels))
    axes.bar(x - 0.2, measured, 0.4, color="tab:blue", label="noise bench, tt")
    axes.bar(x + 0.2, modelled, 0.4, color="tab:orange", label="model, tt")
    axes.set_xticks(x, labels, fontsize=8)
    axes.set_ylabel("Input-referred noise (e- rms)")
    axes.set_title("Noise terms at 10 nA (the model has no select term)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    finish(fig, run, path)


# ---- Main ------------------------------------------------------------------------
PLOTS = (("plot_output.png", plot_output),
         ("plot_efficiency.png", plot_efficiency),
         ("plot_trim.png", plot_trim),
         ("plot_settling.png", plot_settling),
         ("plot_loop.png", plot_loop),
         ("plot_noise.png", plot_noise))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("run", help="run folder, such as build/signoff/kaimir")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--label", help="the run's name in each figure, in place of its folder")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(arguments.run)
    out = pathlib.Path(arguments.out)
    if not folder.is_dir() and not list(folder.parent.glob(f"{folder.name}.sim.*")):
        print(f"plots: no run folder {folder} and no {folder}.sim.* beside it", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # Every plot is tried, so one run shows all that is missing
    failed = []
    for name, plot in PLOTS:
        run = Run(folder)
        if arguments.label:
            run.label = arguments.label
        try:
            plot(run, out / name)
        except PlotError as error:
            failed.append(name)
            print(f"{name}: not written, {error}", file=sys.stderr)
            continue
        print(f"{name}: run {folder}, {run.date()}")
        for path in run.read:
            print(f"  read {path}")

    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS)} not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
