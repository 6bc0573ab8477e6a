# ------------------------------------------------------------------------------
#  __init__.py  Trim code fit from tester sample files
# ------------------------------------------------------------------------------
from .procedure import (C0, C_LSB, C_TARGET, T_INT, TESTER_NOISE, TrimFileError, capacitance,
                        fit_file, fit_gain, pick_code, read_samples, verify_step)
