#!/usr/bin/env python3
# ============================================================================
# plot_channel.py : victim |S21| by ac and by pulse FFT
# ============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import channel_check

HERE = os.path.dirname(os.path.abspath(__file__))
FIGURE = os.path.join(HERE, "..", "doc", "channel_loss.png")


def main():
    workdir = sys.argv[1] if len(sys.argv) > 1 else os.getcwd()
    channel_check.run_deck(workdir)
    ac_frequencies, ac_s21 = channel_check.read_ac(os.path.join(workdir, "channel_ac.txt"))
    time, v_out, v_source = channel_check.read_tran(os.path.join(workdir, "channel_tran.txt"))

    # FFT at every tenth ac point
    fft_frequencies = ac_frequencies[4::10]
    fft_s21 = channel_check.s21_fft(time, v_out, v_source, fft_frequencies)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(ac_frequencies / 1e9, channel_check.decibel(ac_s21), label="ac")
    axes.plot(fft_frequencies / 1e9, channel_check.decibel(fft_s21), "o", markersize=3,
              label="pulse FFT")
    axes.axvline(channel_check.FREQUENCY / 1e9, color="grey", linewidth=0.6)
    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("victim |S21| (dB)")
    axes.grid(linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURE)


if __name__ == "__main__":
    main()
