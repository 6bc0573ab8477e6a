# ------------------------------------------------------------------------------
#  test_trim.py  Trim fit and code choice on tester files
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from trim import (C0, C_LSB, TrimFileError, capacitance, fit_file, fit_gain, pick_code,
                  read_samples, verify_step)
from trim.procedure import check_currents

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent


def ideal_code(factor):
    return (1e-12 / factor - C0) / C_LSB


# Known answer
def test_known_answer():
    code, c_measured = fit_file(CASES / "trim_known.csv")
    assert code == 22
    assert c_measured == pytest.approx(0.95 * capacitance(16), rel=1e-3)


# Cap corners
# A pick from the nominal absolute step lands on the second code given, which
# is over 0.6% off at either corner.
@pytest.mark.parametrize("name, factor, expected, absolute", [("trim_high.csv", 0.9, 30, 28),
                                                              ("trim_low.csv", 1.1, 4, 3)])
def test_cap_corners(name, factor, expected, absolute):
    code, c_measured = fit_file(CASES / name)
    assert c_measured == pytest.approx(factor * capacitance(16), rel=1e-3)
    assert abs(code - ideal_code(factor)) <= 1
    assert code == expected
    assert abs(factor * capacitance(code) / 1e-12 - 1) < 0.005
    assert 16 + round((1e-12 - c_measured) / C_LSB) == absolute
    assert abs(factor * capacitance(absolute) / 1e-12 - 1) > 0.006


# Verification step
# trim_verify.csv was taken at code 5 on a part at cap factor 1.1, one above
# the pick, so its code must be given.
def test_verify_steps_down():
    code, _ = fit_file(CASES / "trim_low.csv", verify=CASES / "trim_verify.csv", verify_code=5)
    assert code == 4
    assert verify_step(5, 1.1 * capacitance(5)) == 4


def test_verify_code_out_of_range():
    with pytest.raises(TrimFileError):
        fit_file(CASES / "trim_low.csv", verify=CASES / "trim_verify.csv", verify_code=32)
    with pytest.raises(TrimFileError):
        fit_file(CASES / "trim_low.csv", trim_code=-1)


def test_verify_keeps_code():
    code, _ = fit_file(CASES / "trim_low.csv", verify=CASES / "trim_verify_code4.csv")
    assert code == 4


# trim_low_offset.csv is trim_low.csv 4 mV low, and trim_verify_code12.csv the
# code-12 rows of trim_verify.csv 4 mV low. One injector code cannot give an
# offset, so the first fit's is taken.
def test_verify_one_code_takes_fit_offset():
    code, _ = fit_file(CASES / "trim_low_offset.csv", verify=CASES / "trim_verify_code12.csv",
                       verify_code=5)
    assert code == 4
    _, offset = fit_gain(read_samples(CASES / "trim_low_offset.csv"), 1.65)
    c_verified, _ = fit_gain(read_samples(CASES / "trim_verify_code12.csv"), 1.65, offset)
    assert c_verified == pytest.approx(1.1 * capacitance(5), rel=1e-3)


def test_verify_steps_up():
    assert verify_step(29, 0.9 * capacitance(29)) == 30
    assert verify_step(30, 0.9 * capacitance(30)) == 30


# Not-VALID rows
def test_invalid_rows_ignored():
    code, c_measured = fit_file(CASES / "trim_invalid.csv")
    assert c_measured == pytest.approx(capacitance(16), rel=1e-3)
    assert code == 16


# Code groups that disagree
# trim_spread.csv is trim_known.csv with the code-12 swings 5% low.
def test_spread_fails():
    with pytest.raises(TrimFileError, match="disagree"):
        fit_file(CASES / "trim_spread.csv")


# Output offset and sample noise
# trim_offset.csv is trim_known.csv with every sample 4 mV low. trim_noise.csv
# is trim_known.csv with normal noise of 3 mV rms added (numpy default_rng(7),
# 2.46 mV rms drawn). Both must trim to the code of trim_known.csv.
def test_offset_trims_as_without():
    code, c_measured = fit_file(CASES / "trim_offset.csv")
    known_code, known_c = fit_file(CASES / "trim_known.csv")
    assert code == known_code == 22
    assert c_measured == pytest.approx(known_c, rel=1e-6)
    _, offset = fit_gain(read_samples(CASES / "trim_offset.csv"), 1.65)
    assert offset == pytest.approx(-0.004, abs=1e-4)


def test_noise_trims_as_without():
    code, c_measured = fit_file(CASES / "trim_noise.csv")
    assert code == fit_file(CASES / "trim_known.csv")[0] == 22
    assert c_measured == pytest.approx(0.95 * capacitance(16), rel=5e-3)


# 1000 seeded draws of 3 mV rms on trim_known.csv, a part at code 22.30
def noisy_codes():
    table = read_samples(CASES / "trim_known.csv")
    noise = np.random.default_rng(28).normal(0.0, 3e-3, (1000, len(table)))
    codes = []
    for draw in noise:
        noisy = table.copy()
        noisy[:, 3] += draw
        codes.append(pick_code(fit_gain(noisy, 1.65)[0], 16))
    return codes


def test_noise_draws_pass():
    codes = noisy_codes()
    assert len(codes) == 1000
    assert codes.count(22) > 700


# Listed miss. Two draws pick code 21, 1.3 codes from the part's 22.30, because
# the slope of 36 samples at 3 mV rms spreads by about 0.2 of a code.
@pytest.mark.xfail(strict=True, reason="2 of 1000 draws at 3 mV rms pick code 21")
def test_noise_draws_within_a_code():
    assert set(noisy_codes()) <= {22, 23}


# trim_clipped.csv is trim_known.csv with its output held at 2.45 V, a part
# out of range at the top codes.
def test_clipped_fails():
    with pytest.raises(TrimFileError, match=r"disagree .* above the tester's 5 mV"):
        fit_file(CASES / "trim_clipped.csv")


# trim_onecode.csv is trim_known.csv with only the code-12 rows valid.
def test_one_charge_fails():
    with pytest.raises(TrimFileError, match="code 12 only, the fit needs two injected charges"):
        fit_file(CASES / "trim_onecode.csv")


# Bad files
@pytest.mark.parametrize("name", ["trim_garbled.csv", "trim_header.csv", "trim_empty.csv",
                                  "trim_missing.csv"])
def test_bad_file_fails(name):
    with pytest.raises(TrimFileError):
        fit_file(CASES / name)


# Fits no code can trim
# trim_25high.csv is trim_known.csv on a part whose C_FB is 25% high, and
# trim_past0.csv one that needs code -0.7. trim_pa.csv gives ITEST in pA.
@pytest.mark.parametrize("name, message", [("trim_25high.csv", r"1\.2548 pF .* code -10\.3"),
                                           ("trim_past0.csv", r"1\.1478 pF .* code -0\.7"),
                                           ("trim_pa.csv", r"ITEST 4101 nA at injector code 1")])
def test_untrimmable_fails(name, message):
    with pytest.raises(TrimFileError, match=message):
        fit_file(CASES / name)


def test_injector_current_off():
    assert fit_file(CASES / "trim_known.csv")[0] == 22
    with pytest.raises(TrimFileError, match="ITEST 5.2 nA at injector code 1"):
        check_currents(np.array([[0, 1, 5.2, 1.8, 1]]))
    with pytest.raises(TrimFileError, match="ITEST 0.05 nA at injector code 0"):
        check_currents(np.array([[0, 0, 0.05, 1.65, 1]]))
    check_currents(np.array([[0, 1, 4.35, 1.8, 1], [1, 12, 43.5, 2.4, 1]]))


# Ends of the trim range
# The parts need codes -0.3 and 31.3, within half a step of the bank.
@pytest.mark.parametrize("name, factor, expected", [("trim_end0.csv", 1 / 0.877678, 0),
                                                    ("trim_end31.csv", 1 / 1.122262, 31)])
def test_range_ends_trim(name, factor, expected):
    code, c_measured = fit_file(CASES / name)
    assert c_measured == pytest.approx(factor * capacitance(16), rel=1e-3)
    assert code == expected
    assert abs(factor * capacitance(code) / 1e-12 - 1) < 0.5 * C_LSB / C0


def test_command_line():
    good = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / "trim_known.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "code = 22" in good.stdout
    assert "cfb_pf = 0.953" in good.stdout

    verified = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / "trim_low.csv"),
                               "--verify", str(CASES / "trim_verify.csv"), "--verify-code", "5"],
                              cwd=ROOT, capture_output=True, text=True)
    assert verified.returncode == 0
    assert "code = 4" in verified.stdout

    bad = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / "trim_garbled.csv")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0

    for name, value in [("trim_pa.csv", "4101 nA"), ("trim_25high.csv", "1.2548 pF")]:
        rejected = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / name)],
                                  cwd=ROOT, capture_output=True, text=True)
        assert rejected.returncode != 0
        assert value in rejected.stderr
        assert "code =" not in rejected.stdout
