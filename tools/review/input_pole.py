#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# input_pole.py    Comparator input pole through the load resistor
# ----------------------------------------------------------------------------

import argparse
import math

from review import positive, report, run

SATURATED_SHARE = 2.0 / 3.0


def main():
    parser = argparse.ArgumentParser(description="Comparator input pole through R_L.",
                                    epilog="The defaults give the figures of the CIM column design review, Section 2.2.")
    parser.add_argument("--full-scale", type=positive, default=0.8, help="VM at full scale, V")
    parser.add_argument("--ports", type=positive, default=18, help="read ports on at full scale")
    parser.add_argument("--unit", type=positive, default=8.0, help="unit current, uA")
    parser.add_argument("--ratio", type=positive, default=4.0, help="read-out mirror ratio")
    parser.add_argument("--area", type=positive, default=40.0, help="input gate area per side, um2")
    parser.add_argument("--density", type=positive, default=17.5, help="gate oxide capacitance, fF/um2")
    parser.add_argument("--after", type=positive, nargs="+", default=[1.0, 30.0], help="times after a kick, ns")
    parser.add_argument("--push", type=positive, default=0.2, help="kickback step on an input, V")
    parser.add_argument("--imbalance", type=positive, default=1.0, help="kickback difference of the sides, %%")
    args = parser.parse_args()

    load = args.full_scale / (args.ports * args.unit * 1e-6 / args.ratio)
    report(load_kohm=load / 1e3)

    # whole oxide, then the saturated share
    oxide = args.area * args.density
    for gate, capacitance in (("whole", oxide), ("saturated", SATURATED_SHARE * oxide)):
        tau = load * capacitance * 1e-6
        for after in args.after:
            print(f"gate = {gate}  ", end="")
            report(capacitance_ff=capacitance, tau_ns=tau, after_ns=after, left=math.exp(-after / tau))

    report(kickback_mv=1e3 * args.push * args.imbalance / 100.0)


if __name__ == "__main__":
    run(main)
