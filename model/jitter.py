# ============================================================================
# jitter.py : data-edge jitter of the logic bench's cases
# ============================================================================

UI_PS = 390.625


class NoJitter:
    closes_eye      = False
    range_ps        = (0.0, 0.0)   # earliest and latest delay
    centre_shift_ps = 0.0          # middle of that range, which moves the eye centre

    def delays(self, generator, count):
        return [0.0] * count


class Asymmetric:
    """Each edge delayed by peak * u^4 with u uniform, so most edges come early."""

    closes_eye = False

    def __init__(self, peak_ui=0.2):
        self.peak_ps = peak_ui * UI_PS
        self.range_ps = (0.0, self.peak_ps)
        self.centre_shift_ps = self.peak_ps / 2

    def delays(self, generator, count):
        return (self.peak_ps * generator.random(count) ** 4).tolist()


class TwoValued:
    """A share of the edges late by a fixed delay, the rest on time."""

    closes_eye = False

    def __init__(self, late_ps=78.0, late_share=1 / 8):
        self.late_ps    = late_ps
        self.late_share = late_share
        self.range_ps = (0.0, late_ps)
        self.centre_shift_ps = late_ps / 2

    def delays(self, generator, count):
        return (self.late_ps * (generator.random(count) < self.late_share)).tolist()


class ClosedEye:
    """No eye at all: every decision is a fair coin."""

    closes_eye      = True
    range_ps        = (0.0, 0.0)
    centre_shift_ps = 0.0

    def delays(self, generator, count):
        return [0.0] * count
