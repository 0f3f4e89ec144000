"""Untrimmed comparator offsets of a mismatch run of the cal bench: each sample's log gives two."""

import pathlib
import re
import statistics
import sys

FIGURE = re.compile(r"^(offset_lo|offset_hi)\s*=\s*(\S+)\s*$")


class OffsetError(ValueError):
    pass


def read_offsets(log):
    """Return (offset_lo, offset_hi) in mV from one run.log of the cal bench."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise OffsetError(f"{log}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"{log}: {match.group(1)} is not a number") from None
    missing = [name for name in ("offset_lo", "offset_hi") if name not in found]
    if missing:
        raise OffsetError(f"{log}: no {' or '.join(missing)}")
    return found["offset_lo"], found["offset_hi"]


def summarize(run_folder, least=30):
    """Mean and sigma (n - 1) over both comparators of every sample under run_folder."""
    logs = sorted(pathlib.Path(run_folder).glob("*_sample_*/run.log"))
    if len(logs) < least:
        raise OffsetError(f"{run_folder}: {len(logs)} sample logs, at least {least} needed")
    offsets = [value for log in logs for value in read_offsets(log)]
    return len(logs), statistics.mean(offsets), statistics.stdev(offsets), max(abs(v) for v in offsets)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m phebe.offsets RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        samples, mean, sigma, largest = summarize(argv[1])
    except OffsetError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    print(f"samples = {samples}")
    print(f"comparators = {2 * samples}")
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_largest_mv = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
