#!/usr/bin/env python3
# ============================================================================
# plot_eye.py : eye at the sampler input from a lane run
# ============================================================================

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms")
    parser.add_argument("--sent", required=True)
    parser.add_argument("--ui", type=float, default=390.625e-12)
    parser.add_argument("--pad-bit-time", type=float, required=True)
    parser.add_argument("--offset", type=int, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    waves = measure.read_wrdata(arguments.waveforms)
    times = waves.times
    difference = waves.column("rxpad") - waves.column("vref")
    ui = arguments.ui
    start = arguments.pad_bit_time + arguments.offset * ui

    # one trace per pair of UIs, centred on a bit
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    grid = np.linspace(-1.0, 1.0, 161)
    for bit in range(arguments.bits - 1):
        centre = start + (bit + 0.5) * ui
        trace = np.interp(centre + grid * ui, times, difference)
        axes.plot(grid, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("pad - VREF (mV)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
