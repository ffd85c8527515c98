# ============================================================================
# patterns.py : PRBS7 and the data words the DRAM side sends
# ============================================================================

WORD_BITS = 16
MARKER    = tuple([1] * 8 + [0] * 8)     # 16'h00FF, bit 0 sent first
FRAME     = tuple([0] * 8 + [1] * 8)     # 16'hFF00


def prbs7_bits(seed, count):
    """x^7 + x^6 + 1, the new bit shifted in at the bottom and sent."""
    if not 1 <= seed <= 127:
        raise ValueError(f"PRBS7 seed {seed} is not in 1..127")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# ----------------------------------------------------------------------------
# Word sources: word(train_marker) gives the next 16 bits as an int, bit j
# sent in UI j of the word
# ----------------------------------------------------------------------------
def word_value(bits):
    return sum(bit << j for j, bit in enumerate(bits))


MARKER_WORD = word_value(MARKER)
FRAME_WORD  = word_value(FRAME)


class Prbs7:
    def __init__(self, seed):
        cycle = prbs7_bits(seed, 127) * 2
        self.seed     = seed
        self.words    = [word_value(cycle[start:start + WORD_BITS]) for start in range(127)]
        self.position = 0

    def restart(self):
        self.position = 0

    def word(self, train_marker=False):
        value = self.words[self.position]
        self.position = (self.position + WORD_BITS) % 127
        return value


class Constant:
    def __init__(self, level):
        if level not in (0, 1):
            raise ValueError(f"constant level {level} is not 0 or 1")
        self.value = (1 << WORD_BITS) - 1 if level else 0

    def word(self, train_marker=False):
        return self.value


class Repeat:
    """A short bit cycle repeated, started phase bits into the cycle."""

    def __init__(self, cycle, phase=0):
        cycle = [int(bit) for bit in cycle]
        if not cycle or any(bit not in (0, 1) for bit in cycle):
            raise ValueError(f"repeat cycle {cycle} is not a list of bits")
        long = cycle * (WORD_BITS // len(cycle) + 2)
        self.words    = [word_value(long[start:start + WORD_BITS]) for start in range(len(cycle))]
        self.position = phase % len(cycle)

    def word(self, train_marker=False):
        value = self.words[self.position]
        self.position = (self.position + WORD_BITS) % len(self.words)
        return value


class Training:
    """PRBS7 from seed bit+1; the marker while asked, then one frame word.

    The PRBS restarts from its seed in the word after the frame, so every
    bit of the group sends its first PRBS word together.
    """

    def __init__(self, bit):
        self.prbs        = Prbs7(bit + 1)
        self.marker_sent = False

    def word(self, train_marker=False):
        if train_marker:
            self.marker_sent = True
            return MARKER_WORD
        if self.marker_sent:
            self.marker_sent = False
            self.prbs.restart()
            return FRAME_WORD
        return self.prbs.word()
