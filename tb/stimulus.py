# ============================================================================
# stimulus.py : link model objects for each case of the logic bench
# ============================================================================

import math
import os

from model.clock import CODE_STEP_PS
from model.corner import Corner
from model.link import Link, circular_mean  # noqa: F401  (circular_mean used by the cases)
from model import jitter as model_jitter
from model import patterns

BITS = 16
CONSTANT_START = 3000
SPARSE_START = 2800

JITTER = {
    "asymmetric": lambda: model_jitter.Asymmetric(0.2),
    "asymmetric_wide": lambda: model_jitter.Asymmetric(0.3),
    "two_valued": lambda: model_jitter.TwoValued(78.0, 1 / 8),
}


class Command:
    """train_marker as the DRAM side sees it: one switch word for every bit.

    The link sends each word when a step first needs it, which is a word
    earlier for a bit whose divider starts late, so the switch is placed a
    fixed number of sent words after the step that saw train_marker change."""

    LATENCY = 24

    def __init__(self):
        self.starts = []
        self.ends = []
        self.marker = False

    def update(self, word, marker):
        if marker and not self.marker:
            self.starts.append(word + self.LATENCY)
        if self.marker and not marker:
            self.ends.append(word + self.LATENCY)
        self.marker = marker

    def asked(self, sent):
        for n, start in enumerate(self.starts):
            end = self.ends[n] if n < len(self.ends) else None
            if start <= sent and (end is None or sent < end):
                return True
        return False


class Sent:
    """Words one bit's DRAM pin sends: training data, the marker and frame on
    command, and another source in place of the data over a span of words.

    The training PRBS7 runs on under the span, so the words after it are the
    ones the group checkers expect."""

    def __init__(self, bit, command, source=None, start=0, length=0):
        self.training = patterns.Training(bit)
        self.command = command
        self.source = source
        self.start = start
        self.end = start + length
        self.sent = 0

    def word(self, train_marker=False):
        index = self.sent
        self.sent += 1
        marker = self.command.asked(index)
        training = self.training.word(marker)
        if self.source is not None and self.start <= index < self.end and not marker:
            return self.source.word(False)
        return training


class Drift:
    """Delay of the data edges in ps against the word index, from a start word.

    The start is set once training has ended, so the edges hold still until then."""

    def __init__(self, shape):
        self.shape = shape
        self.start = None

    def __call__(self, word):
        if self.start is None or word < self.start:
            return 0.0
        return self.shape(word - self.start)


def ramp(word, words_per_code=150, turn=20000):
    """Later by one code every words_per_code words, then earlier at the same rate."""
    return CODE_STEP_PS * (min(word, turn) - max(0, word - turn)) / words_per_code


def steady(words_per_code, turn):
    """A ramp of the given rate and turn, as a shape of one argument."""
    if words_per_code <= 0 or turn <= 0:
        raise ValueError(f"ramp of {words_per_code} words a code turning at {turn} words")
    return lambda word: ramp(word, words_per_code, turn)


def wander(word, codes=1.5, period=1000):
    return codes * CODE_STEP_PS * math.sin(2 * math.pi * word / period)


def span_errors(link, codes, moving, first, last, span):
    """Centre error in codes of the mean D over each whole span of words in
    first..last, against the centre moved by the mean drift over the span."""
    if span < 1 or last - first < span:
        raise ValueError(f"no whole span of {span} words in {first}..{last}")
    errors = []
    for start in range(first, last - span + 1, span):
        shift = sum(moving(n) for n in range(start, start + span)) / span
        errors.append(link.centre_error_codes(codes[start:start + span], drift_ps=shift))
    return errors


def rms_error(link, codes, moving, first):
    """Rms over the words from first of each word's D against the moving centre."""
    words = codes[first:]
    if not words:
        raise ValueError(f"no words after {first}")
    squares = [link.centre_error_codes([code], drift_ps=moving(first + n)) ** 2 for n, code in enumerate(words)]
    return (sum(squares) / len(squares)) ** 0.5


def corner(settings):
    directory = settings.get("corner_dir")
    if directory:
        if not os.path.isdir(directory):
            raise FileNotFoundError(f"corner folder {directory} does not exist")
        return Corner.load(directory)
    return Corner.ideal()


def links(settings, seed, skews=None, jitter=None, constant=None, sparse=None, closed=None, drift=None):
    """16 links with the case's skews, jitter and data."""
    where = corner(settings)
    dividers = settings.get("divider", [0] * BITS)
    command = Command()
    made = []
    for b in range(BITS):
        pattern = Sent(b, command)
        edges = JITTER[jitter]() if jitter else None
        if constant is not None:
            pattern = Sent(b, command, patterns.Constant(0), *constant)
        elif sparse is not None:
            pattern = Sent(b, command, patterns.Repeat([1, 1, 0, 0], phase=b % 2), *sparse)
        if closed == b:
            edges = model_jitter.ClosedEye()
        made.append(Link(where, b, seed, skew_ui=skews[b] if skews else 0.0,
                         jitter=edges, pattern=pattern, divider_phase=dividers[b], drift=drift))
    return made


def command_update(links, word, marker):
    links[0].pattern.command.update(word, marker)


def controls(word):
    """(t, par, sa, sb) of a 34-bit control word {t[30:0], par, sa, sb}."""
    return word >> 3, (word >> 2) & 1, (word >> 1) & 1, word & 1


def step(link, rot_d, rot_l, rot_r, marker):
    return link.step(controls(rot_d), controls(rot_l), controls(rot_r), train_marker=marker)


class WordError:
    """One pin's copies of one training word sent with one bit wrong; the
    other words are sent as usual."""

    def __init__(self, sent, target, flip=0x0100):
        if not 0 < flip < 1 << patterns.WORD_BITS:
            raise ValueError(f"flip {flip:#x} is not a 16-bit mask")
        self.sent = sent
        self.command = sent.command
        self.target = target
        self.flip = flip

    def word(self, train_marker=False):
        value = self.sent.word(train_marker)
        return value ^ self.flip if value == self.target else value


class FrameError(WordError):
    """The frame word wrong; PRBS7 never holds 16'hFF00, so every frame
    word it passes is the frame."""

    def __init__(self, sent, flip=0x0100):
        super().__init__(sent, patterns.FRAME_WORD, flip)


class MarkerError(WordError):
    """The marker word wrong, so that the pin's word rotation never finds
    the marker."""

    def __init__(self, sent, flip=0x0100):
        super().__init__(sent, patterns.MARKER_WORD, flip)


class Gaps:
    """One pin whose reads stop for idle words over a span: of every
    data_words + idle_words sent words, the last idle_words hold the pin at
    its last level. The pattern runs on under the idle words."""

    def __init__(self, sent, data_words=8, idle_words=8):
        if data_words < 1 or idle_words < 1:
            raise ValueError(f"gaps of {data_words} data and {idle_words} idle words")
        self.sent = sent
        self.command = sent.command
        self.data_words = data_words
        self.period = data_words + idle_words
        self.index = 0
        self.start = None
        self.end = None
        self.level = 0

    def begin(self, length):
        """Idle words from the next word sent, for length words."""
        self.start = self.index
        self.end = self.index + length

    def idle(self, index):
        return (self.start is not None and self.start <= index < self.end
                and (index - self.start) % self.period >= self.data_words)

    def word(self, train_marker=False):
        value = self.sent.word(train_marker)
        if self.idle(self.index):
            value = (1 << patterns.WORD_BITS) - 1 if self.level else 0
        self.index += 1
        self.level = value >> (patterns.WORD_BITS - 1) & 1
        return value


class LateFrame:
    """One pin that sends the marker for late more words at its next frame,
    and every word after that frame late words later."""

    def __init__(self, sent):
        self.sent = sent
        self.command = sent.command
        self.late = 0
        self.queue = []

    def word(self, train_marker=False):
        value = self.sent.word(train_marker)
        if not self.queue and value == patterns.FRAME_WORD and self.late > 0:
            self.queue = [value]
            self.late -= 1
            return patterns.MARKER_WORD
        if self.queue and self.late > 0:
            self.queue.append(value)
            self.late -= 1
            return patterns.MARKER_WORD
        if self.queue:
            self.queue.append(value)
            return self.queue.pop(0)
        return value


def late_bit(first_words):
    """Bit whose frame reached the group last, and the words to delay it by
    so that the first FIFO to show the frame waits two words for it."""
    if len(first_words) != BITS or any(w is None for w in first_words):
        raise ValueError(f"frame words {first_words} do not cover {BITS} bits")
    spread = max(first_words) - min(first_words)
    if spread > 2:
        raise ValueError(f"frame words spread over {spread} words")
    return first_words.index(max(first_words)), 2 - spread
