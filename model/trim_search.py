#!/usr/bin/env python3
"""Residual offset of the two-pass trim search with noisy decisions."""

import argparse

import numpy as np

BITS = 6
ZERO_CODE = 31.5


def search(offset_mv, comparator_mv, step_mv, sigma_mv, rng):
    """Final codes of the two-pass search for arrays of IF and comparator offsets.

    The IF offset at code k is offset + (k - 31.5) step. Pass A sees it plus the comparator's
    offset; pass B sees it through swapped inputs and inverts the decision. Each decision
    adds an independent Gaussian noise sample of sigma_mv.
    """
    results = []
    for swapped in (False, True):
        code = np.zeros(offset_mv.shape, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            level = offset_mv + (trial - ZERO_CODE) * step_mv
            noise = rng.normal(0.0, sigma_mv, offset_mv.shape)
            positive = (level + comparator_mv + noise > 0) if not swapped else ~(-level + comparator_mv + noise > 0)
            code = np.where(positive, code, trial)
        results.append(code)
    return (results[0] + results[1] + 1) // 2


def residual(offset_mv, comparator_mv, step_mv, sigma_mv, rng):
    """IF offset left at the final code, in mV."""
    final = search(offset_mv, comparator_mv, step_mv, sigma_mv, rng)
    return offset_mv + (final - ZERO_CODE) * step_mv


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-mv", type=float, nargs="+", default=[1.95, 2.21, 2.45])
    parser.add_argument("--sigma-mv", type=float, nargs="+", default=[0.0, 0.58])
    parser.add_argument("--comparator-mv", type=float, default=5.0, help="comparator offsets drawn up to this")
    parser.add_argument("--range-mv", type=float, default=60.0, help="IF offsets drawn up to this")
    parser.add_argument("--margin-mv", type=float, default=1.02, help="other residual terms, taken as aligned")
    parser.add_argument("--limit-mv", type=float, default=4.0)
    parser.add_argument("--trials", type=int, default=200000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    rng = np.random.default_rng(args.seed)
    print(f"trim search: {args.trials} trials a case, seed {args.seed}, other terms {args.margin_mv} mV")
    for step in args.step_mv:
        for sigma in args.sigma_mv:
            offset = rng.uniform(-args.range_mv, args.range_mv, args.trials)
            comparator = rng.uniform(-args.comparator_mv, args.comparator_mv, args.trials)
            left = np.abs(residual(offset, comparator, step, sigma, rng))
            over = np.mean(left + args.margin_mv > args.limit_mv)
            print(f"step {step:.2f} mV, noise {sigma:.2f} mV rms: largest residual {left.max():.2f} mV, "
                  f"share over {args.limit_mv:g} mV with the other terms {over:.5f}")


if __name__ == "__main__":
    main()
