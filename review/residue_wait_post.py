#!/usr/bin/env python3
"""Residue error of stages 3 to 5 at their comparator clocks, from the residue_wait deck."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from phebe import ramp, residue
from phebe.waveforms import WaveformError, read_wrdata

DROPPED = 2
CONVERSIONS = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        sys.exit("residue_wait: SIGNOFF_VDD is not set")
    vdd = float(vdd)
    try:
        waves = read_wrdata(os.path.join(folder, "residue_wait.txt"), residue.net_names())
    except WaveformError as error:
        sys.exit(f"residue_wait: {error}")

    edges = ramp.crossings(*waves["clk"], vdd / 2)
    if len(edges) < DROPPED + CONVERSIONS + 1:
        sys.exit(f"residue_wait: {len(edges)} clock edges, need {DROPPED + CONVERSIONS + 1}")
    readings = []
    try:
        for number in range(DROPPED, DROPPED + CONVERSIONS):
            readings += residue.read_conversion(waves, number, edges[number], edges[number + 1], vdd)
        worst = residue.worst_by_stage(readings)
    except ValueError as error:
        sys.exit(f"residue_wait: {error}")

    for reading in readings:
        wait = "" if reading.line == "vcm" else f", {reading.wait * 1e9:.3f} ns after its select"
        print(f"note: conversion {reading.conversion} stage {reading.stage} {reading.slice} on {reading.line}: "
              f"step {reading.step * 1e3:.1f} mV, error {reading.error * 1e3:+.3f} mV at the clock's start{wait}, "
              f"{reading.kicked * 1e3:+.3f} mV at its half swing")
    for stage, reading in worst.items():
        applied = [other for other in readings if other.stage == stage and other.line != "vcm"]
        print(f"stage{stage}_error_mv = {abs(reading.error) * 1e3:.3f}")
        print(f"stage{stage}_wait_ns = {min(other.wait for other in applied) * 1e9:.3f}")


if __name__ == "__main__":
    main()
