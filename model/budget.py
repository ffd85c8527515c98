# ============================================================================
# budget.py : timing and voltage budgets and the error-rate estimate
# ============================================================================

import math
from dataclasses import dataclass

from .clock import CODE_STEP_PS

RANDOM_JITTER_PS = 2.0       # rms, assumed
INPUT_NOISE_MV   = 3.0       # rms at the sampler input, assumed
SIGMAS_EACH_SIDE = 7         # 14 sigma peak to peak, about 1e-12

# allocations of terms that these block runs do not simulate
SUPPLY_JITTER_PS = 8.0       # deterministic clock jitter from supply bounce
APERTURE_PS      = 30.0      # sampler aperture
OFFSET_SIGMA_MV  = 15.0      # the specification's limit of the sampler offset sigma
VREF_MV          = 40.0      # VREF error and receiver ground bounce
SENSITIVITY_MV   = 25.0      # sampler resolution


@dataclass
class Term:
    name:   str
    value:  float
    source: str


# ----------------------------------------------------------------------------
# Timing: +- terms about the sampling point, random ones added in quadrature
# ----------------------------------------------------------------------------
def timing_terms(clock, skews):
    deterministic = [
        Term("quantisation",  CODE_STEP_PS / 2, "half a rotator code"),
        Term("dead_band",     CODE_STEP_PS / 2, "centring at 1 code of midpoint error"),
        Term("d_inl",         clock.window_inl("d0") + clock.edge_weight_error(),
             "clock path: D INL over 16 codes and E against the midpoint of its D clocks"),
        Term("lr_inl",        (clock.window_inl("l") + clock.window_inl("r")) / 2,
             "clock path: half of each of the L and R INL over 16 codes"),
        Term("dither",        CODE_STEP_PS, "2 codes peak to peak in tracking"),
        Term("phase_skew",    clock.phase_skew(), "clock path: D1 to D3 against D0"),
        Term("supply_jitter", SUPPLY_JITTER_PS, "allocation, not simulated by the block runs"),
    ]
    static = math.hypot(skews.d_ps, skews.l_ps / 2, skews.r_ps / 2)
    origin = (f"3-sigma skews of {skews.samples} mismatch samples" if skews.samples
              else "3-sigma skews as the budget allocates them, not measured")
    random = Term("random", math.hypot(static, SIGMAS_EACH_SIDE * RANDOM_JITTER_PS),
                  f"{origin} and {SIGMAS_EACH_SIDE} sigma of {RANDOM_JITTER_PS} ps rms jitter, in quadrature")
    return deterministic, random, static


def needed_eye_ps(deterministic, random):
    return 2 * (sum(term.value for term in deterministic) + random.value) + APERTURE_PS


# ----------------------------------------------------------------------------
# Voltage: terms against the half-opening about VREF
# ----------------------------------------------------------------------------
def voltage_terms(bounce_mv):
    offset = SIGMAS_EACH_SIDE * OFFSET_SIGMA_MV
    noise  = SIGMAS_EACH_SIDE * INPUT_NOISE_MV
    needed = [
        Term("offset_noise", math.hypot(offset, noise),
             f"{SIGMAS_EACH_SIDE} sigma of {OFFSET_SIGMA_MV} mV offset and of {INPUT_NOISE_MV} mV rms noise, "
             "in quadrature"),
        Term("vref",         VREF_MV, "allocation, not simulated by the block runs"),
        Term("sensitivity",  SENSITIVITY_MV, "sampler resolution"),
    ]
    shown = Term("supply_bounce", bounce_mv, "block runs, already inside the model eye; allocation 50 mV")
    return needed, shown


# ----------------------------------------------------------------------------
# Error rate
# ----------------------------------------------------------------------------
def q_log10(x):
    """log10 of the Gaussian tail Q(x)."""
    if x < 20:
        return math.log10(max(0.5 * math.erfc(x / math.sqrt(2)), 1e-300))
    return -x * x / (2 * math.log(10)) - math.log10(x * math.sqrt(2 * math.pi))


def error_rate_log10(timing_margin_ps, voltage_margin_mv):
    """log10 of an estimated error rate at the worst pattern of the eye.

    The timing margin is left to the random jitter and the voltage margin
    to the input noise; the two tails add.
    """
    timing  = q_log10(timing_margin_ps / RANDOM_JITTER_PS)
    voltage = q_log10(voltage_margin_mv / INPUT_NOISE_MV)
    high, low = max(timing, voltage), min(timing, voltage)
    return high + math.log10(1 + 10 ** (low - high))
