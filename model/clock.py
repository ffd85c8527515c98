# ============================================================================
# clock.py : sampler decision instants of the loaded clock path
# ============================================================================

import math

import numpy as np

from .codes import CODES
from .readers import ModelError, read_columns

COLUMNS      = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "l", "r")
UI_PS        = 390.625
PERIOD_PS    = 4 * UI_PS
CODE_STEP_PS = PERIOD_PS / CODES


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


class ClockPath:
    """Decision instant of each sampler, in ps modulo the 640 MHz period.

    Columns d0..d3 and e0..e3 follow the DTL code, l the L code and r the
    R code. Each column is kept unwrapped over codes 0..128, so it can be
    read at a fractional code.
    """

    def __init__(self, instants, source):
        self.source   = source
        self.unwrapped = {}
        for name in COLUMNS:
            raw = np.asarray(instants[name], dtype=float)
            if raw.shape != (CODES,):
                raise ModelError(f"{source}: column {name} has {raw.size} codes, not {CODES}")
            steps = wrap(np.diff(np.concatenate((raw, raw[:1]))), PERIOD_PS)
            if np.any(np.abs(steps) > PERIOD_PS / 8):
                code = int(np.argmax(np.abs(steps) > PERIOD_PS / 8))
                raise ModelError(f"{source}: column {name} jumps {steps[code]:.1f} ps from code "
                                 f"{code} to {(code + 1) % CODES}")
            turn = steps.sum()
            if abs(turn - PERIOD_PS) > 1e-3:
                raise ModelError(f"{source}: column {name} turns {turn:.3f} ps over {CODES} codes, "
                                 f"not one period of {PERIOD_PS} ps")
            self.unwrapped[name] = raw[0] + np.concatenate(([0.0], np.cumsum(steps)))

    # ------------------------------------------------------------------------
    # Sources
    # ------------------------------------------------------------------------
    @classmethod
    def load(cls, path):
        columns = read_columns(path, ("code",) + COLUMNS)
        codes = columns["code"]
        if len(codes) != CODES or np.any(codes != np.arange(CODES)):
            raise ModelError(f"{path}: rows must be codes 0 to {CODES - 1} in order")
        for name in COLUMNS:
            values = columns[name]
            if np.any(values < 0) or np.any(values >= PERIOD_PS):
                raise ModelError(f"{path}: column {name} holds instants outside 0..{PERIOD_PS} ps")
        return cls(columns, str(path))

    @classmethod
    def ideal(cls, offset_ps=0.0):
        """Decision instant = code * 12.207 ps + offset, D_i and E_i 1 UI apart."""
        codes = np.arange(CODES) * CODE_STEP_PS + offset_ps
        instants = {}
        for i in range(4):
            instants[f"d{i}"] = (codes + i * UI_PS) % PERIOD_PS
            instants[f"e{i}"] = (codes + (i + 0.5) * UI_PS) % PERIOD_PS
        instants["l"] = codes % PERIOD_PS
        instants["r"] = codes % PERIOD_PS
        return cls(instants, "ideal clock path")

    # ------------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------------
    def instant(self, name, code):
        """Decision instant of one column at a fractional code, unwrapped."""
        turns, position = divmod(code, CODES)
        index = min(int(position), CODES - 1)
        column = self.unwrapped[name]
        return column[index] + (position - index) * (column[index + 1] - column[index]) + turns * PERIOD_PS

    def window_inl(self, name, width=16):
        """Worst distance from the line through the end points of any window."""
        column = np.concatenate((self.unwrapped[name][:-1], self.unwrapped[name][:-1] + PERIOD_PS))
        worst = 0.0
        for start in range(CODES):
            points = column[start:start + width + 1]
            line = points[0] + (points[-1] - points[0]) * np.arange(width + 1) / width
            worst = max(worst, float(np.max(np.abs(points - line))))
        return worst

    def phase_skew(self):
        """Worst skew of D1..D3 from D0 against their 1 UI spacing."""
        reference = self.unwrapped["d0"][:-1]
        worst = 0.0
        for i in (1, 2, 3):
            skew = wrap(self.unwrapped[f"d{i}"][:-1] - reference - i * UI_PS, PERIOD_PS)
            worst = max(worst, float(np.max(np.abs(skew))))
        return worst

    def edge_weight_error(self):
        """Worst distance of E_i from the midpoint of D_i and D_(i+1)."""
        worst = 0.0
        for i in range(4):
            early = self.unwrapped[f"d{i}"][:-1]
            late  = early + wrap(self.unwrapped[f"d{(i + 1) % 4}"][:-1] - early - UI_PS, PERIOD_PS) + UI_PS
            error = wrap(self.unwrapped[f"e{i}"][:-1] - (early + late) / 2, PERIOD_PS)
            worst = max(worst, float(np.max(np.abs(error))))
        return worst


def nearest_turn(value, reference):
    """value moved by whole periods to lie within half a period of reference."""
    return value + PERIOD_PS * math.floor((reference - value) / PERIOD_PS + 0.5)
