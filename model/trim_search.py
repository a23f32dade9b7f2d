#!/usr/bin/env python3
"""Two-pass trim search with noisy decisions"""

import argparse

import numpy as np

BITS = 6
TOP_CODE = (1 << BITS) - 1
ZERO_CODE = TOP_CODE / 2


def passes(offset_mv, comparator_mv, step_mv, sigma_mv, rng, settling=0.0):
    """Codes that pass A and pass B end at, for arrays of IF and comparator offsets.

    The IF offset at code k is offset + (k - 31.5) step. Pass A sees it plus the comparator's
    offset. Pass B sees it through swapped inputs and inverts the decision. Each decision
    adds an independent Gaussian noise sample of sigma_mv. With settling above zero, the
    preamplifier's input still holds that share of its step from the previous decision's
    input (code 32 before the first).
    """
    offset_mv = np.asarray(offset_mv, dtype=float)
    previous = offset_mv + (32 - ZERO_CODE) * step_mv
    codes = []
    for swapped in (False, True):
        code = np.zeros(offset_mv.shape, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            level = offset_mv + (trial - ZERO_CODE) * step_mv
            seen = -level if swapped else level
            seen_late = seen + settling * (previous - seen)
            previous = seen
            noise = rng.normal(0.0, sigma_mv, offset_mv.shape) if sigma_mv > 0 else 0.0
            decision = seen_late + comparator_mv + noise > 0
            too_high = ~decision if swapped else decision
            code = np.where(too_high, code, trial)
        codes.append(code)
    return codes[0], codes[1]


def final_code(code_a, code_b):
    return (np.asarray(code_a) + np.asarray(code_b) + 1) // 2


def saturated(code_a, code_b):
    """trim_sat: both passes ended at the same rail."""
    code_a = np.asarray(code_a)
    code_b = np.asarray(code_b)
    return (code_a == code_b) & ((code_a == 0) | (code_a == TOP_CODE))


def search(offset_mv, comparator_mv, step_mv, sigma_mv, rng):
    return final_code(*passes(offset_mv, comparator_mv, step_mv, sigma_mv, rng))


def residual(offset_mv, comparator_mv, step_mv, sigma_mv, rng):
    """IF offset left at the final code, in mV."""
    final = search(offset_mv, comparator_mv, step_mv, sigma_mv, rng)
    return np.asarray(offset_mv) + (final - ZERO_CODE) * step_mv


def outcome(arguments, sigma_mv):
    """Largest residual, share over the limit with the other terms aligned, and share flagged."""
    rng = np.random.default_rng(arguments.seed)
    offset = rng.uniform(-arguments.capture_mv, arguments.capture_mv, arguments.trials)
    comparator = rng.normal(0.0, arguments.comparator_sigma_mv, arguments.trials)
    code_a, code_b = passes(offset, comparator, arguments.step_mv, sigma_mv, rng, arguments.settling)
    left = np.abs(offset + (final_code(code_a, code_b) - ZERO_CODE) * arguments.step_mv)
    over = np.mean(left + arguments.other_mv > arguments.limit_mv)
    return float(left.max()), float(over), float(np.mean(saturated(code_a, code_b)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual offset of the two-pass trim search with noisy decisions")
    parser.add_argument("--step-mv", type=float, default=2.45, help="largest trim step")
    parser.add_argument("--sigma-mv", type=float, default=0.525, help="decision noise, rms (model bench at tt)")
    parser.add_argument("--comparator-sigma-mv", type=float, default=1.16)
    parser.add_argument("--capture-mv", type=float, default=59.0, help="IF offsets drawn evenly up to this")
    parser.add_argument("--other-mv", type=float, default=0.3 + 0.52 + 0.2,
                        help="swap residual, sampled LO ripple and DAC settling, taken as aligned")
    parser.add_argument("--settling", type=float, default=0.0,
                        help="share of the previous decision's input step not yet settled at the latch")
    parser.add_argument("--limit-mv", type=float, default=4.0)
    parser.add_argument("--share", type=float, default=1e-4, help="largest share of parts over the limit")
    parser.add_argument("--trials", type=int, default=2000000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    # the case as given
    print(f"trim search: {arguments.trials} parts, seed {arguments.seed}, offsets to "
          f"+-{arguments.capture_mv:g} mV, comparator sigma {arguments.comparator_sigma_mv:g} mV, "
          f"step {arguments.step_mv:g} mV, other terms {arguments.other_mv:.2f} mV", flush=True)
    quiet_largest, quiet_over, _ = outcome(arguments, 0.0)
    print(f"trim search: no decision noise: largest residual {quiet_largest:.3f} mV, "
          f"share over {arguments.limit_mv:g} mV {quiet_over:.2e}", flush=True)
    largest, over, flagged = outcome(arguments, arguments.sigma_mv)
    print(f"trim search: {arguments.sigma_mv:g} mV rms decision noise: largest residual {largest:.3f} mV, "
          f"share over {arguments.limit_mv:g} mV {over:.2e}, share flagged by trim_sat {flagged:.2e}", flush=True)
    print(f"share_over = {over:.6g}")
    if over < arguments.share:
        print(f"trim search: under the {arguments.share:g} share", flush=True)
        return

    # bisect the noise that meets the share, on the same draws
    if quiet_over >= arguments.share:
        print("trim search: the share is missed even without decision noise", flush=True)
        return
    low, high = 0.0, arguments.sigma_mv
    for _ in range(12):
        middle = (low + high) / 2
        _, share, _ = outcome(arguments, middle)
        print(f"trim search: {middle:.4f} mV rms gives {share:.2e}", flush=True)
        low, high = (middle, high) if share < arguments.share else (low, middle)
    print(f"trim search: decision noise must stay under {low:.3f} mV rms", flush=True)
    print(f"sigma_needed_mv = {low:.4g}")


if __name__ == "__main__":
    main()
