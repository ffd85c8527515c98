#!/usr/bin/env python3
# ============================================================================
# rotator_inl.py : full-range INL of the rotator over 128 codes
# ============================================================================

import argparse
import math
import sys

PERIOD_PS = 4 * 390.625
CODES = 128
HEAD = ("code", "change_ps", "out_rise_ps")


class InlError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InlError(f"{path}: {error.strerror}") from error
    if not lines or tuple(lines[0]) != HEAD:
        raise InlError(f"{path}: header must be '{' '.join(HEAD)}'")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEAD):
            raise InlError(f"{path} line {number}: {len(fields)} fields, not {len(HEAD)}")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise InlError(f"{path} line {number}: {error}") from error
        if any(not math.isfinite(value) for value in values):
            raise InlError(f"{path} line {number}: a value is not finite")
        if code in rows or not 0 <= code < CODES:
            raise InlError(f"{path} line {number}: code {code} repeated or out of range")
        rows[code] = values
    if sorted(rows) != list(range(CODES)):
        raise InlError(f"{path}: {len(rows)} codes, not all of 0 to {CODES - 1}")
    return [rows[code] for code in range(CODES)]


def unwrapped_phases(times):
    # phase against the strobe, each step taken within half a period
    phases = [times[0] % PERIOD_PS]
    for time in times[1:]:
        step = (time - phases[-1]) % PERIOD_PS
        if step > PERIOD_PS / 2:
            step -= PERIOD_PS
        phases.append(phases[-1] + step)
    return phases


def inl_figures(times):
    """End-point INL over the whole turn: the line runs from code 0 to code
    0 one period later, so its step is the period over 128 codes."""
    phases = unwrapped_phases(times)
    closing = (phases[0] - phases[-1]) % PERIOD_PS
    if closing > PERIOD_PS / 8:
        raise InlError(f"the codes turn the phase by {PERIOD_PS - closing:.1f} ps, not one period")
    turn = phases[-1] + closing
    ideal = PERIOD_PS / CODES
    errors = [phase - (phases[0] + code * ideal) for code, phase in enumerate(phases)]
    steps = [later - earlier for earlier, later in zip(phases, phases[1:] + [turn])]
    worst = max(range(CODES), key=lambda code: abs(errors[code]))
    return {
        "inl_ps": abs(errors[worst]),
        "inl_code": worst,
        "step_min_ps": min(steps),
        "step_max_ps": max(steps),
        "reversals": sum(1 for step in steps if step < 0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="full-range INL of the rotator over 128 codes")
    parser.add_argument("table")
    arguments = parser.parse_args(argv)
    try:
        rows = read_table(arguments.table)
        figures = inl_figures([row[1] for row in rows])
        print(f"inl_full_ps = {figures['inl_ps']:.3f}")
        print(f"inl_full_code = {figures['inl_code']}")
        print(f"step_min_ps = {figures['step_min_ps']:.3f}")
        print(f"step_max_ps = {figures['step_max_ps']:.3f}")
        print(f"reversals = {figures['reversals']}")
    except InlError as error:
        print(f"rotator_inl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
