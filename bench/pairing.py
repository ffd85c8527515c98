#!/usr/bin/env python3
# ============================================================================
# pairing.py : retimer outputs at the logic's read edges
# ============================================================================

import argparse
import sys

import numpy as np

from measure import MeasureError, node_list, read_wrdata, report, rising_edges

HALF_BITS   = 8       # d_half at 320 MHz
CYCLE_BITS  = 4       # one 640 MHz cycle
SEARCH_BITS = 12      # offsets tried either side of the intended bit
LEAST_READS = 6       # fewest reads that decide a pairing

# bits about the compared bit between which each output's sample lies
SPANS = {"e": (0, 1), "l": (-1, 0), "r": (0, 1)}

# rx_bit's reads: the edge of clk160 that samples each input, and the D bit
# compared with it, counted from d_half[0] at that edge. E_i lies between
# that bit plus i and the next; L and R are compared with the bit itself.
RX_BIT_READS = {"e": ("rise", 0), "side": ("rise", 0)}


# ============================================================================
# Edges and levels
# ============================================================================

def falling_edges(times, clock, threshold):
    return rising_edges(times, -clock, -threshold)


def crossings(times, signal, threshold):
    """Every crossing of threshold, either way, in time order."""
    return np.sort(np.concatenate((rising_edges(times, signal, threshold),
                                   falling_edges(times, signal, threshold))))


def levels(times, signal, instants, threshold):
    return (np.interp(instants, times, signal) > threshold).astype(np.int8)


def nearest(instants, wanted, tolerance):
    """Index into instants of the one nearest each wanted instant."""
    index = np.clip(np.searchsorted(instants, wanted), 1, len(instants) - 1)
    index -= np.abs(instants[index - 1] - wanted) < np.abs(instants[index] - wanted)
    far = np.abs(instants[index] - wanted) > tolerance
    if np.any(far):
        first = wanted[np.flatnonzero(far)[0]]
        raise MeasureError(f"the word clock's edge at {first * 1e9:.4f} ns lies on no ck320 rising edge")
    return index


# ============================================================================
# Pairing
# ============================================================================

def scores(runs, offset):
    """Reads that decide a pairing at offset, and the reads among them that
    contradict it.

    runs holds (d_bits, references, samples, spans) of each segment, where
    references[n] is the index into d_bits of the bit that the logic compares
    sample n with, and spans[n] the two bits about it between which that
    sample lies (0 and 1 for E and R, -1 and 0 for L). Where those two bits
    are equal, the sample must equal them."""
    deciding = misses = 0
    for d_bits, references, samples, spans in runs:
        bit = references + offset
        first, last = bit + spans[:, 0], bit + spans[:, 1]
        inside = (first >= 0) & (last < len(d_bits))
        decides = d_bits[first[inside]] == d_bits[last[inside]]
        deciding += int(np.count_nonzero(decides))
        misses += int(np.count_nonzero(decides & (samples[inside] != d_bits[bit[inside]])))
    return deciding, misses


def pairing(runs):
    """Offset in bits from the intended D bits to the nearest bits that the
    samples can belong to: no read contradicts it and enough reads decide
    it. Returns (offset, reads that decide it)."""
    checked = []
    for d_bits, references, samples, spans in runs:
        references, samples = np.asarray(references), np.asarray(samples, dtype=np.int8)
        spans = np.asarray(spans).reshape(-1, 2)
        if not len(references) == len(samples) == len(spans):
            raise MeasureError("references, samples and spans differ in length")
        checked.append((np.asarray(d_bits, dtype=np.int8), references, samples, spans))

    found = {}
    for offset in range(-SEARCH_BITS, SEARCH_BITS + 1):
        deciding, misses = scores(checked, offset)
        if misses == 0 and deciding >= LEAST_READS:
            found[offset] = deciding
    if not found:
        raise MeasureError(f"no offset within {SEARCH_BITS} bits pairs the samples with the D bits "
                           f"in {LEAST_READS} or more deciding reads")
    nearest = min(abs(offset) for offset in found)
    tied = sorted((offset for offset in found if abs(offset) == nearest), key=lambda o: -found[o])
    if len(tied) > 1 and found[tied[0]] == found[tied[1]]:
        raise MeasureError(f"the samples pair equally at offsets {tied[0]} and {tied[1]}")
    return tied[0], found[tied[0]]


def windows(changes, instants):
    """Time from the last change before each instant, and to the next after it.

    NaN where the signal does not change on that side."""
    after  = np.searchsorted(changes, instants, side="right")
    setup  = np.full(len(instants), np.nan)
    hold   = np.full(len(instants), np.nan)
    before = after > 0
    setup[before] = instants[before] - changes[after[before] - 1]
    later  = after < len(changes)
    hold[later] = changes[after[later]] - instants[later]
    return setup, hold


# ============================================================================
# One segment
# ============================================================================

def read_segment(path, arguments):
    """D bits, the logic's samples with their reference bits, and windows."""
    waves     = read_wrdata(path)
    times     = waves.times
    threshold = arguments.vdd / 2
    settle    = arguments.settle_ui * arguments.ui
    ck320     = waves.column(arguments.ck320_node)
    ck160     = waves.column(arguments.ck160_node)

    # d_half at every ck320 rising edge
    d_edges = rising_edges(times, ck320, threshold)
    if len(d_edges) < 4:
        raise MeasureError(f"{path}: fewer than four ck320 rising edges")
    d_nodes = [waves.column(name) for name in arguments.d_nodes]
    d_bits  = np.stack([levels(times, node, d_edges, threshold) for node in d_nodes], axis=1).reshape(-1)

    word_edges = {"rise": rising_edges(times, ck160, threshold), "fall": falling_edges(times, ck160, threshold)}
    tolerance  = arguments.ui
    reads = {}
    setups, holds = [], []
    late = d_edges >= settle
    for node in d_nodes:
        setup, hold = windows(crossings(times, node, threshold), d_edges[late])
        setups.append(setup)
        holds.append(hold)

    outputs = [("e", f"e{i}", name, i) for i, name in enumerate(arguments.e_nodes)]
    outputs += [("side", "l", arguments.l_node, 0), ("side", "r", arguments.r_node, 0)]
    for group, label, node_name, place in outputs:
        edge, first_bit = arguments.reads[group]
        instants = word_edges[edge]
        instants = instants[(instants >= settle) & (instants >= d_edges[0]) & (instants <= d_edges[-1])]
        if len(instants) < 2:
            raise MeasureError(f"{path}: fewer than two {edge} edges of the word clock after settling")
        node = waves.column(node_name)
        half = nearest(d_edges, instants, tolerance)
        span = np.tile(SPANS[label[0]], (len(instants), 1))
        reads[label] = (group, half * HALF_BITS + first_bit + place, levels(times, node, instants, threshold), span)
        setup, hold = windows(crossings(times, node, threshold), instants)
        setups.append(setup)
        holds.append(hold)
    return d_bits, reads, np.concatenate(setups), np.concatenate(holds)


# ============================================================================
# Command line
# ============================================================================

def read_point(text):
    edge, _, bit = text.partition(":")
    if edge not in ("rise", "fall"):
        raise argparse.ArgumentTypeError(f"'{text}': the edge is rise or fall")
    try:
        return edge, int(bit)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}': the bit is a whole number")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="pairing.py",
                                     description="Retimer outputs against the D bits at the logic's read edges.")
    parser.add_argument("waveforms", nargs="+", help="wrdata file of each segment (wr_singlescale, wr_vecnames)")
    parser.add_argument("--ui", required=True, type=float, help="unit interval, s")
    parser.add_argument("--vdd", required=True, type=float, help="logic supply, V; a 1 is above vdd/2")
    parser.add_argument("--settle-ui", required=True, type=float, help="reads from this many UI on")
    parser.add_argument("--ck320-node", default="ck320")
    parser.add_argument("--ck160-node", default="ck160")
    parser.add_argument("--d-nodes", type=node_list, default=[f"q{i}" for i in range(HALF_BITS)],
                        help="comma list, d_half[0] first")
    parser.add_argument("--e-nodes", type=node_list, default=[f"qe{i}" for i in range(CYCLE_BITS)])
    parser.add_argument("--l-node", default="ql")
    parser.add_argument("--r-node", default="qr")
    parser.add_argument("--e-read", type=read_point, default=RX_BIT_READS["e"],
                        help="edge of ck160 that reads e, and the bit of d_half there that E0 follows")
    parser.add_argument("--side-read", type=read_point, default=RX_BIT_READS["side"],
                        help="edge of ck160 that reads l and r, and the bit of d_half there they are compared with")
    arguments = parser.parse_args(argv)
    if not arguments.ui > 0 or not arguments.vdd > 0:
        parser.error("--ui and --vdd must be positive")
    if arguments.settle_ui < 0:
        parser.error("--settle-ui is negative")
    if len(arguments.d_nodes) != HALF_BITS:
        parser.error(f"--d-nodes needs {HALF_BITS} names")
    if len(arguments.e_nodes) != CYCLE_BITS:
        parser.error(f"--e-nodes needs {CYCLE_BITS} names")
    arguments.reads = {"e": arguments.e_read, "side": arguments.side_read}
    return arguments


def measure(arguments):
    segments = [read_segment(path, arguments) for path in arguments.waveforms]
    figures = {}

    # Each output's misses at the intended bits, and the offset of each
    # retimer stage's outputs together: the four E and the two sides are
    # read on one edge each, so they share their offset.
    labels = ("e0", "e1", "e2", "e3", "l", "r")
    runs = {label: [(d_bits, *reads[label][1:]) for d_bits, reads, _, _ in segments] for label in labels}
    missed = 0
    for label in labels:
        deciding, misses = scores(runs[label], 0)
        figures[f"pairing_{label}_misses"] = misses
        figures[f"pairing_{label}_reads"] = deciding
        missed += misses
    worst = 0
    for group, members in (("e", labels[:4]), ("side", labels[4:])):
        pooled = [run for label in members for run in runs[label]]
        offset, deciding = pairing(pooled)
        figures[f"pairing_{group}_bits"] = offset
        figures[f"pairing_{group}_reads"] = deciding
        worst = max(worst, abs(offset))
    figures["pairing_worst_bits"] = worst
    figures["pairing_misses"] = missed

    # windows about the read edges
    setups = np.concatenate([segment[2] for segment in segments])
    holds  = np.concatenate([segment[3] for segment in segments])
    if not np.any(np.isfinite(setups)) or not np.any(np.isfinite(holds)):
        raise MeasureError("no input changed about the read edges")
    figures["boundary_setup_ps"] = float(np.nanmin(setups) * 1e12)
    figures["boundary_hold_ps"]  = float(np.nanmin(holds) * 1e12)
    return figures


def main(argv=None):
    return report("pairing.py", measure, parse_arguments(argv))

if __name__ == "__main__":
    sys.exit(main())
