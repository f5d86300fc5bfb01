# =============================================================================
# test_power_blocks.py  --  tests of the block ammeters of the power bench
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.power_blocks import PowerError, deck, figures_of, metered  # noqa: E402

CHANNEL = """* two blocks
.subckt channel_core vdd vss a b
xbt0 t0 a vdd vss sg13g2_buf_1
xvcii vdd vss a
+ b vcii
xcapx a b cap_x
.ends channel_core
.subckt channel vdd vss a b
xcore vdd vss a b channel_core
.ends channel
"""


def test_each_block_gets_its_own_ammeter():
    text, groups = metered(CHANNEL)
    assert groups == {"logic_cells": ["vam_xbt0"], "vcii": ["vam_xvcii"]}
    assert "vam_xbt0 vdd vdd_xbt0 0" in text
    assert "xbt0 t0 a vdd_xbt0 vss sg13g2_buf_1" in text
    # continuation lines are joined before the supply is renamed
    assert "xvcii vdd_xvcii vss a b vcii" in text
    # the top level and instances without vdd stay as they were
    assert "xcore vdd vss a b channel_core" in text
    assert "xcapx a b cap_x" in text


def test_unknown_instance_on_vdd_fails():
    with pytest.raises(PowerError):
        metered(CHANNEL.replace("xbt0", "xnew"))


def test_channel_without_core_fails():
    with pytest.raises(PowerError):
        metered(".subckt other vdd vss\nxbt0 a b vdd vss buf\n.ends other\n")


def test_deck_measures_each_block():
    template = ("title\n.include spice/channel.spice\n.control\nsave vout\n"
                "tran 1u 1m\n.endc\n.end\n")
    channel, groups = metered(CHANNEL)
    text = deck(template, channel, "h.spice", "n.spice", groups)
    assert text.startswith("title\n.include h.spice\n.include n.spice\n")
    assert "save i(v.xdut.xcore.vam_xbt0) i(v.xdut.xcore.vam_xvcii) vout" in text
    assert "let draw_vcii = i(v.xdut.xcore.vam_xvcii)" in text
    assert 'echo "vcii_na = $&block_vcii"\n.endc' in text


def test_deck_refuses_a_bench_without_the_channel():
    with pytest.raises(PowerError):
        deck("title\n.control\n.endc\n", "", "h", "n", {})


def test_missing_figure_fails():
    assert figures_of("a_na = 1.5\npower_uw = 3\n", ["a_na", "power_uw"]) == {
        "a_na": 1.5, "power_uw": 3.0}
    with pytest.raises(PowerError):
        figures_of("a_na = 1.5\n", ["a_na", "power_uw"])
