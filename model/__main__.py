# ============================================================================
# __main__.py : model figures of one corner folder
# ============================================================================

import argparse
import sys
import time

from . import budget
from .clock import UI_PS, wrap
from .corner import Corner
from .readers import ModelError
from .skew import DEFAULT_PATH, load_skews


def eye_figures(corner, skews):
    """Figures of the eye command, as (name, value, format) in print order."""
    responses = corner.responses
    lane = corner.lane
    eye = corner.eye
    pda = corner.peak_distortion_eye
    step = responses.step_ps
    figures = [
        ("eye_width_ui",           eye.width_ui,                     "{:.4f}"),
        ("eye_height_mv",          eye.height * 1e3,                 "{:.1f}"),
        ("eye_centre_ps",          corner.eye_centre_ps,             "{:.1f}"),
        ("pda_eye_width_ui",       pda.width_ui,                     "{:.4f}"),
        ("pda_eye_height_mv",      pda.height * 1e3,                 "{:.1f}"),
        ("pda_eye_centre_ps",      (pda.centre * step) % UI_PS,      "{:.1f}"),
        ("crosstalk_peak_mv",      lane.crosstalk_peak * 1e3,        "{:.1f}"),
        ("bounce_down_mv",         lane.bounce_down * 1e3,           "{:.1f}"),
        ("bounce_up_mv",           lane.bounce_up * 1e3,             "{:.1f}"),
        ("superposition_error_mv", corner.superposition_error * 1e3, "{:.2f}"),
    ]
    early, late = corner.crossing_range_ps()
    figures.append(("link_crossing_spread_ps", late - early, "{:.1f}"))
    lane_run = corner.settings.number("crossing_mean_ps")
    figures.append(("crossing_against_lane_run_ps", wrap(corner.crossing_mean_ps() - lane_run, UI_PS), "{:.1f}"))

    # timing
    deterministic, random, static = budget.timing_terms(corner.clock, skews)
    needed = budget.needed_eye_ps(deterministic, random)
    eye_ps = eye.width_ui * UI_PS
    for term in deterministic + [random]:
        figures.append((f"t_{term.name}_ps", term.value, "{:.1f}"))
    figures.append(("t_aperture_ps", budget.APERTURE_PS, "{:.1f}"))
    figures.append(("t_needed_ps", needed, "{:.1f}"))
    figures.append(("t_eye_ps", eye_ps, "{:.1f}"))
    figures.append(("t_margin_ps", eye_ps - needed, "{:.1f}"))

    # voltage
    half_opening = eye.height * 1e3 / 2
    terms, shown = budget.voltage_terms(max(lane.bounce_down, lane.bounce_up) * 1e3)
    voltage_needed = sum(term.value for term in terms)
    for term in terms + [shown]:
        figures.append((f"v_{term.name}_mv", term.value, "{:.1f}"))
    figures.append(("v_needed_mv", voltage_needed, "{:.1f}"))
    figures.append(("v_half_opening_mv", half_opening, "{:.1f}"))
    figures.append(("v_margin_mv", half_opening - voltage_needed, "{:.1f}"))

    # error rate: static terms as worst cases, the rest left to the noise
    timing_margin = (eye_ps - budget.APERTURE_PS) / 2 - sum(term.value for term in deterministic) - static
    voltage_margin = (half_opening - budget.SIGMAS_EACH_SIDE * budget.OFFSET_SIGMA_MV
                      - budget.VREF_MV - budget.SENSITIVITY_MV)
    figures.append(("ber_estimate_log10", budget.error_rate_log10(timing_margin, voltage_margin), "{:.1f}"))
    return figures, deterministic + [random], terms + [shown]


def command_eye(arguments):
    started = time.process_time()
    corner = Corner.load(arguments.corner_dir)
    skews = load_skews(arguments.skews)
    figures, timing, voltage = eye_figures(corner, skews)

    print(f"model: every figure below comes from the Python model on the block runs in "
          f"{arguments.corner_dir} at the {corner.name} corner, not from the transistor lane")
    print(f"model: it assumes {budget.RANDOM_JITTER_PS} ps rms random jitter on every decision and "
          f"{budget.INPUT_NOISE_MV} mV rms input noise; ber_estimate_log10 is an estimate under "
          "those assumptions at the worst pattern of the eye")
    print("model: the eye is read on the lane's PRBS7 patterns (victim seed 1, neighbours 37 and 91); "
          "eye_centre_ps is the budget's eye centre after the bit boundary at the driver")
    for term in timing:
        print(f"model: timing term {term.name}: +-{term.value:.1f} ps, {term.source}")
    for term in voltage:
        print(f"model: voltage term {term.name}: {term.value:.1f} mV, {term.source}")
    prefix = arguments.prefix
    for name, value, style in figures:
        print(f"{prefix}{name} = {style.format(value)}")
    print(f"{prefix}cpu_s = {time.process_time() - started:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Model figures of a corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    eye = commands.add_parser("eye", help="eye, peak-distortion eye and budgets at the sampler input")
    eye.add_argument("--corner-dir", required=True, help="corner folder of the block runs")
    eye.add_argument("--skews", default=DEFAULT_PATH, help="3-sigma clock skews of the mismatch run")
    eye.add_argument("--prefix", default="", help="text put before every figure name")
    arguments = parser.parse_args(argv)
    try:
        return command_eye(arguments)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
