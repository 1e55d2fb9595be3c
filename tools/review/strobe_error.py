#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strobe_error.py    Wrong decisions and single-pole settling at the strobe
# ----------------------------------------------------------------------------

import argparse
import math

from review import crossing, positive, report, run, single_pole


def wrong_decisions(level, sigma):
    return 0.5 * math.erfc(level / sigma / math.sqrt(2.0))


def main():
    parser = argparse.ArgumentParser(description="Wrong decisions and settling at the strobe, ss_hot, full scale.",
                                    epilog="The defaults give the figures of the CIM column design review, Section 2.1.")
    parser.add_argument("--total-sigma", type=positive, default=1.09, help="sigma at the comparator, mV")
    parser.add_argument("--readout-sigma", type=positive, default=0.97, help="read-out sigma, mV")
    parser.add_argument("--limit", type=positive, default=1.5, help="margin limit of dec_margin, mV")
    parser.add_argument("--swing", type=positive, default=4.7, help="settled VM - VR, mV")
    parser.add_argument("--tau", type=positive, default=7.0, help="diode time constant, ns")
    args = parser.parse_args()

    strobe = args.limit + 3.0 * args.readout_sigma

    # wrong decisions at the strobe
    for level in (args.limit, strobe, args.swing):
        report(level_mv=level,
               distance_sigma=level / args.total_sigma,
               wrong=wrong_decisions(level, args.total_sigma))

    # settling from the opposite answer
    times = []
    for level in (args.limit, strobe):
        time = crossing(lambda t: single_pole(t, args.tau), level, args.swing)
        times.append(time)
        report(settle_level_mv=level, time_ns=time, time_tau=time / args.tau)
    report(added_ns=times[1] - times[0])


if __name__ == "__main__":
    run(main)
