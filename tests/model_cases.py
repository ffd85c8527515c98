# ============================================================================
# model_cases.py : synthetic corner folders for the model tests
# ============================================================================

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
