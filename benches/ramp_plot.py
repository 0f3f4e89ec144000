#!/usr/bin/env python3
"""Codes of a ramp run, printed and plotted against the ideal transfer curve."""

import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from phebe import ramp
from phebe.waveforms import WaveformError, read_wrdata

NAMES = ["clk", "done", "dout4", "dout3", "dout2", "dout1", "dout0", "ivdd", "ivref"]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: ramp_plot.py RUN_FOLDER FS_VPP OUT.png")
    folder, fs_vpp, out = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    found = sorted(glob.glob(os.path.join(folder, "**", "ramp.txt"), recursive=True))
    if not found:
        sys.exit(f"ramp_plot: no ramp.txt under {folder}")
    try:
        waves = read_wrdata(found[0], NAMES)
    except WaveformError as error:
        sys.exit(f"ramp_plot: {error}")

    time, clock = waves["clk"]
    edges = ramp.rising_edges(time, clock)
    period = float(np.median(np.diff(edges)))
    codes = ramp.codes_from_bits(time, [waves[name] for name in NAMES[2:7]], edges[3:131], period)
    vid = ramp.ramp_inputs(fs_vpp)
    print(" ".join(str(code) for code in codes))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(vid, ramp.ideal_code(vid, fs_vpp), where="mid", color="0.6", label="ideal")
    axes.plot(vid, codes, ".", markersize=3, label="transistors")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code")
    axes.set_title(f"Ramp, {fs_vpp:g} Vpp, {os.path.basename(os.path.dirname(found[0]))}")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
