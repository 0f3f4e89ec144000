#!/usr/bin/env python3
"""Copies of phebe_adc and phebe_sequencer with one supply net for each block, for the power breakdown run."""

import pathlib
import re
import sys

# sequencer cells by the net they drive
SAMPLING = re.compile(r"^x(top|sig_|cal_|thr_|hold|fs12|fs345|fx345|tf345|vcm|r2)")
SELECTS = re.compile(r"^x[pn][345]\d")
CLOCKS = re.compile(r"^x(fire|ck\d|cal_fire|applied|settle|enable)")


def sequencer_group(name):
    if CLOCKS.match(name):
        return "vdd_firing"
    if SAMPLING.match(name):
        return "vdd_sampling"
    if SELECTS.match(name):
        return "vdd_selects"
    return "vdd_logic"


def adc_group(name):
    if name == "xladder":
        return "vdd_ladder"
    if name.startswith("xstage"):
        return "vdd_slices"
    if name.startswith("xr"):
        return "vdd_residue"
    if name == "xsequencer":
        return None
    raise ValueError(f"phebe_adc: no supply group for instance {name}")


def split(text, group_of):
    """Rename the supply pins of each instance line whose cell takes vdd, by its group."""
    lines = []
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        if words and words[0].startswith("x") and "vdd" in words:
            group = "vdd_timeout" if subckt == "phebe_timeout" else group_of(words[0])
            if group is not None:
                words = [group if word == "vdd" else word for word in words]
                line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: split_supplies.py PROJECT_ROOT OUTPUT_FOLDER")
    root = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    adc = (root / "spice/phebe_adc.sp").read_text()
    sequencer = (root / "spice/phebe_sequencer.sp").read_text()
    (out / "phebe_adc_split.sp").write_text(split(adc, adc_group))
    (out / "phebe_sequencer_split.sp").write_text(split(sequencer, sequencer_group))


if __name__ == "__main__":
    main()
