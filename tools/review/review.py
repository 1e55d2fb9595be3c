# ----------------------------------------------------------------------------
# review.py    Step responses and output rows of the review scripts
# ----------------------------------------------------------------------------

import argparse
import math
import sys

# ============================================================================
# Arguments and output
# ============================================================================


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number: {text!r}")
    return value


def whole(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a whole number: {text!r}")
        if value < least:
            raise argparse.ArgumentTypeError(f"less than {least}: {text!r}")
        return value
    return parse


def report(**figures):
    print("  ".join(f"{name} = {format(value, '.4g')}" for name, value in figures.items()))


def run(main):
    try:
        main()
    except ValueError as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)


# ============================================================================
# Step responses
# ============================================================================


def single_pole(time, tau):
    return 1.0 - math.exp(-time / tau)


# Equal poles are taken apart, because the general form divides by their
# difference and loses every digit as the two approach.
def two_pole(time, first, second):
    if abs(first - second) <= 1e-6 * max(first, second):
        tau = 0.5 * (first + second)
        return 1.0 - (1.0 + time / tau) * math.exp(-time / tau)
    return 1.0 - (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)


# Time at which VM - VR, stepping from -swing to +swing along a monotonic
# response, first reaches level. A level outside the swing is never reached.
def crossing(response, level, swing):
    fraction = (level + swing) / (2.0 * swing)
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"{level:g} mV is never reached on a step from {-swing:g} mV to {swing:g} mV")

    low, high = 0.0, 1.0
    for _ in range(200):
        if response(high) >= fraction:
            break
        low, high = high, 2.0 * high
    else:
        raise ValueError(f"{level:g} mV is not reached within {high:g} ns")

    for _ in range(200):
        middle = 0.5 * (low + high)
        if response(middle) >= fraction:
            high = middle
        else:
            low = middle
    return high
