# ------------------------------------------------------------------------------
#  procedure.py  Feedback-capacitor trim fit and code choice
# ------------------------------------------------------------------------------
import csv

import numpy as np

# Bank and timing
C0       = 0.88e-12
C_LSB    = 7.74e-15
C_TARGET = 1.000e-12
T_INT    = 20e-6
CODES    = range(32)
I_LSB    = 4.0
I_TOL    = 0.10
I_OFF    = 0.01
COLUMNS  = ["frame", "code", "itest_na", "sample_v", "valid"]

# Largest rms noise of a tester sample, from the tester's digitiser and probe
# card. A fit is rejected only where its residuals exceed it, because a test
# pixel still recovering or an output out of range leaves tens of mV.
TESTER_NOISE = 5e-3


class TrimFileError(ValueError):
    pass


def capacitance(code, c0=C0, c_lsb=C_LSB):
    return c0 + code * c_lsb


# Sample file
def read_samples(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimFileError(f"{path}: cannot read ({error.strerror})") from error
    if not rows:
        raise TrimFileError(f"{path}: empty file")
    header = [name.strip() for name in rows[0]]
    if header != COLUMNS:
        raise TrimFileError(f"{path}: header {header}, expected {COLUMNS}")

    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise TrimFileError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise TrimFileError(f"{path}:{number}: non-numeric field") from error
        if not np.all(np.isfinite(values)):
            raise TrimFileError(f"{path}:{number}: non-finite field")
        if values[4] not in (0.0, 1.0):
            raise TrimFileError(f"{path}:{number}: valid must be 0 or 1")
        table.append(values)
    if not table:
        raise TrimFileError(f"{path}: no samples")
    return np.array(table)


# Injector currents
# A current off its code by more than the injector's tolerance means a file in
# other units or a wrong injector code, and the fit would pick a wrong trim.
def check_currents(valid):
    for frame, code, itest in valid[:, :3]:
        expected = code * I_LSB
        allowed = max(I_TOL * expected, I_OFF)
        if abs(itest - expected) > allowed:
            raise TrimFileError(f"frame {int(frame)}: ITEST {itest:g} nA at injector code "
                                f"{int(code)}, expected {expected:g} nA within "
                                f"{100 * I_TOL:g}%")


# Gain fit
def fit_gain(table, vbus, offset=None):
    """Return (C_FB, output offset) from sample = V_BUS + offset + Q / C_FB.

    The offset is fitted over all valid rows unless it is given, as for a
    verify frame at one injector code.
    """
    valid = table[table[:, 4] == 1.0]
    if len(valid) == 0:
        raise TrimFileError("no valid samples")
    check_currents(valid)
    charge = valid[:, 2] * 1e-9 * T_INT
    swing = valid[:, 3] - vbus

    # Least squares, volts a coulomb
    if offset is None:
        codes = np.unique(valid[:, 1])
        if len(codes) < 2:
            raise TrimFileError(f"valid samples at injector code {int(codes[0])} only, "
                                f"the fit needs two injected charges")
        design = np.column_stack([np.ones_like(charge), charge])
        (offset, gain), *_ = np.linalg.lstsq(design, swing, rcond=None)
        parameters = 2
    else:
        if not np.any(charge > 0.0):
            raise TrimFileError("no injected charge in the valid samples")
        gain = np.sum(charge * (swing - offset)) / np.sum(charge * charge)
        parameters = 1
    if gain <= 0.0:
        raise TrimFileError("output falls with injected charge")

    # Residuals against the tester's noise
    residual = swing - offset - gain * charge
    spare = len(valid) - parameters
    if spare > 0:
        rms = np.sqrt(np.sum(residual ** 2) / spare)
        if rms > TESTER_NOISE:
            raise TrimFileError(f"samples disagree with a straight line by {rms * 1e3:.1f} mV "
                                f"rms, above the tester's {TESTER_NOISE * 1e3:g} mV")
    return 1.0 / gain, float(offset)


# Code choice
def pick_code(c_measured, code_measured, target=C_TARGET):
    """Ratiometric code from C_FB measured at code_measured."""
    ratio = target / c_measured
    wanted = (ratio * capacitance(code_measured) - C0) / C_LSB

    # More than half a step past either end, no code brings C_FB within half a
    # step of the target.
    if wanted < CODES[0] - 0.5 or wanted > CODES[-1] + 0.5:
        raise TrimFileError(f"C_FB {c_measured * 1e12:.4f} pF at code {code_measured} needs "
                            f"code {wanted:.1f}, outside {CODES[0]}..{CODES[-1]}")
    return int(min(max(round(wanted), CODES[0]), CODES[-1]))


def verify_step(code, c_at_code, target=C_TARGET):
    """Step by one where the nominal ratio says that lands closer."""
    best = code
    best_error = abs(c_at_code / target - 1)
    for neighbour in (code - 1, code + 1):
        if neighbour not in CODES:
            continue
        estimate = c_at_code * capacitance(neighbour) / capacitance(code)
        error = abs(estimate / target - 1)
        if error < best_error:
            best, best_error = neighbour, error
    return best


def fit_file(path, trim_code=16, vbus=1.65, verify=None, verify_code=None):
    """Return (chosen code, C_FB measured at trim_code).

    The sample file holds no trim code, so the verify samples are taken to be
    at the picked code unless verify_code says otherwise. Verify samples at
    one injector code are fitted with the offset of the first fit.
    """
    if trim_code not in CODES:
        raise TrimFileError(f"trim code {trim_code} outside 0..{CODES[-1]}")
    c_measured, offset = fit_gain(read_samples(path), vbus)
    code = pick_code(c_measured, trim_code)
    if verify is not None:
        if verify_code is None:
            verify_code = code
        if verify_code not in CODES:
            raise TrimFileError(f"verify code {verify_code} outside 0..{CODES[-1]}")
        table = read_samples(verify)
        codes = np.unique(table[table[:, 4] == 1.0][:, 1])
        c_verified, _ = fit_gain(table, vbus, None if len(codes) > 1 else offset)
        code = verify_step(verify_code, c_verified)
    return code, c_measured
