"""Tests of the scaled noise estimate"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import noise_bench  # noqa: E402

NOISE_LOG = "lo_hold_v = 0.377\nnf_static_db = 3.9638\nout_noise_nv = 14.32\ndivider_static = 1.0\n"
MIXING = {"divider": 0.797, "rf_factor": 1.052, "switching": 0.486}


def test_square_wave_gives_the_old_estimate():
    print("ideal switching and an unchanged divider: F_static times pi^2/4")
    factor = model_bench.ssb_noise_factor(2.5, 0.9, 0.9, 1.0, 2 / math.pi)
    assert factor == pytest.approx(2.5 * math.pi ** 2 / 4, rel=1e-12)


def test_known_answer_at_the_recorded_factors():
    print("static 3.96 dB scaled by D 0.797, k_rf 1.052 and c_sw 0.486")
    # path 0.797 x 1.052 x 0.486 = 0.40748; F = 2.4674 + (2.4915 - 1) / 0.40748^2 = 11.450
    figures = model_bench.noise_figures(NOISE_LOG, MIXING)
    assert figures["nf_square_db"] == pytest.approx(3.9638 + 3.9224, abs=1e-3)
    assert 10 ** (figures["nf_ssb_db"] / 10) == pytest.approx(11.450, rel=1e-3)
    assert figures["nf_ssb_db"] == pytest.approx(10.588, abs=0.005)


def test_static_divider_lowers_the_device_part():
    print("a static divider of 0.9 takes the device part down by 0.81")
    plain = model_bench.ssb_noise_factor(2.4915, 1.0, 0.797, 1.052, 0.486)
    divided = model_bench.ssb_noise_factor(2.4915, 0.9, 0.797, 1.052, 0.486)
    share = model_bench.SOURCE_NOISE_SHARE
    assert divided - share == pytest.approx(0.81 * (plain - share), rel=1e-12)


def test_missing_or_bad_inputs_fail():
    print("noise log without the divider, a NaN, a factor below 1, a zero path factor")
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(NOISE_LOG.replace("divider_static = 1.0\n", ""), MIXING)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(NOISE_LOG.replace("3.9638", "nan"), MIXING)
    with pytest.raises(model_bench.BenchError):
        model_bench.ssb_noise_factor(0.8, 1.0, 0.797, 1.052, 0.486)
    with pytest.raises(model_bench.BenchError):
        model_bench.ssb_noise_factor(2.5, 1.0, 0.797, 1.052, 0.0)
    with pytest.raises(KeyError):
        model_bench.noise_figures(NOISE_LOG, {"divider": 0.797, "switching": 0.486})


def test_bench_without_signoff_fails(monkeypatch):
    print("the noise bench outside signoff")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        noise_bench.main()
    assert stop.value.code not in (0, None)
