import numpy as np
import pytest

from phebe import ramp
from phebe.waveforms import WaveformError, read_wrdata

FS = 1.6


def ideal_codes(fs_vpp=FS):
    vid = ramp.ramp_inputs(fs_vpp)
    return ramp.ideal_code(vid, fs_vpp), vid


def test_ramp_step_is_quarter_lsb():
    vid = ramp.ramp_inputs(FS)
    assert len(vid) == 128
    assert np.diff(vid)[0] / (FS / 32) == pytest.approx(33 / 127)
    assert vid[0] == pytest.approx(-0.825) and vid[-1] == pytest.approx(0.825)


def test_ideal_ramp_has_every_code_in_order():
    codes, vid = ideal_codes()
    assert ramp.missing_codes(codes, vid, FS) == 0
    assert ramp.code_reversals(codes) == 0


def test_one_dropped_code_counts_once():
    codes, vid = ideal_codes()
    codes = np.where(codes == 17, 16, codes)
    assert ramp.missing_codes(codes, vid, FS) == 1


def test_two_missing_codes_count_two():
    codes, vid = ideal_codes()
    codes = np.where(codes == 5, 4, codes)
    codes = np.where(codes == 30, 31, codes)
    assert ramp.missing_codes(codes, vid, FS) == 2


def test_converter_stuck_in_narrow_range_misses_codes():
    # every code still appears in order, but far from the input it stands for
    vid = ramp.ramp_inputs(FS)
    stuck = ramp.ideal_code(vid, 0.8)
    assert ramp.code_reversals(stuck) == 0
    assert len(set(stuck.tolist())) == 32
    assert ramp.missing_codes(stuck, vid, FS) >= 16


def test_code_one_lsb_off_still_present():
    codes, vid = ideal_codes()
    shifted = np.clip(codes + 1, 0, 31)
    shifted[0] = 0
    assert ramp.missing_codes(shifted, vid, FS) == 0


def test_reversal_counted_in_either_order():
    assert ramp.code_reversals([3, 4, 2, 5]) == 1
    assert ramp.code_reversals([3, 2, 4, 5]) == 1
    assert ramp.code_reversals([5, 4, 3]) == 2
    assert ramp.code_reversals([2, 3, 3, 4]) == 0


def test_missing_codes_rejects_mismatched_lists():
    with pytest.raises(ValueError):
        ramp.missing_codes([1, 2, 3], [0.1, 0.2], FS)
    with pytest.raises(ValueError):
        ramp.missing_codes([], [], FS)


def square_bits(code_by_period, period, step=1e-11):
    time = np.arange(0, (len(code_by_period) + 1) * period, step)
    index = np.minimum((time // period).astype(int), len(code_by_period) - 1)
    values = np.asarray(code_by_period)[index]
    return time, [(time, 1.8 * ((values >> bit) & 1)) for bit in range(4, -1, -1)]


def test_codes_read_half_a_period_after_edges():
    period = 20e-9
    time, bits = square_bits([0, 19, 6, 31], period)
    edges = np.arange(4) * period
    assert ramp.codes_from_bits(time, bits, edges, period).tolist() == [0, 19, 6, 31]


def test_codes_msb_first():
    period = 20e-9
    time, bits = square_bits([16, 1], period)
    assert ramp.codes_from_bits(time, bits, [0.0, period], period).tolist() == [16, 1]


def test_codes_past_end_of_run_fail():
    period = 20e-9
    time, bits = square_bits([3], period)
    with pytest.raises(ValueError):
        ramp.codes_from_bits(time, bits, [5 * period], period)


def test_power_of_constant_currents():
    time = np.linspace(0, 100e-9, 1001)
    supplies = [(1.8, time, np.full_like(time, 300e-6)), (1.3, time, np.full_like(time, 200e-6))]
    power = ramp.average_power(supplies, 10e-9, 4, 20e-9)
    assert power == pytest.approx(1.8 * 300e-6 + 1.3 * 200e-6)


def test_power_averages_whole_periods_of_a_pulse():
    # 1 mA for the first quarter of every 20 ns period
    time = np.linspace(0, 200e-9, 200001)
    current = np.where((time % 20e-9) < 5e-9, 1e-3, 0.0)
    power = ramp.average_power([(1.8, time, current)], 0.0, 5, 20e-9)
    assert power == pytest.approx(1.8e-3 / 4, rel=1e-3)


def test_power_window_outside_waveform_fails():
    time = np.linspace(0, 50e-9, 11)
    with pytest.raises(ValueError):
        ramp.average_power([(1.8, time, np.ones_like(time))], 10e-9, 4, 20e-9)


def write_table(path, columns):
    rows = zip(*columns)
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_wrdata_pairs_columns(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    path = tmp_path / "waves.txt"
    write_table(path, [time, [0.0, 1.8, 1.8], time, [1e-3, 2e-3, 3e-3]])
    waves = read_wrdata(path, ["clk", "ivdd"])
    assert waves["clk"][1].tolist() == [0.0, 1.8, 1.8]
    assert waves["ivdd"][1].tolist() == pytest.approx([1e-3, 2e-3, 3e-3])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["clk"])


def test_read_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="no waveform rows"):
        read_wrdata(path, ["clk"])


def test_read_wrdata_garbled_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 1\n1e-9 1.8 1e-9\n")
    with pytest.raises(WaveformError, match="row 2"):
        read_wrdata(path, ["clk", "ivdd"])


def test_read_wrdata_text_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0\n1e-9 nan?\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["clk"])


def test_read_wrdata_time_must_increase(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0\n1e-9 1\n0.5e-9 1\n")
    with pytest.raises(WaveformError, match="time"):
        read_wrdata(path, ["clk"])


def test_search_times_from_done():
    time = np.linspace(0, 60e-9, 6001)
    edges = np.array([0.0, 20e-9, 40e-9])
    done = np.zeros_like(time)
    for edge, length in zip(edges, (7e-9, 12e-9, 9e-9)):
        done[(time >= edge + length) & (time < edge + 20e-9)] = 1.8
    assert ramp.search_times(time, done, edges) * 1e9 == pytest.approx([7, 12, 9], abs=0.02)


def test_search_that_never_ends_fails():
    time = np.linspace(0, 40e-9, 4001)
    done = np.where(time > 30e-9, 1.8, 0.0)
    with pytest.raises(ValueError, match="no end of search"):
        ramp.search_times(time, done, np.array([0.0, 20e-9]))


def test_rising_edges_skip_falling_edges():
    time = np.arange(10) * 1e-9
    wave = np.array([0, 0, 1.8, 1.8, 0, 0, 0, 1.8, 0, 1.8])
    assert rising_edges_ns(time, wave) == pytest.approx([2, 7, 9])


def rising_edges_ns(time, wave):
    return (ramp.rising_edges(time, wave) * 1e9).tolist()


def test_ideal_ramp_transitions_within_half_a_step():
    codes, vid = ideal_codes()
    errors = ramp.transition_errors(codes, vid, FS)
    assert errors.shape == (31,)
    assert errors.max() <= 0.5 * 33 / 127 + 1e-9
    assert errors.max() > 0.05


def test_gain_error_shows_at_the_ends():
    # a transfer gain of 1.08 puts transition 1 and 31 at 15 LSB / 1.08 from mid-scale, 1.11 LSB off
    vid = ramp.ramp_inputs(FS)
    codes = ramp.ideal_code(1.08 * vid, FS)
    errors = ramp.transition_errors(codes, vid, FS)
    assert 0.98 < errors.max() < 1.25
    assert errors[0] > 0.95 and errors[-1] > 0.95
    assert errors[15] < 0.2


def test_offset_of_either_sign_reads_the_same():
    vid = ramp.ramp_inputs(FS)
    lsb = FS / 32
    up = ramp.transition_errors(ramp.ideal_code(vid + 0.6 * lsb, FS), vid, FS).max()
    down = ramp.transition_errors(ramp.ideal_code(vid - 0.6 * lsb, FS), vid, FS).max()
    assert 0.47 < up < 0.74 and 0.47 < down < 0.74


def test_worst_transition_picked_in_either_half():
    vid = ramp.ramp_inputs(FS)
    lsb = FS / 32
    for low_shift, high_shift in ((0.4, 1.0), (1.0, 0.4)):
        shifted = np.where(vid < 0, vid + low_shift * lsb, vid + high_shift * lsb)
        errors = ramp.transition_errors(ramp.ideal_code(shifted, FS), vid, FS)
        worst = max(low_shift, high_shift)
        assert worst - 0.14 < errors.max() < worst + 0.14


def test_fall_back_counts_its_far_bracket():
    codes, vid = ideal_codes()
    first = int(np.argmax(codes == 10))
    codes[first + 2] = 9
    errors = ramp.transition_errors(codes, vid, FS)
    assert errors[9] > 1.5 * 33 / 127


def test_transition_beyond_the_ramp_is_far():
    codes, vid = ideal_codes()
    codes = np.minimum(codes, 30)
    errors = ramp.transition_errors(codes, vid, FS)
    assert errors[30] > 1.5


def test_transition_errors_reject_garbled_input():
    codes, vid = ideal_codes()
    with pytest.raises(ValueError):
        ramp.transition_errors(codes[:-1], vid, FS)
    with pytest.raises(ValueError):
        ramp.transition_errors(np.where(codes == 31, 32, codes), vid, FS)
    with pytest.raises(ValueError):
        ramp.transition_errors(codes, vid[::-1], FS)


def test_transfer_fit_of_ideal_ramp():
    codes, vid = ideal_codes()
    gain, offset, left = ramp.transfer_fit(codes, vid, FS)
    assert gain == pytest.approx(1, abs=0.005)
    assert offset == pytest.approx(0, abs=0.05)
    assert left < 0.14


@pytest.mark.parametrize("true_gain", [1.05, 0.95])
def test_transfer_fit_finds_gain(true_gain):
    vid = ramp.ramp_inputs(FS)
    codes = ramp.ideal_code(true_gain * vid, FS)
    gain, offset, left = ramp.transfer_fit(codes, vid, FS)
    assert gain == pytest.approx(true_gain, abs=0.006)
    assert offset == pytest.approx(0, abs=0.06)
    assert left < 0.16


def test_transfer_fit_offset_sign():
    # the converter reads 0.4 LSB high, so its transitions sit 0.4 LSB below their ideal places
    vid = ramp.ramp_inputs(FS)
    codes = ramp.ideal_code(vid + 0.4 * FS / 32, FS)
    gain, offset, left = ramp.transfer_fit(codes, vid, FS)
    assert offset == pytest.approx(-0.4, abs=0.07)
    assert gain == pytest.approx(1, abs=0.006)


def test_transfer_fit_one_transition_off():
    codes, vid = ideal_codes()
    moved = codes.copy()
    moved[(codes == 20) & (np.arange(len(codes)) < np.nonzero(codes == 20)[0][0] + 4)] = 19
    gain, offset, left = ramp.transfer_fit(moved, vid, FS)
    assert 0.85 < left < 1.2
    assert gain == pytest.approx(1, abs=0.01)


def test_transfer_fit_rejects_garbled_input():
    codes, vid = ideal_codes()
    with pytest.raises(ValueError):
        ramp.transfer_fit(codes[:-1], vid, FS)
    with pytest.raises(ValueError):
        ramp.transfer_fit(codes, vid[::-1], FS)
    with pytest.raises(ValueError):
        ramp.transfer_fit(np.full(len(vid), 7), vid, FS)


def logic_wave(time, highs, vdd=1.8):
    """A logic wave with 20 ps edges, high over each (start, stop) pair."""
    wave = np.zeros_like(time)
    for start, stop in highs:
        wave = np.maximum(wave, vdd * np.clip(np.minimum(time - start, stop - time) / 20e-12 + 0.5, 0, 1))
    return wave


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 0.6, 1.8, 0.0])
    assert ramp.crossings(time, wave, 0.9) * 1e9 == pytest.approx([1.25])
    assert ramp.crossings(time, wave, 0.9, rising=False) * 1e9 == pytest.approx([2.5])


EDGES = np.array([0.0, 20e-9, 40e-9, 60e-9])
TIME = np.arange(0, 70e-9, 5e-12)


def test_timed_out_from_dec_valid_low():
    # conversion 1 ends on the time-out: dec_valid falls after its search and rises after the next
    valid = logic_wave(TIME, [(-1e-9, 28e-9), (48e-9, 80e-9)])
    timeout = np.zeros_like(TIME)
    cut = ramp.timed_out((TIME, valid), (TIME, timeout), EDGES, 0.9)
    assert cut.tolist() == [False, True, False]


def test_timed_out_from_the_time_out_net():
    valid = np.full_like(TIME, 1.8)
    timeout = logic_wave(TIME, [(49.6e-9, 50e-9)])
    cut = ramp.timed_out((TIME, valid), (TIME, timeout), EDGES, 0.9)
    assert cut.tolist() == [False, False, True]


def test_timed_out_counts_each_conversion_once():
    valid = logic_wave(TIME, [(-1e-9, 8e-9)])
    timeout = logic_wave(TIME, [(9.6e-9, 10e-9), (29.6e-9, 30e-9)])
    cut = ramp.timed_out((TIME, valid), (TIME, timeout), EDGES, 0.9)
    assert cut.tolist() == [True, True, True]
    assert int(cut.sum()) == 3


def test_timed_out_with_a_dead_dec_valid_counts_all():
    # a pin stuck low reads as every conversion cut, never as none
    cut = ramp.timed_out((TIME, np.zeros_like(TIME)), (TIME, np.zeros_like(TIME)), EDGES, 0.9)
    assert cut.all()


def test_timed_out_rejects_short_waves():
    short = TIME[TIME < 50e-9]
    with pytest.raises(ValueError, match="does not cover"):
        ramp.timed_out((short, np.full_like(short, 1.8)), (TIME, np.zeros_like(TIME)), EDGES, 0.9)
    with pytest.raises(ValueError):
        ramp.timed_out((TIME, np.full_like(TIME, 1.8)), (TIME, np.zeros_like(TIME)), EDGES[:1], 0.9)


def chain_waves(turns, delays):
    """halfway and far of the time-out chain: far rises 1 ns before each turn, falls at edge + delay."""
    halfway = logic_wave(TIME, [(edge + turn, edge + turn + 2e-9) for edge, turn in zip(EDGES, turns) if turn])
    far = logic_wave(TIME, [(edge + (turn or 3e-9) - 1e-9, edge + delay) for edge, turn, delay in zip(EDGES, turns, delays)])
    return (TIME, halfway), (TIME, far)


def test_timeout_delays_from_the_far_end():
    halfway, far = chain_waves([4.8e-9, 5e-9, 4.9e-9], [9.6e-9, 9.7e-9, 9.5e-9])
    delays = ramp.timeout_delays(halfway, far, EDGES, 0.9)
    assert delays * 1e9 == pytest.approx([9.6, 9.7, 9.5], abs=0.005)


def test_timeout_delay_skips_chains_that_never_turned():
    # conversion 1 ended before the far end was reached, so its earlier fall says nothing
    halfway, far = chain_waves([4.8e-9, None, 4.9e-9], [9.6e-9, 6e-9, 9.5e-9])
    delays = ramp.timeout_delays(halfway, far, EDGES, 0.9)
    assert np.isnan(delays[1])
    assert np.nanmin(delays) * 1e9 == pytest.approx(9.5, abs=0.005)


@pytest.mark.parametrize("order", [[9.6e-9, 9.2e-9], [9.2e-9, 9.6e-9]])
def test_shortest_timeout_picked_in_either_order(order):
    halfway, far = chain_waves([4.8e-9, 4.8e-9, 4.8e-9], order + [9.9e-9])
    delays = ramp.timeout_delays(halfway, far, EDGES, 0.9)
    assert np.nanmin(delays) * 1e9 == pytest.approx(9.2, abs=0.005)


def test_timeout_chain_stuck_high_fails():
    halfway, far = chain_waves([4.8e-9, 4.8e-9, 4.8e-9], [9.6e-9, 9.6e-9, 9.6e-9])
    stuck = (TIME, np.where(TIME > 20e-9, 1.8, far[1]))
    with pytest.raises(ValueError, match="never fell"):
        ramp.timeout_delays(halfway, stuck, EDGES, 0.9)
