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
COMMON_BAND = 10.0    # common mode over the swing points, mV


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


def period_mean(time, value, start, stop):
    """Time average of a sampled value from start to stop."""
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], inside, [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def levels(time, inp, inn, start, stop):
    """Single-ended swing of inp and the common mode of the pair."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ConverterError("too few points in the period measured")
    swing = float(np.max(inp[window]) - np.min(inp[window]))
    return swing, period_mean(time, (inp + inn) / 2, start, stop)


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
    swing, common = levels(time, inp, inn, start, step)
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
    return {"swing_v": swing, "common_v": common, "delay_rise_p_ps": rise_p * 1e12,
            "delay_rise_n_ps": rise_n * 1e12, "duty_pct": duty, "settle_ps": settle * 1e12,
            "current_ua": mean_current * 1e6}


def swing_top(swings):
    """Upper end of the judged range: the range's own, or the largest swing
    where the mixer gives less at its common mode."""
    return min(SWING_HIGH, float(np.max(swings)))


def over_swing(swings, values):
    """Values at both ends of the judged range, interpolated, and at every
    swing inside it. The runs must reach below the range's lower end."""
    order = np.argsort(swings)
    swings = np.asarray(swings, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if swings[0] > SWING_LOW or swings[-1] <= SWING_LOW:
        raise ConverterError(f"swings {swings[0]:.3f} to {swings[-1]:.3f} V do not cover "
                             f"{SWING_LOW} V and more")
    if np.any(np.diff(swings) <= 0):
        raise ConverterError("two runs have the same swing")
    top = swing_top(swings)
    inside = values[(swings > SWING_LOW) & (swings < top)]
    ends = np.interp([SWING_LOW, top], swings, values)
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
    commons = [row["common_v"] for row in rows]
    spread = (max(commons) - min(commons)) * 1e3
    if spread > COMMON_BAND:
        raise ConverterError(f"the common mode moves by {spread:.1f} mV over the swing points "
                             f"({min(commons):.4f} to {max(commons):.4f} V), more than {COMMON_BAND:.0f}")
    change = 0.0
    for key in ("delay_rise_p_ps", "delay_rise_n_ps"):
        delays = over_swing(swings, [row[key] for row in rows])
        change = max(change, float(np.max(delays) - np.min(delays)))
    duties = over_swing(swings, [row["duty_pct"] for row in rows])
    duty = float(duties[np.argmax(np.abs(duties - 50))])
    settles = over_swing(swings, [row["settle_ps"] for row in rows])
    return rows, {"delay_change_ps": change, "duty_pct": duty, "settle_ps": float(np.max(settles)),
                  "delay_ps": rows[nominal]["delay_rise_p_ps"], "current_ua": rows[nominal]["current_ua"],
                  "common_v": float(np.mean(commons)), "common_spread_mv": spread,
                  "swing_top_v": swing_top(swings)}


# ============================================================================
# Strobe amplitudes of the swing points
# ============================================================================

def calibrate(path, vdd, period, amplitudes, points, low, high, nominal, band):
    """Strobe amplitudes for swings evenly from low to high, or to the largest
    swing whose common mode stays within band (mV) of the smallest swing's.
    Returns the calibration rows, the picked points, the nominal point and
    the common mode at the nominal swing."""
    columns = read_columns(path, "time")
    time = columns["time"]
    stop = time[-1]
    rows = []
    for k, amplitude in enumerate(amplitudes):
        swing, common = levels(time, column(columns, f"mp{k}", path), column(columns, f"mn{k}", path),
                               stop - period, stop)
        rows.append((amplitude, swing, common))
    amplitude_list = np.array([row[0] for row in rows])
    swings = np.array([row[1] for row in rows])
    commons = np.array([row[2] for row in rows])
    if np.any(np.diff(amplitude_list) <= 0):
        raise ConverterError("calibration amplitudes do not rise")
    if swings[0] > low:
        raise ConverterError(f"the smallest calibration swing is {swings[0]:.3f} V, above {low} V")
    within = np.abs(commons - commons[0]) * 1e3 <= band
    last = len(within) if np.all(within) else int(np.argmin(within))
    if np.any(np.diff(swings[:last]) <= 0):
        raise ConverterError("the swing does not rise with the strobe amplitude")
    reach = swings[last - 1]
    if reach <= SWING_LOW:
        raise ConverterError(f"the mixer swings {reach:.3f} V at most within {band} mV of its "
                             f"common mode, not above {SWING_LOW} V")
    top = min(high, reach)
    targets = np.linspace(low, top, points)
    picked = np.exp(np.interp(targets, swings[:last], np.log(amplitude_list[:last])))
    nearest = int(np.argmin(np.abs(targets - nominal)))
    common = float(np.interp(nominal, swings[:last], commons[:last]))
    return rows, list(zip(picked, targets)), nearest, common, reach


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
    calibration = sub.add_parser("calibrate")
    calibration.add_argument("waves")
    calibration.add_argument("--vdd", type=float, required=True)
    calibration.add_argument("--period-ps", type=float, required=True)
    calibration.add_argument("--amplitudes", required=True)
    calibration.add_argument("--points", type=int, required=True)
    calibration.add_argument("--from", dest="low", type=float, required=True)
    calibration.add_argument("--to", dest="high", type=float, required=True)
    calibration.add_argument("--nominal", type=float, required=True)
    calibration.add_argument("--band-mv", type=float, required=True)
    offset = sub.add_parser("offset")
    offset.add_argument("waves")
    offset.add_argument("--vdd", type=float, required=True)
    offset.add_argument("--count", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "calibrate":
            try:
                amplitudes = [float(value) for value in arguments.amplitudes.split(",")]
            except ValueError:
                raise ConverterError(f"amplitudes '{arguments.amplitudes}' are not numbers")
            rows, picked, nearest, common, reach = calibrate(
                arguments.waves, arguments.vdd, arguments.period_ps * 1e-12, amplitudes, arguments.points,
                arguments.low, arguments.high, arguments.nominal, arguments.band_mv)
            for k, (amplitude, swing, level) in enumerate(rows):
                print(f"calibration chain {k}: strobe amplitude {amplitude:.4f} V, swing {swing:.4f} V, "
                      f"common mode {level:.4f} V")
            print(f"calibration common mode {rows[0][2]:.4f} V at the smallest swing, where "
                  f"2 (vdd - common) is {2 * (arguments.vdd - rows[0][2]):.3f} V, and at most "
                  f"{reach:.3f} V of swing within {arguments.band_mv:g} mV of it")
            for k, (amplitude, target) in enumerate(picked):
                print(f"point {k}: amplitude {amplitude:.5f} V for a swing of {target:.3f} V")
            print(f"nominal point {nearest}")
            print(f"common mode {common:.5f} V at the nominal swing")
            return 0
        if arguments.mode == "swing":
            rows, figures = swing_figures(arguments.waves, arguments.vdd, arguments.period_ps * 1e-12,
                                          arguments.step_ps * 1e-12, arguments.chains, arguments.nominal)
            for k, row in enumerate(rows):
                print(f"chain {k}: " + ", ".join(f"{name} {value:.{4 if name.endswith('_v') else 3}f}"
                                                 for name, value in row.items()))
            print(f"judged over {SWING_LOW:.3f} to {figures['swing_top_v']:.3f} V of swing at a common "
                  f"mode of {figures['common_v']:.4f} V, which moves {figures['common_spread_mv']:.1f} mV "
                  f"over the points")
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
