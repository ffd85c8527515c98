# ============================================================================
# link.py : word-level link of one bit for the logic bench
# ============================================================================

import math
from collections import namedtuple

import numpy as np

from .budget import RANDOM_JITTER_PS
from .clock import CODE_STEP_PS, PERIOD_PS, UI_PS, nearest_turn, wrap
from .codes import circular_mean, phase_code, unwrapped_mean
from .jitter import NoJitter
from .patterns import WORD_BITS, Training

__all__ = ["Link", "Samples", "circular_mean", "RANDOM_JITTER_PS"]

LEAD_WORDS       = 16           # data sent before the first decision can reach
DECISIONS        = 22           # 16 D, 4 E, L and R a word
SIDE_CYCLE       = 2            # 640 MHz cycle of the word whose E, L and R the edge retimer holds
BLOCK            = 16 * 22 * 16   # random draws made at a time, whole words and steps

Samples = namedtuple("Samples", "d_half e l r")


class Link:
    """The data one bit's samplers decide, word by word.

    step() takes the rotator controls that the logic drives in a 160 MHz
    word and returns what the ten samplers decide in it: D over the word's
    four 640 MHz cycles, E, L and R in its third (bits 8 to 12), which is the
    cycle that the edge retimer holds for the word. Decision instants come from
    the corner's clock path at the phase of the controls, kept unwrapped,
    plus random jitter. A data crossing comes from the corner's pulse model
    for the bit's own history, plus a deviation drawn from the lane's
    crosstalk and bounce, the case's jitter and the skew. Words are sent two
    to three words ahead of the decisions that reach them, each as the
    pattern gives it at the train_marker of the step that sends it; the
    pattern may be replaced between steps. A drift, given as a function of
    the word index, delays every data edge of that word by its value in ps.
    """

    def __init__(self, corner, bit, seed, skew_ui=0.0, jitter=None, pattern=None, divider_phase=0,
                 drift=None):
        if divider_phase not in (0, 1, 2, 3):
            raise ValueError(f"divider phase {divider_phase} is not 0..3")
        if drift is not None and not callable(drift):
            raise TypeError("drift is a function of the word index")
        self.corner        = corner
        self.bit           = bit
        self.jitter        = jitter if jitter is not None else NoJitter()
        self.pattern       = pattern if pattern is not None else Training(bit)
        self.skew_ps       = skew_ui * UI_PS
        self.divider_phase = divider_phase
        self.drift         = drift
        self.generator     = np.random.default_rng(seed)
        self.clock         = corner.clock

        # Crossings lie in a zone after their boundary, so a decision outside
        # it needs no crossing of its own. Decisions are placed in ps, and
        # crossings in UI, after the earliest crossing of sent bit 0.
        self.history    = corner.history_bits
        self.mask       = (1 << self.history) - 1
        self.deviations = np.array(corner.crossing_deviations, dtype=float)
        table           = np.array(corner.crossings, dtype=float)
        early, late     = self.jitter.range_ps
        self.earliest   = float(table.min() + self.deviations.min() + early)
        latest          = float(table.max() + self.deviations.max() + late)
        self.zone       = (latest - self.earliest) / UI_PS + 1e-9
        if self.zone >= 0.5:
            raise ValueError("data crossings spread over half a UI or more; a closed eye is ClosedEye")
        self.table      = ((table - self.earliest) / UI_PS).tolist()
        self.origin     = corner.data_start_ps + self.skew_ps - LEAD_WORDS * WORD_BITS * UI_PS

        # sent data
        self.words  = []
        self.levels = []
        self.extras = []
        self.sent   = 0
        self.bits_of = {}
        self.marker = False

        # receiver
        self.word_index = 0
        self.phase_d0   = None
        self.data_cache = {}
        self.side_cache = {}
        self.draw       = BLOCK

        while len(self.words) < LEAD_WORDS:
            self._send_word()

    # ------------------------------------------------------------------------
    # Sent data
    # ------------------------------------------------------------------------
    def _send_word(self):
        value = self.pattern.word(self.marker)
        bits = self.bits_of.get(value)
        if bits is None:
            if not 0 <= value < 1 << WORD_BITS:
                raise ValueError(f"pattern word {value} is not 16 bits")
            bits = self.bits_of[value] = [value >> j & 1 for j in range(WORD_BITS)]
        first = self.sent % BLOCK
        if first == 0:
            picks  = self.generator.integers(0, len(self.deviations), BLOCK)
            delays = np.array(self.jitter.delays(self.generator, BLOCK))
            self.pending = ((self.deviations[picks] + delays) / UI_PS).tolist()
        self.sent += WORD_BITS
        self.words.append(value)
        self.levels += bits
        self.extras += self.pending[first:first + WORD_BITS]

    # ------------------------------------------------------------------------
    # Decision instants of a control state
    # ------------------------------------------------------------------------
    def _data_instants(self, controls):
        code = phase_code(controls)
        d0 = self.clock.instant("d0", code)
        offsets = [period * PERIOD_PS + nearest_turn(self.clock.instant(f"d{i}", code) - d0, i * UI_PS)
                   for period in range(4) for i in range(4)]
        offsets += [SIDE_CYCLE * PERIOD_PS + nearest_turn(self.clock.instant(f"e{i}", code) - d0, (i + 0.5) * UI_PS)
                    for i in range(4)]
        spread = [offset - k * UI_PS for k, offset in enumerate(offsets[:16])]
        known = (d0, offsets, min(spread), max(spread))
        self.data_cache[controls] = known
        return known

    def _side_instant(self, name, controls):
        known = self.clock.instant(name, phase_code(controls))
        self.side_cache[(name, controls)] = known
        return known

    def _new_noise(self):
        noise = RANDOM_JITTER_PS * self.generator.standard_normal(BLOCK)
        self.noise = noise.tolist()
        self.bound = np.abs(noise.reshape(-1, DECISIONS)).max(axis=1).tolist()
        self.coins = self.generator.integers(0, 2, BLOCK).tolist()
        self.draw  = 0

    # ------------------------------------------------------------------------
    # One word
    # ------------------------------------------------------------------------
    def step(self, rot_d, rot_l, rot_r, train_marker=False):
        self.marker = train_marker
        known = self.data_cache.get(rot_d)
        d0, offsets, spread_low, spread_high = known if known is not None else self._data_instants(rot_d)
        previous = self.phase_d0
        phase = d0 if previous is None else d0 + PERIOD_PS * math.floor((previous - d0) / PERIOD_PS + 0.5)
        self.phase_d0 = phase
        left  = self.side_cache.get(("l", rot_l))
        right = self.side_cache.get(("r", rot_r))
        if left is None:
            left = self._side_instant("l", rot_l)
        if right is None:
            right = self._side_instant("r", rot_r)
        left  += PERIOD_PS * (math.floor((phase - left) / PERIOD_PS + 0.5) + SIDE_CYCLE)
        right += PERIOD_PS * (math.floor((phase - right) / PERIOD_PS + 0.5) + SIDE_CYCLE)

        # D0 of the word's first cycle, ps after the earliest crossing of bit 0
        cycle = (4 * self.word_index + self.divider_phase) * PERIOD_PS - self.origin - self.earliest
        if self.drift is not None:
            cycle -= self.drift(self.word_index)
        self.word_index += 1
        first = cycle + phase
        if first < 2 * WORD_BITS * UI_PS:
            raise RuntimeError("the clock phase has moved back past the first data sent")
        while len(self.levels) * UI_PS < first + 2 * PERIOD_PS + 2 * WORD_BITS * UI_PS:
            self._send_word()

        if self.draw == BLOCK:
            self._new_noise()
        draw = self.draw
        self.draw += DECISIONS
        if self.jitter.closes_eye:
            coins = self.coins
            data = edge = 0
            for k in range(16):
                data |= coins[draw + k] << k
            for i in range(4):
                edge |= coins[draw + 16 + i] << i
            return Samples((data & 255, data >> 8), edge, coins[draw + 20], coins[draw + 21])

        levels, extras, table, words = self.levels, self.extras, self.table, self.words
        noise, zone, history, mask = self.noise, self.zone, self.history, self.mask
        scale = 1 / UI_PS

        # D: while every decision lies clear of the crossings, the word is the
        # next 16 bits sent; otherwise each is decided as E, L and R are
        x = first * scale
        n = int(x)
        bound = self.bound[draw // DECISIONS]
        if x - n + (spread_low - bound) * scale >= zone and x - n + (spread_high + bound) * scale < 1:
            w, shift = n >> 4, n & 15
            data = ((words[w] | words[w + 1] << 16 | words[w + 2] << 32) >> shift) & 0xFFFF
            instants = [first + offset for offset in offsets[16:]]
            start = 16
        else:
            data = 0
            instants = [first + offset for offset in offsets]
            start = 0
        instants.append(cycle + left)
        instants.append(cycle + right)

        decided = []
        for k, instant in enumerate(instants, start):
            x = (instant + noise[draw + k]) * scale
            n = int(x)
            if x - n < zone and levels[n] != levels[n - 1]:
                m = n - history
                key = ((words[m >> 4] | words[(m >> 4) + 1] << 16) >> (m & 15)) & mask
                if x < n + table[key] + extras[n]:
                    n -= 1
            decided.append(levels[n])
        if start == 0:
            for k in range(16):
                data |= decided[k] << k
            decided = decided[16:]
        edge = decided[0] | decided[1] << 1 | decided[2] << 2 | decided[3] << 3
        return Samples((data & 255, data >> 8), edge, decided[4], decided[5])

    # ------------------------------------------------------------------------
    # Centring against the budget's eye centre
    # ------------------------------------------------------------------------
    def eye_centre_ps(self):
        """Decision instant of this bit's eye centre, ps modulo the UI."""
        return (self.corner.data_start_ps + self.skew_ps + self.corner.eye_centre_ps
                + self.jitter.centre_shift_ps) % UI_PS

    def centre_error_codes(self, d_codes, drift_ps=0.0):
        """Mean D code's decision instant less the eye centre, in codes, + late."""
        code = unwrapped_mean(d_codes) % 128
        instant = self.clock.instant("d0", code)
        return wrap(instant - self.eye_centre_ps() - drift_ps, UI_PS) / CODE_STEP_PS
