"""Code checks, power and time-out of the converter's ramp bench."""

import numpy as np

BITS = 5
CODES = 1 << BITS


def ramp_inputs(fs_vpp, samples=128):
    """Differential input of each kept sample: full scale plus half an LSB past each end."""
    lsb = fs_vpp / CODES
    return np.linspace(-fs_vpp / 2 - lsb / 2, fs_vpp / 2 + lsb / 2, samples)


def ideal_code(vid, fs_vpp):
    return np.clip(np.floor(CODES * (np.asarray(vid) / fs_vpp + 0.5)), 0, CODES - 1).astype(int)


def codes_from_bits(time, bits, clock_edges, period):
    """Code held by the output register half a period after each clock edge.

    bits is a list of (time, voltage) pairs, MSB first, each judged against half the highest voltage seen on it.
    """
    codes = []
    for edge in clock_edges:
        at = edge + period / 2
        if at > time[-1]:
            raise ValueError(f"no output data at {at:.4g} s, the run ends at {time[-1]:.4g} s")
        code = 0
        for bit_time, voltage in bits:
            level = np.interp(at, bit_time, voltage)
            code = (code << 1) | int(level > voltage.max() / 2)
        codes.append(code)
    return np.array(codes)


def missing_codes(codes, vid, fs_vpp):
    """Codes that never appear within one LSB of the inputs they stand for.

    A code seen only far from its own input band (a converter stuck in the other range, say) counts as missing.
    """
    codes = np.asarray(codes)
    vid = np.asarray(vid)
    if codes.shape != vid.shape or codes.size == 0:
        raise ValueError("codes and inputs must be equal, non-empty lists")
    lsb = fs_vpp / CODES
    low_edge = -fs_vpp / 2 + np.arange(CODES) * lsb
    missing = 0
    for code in range(CODES):
        low = -np.inf if code == 0 else low_edge[code] - lsb
        high = np.inf if code == CODES - 1 else low_edge[code] + 2 * lsb
        near = (codes == code) & (vid >= low) & (vid <= high)
        missing += not near.any()
    return missing


def code_reversals(codes):
    """Samples whose code falls below the code of the sample before."""
    codes = np.asarray(codes)
    return int(np.sum(np.diff(codes) < 0))


def _ramp_samples(codes, vid):
    """Codes and inputs as arrays, checked to be equal lists of two samples or more on a rising ramp."""
    codes = np.asarray(codes)
    vid = np.asarray(vid, dtype=float)
    if codes.shape != vid.shape or codes.size < 2:
        raise ValueError("codes and inputs must be equal lists of two samples or more")
    if np.any(np.diff(vid) <= 0):
        raise ValueError("ramp inputs must increase")
    return codes, vid


def transition_errors(codes, vid, fs_vpp):
    """Distance in LSB from each transition's ideal place to the midpoint of the two samples that bracket it.

    Transition k lies between codes k - 1 and k, ideally at -fs_vpp/2 + k LSB. Every adjacent pair of samples
    whose codes straddle it, rising or falling, brackets it, and the worst of those midpoints counts. A transition
    that the ramp never crosses lies beyond one end, and is placed half a step past that end.
    """
    codes, vid = _ramp_samples(codes, vid)
    if np.any((codes < 0) | (codes >= CODES)) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}")
    step = np.diff(vid)
    lsb = fs_vpp / CODES
    middle = (vid[:-1] + vid[1:]) / 2
    errors = np.empty(CODES - 1)
    for k in range(1, CODES):
        below = codes < k
        crossing = below[:-1] != below[1:]
        if crossing.any():
            places = middle[crossing]
        elif below.all():
            places = np.array([vid[-1] + step[-1] / 2])
        else:
            places = np.array([vid[0] - step[0] / 2])
        ideal = -fs_vpp / 2 + k * lsb
        errors[k - 1] = np.max(np.abs(places - ideal)) / lsb
    return errors


def transfer_fit(codes, vid, fs_vpp):
    """Straight line through the transitions: gain, offset in LSB, and the largest transition error left in LSB.

    Each transition is placed at the midpoint of the first pair of samples that brackets it on the way up. A gain
    above 1 means transitions sit closer to mid-scale than ideal, as when the references act small. The offset is
    positive when the transitions sit above their ideal places.
    """
    codes, vid = _ramp_samples(codes, vid)
    lsb = fs_vpp / CODES
    ideal = []
    found = []
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size == 0 or above[0] == 0:
            continue
        first = above[0]
        ideal.append(-fs_vpp / 2 + k * lsb)
        found.append((vid[first - 1] + vid[first]) / 2)
    if len(found) < 2:
        raise ValueError("the ramp crosses fewer than two transitions")
    ideal = np.array(ideal)
    found = np.array(found)
    slope, intercept = np.polyfit(ideal, found, 1)
    left = found - (slope * ideal + intercept)
    return 1 / slope, intercept / lsb, np.max(np.abs(left)) / lsb


def rising_edges(time, voltage):
    """Times of the samples where a logic wave first lies above half its highest voltage."""
    high = voltage > voltage.max() / 2
    return time[1:][high[1:] & ~high[:-1]]


def search_times(time, done, edges):
    """Time from each sampling edge to the rise of done that ends its search."""
    rises = rising_edges(time, done)
    result = []
    for start, stop in zip(edges, list(edges[1:]) + [np.inf]):
        inside = rises[(rises > start) & (rises < stop)]
        if inside.size == 0:
            raise ValueError(f"no end of search between {start:.4g} s and the next sampling edge")
        result.append(inside[0] - start)
    return np.array(result)


def average_power(supplies, start, periods, period):
    """Power averaged over whole clock periods from start; supplies holds (volts, time, current drawn)."""
    stop = start + periods * period
    total = 0.0
    for volts, time, current in supplies:
        if time[0] > start or time[-1] < stop:
            raise ValueError("the waveform does not cover the averaging window")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        total += volts * np.trapezoid(values, grid)
    return total / (stop - start)


def crossings(time, voltage, level, rising=True):
    """Times at which a wave crosses level in one direction, interpolated between the samples around each crossing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage > level
    if rising:
        index = np.nonzero(above[1:] & ~above[:-1])[0]
    else:
        index = np.nonzero(~above[1:] & above[:-1])[0]
    before, after = voltage[index], voltage[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def timed_out(valid, timeout, edges, level):
    """Whether each conversion ended on the time-out.

    valid and timeout are (time, voltage) pairs of dec_valid and the time-out net, and edges holds one sampling edge
    more than there are conversions. A conversion counts when dec_valid reads low at the next sampling edge or when
    the time-out net rises before it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need the sampling edges of one conversion and the next")
    for name, (time, _) in (("dec_valid", valid), ("time-out", timeout)):
        if time[0] > edges[0] or time[-1] < edges[-1]:
            raise ValueError(f"the {name} wave does not cover the conversions")
    low = np.interp(edges[1:], *valid) < level
    rises = crossings(*timeout, level)
    fired = np.array([np.any((rises > start) & (rises <= stop)) for start, stop in zip(edges[:-1], edges[1:])])
    return low | fired


def timeout_delays(halfway, far, edges, level):
    """Time-out delay after each sampling edge, read from the chain's far end, or nan where it cannot be read.

    The chain turns round where halfway rises, and the time-out rises one gate after the far end falls. A search
    that ends first clears halfway, but the pass down from the far end still runs and falls at the same moment, so
    the delay reads in every conversion whose chain turned. Where the search ended before the far end was reached,
    the chain never turned and the conversion gives nothing.
    """
    edges = np.asarray(edges, dtype=float)
    turns = crossings(*halfway, level)
    falls = crossings(*far, level, rising=False)
    delays = np.full(edges.size - 1, np.nan)
    for number, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        turn = turns[(turns > start) & (turns < stop)]
        if turn.size == 0:
            continue
        fall = falls[(falls > turn[0]) & (falls < stop)]
        if fall.size == 0:
            raise ValueError(f"the time-out chain turned at {turn[0]:.4g} s and its far end never fell")
        delays[number] = fall[0] - start
    return delays
