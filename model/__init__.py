# ------------------------------------------------------------------------------
#  __init__.py  Kaimir behavioural model
# ------------------------------------------------------------------------------
from .kaimir_model import *  # noqa: F401,F403
from .parameters import ParameterError, check, load, save  # noqa: F401
