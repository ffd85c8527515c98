# ============================================================================
# skew.py : 3-sigma clock skews from the mismatch samples
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .readers import ModelError, read_columns

SAMPLES_FILE = "clock_samples.txt"
EACH_SIDE    = 3


def chi_square_quantile(probability, freedom):
    """Wilson-Hilferty quantile of the chi-square distribution, within 0.2 % for 10 or more."""
    z = math.sqrt(2) * inverse_erf(2 * probability - 1)
    term = 2 / (9 * freedom)
    return freedom * (1 - term + z * math.sqrt(term)) ** 3


def inverse_erf(value):
    """erf^-1 by Newton steps from Winitzki's start."""
    if not -1 < value < 1:
        raise ValueError(f"inverse_erf({value}) is outside (-1, 1)")
    a = 0.147
    log = math.log(1 - value * value)
    first = 2 / (math.pi * a) + log / 2
    guess = math.copysign(math.sqrt(math.sqrt(first * first - log / a) - first), value)
    for _ in range(3):
        guess -= (math.erf(guess) - value) / (2 / math.sqrt(math.pi) * math.exp(-guess * guess))
    return guess


def sigma_upper_factor(samples):
    """Upper end of the two-sided 95 % interval of a sigma, over the sample sigma."""
    if samples < 2:
        raise ModelError(f"{samples} samples give no sigma")
    freedom = samples - 1
    return math.sqrt(freedom / chi_square_quantile(0.025, freedom))


@dataclass
class Skews:
    samples: int
    factor:  float   # sigma's upper 95 % end over the sample sigma
    sigma_d0_ps:   float   # D0 edge of one chain against the others
    sigma_d2_ps:   float
    sigma_duty_ps: float   # D2 against D0 of one converter
    d_ps:    float   # 3 sigma, worst pair of D clocks
    l_ps:    float   # 3 sigma, L against D0
    r_ps:    float   # 3 sigma, R against D0
    source:  str


def load_skews(corner_dir):
    """Skews of the D chain samples in the corner folder.

    A sample is one D chain, so D0 and D2 of a chain share its converter and
    D1 and D3 come from another. The L and R chains are the same stages at
    another code and are taken as D chains, so each of them against D0 is two
    independent chains.
    """
    path = f"{corner_dir}/{SAMPLES_FILE}"
    columns = read_columns(path, ("sample", "rise_p_ps", "rise_n_ps"))
    numbers = columns["sample"]
    count = len(numbers)
    if np.any(numbers != np.arange(1, count + 1)):
        raise ModelError(f"{path}: samples must be numbered 1 to {count} in order")
    if count < 10:
        raise ModelError(f"{path}: {count} samples, a 3-sigma skew needs at least 10")
    d0 = columns["rise_p_ps"]
    d2 = columns["rise_n_ps"]
    sigma_d0   = float(np.std(d0, ddof=1))
    sigma_d2   = float(np.std(d2, ddof=1))
    sigma_duty = float(np.std(d2 - d0, ddof=1))
    if min(sigma_d0, sigma_d2, sigma_duty) <= 0:
        raise ModelError(f"{path}: the samples do not differ, so they drew no mismatch")

    factor = sigma_upper_factor(count)
    pair = max(sigma_duty, math.hypot(sigma_d0, sigma_d0), math.hypot(sigma_d2, sigma_d2),
               math.hypot(sigma_d0, sigma_d2))
    side = math.hypot(sigma_d0, sigma_d0)
    scale = EACH_SIDE * factor
    return Skews(count, factor, sigma_d0, sigma_d2, sigma_duty, scale * pair, scale * side,
                 scale * side, path)
