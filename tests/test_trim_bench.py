# ------------------------------------------------------------------------------
#  test_trim_bench.py  Trim bench schedule and ngspice output parsing
# ------------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import re

import pytest

from trim import TrimFileError, capacitance, fit_gain, pick_code, read_samples

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VBUS = 1.65


def log_text(schedule, cfb, valid_frames=None, skip=(), override=None, trim_code=16):
    """ngspice batch output for a part with the given C_FB, in meas's own format."""
    valid_frames = schedule.valid_frames if valid_frames is None else valid_frames
    currents = {code: 4.1e-9 * code for code, _, _ in schedule.windows}
    values = {}
    for frame in schedule.samples():
        _, _, code = schedule.setting(frame)
        swing = currents[code] * 20e-6 / cfb if frame in valid_frames else 0.5
        values[f"out_f{frame}"] = VBUS + swing
        values[f"bus_f{frame}"] = VBUS
        values[f"valid_f{frame}"] = 1.2 if frame in valid_frames else 0.0
        for bit in range(4):
            values[f"pix{bit}_f{frame}"] = 1.2 * ((8 >> bit) & 1)
        for bit in range(5):
            values[f"trim{bit}_f{frame}"] = 1.2 * ((trim_code >> bit) & 1)
    for code, start, end in schedule.windows:
        values[f"itest_c{code}"] = -currents[code]
        values[f"measen_c{code}"] = 1.2
        values[f"injen_c{code}"] = 1.2
    values.update(override or {})
    lines = ["Circuit: kaimir trim", "Doing analysis at TEMP = 27.000000", ""]
    for name, value in values.items():
        if name in skip:
            continue
        if name.startswith("itest"):
            lines.append(f"{name:<20}=  {value:.6e} from=  3.800000e-05 to=  5.200000e-05")
        elif isinstance(value, str):
            lines.append(f"{name:<20}=  {value}")
        else:
            lines.append(f"{name:<20}=  {value:.6e}")
    return "\n".join(lines) + "\n"


def measures(schedule, text):
    return bench.parse_measures(text, bench.expected_names(schedule))


# Schedule
def test_fit_schedule_timing():
    schedule = bench.fit_schedule((4, 8, 12))
    assert bench.latch_time(1) == pytest.approx(34.0)
    assert schedule.valid_frames == [7, 10, 13]
    assert schedule.setting(7) == (1, 0, 4)
    assert schedule.setting(10) == (1, 0, 8)
    assert schedule.setting(13) == (1, 0, 12)
    assert [code for code, _, _ in schedule.windows] == [4, 8, 12]
    assert schedule.last_frame == 13


# The fit run ends at the code-12 sample, 20 us short of the run with a
# verify frame.
def test_fit_ends_at_last_code():
    schedule = bench.fit_schedule()
    assert schedule.valid_frames == [7, 10]
    assert list(schedule.samples()) == [5, 6, 7, 8, 9, 10]
    assert bench.sample_time(schedule.last_frame) == pytest.approx(213.95)


def test_input_pwl_changes_mid_frame():
    schedule = bench.fit_schedule()
    assert bench.input_pwl(schedule, lambda s: s[1]) == \
        "pwl(0 0 10.0u 0 10.002u {vddd} 59.0u {vddd} 59.002u 0)"


# Known answer
def test_known_answer(tmp_path):
    schedule = bench.fit_schedule()
    cfb = 0.95 * capacitance(16)
    values = measures(schedule, log_text(schedule, cfb))
    currents, rows = bench.readings(values, schedule, 16)
    assert currents[12] == pytest.approx(49.2)
    assert [row[5] for row in rows] == [0, 0, 1, 0, 0, 1]
    path = tmp_path / "fit.csv"
    bench.write_samples(path, rows)
    c_measured, offset = fit_gain(read_samples(path), bench.mean_bus(rows))
    assert c_measured == pytest.approx(cfb, rel=1e-5)
    assert offset == pytest.approx(0.0, abs=1e-6)
    assert pick_code(c_measured, 16) == 22


# An output offset moves every sample alike and leaves C_FB.
def test_known_answer_with_offset(tmp_path):
    schedule = bench.fit_schedule()
    cfb = 0.95 * capacitance(16)
    shifted = {}
    for frame in schedule.samples():
        _, _, code = schedule.setting(frame)
        shifted[f"out_f{frame}"] = VBUS + 4.1e-9 * code * 20e-6 / cfb - 0.004
    values = measures(schedule, log_text(schedule, cfb, override=shifted))
    _, rows = bench.readings(values, schedule, 16)
    path = tmp_path / "fit.csv"
    bench.write_samples(path, rows)
    c_measured, offset = fit_gain(read_samples(path), bench.mean_bus(rows))
    assert c_measured == pytest.approx(cfb, rel=1e-5)
    assert offset == pytest.approx(-0.004, abs=1e-6)
    assert pick_code(c_measured, 16) == 22


def test_settle_step():
    rows = [(5, 4, 16.0, 1.90, 1.65, 0), (6, 4, 16.0, 1.9804, 1.65, 0),
            (7, 4, 16.0, 1.9801, 1.65, 1), (8, 12, 48.0, 2.3, 1.65, 0),
            (9, 12, 48.0, 2.6102, 1.65, 0), (10, 12, 48.0, 2.6100, 1.65, 1)]
    assert bench.settle_step(rows) == pytest.approx(3e-4)
    with pytest.raises(bench.BenchError, match="frame ahead"):
        bench.settle_step([rows[2], rows[5]])
    rows[4] = (9, 12, 48.0, 2.6112, 1.65, 0)
    with pytest.raises(bench.BenchError, match="moved 1.20 mV"):
        bench.settle_step(rows)


# The larger step at either code is the one taken
def test_settle_step_worst_either_code():
    rows = [(6, 4, 16.0, 1.9804, 1.65, 0), (7, 4, 16.0, 1.9803, 1.65, 1),
            (9, 12, 48.0, 2.6104, 1.65, 0), (10, 12, 48.0, 2.6100, 1.65, 1)]
    assert bench.settle_step(rows) == pytest.approx(4e-4)
    rows[1] = (7, 4, 16.0, 1.9800, 1.65, 1)
    rows[3] = (10, 12, 48.0, 2.6103, 1.65, 1)
    assert bench.settle_step(rows) == pytest.approx(4e-4)


# Missing and garbled output
def test_missing_measure_fails():
    schedule = bench.fit_schedule()
    with pytest.raises(bench.BenchError, match="did not run"):
        measures(schedule, log_text(schedule, 1e-12, skip={"out_f7"}))


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        measures(bench.fit_schedule(), "")


def test_garbled_value_fails():
    schedule = bench.fit_schedule()
    with pytest.raises(bench.BenchError, match="not a number"):
        measures(schedule, log_text(schedule, 1e-12, override={"out_f7": "2.6x"}))
    with pytest.raises(bench.BenchError, match="not finite"):
        measures(schedule, log_text(schedule, 1e-12, override={"out_f7": "nan"}))


def test_repeated_measure_fails():
    schedule = bench.fit_schedule()
    text = log_text(schedule, 1e-12)
    with pytest.raises(bench.BenchError, match="twice"):
        measures(schedule, text + "out_f7 = 1.0\n")


# Sequencer checks
def test_valid_against_plan_fails():
    schedule = bench.fit_schedule()
    text = log_text(schedule, 1e-12, valid_frames=[6, 7])
    with pytest.raises(bench.BenchError, match="VALID"):
        bench.readings(measures(schedule, text), schedule, 16)


def test_wrong_slot_fails():
    schedule = bench.fit_schedule()
    text = log_text(schedule, 1e-12, override={"pix0_f7": 1.2})
    with pytest.raises(bench.BenchError, match="PIX is 9"):
        bench.readings(measures(schedule, text), schedule, 16)


def test_trim_code_not_taken_fails():
    schedule = bench.fit_schedule()
    text = log_text(schedule, 1e-12, trim_code=16)
    with pytest.raises(bench.BenchError, match="TRIM_Q is 16"):
        bench.readings(measures(schedule, text), schedule, 14)
    text = log_text(schedule, 1e-12, override={"trim1_f7": 1.2}, trim_code=16)
    with pytest.raises(bench.BenchError, match="TRIM_Q is 18"):
        bench.readings(measures(schedule, text), schedule, 16)
    currents, rows = bench.readings(measures(schedule, log_text(schedule, 1e-12, trim_code=14)),
                                    schedule, 14)
    assert len(rows) == 6


def test_itest_sign_fails():
    schedule = bench.fit_schedule()
    text = log_text(schedule, 1e-12, override={"itest_c12": 4.9e-8})
    with pytest.raises(bench.BenchError, match="no current"):
        bench.readings(measures(schedule, text), schedule, 16)


def test_header_rewrite():
    header = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n.param vddd=1.08\n"
    text = bench.header_at(header, 3.3, 27)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert ".param vddd=1.08" in text and "mos_ss" in text
    assert ".param vddd=1.2\n" in bench.header_at(header, 3.3, 27, 1.2)
    with pytest.raises(bench.BenchError):
        bench.header_at(".lib models mos_ss\n", 3.3, 27)
    with pytest.raises(bench.BenchError):
        bench.header_at(".temp 0\n.param vdd=3.0\n", 3.3, 27, 1.2)


# Sequencer netlist
def test_sequencer_pruned():
    text = (ROOT / "netlists" / "kaimir_seq.sp").read_text()
    pruned = bench.sequencer_text(text, ROOT, "/kit")
    assert "XSB_selen8" in pruned and "XSB_valid" in pruned
    assert "XSB_selen0" not in pruned and "ASO_hold7" not in pruned and "XSB_frame" not in pruned
    assert "$ROOT" not in pruned and str(ROOT / "build") in pruned
    with pytest.raises(bench.BenchError, match="used output buffers"):
        bench.sequencer_text(text.replace("XSB_valid", "* XSB_valid"), ROOT, "/kit")


# Hold figure
def hold_rows(scale=1.0, shift=0.0, skip=(), override=None, cfb=1e-12):
    """Rows of a settled hold run, its samples scaled and shifted from a part with C_FB."""
    schedule = bench.fit_schedule()
    shifted = {}
    for frame in schedule.samples():
        _, _, code = schedule.setting(frame)
        shifted[f"out_f{frame}"] = VBUS + scale * 4.1e-9 * code * 20e-6 / cfb + shift
    shifted.update(override or {})
    values = measures(schedule, log_text(schedule, cfb, skip=skip, override=shifted))
    _, rows = bench.readings(values, schedule, 16)
    return rows


# An offset moves the intercept and leaves the slope
def test_hold_offset_part():
    error_pct, offset = bench.hold_gain(hold_rows(shift=0.010))
    assert error_pct == pytest.approx(0.0, abs=1e-4)
    assert offset == pytest.approx(0.010, abs=1e-6)


def test_hold_slope_error_with_offset():
    error_pct, offset = bench.hold_gain(hold_rows(scale=1.011, shift=-0.002))
    assert error_pct == pytest.approx(1.1, abs=1e-4)
    assert offset == pytest.approx(-0.002, abs=1e-6)
    error_pct, _ = bench.hold_gain(hold_rows(scale=0.989, shift=0.002))
    assert error_pct == pytest.approx(-1.1, abs=1e-4)


def test_hold_one_code_fails():
    rows = hold_rows()
    with pytest.raises(bench.BenchError, match="one at each of two codes"):
        bench.hold_gain([row for row in rows if row[1] == 12])
    with pytest.raises(bench.BenchError, match="1 VALID"):
        bench.hold_gain(rows[:3])


def test_hold_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError, match="did not run"):
        hold_rows(skip={"itest_c4"})
    with pytest.raises(bench.BenchError, match="not a number"):
        hold_rows(override={"out_f10": "2.6x"})
    rows = hold_rows()
    rows[2] = (7, 4, 49.2, rows[2][3], VBUS, 1)
    with pytest.raises(TrimFileError, match="ITEST"):
        bench.hold_gain(rows)


# Hold points side by side
def fake_plan(errors):
    """run_plan stand-in: a hold point's slope error from its stem, or its failure."""
    def run_plan(folder, stem, title, header, netlist, sequencer, code, name, numerics):
        assert header.is_file() and code == 14
        label = stem.removeprefix("hold_")
        if isinstance(errors[label], Exception):
            raise errors[label]
        return hold_rows(scale=1.0 + errors[label] / 100, shift=0.003)
    return run_plan


HEADER = ".lib models mos_ss\n.temp 0\n.param vdd=3.0\n.param vddd=1.08\n"
FITTED = (14, 0.99e-12, -0.001, 1e-4, 0.98)


def test_hold_points(tmp_path, monkeypatch):
    errors = {"3v0_0c": 0.3, "3v0_70c": -0.2, "3v6_0c": 0.1, "3v6_70c": 1.2}
    monkeypatch.setattr(bench, "run_plan", fake_plan(errors))
    results, failed = bench.hold_all(tmp_path, HEADER, None, None, "ss_cold", 14)
    assert not failed
    header = (tmp_path / "header_3v6_70c.spice").read_text()
    assert ".temp 70\n" in header and ".param vdd=3.6\n" in header
    assert ".param vddd=1.08\n" in header
    lines = bench.report(FITTED, 1, results)
    figures = dict(line.split(" = ") for line in lines)
    for label, error_pct in errors.items():
        assert float(figures[f"gain_error_{label}_pct"]) == pytest.approx(error_pct, abs=1e-3)
        assert float(figures[f"offset_{label}_mv"]) == pytest.approx(3.0, abs=1e-3)
        assert float(figures[f"itest12_{label}_na"]) == pytest.approx(49.2)
        assert figures[f"hold_setting_{label}"] == "1"
    assert figures["trim_code"] == "14"


def test_hold_point_fails(tmp_path, monkeypatch):
    errors = {"3v0_0c": 0.3, "3v0_70c": bench.TimestepError("timestep too small"),
              "3v6_0c": bench.BenchError("measure missing"), "3v6_70c": 0.2}
    monkeypatch.setattr(bench, "run_plan", fake_plan(errors))
    results, failed = bench.hold_all(tmp_path, HEADER, None, None, "ss_cold", 14)
    assert sorted(results) == ["3v0_0c", "3v6_70c"]
    assert sorted(failed) == ["3v0_70c", "3v6_0c"]
    figures = dict(line.split(" = ") for line in bench.report(FITTED, 1, results))
    assert "gain_error_3v0_70c_pct" not in figures and "gain_error_3v6_70c_pct" in figures


# Worst settle step and swing over fit and holds, wherever it lies
def test_report_worst_either_order():
    def result(settle, largest):
        return (0.0, 0.0, {4: 16.4, 12: 49.2}, settle, largest), 1

    fitted = (14, 1e-12, 0.0, 2e-4, 0.97)
    results = {"3v0_0c": result(1e-4, 0.99), "3v6_70c": result(3e-4, 0.98)}
    figures = dict(line.split(" = ") for line in bench.report(fitted, 1, results))
    assert figures["settle_step_uv"] == "300.0" and figures["largest_sample_v"] == "0.99000"
    results = {"3v0_0c": result(3e-4, 0.98), "3v6_70c": result(1e-4, 0.99)}
    figures = dict(line.split(" = ") for line in bench.report(fitted, 1, results))
    assert figures["settle_step_uv"] == "300.0" and figures["largest_sample_v"] == "0.99000"
    fitted = (14, 1e-12, 0.0, 4e-4, 1.01)
    figures = dict(line.split(" = ") for line in bench.report(fitted, 1, results))
    assert figures["settle_step_uv"] == "400.0" and figures["largest_sample_v"] == "1.01000"


def test_point_label():
    assert [bench.point_label(vdd, temp) for vdd, temp in bench.HOLD_POINTS] == \
        ["3v0_0c", "3v0_70c", "3v6_0c", "3v6_70c"]


# ngspice session
# An RC run twice in one session: from its operating point it holds 1 V, and
# from 0 V (uic) it reaches 1 - exp(-1) one time constant in.
def test_session_two_runs(tmp_path):
    (tmp_path / "rc.sp").write_text((CASES / "trim_session_rc.sp").read_text())
    session = bench.Session("rc", tmp_path)
    try:
        session.run(["source rc.sp", "tran 10n 20u"])
        first = bench.parse_measures(session.run(["meas tran before find v(b) at=4.9u"]),
                                     ["before"])
        session.run(["tran 10n 20u uic"])
        second = bench.parse_measures(session.run(["meas tran later find v(b) at=10u"]),
                                      ["later"])
    finally:
        session.close()
    assert first["before"] == pytest.approx(1.0, abs=1e-3)
    assert second["later"] == pytest.approx(1.0 - math.exp(-1.0), rel=0.02)


def test_session_error_fails(tmp_path):
    (tmp_path / "rc.sp").write_text((CASES / "trim_session_rc.sp").read_text())
    session = bench.Session("rc", tmp_path)
    with pytest.raises(bench.BenchError, match="printed"):
        try:
            session.run(["source rc.sp", "tran 10n 20u", "meas tran x find v(nowhere) at=1u"])
        finally:
            session.close()


def test_attempts_tighten_on_timestep():
    tried = []

    def simulation(name, numerics):
        tried.append((name, numerics))
        if len(tried) < 3:
            raise bench.TimestepError("timestep too small")
        return "done"

    assert bench.attempts("hold", simulation) == ("done", 3)
    assert [name for name, _ in tried] == ["hold1", "hold2", "hold3"]
    assert [numerics for _, numerics in tried] == list(bench.NUMERICS)


def test_attempts_give_up():
    def simulation(name, numerics):
        raise bench.TimestepError("timestep too small")

    with pytest.raises(bench.TimestepError):
        bench.attempts("fit", simulation)

    def broken(name, numerics):
        raise bench.BenchError("measure missing")

    with pytest.raises(bench.BenchError, match="missing"):
        bench.attempts("fit", broken)


# ---- Timing include ----------------------------------------------------------------
RTL = ROOT / "rtl" / "kaimir_seq.sv"


def rtl_constant(name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", RTL.read_text())
    assert match, f"{name} not found in {RTL}"
    return int(match.group(1))


def test_timing_known_values():
    timing = bench.read_timing()
    assert timing["t_slot"] == pytest.approx(2e-6)
    assert timing["t_frame"] == pytest.approx(20e-6)
    assert timing["t_start"] == pytest.approx(14e-6)
    assert timing["t_clamp_end"] == pytest.approx(34e-6)
    assert timing["t_read"] == pytest.approx(36e-6)
    assert timing["t_valid"] == pytest.approx(136e-6)
    assert bench.VALID_FRAME == 7 and bench.FIRST_FRAME == pytest.approx(16.0)


def test_timing_matches_rtl():
    timing = bench.read_timing()
    assert timing["clamp_frames"] == rtl_constant("CLAMP_FRAMES")
    assert timing["start_frames"] == rtl_constant("START_FRAMES")
    assert timing["test_slot"] == rtl_constant("TEST_SLOT")
    assert timing["slots"] == rtl_constant("BLANK") + 1


def test_timing_suffixes_and_order(tmp_path):
    path = tmp_path / "timing.inc"
    path.write_text("* made-up timing\n.param t_slot = 3u\n.param r = 2meg\n.param c = 5m\n"
                    ".param t_frame = {4 * t_slot}\n.param t_frame1 = {t_frame + 1n}\n"
                    ".param t_rstn = {ceil(2.5) * 1u}\n.param test_slot = 2\n"
                    ".param start_frames = 3\n.csparam t_slot = {t_slot}\n")
    timing = bench.read_timing(path)
    assert timing["r"] == pytest.approx(2e6)
    assert timing["c"] == pytest.approx(5e-3)
    assert timing["t_frame"] == pytest.approx(12e-6)
    assert timing["t_frame1"] == pytest.approx(12.001e-6)
    assert timing["t_rstn"] == pytest.approx(3e-6)


@pytest.mark.parametrize("text", [
    ".param t_slot\n",
    ".param t_slot = {t_nothing * 2}\n",
    ".param t_slot = 2x\n",
    ".param t_slot = 2u\n",
])
def test_timing_garbled_or_short(tmp_path, text):
    path = tmp_path / "timing.inc"
    path.write_text(text)
    with pytest.raises(bench.TimingError):
        bench.read_timing(path)


def test_timing_missing_file(tmp_path):
    with pytest.raises(bench.TimingError):
        bench.read_timing(tmp_path / "absent.inc")
