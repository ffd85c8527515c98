#!/usr/bin/env python3
# ============================================================================
# measure.py : lane figures from ngspice wrdata waveforms
# ============================================================================

import argparse
import sys

import numpy as np

WORD_BITS    = 8      # D word at 320 MHz
CYCLE_BITS   = 4      # one 640 MHz cycle
EYE_POINTS   = 256    # phase grid per UI, 1.5 ps at 2.56 Gb/s
ANCHOR_STEPS = 32     # anchor sweep over one UI
CODES_PER_UI = 32     # rotator step, UI/32


class MeasureError(Exception):
    pass


# ============================================================================
# Waveform and bit-list input
# ============================================================================

class Waveforms:
    def __init__(self, path, names, data):
        self.path  = path
        self.names = names
        self.data  = data
        self.times = data[:, 0]

    def column(self, name):
        # wrdata names a node v(x) or x, and a source current i(V1) or v1#branch
        wanted  = name.lower()
        aliases = {wanted, f"v({wanted})"}
        if wanted.startswith("i(") and wanted.endswith(")"):
            aliases.add(wanted[2:-1] + "#branch")
        if wanted.endswith("#branch"):
            aliases.add(f"i({wanted[:-len('#branch')]})")
        matches = [index for index, header in enumerate(self.names) if header.lower() in aliases]
        if not matches:
            raise MeasureError(f"{self.path}: no column for '{name}' (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            found = " ".join(self.names[index] for index in matches)
            raise MeasureError(f"{self.path}: '{name}' matches several columns: {found}")
        return self.data[:, matches[0]]


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, names = numbered[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path} line {header_line}: first field is '{names[0]}', not 'time' "
                           "(write with wr_singlescale and wr_vecnames set)")
    folded = [name.lower() for name in names]
    if len(set(folded)) != len(folded):
        raise MeasureError(f"{path} line {header_line}: repeated column name")
    if len(names) < 2:
        raise MeasureError(f"{path} line {header_line}: no vectors beside time")

    # rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: '{field}' in column {name} is not a number")
        raise

    # finite values, rising time
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path} line {rows[row][0]}: {rows[row][1][column]} in column {names[column]} "
                           "is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"{path} line {rows[row][0]}: time {rows[row][1][0]} falls")

    # wrdata prints time to numdgt digits, so two steps closer than that at a
    # breakpoint print equal. The later row of each such pair is kept.
    data = data[np.concatenate((steps > 0, [True]))]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct times")
    return Waveforms(path, names, data)


def read_bits(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    bits = []
    for number, line in enumerate(lines, start=1):
        for character in line.split("#", 1)[0]:
            if character in "01":
                bits.append(int(character))
            elif not character.isspace():
                raise MeasureError(f"{path} line {number}: '{character}' is not a bit")
    if not bits:
        raise MeasureError(f"{path}: no bits")
    return np.array(bits, dtype=np.int8)


# ============================================================================
# Bit recovery
# ============================================================================

def rising_edges(times, clock, threshold):
    high  = clock > threshold
    index = np.flatnonzero(~high[:-1] & high[1:])
    before, after = clock[index], clock[index + 1]
    return times[index] + (threshold - before) / (after - before) * (times[index + 1] - times[index])


def recover_words(times, clock, outputs, vdd, settle_time, period):
    """Read outputs midway between rising clock edges after settle_time.

    Returns the read instants and a words x outputs array of 0/1.
    """
    edges = rising_edges(times, clock, vdd / 2)
    edges = edges[edges >= settle_time]
    if len(edges) < 2:
        raise MeasureError(f"fewer than two rising clock edges after {settle_time * 1e9:.3f} ns")

    # A dithering D code moves an edge by tens of ps, so only a gross
    # error (a glitch, a missing edge or the wrong clock) fails here.
    spacing = np.diff(edges)
    wrong   = np.flatnonzero(np.abs(spacing - period) > period / 8)
    if len(wrong):
        first = wrong[0]
        raise MeasureError(f"clock period {spacing[first] * 1e12:.1f} ps after the edge at "
                           f"{edges[first] * 1e9:.4f} ns, expected {period * 1e12:.1f} ps")

    instants = (edges[:-1] + edges[1:]) / 2
    words    = np.array([np.interp(instants, times, output) > vdd / 2 for output in outputs])
    return instants, words.T.astype(np.int8)


# ============================================================================
# Alignment and error count
# ============================================================================

def align(received, sent, minimum_bits=127, latest_offset=None, max_error_fraction=0.25):
    """Find the offset into sent that best matches received.

    Returns (offset, bit_errors, bits_compared). latest_offset, when given,
    bounds the search to offsets that are possible in time.
    """
    received = np.asarray(received, dtype=np.int8)
    sent     = np.asarray(sent, dtype=np.int8)
    length   = len(received)
    if length < minimum_bits:
        raise MeasureError(f"{length} bits received, need at least {minimum_bits}")
    count = len(sent) - length + 1
    if count < 1:
        raise MeasureError(f"sent list has {len(sent)} bits, fewer than the {length} received")
    if latest_offset is not None:
        count = min(count, latest_offset + 1)
        if count < 1:
            raise MeasureError("no offset into the sent list is early enough for the first received word")

    windows = np.lib.stride_tricks.sliding_window_view(sent, length)[:count]
    errors  = np.count_nonzero(windows != received, axis=1)
    fewest  = int(errors.min())
    if fewest > max_error_fraction * length:
        raise MeasureError(f"no alignment: best offset has {fewest} of {length} bits wrong")

    # A periodic sent list matches once per period. Only the latest match
    # allowed by the time bound lies within one period of the true latency.
    offsets = np.flatnonzero(errors == fewest)
    if len(offsets) > 1 and latest_offset is None:
        raise MeasureError(f"ambiguous alignment: offsets {', '.join(str(o) for o in offsets[:4])} "
                           "match equally")
    return int(offsets[-1]), fewest, length


# ============================================================================
# Eye at the sampler input
# ============================================================================

def fold(times, difference, bits, start, ui, phases):
    """Lowest 1 and highest 0 of difference at each phase of the UI grid.

    UI k of bits begins at start + k*ui.
    """
    instants = start + (np.arange(len(bits))[:, None] + phases[None, :]) * ui
    values   = np.interp(instants, times, difference)
    return values[bits == 1].min(axis=0), values[bits == 0].max(axis=0)


def eye_at_anchor(times, difference, bits, start, ui):
    """Eye width in UI and its middle phase for one placement of the UI grid."""
    return eye_of_fold(lambda phases: fold(times, difference, bits, start, ui, phases))


def eye_of_fold(folding):
    """Eye width and middle phase from folding(phases) -> (lowest 1, highest 0)."""
    phases = np.linspace(0.0, 1.0, EYE_POINTS + 1)
    lowest_one, highest_zero = folding(phases)
    margin = np.minimum(lowest_one, -highest_zero)
    opened = margin > 0

    # A closed eye gets width 0 and its middle at the best phase.
    if not opened.any():
        return 0.0, float(phases[np.argmax(margin)])

    # longest open run
    padded = np.concatenate(([False], opened, [False]))
    change = np.flatnonzero(padded[1:] != padded[:-1])
    first, stop = change[0::2], change[1::2]
    longest = int(np.argmax(stop - first))
    low, high = int(first[longest]), int(stop[longest]) - 1

    # edges interpolated between grid points
    left, right = phases[low], phases[high]
    if low > 0:
        left = phases[low - 1] + margin[low - 1] / (margin[low - 1] - margin[low]) / EYE_POINTS
    if high < EYE_POINTS:
        right = phases[high] + margin[high] / (margin[high] - margin[high + 1]) / EYE_POINTS
    return float(right - left), float((left + right) / 2)


def measure_eye(times, pad, vref, bits, start, ui):
    """Eye width (UI), height (V) and centre (UI after start) at VREF.

    bits are the compared sent bits, the first beginning at the pad at start.
    """
    return measure_eye_segments([(times, pad - vref, bits, start)], ui)


def measure_eye_segments(segments, ui):
    """Eye over several runs, each (times, pad - vref, bits, start).

    The segments share one UI grid, placed at each one's own start, so the
    centre is given in UI after the start of every segment. The grid is swept
    over one UI about the starts and the widest eye is kept, so an error of up
    to half a UI in start does not cut the eye.
    """
    checked = []
    for times, difference, bits, start in segments:
        bits = np.asarray(bits, dtype=np.int8)
        if not (bits == 1).any() or not (bits == 0).any():
            raise MeasureError("compared bits hold no 1 or no 0, no eye to measure")
        if start - ui / 2 < times[0] or start + (len(bits) + 0.5) * ui > times[-1]:
            raise MeasureError(f"compared bits at the pad ({start * 1e9:.3f} to "
                               f"{(start + len(bits) * ui) * 1e9:.3f} ns) run outside the waveform")
        checked.append((times, difference, bits, start))

    def folded(shift, phases):
        lows, highs = zip(*(fold(times, difference, bits, start + shift * ui, ui, phases)
                            for times, difference, bits, start in checked))
        return np.min(lows, axis=0), np.max(highs, axis=0)

    best = None
    for shift in np.arange(ANCHOR_STEPS) / ANCHOR_STEPS - 0.5:
        width, middle = eye_of_fold(lambda phases: folded(shift, phases))
        lowest_one, highest_zero = folded(shift, np.array([middle]))
        height = 2 * min(lowest_one[0], -highest_zero[0])
        if best is None or (width, height) > best[:2]:
            best = (width, height, shift + middle)
    return best


# ============================================================================
# Energy per bit
# ============================================================================

def window_integral(times, values, start, stop):
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the waveform")
    inside  = (times > start) & (times < stop)
    instant = np.concatenate(([start], times[inside], [stop]))
    value   = np.concatenate(([np.interp(start, times, values)], values[inside],
                              [np.interp(stop, times, values)]))
    return float(np.sum((value[1:] + value[:-1]) * np.diff(instant)) / 2)


def energy_per_bit(times, supplies, start, stop, bits):
    """Energy per bit (J) delivered by supplies, a list of (voltage, current).

    An ngspice source current flows into its + terminal, so a supply that
    delivers power carries a negative current.
    """
    delivered = -sum(voltage * current for voltage, current in supplies)
    energy    = window_integral(times, delivered, start, stop)
    if energy <= 0:
        raise MeasureError(f"supplies deliver {energy * 1e12:.4g} pJ over the window; "
                           "a delivering ngspice source has negative current")
    return energy / bits


# ============================================================================
# Edge votes and L/R mismatches
# ============================================================================

def held_cycle_starts(d_instants, edge_instants, cycle_offset):
    """Index into the D bit stream of D0 of each edge word's held cycle.

    The held cycle begins cycle_offset 640 MHz cycles after the first bit of
    the last D word read at or before the edge word. -1 where there is none.
    """
    word   = np.searchsorted(d_instants, edge_instants, side="right") - 1
    starts = word * WORD_BITS + cycle_offset * CYCLE_BITS
    return np.where(word >= 0, starts, -1)


def edge_statistics(d_bits, starts, edge_words):
    """Early and late votes and L/R mismatches over the held cycles.

    edge_words columns are E0..E3, L, R. E_i lies between D_i and D_i+1,
    where D_4 is D0 of the next cycle.
    """
    d_bits = np.asarray(d_bits, dtype=np.int8)
    usable = (starts >= 0) & (starts + CYCLE_BITS < len(d_bits))
    if not usable.any():
        raise MeasureError("no edge word holds a cycle inside the recovered D bits")
    starts     = starts[usable]
    edge_words = np.asarray(edge_words, dtype=np.int8)[usable]

    # votes
    early = late = 0
    for i in range(CYCLE_BITS):
        before, after = d_bits[starts + i], d_bits[starts + i + 1]
        edge = edge_words[:, i]
        moved = before != after
        # E equal to the new bit: the data crossed before the edge clock, so the clock is late
        late  += int(np.count_nonzero(moved & (edge == after)))
        early += int(np.count_nonzero(moved & (edge == before)))
    if early + late == 0:
        raise MeasureError("no data transition in the held cycles, no edge votes")

    return {
        "edge_cycles":  len(starts),
        "early_votes":  early,
        "late_votes":   late,
        # positive: edge clock late against the data crossings
        "e_balance":    (late - early) / (late + early),
        "l_mismatches": int(np.count_nonzero(edge_words[:, 4] != d_bits[starts])),
        "r_mismatches": int(np.count_nonzero(edge_words[:, 5] != d_bits[starts])),
    }


# ============================================================================
# Data clock offset from the edge votes
# ============================================================================

def zero_crossings(times, values, start, stop):
    """Instants in [start, stop) where values crosses zero, linear between samples."""
    above    = values > 0
    index    = np.flatnonzero(above[:-1] != above[1:])
    before, after = values[index], values[index + 1]
    instants = times[index] - before / (after - before) * (times[index + 1] - times[index])
    return instants[(instants >= start) & (instants < stop)]


def d0_offset(crossings, start, centre, ui, late_fraction):
    """Data clock offset in codes from the centre that the edge votes call for.

    crossings are the zero crossings of pad - VREF, centre the eye centre in
    UI after start as measure_eye gives it. A late vote means the data
    crossed before E, so E decides at the late_fraction quantile of the
    crossings, and balanced votes would put it at the median crossing. D sits
    half a UI from E, so D moves with it. Returns (offset, bounded); bounded
    is 1 at late_fraction 0 or 1, where E lies beyond every crossing and the
    offset is the end of the distribution, a lower bound on its size.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise MeasureError("no crossings of pad - VREF over the compared bits")
    if not np.all(np.isfinite(crossings)) or not np.isfinite(start) or not np.isfinite(centre):
        raise MeasureError("crossing instants or eye centre not finite")
    if not ui > 0:
        raise MeasureError(f"UI {ui} is not positive")
    if not 0.0 <= late_fraction <= 1.0:
        raise MeasureError(f"late vote fraction {late_fraction} is outside 0 to 1")

    # fold about the bit boundary, wrap at the eye centre
    phase   = np.mod((crossings - start) / ui - centre, 1.0) - 0.5
    instant = np.quantile(phase, late_fraction)
    median  = np.quantile(phase, 0.5)
    bounded = int(late_fraction in (0.0, 1.0))
    return float((instant - median) * CODES_PER_UI), bounded


# ============================================================================
# Command line
# ============================================================================

def node_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty name in '{text}'")
    return names


def finite(text):
    value = float(text)
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = finite(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Lane figures from a wrdata file.")
    parser.add_argument("waveforms", nargs="+", help="wrdata file of each segment (wr_singlescale, wr_vecnames)")
    parser.add_argument("--sent", required=True, nargs="+",
                        help="sent bits of each segment, 0 and 1, whitespace and # comments")
    parser.add_argument("--ui", required=True, type=positive, help="unit interval, s")
    parser.add_argument("--vdd", required=True, type=positive, help="logic supply, V; a 1 is above vdd/2")
    parser.add_argument("--settle-ui", required=True, type=finite, help="words read after this many UI")
    parser.add_argument("--pad-bit-time", required=True, type=finite, nargs="+",
                        help="time at which sent bit 0 of each segment begins at the sampler input, s")
    parser.add_argument("--pad-node", default="rxpad")
    parser.add_argument("--vref-node", default="vref")
    parser.add_argument("--ck320-node", default="ck320")
    parser.add_argument("--d-nodes", type=node_list, default=[f"q{i}" for i in range(8)],
                        help="comma list, oldest bit first")
    parser.add_argument("--min-bits", type=int, default=127, help="fewest received bits accepted")
    parser.add_argument("--supply", nargs=2, action="append", default=[], metavar=("VOLTAGE", "CURRENT"),
                        help="supply voltage and source current vectors, repeatable")
    parser.add_argument("--edge-cycle-offset", type=int,
                        help="held cycle in 640 MHz cycles after the last D word read")
    parser.add_argument("--ck160-node", default="ck160")
    parser.add_argument("--e-nodes", type=node_list, default=[f"qe{i}" for i in range(4)])
    parser.add_argument("--l-node", default="ql")
    parser.add_argument("--r-node", default="qr")
    arguments = parser.parse_args(argv)
    if len(arguments.d_nodes) != WORD_BITS:
        parser.error(f"--d-nodes needs {WORD_BITS} names")
    if len(arguments.e_nodes) != CYCLE_BITS:
        parser.error(f"--e-nodes needs {CYCLE_BITS} names")
    if not len(arguments.waveforms) == len(arguments.sent) == len(arguments.pad_bit_time):
        parser.error("each segment needs its waveforms, --sent file and --pad-bit-time")
    if arguments.settle_ui < 0:
        parser.error("--settle-ui is negative")
    if arguments.min_bits < 1:
        parser.error("--min-bits must be 1 or more")
    return arguments


def measure_segment(arguments, waves_path, sent_path, pad_bit_time):
    """Bits, eye inputs, energy and edge counts of one segment."""
    waves  = read_wrdata(waves_path)
    sent   = read_bits(sent_path)
    ui     = arguments.ui
    times  = waves.times
    settle = arguments.settle_ui * ui
    result = {}

    # D bits
    d_instants, d_words = recover_words(times, waves.column(arguments.ck320_node),
                                        [waves.column(name) for name in arguments.d_nodes],
                                        arguments.vdd, settle, WORD_BITS * ui)
    received = d_words.reshape(-1)

    # The first received bit must have left the pad before its word is read.
    latest = int(np.floor((d_instants[0] - pad_bit_time) / ui)) - 1
    offset, errors, compared = align(received, sent, arguments.min_bits, latest)
    start = pad_bit_time + offset * ui
    result.update(offset=offset, errors=errors, compared=compared, start=start, times=times,
                  difference=waves.column(arguments.pad_node) - waves.column(arguments.vref_node),
                  bits=sent[offset:offset + compared])

    # energy
    if arguments.supply:
        supplies = [(waves.column(voltage), waves.column(current)) for voltage, current in arguments.supply]
        result["energy"] = energy_per_bit(times, supplies, start, start + compared * ui, compared) * compared

    # edges, L and R
    if arguments.edge_cycle_offset is not None:
        nodes = arguments.e_nodes + [arguments.l_node, arguments.r_node]
        edge_instants, edge_words = recover_words(times, waves.column(arguments.ck160_node),
                                                  [waves.column(name) for name in nodes],
                                                  arguments.vdd, settle, 2 * WORD_BITS * ui)
        starts = held_cycle_starts(d_instants, edge_instants, arguments.edge_cycle_offset)
        result["edges"] = edge_statistics(received, starts, edge_words)
    return result


def measure(arguments):
    ui = arguments.ui
    segments = [measure_segment(arguments, *segment)
                for segment in zip(arguments.waveforms, arguments.sent, arguments.pad_bit_time)]
    first = segments[0]
    figures = {}

    # bits
    figures["bits_compared"] = sum(segment["compared"] for segment in segments)
    figures["bit_errors"]    = sum(segment["errors"] for segment in segments)
    figures["bit_offset"]    = first["offset"]
    for number, segment in enumerate(segments[1:], start=2):
        figures[f"bit_offset_{number}"] = segment["offset"]

    # eye over every segment
    width, height, centre = measure_eye_segments(
        [(segment["times"], segment["difference"], segment["bits"], segment["start"]) for segment in segments], ui)
    figures["eye_width_ui"]  = width
    figures["eye_height_mv"] = height * 1e3
    figures["eye_centre_ui"] = centre

    # energy
    if arguments.supply:
        figures["energy_pj_per_bit"] = (sum(segment["energy"] for segment in segments)
                                        / figures["bits_compared"] * 1e12)

    # edges, L and R
    if arguments.edge_cycle_offset is not None:
        statistics = {name: sum(segment["edges"][name] for segment in segments)
                      for name in ("edge_cycles", "early_votes", "late_votes", "l_mismatches", "r_mismatches")}
        late, early = statistics["late_votes"], statistics["early_votes"]

        # crossings between the eye centres of the first and last compared bits,
        # each segment's moved into the first one's frame
        crossings = []
        for segment in segments:
            start = segment["start"]
            found = zero_crossings(segment["times"], segment["difference"], start + centre * ui,
                                   start + (centre + segment["compared"] - 1) * ui)
            crossings.append(found - start + first["start"])
        d0_codes, bounded = d0_offset(np.concatenate(crossings), first["start"], centre, ui,
                                      late / (late + early))
        figures["edge_cycles"]       = statistics["edge_cycles"]
        figures["early_votes"]       = early
        figures["late_votes"]        = late
        figures["e_balance"]         = (late - early) / (late + early)
        figures["d0_offset_codes"]   = d0_codes
        figures["d0_offset_bounded"] = bounded
        figures["l_mismatches"]      = statistics["l_mismatches"]
        figures["r_mismatches"]      = statistics["r_mismatches"]
    return figures


def report(program, measured, arguments):
    """Print the figures that measured(arguments) gives as name = value; 1 on
    a failed measure or a value that is not finite."""
    try:
        figures = measured(arguments)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{program}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


def main(argv=None):
    return report("measure.py", measure, parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
