# ============================================================================
# model_cases.py : synthetic corner folders for the model tests
# ============================================================================

import math
import pathlib
import shutil
import sys

import numpy as np

HERE  = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent))

UI     = 390.625
POINTS = 128
STEP   = UI / POINTS
BEFORE = 1
AFTER  = 7
DELAY  = 100.0     # ps from the boundary to the start of a ramp edge
RAMP   = 50.0      # ps of a linear edge
LOW    = -0.5
HIGH   = 0.5
SETTLE = 8
BITS   = 127
START  = 3 * UI


def ramp(times, delay=DELAY, length=RAMP):
    return np.clip((times - delay) / length, 0.0, 1.0)


def write_table(path, names, columns, first):
    times = first + STEP * np.arange(len(columns[0]))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(times, *columns):
            handle.write(" ".join(f"{value:.7f}" for value in row) + "\n")


def corner_folder(folder, bounce_high=0.0, bounce_low=0.0, left=None, right=None):
    """A corner folder with ramp edges, constant bounce and given crosstalk pulses."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "corner_good.txt", folder / "corner.txt")
    shutil.copy(CASES / "clock_path_good.txt", folder / "clock_path.txt")
    with open(folder / "pulses.txt", "w") as handle:
        for name, value in (("corner", "slow"), ("vdd_v", 1.14), ("temp_c", 125), ("ui_ps", UI), ("samples_per_ui", POINTS),
                            ("data_start_ps", START), ("window_before_ui", BEFORE),
                            ("window_after_ui", AFTER), ("low_v", LOW), ("high_v", HIGH),
                            ("seed_victim", 1), ("seed_left", 37), ("seed_right", 91),
                            ("bounce_settle_bits", SETTLE), ("bounce_bits", BITS)):
            handle.write(f"{name} = {value}\n")

    times = -BEFORE * UI + STEP * np.arange((BEFORE + AFTER) * POINTS)
    swing = HIGH - LOW
    rise = swing * ramp(times)
    pulse = rise - swing * ramp(times - UI)
    write_table(folder / "victim.txt", ["time_ps", "pulse_v", "rise_v", "fall_v"], [pulse, rise, rise],
                times[0])
    zeros = np.zeros_like(times)
    write_table(folder / "crosstalk.txt", ["time_ps", "left_v", "right_v"],
                [zeros if left is None else left, zeros if right is None else right], times[0])

    count = int(START / STEP) + (SETTLE + BITS + 3) * POINTS
    write_table(folder / "bounce.txt", ["time_ps", "high_v", "low_v"],
                [np.full(count, bounce_high), np.full(count, bounce_low)], 0.0)
    return folder


# ----------------------------------------------------------------------------
# Mismatch samples of the clock chains and the sampler
# ----------------------------------------------------------------------------
def unit_patterns(count=40):
    """Two zero-mean, orthogonal patterns of sample sigma 1."""
    scale = math.sqrt(count / (count - 1))
    first  = np.array([1.0 if k % 2 == 0 else -1.0 for k in range(count)]) / scale
    second = np.array([1.0 if k % 4 < 2 else -1.0 for k in range(count)]) / scale
    return first, second


def clock_samples(folder, sigma_d0, sigma_d2, count=40):
    """D0 and D2 edges of uncorrelated sigmas, so D2 against D0 has their root sum of squares."""
    first, second = unit_patterns(count)
    with open(pathlib.Path(folder) / "clock_samples.txt", "w") as handle:
        handle.write("# synthetic D chain edges\nsample rise_p_ps rise_n_ps\n")
        for k in range(count):
            handle.write(f"{k + 1} {5000 + sigma_d0 * first[k]:.10f} {4200 + sigma_d2 * second[k]:.10f}\n")


def sampler_samples(folder, sigma_mv, mean_mv=1.5, resolve="sampler_resolve_good.txt", count=40):
    first, _ = unit_patterns(count)
    folder = pathlib.Path(folder)
    with open(folder / "sampler_offsets.txt", "w") as handle:
        handle.write("# synthetic offsets\nsample offset_mv\n")
        for k in range(count):
            handle.write(f"{k + 1} {mean_mv + sigma_mv * first[k]:.10f}\n")
    shutil.copy(CASES / resolve, folder / "sampler_resolve.txt")
