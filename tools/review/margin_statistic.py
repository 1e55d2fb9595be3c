#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margin_statistic.py    Worst-of-pair margin against a single case
# ----------------------------------------------------------------------------

import argparse
import math

import numpy

from review import positive, report, run, whole


# gain error d adds to one threshold case and takes from the other
def worst_of_pair(swing, offsets):
    return numpy.minimum(swing + offsets, swing - offsets)


def statistic(values):
    return values.mean() - 3.0 * values.std()


def main():
    parser = argparse.ArgumentParser(description="Margin statistic of the worst of two cases against one case.",
                                    epilog="The defaults give the figures of the CIM column design review, Section 2.4.")
    parser.add_argument("--swing", type=positive, default=4.7, help="nominal margin S, mV")
    parser.add_argument("--sigma", type=positive, nargs="+", default=[1.2, 0.97], help="sigmas of d, mV")
    parser.add_argument("--limit", type=positive, default=1.5, help="margin limit of dec_margin, mV")
    parser.add_argument("--draws", type=whole(2), default=1_000_000, help="draws of d per sigma")
    parser.add_argument("--seed", type=whole(0), default=1, help="seed of every sigma's draws")
    args = parser.parse_args()

    # draws, one seeded generator per sigma
    for sigma in args.sigma:
        generator = numpy.random.default_rng(args.seed)
        offsets = generator.normal(0.0, sigma, args.draws)
        worst = worst_of_pair(args.swing, offsets)
        pair = statistic(worst)
        report(sigma_mv=sigma,
               pair_mean=worst.mean(),
               pair_std=worst.std(),
               pair_figure=pair,
               single_figure=statistic(args.swing + offsets),
               pair_sigmas=(args.swing - pair) / sigma)

    # folded normal, closed form
    mean = math.sqrt(2.0 / math.pi)
    spread = math.sqrt(1.0 - 2.0 / math.pi)
    report(folded_mean_sigmas=mean, folded_std_sigmas=spread, folded_pair_sigmas=mean + 3.0 * spread)
    report(pair_sigma_limit_mv=(args.swing - args.limit) / (mean + 3.0 * spread),
           single_sigma_limit_mv=(args.swing - args.limit) / 3.0)


if __name__ == "__main__":
    run(main)
