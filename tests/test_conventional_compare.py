"""Tests of the conventional core's generator, capacitance reader and table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "conventional"))
import compare  # noqa: E402

EXTRACTED = """\
* ember_core, extracted by Magic
.subckt ember_core rf_p rf_n mix_p gnd
X1 xmix_ea xmix_lbp emitter gnd npn13g2 nx=4
X2 xmix_e1a xmix_ea gnd rppd l=1.2u w=2u b=0
Cw1 gnd xmix_ea 1.2e-14
Cw2 emitter xmix_ea 1.9f
Cw3 xmix_ea xmix_e1a 5e-16
Cw4 mix_p xmix_ea
+ 3e-17
Cw5 xmix_eb gnd 1.0e-14
.ends ember_core
"""

MIXER = """\
* Swapped-port Gilbert mixer core
.subckt mixer_core mix_p mix_n rf_p rf_n lo_p lo_n rf_bias lo_bias vb_mix vcc gnd
XRlp vcc mix_p gnd rppd w=4u l=1.81u b=0
XRln vcc mix_n gnd rppd w=4u l=1.81u b=0
XRbp rf_bias rf_p gnd rppd w=0.5u l=3.58u b=0
XRbn rf_bias rf_n gnd rppd w=0.5u l=3.58u b=0
XQ1a mix_p rf_p e1a gnd npn13G2 Nx=1
XQ1b mix_p rf_p e1b gnd npn13G2 Nx=1
XR1a e1a ea gnd rppd w=2u l=1.2u b=0
XR1b e1b ea gnd rppd w=2u l=1.2u b=0
XQ2a mix_n rf_n e2a gnd npn13G2 Nx=1
XQ2b mix_n rf_n e2b gnd npn13G2 Nx=1
XR2a e2a ea gnd rppd w=2u l=1.2u b=0
XR2b e2b ea gnd rppd w=2u l=1.2u b=0
XQ3a mix_n rf_p e3a gnd npn13G2 Nx=1
XQ3b mix_n rf_p e3b gnd npn13G2 Nx=1
XR3a e3a eb gnd rppd w=2u l=1.2u b=0
XR3b e3b eb gnd rppd w=2u l=1.2u b=0
XQ4a mix_p rf_n e4a gnd npn13G2 Nx=1
XQ4b mix_p rf_n e4b gnd npn13G2 Nx=1
XR4a e4a eb gnd rppd w=2u l=1.2u b=0
XR4b e4b eb gnd rppd w=2u l=1.2u b=0
XClp lo_p lbp cap_cmim w=15u l=15u
XCln lo_n lbn cap_cmim w=15u l=15u
XRlbp lo_bias lbp gnd rppd w=0.5u l=3.58u b=0
XRlbn lo_bias lbn gnd rppd w=0.5u l=3.58u b=0
XQLp ea lbp tail gnd npn13G2 Nx=4
XQLn eb lbn tail gnd npn13G2 Nx=4
XQT tail vb_mix et gnd npn13G2 Nx=4
XRT et gnd gnd rppd w=8u l=0.88u b=0
.ends mixer_core
"""

EMBER_CORE = """\
.subckt ember_core rf_p rf_n lo_p lo_n mix_p mix_n ifa_p ifa_n rf_bias lo_bias vb_mix vb_if vcc gnd
Xmix mix_p mix_n rf_p rf_n lo_p lo_n rf_bias lo_bias vb_mix vcc gnd mixer_core
Xif mix_p mix_n ifa_p ifa_n vb_if vcc gnd if_stage
.ends ember_core
"""

TOP = """\
.subckt ember_analog rf_p rf_n lo_p lo_n if_p vcc gnd
Xbias iref vb_mix lo_bias rf_bias vcc gnd bias
Xcore rf_p rf_n lob_p lob_n mix_p mix_n ifa_p ifa_n rf_bias lo_bias vb_mix vb_if vcc gnd ember_core
.ends ember_analog
"""


def lines_of(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


# Capacitance

def test_spice_numbers():
    assert compare.spice_number("1.9f") == pytest.approx(1.9e-15)
    assert compare.spice_number("1.2e-14") == pytest.approx(1.2e-14)
    assert compare.spice_number("3P") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        compare.spice_number("12ff")


def test_node_capacitance_leaves_out_its_own_emitters():
    total, ground, by_net = compare.node_capacitance(EXTRACTED, "xmix_ea", r"xmix_e[12][a-z]$")
    # 12 fF to ground, 1.9 fF to the tail, 0.03 fF to mix_p; 0.5 fF to its own emitter is left out
    assert total == pytest.approx(13.93e-15, rel=1e-6)
    assert ground == pytest.approx(12e-15, rel=1e-6)
    assert by_net["xmix_e1a"] == pytest.approx(0.5e-15)


def test_missing_node_fails():
    with pytest.raises(ValueError, match="no capacitor at node xmix_ec"):
        compare.node_capacitance(EXTRACTED, "xmix_ec")


# Generator

def test_conventional_core_swaps_the_roles():
    text = compare.conventional_core(MIXER, EMBER_CORE)
    # LO on the quad bases through the product's coupling, RF on the lower pair
    assert lines_of(text, "XClp")[0][1:3] == ["lo_p", "lqp"]
    assert lines_of(text, "XQ1a")[0][1:4] == ["mix_p", "lqp", "ea"]
    assert lines_of(text, "XQ4b")[0][1:4] == ["mix_p", "lqn", "eb"]
    assert lines_of(text, "XQLp")[0][1:4] == ["ea", "rf_p", "dp"]
    assert lines_of(text, "XRbp")[0][1:3] == ["rf_bias", "lqp"]
    assert lines_of(text, "XRlbn")[0][1:3] == ["rf_base", "rf_n"]
    # two quad instances a device in the product give two degeneration resistors a side, of its size
    degeneration = [words for words in map(str.split, text.splitlines()) if words and words[0].startswith("XRd")]
    assert sorted(words[0] for words in degeneration) == ["XRdna", "XRdnb", "XRdpa", "XRdpb"]
    assert all(words[4:] == ["rppd", "w=2u", "l=1.2u", "b=0"] for words in degeneration)
    assert not lines_of(text, "XR1a")
    assert lines_of(text, "Xif")[0][-1] == "if_stage"
    assert "Cpea ea gnd {cp}" in text


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="XQextra"):
        compare.conventional_core(MIXER.replace("XRT et", "XQextra tail vb_mix et gnd npn13G2 Nx=1\nXRT et"),
                                  EMBER_CORE)


def test_conventional_analog_replaces_the_core():
    text = compare.conventional_analog(TOP)
    assert "conventional_core cp={cp}" in text
    assert "ember_core" not in text
    with pytest.raises(ValueError, match="no ember_core"):
        compare.conventional_analog(TOP.replace("ember_core", "other_core"))


# Table

def write_point(out, rf, cp, swapped, conventional):
    folder = out / "spec" / "conventional" / f"tt_cp_ff_{cp}_rf_ghz_{rf}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("tail_current_ratio = 1.001\n")
    (folder / "post.log").write_text(f"swapped_gain_db = {swapped}\nconventional_gain_db = {conventional}\n")


def test_gain_rows_by_hand(tmp_path):
    write_point(tmp_path, "28.0", "0.0", 15.4, 16.8)
    write_point(tmp_path, "28.0", "16.87", 15.1, 16.5)
    write_point(tmp_path, "10.0", "0.0", 17.9, 17.6)
    write_point(tmp_path, "10.0", "16.87", 17.8, 17.6)
    rows = compare.gain_rows(compare.collect(tmp_path))
    assert [row[0] for row in rows] == [10, 28]
    rf, swapped, conventional, ahead, swapped_cp, conventional_cp, ahead_cp, cost_swapped, cost_conventional = rows[1]
    assert ahead == pytest.approx(1.4)
    assert ahead_cp == pytest.approx(1.4)
    assert cost_swapped == pytest.approx(0.3)
    assert rows[0][3] == pytest.approx(-0.3)


def test_missing_gain_fails(tmp_path):
    write_point(tmp_path, "28.0", "0.0", 15.4, 16.8)
    (tmp_path / "spec/conventional/tt_cp_ff_0.0_rf_ghz_28.0/post.log").write_text("swapped_gain_db = 15.4\n")
    with pytest.raises(ValueError, match="conventional_gain_db"):
        compare.collect(tmp_path)


def test_point_without_its_cp_run_fails(tmp_path):
    write_point(tmp_path, "28.0", "0.0", 15.4, 16.8)
    with pytest.raises(ValueError, match="one run without Cp and one with"):
        compare.gain_rows(compare.collect(tmp_path))
