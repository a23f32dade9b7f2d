"""Tests of the ember-mixer model and its bench"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import ember_model  # noqa: E402
import model_bench  # noqa: E402
import trim_search  # noqa: E402


def write_wrdata(path, names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def linear_parameters(**changes):
    """Parameters of a model with linear blocks and known gains."""
    sweep = np.linspace(-1.0, 1.0, 201)
    values = dict(
        corner="tt", divider=0.8, gm_dc=0.04, switching=2 / math.pi, rf_factor=1.0,
        quad_vin=sweep.tolist(), quad_iout=(0.04 * sweep).tolist(),
        load_ohms=120.0, if_gain=2.0, follower_gain=0.7, poles_hz=[1e13, 1e13, 1e13],
        chain_vmix=sweep.tolist(), chain_vout=(1.4 * sweep).tolist(),
        dac_levels_v={"0": -0.07, "31": -0.0011, "32": 0.0011, "63": 0.07},
        nf_ssb_db=8.0, out_noise_nv=12.0, comparator_enbw_hz=1e9, comparator_noise_mv=0.3,
    )
    values.update(changes)
    values.setdefault("chain_vifa", (2.0 * np.asarray(values["chain_vmix"])).tolist())
    return ember_model.Parameters(**values)


# Gain

def test_one_db_input_of_a_cubic():
    print("1 dB compression input of y = x - x^3/3 against its describing function")
    # the fundamental gain is 1 - A^2/4, which falls by 1 dB at A = 0.6594
    sweep = np.linspace(-0.9, 0.9, 1801)
    assert ember_model.one_db_input(sweep, sweep - sweep ** 3 / 3) == pytest.approx(0.6594, abs=1e-3)
    assert ember_model.one_db_input(sweep, 3 * sweep) is None


def test_budget_of_linear_blocks():
    print("chain budget of linear blocks: gains multiply and nothing compresses")
    model = ember_model.Model(linear_parameters())
    rows = model.budget(-15)
    assert [row["stage"] for row in rows] == ["RF divider", "quad and switching", "IF stage", "followers"]
    assert rows[1]["gain"] == pytest.approx(0.04 * 2 / math.pi * 120.0, rel=1e-9)
    assert rows[2]["gain"] == 2.0 and rows[3]["gain"] == 0.7
    emf = ember_model.emf_peak(-15)
    assert rows[-1]["output_v"] == pytest.approx(emf * 0.8 * 0.04 * 2 / math.pi * 120.0 * 2.0 * 0.7, rel=2e-3)
    assert all(abs(row["compression_db"]) < 0.01 for row in rows)
    for earlier, later in zip(rows, rows[1:]):
        assert later["input_v"] == pytest.approx(earlier["output_v"], rel=2e-3)


def test_gain_by_hand():
    print("gain of ideal blocks against a hand calculation")
    # 0.04 S x 2/pi x 120 ohm x 2 x 0.7 = 4.278 V/V from the EMF, and 4 x 4.278^2 in power
    gain = ember_model.conversion_gain_db(1.0, 0.04, 2 / math.pi, 120.0, 2.0, 0.7)
    assert gain == pytest.approx(18.645, abs=0.01)


def test_model_gain_matches_the_chain():
    print("model gain of linear blocks against the chain's equation")
    model = ember_model.Model(linear_parameters())
    expected = ember_model.conversion_gain_db(0.8, 0.04, 2 / math.pi, 120.0, 2.0, 0.7, model.rolloff(1e9))
    assert model.gain_db(-30) == pytest.approx(expected, abs=0.01)
    assert model.small_signal_gain_db() == pytest.approx(expected, abs=0.01)
    # dBm of the output by hand: 0.8 x 28.28 mV x 0.04 x 2/pi x 120 x 1.4 = 96.8 mV peak
    assert model.output_amplitude(-30) == pytest.approx(0.0968, rel=2e-3)


def test_emf_of_the_source():
    print("EMF of -30 dBm available from 100 ohm")
    assert ember_model.emf_peak(-30) == pytest.approx(math.sqrt(0.8e-3), rel=1e-9)
    assert ember_model.load_dbm(math.sqrt(2 * 100 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_describing_gain_of_a_cubic():
    print("describing gain of v - v^3/3 and of an inverting copy")
    v = np.linspace(-1, 1, 2001)
    # the fundamental of (A cos)^3 is 3/4 A^3, so the gain is 1 - A^2/4
    assert ember_model.describing_gain(v, v - v ** 3 / 3, 0.4) == pytest.approx(0.96, abs=1e-4)
    assert ember_model.describing_gain(v, -(v - v ** 3 / 3), 0.4) == pytest.approx(-0.96, abs=1e-4)
    assert ember_model.compression(v, -(v - v ** 3 / 3), 0.4) == pytest.approx(0.96, abs=1e-3)


def test_p1db_of_a_hard_limiter():
    print("1 dB compression of a chain that clips at 0.25 V")
    clip = 0.25
    vmix = np.linspace(-2.0, 2.0, 4001)
    vout = 1.4 * np.clip(vmix, -clip / 1.4, clip / 1.4)
    model = ember_model.Model(linear_parameters(chain_vmix=vmix.tolist(), chain_vout=vout.tolist()))

    # an ideal limiter's gain falls to 0.891 (1 dB) at 1.2595 times its knee
    def limiter(ratio):
        knee = 1 / ratio
        return 2 / math.pi * (math.asin(knee) + knee * math.sqrt(1 - knee ** 2))

    knee_ratio = 1.2595
    assert limiter(knee_ratio) == pytest.approx(10 ** (-1 / 20), abs=2e-4)
    mix_at_p1db = knee_ratio * clip / 1.4
    linear_mix = 0.8 * 0.04 * (2 / math.pi) * 120.0
    expected_dbm = 20 * math.log10(mix_at_p1db / linear_mix / math.sqrt(0.8e-3)) - 30
    assert model.p1db_dbm() == pytest.approx(expected_dbm, abs=0.05)


def test_switching_of_a_square_wave(tmp_path):
    print("switching factor, divider and RF factor from a synthetic mixing run")
    time = np.linspace(0, 3e-9, 60001)
    gm, step, rf_amplitude, conversion = 0.04, 0.008, 0.02, 0.03
    square = np.sign(np.sin(2 * np.pi * 27e9 * time))
    vin = step + rf_amplitude * np.cos(2 * np.pi * 28e9 * time)
    iout = gm * step * square + conversion * rf_amplitude * np.cos(2 * np.pi * 1e9 * time)
    lo = 0.4 * np.sin(2 * np.pi * 27e9 * time)
    write_wrdata(tmp_path / "mixing.txt", ["time", "vin", "iout", "lo"], [time, vin, iout, lo])
    log = "held_step_a = 3.3e-4\nheld_zero_a = 1e-5\nheld_vin_v = 0.008\nheld_level_v = 2.2\nmixing_level_v = 2.2\n"
    quad = (np.linspace(-1, 1, 101), gm * np.linspace(-1, 1, 101))
    figures = model_bench.mixing_figures(tmp_path / "mixing.txt", log, -30, gm, quad)
    assert figures["switching"] == pytest.approx(2 / math.pi, rel=2e-3)
    assert figures["divider"] == pytest.approx(rf_amplitude / math.sqrt(0.8e-3), rel=1e-3)
    assert figures["rf_factor"] == pytest.approx(conversion / (2 / math.pi * gm), rel=3e-3)
    assert figures["lo_v"] == pytest.approx(0.4, rel=1e-3)


def test_spectrum_agrees_with_the_gain():
    print("IF line of the time-domain model against the describing-function gain")
    model = ember_model.Model(linear_parameters(switching=0.5))
    freq, level = model.spectrum([(-40.0, 28e9)], 27e9, 1.024e12, 1024)
    assert ember_model.line_level(freq, level, 1e9) + 40 == pytest.approx(model.gain_db(-40), abs=0.05)


# Roll-off

def test_two_pole_rolloff():
    print("two poles at 10 GHz and 20 GHz")
    response = ember_model.pole_response(np.array([10e9]), [10e9, 20e9])
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2) / math.sqrt(1.25), rel=1e-9)
    model = ember_model.Model(linear_parameters(poles_hz=[10e9, 20e9, 1e15]))
    droop = 10 * math.log10((1 + 0.4 ** 2) * (1 + 0.2 ** 2) / ((1 + 0.05 ** 2) * (1 + 0.025 ** 2)))
    assert model.droop_db() == pytest.approx(droop, abs=1e-6)


def test_pole_fit_recovers_a_known_pole():
    print("fit of a 12 GHz pole behind 240 ohm")
    freq = np.geomspace(0.2e9, 8e9, 30)
    gain, pole, error_db = ember_model.fit_pole(freq, 240 / np.sqrt(1 + (freq / 12e9) ** 2))
    assert gain == pytest.approx(240, rel=1e-4)
    assert pole == pytest.approx(12e9, rel=1e-3)
    assert error_db < 1e-3


# Trim search

@pytest.mark.parametrize("comparator, codes", [(2.5, (25, 27)), (-2.5, (27, 25))])
def test_search_codes_by_hand(comparator, codes):
    print(f"search of a 10 mV offset with a {comparator} mV comparator offset")
    rng = np.random.default_rng(1)
    # level(k) = 10 + (k - 31.5) 2 mV; pass A stops below -2.5 mV, pass B below +2.5 mV
    code_a, code_b = trim_search.passes(np.array([10.0]), comparator, 2.0, 0.0, rng)
    assert (int(code_a[0]), int(code_b[0])) == codes
    assert int(trim_search.final_code(code_a, code_b)[0]) == 26


def test_search_rails_and_saturation():
    print("both rails and the trim_sat rule")
    rng = np.random.default_rng(2)
    code_a, code_b = trim_search.passes(np.array([-100.0, 100.0]), 0.0, 2.0, 0.0, rng)
    assert code_a.tolist() == [63, 0] and code_b.tolist() == [63, 0]
    assert trim_search.final_code(code_a, code_b).tolist() == [63, 0]
    assert trim_search.saturated(code_a, code_b).tolist() == [True, True]
    assert trim_search.saturated([0, 63, 0, 63, 5], [5, 60, 63, 0, 5]).tolist() == [False] * 5


# Picks of a worst

@pytest.mark.parametrize("levels, step, range_mv", [
    ({"0": -0.063, "31": -0.002, "32": 0.002, "63": 0.063}, 4.0, 63.0),
    ({"0": -0.126, "31": -0.0005, "32": 0.0005, "63": 0.126}, 4.0, 126.0),
    ({"0": -0.050, "31": -0.00025, "32": 0.00025, "63": 0.070}, 120 / 63, 50.0),
    ({"0": -0.070, "31": -0.00025, "32": 0.00025, "63": 0.050}, 120 / 63, 50.0),
])
def test_dac_figures_pick_the_worst(levels, step, range_mv):
    print("largest step and smaller side of the DAC range")
    figures = ember_model.Model(linear_parameters(dac_levels_v=levels)).dac_figures()
    assert figures["step_mv"] == pytest.approx(step, rel=1e-6)
    assert figures["range_mv"] == pytest.approx(range_mv, rel=1e-6)


# Inputs

def test_missing_and_garbled_parameters(tmp_path):
    print("parameter files: missing, garbled, a key short")
    with pytest.raises(ember_model.ModelError):
        ember_model.Parameters.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(ember_model.ModelError):
        ember_model.Parameters.load(tmp_path / "garbled.json")
    short = json.loads(json.dumps(linear_parameters().__dict__))
    del short["divider"]
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(ember_model.ModelError):
        ember_model.Parameters.load(tmp_path / "short.json")
    linear_parameters().save(tmp_path / "good.json")
    assert ember_model.Parameters.load(tmp_path / "good.json").divider == 0.8


def test_garbled_sweep_and_log(tmp_path):
    print("block outputs: garbled table, missing figure, loads not held")
    (tmp_path / "quad_up.txt").write_text(" vin iout held\n 0.0 1e-3 2.2\n 0.1 oops 2.2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.quad_curve([tmp_path / "quad_up.txt"], 2.2)
    with pytest.raises(model_bench.BenchError):
        model_bench.quad_curve([tmp_path / "absent.txt"], 2.2)
    write_wrdata(tmp_path / "quad_up.txt", ["vin", "iout", "held"], [[0, 0.1, 0.2], [0, 1e-3, 2e-3], [2.2, 2.21, 2.2]])
    with pytest.raises(model_bench.BenchError):
        model_bench.quad_curve([tmp_path / "quad_up.txt"], 2.2)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("gain_db = 12\n", "nf_ssb_db")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("nf_ssb_db = nan\n", "nf_ssb_db")
    assert model_bench.echoed("progress\nnf_ssb_db = 7.5\n", "nf_ssb_db") == 7.5


def test_lo_hold_check():
    print("a hold current that missed the LO pair")
    model_bench.check_lo_hold("quad_lo_hold_v = 0.377\n", "quad_lo_hold_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_lo_hold("quad_lo_hold_v = 2e-05\n", "quad_lo_hold_v")


def test_capture_range_and_untrimmed_share():
    print("capture range and the untrimmed parts outside it")
    model = ember_model.Model(linear_parameters())
    # range 70 mV less the mean step of 140/63 mV (above the 2.2 mV carry) less three comparator sigmas
    assert model.capture_mv() == pytest.approx(70 - 140 / 63 - 3 * 1.16, abs=1e-9)
    share = math.erfc(model.capture_mv() / (13.8 * math.sqrt(2)))
    assert model.untrimmed_share_outside() == pytest.approx(share, rel=1e-12)
    assert 3e-6 < share < 4e-6


def test_curve_that_misses_zero_fails():
    print("a transfer swept on one side of zero")
    with pytest.raises(ember_model.ModelError):
        ember_model.Model(linear_parameters(quad_vin=list(np.linspace(0.1, 1, 50)),
                                            quad_iout=list(np.linspace(0.1, 1, 50))))


def test_bench_without_signoff_fails(monkeypatch):
    print("the bench outside signoff")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code not in (0, None)


def test_rendered_decks(tmp_path):
    print("block and bench decks with the run's header and netlist")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    for name in ("quad", "mixing", "if_chain", "dac_step"):
        text = model_bench.render_block(ROOT / "benches" / "model" / f"{name}.sp", header, netlist)
        assert f".include {header}" in text and f".include {netlist}" in text and "$ROOT" not in text
    text = model_bench.render_bench(ROOT / "benches" / "conversion.sp", header, netlist, -12.5)
    lines = text.splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert "diff_source dbm=-12.5 freq=28e9" in text and "dbm=-30 freq=28e9" not in text
    (tmp_path / "plain.sp").write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.render_bench(tmp_path / "plain.sp", header, netlist, -20)
