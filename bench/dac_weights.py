#!/usr/bin/env python3
# ============================================================================
# dac_weights.py : rotator DAC weights against the arctangent law
# ============================================================================

import argparse
import math
import sys

STEPS = 32
QUADRANT_PS = 390.625


class WeightError(Exception):
    pass


def law(step):
    angle = step * math.pi / (2 * STEPS)
    return math.sin(angle) / (math.sin(angle) + math.cos(angle))


def read_outputs(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WeightError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != ["code", "out_v"]:
        raise WeightError(f"{path}: header must be 'code out_v'")
    outputs = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise WeightError(f"{path} line {number}: {len(fields)} fields, not 2")
        try:
            code, value = int(fields[0]), float(fields[1])
        except ValueError as error:
            raise WeightError(f"{path} line {number}: {error}") from error
        if not math.isfinite(value) or code in outputs:
            raise WeightError(f"{path} line {number}: a repeated code or a value that is not finite")
        outputs[code] = value
    if sorted(outputs) != list(range(STEPS + 1)):
        raise WeightError(f"{path}: codes must be 0 to {STEPS}, once each")
    return [outputs[code] for code in range(STEPS + 1)]


def weight_figures(outputs):
    """Weight on pair b after each step, from the output with every unit on
    pair a (code 0) to every unit on pair b (code 32)."""
    span = outputs[STEPS] - outputs[0]
    if span <= 0:
        raise WeightError("the output does not grow from code 0 to code 32")
    weights = [(value - outputs[0]) / span for value in outputs]
    steps = [later - earlier for earlier, later in zip(weights, weights[1:])]
    phase_errors = []
    for step, weight in enumerate(weights):
        angle = math.atan2(weight, 1 - weight)
        phase_errors.append((angle - step * math.pi / (2 * STEPS)) * QUADRANT_PS / (math.pi / 2))
    worst = max(range(STEPS + 1), key=lambda step: abs(weights[step] - law(step)))
    return {
        "weight_error_pct": 100 * abs(weights[worst] - law(worst)),
        "weight_error_code": worst,
        "unit_ratio": steps[0] / steps[STEPS // 2 - 1],
        "phase_error_ps": max(phase_errors, key=abs),
        "reversals": sum(1 for step in steps if step <= 0),
        "full_scale_mv": 1000 * span,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="rotator DAC weights against the arctangent law")
    parser.add_argument("table")
    arguments = parser.parse_args(argv)
    try:
        figures = weight_figures(read_outputs(arguments.table))
    except WeightError as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
