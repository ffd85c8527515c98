# ============================================================================
# budget.py : timing and voltage budgets and the error-rate estimate
# ============================================================================

import math
from dataclasses import dataclass

from .clock import CODE_STEP_PS, PERIOD_PS, nearest_turn, wrap
from .codes import CODES

RANDOM_JITTER_PS = 2.0       # rms, allocation
INPUT_NOISE_MV   = 3.0       # rms at the sampler input, allocation
SIGMAS_EACH_SIDE = 7         # 14 sigma peak to peak, about 1e-12

# allocations of terms that these block runs do not simulate
SUPPLY_JITTER_PS = 8.0       # deterministic clock jitter from supply bounce
APERTURE_PS      = 30.0      # sampler aperture
VREF_MV          = 40.0      # VREF error and receiver ground bounce


@dataclass
class Term:
    name:   str
    value:  float
    source: str


# ----------------------------------------------------------------------------
# Midpoint of L and R against D0
# ----------------------------------------------------------------------------
def midpoint_errors(clock, d_codes, offset_l, offset_r):
    """Error of D0 against the midpoint of L and R, ps, for each D code.

    The logic places the eye centre half the sum of its offsets after D; the
    error is D0's instant less the eye centre that the L and R instants give,
    moved back by that place. The L and R columns keep their skews against D0.
    """
    errors = {}
    for code in d_codes:
        if not 0 <= code < CODES or code != int(code):
            raise ValueError(f"D code {code} is not a whole code in 0..{CODES - 1}")
        code = int(code)
        if code in errors:
            continue
        d0 = clock.instant("d0", code)
        left = nearest_turn(clock.instant("l", (code + offset_l) % CODES), d0 + offset_l * CODE_STEP_PS)
        right = nearest_turn(clock.instant("r", (code + offset_r) % CODES), d0 + offset_r * CODE_STEP_PS)
        place = (offset_l + offset_r) / 2 * CODE_STEP_PS
        errors[code] = wrap(d0 - ((left + right) / 2 - place), PERIOD_PS)
    if not errors:
        raise ValueError("no D codes for the midpoint term")
    return errors


# ----------------------------------------------------------------------------
# Timing: +- terms about the sampling point, random ones added in quadrature
# ----------------------------------------------------------------------------
def timing_terms(clock, skews, midpoint_ps):
    deterministic = [
        Term("quantisation",  CODE_STEP_PS / 2, "half a rotator code"),
        Term("dead_band",     CODE_STEP_PS / 2, "centring at 1 code of midpoint error"),
        Term("d_inl",         clock.window_inl("d0") + clock.edge_weight_error(),
             "clock path: D INL over 16 codes and E against the midpoint of its D clocks"),
        Term("midpoint",      midpoint_ps,
             "clock path: worst error of D0 against the midpoint of L and R at the logic's last 256 D codes "
             "and its offsets, L and R skews to D0 kept"),
        Term("dither",        CODE_STEP_PS, "2 codes peak to peak in tracking"),
        Term("phase_skew",    clock.phase_skew(), "clock path: D1 to D3 against D0"),
        Term("supply_jitter", SUPPLY_JITTER_PS, "allocation, not simulated by the block runs"),
    ]
    static = math.hypot(skews.d_ps, skews.l_ps / 2, skews.r_ps / 2)
    origin = (f"3-sigma skews of {skews.samples} mismatch samples of the clock stages at this corner, "
              f"each sigma at the upper end of its 95 % interval (x{skews.factor:.2f})")
    random = Term("random", math.hypot(static, SIGMAS_EACH_SIDE * RANDOM_JITTER_PS),
                  f"{origin}, and {SIGMAS_EACH_SIDE} sigma of {RANDOM_JITTER_PS} ps rms jitter (allocation), "
                  "in quadrature")
    return deterministic, random, static


def needed_eye_ps(deterministic, random):
    return 2 * (sum(term.value for term in deterministic) + random.value) + APERTURE_PS


# ----------------------------------------------------------------------------
# Voltage: terms against the half-opening about VREF
# ----------------------------------------------------------------------------
def voltage_terms(bounce_mv, sampler):
    offset = SIGMAS_EACH_SIDE * sampler.offset_sigma_mv
    noise  = SIGMAS_EACH_SIDE * INPUT_NOISE_MV
    needed = [
        Term("offset_noise", math.hypot(offset, noise),
             f"{SIGMAS_EACH_SIDE} sigma of {sampler.offset_sigma_mv:.2f} mV offset (upper 95 % end of "
             f"{sampler.samples} mismatch samples at this corner) and of {INPUT_NOISE_MV} mV rms noise "
             "(allocation), in quadrature"),
        Term("vref",         VREF_MV, "allocation, not simulated by the block runs"),
        Term("sensitivity",  sampler.resolve_mv,
             f"the input that the corner's resolve run decides in {sampler.resolve_ps:.0f} ps"),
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
