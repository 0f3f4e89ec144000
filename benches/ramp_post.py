#!/usr/bin/env python3
"""Figures of the ramp bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from phebe import ramp
from phebe.waveforms import WaveformError, read_wrdata

DROPPED = 2
SAMPLES = 128
NAMES = ["clk", "done", "dout4", "dout3", "dout2", "dout1", "dout0", "ivdd", "ivref"]
TIMEOUT_NAMES = ["dec_valid", "timeout", "halfway", "far"]


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        sys.exit(f"ramp: SIGNOFF_{name} is not set")
    return float(value)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    fs_vpp = parameter("FS_VPP")
    period = 1 / parameter("FCLK")
    vdd = parameter("VDD")
    vref = parameter("VREF")
    try:
        waves = read_wrdata(os.path.join(folder, "ramp.txt"), NAMES)
        chain = read_wrdata(os.path.join(folder, "timeout.txt"), TIMEOUT_NAMES)
    except WaveformError as error:
        sys.exit(f"ramp: {error}")

    time, clock = waves["clk"]
    edges = ramp.rising_edges(time, clock)
    if len(edges) < DROPPED + SAMPLES + 1:
        sys.exit(f"ramp: {len(edges)} clock edges, need {DROPPED + SAMPLES + 1}")

    # dout after edge n+1 holds sample n; the first two conversions start from unknown latches
    bits = [waves[name] for name in NAMES[2:7]]
    codes = ramp.codes_from_bits(time, bits, edges[DROPPED + 1:DROPPED + SAMPLES + 1], period)
    vid = ramp.ramp_inputs(fs_vpp, SAMPLES)
    print(f"note: first {DROPPED} conversions dropped; codes {' '.join(str(c) for c in codes)}")

    supplies = [(vdd, *waves["ivdd"]), (vref, *waves["ivref"])]
    power = ramp.average_power(supplies, edges[DROPPED], SAMPLES, period)

    done_time, done = waves["done"]
    search = ramp.search_times(done_time, done, edges[DROPPED:DROPPED + SAMPLES])

    print(f"search_ns = {search.max() * 1e9:.3f}")
    print(f"missing_codes = {ramp.missing_codes(codes, vid, fs_vpp)}")
    print(f"code_reversals = {ramp.code_reversals(codes)}")
    print(f"transition_error_lsb = {ramp.transition_errors(codes, vid, fs_vpp).max():.3f}")
    gain, offset, left = ramp.transfer_fit(codes, vid, fs_vpp)
    print(f"transfer_gain = {gain:.4f}")
    print(f"transfer_offset_lsb = {offset:.3f}")
    print(f"transition_error_after_gain_lsb = {left:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")

    # time-outs, and the time-out against this run's own slowest search
    kept = edges[DROPPED:DROPPED + SAMPLES + 1]
    try:
        ended = ramp.timed_out(chain["dec_valid"], chain["timeout"], kept, vdd / 2)
        print(f"timed_out_conversions = {int(ended.sum())}")
        delays = ramp.timeout_delays(chain["halfway"], chain["far"], kept, vdd / 2)
    except ValueError as error:
        sys.exit(f"ramp: {error}")
    read = delays[~np.isnan(delays)]
    if read.size == 0:
        sys.exit("ramp: no search lasted until the time-out chain turned, so its delay was not read")
    print(f"note: time-out read from the chain's far end in {read.size} of {SAMPLES} conversions, "
          f"{read.min() * 1e9:.3f} to {read.max() * 1e9:.3f} ns; the time-out net rises one gate later")
    print(f"timeout_ns = {read.min() * 1e9:.3f}")
    print(f"timeout_ratio = {read.min() / search.max():.4f}")


if __name__ == "__main__":
    main()
