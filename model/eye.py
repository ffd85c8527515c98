# ============================================================================
# eye.py : eye opening at the sampler input
# ============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass
class Opening:
    width_ui: float      # part of the UI where every 1 is above and every 0 below
    middle:   float      # middle of that part, in samples from the fold's start
    height:   float      # twice the smaller margin at the middle, V
    lowest_one:   float  # at the middle
    highest_zero: float


def opening(lowest_one, highest_zero, samples_per_ui, reference=0.0):
    """Eye of a fold: the longest open run, its edges interpolated.

    A run reaching the fold's end counts half a sample beyond its last
    point, and no eye is wider than 1 UI.
    """
    lowest_one   = np.asarray(lowest_one, dtype=float)
    highest_zero = np.asarray(highest_zero, dtype=float)
    points = len(lowest_one)
    margin = np.minimum(lowest_one - reference, reference - highest_zero)
    opened = margin > 0

    # A closed eye has width 0, and its height, negative, at its best phase.
    if not opened.any():
        best = int(np.argmax(margin))
        return Opening(0.0, float(best), 2 * float(margin[best]), float(lowest_one[best]),
                       float(highest_zero[best]))

    # longest open run
    padded = np.concatenate(([False], opened, [False]))
    change = np.flatnonzero(padded[1:] != padded[:-1])
    first, stop = change[0::2], change[1::2]
    longest = int(np.argmax(stop - first))
    low, high = int(first[longest]), int(stop[longest]) - 1

    # edges
    left = low - 0.5
    if low > 0:
        left = low - 1 + margin[low - 1] / (margin[low - 1] - margin[low])
    right = high + 0.5
    if high < points - 1:
        right = high + margin[high] / (margin[high] - margin[high + 1])

    # height at the middle
    middle = (left + right) / 2
    grid = np.arange(points)
    one  = float(np.interp(middle, grid, lowest_one))
    zero = float(np.interp(middle, grid, highest_zero))
    width = min((right - left) / samples_per_ui, 1.0)
    return Opening(width, middle, 2 * min(one - reference, reference - zero), one, zero)


# ----------------------------------------------------------------------------
# Eye on a bit pattern
# ----------------------------------------------------------------------------
def fold(signal, bits, start, samples_per_ui, margin=0):
    """Lowest 1 and highest 0 at each sample of a fold a UI and two margins long.

    Bit k is read over signal[start + k*samples_per_ui - margin :
    start + (k+1)*samples_per_ui + margin], so an eye as wide as the UI
    still ends on crossings inside the fold.
    """
    bits = np.asarray(bits)
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("the bits hold no 1 or no 0, no eye to fold")
    if start - margin < 0 or start + len(bits) * samples_per_ui + margin > len(signal):
        raise ValueError("the fold runs outside the signal")
    index = (start - margin + np.arange(len(bits))[:, None] * samples_per_ui
             + np.arange(samples_per_ui + 2 * margin))
    values = np.asarray(signal)[index]
    return values[bits == 1].min(axis=0), values[bits == 0].max(axis=0)


@dataclass
class Eye:
    width_ui:  float
    height:    float     # V
    centre:    float     # middle of the opening, samples after the bit boundary


def pattern_eye(signal, bits, first_boundary, samples_per_ui, anchor, reference=0.0, passes=8):
    """Eye of bits whose boundaries lie at first_boundary + k*samples_per_ui.

    The fold is centred on anchor samples after each boundary, then again on
    the middle it finds, so an opening near the fold's end is not cut. A fold
    still moving after the last pass has no centre to give.
    """
    half = samples_per_ui // 2
    margin = samples_per_ui // 8
    start = first_boundary + int(round(anchor)) - half
    for _ in range(passes):
        lowest_one, highest_zero = fold(signal, bits, start, samples_per_ui, margin)
        found = opening(lowest_one, highest_zero, samples_per_ui, reference)
        shift = int(round(found.middle)) - margin - half
        if shift == 0:
            return Eye(found.width_ui, found.height, start - margin - first_boundary + found.middle)
        start += shift
    raise ValueError(f"the eye's fold still moved {shift} samples after {passes} passes")


# ----------------------------------------------------------------------------
# Peak-distortion eye from one pulse
# ----------------------------------------------------------------------------
def cursors(pulse, position, samples_per_ui):
    """Samples of pulse at position + k*samples_per_ui, k = 0 first, for every k in range."""
    main = pulse[position]
    others = [pulse[index] for index in range(position % samples_per_ui, len(pulse), samples_per_ui)
              if index != position]
    return main, np.array(others)


def peak_distortion(pulse, before, samples_per_ui, anchor, low, neighbours=(), bounce_down=0.0,
                    bounce_up=0.0, reference=0.0):
    """Worst 1 and worst 0 at each phase, and the opening they leave.

    pulse is the isolated 1 above the low level, its window starting before
    samples ahead of its bit's boundary. Every other bit of the victim and
    every bit of each neighbour pulse takes the sign that hurts, and the
    supply bounce its worst excursion.
    """
    pulse = np.asarray(pulse, dtype=float)
    margin = samples_per_ui // 8
    first = before + int(round(anchor)) - samples_per_ui // 2 - margin
    points = samples_per_ui + 2 * margin
    worst_one = np.empty(points)
    worst_zero = np.empty(points)
    for j in range(points):
        position = first + j
        if not 0 <= position < len(pulse):
            raise ValueError("the fold runs outside the pulse window")
        main, isi = cursors(pulse, position, samples_per_ui)
        one  = low + main + np.minimum(isi, 0).sum() - bounce_down
        zero = low + np.maximum(isi, 0).sum() + bounce_up
        for neighbour in neighbours:
            taps = np.asarray(neighbour, dtype=float)[position % samples_per_ui::samples_per_ui]
            one  += np.minimum(taps, 0).sum()
            zero += np.maximum(taps, 0).sum()
        worst_one[j], worst_zero[j] = one, zero
    found = opening(worst_one, worst_zero, samples_per_ui, reference)
    return Eye(found.width_ui, found.height, first - before + found.middle)
