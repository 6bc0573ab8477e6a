#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  trim_bench.py  Trim fit and trimmed gain error
# ------------------------------------------------------------------------------
import concurrent.futures
import functools
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from seq_timing import TIMING, TimingError, read_timing  # noqa: E402,F401
from trim import T_INT, TrimFileError, fit_gain, pick_code, read_samples  # noqa: E402

# ---- Plan ------------------------------------------------------------------------
FIT_VDD     = 3.3
FIT_VDDD    = 1.2
FIT_TEMP    = 27
FIT_TRIM    = 16
FIT_CODES   = (4, 12)
HOLD_CODES  = FIT_CODES
C_NOMINAL   = 1e-12
STEP        = "5n"

# Hold points as (VDD, temperature), each at the corner's own VDDD
HOLD_POINTS = ((3.0, 0), (3.0, 70), (3.6, 0), (3.6, 70))

# Step limit and truncation tolerance, tried in turn. SG13G2's MOS can stop a
# run with 'timestep too small' at a phase edge, and another setting gets
# through. 20 ns with xtrtol 1 stopped in 17 of 24 runs, and 10 ns with
# xtrtol 2 ran each of them through.
NUMERICS = (("10n", 2), ("10n", 1), ("20n", 1))

# Sequencer outputs that the reduced deck uses or the bench measures
USED = {"selen8", "hold8", "clamp", "injen", "injcode0", "injcode1", "injcode2", "injcode3",
        "measen", "trim0", "trim1", "trim2", "trim3", "trim4", "pix0", "pix1", "pix2", "pix3",
        "valid"}

# Times in us. Frame 1 is the clamp frame, and VALID rises with frame
# start_frames + 1. TEST and MEAS are set 3.5 us ahead of RST_N's release.
_TIMING     = read_timing()
SLOT        = _TIMING["t_slot"] * 1e6
FRAME       = _TIMING["t_frame"] * 1e6
FIRST_FRAME = _TIMING["t_frame1"] * 1e6
TEST_SLOT   = round(_TIMING["test_slot"])
VALID_FRAME = round(_TIMING["start_frames"]) + 1
INPUTS_UP   = round(_TIMING["t_rstn"] * 1e6 - 3.5, 6)
EDGE        = 0.002
THRESHOLD   = 0.6

# Samples are taken 50 ns before select ends
SAMPLE_LEAD = 0.05

# A VALID sample that still moves from the frame before means a pixel still
# recovering, which the fit would take as offset and gain. 0.5 mV is a fifth
# of a trim step at code 4.
SETTLE_LIMIT = 0.5e-3


class BenchError(RuntimeError):
    pass


class TimestepError(BenchError):
    pass


def latch_time(frame):
    """End of slot 8's select in a frame, where TEST, MEAS, TCODE and TRIM are taken."""
    return FIRST_FRAME + (frame - 1) * FRAME + (TEST_SLOT + 1) * SLOT


def sample_time(frame):
    return latch_time(frame) - SAMPLE_LEAD


# ---- Schedules -------------------------------------------------------------------
class Schedule:
    """Test settings by latch frame, the ITEST windows and the slot-8 samples."""

    def __init__(self):
        self.latches = {}
        self.windows = []
        self.valid_frames = []
        self.last_frame = 0

    def latch(self, frame, test, meas, code):
        self.latches[frame] = (test, meas, code)

    def setting(self, frame):
        """Settings in force for the slot-8 window that ends in this frame."""
        earlier = [number for number in self.latches if number < frame]
        return self.latches[max(earlier)] if earlier else (0, 0, 0)

    def samples(self):
        return range(VALID_FRAME - 2, self.last_frame + 1)


def fit_schedule(codes=FIT_CODES):
    """ITEST at every code with MEAS, then the pixel at each code, lowest first."""
    schedule = Schedule()
    for index, code in enumerate(codes):
        frame = index + 1
        schedule.latch(frame, 1, 1, code)
        schedule.windows.append((code, latch_time(frame) + 4.0, latch_time(frame + 1) - 2.0))

    frame = len(codes) + 1
    valid = max(frame + 3, VALID_FRAME)
    schedule.latch(frame, 1, 0, codes[0])
    schedule.valid_frames.append(valid)
    for code in codes[1:]:
        schedule.latch(valid, 1, 0, code)
        valid += 3
        schedule.valid_frames.append(valid)
    schedule.last_frame = valid
    return schedule


# ---- Deck ------------------------------------------------------------------------
def input_pwl(schedule, bit):
    """PWL of one test input, changed mid-frame ahead of each latch."""
    points = ["0 0"]
    level = 0
    for frame in sorted(schedule.latches):
        value = bit(schedule.latches[frame])
        if value == level:
            continue
        start = INPUTS_UP if frame == 1 else latch_time(frame - 1) + 5.0
        old = "{vddd}" if level else "0"
        new = "{vddd}" if value else "0"
        points.append(f"{start}u {old} {start + EDGE:.3f}u {new}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def deck(title, header, netlist, sequencer, schedule, trim_code):
    """The reduced deck with its tester sources, and no control section."""
    lines = [title,
             f".include {header}",
             "",
             "* Sparse 1.3 keeps the pivots of the 0 V start, which can fill the matrix",
             ".options klu",
             f".include {netlist}",
             f".include {ROOT / 'netlists' / 'kaimir_trimdeck.sp'}",
             f".include {sequencer}",
             "",
             "* ---- Supplies ----",
             f".include {TIMING}",
             "VDD   vdd    0      pwl(0 0 {t_ramp} {vdd})",
             "VDDD  vddd   0      pwl(0 0 {t_ramp} {vddd})",
             "VBS   vbss   0      pwl(0 0 {t_ramp} {vdd/2})",
             "RBS   vbss   vbus   50",
             "IBS   vdd    ibias  5u",
             "RIBS  vdd    ibias  10meg",
             "",
             "* ---- Clock, reset and test inputs ----",
             "VCK   clks   0      pulse(0 {vddd} {t_clk0} 2n 2n {t_phase - 2n} {t_slot})",
             "RCK   clks   clk    50",
             "VRN   rsts   0      pwl(0 0 {t_rstn} 0 {t_rstn + 2n} {vddd})",
             "RRN   rsts   rst_n  50"]

    signals = [("test", lambda s: s[0]), ("meas", lambda s: s[1])]
    signals += [(f"tcode{b}", lambda s, b=b: (s[2] >> b) & 1) for b in range(4)]
    for name, bit in signals:
        lines.append(f"V{name} {name}s 0 {input_pwl(schedule, bit)}")
        lines.append(f"R{name} {name}s {name} 50")
    for b in range(5):
        level = "{vddd}" if (trim_code >> b) & 1 else "0"
        lines.append(f"VTR{b} trim{b}s 0 dc {level}")
        lines.append(f"RTR{b} trim{b}s trim{b} 50")

    lines += ["",
              "* ---- Reduced deck and tester ----",
              "VIT   itest  0      0.7",
              "XTD   vbus ibias vout itest clk d_clamp d_selen8 d_hold8 d_injen d_measen",
              "+     d_injcode0 d_injcode1 d_injcode2 d_injcode3 d_trim0 d_trim1 d_trim2 d_trim3",
              "+     d_trim4 vdd vddd 0 kaimir_trimdeck",
              "XCL   vout   0      cparasitic c=2p",
              ".end", ""]
    return "\n".join(lines)


def sample_measures(frames):
    lines = []
    for frame in frames:
        at = f"{sample_time(frame):.3f}u"
        lines.append(f"meas tran out_f{frame} find v(vout) at={at}")
        lines.append(f"meas tran bus_f{frame} find v(vbus) at={at}")
        lines.append(f"meas tran valid_f{frame} find v(d_valid) at={at}")
        for b in range(4):
            lines.append(f"meas tran pix{b}_f{frame} find v(d_pix{b}) at={at}")
        for b in range(5):
            lines.append(f"meas tran trim{b}_f{frame} find v(d_trim{b}) at={at}")
    return lines


def window_measures(schedule):
    lines = []
    for code, start, end in schedule.windows:
        middle = f"{(start + end) / 2:.3f}u"
        lines.append(f"meas tran itest_c{code} avg i(vit) from={start:.3f}u to={end:.3f}u")
        lines.append(f"meas tran measen_c{code} find v(d_measen) at={middle}")
        lines.append(f"meas tran injen_c{code} find v(d_injen) at={middle}")
    return lines


def sample_names(frames):
    names = []
    for frame in frames:
        names += [f"out_f{frame}", f"bus_f{frame}", f"valid_f{frame}"]
        names += [f"pix{b}_f{frame}" for b in range(4)]
        names += [f"trim{b}_f{frame}" for b in range(5)]
    return names


def window_names(schedule):
    names = []
    for code, _, _ in schedule.windows:
        names += [f"itest_c{code}", f"measen_c{code}", f"injen_c{code}"]
    return names


def expected_names(schedule):
    return sample_names(schedule.samples()) + window_names(schedule)

# ---- ngspice output --------------------------------------------------------------
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def parse_measures(text, names):
    """Each named measure exactly once with a finite value, or BenchError."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"measure {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"measure {name}: not a number ({match.group(2)})") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name}: not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} measures did not run, first {missing[0]}")
    return found


def itest_currents(measures, schedule):
    """ITEST current in nA at each code, read while MEAS_EN and INJ_EN are set."""
    currents = {}
    for code, _, _ in schedule.windows:
        if measures[f"measen_c{code}"] < THRESHOLD or measures[f"injen_c{code}"] < THRESHOLD:
            raise BenchError(f"MEAS_EN or INJ_EN low while ITEST is read at code {code}")
        currents[code] = -measures[f"itest_c{code}"] * 1e9
        if currents[code] <= 0.0:
            raise BenchError(f"no current out of ITEST at code {code}")
    return currents


def sample_rows(measures, schedule, currents, frames, trim_code):
    """Slot-8 rows, checked against the sequencer plan and the trim code in force."""
    rows = []
    for frame in frames:
        pix = sum(1 << b for b in range(4) if measures[f"pix{b}_f{frame}"] > THRESHOLD)
        if pix != TEST_SLOT:
            raise BenchError(f"frame {frame}: PIX is {pix} at the slot-8 sample")
        trim = sum(1 << b for b in range(5) if measures[f"trim{b}_f{frame}"] > THRESHOLD)
        if trim != trim_code:
            raise BenchError(f"frame {frame}: TRIM_Q is {trim} at the slot-8 sample, "
                             f"expected {trim_code}")
        valid = measures[f"valid_f{frame}"] > THRESHOLD
        if valid != (frame in schedule.valid_frames):
            raise BenchError(f"frame {frame}: VALID is {int(valid)}, against the plan")
        _, _, code = schedule.setting(frame)
        rows.append((frame, code, currents[code], measures[f"out_f{frame}"],
                     measures[f"bus_f{frame}"], int(valid)))
    return rows


def readings(measures, schedule, trim_code):
    currents = itest_currents(measures, schedule)
    return currents, sample_rows(measures, schedule, currents, schedule.samples(), trim_code)


def write_samples(path, rows):
    with open(path, "w") as handle:
        handle.write("frame,code,itest_na,sample_v,valid\n")
        for frame, code, current, vout, _, valid in rows:
            handle.write(f"{frame},{code},{current:.6f},{vout:.7f},{valid}\n")


def mean_bus(rows):
    buses = [row[4] for row in rows if row[5]]
    return sum(buses) / len(buses)


def hold_gain(rows):
    """Gain error in % and output offset in V of a hold run.

    The gain is the slope between the VALID samples at two injected charges,
    against the nominal 1 pF, so a reset offset moves only the offset.
    """
    valid = [row for row in rows if row[5]]
    codes = {row[1] for row in valid}
    if len(valid) != 2 or len(codes) != 2:
        raise BenchError(f"{len(valid)} VALID slot-8 samples at {len(codes)} codes, "
                         f"expected one at each of two codes")
    table = np.array([[frame, code, current, vout, 1.0]
                      for frame, code, current, vout, _, _ in valid])
    c_hold, offset = fit_gain(table, mean_bus(rows))
    return float(100.0 * (C_NOMINAL / c_hold - 1.0)), offset


def largest_swing(rows):
    return max(row[3] - row[4] for row in rows if row[5])


# ---- Runs ------------------------------------------------------------------------
def sequencer_text(text, root, pdk_root):
    """Sequencer netlist with its paths resolved and unused output buffers dropped.

    The imaging pixels' enables and FRAME drive nothing here, and their 26 kit
    buffers would cost about a third of each time point.
    """
    text = text.replace("$ROOT", str(root)).replace("$PDK_ROOT", pdk_root)
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(ASO|XSB)_(\w+)\s", line)
        if match and match.group(2) not in USED:
            continue
        lines.append(line)
    kept = sum(1 for line in lines if line.startswith("XSB_"))
    if kept != len(USED):
        raise BenchError(f"sequencer netlist has {kept} of {len(USED)} used output buffers")
    return "\n".join(lines) + "\n"


def header_at(text, vdd, temp, vddd=None):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError("header has no single .temp and .param vdd to replace")
    if vddd is not None:
        text, logic = re.subn(r"(?m)^\.param\s+vddd\s*=\s*\S+[ \t]*$", f".param vddd={vddd}", text)
        if logic != 1:
            raise BenchError("header has no single .param vddd to replace")
    return text


# ngspice's own failure lines
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"^\s*error\b(?!: measure)|^\s*fatal", re.IGNORECASE | re.MULTILINE)


class Session:
    """One ngspice in pipe mode, on one thread, driven step by step."""

    def __init__(self, name, folder):
        self.name = name
        self.steps = 0
        self.log = open(folder / f"{name}.log", "w")
        self.started = time.time()
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)

    def run(self, commands):
        """Send commands and return what ngspice printed for them."""
        self.steps += 1
        marker = f"kaimir_step_{self.steps}_done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice ended before step {self.steps}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                text = "".join(lines)
                failure = FAILURE.search(text)
                if failure:
                    message = f"{self.name}: ngspice printed '{failure.group(0).strip()}'"
                    if "too small" in failure.group(0).lower():
                        raise TimestepError(message)
                    raise BenchError(message)
                return text
            lines.append(line)
        raise BenchError(f"{self.name}: ngspice ended in step {self.steps}")

    def cpu_seconds(self):
        """CPU time of this ngspice alone, read before it quits, since holds run side by side."""
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1]
        except OSError:
            return math.nan
        user, system = fields.split()[11:13]
        return (int(user) + int(system)) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """Quit ngspice and print its CPU and wall time."""
        cpu = self.cpu_seconds()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        print(f"{self.name}_cpu_s = {cpu:.0f}\n"
              f"{self.name}_wall_s = {time.time() - self.started:.0f}", flush=True)
        if code != 0:
            raise BenchError(f"{self.name}: ngspice exited with {code}")


def simulate(session, deck_name, schedule, numerics):
    """Load a deck, simulate it to its last sample and return the measures."""
    max_step, xtrtol = numerics
    stop = sample_time(schedule.last_frame) + 0.1
    session.run([f"source {deck_name}",
                 f"set xtrtol={xtrtol}",
                 "save v(vout) v(vbus) i(vit) v(d_valid) v(d_pix0) v(d_pix1) v(d_pix2)"
                 " v(d_pix3) v(d_measen) v(d_injen) v(d_trim0) v(d_trim1) v(d_trim2)"
                 " v(d_trim3) v(d_trim4)",
                 f"tran {STEP} {stop:.3f}u 0 {max_step}"])
    commands = sample_measures(schedule.samples()) + window_measures(schedule)
    return parse_measures(session.run(commands), expected_names(schedule))


def attempts(name, simulation):
    """Run a simulation under each setting of NUMERICS until one gets through.

    Returns its result and the number of the setting used.
    """
    for number, numerics in enumerate(NUMERICS, start=1):
        try:
            return simulation(f"{name}{number}", numerics), number
        except TimestepError as error:
            failed = error
    raise failed


def settle_step(rows):
    """Largest change in volts from the frame before to a VALID frame at one code."""
    frames = {row[0]: row for row in rows}
    steps = []
    for frame, code, _, vout, _, valid in rows:
        before = frames.get(frame - 1)
        if valid and before is not None and before[1] == code:
            steps.append(abs(vout - before[3]))
    if not steps:
        raise BenchError("no slot-8 sample a frame ahead of a VALID one at its code")
    if max(steps) > SETTLE_LIMIT:
        raise BenchError(f"a VALID sample moved {max(steps) * 1e3:.2f} mV from the frame before")
    return max(steps)


def run_plan(folder, stem, title, header, netlist, sequencer, trim_code, name, numerics):
    """Simulate the fit's plan at one trim code; returns the slot-8 rows.

    A hold takes its second code no sooner than the fit does. VALID stays low
    for two frames after a change, and the first of them still reads 10 to
    17 mV off at tt and ss_cold, so a sample one frame sooner would fail the
    settle check against it.
    """
    schedule = fit_schedule()
    (folder / f"{stem}.sp").write_text(deck(title, header, netlist, sequencer, schedule,
                                            trim_code))
    session = Session(name, folder)
    try:
        measures = simulate(session, f"{stem}.sp", schedule, numerics)
    finally:
        session.close()
    _, rows = readings(measures, schedule, trim_code)
    write_samples(folder / f"trim_{stem}.csv", rows)
    return rows


def fit(folder, header, netlist, sequencer, place, name, numerics):
    """Fit C_FB at trim code 16 and pick the code.

    Returns the code, C_FB, the output offset, the settle step and the largest swing.
    """
    rows = run_plan(folder, "fit", f"Kaimir trim fit at {place}", header, netlist, sequencer,
                    FIT_TRIM, name, numerics)
    c_fitted, offset = fit_gain(read_samples(folder / "trim_fit.csv"), mean_bus(rows))
    code = pick_code(c_fitted, FIT_TRIM)
    return code, c_fitted, offset, settle_step(rows), largest_swing(rows)


def hold(folder, header, netlist, sequencer, place, label, code, name, numerics):
    """One power-up at a hold point with the picked code.

    Returns the gain error, the offset, ITEST at each code, the settle step and
    the largest swing.
    """
    rows = run_plan(folder, f"hold_{label}", f"Kaimir trim hold at {place}", header, netlist,
                    sequencer, code, name, numerics)
    error_pct, offset = hold_gain(rows)
    currents = {row[1]: row[2] for row in rows}
    return error_pct, offset, currents, settle_step(rows), largest_swing(rows)


def point_label(vdd, temp):
    """3v0_0c for 3.0 V and 0 C, as in the figure names."""
    return f"{vdd:.1f}".replace(".", "v") + f"_{temp:g}c"


def hold_all(folder, header_text, netlist, sequencer, corner, code):
    """The hold points side by side, one ngspice each.

    Returns results and errors by point label.
    """
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(len(HOLD_POINTS)) as pool:
        for vdd, temp in HOLD_POINTS:
            label = point_label(vdd, temp)
            header = folder / f"header_{label}.spice"
            header.write_text(header_at(header_text, vdd, temp))
            simulation = functools.partial(hold, folder, header, netlist, sequencer,
                                           f"{corner}, {vdd} V, {temp} C", label, code)
            jobs[label] = pool.submit(attempts, f"hold_{label}_", simulation)
    results, errors = {}, {}
    for label, job in jobs.items():
        try:
            results[label] = job.result()
        except (BenchError, TrimFileError, OSError) as error:
            errors[label] = error
    return results, errors


def report(fitted, fit_setting, results):
    """Figure lines of the fit and of every hold that ran.

    The settle step and the largest swing are the worst over all runs.
    """
    code, c_fitted, offset, settle, largest = fitted
    lines = [f"fit_setting = {fit_setting}",
             f"trim_code = {code}",
             f"cfb_fit_pf = {c_fitted * 1e12:.5f}",
             f"offset_fit_mv = {offset * 1e3:.3f}"]

    # Holds
    for vdd, temp in HOLD_POINTS:
        label = point_label(vdd, temp)
        if label not in results:
            continue
        (error_pct, hold_offset, currents, hold_settle, hold_largest), setting = results[label]
        settle = max(settle, hold_settle)
        largest = max(largest, hold_largest)
        lines.append(f"hold_setting_{label} = {setting}")
        lines += [f"itest{number}_{label}_na = {currents[number]:.4f}" for number in HOLD_CODES]
        lines.append(f"settle_{label}_uv = {hold_settle * 1e6:.1f}")
        lines.append(f"offset_{label}_mv = {hold_offset * 1e3:.3f}")
        lines.append(f"gain_error_{label}_pct = {error_pct:.4f}")

    # Worst of all runs
    lines.append(f"settle_step_uv = {settle * 1e6:.1f}")
    lines.append(f"largest_sample_v = {largest:.5f}")
    return lines


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"trim_bench: signoff environment missing ({error})", file=sys.stderr)
        return 1

    try:
        if not (ROOT / "build" / "kaimir_seq_cosim.vvp").is_file():
            raise BenchError("build/kaimir_seq_cosim.vvp missing (make rtl)")
        sequencer = folder / "kaimir_seq.sp"
        sequencer.write_text(sequencer_text((ROOT / "netlists" / "kaimir_seq.sp").read_text(),
                                            ROOT, pdk_root))
        fit_header = folder / "header_fit.spice"
        fit_header.write_text(header_at(header.read_text(), FIT_VDD, FIT_TEMP, FIT_VDDD))

        fit_place = f"{corner}, {FIT_VDD} V, {FIT_TEMP} C"
        fitted, fit_setting = attempts(
            "fit", lambda name, numerics: fit(folder, fit_header, netlist, sequencer, fit_place,
                                              name, numerics))
        results, errors = hold_all(folder, header.read_text(), netlist, sequencer, corner,
                                   fitted[0])
    except (BenchError, TrimFileError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    for line in report(fitted, fit_setting, results):
        print(line)
    for label, error in errors.items():
        print(f"trim_bench: hold at {label}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
