#!/usr/bin/env python3
# ============================================================================
# converter_edges.py : converter delay, duty, settling and offset figures
# ============================================================================

import argparse
import math
import sys

import numpy as np

SWING_LOW   = 0.25    # single-ended swing range, V
SWING_HIGH  = 0.45
SETTLE_BAND = 1.0     # ps


class ConverterError(Exception):
    pass


# ============================================================================
# wrdata input
# ============================================================================

def read_columns(path, scale):
    """Columns of a wrdata file by lower-case name; the first must be scale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ConverterError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 3:
        raise ConverterError(f"{path}: {max(len(rows) - 1, 0)} data rows, need at least 2")
    names = [name.lower() for name in rows[0]]
    if names[0] != scale:
        raise ConverterError(f"{path}: first column is '{rows[0][0]}', not '{scale}'")
    if len(set(names)) != len(names):
        raise ConverterError(f"{path}: repeated column name")
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise ConverterError(f"{path} row {number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise ConverterError(f"{path}: a field is not a number")
    if not np.all(np.isfinite(data)):
        raise ConverterError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ConverterError(f"{path}: {scale} falls")
    keep = np.concatenate((np.diff(data[:, 0]) > 0, [True]))
    return {name: data[keep, index] for index, name in enumerate(names)}


def column(columns, name, path):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise ConverterError(f"{path}: no column {name}")


def crossings(x, y, level, rising):
    """x where y crosses level in the given direction, linearly interpolated."""
    above = y >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# ============================================================================
# Swing, delay, duty and settling of one chain
# ============================================================================

def chain_edges(time, inp, inn, outp, outn, vdd, start):
    """Input crossings from start on and each output edge's delay from the
    crossing before it. Returns {kind: [(input time, delay)]} for rise_p,
    fall_p, rise_n and fall_n."""
    difference = inp - inn
    input_rise = crossings(time, difference, 0.0, True)
    input_fall = crossings(time, difference, 0.0, False)
    input_rise = input_rise[input_rise >= start]
    input_fall = input_fall[input_fall >= start]
    pairs = {"rise_p": (input_rise, outp, True), "fall_p": (input_fall, outp, False),
             "rise_n": (input_fall, outn, True), "fall_n": (input_rise, outn, False)}
    edges = {}
    for kind, (inputs, output, rising) in pairs.items():
        outputs = crossings(time, output, vdd / 2, rising)
        rows = []
        for start in inputs:
            later = outputs[outputs > start]
            if len(later) == 0:
                continue
            following = inputs[inputs > start]
            if len(following) and later[0] > following[0]:
                raise ConverterError(f"{kind}: no output edge between input crossings at "
                                     f"{start * 1e12:.1f} and {following[0] * 1e12:.1f} ps")
            rows.append((start, later[0] - start))
        edges[kind] = rows
    return edges


def settled_before(rows, before):
    """The last (input time, delay) before a time."""
    earlier = [row for row in rows if row[0] < before]
    if not earlier:
        raise ConverterError(f"no edge before {before * 1e12:.1f} ps")
    return earlier[-1]


def chain_figures(time, inp, inn, outp, outn, current, vdd, period, step):
    """Figures of one chain: swing, delays and duty in the period before the
    step, current over that period, and the settling after the step."""
    start = step - period
    window = (time >= start) & (time <= step)
    if np.count_nonzero(window) < 10:
        raise ConverterError("too few points in the period before the step")
    swing = float(np.max(inp[window]) - np.min(inp[window]))
    edges = chain_edges(time, inp, inn, outp, outn, vdd, step - 2.5 * period)

    # delays and duty just before the step
    rise_in, rise_p = settled_before(edges["rise_p"], step)
    fall_in, fall_p = settled_before(edges["fall_p"], step)
    _, rise_n = settled_before(edges["rise_n"], step)
    rise_times = [row[0] + row[1] for row in edges["rise_p"] if row[0] < step]
    fall_times = [row[0] + row[1] for row in edges["fall_p"] if row[0] < step]
    if len(rise_times) < 2:
        raise ConverterError("fewer than two rising edges before the step")
    last_rise, previous_rise = rise_times[-1], rise_times[-2]
    high_fall = [value for value in fall_times if previous_rise < value < last_rise]
    if len(high_fall) != 1:
        raise ConverterError("no single falling edge inside the last period before the step")
    duty = (high_fall[0] - previous_rise) / (last_rise - previous_rise) * 100

    # settling: from the first input crossing after the step, the output time
    # of the first edge from which every edge of every kind stays within the band
    first_after = min(row[0] for rows in edges.values() for row in rows if row[0] >= step)
    late = []
    for kind, rows in edges.items():
        after = [row for row in rows if row[0] >= first_after]
        if len(after) < 3:
            raise ConverterError(f"{kind}: fewer than three edges after the step")
        final = after[-1][1]
        for row in after:
            late.append((row[0] + row[1], abs(row[1] - final) * 1e12 > SETTLE_BAND))
    late.sort()
    settled_from = late[0][0]
    for when, off in late:
        if off:
            settled_from = None
        elif settled_from is None:
            settled_from = when
    settle = settled_from - first_after

    mean_current = float(-np.mean(current[window])) if current is not None else float("nan")
    return {"swing_v": swing, "delay_rise_p_ps": rise_p * 1e12, "delay_rise_n_ps": rise_n * 1e12,
            "duty_pct": duty, "settle_ps": settle * 1e12, "current_ua": mean_current * 1e6}


def over_swing(swings, values):
    """Values at both ends of the swing range, interpolated, and at every swing
    inside it. The runs must bracket the range."""
    order = np.argsort(swings)
    swings = np.asarray(swings, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if swings[0] > SWING_LOW or swings[-1] < SWING_HIGH:
        raise ConverterError(f"swings {swings[0]:.3f} to {swings[-1]:.3f} V do not cover "
                             f"{SWING_LOW} to {SWING_HIGH} V")
    if np.any(np.diff(swings) <= 0):
        raise ConverterError("two runs have the same swing")
    inside = values[(swings > SWING_LOW) & (swings < SWING_HIGH)]
    ends = np.interp([SWING_LOW, SWING_HIGH], swings, values)
    return np.concatenate((ends, inside))


def swing_figures(path, vdd, period, step, chains, nominal):
    columns = read_columns(path, "time")
    time = columns["time"]
    rows = []
    for k in range(chains):
        current = columns.get(f"i(vcv{k})", columns.get(f"vcv{k}#branch"))
        if current is None:
            raise ConverterError(f"{path}: no column i(vcv{k})")
        rows.append(chain_figures(time, column(columns, f"mp{k}", path), column(columns, f"mn{k}", path),
                                  column(columns, f"op{k}", path), column(columns, f"on{k}", path),
                                  current, vdd, period, step))
    swings = [row["swing_v"] for row in rows]
    change = 0.0
    for key in ("delay_rise_p_ps", "delay_rise_n_ps"):
        delays = over_swing(swings, [row[key] for row in rows])
        change = max(change, float(np.max(delays) - np.min(delays)))
    duties = over_swing(swings, [row["duty_pct"] for row in rows])
    duty = float(duties[np.argmax(np.abs(duties - 50))])
    settles = over_swing(swings, [row["settle_ps"] for row in rows])
    return rows, {"delay_change_ps": change, "duty_pct": duty, "settle_ps": float(np.max(settles)),
                  "delay_ps": rows[nominal]["delay_rise_p_ps"], "current_ua": rows[nominal]["current_ua"]}


# ============================================================================
# Offsets of the mismatch instances
# ============================================================================

def offset_figures(path, vdd, count):
    columns = read_columns(path, "v-sweep")
    sweep = column(columns, "v(inp,inn)", path) if "v(inp,inn)" in columns else columns["v-sweep"]
    offsets = []
    for k in range(count):
        found = crossings(sweep, column(columns, f"op{k}", path), vdd / 2, True)
        if len(found) != 1:
            raise ConverterError(f"instance {k}: outp crosses mid-rail {len(found)} times in the sweep")
        offsets.append(found[0] * 1e3)
    offsets = np.array(offsets)
    if count < 2 or np.max(offsets) - np.min(offsets) <= 0:
        raise ConverterError("the instances do not differ, so no mismatch was drawn")
    return {"offset_sigma_mv": float(np.std(offsets, ddof=1)), "offset_mean_mv": float(np.mean(offsets)),
            "offset_min_mv": float(np.min(offsets)), "offset_max_mv": float(np.max(offsets))}


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    swing = sub.add_parser("swing")
    swing.add_argument("waves")
    swing.add_argument("--vdd", type=float, required=True)
    swing.add_argument("--period-ps", type=float, required=True)
    swing.add_argument("--step-ps", type=float, required=True)
    swing.add_argument("--chains", type=int, required=True)
    swing.add_argument("--nominal", type=int, required=True)
    offset = sub.add_parser("offset")
    offset.add_argument("waves")
    offset.add_argument("--vdd", type=float, required=True)
    offset.add_argument("--count", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "swing":
            rows, figures = swing_figures(arguments.waves, arguments.vdd, arguments.period_ps * 1e-12,
                                          arguments.step_ps * 1e-12, arguments.chains, arguments.nominal)
            for k, row in enumerate(rows):
                print(f"chain {k}: " + ", ".join(f"{name} {value:.3f}" for name, value in row.items()))
        else:
            figures = offset_figures(arguments.waves, arguments.vdd, arguments.count)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ConverterError(f"{name} is not finite")
            print(f"{name} = {value:.3f}")
    except ConverterError as error:
        print(f"converter_edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
