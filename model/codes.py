# ============================================================================
# codes.py : rotator controls, their phase, and code averages
# ============================================================================

import math

CODES = 128
STEPS = 32
UNITS = 31


# ----------------------------------------------------------------------------
# Unit weights by the arctangent law
# ----------------------------------------------------------------------------
def gaining_weight(step):
    """Share of full scale on the gaining pair after step of 32 steps."""
    angle = step * math.pi / 64
    return math.sin(angle) / (math.sin(angle) + math.cos(angle))


UNIT_WEIGHTS  = tuple(gaining_weight(j + 1) - gaining_weight(j) for j in range(UNITS))
PARITY_WEIGHT = UNIT_WEIGHTS[0]


# ----------------------------------------------------------------------------
# Controls of a code
# ----------------------------------------------------------------------------
# A control state is (t, par, sa, sb): t[j] = 1 puts unit j on pair b,
# par = 1 puts the parity unit on pair b, and a sign bit of 1 is +.
def controls(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    quadrant, step = divmod(code, STEPS)
    if quadrant % 2 == 0:
        units = (1 << step) - 1
    else:
        units = ((1 << UNITS) - 1) & ~((1 << step) - 1)
    parity = quadrant % 2
    sign_a = int(quadrant in (0, 3))
    sign_b = int(quadrant in (0, 1))
    return (units, parity, sign_a, sign_b)


# ----------------------------------------------------------------------------
# Phase of any control state
# ----------------------------------------------------------------------------
# Byte tables of the unit weights on pair b, so a 31-bit t costs four lookups
_BYTE_WEIGHTS = tuple(
    tuple(sum(UNIT_WEIGHTS[8 * byte + j] for j in range(8) if value >> j & 1 and 8 * byte + j < UNITS)
          for value in range(256))
    for byte in range(4))


def pair_weights(state):
    units, parity, _, _ = state
    if not 0 <= units < 1 << UNITS:
        raise ValueError(f"t = {units:#x} has bits beyond unit {UNITS - 1}")
    weight_b = (_BYTE_WEIGHTS[0][units & 255] + _BYTE_WEIGHTS[1][units >> 8 & 255]
                + _BYTE_WEIGHTS[2][units >> 16 & 255] + _BYTE_WEIGHTS[3][units >> 24 & 255])
    weight_a = 1.0 - PARITY_WEIGHT - weight_b
    if parity:
        weight_b += PARITY_WEIGHT
    else:
        weight_a += PARITY_WEIGHT
    return weight_a, weight_b


def phase_code(state):
    """Phase of a control state as a fractional code in [0, 128)."""
    weight_a, weight_b = pair_weights(state)
    _, _, sign_a, sign_b = state
    angle = math.atan2(weight_b if sign_b else -weight_b, weight_a if sign_a else -weight_a)
    code = angle * CODES / (2 * math.pi) % CODES
    return 0.0 if code >= CODES else code


# ----------------------------------------------------------------------------
# Averages of codes that dither across 127 and 0
# ----------------------------------------------------------------------------
def unwrapped_mean(codes):
    """Mean of codes, each unwrapped against the one before into -64..+63."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to average")
    for code in codes:
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    previous = codes[0]
    total    = previous
    for code in codes[1:]:
        previous += (code - previous + CODES // 2) % CODES - CODES // 2
        total    += previous
    return total / len(codes)


def circular_mean(codes):
    """Unwrapped mean, rounded half up and taken modulo 128."""
    return math.floor(unwrapped_mean(codes) + 0.5) % CODES
