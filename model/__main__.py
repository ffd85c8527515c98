# ============================================================================
# __main__.py : model figures of one corner folder
# ============================================================================

import argparse
import sys
import time

import numpy as np

from . import budget
from .clock import UI_PS, wrap
from .corner import Corner
from .readers import ModelError, read_columns
from .sampler import RESOLVE_LIMIT_PS, load_sampler
from .skew import load_skews


def eye_figures(corner):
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
    return figures


def skew_figures(skews):
    """3-sigma skews of the budget, as (name, value, format) in print order."""
    return [
        ("skew_samples",        skews.samples,         "{:d}"),
        ("d_skew_3sigma_ps",    skews.d_ps,            "{:.1f}"),
        ("l_skew_3sigma_ps",    skews.l_ps,            "{:.1f}"),
        ("r_skew_3sigma_ps",    skews.r_ps,            "{:.1f}"),
    ]


def skew_source(skews):
    """The line that names the samples behind the skews."""
    return (f"model: clock skews from {skews.samples} mismatch samples of the D chain (rotator core, mixers, "
            f"converter) at this corner: sigma {skews.sigma_d0_ps:.2f} ps for D0, {skews.sigma_d2_ps:.2f} ps for D2, "
            f"{skews.sigma_duty_ps:.2f} ps for D2 against D0, each taken x{skews.factor:.2f}; L and R are taken "
            "as D chains, each against D0 as two independent chains")


def budget_figures(corner, skews, sampler, midpoint_ps):
    """Figures of the budget command, and its timing and voltage terms."""
    eye = corner.eye
    lane = corner.lane
    figures = skew_figures(skews) + [
        ("offset_samples",      sampler.samples,       "{:d}"),
        ("offset_sigma_mv",     sampler.sigma_mv,      "{:.2f}"),
        ("offset_sigma_upper_mv", sampler.offset_sigma_mv, "{:.2f}"),
        ("resolve_ps",          sampler.resolve_ps,    "{:.1f}"),
    ]

    # timing
    deterministic, random, static = budget.timing_terms(corner.clock, skews, midpoint_ps)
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
    terms, shown = budget.voltage_terms(max(lane.bounce_down, lane.bounce_up) * 1e3, sampler)
    voltage_needed = sum(term.value for term in terms)
    for term in terms + [shown]:
        figures.append((f"v_{term.name}_mv", term.value, "{:.1f}"))
    figures.append(("v_needed_mv", voltage_needed, "{:.1f}"))
    figures.append(("v_half_opening_mv", half_opening, "{:.1f}"))
    figures.append(("v_margin_mv", half_opening - voltage_needed, "{:.1f}"))

    # error rate: static terms as worst cases, the rest left to the noise
    timing_margin = (eye_ps - budget.APERTURE_PS) / 2 - sum(term.value for term in deterministic) - static
    voltage_margin = (half_opening - budget.SIGMAS_EACH_SIDE * sampler.offset_sigma_mv
                      - budget.VREF_MV - sampler.resolve_mv)
    figures.append(("ber_estimate_log10", budget.error_rate_log10(timing_margin, voltage_margin), "{:.1f}"))
    return figures, deterministic + [random], terms + [shown]


def print_figures(figures, prefix):
    for name, value, style in figures:
        print(f"{prefix}{name} = {style.format(value)}")


def command_eye(arguments):
    started = time.process_time()
    corner = Corner.load(arguments.corner_dir)
    figures = eye_figures(corner)
    print(f"model: every figure below comes from the Python model on the block runs in "
          f"{arguments.corner_dir} at the {corner.name} corner, not from the transistor lane")
    print("model: the eye is read on the lane's PRBS7 patterns (victim seed 1, neighbours 37 and 91); "
          "eye_centre_ps is the budget's eye centre after the bit boundary at the driver")
    print_figures(figures, arguments.prefix)
    print(f"{arguments.prefix}cpu_s = {time.process_time() - started:.1f}")
    return 0


def read_d_codes(path):
    codes = read_columns(path, ("word", "d_code"))["d_code"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 127):
        raise ModelError(f"{path}: D codes must be whole codes in 0..127")
    return [int(code) for code in codes]


def command_budget(arguments):
    started = time.process_time()
    corner = Corner.load(arguments.corner_dir)
    skews = load_skews(arguments.corner_dir)
    sampler = load_sampler(arguments.corner_dir)
    if sampler.resolve_ps > RESOLVE_LIMIT_PS:
        raise ModelError(f"the sampler takes {sampler.resolve_ps:.0f} ps to resolve {sampler.resolve_mv:.0f} mV, "
                         f"above {RESOLVE_LIMIT_PS:.0f} ps, so the budget's sensitivity does not hold")
    d_codes = read_d_codes(arguments.d_codes)
    try:
        errors = budget.midpoint_errors(corner.clock, d_codes, arguments.offset_l, arguments.offset_r)
    except ValueError as error:
        raise ModelError(str(error))
    midpoint_ps = max(abs(value) for value in errors.values())
    figures, timing, voltage = budget_figures(corner, skews, sampler, midpoint_ps)

    print(f"model: the budget below comes from the Python model on the block runs in {arguments.corner_dir} "
          f"at the {corner.name} corner and the logic's last {len(d_codes)} D codes "
          f"({len(errors)} distinct) at offsets {arguments.offset_l:+d} and {arguments.offset_r:+d}")
    print(skew_source(skews))
    print(f"model: sampler offset sigma {sampler.sigma_mv:.2f} mV over {sampler.samples} mismatch samples, "
          f"{sampler.offset_sigma_mv:.2f} mV at the upper end of its 95 % interval; resolve with "
          f"{sampler.resolve_mv:.0f} mV {sampler.resolve_ps:.0f} ps, within {RESOLVE_LIMIT_PS:.0f} ps, so the "
          f"sensitivity term is {sampler.resolve_mv:.0f} mV")
    print(f"model: allocations, not measured: {budget.RANDOM_JITTER_PS} ps rms random jitter, "
          f"{budget.INPUT_NOISE_MV} mV rms input noise, {budget.VREF_MV} mV VREF error, "
          f"{budget.SUPPLY_JITTER_PS} ps supply jitter and {budget.APERTURE_PS} ps sampler aperture; "
          "ber_estimate_log10 is an estimate under them at the worst pattern of the eye")
    for term in timing:
        print(f"model: timing term {term.name}: +-{term.value:.1f} ps, {term.source}")
    for term in voltage:
        print(f"model: voltage term {term.name}: {term.value:.1f} mV, {term.source}")
    print_figures(figures, arguments.prefix)
    print(f"{arguments.prefix}budget_cpu_s = {time.process_time() - started:.1f}")
    return 0


# The skews need only the mismatch samples, so a bench without the logic's
# codes prints them with this command.
def command_skews(arguments):
    skews = load_skews(arguments.corner_dir)
    figures = [
        ("skew_sigma_d0_ps",   skews.sigma_d0_ps,   "{:.2f}"),
        ("skew_sigma_d2_ps",   skews.sigma_d2_ps,   "{:.2f}"),
        ("skew_sigma_duty_ps", skews.sigma_duty_ps, "{:.2f}"),
    ] + skew_figures(skews)
    print(f"model: the skews below come from the Python model on {skews.source}, with no logic run")
    print(skew_source(skews))
    print_figures(figures, arguments.prefix)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Model figures of a corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    eye = commands.add_parser("eye", help="eye and peak-distortion eye at the sampler input")
    eye.add_argument("--corner-dir", required=True, help="corner folder of the block runs")
    eye.add_argument("--prefix", default="", help="text put before every figure name")
    costs = commands.add_parser("budget", help="timing and voltage budgets at the logic's codes")
    costs.add_argument("--corner-dir", required=True, help="corner folder of the block runs")
    costs.add_argument("--d-codes", required=True, help="the logic's last D codes, one a word")
    costs.add_argument("--offset-l", required=True, type=int, help="L offset that the logic found")
    costs.add_argument("--offset-r", required=True, type=int, help="R offset that the logic found")
    costs.add_argument("--prefix", default="", help="text put before every figure name")
    skews = commands.add_parser("skews", help="3-sigma clock skews of the mismatch samples alone")
    skews.add_argument("--corner-dir", required=True, help="corner folder of the block runs")
    skews.add_argument("--prefix", default="", help="text put before every figure name")
    arguments = parser.parse_args(argv)
    commands_of = {"eye": command_eye, "budget": command_budget, "skews": command_skews}
    try:
        return commands_of[arguments.command](arguments)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
