# ============================================================================
# pulses.py : block-run responses and their superposition on patterns
# ============================================================================

import os

import numpy as np

from .patterns import prbs7_bits
from .readers import ModelError, read_grid, read_settings

UI_PS        = 390.625
SETTLE_LIMIT = 0.005     # V left at a window's ends
QUIET_LIMIT  = 0.005     # V before an event reaches the sampler input


class Responses:
    """Responses at the sampler input about VREF, 128 samples a UI.

    The victim's rise and fall are steps from the settled low and high
    levels, the pulse an isolated 1 from low, and the crosstalk pulses a
    neighbour's isolated 1 with the victim low. Each window starts `before`
    samples ahead of its event's bit boundary at the driver input. The bounce
    columns are the quiet victim, held high and held low, with the neighbours
    and aggressors sending the lane's patterns from bit 0 at sample
    bounce_start.
    """

    def __init__(self, settings, victim, crosstalk, bounce):
        self.settings = settings
        self.source = settings.path
        self.samples_per_ui = settings.integer("samples_per_ui")
        if settings.number("ui_ps") != UI_PS:
            raise ModelError(f"{self.source}: ui_ps = {settings.number('ui_ps')}, not {UI_PS}")
        if self.samples_per_ui < 16:
            raise ModelError(f"{self.source}: samples_per_ui = {self.samples_per_ui} is too coarse")
        self.step_ps = UI_PS / self.samples_per_ui
        self.before  = settings.integer("window_before_ui") * self.samples_per_ui
        self.length  = (settings.integer("window_before_ui") + settings.integer("window_after_ui")) \
            * self.samples_per_ui
        self.after_ui = settings.integer("window_after_ui")
        if self.before < self.samples_per_ui or self.after_ui < 2:
            raise ModelError(f"{self.source}: windows of {self.before // self.samples_per_ui} UI before and "
                             f"{self.after_ui} UI after an event are too short")
        self.low     = settings.number("low_v")
        self.high    = settings.number("high_v")
        self.swing   = self.high - self.low
        if not self.swing > 0.1:
            raise ModelError(f"{self.source}: high_v - low_v = {self.swing:.3f} V, no data swing")

        self.pulse = victim["pulse_v"]
        self.rise  = victim["rise_v"]
        self.fall  = victim["fall_v"]
        self.left  = crosstalk["left_v"]
        self.right = crosstalk["right_v"]
        for name, column in (("victim", self.pulse), ("crosstalk", self.left)):
            if len(column) != self.length:
                raise ModelError(f"{name} window has {len(column)} samples, pulses.txt gives {self.length}")

        # quiet before each event, settled at the window's end
        tail = slice(self.length - self.samples_per_ui // 4, self.length)
        for name, column, settled in (("pulse", self.pulse, 0.0), ("rise", self.rise, self.swing),
                                      ("fall", self.fall, self.swing), ("left", self.left, 0.0),
                                      ("right", self.right, 0.0)):
            if np.max(np.abs(column[:self.before // 2])) > QUIET_LIMIT:
                raise ModelError(f"{name} response moves before its event")
            if np.max(np.abs(column[tail] - settled)) > SETTLE_LIMIT:
                raise ModelError(f"{name} response has not settled to {settled:.3f} V within its window")

        self.seeds = tuple(settings.integer(name) for name in ("seed_victim", "seed_left", "seed_right"))
        self.bounce_settle = settings.integer("bounce_settle_bits")
        self.bounce_bits   = settings.integer("bounce_bits")
        if self.bounce_settle < self.after_ui or self.bounce_bits < 16:
            raise ModelError(f"{self.source}: {self.bounce_settle} settling and {self.bounce_bits} used bounce "
                             "bits are too few")
        self.bounce_start  = round(settings.number("data_start_ps") / self.step_ps)
        if abs(self.bounce_start * self.step_ps - settings.number("data_start_ps")) > 1e-6:
            raise ModelError(f"{self.source}: data_start_ps is off the sample grid")
        self.bounce_high = bounce["high_v"]
        self.bounce_low  = bounce["low_v"]
        needed = self.bounce_start + (self.bounce_settle + self.bounce_bits + 2) * self.samples_per_ui
        if len(self.bounce_high) < needed:
            raise ModelError(f"bounce run holds {len(self.bounce_high)} samples, the model needs {needed}")

    @classmethod
    def load(cls, folder):
        settings = read_settings(os.path.join(folder, "pulses.txt"))
        step = UI_PS / settings.integer("samples_per_ui")
        first = -settings.integer("window_before_ui") * UI_PS
        victim    = read_grid(os.path.join(folder, "victim.txt"), ("pulse_v", "rise_v", "fall_v"), step, first)
        crosstalk = read_grid(os.path.join(folder, "crosstalk.txt"), ("left_v", "right_v"), step, first)
        bounce    = read_grid(os.path.join(folder, "bounce.txt"), ("high_v", "low_v"), step, 0.0)
        return cls(settings, victim, crosstalk, bounce)


# ----------------------------------------------------------------------------
# Superposition on a bit list; bit k begins at sample k * samples_per_ui
# ----------------------------------------------------------------------------
def _add_window(signal, response, start, sign):
    first = max(start, 0)
    stop  = min(start + len(response), len(signal))
    if stop > first:
        signal[first:stop] += sign * response[first - start:stop - start]


def edge_signal(rise, fall, swing, low, bits, before, samples_per_ui, length):
    """Level of the bits with each 0-1 and 1-0 boundary shaped by its step.

    Within a window the step's own response replaces the ideal level, and
    after it the level holds, so window residues never accumulate.
    """
    level = np.repeat(np.asarray(bits, dtype=float), samples_per_ui)
    signal = np.empty(length)
    count = min(length, len(level))
    signal[:count] = low + swing * level[:count]
    signal[count:] = low + swing * level[-1]
    ideal = swing * (np.arange(len(rise)) >= before)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            step = rise if bits[k] else fall
            _add_window(signal, step - ideal, k * samples_per_ui - before, 1 if bits[k] else -1)
    return signal


def pulse_signal(pulse, bits, before, samples_per_ui, length):
    """Sum of one pulse for every 1 of the bits."""
    signal = np.zeros(length)
    for k, bit in enumerate(bits):
        if bit:
            _add_window(signal, pulse, k * samples_per_ui - before, 1)
    return signal


def first_crossing(signal, start, stop, rising, reference=0.0):
    """First crossing of reference in signal[start:stop], in samples, or None."""
    segment = signal[start:stop] - reference
    above = segment > 0
    change = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(change):
        return None
    i = int(change[0])
    return start + i + segment[i] / (segment[i] - segment[i + 1])


# ----------------------------------------------------------------------------
# The lane's own patterns
# ----------------------------------------------------------------------------
class LaneSignal:
    """Victim, crosstalk and bounce on the PRBS7 patterns of the lane.

    The bounce runs carry the neighbours and aggressors at once, so the
    signal adds them as measured, blended by the victim's level between the
    held-high and held-low runs. The crosstalk pulses on the same patterns
    split the neighbours' part from the supply bounce.
    """

    def __init__(self, responses):
        r = responses
        self.responses = r
        count = r.bounce_settle + r.bounce_bits + 2
        self.bits  = prbs7_bits(r.seeds[0], count)
        self.left  = prbs7_bits(r.seeds[1], count)
        self.right = prbs7_bits(r.seeds[2], count)
        self.first = r.bounce_settle
        self.used  = r.bounce_bits
        length = count * r.samples_per_ui
        n = r.samples_per_ui

        self.victim = edge_signal(r.rise, r.fall, r.swing, r.low, self.bits, r.before, n, length)
        self.crosstalk = (pulse_signal(r.left, self.left, r.before, n, length)
                          + pulse_signal(r.right, self.right, r.before, n, length))
        share = np.clip((self.victim - r.low) / r.swing, 0.0, 1.0)
        high = r.bounce_high[r.bounce_start:r.bounce_start + length]
        low  = r.bounce_low[r.bounce_start:r.bounce_start + length]
        self.disturbance = share * high + (1 - share) * low
        self.signal = self.victim + self.disturbance

        # supply bounce alone over the bits the eye is read on
        span = slice(self.first * n, (self.first + self.used) * n)
        self.bounce_down = max(0.0, -float(np.min((high - self.crosstalk)[span])))
        self.bounce_up   = max(0.0, float(np.max((low - self.crosstalk)[span])))
        self.crosstalk_peak = float(np.max(np.abs(self.crosstalk[span])))


def pulse_anchor(responses):
    """Middle of the isolated pulse's crossings of VREF, samples after its boundary."""
    r = responses
    level = r.low + r.pulse
    rising = first_crossing(level, 0, r.length, True)
    falling = None if rising is None else first_crossing(level, int(rising) + 1, r.length, False)
    if rising is None or falling is None:
        return float(np.argmax(r.pulse) - r.before)
    return (rising + falling) / 2 - r.before


def superposition_error(responses):
    """Largest gap between the isolated pulse and its rise and fall steps."""
    r = responses
    n = r.samples_per_ui
    lead = r.before // n + 1
    start = lead * n - r.before
    steps = edge_signal(r.rise, r.fall, r.swing, r.low, [0] * lead + [1, 0], r.before, n, start + r.length)
    return float(np.max(np.abs(steps[start:] - r.low - r.pulse)))


# ----------------------------------------------------------------------------
# Data crossings for the word-level link
# ----------------------------------------------------------------------------
def crossing_table(responses, history, anchor):
    """VREF crossing after the boundary of a new bit, ps, for each history.

    Bit i of a key is the bit history - i before the new bit, so the latest
    is bit history - 1, and the new bit is its opposite. Bits older than the
    history repeat its oldest bit. The crossing is searched in the UI that
    ends at the eye centre, anchor samples after the boundary.
    """
    r = responses
    n = r.samples_per_ui
    lead = 2
    table = []
    for key in range(1 << history):
        past = [key >> i & 1 for i in range(history)]
        new = 1 - past[-1]
        bits = [past[0]] * lead + past + [new] * (r.after_ui + 1)
        signal = edge_signal(r.rise, r.fall, r.swing, r.low, bits, r.before, n, len(bits) * n)
        boundary = (lead + history) * n
        centre = boundary + int(round(anchor))
        crossing = first_crossing(signal, centre - n, centre + 1, bool(new))
        if crossing is None:
            raise ModelError(f"a transition after history {past} does not cross VREF in the UI "
                             "before the eye centre")
        table.append((crossing - boundary) * r.step_ps)
    return table
