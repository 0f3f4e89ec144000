"""Residue settling of stages 3 to 5, read from converter waveforms at each comparator clock."""

from dataclasses import dataclass

import numpy as np

from phebe.ramp import crossings


@dataclass(frozen=True)
class Slice:
    """A slice of stages 3 to 5 with its clock and its residue selectors, each a line number and a select name.

    Select "41" connects line pair s<stage>p<line>, s<stage>n<line> straight onto the plates through p41 and p41b,
    and swapped through n41 and n41b.
    """

    stage: int
    name: str
    clock: str
    uses: tuple

    @property
    def plates(self):
        return f"b{self.stage}{self.name}p", f"b{self.stage}{self.name}n"

    def lines(self, line):
        return f"s{self.stage}p{line}", f"s{self.stage}n{line}"


# residue selectors of phebe_adc
SLICES = (
    Slice(3, "lo", "ck3", ()),
    Slice(3, "hi", "ck4", ((8, "30"),)),
    Slice(4, "lo", "ck5", ((8, "41"),)),
    Slice(4, "hi", "ck6", ((4, "40"), (12, "41"))),
    Slice(5, "lo", "ck7", ((4, "51"), (8, "52"), (12, "53"))),
    Slice(5, "hi", "ck8", ((2, "50"), (6, "51"), (10, "52"), (14, "53"))),
)
STAGES = (3, 4, 5)


def net_names():
    """Every net the measurement reads, in the order that the residue_wait deck writes them."""
    names = ["clk"] + [part.clock for part in SLICES]
    names += [plate for part in SLICES for plate in part.plates]
    lines = sorted({(part.stage, line) for part in SLICES for line, _ in part.uses})
    names += [net for stage, line in lines for net in (f"s{stage}p{line}", f"s{stage}n{line}")]
    selects = sorted({select for part in SLICES for _, select in part.uses})
    names += [f"{kind}{select}{suffix}" for select in selects for kind in "pn" for suffix in ("", "b")]
    return names


@dataclass(frozen=True)
class Reading:
    conversion: int
    stage: int
    slice: str
    line: str
    step: float
    error: float
    kicked: float
    wait: float


def _value(waves, name, at):
    time, voltage = waves[name]
    return float(np.interp(at, time, voltage))


def _last_crossing(waves, name, level, rising, start, stop):
    times = crossings(*waves[name], level, rising)
    inside = times[(times > start) & (times <= stop)]
    if inside.size == 0:
        raise ValueError(f"{name} did not switch between {start:.4g} s and {stop:.4g} s")
    return inside[-1]


def read_conversion(waves, number, start, stop, vdd):
    """The firing slice of each of stages 3 to 5 in one conversion, its plates against its line at its clock.

    The error is the plates' difference less the line pair's, with the line pair swapped where the neg select is on,
    read where the clock has risen a tenth of the supply. The comparator's own clock edge then kicks the plates by
    a few mV, so the error at half swing is kept apart as kicked. A slice with no select on sits at vcm and is read
    against zero. The wait runs from the later of a select and its complement to the clock's tenth.
    """
    level = vdd / 2
    for name, (time, _) in waves.items():
        if time[0] > start or time[-1] < stop:
            raise ValueError(f"the {name} wave does not cover {start:.4g} s to {stop:.4g} s")
    readings = []
    for stage in STAGES:
        fired = []
        for part in (part for part in SLICES if part.stage == stage):
            rises = crossings(*waves[part.clock], level)
            rises = rises[(rises > start) & (rises < stop)]
            if rises.size > 1:
                raise ValueError(f"{part.clock} rose {rises.size} times in conversion {number}")
            if rises.size:
                fired.append((part, rises[0]))
        if len(fired) != 1:
            raise ValueError(f"stage {stage} fired {len(fired)} slices in conversion {number}, not one")
        part, half = fired[0]
        clock = _last_crossing(waves, part.clock, vdd / 10, True, start, half)

        def plates(at):
            return _value(waves, part.plates[0], at) - _value(waves, part.plates[1], at)

        chosen = []
        for line, select in part.uses:
            for kind, sign in (("p", 1), ("n", -1)):
                if _value(waves, f"{kind}{select}", clock) > level:
                    chosen.append((line, f"{kind}{select}", sign))
        if len(chosen) > 1:
            raise ValueError(f"{len(chosen)} selects on at the stage {stage} clock of conversion {number}")
        if not chosen:
            readings.append(Reading(number, stage, part.name, "vcm", 0.0, plates(clock), plates(half), np.nan))
            continue

        line, select, sign = chosen[0]
        positive, negative = part.lines(line)

        def step(at):
            return sign * (_value(waves, positive, at) - _value(waves, negative, at))

        applied = max(_last_crossing(waves, select, level, True, start, clock),
                      _last_crossing(waves, f"{select}b", level, False, start, clock))
        readings.append(Reading(number, stage, part.name, f"line {line} by {select}", step(clock),
                                plates(clock) - step(clock), plates(half) - step(half), clock - applied))
    return readings


def worst_by_stage(readings):
    """For each of stages 3 to 5, the reading of largest error magnitude among those that applied a residue."""
    worst = {}
    for stage in STAGES:
        applied = [reading for reading in readings if reading.stage == stage and reading.line != "vcm"]
        if not applied:
            raise ValueError(f"no conversion applied a residue to stage {stage}")
        worst[stage] = max(applied, key=lambda reading: abs(reading.error))
    return worst
