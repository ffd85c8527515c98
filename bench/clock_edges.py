#!/usr/bin/env python3
# ============================================================================
# clock_edges.py : sampler clock edges, skews and rotator figures
# ============================================================================
"""Edges of the loaded clock tree, read one settled edge a code.

The edge table holds t_c(p) for p = 0..127, measured where the sweep read p
and elsewhere t_c(p) = sum_i t_c(p_i) prod_(j != i) (p - p_j) / (p_i - p_j)
over four read codes p_i inside p's quadrant (interpolate). Offsets, windows and
spreads are plain differences of these edges, each given in its function.
"""

import argparse
import math
import sys

PERIOD_PS = 1562.5
UI_PS     = PERIOD_PS / 4
CODES     = 128
CODE_PS   = PERIOD_PS / CODES
CLOCKS    = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "l", "r")
QUADRANT  = CODES // 4
RAW_HEAD  = ("pass", "index", "code_d", "code_l", "code_r", "clock", "rise_ps", "fall_ps")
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
# Each row is one clock's first rising and falling edge after its code has
# settled. Index 0 of a pass is held from the start of the run; a code read
# again at the end of another pass shows how well the swept codes settled.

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
        for name in ("pass", "index", "code_d", "code_l", "code_r"):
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


def measured_edges(rows):
    """clock -> {code: (rise, fall)}, and the largest difference in ps between
    a code read at the end of one pass and the same code held at the start of
    another (0 where no code is read twice)."""
    passes = {}
    for row in rows:
        passes.setdefault(row["pass"], {}).setdefault(row["clock"], []).append(row)
    readings = {clock: {} for clock in CLOCKS}
    for number_, clocks in sorted(passes.items()):
        if set(clocks) != set(CLOCKS):
            raise EdgeError(f"pass {number_} lacks clocks {sorted(set(CLOCKS) - set(clocks))}")
        for clock, entries in clocks.items():
            entries.sort(key=lambda row: row["index"])
            if [row["index"] for row in entries] != list(range(len(entries))):
                raise EdgeError(f"pass {number_}, clock {clock}: indices are not 0, 1, 2, ...")
            for row in entries:
                readings[clock].setdefault(column_code(row), []).append(
                    (row["index"] == 0, row["rise_ps"], row["fall_ps"]))
    edges = {clock: {} for clock in CLOCKS}
    settle = 0.0
    for clock in CLOCKS:
        for code, found in readings[clock].items():
            held = [reading for reading in found if reading[0]]
            if len(found) > 1 and len(held) != 1:
                raise EdgeError(f"clock {clock}: code {code} is read {len(found)} times, "
                                f"{len(held)} of them held from the start")
            _, rise, fall = held[0] if held else found[0]
            for _, other, _ in found:
                settle = max(settle, abs(wrap(other - rise)))
            edges[clock][code] = (rise, fall)
    return edges, settle


# ============================================================================
# Coarse schedule and its interpolation
# ============================================================================
# Within a quadrant the edge moves smoothly with the code; at a boundary a
# sign turns and the parity unit moves, so the slope may break there. The
# coarse schedule reads every fourth code and both neighbours of each
# boundary, and interpolates each quadrant on its own. The boundary code
# keeps its reading but is no node of either quadrant, because it sits off
# both curves. In a hand run of the whole tree at slow (schematic, codes 56 to
# 66 held 6 ns each) the step into code 64 was 3 to 5 ps short of its
# neighbours' on the D1, D3 and E clocks, and a cubic through code 64 missed
# code 57 by up to 2.8 ps where one through the inner codes missed by 0.5.

def coarse_codes():
    """Codes of the model and lane benches' sweep, in order."""
    codes = set(range(0, CODES, 4))
    for boundary in range(0, CODES, QUADRANT):
        codes.update({(boundary - 1) % CODES, boundary + 1})
    return sorted(codes)


def continuous(points):
    """{code: edge modulo the period} -> sorted codes and edges made
    continuous, each step taken as the wrapped difference."""
    codes = sorted(points)
    values = [points[codes[0]]]
    for before, after in zip(codes, codes[1:]):
        step = wrap(points[after] - points[before])
        if abs(step) > PERIOD_PS / 8:
            raise EdgeError(f"the edge jumps {step:.1f} ps from code {before} to {after}")
        values.append(values[-1] + step)
    return codes, values


def closed_turn(codes, values):
    """Codes 0..127 of a whole column with code 128 added one period after
    code 0; fails unless the column turns exactly once."""
    if codes[0] != 0:
        raise EdgeError(f"a whole column must start at code 0, not {codes[0]}")
    last = values[-1] + wrap(values[0] - values[-1])
    turn = last - values[0]
    if abs(turn - PERIOD_PS) > 1e-6:
        raise EdgeError(f"the column turns {turn:.3f} ps over {CODES} codes, not one period")
    return codes + [CODES], values + [values[0] + PERIOD_PS]


def lagrange(nodes, values, code):
    """Polynomial through (nodes, values), evaluated at code."""
    total = 0.0
    for i, (node, value) in enumerate(zip(nodes, values)):
        weight = 1.0
        for j, other in enumerate(nodes):
            if j != i:
                weight *= (code - other) / (node - other)
        total += weight * value
    return total


def interpolate(codes, values, wanted):
    """{code: value} at every wanted code, from continuous values at codes.

    A measured code keeps its value. Any other code c in quadrant
    [32q, 32q + 32] takes the cubic y(c) = sum_i y_i prod_(j != i)
    (c - c_j) / (c_i - c_j) through four measured codes c_i with
    32q < c_i < 32q + 32, two on each side of c where the quadrant has them,
    else more on the other side (fewer than four where it holds fewer)."""
    known = dict(zip(codes, values))
    result = {}
    for code in wanted:
        if code in known:
            result[code] = known[code]
            continue
        low = QUADRANT * (code // QUADRANT)
        high = low + QUADRANT
        if low not in known or high not in known:
            raise EdgeError(f"code {code}: quadrant boundary {low} or {high} was not read")
        inside = [c for c in codes if low < c < high]
        below = [c for c in inside if c < code]
        above = [c for c in inside if c > code]
        if not below or not above:
            raise EdgeError(f"code {code}: no read code between it and boundary {low} or {high}")
        take_below = min(len(below), max(2, 4 - len(above)))
        take_above = min(len(above), 4 - take_below)
        nodes = below[len(below) - take_below:] + above[:take_above]
        result[code] = lagrange(nodes, [known[c] for c in nodes], code)
    return result


def edge_table(measured):
    """clock -> 128 rising edges modulo the period, interpolated from the
    measured codes, and clock -> duty error in % at each measured code."""
    edges, duty = {}, {}
    for clock in CLOCKS:
        points = {code: rise for code, (rise, _) in measured[clock].items()}
        codes, values = closed_turn(*continuous(points))
        found = interpolate(codes, values, range(CODES))
        edges[clock] = [found[code] % PERIOD_PS for code in range(CODES)]
        duty[clock] = [((fall - rise) % PERIOD_PS) / PERIOD_PS * 100 - 50
                       for rise, fall in measured[clock].values()]
    return edges, duty


def interpolation_error(measured, span):
    """Largest |full - interpolated| in ps over every clock and every code in
    span, where the interpolation takes only the coarse schedule's codes of
    the full sweep; returns it with its clock and code."""
    worst = (0.0, None, None)
    for clock in CLOCKS:
        points = {code: rise for code, (rise, _) in measured[clock].items()}
        missing = [code for code in span if code not in points]
        if missing:
            raise EdgeError(f"clock {clock}: codes {missing[:4]} of the full sweep were not read")
        codes, values = continuous({code: points[code] for code in span})
        full = dict(zip(codes, values))
        coarse = [code for code in coarse_codes() if code in full]
        found = interpolate(coarse, [full[code] for code in coarse], span)
        for code in span:
            error = abs(found[code] - full[code])
            if error > worst[0] or worst[1] is None:
                worst = (error, clock, code)
    return worst


# ============================================================================
# Edge table, one row a code
# ============================================================================

def write_edges(path, edges):
    with open(path, "w") as handle:
        handle.write("code " + " ".join(CLOCKS) + "\n")
        for code in range(CODES):
            handle.write(f"{code}" + "".join(f" {edges[clock][code]:.3f}" for clock in CLOCKS) + "\n")


# ============================================================================
# Figures of the tree
# ============================================================================

def signed_extreme(values):
    return max(values, key=abs)


def tree_figures(edges, duty=None):
    """Skews and offsets over the 128 codes of an edge table. The systematic
    offsets are the means over codes of D_k - D0 - k UI and of E_k less the
    middle of D_k and D_(k+1); d_offset_ps and e_offset_ps are the largest of
    their magnitudes."""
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

    if duty is not None:
        figures["duty_error_pct"] = signed_extreme([value for clock in CLOCKS for value in duty[clock]])

    systematic = {
        "d_offset_ps": max(abs(figures[f"d{k}_offset_mean_ps"]) for k in (1, 2, 3)),
        "e_offset_ps": max(abs(figures[f"e{k}_offset_mean_ps"]) for k in range(4)),
    }
    return figures, systematic


# ============================================================================
# Rotator over its worst 16-code window
# ============================================================================

def window_figures(points, width=WINDOW):
    """Reversals, mean step and end-point INL of every window of width codes
    within continuous edges of consecutive codes; each figure's worst."""
    if len(points) < width + 1:
        raise EdgeError(f"{len(points)} codes hold no window of {width} steps")
    reversals, means, inls = [], [], []
    for start in range(len(points) - width):
        window = points[start:start + width + 1]
        steps = [b - a for a, b in zip(window, window[1:])]
        reversals.append(sum(1 for step in steps if step < 0))
        slope = (window[-1] - window[0]) / width
        means.append(slope)
        inls.append(max(abs(value - (window[0] + slope * i)) for i, value in enumerate(window)))
    worst_mean = max(range(len(means)), key=lambda start: abs(means[start] - CODE_PS))
    worst_inl = max(range(len(inls)), key=lambda start: inls[start])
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


def end_point_inl(points):
    """Largest |p_i - (p_0 + (p_n - p_0) i / n)| over continuous edges p_0..p_n."""
    slope = (points[-1] - points[0]) / (len(points) - 1)
    return max(abs(value - (points[0] + slope * i)) for i, value in enumerate(points))


def rotator_figures(measured, settle, column="l", span=range(2 * QUADRANT + 1)):
    """Figures of a sweep of every code in span: the column's worst window,
    its INL over the span and the coarse schedule's interpolation error."""
    points = {code: rise for code, (rise, _) in measured[column].items()}
    missing = [code for code in span if code not in points]
    if missing:
        raise EdgeError(f"clock {column}: codes {missing[:4]} were not read")
    codes, values = continuous({code: points[code] for code in span})
    if codes != list(span):
        raise EdgeError(f"clock {column}: the sweep reads codes outside {span.start}..{span.stop - 1}")
    figures = window_figures(values)
    figures["inl_two_quadrants_ps"] = end_point_inl(values)
    error, clock, code = interpolation_error(measured, span)
    figures["interp_error_ps"] = error
    figures["interp_error_code"] = code
    figures["sweep_settle_ps"] = settle
    return figures, clock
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
# Rotator gates against the strobe buffer
# ============================================================================
# One row a pair and code: the buffer leg's and the pair gate's smaller
# single-ended swing, and the differential rising crossings of both, with the
# falling one of the buffer where the sign selection crosses the pair.

GATE_HEAD  = ("code", "pair", "buffer_swing_v", "gate_swing_v", "buffer_rise_ps", "gate_rise_ps")
DRAIN_HEAD = ("node", "min_v", "vdss_v")


def read_gates(path):
    lines = table_lines(path)
    if tuple(lines[0][1]) != GATE_HEAD:
        raise EdgeError(f"{path}: header must be '{' '.join(GATE_HEAD)}'")
    rows = []
    for line, fields in lines[1:]:
        where = f"{path} line {line}"
        if len(fields) != len(GATE_HEAD):
            raise EdgeError(f"{where}: {len(fields)} fields, not {len(GATE_HEAD)}")
        if fields[1] not in ("a", "b"):
            raise EdgeError(f"{where}: pair must be a or b")
        row = {"code": fields[0], "pair": fields[1]}
        for name, field in zip(GATE_HEAD[2:], fields[2:]):
            row[name] = number(field, where)
        if row["buffer_swing_v"] <= 0:
            raise EdgeError(f"{where}: the buffer has no swing")
        rows.append(row)
    if not rows:
        raise EdgeError(f"{path} holds no gates")
    return rows


def read_drains(path):
    lines = table_lines(path)
    if tuple(lines[0][1]) != DRAIN_HEAD:
        raise EdgeError(f"{path}: header must be '{' '.join(DRAIN_HEAD)}'")
    drains = {}
    for line, fields in lines[1:]:
        where = f"{path} line {line}"
        if len(fields) != len(DRAIN_HEAD):
            raise EdgeError(f"{where}: {len(fields)} fields, not {len(DRAIN_HEAD)}")
        if fields[0] in drains:
            raise EdgeError(f"{where}: {fields[0]} repeated")
        drains[fields[0]] = (number(fields[1], where), number(fields[2], where))
        if drains[fields[0]][1] <= 0:
            raise EdgeError(f"{where}: no saturation voltage")
    if not drains:
        raise EdgeError(f"{path} holds no drains")
    return drains


def gate_figures(rows, drains):
    """Smallest buffer swing, smallest gate-to-buffer swing ratio, the lag of
    largest magnitude (gate crossing less the buffer's), the lowest unit
    source drain and the least margin of a unit's lowest drain over its
    saturation voltage."""
    lags = [wrap(row["gate_rise_ps"] - row["buffer_rise_ps"]) for row in rows]
    lowest = min(drains, key=lambda node: drains[node][0])
    tightest = min(drains, key=lambda node: drains[node][0] - drains[node][1])
    return {
        "strobe_swing_v":    min(row["buffer_swing_v"] for row in rows),
        "gate_swing_ratio":  min(row["gate_swing_v"] / row["buffer_swing_v"] for row in rows),
        "gate_lag_ps":       signed_extreme(lags),
        "unit_drain_min_v":  drains[lowest][0],
        "unit_margin_min_v": drains[tightest][0] - drains[tightest][1],
    }, tightest


# ============================================================================
# Command line
# ============================================================================

def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.3f}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock edges of the loaded tree and rotator figures")
    commands = parser.add_subparsers(dest="command", required=True)
    tree = commands.add_parser("tree", help="edge table and skews from the coarse sweep's raw edges")
    tree.add_argument("raw")
    tree.add_argument("--edges", required=True)
    rotator = commands.add_parser("rotator", help="L rotator figures from a sweep of codes 0 to 64")
    rotator.add_argument("raw")
    gates = commands.add_parser("gates", help="gate swing against the buffer, and unit drains")
    gates.add_argument("gates")
    gates.add_argument("--drains", required=True)
    steps = commands.add_parser("steps", help="largest reversal of a word-rate step run")
    steps.add_argument("steps")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tree":
            measured, settle = measured_edges(read_raw(arguments.raw))
            edges, duty = edge_table(measured)
            figures, systematic = tree_figures(edges, duty)
            figures["sweep_codes"] = len(measured["d0"])
            figures["sweep_settle_ps"] = settle
            write_edges(arguments.edges, edges)
            print_figures("block.", figures)
            print_figures("", systematic)
        elif arguments.command == "rotator":
            figures, clock = rotator_figures(*measured_edges(read_raw(arguments.raw)))
            print(f"rotator: largest interpolation error on clock {clock} at code {figures['interp_error_code']}")
            print_figures("", figures)
        elif arguments.command == "gates":
            drains = read_drains(arguments.drains)
            figures, node = gate_figures(read_gates(arguments.gates), drains)
            margins = " ".join(f"{name} {low - vdss:.3f}" for name, (low, vdss) in drains.items())
            print(f"rotator: each unit source's lowest drain less its saturation voltage, V: {margins}")
            print(f"rotator: least unit source margin to saturation at {node}")
            print_figures("", figures)
        elif arguments.command == "steps":
            print(f"sign_step_reversal_ps = {largest_reversal(read_steps(arguments.steps)):.3f}")
        else:
            print(f"sign_step_reversal_ps = {largest_reversal(read_steps(arguments.steps)):.3f}")
    except EdgeError as error:
        print(f"clock_edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
