#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  trim_bench.py  Trim fit and trimmed gain error
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import (T_INT, TrimFileError, capacitance, fit_gain, pick_code,  # noqa: E402
                  read_samples, verify_step)

# ---- Plan ------------------------------------------------------------------------
FIT_VDD     = 3.3
FIT_TEMP    = 27
FIT_TRIM    = 16
FIT_CODES   = (4, 8, 12)
HOLD_CODE   = 12
C_NOMINAL   = 1e-12
VALID_FRAME = 7
STEP        = "5n"
MAX_STEP    = "20n"

# Sequencer outputs that the reduced deck uses or the bench measures
USED = {"selen8", "hold8", "clamp", "injen", "injcode0", "injcode1", "injcode2", "injcode3",
        "measen", "trim0", "trim1", "trim2", "trim3", "trim4", "pix0", "pix1", "pix2", "pix3",
        "valid"}

# Sequencer timing in us. Frame 1 starts on the CLK rise at 16 us, two slots
# after RST_N is released at 13.5 us.
SLOT        = 2.0
FRAME       = 20.0
FIRST_FRAME = 16.0
TEST_SLOT   = 8
INPUTS_UP   = 10.0
EDGE        = 0.002
THRESHOLD   = 0.6


class BenchError(RuntimeError):
    pass


def latch_time(frame):
    """End of slot 8's select in a frame, where TEST, MEAS and TCODE are taken."""
    return FIRST_FRAME + (frame - 1) * FRAME + (TEST_SLOT + 1) * SLOT


def sample_time(frame):
    return latch_time(frame) - 0.01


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
    """ITEST at every code with MEAS first, then the pixel at each code, highest first."""
    schedule = Schedule()
    for index, code in enumerate(codes):
        frame = index + 1
        schedule.latch(frame, 1, 1, code)
        schedule.windows.append((code, latch_time(frame) + 4.0, latch_time(frame + 1) - 2.0))

    frame = len(codes) + 1
    valid = max(frame + 3, VALID_FRAME)
    schedule.latch(frame, 1, 0, codes[-1])
    schedule.valid_frames.append(valid)
    for code in reversed(codes[:-1]):
        schedule.latch(valid, 1, 0, code)
        valid += 3
        schedule.valid_frames.append(valid)
    schedule.last_frame = valid
    return schedule


def hold_schedule(code=HOLD_CODE):
    schedule = Schedule()
    schedule.latch(1, 1, 1, code)
    schedule.windows.append((code, latch_time(1) + 4.0, latch_time(2) - 2.0))
    schedule.latch(2, 1, 0, code)
    schedule.valid_frames.append(VALID_FRAME)
    schedule.last_frame = VALID_FRAME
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
    stop = sample_time(schedule.last_frame) + 0.1
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'netlists' / 'kaimir_trimdeck.sp'}",
             f".include {sequencer}",
             "",
             "* ---- Supplies ----",
             "VDD   vdd    0      pwl(0 0 5u {vdd})",
             "VDDD  vddd   0      pwl(0 0 5u {vddd})",
             "VBS   vbss   0      pwl(0 0 5u {vdd/2})",
             "RBS   vbss   vbus   50",
             "IBS   vdd    ibias  5u",
             "RIBS  vdd    ibias  10meg",
             "",
             "* ---- Clock, reset and test inputs ----",
             "VCK   clks   0      pulse(0 {vddd} 6u 2n 2n 998n 2u)",
             "RCK   clks   clk    50",
             "VRN   rsts   0      pwl(0 0 13.5u 0 13.502u {vddd})",
             "RRN   rsts   rst_n  50"]

    signals = [("test", lambda s: s[0]), ("meas", lambda s: s[1])]
    signals += [(f"tcode{b}", lambda s, b=b: (s[2] >> b) & 1) for b in range(4)]
    for name, bit in signals:
        lines.append(f"V{name} {name}s 0 {input_pwl(schedule, bit)}")
        lines.append(f"R{name} {name}s {name} 50")
    for b in range(5):
        if (trim_code >> b) & 1:
            lines.append(f"RT{b} vddd trim{b} 50")
        else:
            lines.append(f"RT{b} trim{b} 0 50")

    lines += ["",
              "* ---- Reduced deck and tester ----",
              "VIT   itest  0      0.7",
              "XTD   vbus ibias vout itest clk d_clamp d_selen8 d_hold8 d_injen d_measen",
              "+     d_injcode0 d_injcode1 d_injcode2 d_injcode3 d_trim0 d_trim1 d_trim2 d_trim3",
              "+     d_trim4 vdd vddd 0 kaimir_trimdeck",
              "XCL   vout   0      cparasitic c=2p",
              "",
              ".control",
              "set num_threads=1",
              "save v(vout) v(vbus) i(vit) v(d_valid) v(d_pix0) v(d_pix1) v(d_pix2) v(d_pix3)"
              " v(d_measen) v(d_injen)",
              f"tran {STEP} {stop:.3f}u 0 {MAX_STEP}"]
    for frame in schedule.samples():
        at = f"{sample_time(frame):.3f}u"
        lines.append(f"meas tran out_f{frame} find v(vout) at={at}")
        lines.append(f"meas tran bus_f{frame} find v(vbus) at={at}")
        lines.append(f"meas tran valid_f{frame} find v(d_valid) at={at}")
        for b in range(4):
            lines.append(f"meas tran pix{b}_f{frame} find v(d_pix{b}) at={at}")
    for code, start, end in schedule.windows:
        middle = f"{(start + end) / 2:.3f}u"
        lines.append(f"meas tran itest_c{code} avg i(vit) from={start:.3f}u to={end:.3f}u")
        lines.append(f"meas tran measen_c{code} find v(d_measen) at={middle}")
        lines.append(f"meas tran injen_c{code} find v(d_injen) at={middle}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def expected_names(schedule):
    names = []
    for frame in schedule.samples():
        names += [f"out_f{frame}", f"bus_f{frame}", f"valid_f{frame}"]
        names += [f"pix{b}_f{frame}" for b in range(4)]
    for code, _, _ in schedule.windows:
        names += [f"itest_c{code}", f"measen_c{code}", f"injen_c{code}"]
    return names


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


def readings(measures, schedule):
    """Slot-8 rows and ITEST currents, checked against the sequencer plan."""
    currents = {}
    for code, _, _ in schedule.windows:
        if measures[f"measen_c{code}"] < THRESHOLD or measures[f"injen_c{code}"] < THRESHOLD:
            raise BenchError(f"MEAS_EN or INJ_EN low while ITEST is read at code {code}")
        currents[code] = -measures[f"itest_c{code}"] * 1e9
        if currents[code] <= 0.0:
            raise BenchError(f"no current out of ITEST at code {code}")

    rows = []
    for frame in schedule.samples():
        pix = sum(1 << b for b in range(4) if measures[f"pix{b}_f{frame}"] > THRESHOLD)
        if pix != TEST_SLOT:
            raise BenchError(f"frame {frame}: PIX is {pix} at the slot-8 sample")
        valid = measures[f"valid_f{frame}"] > THRESHOLD
        if valid != (frame in schedule.valid_frames):
            raise BenchError(f"frame {frame}: VALID is {int(valid)}, against the plan")
        _, _, code = schedule.setting(frame)
        rows.append((frame, code, currents[code], measures[f"out_f{frame}"],
                     measures[f"bus_f{frame}"], int(valid)))
    return currents, rows


def write_samples(path, rows):
    with open(path, "w") as handle:
        handle.write("frame,code,itest_na,sample_v,valid\n")
        for frame, code, current, vout, _, valid in rows:
            handle.write(f"{frame},{code},{current:.6f},{vout:.7f},{valid}\n")


def gain_error_pct(sample_v, itest_na):
    """Error of a slot-8 swing against the charge on the nominal 1 pF."""
    return 100.0 * (sample_v / (itest_na * 1e-9 * T_INT / C_NOMINAL) - 1.0)


def mean_bus(rows):
    buses = [row[4] for row in rows if row[5]]
    return sum(buses) / len(buses)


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


def header_at(text, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError("header has no single .temp and .param vdd to replace")
    return text


def simulate(name, text, schedule, folder):
    """One ngspice run on one thread, its measures and its CPU time in seconds."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}_cpu_s = {cpu:.0f}")
    print(f"{name}_wall_s = {time.time() - start:.0f}", flush=True)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return parse_measures(output, expected_names(schedule))


def single_sample(rows):
    """The one VALID slot-8 row of a hold or verify run, as (current, swing)."""
    valid = [row for row in rows if row[5]]
    if len(valid) != 1:
        raise BenchError(f"{len(valid)} VALID slot-8 samples, expected 1")
    _, _, current, vout, vbus, _ = valid[0]
    return current, vout - vbus


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
        pdk_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"trim_bench: signoff environment missing ({error})", file=sys.stderr)
        return 1

    try:
        # Sequencer
        if not (ROOT / "build" / "kaimir_seq_cosim.vvp").is_file():
            raise BenchError("build/kaimir_seq_cosim.vvp missing (make rtl)")
        sequencer = folder / "kaimir_seq.sp"
        sequencer.write_text(sequencer_text((ROOT / "netlists" / "kaimir_seq.sp").read_text(),
                                            ROOT, pdk_root))
        fit_header = folder / "header_fit.spice"
        fit_header.write_text(header_at(header.read_text(), FIT_VDD, FIT_TEMP))
        fit_place = f"{corner}, {FIT_VDD} V, {FIT_TEMP} C"

        # Fit at trim code 16
        schedule = fit_schedule()
        text = deck(f"Kaimir trim fit at {fit_place}", fit_header, netlist, sequencer,
                    schedule, FIT_TRIM)
        _, rows = readings(simulate("fit", text, schedule, folder), schedule)
        write_samples(folder / "trim_fit.csv", rows)
        c_measured, _ = fit_gain(read_samples(folder / "trim_fit.csv"), mean_bus(rows))
        picked = pick_code(c_measured, FIT_TRIM)
        largest = max(row[3] - row[4] for row in rows if row[5])

        # Verify at the picked code
        schedule = hold_schedule()
        text = deck(f"Kaimir trim verify at {fit_place}", fit_header, netlist, sequencer,
                    schedule, picked)
        _, rows = readings(simulate("verify", text, schedule, folder), schedule)
        write_samples(folder / "trim_verify.csv", rows)
        c_verified, _ = fit_gain(read_samples(folder / "trim_verify.csv"), mean_bus(rows))
        code = verify_step(picked, c_verified)
        largest = max(largest, single_sample(rows)[1])

        # Hold at the row's supply and temperature
        text = deck(f"Kaimir trim hold at {corner}, {vdd} V, {temp} C", header, netlist,
                    sequencer, schedule, code)
        _, rows = readings(simulate("hold", text, schedule, folder), schedule)
        write_samples(folder / "trim_hold.csv", rows)
        current, sample = single_sample(rows)
        largest = max(largest, sample)
        error_pct = gain_error_pct(sample, current)
    except (BenchError, TrimFileError, OSError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"trim_code_picked = {picked}")
    print(f"trim_code = {code}")
    print(f"cfb_fit_pf = {c_measured * 1e12:.5f}")
    print(f"cfb_verify_pf = {c_verified * 1e12:.5f}")
    print(f"itest_hold_na = {current:.4f}")
    print(f"largest_sample_v = {largest:.5f}")
    print(f"gain_error_pct = {error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
