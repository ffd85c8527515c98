#!/usr/bin/env python3
# ============================================================================
# channel_check.py : victim |S21| at 1.28 GHz, ac against pulse FFT
# ============================================================================

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "channel_fit.sp")

FREQUENCY = 1.28e9
TARGET_DB = -2.0
TOLERANCE_DB = 0.1
AGREEMENT_DB = 0.1


def run_deck(workdir):
    # ngspice writes its tables into the working folder
    os.makedirs(workdir, exist_ok=True)
    for name in ("channel_ac.txt", "channel_tran.txt"):
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(workdir, "channel_fit.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"channel_check: ngspice exited {result.returncode}")


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"channel_check: cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise SystemExit(f"channel_check: {path} is not a {columns}-column table")
    return table


def read_ac(path):
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_tran(path):
    table = read_table(path, 4)
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise SystemExit(f"channel_check: {path} is not on a uniform time step")
    return time, table[:, 1], table[:, 3]


def spectrum(time, signal, frequencies):
    # direct transform, so any frequency can be read, not only the bins
    step = time[1] - time[0]
    phase = np.exp(-2j * np.pi * np.outer(frequencies, time))
    return phase @ signal * step


def s21_fft(time, v_out, v_source, frequencies):
    # the far port sees half the open-circuit source into a matched line
    return 2.0 * spectrum(time, v_out, frequencies) / spectrum(time, v_source, frequencies)


def s21_ac_at(frequencies, s21, frequency):
    hit = np.flatnonzero(np.abs(frequencies - frequency) < 1.0)
    if hit.size != 1:
        raise SystemExit(f"channel_check: no ac point at {frequency:g} Hz")
    return s21[hit[0]]


def decibel(value):
    return 20.0 * np.log10(np.abs(value))


def judge(ac_db, fft_db):
    failures = []

    # NaN compares false both ways, so a figure that could not be made fails here
    for label, value in (("ac", ac_db), ("FFT", fft_db)):
        if not np.isfinite(value):
            failures.append(f"{label} |S21| is {value}, not a number")
    if failures:
        return failures
    if abs(ac_db - TARGET_DB) > TOLERANCE_DB:
        failures.append(f"ac |S21| {ac_db:.3f} dB misses {TARGET_DB} +- {TOLERANCE_DB} dB")
    if abs(fft_db - TARGET_DB) > TOLERANCE_DB:
        failures.append(f"FFT |S21| {fft_db:.3f} dB misses {TARGET_DB} +- {TOLERANCE_DB} dB")
    if abs(ac_db - fft_db) > AGREEMENT_DB:
        failures.append(f"ac and FFT differ by {abs(ac_db - fft_db):.3f} dB")
    return failures


def measure(workdir):
    run_deck(workdir)
    ac_frequencies, ac_s21 = read_ac(os.path.join(workdir, "channel_ac.txt"))
    time, v_out, v_source = read_tran(os.path.join(workdir, "channel_tran.txt"))
    ac_db = decibel(s21_ac_at(ac_frequencies, ac_s21, FREQUENCY))
    fft_db = decibel(s21_fft(time, v_out, v_source, np.array([FREQUENCY]))[0])
    return ac_db, fft_db


def main():
    workdir = sys.argv[1] if len(sys.argv) > 1 else os.getcwd()
    ac_db, fft_db = measure(workdir)
    print(f"s21_ac_db = {ac_db:.4f}")
    print(f"s21_fft_db = {fft_db:.4f}")
    print(f"s21_difference_db = {abs(ac_db - fft_db):.4f}")
    failures = judge(ac_db, fft_db)
    for failure in failures:
        print(f"channel_check: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
