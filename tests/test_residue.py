import numpy as np
import pytest

from phebe import residue

VDD = 1.8
TIME = np.arange(0, 40e-9, 5e-12)
EDGES = (0.0, 20e-9)
TAU = 0.2e-9


def step_wave(at, before, after, tau=TAU):
    """A node that leaves before at time at and settles on after with one time constant."""
    wave = np.full_like(TIME, before)
    later = TIME >= at
    wave[later] = after + (before - after) * np.exp(-(TIME[later] - at) / tau)
    return wave


def quiet_waves():
    """Every net of the deck at rest: clocks and selects low, plates and lines at vcm."""
    waves = {name: (TIME, np.zeros_like(TIME)) for name in residue.net_names()}
    for part in residue.SLICES:
        for plate in part.plates:
            waves[plate] = (TIME, np.full_like(TIME, 0.9))
        for line, select in part.uses:
            positive, negative = part.lines(line)
            waves[positive] = (TIME, np.full_like(TIME, 0.9 + line * 0.0125))
            waves[negative] = (TIME, np.full_like(TIME, 0.9 - line * 0.0125))
            for kind in "pn":
                waves[f"{kind}{select}b"] = (TIME, np.full_like(TIME, VDD))
    return waves


def fire(waves, clock, at, rise=100e-12):
    """A clock edge of rise from 0 to VDD whose tenth falls at time at."""
    waves[clock] = (TIME, VDD * np.clip((TIME - at) / rise + 0.1, 0, 1))


def select(waves, stage, name, line, sign, at, clock_at):
    """Apply line to the plates of one slice at time at, and fire its clock at clock_at."""
    part = next(part for part in residue.SLICES if part.stage == stage and part.name == name)
    code = dict(part.uses)[line]
    kind = "p" if sign > 0 else "n"
    waves[f"{kind}{code}"] = (TIME, np.where(TIME > at, VDD, 0.0))
    waves[f"{kind}{code}b"] = (TIME, np.where(TIME > at, 0.0, VDD))
    positive, negative = (waves[net][1][0] for net in part.lines(line))
    if sign < 0:
        positive, negative = negative, positive
    waves[part.plates[0]] = (TIME, step_wave(at, 0.9, positive))
    waves[part.plates[1]] = (TIME, step_wave(at, 0.9, negative))
    fire(waves, part.clock, clock_at)


def conversion(sign=1, waits=(1.0e-9, 1.0e-9, 1.0e-9)):
    """x = 0.97: stage 3 hi on line 8, stage 4 hi on line 12, stage 5 hi on line 14."""
    waves = quiet_waves()
    select(waves, 3, "hi", 8, sign, 3e-9, 3e-9 + waits[0])
    select(waves, 4, "hi", 12, sign, 5e-9, 5e-9 + waits[1])
    select(waves, 5, "hi", 14, sign, 7e-9, 7e-9 + waits[2])
    return waves


def test_net_names_follow_the_deck():
    names = residue.net_names()
    assert len(names) == len(set(names)) == 69
    assert names[:3] == ["clk", "ck3", "ck4"]
    assert names[-4:] == ["p53", "p53b", "n53", "n53b"]


@pytest.mark.parametrize("sign", [1, -1])
def test_error_of_one_time_constant_settling(sign):
    # the plates' difference starts 2*line*12.5 mV from its line and has five time constants to settle
    readings = residue.read_conversion(conversion(sign), 2, *EDGES, VDD)
    by_stage = {reading.stage: reading for reading in readings}
    for stage, line in ((3, 8), (4, 12), (5, 14)):
        reading = by_stage[stage]
        step = sign * 2 * line * 0.0125
        assert reading.slice == "hi"
        assert reading.step == pytest.approx(step)
        assert reading.error == pytest.approx(-step * np.exp(-5), rel=0.03)
        assert reading.wait == pytest.approx(1e-9, abs=10e-12)


def test_kick_of_the_clock_edge_kept_apart():
    waves = conversion()
    clock = waves["ck6"][1]
    kick = np.where((clock > 0.2 * VDD) & (clock < 0.99 * VDD), 4e-3, 0.0)
    waves["b4hip"] = (TIME, waves["b4hip"][1] + kick)
    stage4 = next(reading for reading in residue.read_conversion(waves, 2, *EDGES, VDD) if reading.stage == 4)
    assert stage4.error == pytest.approx(-0.3 * np.exp(-5), rel=0.03)
    assert stage4.kicked == pytest.approx(4e-3 - 0.3 * np.exp(-5.2), rel=0.03)


def test_short_wait_gives_a_larger_error():
    readings = residue.read_conversion(conversion(waits=(1e-9, 0.5e-9, 1e-9)), 2, *EDGES, VDD)
    stage4 = next(reading for reading in readings if reading.stage == 4)
    assert abs(stage4.error) == pytest.approx(0.3 * np.exp(-2.5), rel=0.03)


@pytest.mark.parametrize("first, second", [((1e-9, 0.6e-9, 1e-9), (1e-9, 1e-9, 1e-9)),
                                           ((1e-9, 1e-9, 1e-9), (1e-9, 0.6e-9, 1e-9))])
def test_worst_picked_in_either_order(first, second):
    readings = residue.read_conversion(conversion(1, first), 2, *EDGES, VDD)
    readings += residue.read_conversion(conversion(-1, second), 3, *EDGES, VDD)
    worst = residue.worst_by_stage(readings)
    assert worst[4].conversion == (2 if first[1] < second[1] else 3)
    assert abs(worst[4].error) == pytest.approx(0.3 * np.exp(-3), rel=0.03)
    assert abs(worst[3].error) == pytest.approx(0.2 * np.exp(-5), rel=0.03)


def test_slice_at_vcm_reads_against_zero():
    waves = conversion()
    waves["ck4"] = (TIME, np.zeros_like(TIME))
    fire(waves, "ck3", 4e-9)
    waves["b3lop"] = (TIME, np.full_like(TIME, 0.9005))
    readings = residue.read_conversion(waves, 2, *EDGES, VDD)
    stage3 = next(reading for reading in readings if reading.stage == 3)
    assert stage3.line == "vcm" and stage3.slice == "lo"
    assert stage3.error == pytest.approx(0.5e-3)
    with pytest.raises(ValueError, match="stage 3"):
        residue.worst_by_stage(readings)


def test_stage_that_never_fired_fails():
    waves = conversion()
    waves["ck8"] = (TIME, np.zeros_like(TIME))
    with pytest.raises(ValueError, match="stage 5 fired 0"):
        residue.read_conversion(waves, 2, *EDGES, VDD)


def test_both_slices_firing_fails():
    waves = conversion()
    fire(waves, "ck5", 6e-9)
    with pytest.raises(ValueError, match="stage 4 fired 2"):
        residue.read_conversion(waves, 2, *EDGES, VDD)


def test_two_selects_on_fails():
    waves = conversion()
    waves["n53"] = (TIME, np.where(TIME > 7e-9, VDD, 0.0))
    with pytest.raises(ValueError, match="2 selects"):
        residue.read_conversion(waves, 2, *EDGES, VDD)


def test_missing_net_fails():
    waves = conversion()
    del waves["s5n14"]
    with pytest.raises(KeyError):
        residue.read_conversion(waves, 2, *EDGES, VDD)


def test_short_waves_fail():
    waves = conversion()
    waves["b4hip"] = (TIME[:1000], waves["b4hip"][1][:1000])
    with pytest.raises(ValueError, match="does not cover"):
        residue.read_conversion(waves, 2, *EDGES, VDD)
