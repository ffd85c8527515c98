# ============================================================================
# bench_checks.py : rotator phase, votes and the checks of the logic bench
# ============================================================================
"""Pure functions of the logic bench, so they can be tested without a simulator."""

import math

UNIT_COUNT = 31
MASK34 = (1 << 34) - 1


# ----------------------------------------------------------------------------
# Rotator controls and their phase
# ----------------------------------------------------------------------------
def _unit_weights():
    def gained(k):
        t = k * math.pi / 64
        return math.sin(t) / (math.sin(t) + math.cos(t))
    units = [gained(j + 1) - gained(j) for j in range(UNIT_COUNT)]
    return units, units[0]


UNITS, PARITY = _unit_weights()


def split_controls(word):
    """{t[30:0], par, sa, sb} as packed by the logic."""
    if not 0 <= word <= MASK34:
        raise ValueError(f"controls {word:#x} are not 34 bits")
    return word >> 3, (word >> 2) & 1, (word >> 1) & 1, word & 1


def pair_weights(word):
    """Weights on pair a and pair b of one control word."""
    units, parity, _, _ = split_controls(word)
    on_b = sum(UNITS[j] for j in range(UNIT_COUNT) if (units >> j) & 1)
    on_a = sum(UNITS[j] for j in range(UNIT_COUNT) if not (units >> j) & 1)
    if parity:
        on_b += PARITY
    else:
        on_a += PARITY
    return on_a, on_b


def control_phase(word):
    """Phase of a control word in codes, 0 <= phase < 128."""
    _, _, sign_a, sign_b = split_controls(word)
    on_a, on_b = pair_weights(word)
    angle = math.atan2((1 if sign_b else -1) * on_b, (1 if sign_a else -1) * on_a)
    return (angle / (2 * math.pi) * 128) % 128


def code_controls(code):
    """Settled controls of a code, the table of the phase codes."""
    if not 0 <= code < 128:
        raise ValueError(f"code {code} outside 0..127")
    quadrant, step = code >> 5, code & 31
    units = 0
    for j in range(UNIT_COUNT):
        on_b = j < step if quadrant % 2 == 0 else j >= step
        units |= int(on_b) << j
    parity = quadrant % 2
    sign_a = int(quadrant in (0, 3))
    sign_b = int(quadrant in (0, 1))
    return (units << 3) | (parity << 2) | (sign_a << 1) | sign_b


class PhaseCache:
    """Phase and code of control words, computed once per word."""

    def __init__(self):
        self.phases = {}

    def phase(self, word):
        value = self.phases.get(word)
        if value is None:
            value = control_phase(word)
            self.phases[word] = value
        return value

    def code(self, word):
        return int(round(self.phase(word))) % 128


# ----------------------------------------------------------------------------
# Codes over words
# ----------------------------------------------------------------------------
def wrap_difference(a, b, modulus=128):
    """a - b folded into -modulus/2 .. modulus/2 - 1."""
    d = (a - b) % modulus
    return d - modulus if d >= modulus // 2 else d


def unwrap(codes):
    if not codes:
        raise ValueError("no codes to unwrap")
    out = [codes[0]]
    for c in codes[1:]:
        out.append(out[-1] + wrap_difference(c, out[-1] % 128))
    return out


def peak_to_peak(codes):
    values = unwrap(list(codes))
    return max(values) - min(values)


# ----------------------------------------------------------------------------
# Phase detector of the bench, from the samples the logic gets
# ----------------------------------------------------------------------------
def word_vote(data, edges):
    """Majority vote of one word: +1 early, -1 late, 0 tie; and a transition flag."""
    early = late = 0
    for i in range(4):
        before, after = (data >> i) & 1, (data >> (i + 1)) & 1
        if before == after:
            continue
        if (edges >> i) & 1 == before:
            early += 1
        else:
            late += 1
    transition = early + late > 0
    return (early > late) - (late > early), transition


def side_transitions(words):
    """Transitions that the L and R sides see over 16-bit words.

    L and R sample the bit of D0 in the word's third 640 MHz cycle, bit 8.
    L is scored against the bit before it (bit 7) and R against the bit
    after it (bit 9). Returns (left, right)."""
    if not words:
        raise ValueError("side transitions need a word")
    left = right = 0
    for word in words:
        if not 0 <= word < 1 << 16:
            raise ValueError(f"data word {word:#x} is not 16 bits")
        left  += (word >> 8 & 1) != (word >> 7 & 1)
        right += (word >> 8 & 1) != (word >> 9 & 1)
    return left, right


# ----------------------------------------------------------------------------
# Loop delay from injected votes
# ----------------------------------------------------------------------------
def vote_delays(controls, votes, longest=8):
    """Words from each injected vote to the D control move that follows it.

    controls[n] is the D control word seen in word n and votes[n] the vote
    that the samples of word n carry (+1, -1 or 0). Votes must lie more than
    longest words apart, so that each move has one vote to answer. Returns
    (word of the vote, vote, delay, move in codes) for the first move after
    each vote that makes one."""
    if len(controls) != len(votes):
        raise ValueError("controls and votes differ in length")
    if any(v not in (-1, 0, 1) for v in votes):
        raise ValueError("a vote is not -1, 0 or +1")
    voted = [n for n, v in enumerate(votes) if v]
    if any(b - a <= longest for a, b in zip(voted, voted[1:])):
        raise ValueError(f"votes lie {longest} words apart or closer")
    moves = []
    answered = set()
    for n in range(1, len(controls)):
        if controls[n] == controls[n - 1]:
            continue
        before = [w for w in voted if n - longest <= w < n]
        if not before:
            raise ValueError(f"the controls move in word {n} with no vote in the {longest} words before")
        # the second word of a two-word boundary step belongs to the same vote
        word = before[-1]
        if word in answered:
            continue
        answered.add(word)
        move = wrap_difference(control_phase(controls[n]), control_phase(controls[n - 1]))
        moves.append((word, votes[word], n - word, move))
    if not moves:
        raise ValueError("the controls never move")
    return moves


# ----------------------------------------------------------------------------
# Sign sequence
# ----------------------------------------------------------------------------
def sequence_faults(words, direction):
    """Faults of a run of control words that should move one way.

    direction is +1 or -1. A word's phase may not step against the direction,
    at most one unit may move a word, and a pair may change sign only in a word
    where it carries no current before and after."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    if len(words) < 2:
        raise ValueError("a sequence needs two words")
    faults = []
    for n in range(1, len(words)):
        before, after = words[n - 1], words[n]
        move = wrap_difference(control_phase(after), control_phase(before)) * direction
        if move < -1e-6:
            faults.append(f"word {n}: phase moves back by {-move:.3f} codes")
        units_b, par_b, sa_b, sb_b = split_controls(before)
        units_a, par_a, sa_a, sb_a = split_controls(after)
        moved = bin(units_b ^ units_a).count("1") + (par_b != par_a)
        if moved > 1:
            faults.append(f"word {n}: {moved} units move")
        a_before, b_before = pair_weights(before)
        a_after, b_after = pair_weights(after)
        if sa_b != sa_a and (a_before > 1e-9 or a_after > 1e-9):
            faults.append(f"word {n}: sa changes while pair a carries current")
        if sb_b != sb_a and (b_before > 1e-9 or b_after > 1e-9):
            faults.append(f"word {n}: sb changes while pair b carries current")
    return faults


def step_faults(words):
    """Faults of a run of control words moved by single steps in either direction.

    Words that change back to back form one step, which ends where the
    controls rest for a word. Each step must move the phase one code one
    way, and within it obey the rules of sequence_faults. Returns the faults
    and the steps as (first word, code before, code after)."""
    if len(words) < 2:
        raise ValueError("a sequence needs two words")
    faults, steps = [], []
    n = 1
    while n < len(words):
        if words[n] == words[n - 1]:
            n += 1
            continue
        first = n - 1
        while n < len(words) and words[n] != words[n - 1]:
            n += 1
        run = words[first:n]
        before, after = control_phase(run[0]), control_phase(run[-1])
        net = wrap_difference(after, before)
        if abs(abs(net) - 1) > 1e-6:
            faults.append(f"word {first}: a step moves {net:+.3f} codes")
        if abs(net) > 1e-6:
            faults += [f"word {first}: {fault}" for fault in sequence_faults(run, 1 if net > 0 else -1)]
        steps.append((first, int(round(before)) % 128, int(round(after)) % 128))
    return faults, steps


def boundary_steps(steps, boundary):
    """Steps between boundary - 1 and boundary, (upwards, downwards)."""
    below = (boundary - 1) % 128
    up = sum(1 for _, a, b in steps if (a, b) == (below, boundary))
    down = sum(1 for _, a, b in steps if (a, b) == (boundary, below))
    return up, down


# ----------------------------------------------------------------------------
# PRBS7 words as sent, bit 0 first
# ----------------------------------------------------------------------------
def prbs7_words(seed, count):
    if not 1 <= seed <= 127:
        raise ValueError(f"seed {seed} outside 1..127")
    state, words = seed, []
    for _ in range(count):
        word = 0
        for i in range(16):
            bit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | bit) & 0x7F
            word |= bit << i
        words.append(word)
    return words
