# =============================================================================
# test_headroom.py  --  tests of the saturation margin measurement
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.headroom import (HeadroomError, classify, deck, margins,  # noqa: E402
                               subckt_devices)

NETLIST = """* two cells
.subckt bias_mirror vdd vss ibias vpb vgp
X0 ibias ibias vss vss sg13_lv_nmos w=0.5u l=4u
X1 vpb ibias vss vss sg13_lv_nmos
+ w=0.5u l=4u
.ends
.subckt vcii vdd vss y x z
X0 x o1 d4 vss sg13_lv_nmos w=2u l=2u
X1 d4 d3 vss vss sg13_lv_nmos w=5u l=40u
X2 d3 d3 vss vss sg13_lv_nmos w=5u l=40u
X3 vdd vdd vdd vdd sg13_lv_pmos w=12u l=4u
X4 o2 vss t2 x sg13_lv_pmos w=0.75u l=8u
X5 vg vss cap_cmim l=36u w=36u
C0 x vss 1f
.ends
"""


def vcii():
    return subckt_devices(NETLIST, "vcii")


# -----------------------------------------------------------------------------
# Devices and their classes
# -----------------------------------------------------------------------------

def test_devices_of_one_subckt():
    assert subckt_devices(NETLIST, "bias_mirror") == [
        ("x0", "nmos", "ibias", "ibias", "vss", "vss"),
        ("x1", "nmos", "vpb", "ibias", "vss", "vss"),
    ]
    assert [device[0] for device in vcii()] == ["x0", "x1", "x2", "x3", "x4"]


def test_missing_subckt_fails():
    with pytest.raises(HeadroomError):
        subckt_devices(NETLIST, "comparator")


def test_classes():
    saturated, stack = classify(vcii())
    assert [device[0] for device in saturated] == ["x4"]
    assert stack == {"m4": ["x1"], "m16": ["x0"]}


def test_deck_fills_probes():
    template = "title\n.control\nset p = ( {PROBES} )\nset a = ( {STACK_M4} )\nset b = ( {STACK_M16} )\n"
    text = deck(template, "head.spice", "cells.spice", vcii(), subckt_devices(NETLIST, "bias_mirror"))
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include head.spice", ".include cells.spice"]
    assert ("set p = ( xdut.xcore.xvcii.x4.nsg13_lv_pmos "
            "xdut.xcore.xbias.x1.nsg13_lv_nmos )") in lines
    assert "set a = ( xdut.xcore.xvcii.x1.nsg13_lv_nmos )" in lines
    assert "set b = ( xdut.xcore.xvcii.x0.nsg13_lv_nmos )" in lines


def test_deck_without_placeholder_fails():
    with pytest.raises(HeadroomError):
        deck("title\n{PROBES}\n", "h", "n", vcii(), [])


def test_deck_without_stack_fails():
    devices = [device for device in vcii() if device[0] != "x0"]
    with pytest.raises(HeadroomError):
        deck("t\n{PROBES} {STACK_M4} {STACK_M16}\n", "h", "n", devices, [])


# -----------------------------------------------------------------------------
# Margins from the log
# -----------------------------------------------------------------------------

LOG = [
    "margin device 800k xdut.xcore.xvcii.x4.nsg13_lv_pmos = 0.060",
    "margin device 490k xdut.xcore.xvcii.x4.nsg13_lv_pmos = -0.012",
    "margin device 800k xdut.xcore.xbias.x1.nsg13_lv_nmos = 0.400",
    "margin m4 800k xdut.xcore.xvcii.x1.nsg13_lv_nmos = 0.030",
    "margin m4 490k xdut.xcore.xvcii.x1.nsg13_lv_nmos = -0.020",
    "margin m16 800k xdut.xcore.xvcii.x0.nsg13_lv_nmos = 0.005",
]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    worst, where, stack = margins("\n".join(LOG[::order]), vcii())
    assert worst == pytest.approx(-12)
    assert where == "pmos d=o2 g=vss s=t2 at 490k"
    assert stack == pytest.approx({"m4": -20, "m16": 5})


def test_log_without_margins_fails():
    with pytest.raises(HeadroomError):
        margins("Error: no such device\n", vcii())


def test_log_without_stack_fails():
    with pytest.raises(HeadroomError):
        margins("\n".join(LOG[:3]), vcii())


def test_garbled_margin_fails():
    with pytest.raises(HeadroomError):
        margins("\n".join(LOG + ["margin device 800k xdut.xcore.xvcii.x4.nsg13_lv_pmos = nan?"]),
                vcii())
