#!/usr/bin/env python3
# ============================================================================
# clock_edges.py : sampler clock edges, skews and rotator figures
# ============================================================================

import argparse
import math
import sys

PERIOD_PS = 1562.5
UI_PS     = PERIOD_PS / 4
CODES     = 128
CODE_PS   = PERIOD_PS / CODES
CLOCKS    = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "l", "r")
RAW_HEAD  = ("pass", "index", "code_d", "code_l", "code_r", "hold", "clock", "rise_ps", "fall_ps")
HELD      = 8
WINDOW    = 16


class EdgeError(Exception):
    pass


def wrap(value, period=PERIOD_PS):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise EdgeError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise EdgeError(f"{where}: '{text}' is not finite")
    return value


def table_lines(path):
    try:
        with open(path) as handle:
            lines = [(number_, line.split()) for number_, line in enumerate(handle, 1)]
    except OSError as error:
        raise EdgeError(f"{path}: {error.strerror}")
    lines = [(number_, fields) for number_, fields in lines if fields and not fields[0].startswith("#")]
    if not lines:
        raise EdgeError(f"{path} is empty")
    return lines


# ============================================================================
# Raw edges of the sweep passes
# ============================================================================

def read_raw(path):
    """Rows of a sweep's raw edge file, as dicts, checked field by field."""
    lines = table_lines(path)
    if tuple(lines[0][1]) != RAW_HEAD:
        raise EdgeError(f"{path}: header must be '{' '.join(RAW_HEAD)}'")
    rows = []
    for line, fields in lines[1:]:
        where = f"{path} line {line}"
        if len(fields) != len(RAW_HEAD):
            raise EdgeError(f"{where}: {len(fields)} fields, not {len(RAW_HEAD)}")
        row = dict(zip(RAW_HEAD, fields))
        for name in ("pass", "index", "code_d", "code_l", "code_r", "hold"):
            if not row[name].isdigit():
                raise EdgeError(f"{where}: {name} '{row[name]}' is not a whole number")
            row[name] = int(row[name])
        for name in ("code_d", "code_l", "code_r"):
            if row[name] >= CODES:
                raise EdgeError(f"{where}: {name} {row[name]} is not a code")
        if row["clock"] not in CLOCKS:
            raise EdgeError(f"{where}: unknown clock '{row['clock']}'")
        row["rise_ps"] = number(row["rise_ps"], where)
        row["fall_ps"] = number(row["fall_ps"], where)
        rows.append(row)
    if not rows:
        raise EdgeError(f"{path} holds no edges")
    return rows


def column_code(row):
    """The code that indexes a clock: L's, R's or the DTL code."""
    return row["code_l"] if row["clock"] == "l" else row["code_r"] if row["clock"] == "r" else row["code_d"]


def pass_sequences(rows):
    """pass -> clock -> list of (code, rise, fall) in index order."""
    sequences = {}
    for row in rows:
        sequences.setdefault(row["pass"], {}).setdefault(row["clock"], []).append(row)
    for number_, clocks in sequences.items():
        if set(clocks) != set(CLOCKS):
            raise EdgeError(f"pass {number_} lacks clocks {sorted(set(CLOCKS) - set(clocks))}")
        for clock, entries in clocks.items():
            entries.sort(key=lambda row: row["index"])
            if [row["index"] for row in entries] != list(range(len(entries))):
                raise EdgeError(f"pass {number_}, clock {clock}: indices are not 0, 1, 2, ...")
            if len(entries) < 2:
                raise EdgeError(f"pass {number_}, clock {clock}: a pass needs two codes or more")
            if entries[0]["hold"] < HELD:
                raise EdgeError(f"pass {number_}, clock {clock}: the first code is held "
                                f"{entries[0]['hold']} periods, fewer than {HELD}")
            clocks[clock] = [(column_code(row), row["rise_ps"], row["fall_ps"], row["hold"] >= HELD)
                             for row in entries]
    return sequences


# ============================================================================
# Sweep edges with the slow recovery taken out
# ============================================================================
# A code step shifts the converters' self-bias for a few nanoseconds. Most
# codes are held for the same time and each clock is read at the same delay
# after its change, so such an edge carries gain x step of its own step, with
# one gain a clock. Codes held for HELD periods or more are read as settled.
# The gains come from the pass boundaries, where a code is read held (first
# code of a pass) and at the end of another pass.

def corrected(entries, gain):
    """Settled-value estimates of one pass: m_i = s_i + gain * (s_i - s_i-1)
    for swept codes, m_i = s_i for held ones."""
    values = [entries[0][1]]
    for code, rise, _, held in entries[1:]:
        measured = values[-1] + wrap(rise - values[-1])
        values.append(measured if held else (measured + gain * values[-1]) / (1 + gain))
    return values


def sweep_edges(rows, iterations=10):
    """clock -> list of 128 rising edges (ps modulo the period), and details."""
    sequences = pass_sequences(rows)
    truth = {}
    for clocks in sequences.values():
        code, rise, _, _ = clocks[CLOCKS[0]][0]
        for clock, entries in clocks.items():
            truth[(clock, entries[0][0])] = entries[0][1]

    # gain of each clock, refined on the corrected step into each boundary
    gains = {}
    for clock in CLOCKS:
        ends = [clocks[clock] for clocks in sequences.values()
                if (clock, clocks[clock][-1][0]) in truth and not clocks[clock][-1][3]]
        if not ends:
            raise EdgeError(f"clock {clock}: no pass ends swept on a held code, so the sweep can't be calibrated")
        estimates = [0.0] * len(ends)
        for _ in range(iterations):
            gain = sum(estimates) / len(estimates)
            for number_, entries in enumerate(ends):
                values = corrected(entries, gain)
                held = truth[(clock, entries[-1][0])]
                step = wrap(held - values[-2])
                if abs(step) < CODE_PS / 4:
                    raise EdgeError(f"clock {clock}: step into code {entries[-1][0]} is {step:.2f} ps, "
                                    "too small to calibrate")
                estimates[number_] = wrap(entries[-1][1] - held) / step
        gains[clock] = estimates

    found = {clock: [[] for _ in range(CODES)] for clock in CLOCKS}
    correction = {clock: [0.0] * CODES for clock in CLOCKS}
    for clocks in sequences.values():
        for clock, entries in clocks.items():
            gain = sum(gains[clock]) / len(gains[clock])
            for (code, rise, fall, held), value in zip(entries, corrected(entries, gain)):
                found[clock][code].append((held, value, rise, fall))
    edges = {clock: [None] * CODES for clock in CLOCKS}
    duty = {clock: [None] * CODES for clock in CLOCKS}
    for clock in CLOCKS:
        for code, readings in enumerate(found[clock]):
            if not readings:
                raise EdgeError(f"clock {clock}: code {code} is not in the sweep")
            held = [reading for reading in readings if reading[0]]
            if len(readings) - len(held) > 1 and not held:
                raise EdgeError(f"clock {clock}: code {code} is swept twice and never held")
            _, value, rise, fall = held[0] if held else readings[0]
            correction[clock][code] = wrap(rise - value)
            edges[clock][code] = value % PERIOD_PS
            duty[clock][code] = ((fall - rise) % PERIOD_PS) / PERIOD_PS * 100
    details = {"gains": gains, "correction": correction, "duty": duty}
    return edges, details


# ============================================================================
# Edge table, one row a code
# ============================================================================

def write_edges(path, edges):
    with open(path, "w") as handle:
        handle.write("code " + " ".join(CLOCKS) + "\n")
        for code in range(CODES):
            handle.write(f"{code}" + "".join(f" {edges[clock][code]:.3f}" for clock in CLOCKS) + "\n")


def read_edges(path):
    lines = table_lines(path)
    if tuple(lines[0][1]) != ("code",) + CLOCKS:
        raise EdgeError(f"{path}: header must be 'code {' '.join(CLOCKS)}'")
    if len(lines) != CODES + 1:
        raise EdgeError(f"{path}: {len(lines) - 1} rows, not {CODES}")
    edges = {clock: [] for clock in CLOCKS}
    for expected, (line, fields) in enumerate(lines[1:]):
        where = f"{path} line {line}"
        if len(fields) != len(CLOCKS) + 1:
            raise EdgeError(f"{where}: {len(fields)} fields, not {len(CLOCKS) + 1}")
        if fields[0] != str(expected):
            raise EdgeError(f"{where}: code '{fields[0]}' where {expected} belongs")
        for clock, field in zip(CLOCKS, fields[1:]):
            value = number(field, where)
            if not 0 <= value < PERIOD_PS:
                raise EdgeError(f"{where}: {clock} = {value} is outside one period")
            edges[clock].append(value)
    return edges


# ============================================================================
# Figures of the tree
# ============================================================================

def signed_extreme(values):
    return max(values, key=abs)


def tree_figures(edges, details=None):
    figures = {}
    d = [edges[f"d{k}"] for k in range(4)]
    e = [edges[f"e{k}"] for k in range(4)]
    codes = range(CODES)

    # L, R and D0 at equal codes
    figures["skew_l_to_d_ps"] = max(abs(wrap(edges["l"][c] - d[0][c])) for c in codes)
    figures["skew_r_to_l_ps"] = max(abs(wrap(edges["r"][c] - edges["l"][c])) for c in codes)
    figures["skew_r_to_d_ps"] = max(abs(wrap(edges["r"][c] - d[0][c])) for c in codes)

    # D1..D3 from their ideal place after D0
    for k in (1, 2, 3):
        offsets = [wrap(d[k][c] - d[0][c] - k * UI_PS) for c in codes]
        figures[f"d{k}_offset_ps"] = signed_extreme(offsets)
        figures[f"d{k}_offset_mean_ps"] = sum(offsets) / CODES

    # E from the midpoint of the D clocks on either side
    for k in range(4):
        offsets = []
        for c in codes:
            early, late = d[k][c], d[(k + 1) % 4][c]
            middle = early + wrap(late - early) / 2
            offsets.append(wrap(e[k][c] - middle))
        figures[f"e{k}_offset_ps"] = signed_extreme(offsets)
        figures[f"e{k}_offset_mean_ps"] = sum(offsets) / CODES

    # code steps of every clock
    steps = [wrap(edges[clock][(c + 1) % CODES] - edges[clock][c]) for clock in CLOCKS for c in codes]
    figures["clock_step_min_ps"] = min(steps)
    figures["clock_step_max_ps"] = max(steps)

    if details is not None:
        duty = [value - 50 for clock in CLOCKS for value in details["duty"][clock]]
        figures["duty_error_pct"] = signed_extreme(duty)
        figures["sweep_correction_max_ps"] = max(abs(value) for clock in CLOCKS
                                                 for value in details["correction"][clock])
        figures["sweep_gain_max"] = max(abs(g) for values in details["gains"].values() for g in values)
        figures["sweep_gain_spread"] = max(max(values) - min(values) for values in details["gains"].values())
    return figures


# ============================================================================
# Rotator over its worst 16-code window
# ============================================================================

def unwrapped(column):
    """A column of 128 edges made continuous, 129 points ending a period on."""
    if len(column) != CODES:
        raise EdgeError(f"a rotator column needs {CODES} codes, not {len(column)}")
    points = [column[0]]
    for code in range(1, CODES + 1):
        points.append(points[-1] + wrap(column[code % CODES] - column[code - 1]))
    turn = points[-1] - points[0]
    if abs(turn - PERIOD_PS) > 1e-6:
        raise EdgeError(f"the column turns {turn:.3f} ps over {CODES} codes, not one period")
    return points


def window_figures(column, width=WINDOW):
    """Reversals, mean step and end-point INL of every window; each figure's worst."""
    points = unwrapped(column)
    extended = points + [value + PERIOD_PS for value in points[1:]]
    reversals, means, inls = [], [], []
    for start in range(CODES):
        window = extended[start:start + width + 1]
        steps = [b - a for a, b in zip(window, window[1:])]
        reversals.append(sum(1 for step in steps if step < 0))
        slope = (window[-1] - window[0]) / width
        means.append(slope)
        inls.append(max(abs(value - (window[0] + slope * i)) for i, value in enumerate(window)))
    nominal = PERIOD_PS / CODES
    worst_mean = max(range(CODES), key=lambda start: abs(means[start] - nominal))
    worst_inl = max(range(CODES), key=lambda start: inls[start])
    return {
        "reversals":        max(reversals),
        "mean_step_ps":     means[worst_mean],
        "mean_step_min_ps": min(means),
        "mean_step_max_ps": max(means),
        "inl_ps":           inls[worst_inl],
        "inl_window_start": worst_inl,
        "step_min_ps":      min(b - a for a, b in zip(points, points[1:])),
        "step_max_ps":      max(b - a for a, b in zip(points, points[1:])),
    }


# ============================================================================
# Rotator stepped across a quadrant boundary at word rate
# ============================================================================
# Edges of one clock, one a period, in order, each with the direction the
# codes travel in at that edge (-1 down, +1 up). A reversal is a move between
# consecutive edges against that direction.

def read_steps(path):
    lines = table_lines(path)
    if tuple(lines[0][1]) != ("edge", "direction", "rise_ps"):
        raise EdgeError(f"{path}: header must be 'edge direction rise_ps'")
    edges = []
    for expected, (line, fields) in enumerate(lines[1:]):
        where = f"{path} line {line}"
        if len(fields) != 3:
            raise EdgeError(f"{where}: {len(fields)} fields, not 3")
        if fields[0] != str(expected):
            raise EdgeError(f"{where}: edge '{fields[0]}' where {expected} belongs")
        if fields[1] not in ("-1", "1"):
            raise EdgeError(f"{where}: direction must be -1 or 1")
        edges.append((int(fields[1]), number(fields[2], where)))
    if len(edges) < 2:
        raise EdgeError(f"{path}: fewer than two edges")
    return edges


def largest_reversal(edges):
    largest = 0.0
    for (_, before), (direction, after) in zip(edges, edges[1:]):
        move = wrap(after - before)
        if abs(move) > PERIOD_PS / 8:
            raise EdgeError(f"an edge jumps {move:.1f} ps in one period")
        largest = max(largest, -direction * move)
    return largest


# ============================================================================
# Command line
# ============================================================================

def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.3f}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock edges of the loaded tree and rotator figures")
    commands = parser.add_subparsers(dest="command", required=True)
    tree = commands.add_parser("tree", help="edge table and skews from a sweep's raw edges")
    tree.add_argument("raw")
    tree.add_argument("--edges", required=True)
    rotator = commands.add_parser("rotator", help="worst 16-code window of one column")
    rotator.add_argument("edges")
    rotator.add_argument("--column", default="l", choices=CLOCKS)
    steps = commands.add_parser("steps", help="largest reversal of a word-rate step run")
    steps.add_argument("steps")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tree":
            edges, details = sweep_edges(read_raw(arguments.raw))
            write_edges(arguments.edges, edges)
            print_figures("block.", tree_figures(edges, details))
        elif arguments.command == "rotator":
            column = read_edges(arguments.edges)[arguments.column]
            print_figures("", window_figures(column))
        else:
            print(f"sign_step_reversal_ps = {largest_reversal(read_steps(arguments.steps)):.3f}")
    except EdgeError as error:
        print(f"clock_edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
