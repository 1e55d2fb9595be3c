#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# two_pole.py    Time to the strobe level behind two poles
# ----------------------------------------------------------------------------

import argparse

from review import crossing, positive, report, run, two_pole


def main():
    parser = argparse.ArgumentParser(description="Time to the strobe level behind the diode and input poles.",
                                    epilog="The defaults give the figures of the CIM column design review, Section 2.2.")
    parser.add_argument("--diode-tau", type=positive, default=7.0, help="diode time constant, ns")
    parser.add_argument("--input-tau", type=positive, nargs="+", default=[10.4, 15.6], help="input poles, ns")
    parser.add_argument("--swing", type=positive, default=4.7, help="settled VM - VR, mV")
    parser.add_argument("--level", type=positive, default=4.41, help="strobe level, mV")
    args = parser.parse_args()

    for tau in args.input_tau:
        time = crossing(lambda t: two_pole(t, args.diode_tau, tau), args.level, args.swing)
        report(input_tau_ns=tau, time_ns=time)


if __name__ == "__main__":
    run(main)
