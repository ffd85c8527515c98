# ============================================================================
# corner.py : corner folder of the block runs, read and checked
# ============================================================================

import os
from functools import cached_property

import numpy as np

from .clock import UI_PS, ClockPath
from .eye import pattern_eye, peak_distortion
from .pulses import LaneSignal, Responses, crossing_table, first_crossing, pulse_anchor, superposition_error
from .readers import ModelError, read_settings

CORNERS = ("typical", "slow", "fast")


class Corner:
    """What the model knows of one corner: its timing, clock path and data.

    Corner.load reads a folder of block runs; Corner.ideal has an ideal clock
    path and ideal data edges at the bit boundaries.
    """

    def __init__(self, name, clock, data_start_ps, responses=None, settings=None):
        self.name          = name
        self.clock         = clock
        self.data_start_ps = data_start_ps
        self.responses     = responses
        self.settings      = settings

    @classmethod
    def load(cls, folder):
        settings = read_settings(os.path.join(folder, "corner.txt"))
        name = settings.text("corner")
        if name not in CORNERS:
            raise ModelError(f"{settings.path}: corner = {name} is not one of {', '.join(CORNERS)}")
        if settings.number("ui_ps") != UI_PS:
            raise ModelError(f"{settings.path}: ui_ps = {settings.number('ui_ps')}, not {UI_PS}")
        for key in ("vdd_v", "temp_c", "aperture_ps", "crossing_mean_ps", "crossing_spread_ps"):
            settings.number(key)
        clock = ClockPath.load(os.path.join(folder, "clock_path.txt"))
        responses = Responses.load(folder)
        pulses = responses.settings
        if pulses.text("corner") != name:
            raise ModelError(f"{pulses.path}: corner {pulses.text('corner')}, corner.txt says {name}")
        for key in ("vdd_v", "temp_c"):
            if abs(pulses.number(key) - settings.number(key)) > 1e-6:
                raise ModelError(f"{pulses.path}: {key} {pulses.number(key)}, corner.txt says "
                                 f"{settings.number(key)}")
        return cls(name, clock, settings.number("data_start_ps"), responses, settings)

    @classmethod
    def ideal(cls):
        return cls("ideal", ClockPath.ideal(), 0.0)

    # ------------------------------------------------------------------------
    # The model on the lane's patterns
    # ------------------------------------------------------------------------
    @cached_property
    def lane(self):
        if self.responses is None:
            raise ModelError("an ideal corner has no block-run responses")
        return LaneSignal(self.responses)

    @cached_property
    def anchor(self):
        return pulse_anchor(self.responses)

    @cached_property
    def eye(self):
        lane = self.lane
        n = self.responses.samples_per_ui
        bits = lane.bits[lane.first:lane.first + lane.used]
        try:
            return pattern_eye(lane.signal, bits, lane.first * n, n, self.anchor)
        except ValueError as error:
            raise ModelError(f"eye at the sampler input: {error}")

    @cached_property
    def peak_distortion_eye(self):
        r = self.responses
        lane = self.lane
        return peak_distortion(r.pulse, r.before, r.samples_per_ui, self.anchor, r.low,
                               neighbours=(r.left, r.right), bounce_down=lane.bounce_down,
                               bounce_up=lane.bounce_up)

    @cached_property
    def superposition_error(self):
        return superposition_error(self.responses)

    @cached_property
    def eye_centre_ps(self):
        """Decision instant at the eye's middle, ps after the bit boundary at the driver."""
        if self.responses is None:
            return UI_PS / 2
        return (self.eye.centre * self.responses.step_ps) % UI_PS

    # ------------------------------------------------------------------------
    # Data crossings for the link
    # ------------------------------------------------------------------------
    @cached_property
    def history_bits(self):
        return 0 if self.responses is None else self.responses.after_ui

    @cached_property
    def crossings(self):
        """Crossing after the boundary for each history of history_bits bits, ps."""
        if self.responses is None:
            return [0.0]
        return crossing_table(self.responses, self.history_bits, self.anchor)

    @cached_property
    def lane_crossings(self):
        """Crossing after its boundary of every transition on the lane's patterns, ps,
        with the history key of each."""
        r = self.responses
        lane = self.lane
        n = r.samples_per_ui
        history = self.history_bits
        crossings = []
        for k in range(lane.first, lane.first + lane.used):
            if lane.bits[k] == lane.bits[k - 1]:
                continue
            key = sum(bit << i for i, bit in enumerate(lane.bits[k - history:k]))
            centre = k * n + int(round(self.anchor))
            crossing = first_crossing(lane.signal, centre - n, centre + 1, bool(lane.bits[k]))
            if crossing is None:
                raise ModelError(f"the lane signal does not cross VREF in the UI before bit {k}'s eye centre")
            crossings.append(((crossing - k * n) * r.step_ps, key))
        return crossings

    @cached_property
    def crossing_deviations(self):
        """Crossings on the lane's patterns less the victim's own, ps.

        They hold the crosstalk and supply bounce that the link, which knows
        no neighbours, adds to each of its edges.
        """
        if self.responses is None:
            return [0.0]
        return [crossing - self.crossings[key] for crossing, key in self.lane_crossings]

    def crossing_range_ps(self):
        """Earliest and latest data crossing after the boundary, ps."""
        if self.responses is None:
            return 0.0, 0.0
        table = np.array(self.crossings)
        deviations = np.array(self.crossing_deviations)
        return float(table.min() + deviations.min()), float(table.max() + deviations.max())

    def crossing_mean_ps(self):
        """Mean crossing after the boundary on the lane's patterns, ps."""
        return float(np.mean([crossing for crossing, _ in self.lane_crossings]))
