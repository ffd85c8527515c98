# ============================================================================
# sampler.py : sampler resolve time and offset sigma of the corner
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .readers import ModelError, read_columns, read_settings
from .skew import sigma_upper_factor

RESOLVE_FILE     = "sampler_resolve.txt"
OFFSETS_FILE     = "sampler_offsets.txt"
RESOLVE_LIMIT_PS = 500.0      # the specification's resolve time at 25 mV


@dataclass
class Sampler:
    samples:      int
    factor:       float   # sigma's upper 95 % end over the sample sigma
    sigma_mv:     float   # sample sigma of the offsets
    offset_sigma_mv: float   # upper end of its 95 % interval
    mean_mv:      float
    resolve_mv:   float
    resolve_ps:   float   # slower of the rising and falling decision
    source:       str


def load_sampler(corner_dir):
    """Resolve time and offset sigma from the corner's sampler runs."""
    resolve_path = f"{corner_dir}/{RESOLVE_FILE}"
    settings = read_settings(resolve_path)
    resolve_mv = settings.number("resolve_mv")
    rise = settings.number("resolve_rise_ps")
    fall = settings.number("resolve_fall_ps")
    if resolve_mv <= 0 or rise <= 0 or fall <= 0:
        raise ModelError(f"{resolve_path}: the input and both resolve times must be positive")

    offsets_path = f"{corner_dir}/{OFFSETS_FILE}"
    columns = read_columns(offsets_path, ("sample", "offset_mv"))
    numbers = columns["sample"]
    count = len(numbers)
    if np.any(numbers != np.arange(1, count + 1)):
        raise ModelError(f"{offsets_path}: samples must be numbered 1 to {count} in order")
    if count < 10:
        raise ModelError(f"{offsets_path}: {count} samples, an offset sigma needs at least 10")
    offsets = columns["offset_mv"]
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0:
        raise ModelError(f"{offsets_path}: the samples do not differ, so they drew no mismatch")
    factor = sigma_upper_factor(count)
    return Sampler(count, factor, sigma, factor * sigma, float(np.mean(offsets)), resolve_mv,
                   max(rise, fall), f"{resolve_path} and {offsets_path}")
