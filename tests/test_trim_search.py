"""Tests of the trim search model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import trim_search  # noqa: E402


def test_noiseless_search_finds_the_nearest_code():
    rng = np.random.default_rng(3)
    step = 2.2
    offset = np.array([0.0, 10.0, -10.0, 33.3, -47.1])
    assert np.all(np.abs(trim_search.residual(offset, np.zeros_like(offset), step, 0.0, rng)) <= step)


@pytest.mark.parametrize("comparator", [-4.0, 4.0])
def test_comparator_offset_cancels(comparator):
    rng = np.random.default_rng(5)
    offset = np.linspace(-50, 50, 101)
    with_offset = trim_search.search(offset, np.full_like(offset, comparator), 2.2, 0.0, rng)
    without = trim_search.search(offset, np.zeros_like(offset), 2.2, 0.0, rng)
    assert np.max(np.abs(with_offset - without)) <= 1


def test_code_rises_for_a_negative_offset():
    rng = np.random.default_rng(9)
    low = trim_search.search(np.array([20.0]), np.zeros(1), 2.2, 0.0, rng)
    high = trim_search.search(np.array([-20.0]), np.zeros(1), 2.2, 0.0, rng)
    assert high[0] > 31 > low[0]


def test_rails_saturate():
    rng = np.random.default_rng(11)
    codes = trim_search.search(np.array([-100.0, 100.0]), np.zeros(2), 2.2, 0.0, rng)
    assert codes.tolist() == [63, 0]


def test_noise_widens_the_residual():
    rng = np.random.default_rng(13)
    offset = rng.uniform(-60, 60, 20000)
    zero = np.zeros_like(offset)
    quiet = np.abs(trim_search.residual(offset, zero, 2.2, 0.0, rng)).max()
    noisy = np.abs(trim_search.residual(offset, zero, 2.2, 1.0, rng)).max()
    assert quiet <= 2.2 < noisy


def test_unsettled_step_flips_a_close_decision():
    print("settling: trial 16 sits 0.3 mV under zero right after code 32 at +15.7 mV")
    rng = np.random.default_rng(1)
    offset = np.array([15.2])
    settled_a, _ = trim_search.passes(offset, 0.0, 1.0, 0.0, rng)
    late_a, _ = trim_search.passes(offset, 0.0, 1.0, 0.0, rng, settling=0.1)
    assert settled_a[0] == 16
    assert late_a[0] == 15
