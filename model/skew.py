# ============================================================================
# skew.py : 3-sigma clock-path skews from the mismatch run
# ============================================================================

import os
from dataclasses import dataclass

from .readers import ModelError, read_settings

DEFAULT_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "clock_skew.txt")


@dataclass
class Skews:
    samples: int
    d_ps:    float   # skew and duty-cycle error between D phases
    l_ps:    float   # L against D0
    r_ps:    float   # R against D0
    source:  str


def load_skews(path=DEFAULT_PATH):
    if not os.path.exists(path):
        raise ModelError(f"{path} is missing: the timing budget needs the 3-sigma clock skews of the "
                         "mismatch run, and there is no default for them")
    settings = read_settings(path)

    # An allocation file holds the budget's figures before a mismatch run
    # exists, and says so with samples = 0.
    samples = settings.integer("samples")
    if samples != 0 and samples < 2:
        raise ModelError(f"{path}: samples = {samples}, a sigma needs at least 2")
    values = {}
    for name in ("d_skew_3sigma_ps", "l_skew_3sigma_ps", "r_skew_3sigma_ps"):
        values[name] = settings.number(name)
        if values[name] < 0:
            raise ModelError(f"{path}: {name} = {values[name]} is negative")
    return Skews(samples, values["d_skew_3sigma_ps"], values["l_skew_3sigma_ps"],
                 values["r_skew_3sigma_ps"], path)
