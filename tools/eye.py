#!/usr/bin/env python3
# ==============================================================================
# eye.py    vertical eye and bit errors of a PRBS record
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
import wrdata  # noqa: E402

PHASE_STEPS   = 50        # sampling instants tried per unit interval
MAX_LATENCY   = 8         # unit intervals searched after each sent bit


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path):
    data = wrdata.load(path, 2, RecordError)
    time, volts = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")

    # A step that ngspice cut many times prints as repeated times at ten
    # digits, so keep the last value of each.
    last = np.append(np.diff(time) > 0, True)
    return time[last], volts[last]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(time, volts, rate, bits, first=prbs.PERIOD, start=prbs.START,
            phase_steps=PHASE_STEPS, max_latency=MAX_LATENCY):
    """Best-phase eye over bits[first:], and the errors at that phase.

    The latency runs from the centre of each sent bit to its sampling instant
    and is searched from zero to max_latency unit intervals, or as far as the
    record reaches.
    """
    bits = np.asarray(bits, dtype=int)
    if first >= len(bits):
        raise RecordError("no bits left after the discarded pattern")
    ui = 1.0 / rate
    index = np.arange(first, len(bits))
    expected = bits[first:].astype(bool)
    if expected.all() or not expected.any():
        raise RecordError("pattern holds a single level")
    centres = start + (index + 0.5) * ui
    if time[0] > centres[0]:
        raise RecordError("record starts after the first judged bit")

    reach = int(np.floor((time[-1] - centres[-1]) / ui * phase_steps))
    steps = min(reach, max_latency * phase_steps)
    if steps < phase_steps:
        raise RecordError("record ends less than one unit interval after the last bit")

    best = None
    for step in range(steps + 1):
        latency = step * ui / phase_steps
        sampled = np.interp(centres + latency, time, volts)
        eye = sampled[expected].min() - sampled[~expected].max()
        if best is None or eye > best[0]:
            best = (eye, latency, sampled)

    eye, latency, sampled = best
    errors = int(np.count_nonzero((sampled > 0) != expected))
    return eye, errors, latency


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye opening and bit errors of a PRBS record.")
    parser.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    parser.add_argument("--order", type=int, default=7, choices=sorted(prbs.TAPS),
                        help="PRBS order of the stimulus (default 7)")
    parser.add_argument("--file", default=None,
                        help="wrdata record of time and differential output (default $SIGNOFF_DIR/eye.txt)")
    parser.add_argument("--patterns", type=int, default=prbs.PATTERNS,
                        help=f"PRBS7 patterns sent (default {prbs.PATTERNS})")
    parser.add_argument("--start", type=float, default=prbs.START,
                        help="time of the first bit's leading boundary in s (default 0)")
    parser.add_argument("--first", type=int, default=prbs.PERIOD,
                        help=f"first bit of the eye, the earlier ones discarded (default {prbs.PERIOD})")
    parser.add_argument("--prefix", default="",
                        help="put before every figure name, for a second record of one run")
    args = parser.parse_args(argv)
    if args.prefix and not (args.prefix + "x").isidentifier():
        parser.error("--prefix must be letters, digits and underscores")

    if args.file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("eye.py: no --file and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        args.file = os.path.join(folder, "eye.txt")

    try:
        time, volts = read_record(args.file)
        bits = prbs.pattern_bits(args.patterns, args.order)
        eye, errors, latency = measure(time, volts, args.rate, bits, first=args.first, start=args.start)
    except RecordError as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1

    print(f"{args.prefix}eye_mv = {eye * 1e3:.2f}")
    print(f"{args.prefix}bit_errors = {errors}")
    print(f"{args.prefix}latency_ps = {latency * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
